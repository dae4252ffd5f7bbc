* startup: channel 1 from a supply ramp with every node at 0 V
.include ../spice/samux4.spice

* supply ramp and references
Vdd vdd_src 0 PWL(0 0 1u {vdd})
Rdd vdd_src vdd 0.5
Vcm vcm_src 0 PWL(0 0 1u 0.8)
Rcm vcm_src vcm 50
Iref vdd iref PWL(0 0 1u {iref})
Rref vdd iref 10Meg

* inputs at +FS on channel 1, mid-scale elsewhere
Vin1p src1p 0 PWL(0 0 1u 1.05)
Vin1n src1n 0 PWL(0 0 1u 0.55)
Rs1p src1p in1p 500
Rs1n src1n in1n 500
Vmid mid 0 PWL(0 0 1u 0.8)
Rs2p mid in2p 500
Rs2n mid in2n 500
Rs3p mid in3p 500
Rs3n mid in3n 500
Rs4p mid in4p 500
Rs4n mid in4n 500

* Logic inputs follow the supply ramp. The first hold starts at 2 us and
* channel 1's slot closes 90 ns later, as the sequencer would drive them.
Vtrk trk_src 0 PWL(0 0 1u {vdd} 2u {vdd} 2.0002u 0)
Rtrk trk_src trk 200
Vsel1 sel1_src 0 PWL(0 0 2u 0 2.0002u {vdd} 2.09u {vdd} 2.0902u 0)
Rsel1 sel1_src sel1 200
Vsel0 sel0 0 0
Rsel2 sel0 sel2 200
Rsel3 sel0 sel3 200
Rsel4 sel0 sel4 200

* converter load, 1 pF a side
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk sel1 sel2 sel3 sel4 vdd 0 samux4

.control
set num_threads=1
save v(xdut.hold1p) v(xdut.hold1n) v(vcm) v(trk)
tran 0.2n 2.1u uic
let cm = (v(xdut.hold1p) + v(xdut.hold1n)) / 2 - v(vcm)
meas tran cm_read find cm at=2.09u
let cm_err_mv = abs(cm_read) * 1000
echo cm_err_mv = $&cm_err_mv
.endc
.end
