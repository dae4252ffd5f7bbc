* samux4 input pad: leakage, pin capacitance and inputs beyond the rails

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

* Over-range through the same 500 Ohm: 2 us ramps to 0.3 V beyond either
* rail, then 1 ns edges. Csample stands for the SHA input in track.
.param middle={vdd/2} high={vdd + 0.3} low=-0.3
Vdrive drive 0 PWL(0 {middle} 0.5u {middle} 2.5u {high} 3.5u {high} 5.5u {low} 6.5u {low} 8.5u {middle}
+ 9u {middle} 9.001u {high} 9.2u {high} 9.201u {low} 9.4u {low} 9.401u {middle} 9.6u {middle})
Rdrive drive pin3 500
x3 pin3 core3 vdd 0 pad
Csample3 core3 vcm 3p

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

* A transient that stops early leaves its vectors short, so the figure is
* printed only when the run reached its end.
save v(core3) v(vdd)
tran 1n 9.6u
let finish = time[length(time) - 1]
if finish > 9.599e-6
  let over_mv = vecmax(v(core3) - v(vdd)) * 1e3
  let under_mv = vecmax(-v(core3)) * 1e3
  if over_mv > under_mv
    let overrange_mv = over_mv
  else
    let overrange_mv = under_mv
  end
  echo "* core beyond vdd $&over_mv mV, below ground $&under_mv mV"
  echo "overrange_mv = $&overrange_mv"
else
  echo "* over-range transient stopped at $&finish s"
end
.endc
.end
