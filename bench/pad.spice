* samux4 input pad: leakage over the input range

Vdd vdd 0 {vdd}

* front-end source, swept from 0 V to the supply
Vsource source 0 0
Rsource source pin 500
x1 pin core vdd 0 pad

* SHA input in track: the sampling capacitor, top plate at vcm
Vcm vcm 0 0.8
Csample core vcm 3p

.control
set num_threads=1

save v(pin) v(vdd) i(Vsource)
op
let top = v(vdd)
let increment = top / 100
dc Vsource 0 $&top $&increment
let leak_na = vecmax(abs(i(Vsource))) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
