* phases: phase_gen driven by the slot sequencer, first hold
.include sequencer.inc

Vdd vdd 0 {vdd}

* seq: frame 0 holds from clock edge 256, two edges after ready rises, at
* 2.555 us
.model sequencer_driver d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/seq/frame_driver.vvp" "+reset_edge=2"]
xsequencer vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4
+ ready busy overrun convert sequencer

xdut trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

* switch gate and wire load of four SHAs, estimated
Cp1p p1p 0 0.3p
Cp1pb p1pb 0 0.3p
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cen1 en1 0 0.1p
Cen1b en1b 0 0.1p
Cen2 en2 0 0.1p
Cen2b en2b 0 0.1p
Cen3 en3 0 0.1p
Cen3b en3b 0 0.1p
Cen4 en4 0 0.1p
Cen4b en4b 0 0.1p

.control
set num_threads=1
save vdd p1p p1 p2 en1 en1b en2 en2b en3 en3b en4 en4b

* Keep the print step at 0.1 ns or more, because much smaller steps made
* the co-simulated run abort with a timestep too small. A 0.2 ns largest step
* takes a third of the time of the print step's 0.1 ns through the power-up,
* and moved the edges by at most 0.03 ns.
tran 0.1n 3.0u 0 0.2n

* crossings at half the supply, first hold
let half = v(vdd)[0] / 2
let t_p1p_fall = -1
let t_p1_fall = -1
let t_p2_rise = -1
let t_p2_fall = -1
let t_p1_rise = -1
meas tran t_p1p_fall when v(p1p)=$&half fall=1 td=2u
meas tran t_p1_fall when v(p1)=$&half fall=1 td=2u
meas tran t_p2_rise when v(p2)=$&half rise=1 td=2u
meas tran t_p2_fall when v(p2)=$&half fall=1 td=2u
meas tran t_p1_rise when v(p1)=$&half rise=1 td=2u

* A branch counts as closed from the first of en rising and enb falling
* until the last of en falling and enb rising.
let t_en1_rise = -1
let t_en1b_fall = -1
let t_en1_fall = -1
let t_en1b_rise = -1
let t_en2_rise = -1
let t_en2b_fall = -1
let t_en2_fall = -1
let t_en2b_rise = -1
let t_en3_rise = -1
let t_en3b_fall = -1
let t_en3_fall = -1
let t_en3b_rise = -1
let t_en4_rise = -1
let t_en4b_fall = -1
meas tran t_en1_rise when v(en1)=$&half rise=1 td=2u
meas tran t_en1b_fall when v(en1b)=$&half fall=1 td=2u
meas tran t_en1_fall when v(en1)=$&half fall=1 td=2u
meas tran t_en1b_rise when v(en1b)=$&half rise=1 td=2u
meas tran t_en2_rise when v(en2)=$&half rise=1 td=2u
meas tran t_en2b_fall when v(en2b)=$&half fall=1 td=2u
meas tran t_en2_fall when v(en2)=$&half fall=1 td=2u
meas tran t_en2b_rise when v(en2b)=$&half rise=1 td=2u
meas tran t_en3_rise when v(en3)=$&half rise=1 td=2u
meas tran t_en3b_fall when v(en3b)=$&half fall=1 td=2u
meas tran t_en3_fall when v(en3)=$&half fall=1 td=2u
meas tran t_en3b_rise when v(en3b)=$&half rise=1 td=2u
meas tran t_en4_rise when v(en4)=$&half rise=1 td=2u
meas tran t_en4b_fall when v(en4b)=$&half fall=1 td=2u

let phases = vector(5)
let phases[0] = t_p1p_fall
let phases[1] = t_p1_fall
let phases[2] = t_p2_rise
let phases[3] = t_p2_fall
let phases[4] = t_p1_rise
let enables = vector(14)
let enables[0] = t_en1_rise
let enables[1] = t_en1b_fall
let enables[2] = t_en1_fall
let enables[3] = t_en1b_rise
let enables[4] = t_en2_rise
let enables[5] = t_en2b_fall
let enables[6] = t_en2_fall
let enables[7] = t_en2b_rise
let enables[8] = t_en3_rise
let enables[9] = t_en3b_fall
let enables[10] = t_en3_fall
let enables[11] = t_en3b_rise
let enables[12] = t_en4_rise
let enables[13] = t_en4b_fall

if vecmin(phases) < 0 | vecmin(enables) < 0
  echo phases: a crossing was not found
  quit 1
end

let pair = vector(2)
let pair[0] = t_en1_rise
let pair[1] = t_en1b_fall
let en1_close = vecmin(pair)
let pair[0] = t_en1_fall
let pair[1] = t_en1b_rise
let en1_open = vecmax(pair)
let pair[0] = t_en2_rise
let pair[1] = t_en2b_fall
let en2_close = vecmin(pair)
let pair[0] = t_en2_fall
let pair[1] = t_en2b_rise
let en2_open = vecmax(pair)
let pair[0] = t_en3_rise
let pair[1] = t_en3b_fall
let en3_close = vecmin(pair)
let pair[0] = t_en3_fall
let pair[1] = t_en3b_rise
let en3_open = vecmax(pair)
let pair[0] = t_en4_rise
let pair[1] = t_en4b_fall
let en4_close = vecmin(pair)

let pair[0] = t_p2_rise - t_p1_fall
let pair[1] = t_p1_rise - t_p2_fall
let gaps = vector(3)
let gaps[0] = en2_close - en1_open
let gaps[1] = en3_close - en2_open
let gaps[2] = en4_close - en3_open

let p1p_lead_ns = (t_p1_fall - t_p1p_fall) * 1e9
let nonoverlap_ns = vecmin(pair) * 1e9
let en1_lag_ns = (en1_close - t_p2_rise) * 1e9
let en_break_ns = vecmin(gaps) * 1e9
echo p1p_lead_ns = $&p1p_lead_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo en1_lag_ns = $&en1_lag_ns
echo en_break_ns = $&en_break_ns
.endc
.end
