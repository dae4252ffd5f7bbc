# Pad diodes stalled the whole-circuit transient

The plain `diode_pd2nw_05v5` and `diode_pw2nd_05v5` models carry a series resistance of 600e-12 and 981e-12 Ohm, which ngspice applies as written. That is a conductance near 1e9 S between the pin and an internal node, so a node error of one rounding step is a current of about 100 nA. Two things went wrong with it.

The pad bench first took the input current from the branch current of its sweep source and read 113 nA at tt, 218 nA at ss_cold and 423 nA at ff_hot (85 C, 1.98 V, schematic), growing linearly with the pin voltage although both junctions were reverse biased. The junction currents reported by the diodes themselves stayed near 9 pA.

The frame bench then stopped at tt with "Timestep too small" (1.25e-22 s at 122 ns) and, in a second try, crawled through the first clock edges at about one simulated nanosecond a minute. Newton's current test can't pass on a node whose rounding noise is 1e5 times abstol, so every clock event of the co-simulation cut the step to nothing. A copy of the run with the eight pad diodes removed covered 300 ns in 21 s. Default reltol and gear integration did not help.

The pad now uses the kit's ESD models of the same junctions, `diode_pd2nw_05v5_esd` and `diode_pw2nd_05v5_esd`. They call the same diode with its internal resistance set to zero and add a 1.1 Ohm resistor outside, which is what a pad clamp should carry anyway. The same 300 ns of the frame bench then ran in 30 s, and the pad bench reads its input current from the source again: 9.3 pA at 85 C and 1.98 V (pad bench, tt, schematic).
