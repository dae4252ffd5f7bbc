* Slot sequencer for benches: seq and its convert counter in Icarus, bench clock and reset
* Xname vdd trk sel1 sel2 sel3 sel4 busy overrun convert sequencer [reset_edge=2] [stop1=E ... stop4=E]

* Edge n is the n-th rising edge of the 100 MHz clock, the first at 5 ns.
* rst_n rises after edge reset_edge and a convert is raised every 100
* counted edges, so frame m (from 0) holds from edge reset_edge + 100 (m + 1).
* stopN = E holds the clock low for 400 ns after edge E. Fill the stops from
* stop1 on, in rising order. Slot k (1 to 4) of frame m is extended by a stop
* at edge reset_edge + 100 (m + 1) + 10 k - 2, and every later edge, convert
* included, moves 400 ns. Outputs swing from 0 to v(vdd). The simulation
* is build/seq/frame_driver.vvp (make sequencer).

.subckt sequencer vdd trk sel1 sel2 sel3 sel4 busy overrun convert
+ reset_edge=2 stop1=1e6 stop2=2e6 stop3=3e6 stop4=4e6
.param period=10n edge=100p stop_length=400n
.param first_edge={period/2}
.param stop_time1={first_edge + (stop1 - 0.4) * period}
.param stop_time2={first_edge + (stop2 - 0.4) * period + stop_length}
.param stop_time3={first_edge + (stop3 - 0.4) * period + 2 * stop_length}
.param stop_time4={first_edge + (stop4 - 0.4) * period + 3 * stop_length}
.param release_time={first_edge + (reset_edge - 0.4) * period}

* clock with stop windows
* The free-running clock is gated in its low phase for exactly 40 periods,
* so it comes back in phase and no runt pulse is made.
Vclock clock_free 0 PULSE(0 {vdd} {first_edge - edge/2} {edge} {edge}
+ {period/2 - edge} {period})
Vgate clock_gate 0 PWL(0 1
+ {stop_time1} 1 {stop_time1 + 10p} 0 {stop_time1 + stop_length} 0 {stop_time1 + stop_length + 10p} 1
+ {stop_time2} 1 {stop_time2 + 10p} 0 {stop_time2 + stop_length} 0 {stop_time2 + stop_length + 10p} 1
+ {stop_time3} 1 {stop_time3 + 10p} 0 {stop_time3 + stop_length} 0 {stop_time3 + stop_length + 10p} 1
+ {stop_time4} 1 {stop_time4 + 10p} 0 {stop_time4 + stop_length} 0 {stop_time4 + stop_length + 10p} 1)
Bclock clock_source 0 V = v(clock_free) * v(clock_gate)
Rclock clock_source clk 50
Cclock clk 0 10f

* reset
Vreset reset_source 0 PWL(0 0 {release_time} 0 {release_time + edge} {vdd})
Rreset reset_source rst_n 50
Creset rst_n 0 10f

* co-simulation
abridge_in [clk rst_n] [clk_digital rst_n_digital] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=150p fall_delay=150p

aseq [clk_digital rst_n_digital]
+ [trk_digital sel1_digital sel2_digital sel3_digital sel4_digital
+ busy_digital overrun_digital convert_digital] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/frame_driver.vvp"]
+ delay=150p

abridge_out [trk_digital sel1_digital sel2_digital sel3_digital sel4_digital
+ busy_digital overrun_digital convert_digital]
+ [trk_level sel1_level sel2_level sel3_level sel4_level
+ busy_level overrun_level convert_level] bridge_out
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
Bbusy busy 0 V = v(vdd) * v(busy_level)
Boverrun overrun 0 V = v(vdd) * v(overrun_level)
Bconvert convert 0 V = v(vdd) * v(convert_level)
.ends sequencer
