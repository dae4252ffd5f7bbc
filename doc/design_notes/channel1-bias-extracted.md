# Channel 1's bias with the extracted slice

With the sizes of the noise repair (Co of two 0.98 pF halves), the slice bench read 29.4 uV of settling error on channel 1 at ss_cold on the schematic, at the first-cut bias of 100 uA (k1 = 10). Channel 1 must flip its whole output, Co included, from vcm within its slot, while channels 2 to 4 only restore their outputs after the load connects, so channel 1 is the one that extraction hurts.

The first extracted run read 216.7 uV at ss_cold, close to the 250 uV limit. That run used a GDS that still drew Co as two 1.2 pF halves, because the layout had not yet followed the schematic's change to 0.98 pF. The schematic sweep of Co shows how steep this is: 5.7, 13.2, 29.4 and about 120 uV for halves of 0.81, 0.9, 0.98 and 1.2 pF (slice bench, ss_cold). A layout that lags the schematic by one Co step is enough to eat the whole margin, so the slice's LVS compares MIM sizes within 1% and the extracted figures below all come from a GDS that passes it.

With the layout that matches the schematic, extraction still adds capacitance where channel 1 feels it. Each output carries about 0.2 pF more, a good part of it between outp and outn from the Co halves' edges (Magic also counts the metal4 over metal3 overlap under each MIM, see the note on that), and each sum node about 0.05 pF to ground.

| channel 1 bias | settling error, extracted slice, ss_cold |
|---|---|
| 100 uA (k1 = 10) | 55.0 uV |
| 110 uA (k1 = 11) | 16.2 uV |
| 120 uA (k1 = 12) | 4.2 uV |

These come from the slice bench with the slice's own extraction (layout/extract.tcl). The frame bench reads channel 1 somewhat above the slice bench, and the mismatch rows and the crossings spread it further, so we took k1 = 12 and kept k2 = 7. That costs 40 uA of supply current. The stability rows keep 83 degrees or more at the new bias, the OTA keeps 63.2 dB of gain at the ends of the swing at ss_cold, and the taper bench reads 69.2% at tt (all schematic), so the tapered bank saves more than before.

The error model later gave each channel's smallest ratio at ss_cold with the extracted slice (10 for channel 1, 6 for channels 2 to 4), and the bank now uses those. The whole sign-off stayed green at the lower ratios, so we took back the 40 uA and more. The README's section on the taper has the figures before and after.
