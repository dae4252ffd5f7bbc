# Mux switch dead zone near mid-scale

A transmission gate of regular `nfet_01v8` and `pfet_01v8` devices at the shortest length does not conduct near mid-scale at ss, 0 C, 1.62 V. With the NMOS body at vss and the PMOS body at vdd, the body effect lifts both thresholds so far that around 0.8 V neither device is on. A DC sweep of one gate (NMOS 3 um, PMOS 6 um, ss, 0 C, 1.62 V, schematic) gave 66 kOhm at 0.85 V, and 1 um and 2 um devices gave 144 kOhm at 0.8 V. No width reaches 1 kOhm there without a large charge penalty.

The mux now uses `nfet_01v8_lvt` (6 um, 0.15 um) and `pfet_01v8_lvt` (18 um at its shortest length, 0.35 um). The PMOS is the weak side at the top of the range, so it carries the extra width. The mux bench gives a largest on-resistance of 1096 Ohm over 0.55 V to 1.05 V at ss_cold, 448 Ohm at tt and 233 Ohm at ff_hot (schematic), with the peak near 0.9 V.
