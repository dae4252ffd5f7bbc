* samux4 output mux: on-resistance, and charge at the read instant behind an SHA in hold

.include ../spice/bank_ratios.inc
.param ibias_value={k1*iref}
.param level=0.5 shift=0
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 50
Ccm vcm 0 2p
Ib ibias 0 {ibias_value}
Rib ibias 0 5Meg

* Channel 1's input, level = differential input over the 0.5 V full scale
Vinp src_p 0 {0.8 + 0.25*level}
Vinn src_n 0 {0.8 - 0.25*level}
Rsp src_p pin_p 500
Rsn src_n pin_n 500
xpadp pin_p core_p vdd 0 pad
xpadn pin_n core_n vdd 0 pad

* track, then one hold with channel 1's slot
Vtrk trk_src 0 PWL(0 {vdd} 60n {vdd} 60.2n 0)
Rtrk trk_src trk 200
Vsel1 sel1_src 0 PWL(0 0 60n 0 60.2n {vdd} 150n {vdd} 150.2n 0)
Rsel1 sel1_src sel1 200
Vsel0 sel0 0 0
Rsel2 sel0 sel2 200
Rsel3 sel0 sel3 200
Rsel4 sel0 sel4 200
xphase trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

* Channel 1 is the SHA, channels 2 to 4 hold the opposite value
xsha core_p core_n hold_p hold_n vcm ibias p1p p1pb p1 p1b p2 p2b vdd 0 sha
Vother_p other_p 0 {0.8 - 0.25*level}
Vother_n other_n 0 {0.8 + 0.25*level}
xmux hold_p hold_n other_p other_n other_p other_n other_p other_n
+ en1_late en1b en2 en2b en3 en3b en4 en4b outp outn vdd 0 outmux

* Enable skew. A second phase_gen, whose sel1 falls later by shift, makes
* the mux's en1, while the first makes its en1b. A second outmux loads the
* first phase_gen's en1 and the second's en1b, so that every enable line
* carries its own gate load.
Vsel1_late sel1_late_src 0 PWL(0 0 60n 0 60.2n {vdd} {150n + shift} {vdd} {150.2n + shift} 0)
Rsel1_late sel1_late_src sel1_late 200
xphase_late trk sel1_late sel2 sel3 sel4 late_p1p late_p1pb late_p1 late_p1b late_p2 late_p2b
+ en1_late en1b_late late_en2 late_en2b late_en3 late_en3b late_en4 late_en4b vdd 0 phase_gen
xgate_load gate_in gate_in gate_in gate_in gate_in gate_in gate_in gate_in
+ en1 en1b_late en2 en2b en3 en3b en4 en4b gate_out gate_out vdd 0 outmux
Vgate_in gate_in 0 0.8
Cgate_out gate_out 0 1p

* phase lines of the other three SHAs and the wires, as in the top netlist
Cp1p p1p 0 0.25p
Cp1pb p1pb 0 0.25p
Cp1 p1 0 0.25p
Cp1b p1b 0 0.25p
Cp2 p2 0 0.25p
Cp2b p2b 0 0.25p
Cwire_hold_p hold_p 0 15f
Cwire_hold_n hold_n 0 15f
Cwire_outp outp 0 50f
Cwire_outn outn 0 50f

* converter load, left at the opposite value by the previous slot
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ic v(outp)={0.8 - 0.25*level} v(outn)={0.8 + 0.25*level}

* second mux for the on-resistance, channel 1 closed
Vtest test 0 0.8
Itestp testp 0 1u
Itestn testn 0 1u
Von on 0 {vdd}
xron test test 0.8 0.8 0.8 0.8 0.8 0.8 on 0 0 on 0 on 0 on testp testn vdd 0 outmux

* KLU takes about half the run time (it breaks only .noise)
.option klu

.control
set num_threads=1
save vdd outp outn hold_p hold_n en1 test testp testn

* on-resistance over the signal range
dc Vtest 0.55 1.05 0.01
let ron_p = (v(test) - v(testp)) / 1u
let ron_n = (v(test) - v(testn)) / 1u
let ron_max_ohm = vecmax(ron_p)
if vecmax(ron_n) > ron_max_ohm
  let ron_max_ohm = vecmax(ron_n)
end
echo "ron_max_ohm = $&ron_max_ohm"

* Charge at the read is the load's step from 1 ns before en1 falls to 2 ns
* after, at full scale and half scale of both signs. It is taken with
* phase_gen's own skew between en1 and en1b, and then with en1 falling
* 100 ps before en1b rises, together with it, and 100 ps after it, at both
* ends of the swing, where the step is largest. A failed measure stops the
* bench.
set worst = -1
* The first pass (marked 1000) measures phase_gen's own skew.
set own_skew = 0
foreach target 1000 -100 0 100
  if $target > 999
    alterparam shift = 0
    set levels = ( 1 0.5 -0.5 -1 )
  else
    alterparam shift = {($target * 1e-12) - $own_skew}
    set levels = ( 1 -1 )
  end
  foreach level $levels
    alterparam level = $level
    reset
    * A 0.5 ns largest step halves the run time, and moved the charge at tt
    * by 4 uV against the print step's 0.1 ns.
    tran 0.1n 170n 0 0.5n
    let edge = -1
    let edge_b = -1
    let half_supply = v(vdd)[0] / 2
    meas tran edge when v(en1_late)=$&half_supply fall=1 td=110n
    meas tran edge_b when v(en1b)=$&half_supply rise=1 td=110n
    if edge < 0
      echo en1 never fell at level $level, skew $target
      quit 1
    end
    if edge_b < 0
      echo en1b never rose at level $level, skew $target
      quit 1
    end
    let skew_ps = (edge - edge_b) * 1e12
    if $target > 999
      let own_seconds = edge - edge_b
      set own_skew = "$&own_seconds"
    end
    let difference = v(outp) - v(outn)
    let before = -1e30
    let after = -1e30
    let t_before = edge - 1n
    let t_after = edge + 2n
    meas tran before find difference at=$&t_before
    meas tran after find difference at=$&t_after
    if after < -1e29
      echo the read measure failed at level $level, skew $target
      quit 1
    end
    let step_mv = (after - before) * 1000
    echo charge step at level $level, en1 after en1b by $&skew_ps ps: $&step_mv mV
    let size_mv = abs(step_mv)
    if size_mv > $worst
      set worst = "$&size_mv"
    end
  end
end
echo charge_mv = $worst
.endc
.end
