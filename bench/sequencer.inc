* Slot sequencer for benches: seq, its bench clock and a bench driver in Icarus
* Xname vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4
* + ready busy overrun convert sequencer

* The deck's own .model sequencer_driver names the driver's simulation in
* build/seq (make sequencer), which sets the converts and the modes, and
* passes it the bench clock's plusargs. Edge n of the 100 MHz clock rises at
* 5 + 10 (n - 1) ns. +reset_edge=R releases rst_n after edge R, and
* +stopK=E holds the clock low for 400 ns after edge E, which moves every
* later edge. The k-th slot (from 1) of a frame whose hold starts at edge F
* ends 400 ns later with a stop at edge F + 10 k - 2. Outputs swing from 0 to
* v(vdd).

.subckt sequencer vdd trk sel1 sel2 sel3 sel4 on1 on2 on3 on4
+ first1 first2 first3 first4 ready busy overrun convert

* co-simulation
* The clock runs inside the simulation, so the driver has no inputs and the
* analog steps meet breakpoints only where an output moves. A clock source
* brought in through a bridge set four breakpoints a period and took four
* times the run time.
aseq null
+ [trk_digital sel1_digital sel2_digital sel3_digital sel4_digital
+ on1_digital on2_digital on3_digital on4_digital
+ first1_digital first2_digital first3_digital first4_digital
+ ready_digital busy_digital overrun_digital convert_digital] sequencer_driver

abridge_out [trk_digital sel1_digital sel2_digital sel3_digital sel4_digital
+ on1_digital on2_digital on3_digital on4_digital
+ first1_digital first2_digital first3_digital first4_digital
+ ready_digital busy_digital overrun_digital convert_digital]
+ [trk_level sel1_level sel2_level sel3_level sel4_level
+ on1_level on2_level on3_level on4_level
+ first1_level first2_level first3_level first4_level
+ ready_level busy_level overrun_level convert_level] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* output stage
* Levels are scaled by the supply node so that the outputs follow a supply
* ramp, as the logic's own supply would.
Btrk trk_source 0 V = v(vdd) * v(trk_level)
Bsel1 sel1_source 0 V = v(vdd) * v(sel1_level)
Bsel2 sel2_source 0 V = v(vdd) * v(sel2_level)
Bsel3 sel3_source 0 V = v(vdd) * v(sel3_level)
Bsel4 sel4_source 0 V = v(vdd) * v(sel4_level)
Rtrk trk_source trk 200
Rsel1 sel1_source sel1 200
Rsel2 sel2_source sel2 200
Rsel3 sel3_source sel3 200
Rsel4 sel4_source sel4 200
Bon1 on1_source 0 V = v(vdd) * v(on1_level)
Bon2 on2_source 0 V = v(vdd) * v(on2_level)
Bon3 on3_source 0 V = v(vdd) * v(on3_level)
Bon4 on4_source 0 V = v(vdd) * v(on4_level)
Bfirst1 first1_source 0 V = v(vdd) * v(first1_level)
Bfirst2 first2_source 0 V = v(vdd) * v(first2_level)
Bfirst3 first3_source 0 V = v(vdd) * v(first3_level)
Bfirst4 first4_source 0 V = v(vdd) * v(first4_level)
Ron1 on1_source on1 200
Ron2 on2_source on2 200
Ron3 on3_source on3 200
Ron4 on4_source on4 200
Rfirst1 first1_source first1 200
Rfirst2 first2_source first2 200
Rfirst3 first3_source first3 200
Rfirst4 first4_source first4 200
Bready ready 0 V = v(vdd) * v(ready_level)
Bbusy busy 0 V = v(vdd) * v(busy_level)
Boverrun overrun 0 V = v(vdd) * v(overrun_level)
Bconvert convert 0 V = v(vdd) * v(convert_level)
.ends sequencer
