# Pad clamp size

## What failed

The first pad had both clamp junctions drawn 2 um by 2 um. That is orders of magnitude short of any ESD current, so its leakage of 0.009 nA (pad bench, 85 C, 1.98 V, schematic) said nothing about a real pad.

## Design current

The pad cell is the secondary clamp. It sits behind the pad ring, whose GPIO analog path has about 150 Ohm in series with the primary diodes at the bond pad. During a 2 kV HBM pulse (1.33 A peak) we take the primary clamp to hold the bond pad near 8 V, so about (8 V - 1 V) / 150 Ohm, or 47 mA, reaches this cell. We size each clamp for 50 mA.

## Current density

The kit's own analog pad library (sky130_ef_io analog pads, cell sky130_ef_io__analog_esd_pad) clamps the bond pad with five 11 V diodes of 50 um2 and 102 um of edge for each polarity, 510 um of edge in all. If that pad takes the 1.33 A of a 2 kV pulse, a forward junction carries about 2.6 mA per um of edge. At 50 mA this needs 19 um of edge. The HBM rating of that pad is not stated in the library, so the density is inferred from its size, and it holds for the 11 V junctions that the library uses rather than the 5 V ones used here.

| junction | device | drawn | edge | current at 50 mA |
|---|---|---|---|---|
| D1, pin to vdd | diode_pd2nw_05v5_esd | 5 um x 10 um | 30 um | 1.7 mA per um |
| D2, vss to pin | diode_pw2nd_05v5_esd | 5 um x 10 um | 30 um | 1.7 mA per um |

A short, wide junction rather than a long stripe keeps the edge, and with it D2's sidewall term (see the note on the pad's sidewall charge), small for its area.

## Result

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| leakage at 85 C and 1.98 V, limit 2 nA | 0.046 nA | 0.046 nA | 0.046 nA |
| pin capacitance at mid-supply, at the corner's own supply and temperature | 145 fF | 164 fF | 125 fF |

Leakage and capacitance come from the pad bench (schematic), the capacitance from a 1 MHz AC probe at vdd/2 with the core held at the same level. The largest input current flows at the top of the sweep, where D2 is reverse biased by the whole supply. D1 gives 30 pA at the bottom of the sweep (85 C, 1.98 V, ff). The pin capacitance against the front end's 500 Ohm is a time constant near 0.07 ns, small beside the 6 ns of the track network.
