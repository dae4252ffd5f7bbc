# Flat extraction of the slice

The slice that both configurations simulate (build/layout/sha_extracted.spice) is made in two steps. layout/extract.tcl reads the GDS, erases the OTA cell's own labels, flattens the slice into a new top cell named sha and extracts it with Magic, fingers kept apart. samux4/merge_fingers.py then merges each group of parallel fingers into one device with mult and m, so the kit's mismatch model still sees the whole width, and the frame bench keeps its run time. A merged device carries the mean of its fingers' own ad, as, pd and ps, because ngspice multiplies them by m. The OTA's labels are erased before flattening because they would otherwise give its inner nets the names of the slice's ports (its inp is the slice's sum node).

## The earlier netlist

The earlier extraction merged fingers in Magic (`ext2spice merge aggressive`) and extracted by hierarchy. Magic wrote a node's whole diffusion area on one merged device, and ngspice multiplied it by m (the outp cascode had ad = 33.06 um2 with m = 15). The hierarchical extraction also lost part of each net's capacitance to ground at the OTA's cell edge. Both are gone in the flat netlist.

The table compares the three netlists on the nets that set the slice's settling. Area is the sum of ad (drains) and as (sources) times m of every device terminal on the net, and capacitance is the parasitic capacitance to vss. The flat reference is `signoff extract` of a copy of signoff/sha.toml without its `extracted` key.

| net | area, earlier (um2) | area, now (um2) | area, signoff flat (um2) | to vss, earlier (fF) | to vss, now (fF) | to vss, signoff flat (fF) |
|---|---|---|---|---|---|---|
| sum_p | 3.48 | 3.48 | 3.48 | 33.0 | 50.4 | 50.4 |
| sum_n | 3.48 | 3.48 | 3.48 | 29.3 | 44.4 | 44.4 |
| outp | 416.7 | 35.1 | 35.1 | 44.3 | 51.5 | 51.5 |
| outn | 67.0 | 35.1 | 35.1 | 46.2 | 49.5 | 49.5 |
| fold node, p side | 516.2 | 38.9 | 38.9 | 2.0 | 2.7 | 2.7 |
| fold node, n side | 37.7 | 38.9 | 38.9 | 1.1 | 2.3 | 2.3 |

The earlier netlist had 382 um2 of extra junction on outp and 477 um2 on the p-side fold node, with nothing like it on the n side. tests/test_extraction.py compares every net whose capacitance to vss is above 1 fF with signoff's flat netlist, within 2% on both figures, and matches the nets through the ports and the device terminals. The new netlist agrees on every net. The earlier netlist fails on 28 nets, among them outp (416.7 against 35.1 um2), the p-side fold node (516.2 against 38.9 um2) and both sum nodes (33.0 against 50.4 fF and 29.3 against 44.4 fF).

## Settling of the slice

The figures below are settling_slice (`signoff sim signoff/sha.toml slice --corner X`, one corner at a time) on the extracted slice. The bench takes its bias from the corner's iref, which is 8.5 uA at ss_cold and ss_hot, 10 uA at tt and 11.5 uA at ff_hot. The earlier netlist was run at commit cd81c44 and the new one at de58c01.

| corner | earlier netlist (uV) | new netlist (uV) |
|---|---|---|
| tt | 17.8 | 15.4 |
| ss_cold | no figure, load 9.64 mV from -FS | no figure, load 8.86 mV from -FS |
| ss_hot | no figure, load 13.25 mV from -FS | no figure, load 13.28 mV from -FS |
| ff_hot | 24.9 | 1.2 |

At both slow corners the bench gives no figure on either netlist. The second slice, which is biased at k2 and leaves the load at the opposite full scale, flips and drives the load within its own 88 ns slot, so it does channel 1's job at channel 2's current. At 8.5 uA it ends its slot more than 5 mV from the full scale, and the bench refuses to judge a slot that does not open from there.

To see channel 1's own figure at the slow corners, a copy of the bench with the second slice at k1 was run outside the configuration (build/diag, same command with the copy). There the load opens within 0.5 mV of the full scale at every corner.

| corner | earlier netlist (uV) | new netlist (uV) |
|---|---|---|
| tt | 17.8 | 15.5 |
| ss_cold | 314.9 | 341.5 |
| ss_hot | 679.2 | 750.0 |
| ff_hot | 24.9 | 0.2 |

With the junction area counted once, ff_hot falls from 24.9 to 1.2 uV (0.2 uV in the copy), and the slow corners settle somewhat worse than before. At 8.5 uA the slice misses the 250 uV row at ss_cold and ss_hot on either netlist, so the slow-corner failure comes from the lower reference current and not from the extraction. It needs a change of bias or of the OTA, and a slice bench whose second slice can reach the full scale in its slot.

## Frame bench on the new netlist

The frame bench at tt on one thread (`/usr/bin/time -v signoff sim -j 1 signoff/samux4.toml frame --corner tt`, extraction of commit de58c01) took 545 s of user time and 7 s of system time, 9 minutes 20 seconds in all, within the bench's 15 minutes. The sha ran from its extracted layout and the other blocks from their schematics.

| figure | tt |
|---|---|
| function (worst \|read - input\|) | 0.52 mV |
| settling, channel 1 | 16.6 uV |
| settling, channel 2 | 45.1 uV |
| settling, channel 3 | 44.9 uV |
| settling, channel 4 | 45.3 uV |
| power | 1.80 mW |
