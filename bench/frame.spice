* frame: the whole circuit with the sequencer in d_cosim, from a supply ramp
.include ../spice/samux4.spice
.include sequencer.inc

* Supply, references and converter load. The reference current comes up
* with the supply, as it would from the chip's own reference block.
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
* frame m 100 m edges later. Frame 0 has distinct inputs, frames 1 and 2
* alternate at full scale (2 is judged), and frame 3 is the reference, with
* the clock stopped for 400 ns at the end of each of its four slots.
.param first_frame=284
.param first_hold={5n + (first_frame - 1) * 10n}
.model sequencer_driver d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/seq/frame_driver.vvp" "+reset_edge=30"
+ "+stop1=592" "+stop2=602" "+stop3=612" "+stop4=622"]
xseq vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4
+ ready busy overrun convert sequencer

* Differential inputs through the 500 Ohm front end. The distinct values
* of frame 0 change to alternating full scale in its track phase.
.param change={first_hold + 500n}
Vin1p src1p 0 PWL(0 0 200n 0.675 {change} 0.675 {change + 5n} 1.05)
Vin1n src1n 0 PWL(0 0 200n 0.925 {change} 0.925 {change + 5n} 0.55)
Vin2p src2p 0 PWL(0 0 200n 0.55 {change} 0.55 {change + 5n} 0.55)
Vin2n src2n 0 PWL(0 0 200n 1.05 {change} 1.05 {change + 5n} 1.05)
Vin3p src3p 0 PWL(0 0 200n 0.925 {change} 0.925 {change + 5n} 1.05)
Vin3n src3n 0 PWL(0 0 200n 0.675 {change} 0.675 {change + 5n} 0.55)
Vin4p src4p 0 PWL(0 0 200n 1.05 {change} 1.05 {change + 5n} 0.55)
Vin4n src4n 0 PWL(0 0 200n 0.55 {change} 0.55 {change + 5n} 1.05)
Rs1p src1p in1p 500
Rs1n src1n in1n 500
Rs2p src2p in2p 500
Rs2n src2n in2n 500
Rs3p src3p in3p 500
Rs3n src3n in3n 500
Rs4p src4p in4p 500
Rs4n src4n in4n 500

* KLU halves the run time of this transient (it breaks only .noise)
.option klu

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4 vdd 0 samux4

.control
set num_threads=1
save outp outn busy overrun ready vdd_src i(Vdd) src1p src1n src2p src2n src3p src3n src4p src4n
+ xdut.en1 xdut.en2 xdut.en3 xdut.en4
* The accuracy sweep tightens reltol and the largest step through .spiceinit
set max_step = 1n
if $?frame_max_step
  set max_step = $frame_max_step
end
if $?frame_reltol
  option reltol=$frame_reltol
  echo reltol tightened to $frame_reltol
end
echo largest time step $max_step
* the reference frame's last read is near 7.83 us
tran 0.1n 7.9u 0 $max_step
let en1 = v(xdut.en1)
let en2 = v(xdut.en2)
let en3 = v(xdut.en3)
let en4 = v(xdut.en4)
let vin1 = v(src1p) - v(src1n)
let vin2 = v(src2p) - v(src2n)
let vin3 = v(src3p) - v(src3n)
let vin4 = v(src4p) - v(src4n)
let vsupply = v(vdd_src)
let isupply = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata frame.dat outp outn en1 en2 en3 en4 busy overrun ready vsupply isupply vin1 vin2 vin3 vin4
.endc
.end
