# SHA switches at the slow corner

## What failed

The first SHA used `nfet_01v8` and `pfet_01v8` transmission gates (L = 0.15 um) for every switch, and the droop bench used the same kind of gate as its stand-in for the mux branch. At ss, 0 C, 1.62 V the held output reached the load with a time constant near 20 ns, and channel 1 was still 1.9 mV from its final value 85 ns after p2 (droop bench, ss_cold, schematic).

## Cause

At that corner `pfet_01v8` has a threshold near 1.08 V, so a PMOS whose gate is at 0 V barely conducts below 1.1 V. With body effect the NMOS threshold is about 0.75 V, so the NMOS stops conducting above about 0.85 V. A gate at 1.05 V (the top of the swing) or at 0.8 V (vcm) is then carried by one weak device or by neither. The same limit left the output reset switches near 10 kOhm, so the outputs sat 35 mV below vcm in track and the CMFB sense caps were precharged with that error.

## Fix

Every SHA and CMFB switch now uses `nfet_01v8_lvt` (L = 0.15 um) and `pfet_01v8_lvt` (L = 0.35 um, the shortest length the model allows). The bench stand-in for the mux branch is an LVT gate of 4 um and 12 um. With this, channel 1 at 100 uA is within 2 uV of its final value 85 ns after p2 with the load starting at the opposite full scale, and the output common mode in hold is 3.8 mV above vcm (droop bench at ss_cold, 1.62 V, schematic). The mux cell meets the same threshold problem and should be checked at ss_cold.
