# Mux charge at the read instant

Without dummies, the LVT transmission gates sized for about 1 kOhm put their channel charge on the converter load when the enable falls. At +FS (outp 1.05 V, outn 0.55 V) only the PMOS conducts on outp and mostly the NMOS on outn, so the two charges have opposite signs and add in the differential reading. The first mux bench, with the dummies removed from the netlist, read 7.8 mV at ss_cold and 10.8 mV at tt (schematic, 0.2 ns enable edges), against the 2 mV that the static budget gives the mux.

The first fix was half-size dummies on the load side: an NMOS of 3 um driven by the complement and a PMOS of 9 um driven by the enable, each with drain and source on the output. A dummy turns on in the state that its main device leaves, at the same node voltage, so it takes back the charge that went to the load. That bench drove the mux from an ideal source behind 1 kOhm and read under 0.1 mV at every corner, but the whole circuit did not agree. The frame bench at tt read the load 2.4 mV below the SHA output at full scale (1.0 mV at half scale), taken as the change from 1 ns before en falls to 2 ns after. The real SHA output is a low impedance behind Co, so more than half of the channel charge goes back to the SHA side, and the half-size dummies then took back too much.

The mux bench now closes the branch onto the converter load behind a real SHA in hold, with phase_gen making the enables from a slot, and reads the same step at full and half scale of both signs. With the old dummies it gave 2.51 mV at full scale and 1.11 mV at half scale (mux bench, tt, schematic), the same as the frame bench. The PMOS dummy sets the error, at about -0.85 mV per um of its width at full scale, so it was cut from 9 um to 6.5 um while the NMOS dummy stays at 3 um.

| corner | full scale | half scale |
|---|---|---|
| tt | 0.23 mV | 0.13 mV |
| ss_cold | 0.28 mV | 0.08 mV |
| ff_hot | 0.58 mV | 0.44 mV |

These are mux bench runs on the schematic with the PMOS dummy at 6.5 um. The row mux_charge now holds the figure to the 2 mV share.

The bank's lower ratios and the OTA's longer PMOS cascodes moved the split again. With the 6.5 um dummy the row read 1.14, 0.78 and 1.86 mV at tt, ss_cold and ff_hot (whole sign-off at 91cc707), and `make crossings` read 2.21 mV at fs_hot_low, over the 2 mV share. The step is odd in the signal (2.14 mV at +FS and -2.21 mV at -FS there), so the dummy still took back too little. With the PMOS dummy at 7.5 um the mux bench reads 0.24, 0.22 and 0.56 mV at tt, ss_cold and ff_hot, and 0.93 mV at fs_hot_low, the worst crossing (`signoff sim` of the mux bench on the schematic outmux, before the commit that made the change).

## Enable skew

The bench used to take en1 and en1b from phase_gen alone, where en1 follows en1b by one inverter, 44 to 87 ps depending on corner and level. With exactly complementary enables the read steps 0.86 mV at ss_cold, so the cancellation leaned on that skew. The mux bench now makes en1 in a second phase_gen whose sel1 falls later or earlier, measures phase_gen's own skew in a first pass, and then sets en1 to fall 100 ps before en1b rises, together with it, and 100 ps after it. The row takes the worst step over all sixteen runs. The skew printed beside each step is measured at half the supply and lands within 10 ps of its target.

With the 7.5 um PMOS dummies the step at full scale ran from +2.43 mV (en1 100 ps early) to -0.42 mV (100 ps late) at ff_hot, so the row missed there (2.43 mV), while tt, ss_cold and ss_hot gave 1.45, 0.91 and 1.42 mV. The step falls steadily as en1 moves later, and the span over the sweep is about 2.8 mV at ff_hot, so the dummies have to put its middle near zero rather than phase_gen's own skew. A trial with 8.75 um dummies moved the full-scale step by about -1.6 mV at ff_hot (0.89 mV early, -1.94 mV late), which was too far. The PMOS dummies are now 8.3 um.

| corner | worst step, 7.5 um dummies | worst step, 8.3 um dummies | where the worst lies (8.3 um) |
|---|---|---|---|
| tt | 1.45 mV | 0.74 mV | full scale, en1 100 ps early |
| ss_cold | 0.91 mV | 0.45 mV | full scale, en1 100 ps early |
| ss_hot | 1.42 mV | 0.76 mV | full scale, en1 100 ps early |
| ff_hot | 2.43 mV | 1.44 mV | full scale, en1 100 ps early (1.40 mV 100 ps late) |

These are `signoff sim signoff/samux4.toml mux --corner CORNER` runs on the schematic outmux, the 7.5 um column at commit 7e83f3a and the 8.3 um column at 6da6ca7. With phase_gen's own skew the step is now -0.65 mV at ff_hot and under 0.5 mV at the other corners. The frame, model and crossing runs have not been repeated with the wider dummies.
