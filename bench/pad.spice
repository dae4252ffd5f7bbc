* samux4 input pad: leakage, pin capacitance and inputs 1 V beyond the rails

Vdd vdd 0 {vdd}
Vcm vcm 0 0.8

* leakage: front-end source swept from 0 V to the supply
Vsource source 0 0
Rsource source pin 500
x1 pin core vdd 0 pad
Csample core vcm 3p

* pin capacitance at mid-supply, core held at the same level
Vprobe probe 0 {vdd/2} ac 1
Vhold hold 0 {vdd/2}
x2 probe hold vdd 0 pad

* Over-range: the pin driven 1 V beyond either rail through 500 Ohm, so that
* the clamps conduct, with 2 us ramps and then 1 ns edges.
* The core drives a copy of the SHA's input T-switch, which takes turns
* in track (600 ns) and hold (400 ns), so the drive meets both states.
.param middle={vdd/2} high={vdd + 1} low=-1
Vdrive drive 0 PWL(0 {middle} 0.5u {middle} 2.5u {high} 3.5u {high} 5.5u {low} 6.5u {low} 8.5u {middle}
+ 9u {middle} 9.001u {high} 9.2u {high} 9.201u {low} 9.4u {low} 9.401u {middle} 9.6u {middle})
Rdrive drive pin3 500
x3 pin3 core3 vdd 0 pad
Vcore core3 switch_source 0
xswitch bottom middle switch_source p1 p1b vdd 0 input_switch

Vp1 p1 0 PULSE(0 {vdd} 0.1n 0.2n 0.2n 599.6n 1u)
Bp1b p1b 0 V = v(vdd) - v(p1)

* Cs to the sum node at vcm, and in hold the flip-around switch to an
* output held at the common mode
Cs bottom vcm 3p
Sflip bottom vcm p1b 0 flip
.model flip sw vt={vdd/2} vh=0.05 ron=200 roff=1e12

* SHA input T-switch, as XMI1N, XMI1P, XMI3N, XMI3P and XMS1N of the sha cell
.subckt input_switch bottom mid inp p1 p1b vdd vss
XMI1N mid p1 inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI1P mid p1b inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI3N bottom p1 mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI3P bottom p1b mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1N mid p1b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.control
set num_threads=1

save v(pin) v(vdd) i(Vsource)
op
let top = v(vdd)
let increment = top / 100
dc Vsource 0 $&top $&increment
let leak_na = vecmax(abs(i(Vsource))) * 1e9
echo "leak_na = $&leak_na"

save i(Vprobe)
ac lin 1 1meg 1meg
let cpin_ff = -imag(i(Vprobe)) / (2 * pi * 1e6) * 1e15
echo "cpin_ff = $&cpin_ff"

* A transient that stops early leaves its vectors short, so the figures are
* printed only when the run reached its end.
save v(pin3) v(core3) v(middle) v(p1) v(p1b) v(vdd) i(Vdrive) i(Vcore)
tran 1n 9.6u
let finish = time[length(time) - 1]
if finish > 9.599e-6
  let over_mv = vecmax(v(core3) - v(vdd)) * 1e3
  let under_mv = vecmax(-v(core3)) * 1e3
  let pin_over_mv = vecmax(v(pin3) - v(vdd)) * 1e3
  let pin_under_mv = vecmax(-v(pin3)) * 1e3
  echo "* core beyond vdd $&over_mv mV, below ground $&under_mv mV"
  echo "* pin beyond vdd $&pin_over_mv mV, below ground $&pin_under_mv mV"

  * clamp current is the pin's current less what the core passes on, and
  * the steady figures are taken at the end of each slow plateau
  let clamp = i(Vdrive) - i(Vcore)
  meas tran pin_high find v(pin3) at=3.45u
  meas tran pin_low find v(pin3) at=6.45u
  meas tran core_high find v(core3) at=3.45u
  meas tran core_low find v(core3) at=6.45u
  meas tran clamp_high find clamp at=3.45u
  meas tran clamp_low find clamp at=6.45u
  let pin_high_mv = (pin_high - v(vdd)[0]) * 1e3
  let pin_low_mv = -pin_low * 1e3
  let core_high_mv = (core_high - v(vdd)[0]) * 1e3
  let core_low_mv = -core_low * 1e3
  let clamp_high_ma = -clamp_high * 1e3
  let clamp_low_ma = clamp_low * 1e3
  let clamp_above_ma = clamp_high_ma
  let clamp_below_ma = clamp_low_ma
  echo "* plateau above vdd: pin $&pin_high_mv mV, core $&core_high_mv mV"
  echo "* plateau below ground: pin $&pin_low_mv mV, core $&core_low_mv mV"
  echo "clamp_above_ma = $&clamp_above_ma"
  echo "clamp_below_ma = $&clamp_below_ma"
  let peak_in_ma = vecmax(-clamp) * 1e3
  let peak_out_ma = vecmax(clamp) * 1e3
  let core_peak_ma = vecmax(abs(i(Vcore))) * 1e3
  echo "* peaks on the 1 ns edges: clamp $&peak_in_ma mA in, $&peak_out_ma mA out, core $&core_peak_ma mA"

  * every terminal pair of the outer switch pair, junctions to their wells
  let n_gs = vecmax(abs(v(p1) - v(core3)))
  let n_gd = vecmax(abs(v(p1) - v(middle)))
  let p_gs = vecmax(abs(v(p1b) - v(core3)))
  let p_gd = vecmax(abs(v(p1b) - v(middle)))
  let ds = vecmax(abs(v(middle) - v(core3)))
  let n_sb = vecmax(abs(v(core3)))
  let n_db = vecmax(abs(v(middle)))
  let p_sb = vecmax(abs(v(vdd) - v(core3)))
  let p_db = vecmax(abs(v(vdd) - v(middle)))
  echo "* switch nmos gs $&n_gs gd $&n_gd sb $&n_sb db $&n_db V"
  echo "* switch pmos gs $&p_gs gd $&p_gd sb $&p_sb db $&p_db V, ds $&ds V"
  let stress = n_gs
  foreach other n_gd p_gs p_gd ds n_sb n_db p_sb p_db
    if $other > stress
      let stress = $other
    end
  end
  let switch_stress_mv = stress * 1e3
  echo "switch_stress_mv = $&switch_stress_mv"
else
  echo "* over-range transient stopped at $&finish s"
end
.endc
.end
