# Input switches beyond the rails

## What failed

The pad row used to drive the pin 0.3 V past each rail through 500 Ohm and judge how far the core node went. It read 300 mV at every corner, which is the drive itself: at that level no clamp conducts, and the row would have passed with no diode at all.

The pad bench now drives the pin 1 V past either rail through 500 Ohm, with 2 us ramps and then 1 ns edges, into a copy of the SHA's input switch pair (XMI1N and XMI1P of the sha cell, with Cs to vcm and, in hold, a switch to the common mode). The switches alternate between track (600 ns) and hold (400 ns), so the drive meets both states. The row pad_overrange now judges the largest voltage across any terminal pair or well junction of those two switches against 1.95 V, the top of the range in which the kit states its 1.8 V NMOS and PMOS models valid (SKY130 PDK documentation, Device Details, "1.8V low-VT NMOS FET" and "1.8V low-VT PMOS FET", Operating Voltages where SPICE models are valid). That figure is not in the installed PDK, and the kit publishes no oxide reliability limit, so we use it as what the thin-oxide switches tolerate.

| corner | clamp current, pin above vdd | clamp current, pin below ground | core beyond vdd | core below ground | largest switch voltage |
|---|---|---|---|---|---|
| tt | 0.35 mA | 0.57 mA | 813 mV | 709 mV | 2.65 V |
| ss_cold | 0.25 mA | 0.50 mA | 861 mV | 744 mV | 2.51 V |
| ss_hot | 0.60 mA | 0.71 mA | 692 mV | 627 mV | 2.35 V |
| ff_hot | 0.60 mA | 0.71 mA | 695 mV | 631 mV | 2.71 V |

The currents and core levels are taken at the end of the slow plateaus, and the last column over the whole transient (`signoff sim signoff/samux4.toml pad --corner CORNER`, schematic, at commit ea75b00). The 1 ns edges push up to 3.9 mA through the clamps at ff_hot. The transient ran to its end at every corner, so the N+ to P-well diode, entered with its sidewall folded into its area, did not stop it at this level.

## Cause

The largest voltage is always the supply plus the core's excursion: the NMOS source junction (core to ground) with the core above vdd, and the gate to source of whichever device has its gate at the opposite rail. The clamps cannot hold the core close to the rail. The kit's diode models reach their high-injection knee (ik) at a few microamps for our 50 um2 junctions, so at half a milliamp each diode is 0.6 to 0.85 V forward, and the core follows the pin because the 1 kOhm series resistor carries only what the switches pass.

## Consequence

The row misses at every corner, and no size of the dual-diode clamp can meet it, because 1.95 V less the supply leaves 0.33 V at 1.62 V, 0.15 V at 1.8 V and nothing at 1.98 V. At ff_hot the switches already see 1.98 V whenever an input touches a rail, which is more than the kit's 1.95 V. Copies of the ff_hot pad deck driven only 0.15 V and 0.3 V past the rails (scratch runs outside the project) gave 2.19 V and 2.34 V, with the clamps carrying under 0.1 uA on the plateaus, so the old 0.3 V level never tested them. A fix needs thick-oxide input switches (g5v0d10v5) or a stated input range that stays inside the rails, and both change the specification's pad or the drawn slice. Neither has been tried.

## Whole circuit

The over-range bench drives channel 2's sources 1 V beyond the rails through 500 Ohm across one hold, slice extracted.

| corner | ch1 error | ch3 error | ch4 error | ch2 next frame | worst, limit 5 mV | commit |
|---|---|---|---|---|---|---|
| tt | +2.8 mV | +4.6 mV | +2.6 mV | 0.01 mV | 4.59 mV | 4a6d3d0 |
| ff_hot | +46.5 mV | +63.6 mV | +49.6 mV | 0.37 mV | 63.6 mV | 4a6d3d0 |

The figures come from `signoff sim signoff/samux4.toml overrange --corner CORNER`. ss_cold and ss_hot were not run. A copy at 6da6ca7 (wider mux dummies) that also saved vcm and the SHA outputs read 64.3 mV at ff_hot and shows the path. In track channel 2's cores sit at 2.47 V and -0.51 V, and vcm rises by 4 mV. In hold the input switches of channel 2 stay on, the PMOS with its source 0.57 V above its gate at vdd and the NMOS with its source 0.58 V below its gate at ground, and through the flip-around switches they drag channel 2's SHA outputs to 2.09 V and -0.15 V. Channel 2's mux gate is off, but its PMOS then has its source above its gate and its NMOS has its source below its gate, and both leak onto the shared load. In the run at 4a6d3d0 the load settled 20 to 33 mV high before each read, with its common mode 34 to 46 mV high, and the mux charge at that common mode added another 24 to 30 mV at the read. Channel 1's own held output is correct. At tt the same path leaks far less, and at 0.3 V beyond the rails the row read 2.53 mV at ff_hot in the last whole sign-off.

## Why no clamp can meet the switch stress

In hold the NMOS of the input switch has its gate at ground and the PMOS has its gate at vdd. Once the core sits at a rail, one of them already has the whole supply from gate to source, and the core's excursion beyond the rail adds to it. The figure is therefore at least the supply plus the excursion, which leaves 0.33 V of excursion at 1.62 V, 0.15 V at 1.8 V and nothing at 1.98 V, where even a perfect clamp gives 1.98 V against 1.95 V.

A junction clamp cannot hold the core that close. The kit's P+ to N-well diode has js = 2.15e-17 A per um2 and n = 1.36 (the ESD variant is the same junction at 1.54 times the area plus 1.1 Ohm), so a 1000 um2 junction at 27 C passes about 1.5 pA at 0.15 V forward. With the pin 0.7 V beyond the rail, a series resistor would need about 1e11 Ohm to keep the core there, against the 20 kOhm or so that the track time allows with Cs = 3 pF. At ss_cold the 0.33 V allowance needs about 1 GOhm. Above its knee current (ik = 4.76e-8 A per um2) the junction also goes to about 160 mV a decade, so more current buys little. The row also counts the NMOS source junction to the p-well (the core voltage itself with the core above vdd), which no gate drive can lower, so a T-switch or gate tracking does not change the figure either.

## Attempts

Each attempt was simulated with `signoff sim signoff/samux4.toml BENCH --corner CORNER`. pad is on the schematic. overrange has the slice extracted unless it says schematic. The starting point, at 16aa6e8, reads 2647 mV (tt), 2513 mV (ss_cold), 2353 mV (ss_hot) and 2714 mV (ff_hot) on pad_overrange, and 4.59 mV (tt) and 63.6 mV (ff_hot) on overrange.

### 1. Two-stage clamp

We kept D1 and D2 at the pin and added core-side clamps D3 (P+ to N-well, to vdd) and D4 (N+ to P-well, to vss) behind the series resistor. The core-side pair carries only what flows through the resistor, so it sits lower on its curve than the pin-side pair, and the larger the resistor the lower. D4 is entered with its edge folded into its area, as D2 is.

| pad | pad_overrange, tt | pad_overrange, ff_hot | core beyond the rails, ff_hot | leakage, 85 C, 1.98 V |
|---|---|---|---|---|
| 1 kOhm, no core clamp (start) | 2647 mV | 2714 mV | +695 mV, -631 mV | 0.046 nA |
| 1 kOhm, D3 and D4 of 50 um2 | 2593 mV | 2630 mV | +627 mV, -576 mV | 0.093 nA |
| 3 kOhm, D3 and D4 of 200 um2 | 2542 mV | 2572 mV | +575 mV, -505 mV | 0.226 nA |
| 3 kOhm, D1 and D2 of 200 um2, no core clamp | 2628 mV | 2695 mV | +663 mV, -584 mV | 0.180 nA |
| 10 kOhm, D3 and D4 of 500 um2 (kept at first) | 2488 mV | 2509 mV | +519 mV, -436 mV | 0.493 nA |

The variants were run as netlist copies of the pad, and only the kept one is in the schematic (commit f236135). Larger primary diodes alone barely help, because the core still follows the pin. The kept pad has R1 at W = 1.41 um and L = 43 um (about 10 kOhm at tt), D3 drawn 15.8 um by 31.6 um (500 um2, 94.9 um of edge) and D4 drawn 17.6 um by 35.2 um (620 um2, 106 um of edge, entered as 685 um2 with no perimeter).

| figure, kept pad | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pad_overrange, limit 1950 mV | 2488 mV | 2372 mV | 2137 mV | 2509 mV |
| pad_leakage at 85 C and 1.98 V, limit 2 nA | 0.493 nA | 0.493 nA | 0.493 nA | 0.493 nA |
| pin capacitance | 148.0 fF | 168.0 fF | 174.0 fF | 127.8 fF |
| overrange, limit 5 mV | 1.48 mV | | | 3.78 mV |

The pin capacitance hardly moves, since the pad bench holds the core at mid-supply while it probes the pin. The overrange row is met at tt and ff_hot with the slice extracted, where it read 4.59 mV and 63.6 mV. ss_cold and ss_hot were not run. The larger resistor limits what channel 2's input switches, still on in hold, can draw from the over-ranged core, so the SHA outputs are no longer dragged beyond the rails. The ff_hot overrange run used D3's edge as 94.87 um, the schematic has 94.9 um.

With Cs = 3 pF and the core-side junctions (about 1.2 pF at mid-supply) the track time constant is about 45 ns, so the 500 ns acquisition holds about 11 of them. The frame bench, which judges this through the function rows, has not been rerun on this pad, so those rows are open until it is. The noise estimate at ff_hot is unchanged at 131.75 uV (pad resistors 0.05 nV), because the input switches are open in hold.

### 2. T-switch at the SHA input

We made each input switch a T on the schematic of the sha: XMI1N and XMI1P (and XMI2N, XMI2P) now end at a midpoint, two new transmission gates of the same sizes (XMI3N, XMI3P and XMI4N, XMI4P, on p1 and p1b) join the midpoint to the bottom plate, and an NMOS of 5/0.15 um on p1b (XMS1N, XMS2N) shorts each midpoint to vss in hold. The outer switch still turns on with the core beyond a rail, but its current goes to vss, and the inner switch has its source at ground and stays off. The shunt goes to vss rather than vcm, because the outer switch can pass about a milliamp and vcm has only its 50 Ohm source.

With the original 1 kOhm pad, `signoff sim signoff/samux4.toml overrange --corner ff_hot --schematic` read 2.21 mV. The same bench on the schematic without the T-switch was not run, so the comparison is with the extracted 63.6 mV. pad_overrange does not change, because the bench's copy of the outer pair sees the same core and gates.

The slice is drawn, so the schematic was put back and nothing of this attempt is committed. For the layout to follow, layout/sha.tcl would need the four inner devices and two shunts in the switch row (six LVT devices, about 50 um of gate width), the two midpoint nets between them, and p1, p1b and vss reaching the new gates. LVS, settling_slice, droop, noise and the frame would then have to be rerun on the new extraction, because the series pair doubles the switch resistance in track and the shunt adds leakage at the midpoint in hold.

### 3. The clamp pushed to its limits

From the first two, the overrange row needs only a clamp that limits what the core can supply, while the stress row needs the core within a few hundred millivolts of the rail. We took the two-stage clamp as far as leakage allows to see where the stress ends up.

| pad | pad_overrange, tt | pad_overrange, ff_hot | core beyond the rails, ff_hot | leakage |
|---|---|---|---|---|
| 10 kOhm, D3 and D4 of 2000 um2 | 2460 mV | 2478 mV | +494 mV, -388 mV | 1.83 nA |
| 20 kOhm, D3 and D4 of 2000 um2 | 2439 mV | 2454 mV | +470 mV, -364 mV | 1.83 nA |
| 20 kOhm, D1 and D2 of 200 um2, D3 and D4 of 2000 um2 | | 2450 mV | +466 mV, -358 mV | 1.96 nA |

Four times the core-side junction and twice the resistor buy 55 mV, and the leakage is at the 2 nA limit. The 20 kOhm pads would also give a track time constant near 150 ns, far too slow for the acquisition. None of these was kept. The excursion stays near 0.45 V, so the switch stress stays at the supply plus about 0.45 V, as the analysis above predicts.

### The two-stage clamp taken out

The whole sign-off at 54149d2 ran with the 10 kOhm two-stage pad. Every row but pad_overrange was met there, overrange at 1.42, 3.61, 4.09 and 3.73 mV at tt, ss_cold, ss_hot and ff_hot. But the frame bench's ch1_history figure, channel 1's read against the same read one frame later with the same input, rose from a few microvolts to 66.8 uV at tt, 643 uV at ss_cold and 777 uV at ss_hot (5.4 uV at ff_hot). The 10 kOhm and the core-side junctions no longer let the sample acquire within the track time at the slow corners, which a converter would see as a frame-to-frame memory of about three LSB. The function rows miss this because they read the first frame after power-up. We returned the pad to its 1 kOhm single-stage clamp.

### 4. T-switch drawn in the slice

We took the T-switch of attempt 2 into both the schematic of the sha and the drawn slice, on the original 1 kOhm pad. The sizes are those of attempt 2: the inner XMI3N, XMI3P, XMI4N and XMI4P repeat the outer devices (5/0.15 um NMOS, 10/0.35 um PMOS), and the shunts XMS1N and XMS2N are 5/0.15 um NMOS on p1b. In the slice the five devices of each side sit next to each other in the switch row, outer pair first, and the flip-around switches moved right to make room. The midpoints run on two short metal2 buses below the others, and each shunt's source goes straight to its own guard-ring tap on vss. The slice stays at 62,834 um2, is clean in both DRC decks and matches in LVS with 59 devices and 14 ports.

The bench copies follow the schematic. The hold network of the stability and noise benches has all ten input devices, and the pad bench's copy is now the whole p-side T. The pad row still judges the pair that sees the core, which is now the outer pair with its drain on the midpoint, so a midpoint pulled to vss in hold puts the full core voltage across it.

| row | tt | ss_cold | ss_hot | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| overrange | 1.15 mV | | | 1.48 mV | 5 mV | extracted |
| settling_slice | 0.4 uV | 7.3 uV | 25.9 uV | 0.1 uV | 250 uV | extracted |
| droop | | | | 0.00003 uV | 125 uV | extracted |
| noise | | | 120.9 uV | 132.5 uV | 150 uV | schematic copy |
| differential phase margin | | | 79.5 deg | 74.4 deg | 60 deg | schematic copy |
| common-mode phase margin | | | 74.0 deg | 74.1 deg | 45 deg | schematic copy |
| pad_overrange | | | | 2747 mV | 1950 mV | schematic |
| function (frame) | | 0.89 mV | | | 5 mV | extracted |
| settling, channels 1 to 4 (frame) | | 10.4, 12.7, 12.6, 12.1 uV | | | 250 uV | extracted |
| power (frame) | | 1.99 mW | | | 6 mW | extracted |

Each figure comes from `signoff sim signoff/samux4.toml BENCH --corner CORNER`, or `signoff sim signoff/sha.toml slice --corner CORNER` for settling_slice, on the circuit of commit 788bea8 with the bench copies of commit e903bda. In the over-range run at ff_hot, channels 1, 3 and 4 read within 1.5 mV of their inputs while channel 2 is driven beyond the rails, and channel 2 reads 1.07 mV from its input in the next frame. Before the T-switch the same row read 4.59 mV at tt and 63.6 mV at ff_hot. ss_cold and ss_hot were not run for overrange.

The frame bench at ss_cold (`signoff sim signoff/samux4.toml frame --corner ss_cold`) gives ch1_history_uv = 8.46 uV, channel 1's read against the frame before, so the sample still acquires within the track time through the doubled series resistance. The inner switches were therefore kept at the outer sizes.

The switch stress is not mended, as the analysis above predicts. At ff_hot it reads 2747 mV against 2714 mV before, because the outer pair now has the core on one side and a midpoint held at vss on the other.
