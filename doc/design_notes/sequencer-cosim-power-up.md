# Sequencer co-simulation behind the power-up

With ready low for 250 cycles after reset, the seq_tb co-simulation had to wait out the power-up before its first frame, and it gained a frame of channels 2 and 3 behind a wake-up. The run grew from 1.46 us to 8.31 us. With the print step of 0.1 ns as the largest step, ngspice took 176 s of the script's 300 s limit, because the bench clock comes in through a bridge and every cycle of the waits cost as many steps as a cycle of a frame.

The deck now gives a largest step of 0.5 ns. The run takes about 65 s, and the edges that the datasheet's timing table reads move by at most 0.03 ns against the 0.1 ns step (seq_tb at tt). The frame benches went further and moved the clock into the Icarus simulation (design note cosim-clock-inside). seq_tb keeps its bridged clock, because its reference checks phase_gen's edges cycle by cycle against that clock.
