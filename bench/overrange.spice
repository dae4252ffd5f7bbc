* overrange: channel 2 driven 1 V beyond the rails across a hold, whole circuit with the sequencer
.include ../spice/samux4.spice
.include sequencer.inc

* Supply, references and converter load, as in the frame bench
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

* Frame 0 holds from edge first_frame, two edges after ready rises, and
* frame 1 100 edges later.
.param first_frame=284
.param first_hold={5n + (first_frame - 1) * 10n}
.model sequencer_driver d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/seq/frame_driver.vvp" "+reset_edge=30"]
xseq vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4
+ ready busy overrun convert sequencer

* Channel 2's sources go 1 V beyond the rails in the track phase before
* frame 0 (inp above vdd, inn below ground), so that the clamps conduct,
* and come back to an input of the other sign in the track phase before
* frame 1. Channel 3 is read right after it,
* from a load left beyond full scale.
.param over_start={first_hold - 400n} over_end={first_hold + 500n} high={vdd + 1} low=-1
Vin1p src1p 0 PWL(0 0 200n 0.925)
Vin1n src1n 0 PWL(0 0 200n 0.675)
Vin2p src2p 0 PWL(0 0 200n 0.675 {over_start} 0.675 {over_start + 5n} {high}
+ {over_end} {high} {over_end + 5n} 0.55)
Vin2n src2n 0 PWL(0 0 200n 0.925 {over_start} 0.925 {over_start + 5n} {low}
+ {over_end} {low} {over_end + 5n} 1.05)
Vin3p src3p 0 PWL(0 0 200n 0.55)
Vin3n src3n 0 PWL(0 0 200n 1.05)
Vin4p src4p 0 PWL(0 0 200n 1.05)
Vin4n src4n 0 PWL(0 0 200n 0.55)
Rs1p src1p in1p 500
Rs1n src1n in1n 500
Rs2p src2p in2p 500
Rs2n src2n in2n 500
Rs3p src3p in3p 500
Rs3n src3n in3n 500
Rs4p src4p in4p 500
Rs4n src4n in4n 500

.option klu

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4 vdd 0 samux4

.control
set num_threads=1
save outp outn busy overrun ready vdd vdd_src src1p src1n src2p src2n src3p src3n src4p src4n
+ in2p in2n xdut.en1 xdut.en2 xdut.en3 xdut.en4
* frame 1's last read is near 4.23 us
tran 0.1n 4.29u 0 1n
let en1 = v(xdut.en1)
let en2 = v(xdut.en2)
let en3 = v(xdut.en3)
let en4 = v(xdut.en4)
let vin1 = v(src1p) - v(src1n)
let vin2 = v(src2p) - v(src2n)
let vin3 = v(src3p) - v(src3n)
let vin4 = v(src4p) - v(src4n)
let vsupply = v(vdd_src)
let supply = v(vdd)
let pin2p = v(in2p)
let pin2n = v(in2n)
set wr_singlescale
set wr_vecnames
wrdata overrange.dat outp outn en1 en2 en3 en4 busy overrun ready vsupply supply vin1 vin2 vin3 vin4 pin2p pin2n
.endc
.end
