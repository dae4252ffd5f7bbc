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
