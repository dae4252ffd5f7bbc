# Sequencer co-simulation: transient aborts at a 5 ps step

## What failed

The first version of the phases bench ran `tran 5p 1.46u`. At tt it took about five minutes and then aborted with `Timestep too small` (timestep 6.25e-24 s). We saw this twice with two phase_gen sizings, at 1.305 us and at 1.005 us of the run. Neither instant is near a phase_gen edge. At 1.005 us only the clock and the convert counter in Icarus are switching, and the node named in the message (a B source of the sequencer outputs in one run, a phase_gen predriver in the other) was idle.

## Cause

We did not isolate it. The same sequencer include with only capacitive loads and no transistors ran to the end at a 5 ps step, so the abort needs the transistor circuit and the co-simulation together. With no maximum step given, ngspice limits the step to the print step, so every 5 ns clock half-period is crossed in many forced small steps, and each clock edge is an input event of the Icarus model, which cannot be rolled back.

## Fix

The bench runs `tran 0.1n 1.46u`. The run completes at tt, ss_cold and ff_hot in about 30 s of CPU time. A run at tt with `tran 0.2n` gave the same figures within 0.03 ns (phases bench, tt, schematic). Benches that include bench/sequencer.inc should use a print step of 0.1 ns or more and leave the step control to ngspice.
