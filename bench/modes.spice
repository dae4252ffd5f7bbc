* modes: a four-channel frame, standby with channels 2 and 3 written during it, and the first frame after the wake-up
.include ../spice/samux4.spice
.include sequencer.inc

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

* The four-channel frame holds from edge 284 and leaves channel 4's -FS on
* the load. Standby runs from edge 330 to 430, the judged frame holds from
* edge 532, two edges after ready rises, and the reference frame 100 edges
* later, with the clock stopped for 400 ns at the end of both slots.
.model sequencer_driver d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/seq/modes_driver.vvp" "+reset_edge=30" "+stop1=640" "+stop2=650"]
xseq vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4
+ ready busy overrun convert sequencer

* Differential inputs through the 500 Ohm front end: channel 2 at +FS and
* every other channel at -FS, so both judged slots open from the opposite
* full scale.
Vplus plus 0 PWL(0 0 200n 1.05)
Vminus minus 0 PWL(0 0 200n 0.55)
Rs1p minus in1p 500
Rs1n plus in1n 500
Rs2p plus in2p 500
Rs2n minus in2n 500
Rs3p minus in3p 500
Rs3n plus in3n 500
Rs4p minus in4p 500
Rs4n plus in4n 500

.option klu

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4 vdd 0 samux4

.control
set num_threads=1
save outp outn busy overrun ready vdd_src i(Vdd) plus minus on1 on2 on3 on4 first1 first2 first3 first4
+ xdut.en1 xdut.en2 xdut.en3 xdut.en4
* the reference frame's last read is near 7.31 us
tran 0.1n 7.35u 0 1n
let en1 = v(xdut.en1)
let en2 = v(xdut.en2)
let en3 = v(xdut.en3)
let en4 = v(xdut.en4)
let vin1 = v(minus) - v(plus)
let vin2 = v(plus) - v(minus)
let vin3 = v(minus) - v(plus)
let vin4 = v(minus) - v(plus)
let vsupply = v(vdd_src)
let isupply = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata modes.dat outp outn en1 en2 en3 en4 busy overrun ready on1 on2 on3 on4 first1 first2 first3 first4
+ vsupply isupply vin1 vin2 vin3 vin4
.endc
.end
