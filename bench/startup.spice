* startup: channel 1 from a supply ramp with every node at 0 V
.include ../spice/samux4.spice
.include sequencer.inc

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

* The sequencer's reset is released at the end of the supply ramp, and the
* first convert is taken two edges after ready rises, at edge 354.
.model sequencer_driver d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/seq/frame_driver.vvp" "+reset_edge=100"]
xseq vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4
+ ready busy overrun convert sequencer

* converter load, 1 pF a side
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4 vdd 0 samux4

.option klu

.control
set num_threads=1
save v(xdut.hold1p) v(xdut.hold1n) v(vcm) v(vdd) v(ready) v(busy) v(overrun) v(sel1)
tran 0.2n 3.7u 0 1n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let t_ready = 0
let t_hold = 0
let t_read = 0
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_hold when v(busy)=$&half rise=1
* The read instant is where sel1 falls, ahead of en1, as the slot ends. At
* en1's own fall the mux's charge already kicks the common mode.
meas tran t_read when v(sel1)=$&half fall=1
if t_read le t_hold or t_hold le t_ready or t_ready eq 0
  echo startup: channel 1 was not read in a hold after ready rose
  quit 1
end
if vecmax(v(overrun)) gt half
  echo startup: overrun rose
  quit 1
end
let cm = (v(xdut.hold1p) + v(xdut.hold1n)) / 2 - v(vcm)
meas tran cm_read find cm at=$&t_read
echo ready at $&t_ready s, first hold at $&t_hold s, read at $&t_read s
let cm_err_mv = abs(cm_read) * 1000
echo cm_err_mv = $&cm_err_mv
.endc
.end
