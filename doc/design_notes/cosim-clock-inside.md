# Co-simulation clock inside Icarus

## What failed

The frame bench brought the 100 MHz bench clock in as a pulse source with 100 ps edges, through an adc_bridge into the sequencer's co-simulation. At tt (frame bench at 33c6600, 9.35 us) ngspice took 546 s and 60,821 accepted time points, about 6.5 points a nanosecond against the 1 ns largest step. A run of the first 1.2 us, where only the clock moves, took the same rate (68 s). Each pulse corner is a breakpoint, and after every breakpoint ngspice restarts from a small step and grows it again, four times a period.

We first tried a sine clock, which sets no breakpoints. The same 9.35 us took 145 s with 17,803 points, and the figures moved by less than 1 uV at tt. But the run printed `Error: time reversal ... in Icarus Shim VPI!` twice at the first hold (ss_hot eight times), which voids the run. The shim prints it when ngspice rejects a step after the logic has already run to its end, and the sine's long steps made that likely wherever the SHAs switch. The adc_bridge also takes a crossing at the time point after it, so a sine clock moves each edge by up to a step.

## Fix

The clock and the reset now run inside the Icarus simulation (bench/bench_clock.sv), with the reset edge and the clock stops passed as plusargs on the d_cosim model line. The driver has no inputs, so the analog steps meet breakpoints only where an output moves, and each output lands on its exact edge plus the 300 ps that the bridge and the model gave before. Every module of the co-simulation keeps a 1 ns precision, because the shim reports any backup of more than one tick, and a backup of a few tens of picoseconds after an output moves is normal. Every edge of the bench lies on whole nanoseconds.

| run | simulated | accepted points | time |
|---|---|---|---|
| pulse clock, frame bench at tt (33c6600) | 9.35 us | 60,821 | 546 s |
| sine clock, same deck | 9.35 us | 17,803 | 145 s, two time reversals |
| clock inside Icarus, frame bench at tt (deck of 6c96093) | 7.9 us | 12,770 | 133 s |

The seq_tb co-simulation keeps its pulse clock, because it checks phase_gen's edges against the clock and runs only a logic load.
