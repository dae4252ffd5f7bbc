# Bank with switched output groups

The bias bank now gives each output its own group of k2 units (24/2 um mirror, 24/0.5 um cascode), and one shared boost group of k1 - k2 units with its own cascode reaches whichever channel is read first. Each group is switched at its cascode drain by NMOS switches, so the gate line (the iref node) and the unit gates never move with the mode. An output whose switch is open leaves its units in triode at zero current. With k1 = 14 and k2 = 9 the line carries the same 42 units as before (the reference, 4 x 9 own units and 5 boost units), and M5 is now a quarter unit.

| port | meaning |
|---|---|
| iref | reference current in, and the gate line |
| ibias1 ... ibias4 | outputs to the OTAs' bias inputs |
| on1 ... on4 | output k conducts its own k2 units while on_k is high |
| first1 ... first4 | with on_k, output k also takes the boost group |
| vdd, vss | supply |

The mode inputs are logic levels from 0 to vdd. For example, with on = 1111 and first = 0100, output 3 carries k1 units and the other three carry k2.

| devices | size | role |
|---|---|---|
| M1 to M4, MC1 to MC4 | k2 units each | own group and cascode of each output |
| MBOOST, MCBOOST | k1 - k2 units | shared boost group and its cascode |
| MS1 to MS4 | 32/0.15 um, nf = 4, gate on_k | own switch, cascode drain to output |
| MBF1 to MBF4, MBO1 to MBO4 | 64/0.15 um, nf = 8, gates first_k and on_k | boost path to output k, two devices in series |

## Switch size

At ss_cold the outputs sit at 0.38 V (output 1) to 0.42 V, so a switch with its gate at 1.62 V keeps about 0.6 V of overdrive after its body effect. A 10/0.15 um nfet_01v8 measures 162 Ohm there, which is 1.6 kOhm um. Channel 1's current is 14 x 8.5 uA = 119 uA, so a drop of 10 mV allows 84 Ohm, or at least 19 um. We took 32 um (51 Ohm, 6.0 mV at 119 uA). The boost path has two devices in series, each twice as wide, so the path is as strong as one own switch.

The bench reads the largest drop of any conducting switch at its real current (switch_drop_mv). The own switches at k2 units carry the most, and the drop grows with the output voltage, because the switch loses overdrive as its source rises.

| corner | switch_drop_mv | output 1 | compliance_mv |
|---|---|---|---|
| tt | 5.0 | 593 mV | 215 |
| ss_cold | 4.1 | 381 mV | 190 |
| ss_hot | 6.6 | 495 mV | 230 |
| ff_hot | 7.5 | 846 mV | 260 |

The switches cost the compliance 0 to 15 mV against the bank without them, and the ratio nothing (err_pct at most 0.076% at ss_cold, worst of first = 0001 and first = 0100).

## Cascode bias and standby

In standby every switch is open, and the bank draws only its reference branch and the two cascode-bias branches. Those branches were a full unit each, so we cut them to a quarter.

| device | before | now |
|---|---|---|
| M5 | 24/2 um | 6/2 um |
| MP1, MP2 | 8/1 um | 2/1 um |
| MB | 2.5/3 um | 2.5/14 um |

A square-law quarter of MB (2.5/12 um) left the mirror drains 20 mV low (0.175 V at ss_cold), because the diode runs nearer weak inversion at a quarter of the current. At 2.5/14 um they sit at 0.193 V as before, and the output mirrors and cascodes keep at least 116 mV of Vds - Vdsat at every corner (sat_margin_mv, least at ss_cold).

standby_ua is the bank's supply pin in standby, taken from the wake-up transient, plus the reference current that it sinks from the same supply.

| corner | iref | standby_ua | in units of iref | power |
|---|---|---|---|---|
| tt | 10 uA | 15.0 | 1.50 | 27.0 uW |
| ss_cold | 8.5 uA | 12.6 | 1.48 | 20.4 uW |
| ss_hot | 8.5 uA | 12.6 | 1.49 | 20.5 uW |
| ff_hot | 11.5 uA | 17.4 | 1.52 | 34.5 uW |

## Start and wake-up

start_us runs from the start of a 200 ns supply ramp, with every node at 0 V and four channels on, until every output stays within 1% of its settled current. The reference charges the gate line first, and vcasc only rises from the quarter-unit branch once the line has turned M5 on. The outputs then overshoot (to about 3.5 times their current near 0.9 us at ss_hot) and settle as vcasc comes back. The slowest start is 1.37 us at ss_hot, which the 250-cycle power-up count (2.5 us) covers. A copy of the bank with the former full-size branches started in 1.04 us at ss_hot, so the quarter branches cost about 0.3 us.

For the wake-up the bank starts settled in standby, and on = 1111 with first = 0001 rise in 1 ns. wake_us runs from that edge until every output is within 1% again, and gate_move_mv is the line's largest move from its standby value.

| corner | start_us | gate_move_mv | wake_us |
|---|---|---|---|
| tt | 1.14 | 79 | 0.40 |
| ss_cold | 1.36 | 70 | 0.50 |
| ss_hot | 1.37 | 84 | 0.55 |
| ff_hot | 0.92 | 96 | 0.39 |

The line moves 70 to 96 mV, several times the 15 to 20 mV that the architecture expected, and stays more than 20 mV off for up to about 90 ns. At the edge the cascode drains, parked at 0 V, are pulled up towards the outputs, which floated to 1.2 to 1.3 V in standby. The units' drains then leave triode, and their gate-drain charge kicks the line up. The same step kicks vcasc up by about 0.5 V, and the quarter-unit branch takes about 0.4 us to pull it back, which sets most of wake_us. Meanwhile each OTA's bias input collapses towards ground for about 20 ns, as the architecture describes, and the line moves a second time as it recovers. Apart from the charge-sharing spike during the edge itself, the outputs run up to about 2.3 times their current for the first 100 ns. Every output is within 1% 0.55 us after the edge at the slowest corner, inside ready's 1 us. With full-size branches the same wake-up took 0.28 us at ss_hot.

Every figure in this note comes from `signoff sim signoff/samux4.toml bank --corner tt,ss_cold,ss_hot,ff_hot` on the schematic, apart from the 10/0.15 um switch and the full-size copy, which were plain ngspice runs with signoff's corner headers.

## Notes for benches

The bank bench integrates with Gear. The switches' tens of ohms make a pole far faster than any time step, and with trapezoidal integration the output currents rang by about 2.5% from step to step while the node voltages were right to microvolts. A bench that reads a bank output current in a transient should use Gear or average over many steps, as the mismatch bench does (its nominal ratio error at ss_cold is -0.077%).

A boost group with k1 = k2 has mult = 0, and ngspice stops on the kit's mismatch term (delvto = -nan). Decks that need a plain ratio r on an output therefore pass k2 = r and k1 = r plus the design's boost, with every first low, so the boost group stays off. The model's flip and charge decks give output 1 the boost and pass k1 = k_slot, k2 = k_slot minus the boost, which needs k_slot of at least 6 (one own unit). On an instance line, k1 and k2 already name the bank's own parameters, so the taper bench passes its flat ratios through other names.

In the first release run the bank bench's wake-up began from an operating point in standby that converged at ss_cold only through ngspice's transient fallback, because every group's cascode drain then hangs between a triode mirror and open switches. The bench now sets `.option rshunt=1e12`. The shunt's picoampere is far below the junctions' leakage, and every figure stayed within its last digit (bank bench at every corner, schematic).
