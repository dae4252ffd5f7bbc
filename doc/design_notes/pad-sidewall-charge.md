# Pad clamp sidewall charge below ground

## What failed

A pad driven slowly below ground stopped the transient in its N+ to P-well clamp (D2, `diode_pw2nd_05v5_esd`) once the pin passed about -0.1 V. With D2 at 100 um2 and 80 um of edge, the pad alone at tt (schematic, source ramped from 0.95 V to -0.3 V in 3.4 us through 500 Ohm) stopped with "Timestep too small" at 3.06 us with the pin at -0.10 V. At 50 um2 and 54 um, in the pad bench's 2 us ramps at tt, the run did not stop but crawled, and made no progress past 6.83 us in 100 s while the pin came back up through -0.1 V. The same deck with D2's perimeter set to 0 ran to the end. D1 (P+ to N-well, to vdd) ran through 0.3 V above the supply.

## Cause

Our reading of ngspice 45's diode model, which the runs above bear out, is this. It computes a junction's depletion charge from the usual power law up to fc times the built-in potential and continues it linearly beyond. For the forward sidewall branch it takes the continuation constant of the bottom junction (built from pb and mj) instead of its own (php and mjsw). For this model the two are far apart: the bottom has pb = 0.729 V and mj = 0.44, the sidewall php = 0.2 V and mjsw = 0.0009, so the constants are 0.419 V and 0.100 V. At 0.1 V forward the sidewall charge therefore jumps by 0.32 V times the sidewall capacitance (0.036 fF per um of edge). A step in charge at a fixed voltage is a current impulse that no time step can integrate, so the solver either gives up or crawls. D1's model has similar bottom and sidewall parameters, its step is a fifth of D2's per unit of capacitance or less, and it lies at 0.34 V forward at 85 C (0.37 V at 27 C), beyond the 0.3 V that the pad must take.

Splitting D2 into parallel pieces does not help, because the pieces cross 0.1 V together and their steps add. Ten pieces of 8 um (80 um in all) stopped at the same instant as one diode of 80 um. Small perimeters sometimes get through, but that depends on the step control of the surrounding circuit. Our drawn 30 um ran through the pad-alone deck at all three corners, yet the whole-circuit over-range bench at tt with the same D2 stopped with "Timestep too small" at 0.905 us, as its 5 ns edge drove channel 2's inn below ground. A sidewall-only copy of D2 that never forward biases cannot be placed either, since its P side would have to sit below the pin, and the pad has no node below the pin when the pin is below ground.

## Fix

D2 is entered with its drawn area plus an area that leaks like its edge, and no perimeter. The kit's model has no emission coefficient of its own for the sidewall, so ngspice adds the sidewall saturation current to the bottom one and both follow the same law. One um of edge then leaks like 0.618 um2 of area at 85 C (0.129 at 27 C, 0.050 at 0 C). We use the 85 C value, so the leakage row, which is judged at 85 C, counts the sidewall in full and the colder corners overstate it. The drawn 5 um by 10 um junction (50 um2, 30 um of edge) is entered as area 68.5 and perimeter 0. The sidewall's own capacitance (1.1 fF) is replaced by the bottom capacitance of the added 18.5 um2, which is about 28 fF at mid-supply, so the pin capacitance is overstated by about that much. Both errors are on the safe side for the front end.

When the pad is drawn, LVS will see D2 as 50 um2 with 30 um of edge against 68.5 um2 and none in the schematic. That mismatch is expected until the simulator gives the sidewall its own constant, and then D2 goes back to its drawn values.

## Result

The pad bench drives one pad 0.3 V beyond either rail through 500 Ohm, first with 2 us ramps and then with 1 ns edges, and prints the largest excursion of the core node beyond the rails only if the transient reached its end.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core excursion beyond the rails | 300 mV | 300 mV | 300 mV |
| leakage at 85 C and 1.98 V | 0.046 nA | 0.046 nA | 0.046 nA |

The core follows the drive, because no junction can take the 0.4 mA that would hold the pin within 0.1 V of a rail against 500 Ohm and 0.3 V. The row's limit of 350 mV is set by the SHA's input switch: at 0.35 V beyond the rails its junctions to the wells pass 14 nA (below ground) and 2 nA (above vdd) at ff_hot, and its off channel only loads the driven channel's own output.

## Whole circuit

The over-range bench drives channel 2's inp 0.3 V above vdd and its inn 0.3 V below ground from the track phase before the first hold until the track phase after it, and then gives channel 2 an input of the other sign. It judges channels 1, 3 and 4 in the driven frame and channel 2 in the next one. Channel 3 is read right after channel 2's saturated output has been on the load.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst \|read - input\|, limit 5 mV | 0.48 mV | 0.69 mV | 2.01 mV |
| CPU time of the run | 121 s | 138 s | 154 s |

At ff_hot the driven frame reads 1.1 mV, 1.9 mV and 2.0 mV high on channels 1, 3 and 4, against 0.4 mV in the same bench with channel 2 kept in range. Their held outputs agree within 0.04 mV between the two runs, so the error appears at the read. In track, vcm stands 2.5 mV higher in the driven run, so about 50 uA flows into it through the bench's 50 Ohm, and every channel samples a common mode 2.5 mV higher, which the mux charge at the read follows. We did not probe the path. The likely one is the PMOS of channel 2's flip-around switch, off with its gate at vdd while its source, the bottom plate, sits 0.3 V above vdd, feeding the output reset switches and so vcm. An input switch of the same kind passes 61 uA at that bias at ff_hot. A stiffer vcm source would shrink this in proportion.

