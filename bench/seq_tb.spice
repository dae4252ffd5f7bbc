* seq_tb: slot sequencer in d_cosim driving phase_gen, phases checked by the cycle reference
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}

* bench clock, rising edge n at 10n - 5 ns
Vclock clk 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)

* co-simulation
* The top, bench/seq_cosim.sv, is compiled into the run folder.
abridge_clock [clk] [clk_digital] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=150p fall_delay=150p

aphases [p1p p1 p2 en1 en2 en3 en4]
+ [p1p_digital p1_digital p2_digital en1_digital en2_digital en3_digital en4_digital] phase_in
.model phase_in adc_bridge in_low={0.1 * vdd} in_high={0.9 * vdd} rise_delay=10p fall_delay=10p

asequencer [clk_digital p1p_digital p1_digital p2_digital
+ en1_digital en2_digital en3_digital en4_digital]
+ [trk_digital sel1_digital sel2_digital sel3_digital sel4_digital convert_digital busy_digital]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$COSIM_VVP"] delay=150p

abridge_out [trk_digital sel1_digital sel2_digital sel3_digital sel4_digital]
+ [trk_source sel1_source sel2_source sel3_source sel4_source] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

abridge_status [convert_digital busy_digital] [convert busy] bridge_out

* output resistance of a small logic driver, as in the phases bench
Rtrk trk_source trk 200
Rsel1 sel1_source sel1 200
Rsel2 sel2_source sel2 200
Rsel3 sel3_source sel3 200
Rsel4 sel4_source sel4 200

xdut trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

* switch gate and wire load of four SHAs, estimated as in the phases bench
Cp1p p1p 0 0.3p
Cp1pb p1pb 0 0.3p
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cen1 en1 0 0.1p
Cen1b en1b 0 0.1p
Cen2 en2 0 0.1p
Cen2b en2b 0 0.1p
Cen3 en3 0 0.1p
Cen3b en3b 0 0.1p
Cen4 en4 0 0.1p
Cen4b en4b 0 0.1p

.control
set num_threads=1
save clk convert busy trk sel1 sel2 sel3 sel4 p1p p1 p2 en1 en2 en3 en4

* Keep the print step at 0.1 ns, because smaller steps abort the
* co-simulated run with a timestep too small. The reference reports at
* edge 830, at 8.295 us.
* The largest step is 0.5 ns, so that the power-up waits, where only the
* clock moves, cost a few steps a cycle. The edges of a frame move by at
* most 0.03 ns against a 0.1 ns largest step, and the run takes half as long.
tran 0.1n 8.31u 0 0.5n

* timing table for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata timing.dat clk convert busy trk sel1 sel2 sel3 sel4 p1p p1 p2 en1 en2 en3 en4
.endc
.end
