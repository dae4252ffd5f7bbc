# The OTA's current in the model: a hard limit against the measured curve

The model treated the OTA as a transconductance G that stops at its largest current, and it read channel 4's slot about 25% low at ss_cold. With the windows from phase_gen's edges and the fold pole as it was read before (from the phase at 10 MHz against 1 MHz) it gave 10.7, 38.7 and 84.3 uV at ratios 9, 7.75 and 7, where the transistors read 14.1, 50.2 and 110.5 uV (model bench at 3630a8f, extracted slice, one run outside the sign-off).

We wrote the waveforms of the slot run and put the model's trajectory beside them. From 20 ns on, both decay with the same time constant, within 3%. The difference builds up in the first 10 to 20 ns, where the OTA comes out of its current limit. A differential pair does not go from a linear current to its largest current at one input. Near the corner of the hard limit it gives less current than either line, so the transistors leave the limit later than the model.

The model now takes the OTA's whole transfer curve from its open-loop DC sweep (output current a side against differential input, -0.6 to 0.6 V in 5 mV steps) at every ratio, and keeps the odd part, which drops the offset and averages rising and falling steps. The curve alone read the errors twice too high, because it made the loop slower without the fold pole's help. With the pole fitted over a sweep (see the note on the pole's fit), the same three points read 14.4, 40.4 and 88.0 uV against 13.5, 38.7 and 84.7 uV, and channel 4 agrees within 3.4 uV at ss_cold (`signoff sim signoff/samux4.toml model --corner ss_cold`, before the comparison ratios moved).

The slewing time that the model reports is still the time during which the linear current G beta (v_p + v_n) would exceed the largest current, so it keeps its usual meaning.
