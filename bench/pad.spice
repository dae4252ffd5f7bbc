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

* The kit's diodes carry a series resistance of 0.6 nOhm in ngspice, so the branch
* current of the source has a roundoff error of some 100 nA. Read the junctions instead.
save v(pin) v(vdd) @d.x1.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.x1.xd2.dsky130_fd_pr__diode_pw2nd_05v5[id]
op
let top = v(vdd)
let increment = top / 100
dc Vsource 0 $&top $&increment
let to_vdd = @d.x1.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
let from_vss = @d.x1.xd2.dsky130_fd_pr__diode_pw2nd_05v5[id]
let leak_na = vecmax(abs(to_vdd - from_vss)) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
