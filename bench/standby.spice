* standby: the whole circuit held in standby from power-up, as seq leaves it with every channel off
.include ../spice/samux4.spice

* supply, references and converter load, as in the frame bench
Vdd vdd_src 0 PWL(0 0 200n {vdd})
Rdd vdd_src vdd 0.5
Vcm vcm_src 0 PWL(0 0 200n 0.8)
Rcm vcm_src vcm 50
Ccm vcm 0 2p
Iref vdd iref PWL(0 0 200n {iref})
Rref vdd iref 10Meg
Cref iref 0 50f
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* inputs at full scale, so that the pads' clamps see the widest swing
Vinp srcp 0 PWL(0 0 200n 1.05)
Vinn srcn 0 PWL(0 0 200n 0.55)
Rs1p srcp in1p 500
Rs1n srcn in1n 500
Rs2p srcn in2p 500
Rs2n srcp in2n 500
Rs3p srcp in3p 500
Rs3n srcn in3n 500
Rs4p srcn in4p 500
Rs4n srcp in4n 500

* In standby seq holds trk high and every sel, on and first low.
Vtrk trk 0 PWL(0 0 200n {vdd})
Vlow low 0 0

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk low low low low low low low low low low low low vdd 0 samux4

.option klu

.control
set num_threads=1
save vdd_src i(Vdd)
tran 1n 1.5u
let power = -v(vdd_src) * i(Vdd)
meas tran standby_w avg power from=1u to=1.5u
meas tran late_w avg power from=1.25u to=1.5u
let standby_uw = standby_w * 1e6
let drift_uw = (late_w - standby_w) * 1e6
echo "standby_uw = $&standby_uw"
echo "drift_uw = $&drift_uw"
.endc
.end
