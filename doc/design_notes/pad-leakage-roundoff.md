# Pad leakage read as hundreds of nA

The pad bench first took the input current from the branch current of the source that sweeps the pin. It printed 113 nA at tt, 218 nA at ss_cold and 423 nA at ff_hot (85 C, 1.98 V, schematic), against a 2 nA limit, and the current grew linearly with the pin voltage although both junctions are reverse biased.

The cause is numerical. The kit's diode subcircuits set the series resistance to 600e-12 Ohm for `diode_pd2nw_05v5` and 981e-12 Ohm for `diode_pw2nd_05v5`, and in our runs ngspice applies that value with no area scaling. That puts a conductance near 1e9 S between the anode and an internal node, and the KCL residue at the pin then comes out as a current of some 100 nA that flows nowhere. A `diode_pd2nw_05v5` fed through 500 Ohm at 0.99 V against 1.98 V showed 143 nA in an operating point and 321 nA at the end of a transient with the kit's value, and 5 pA in the same transient with the series resistance set to 0 or 150 Ohm in a copy of the model (tt, 85 C). The junction current reported by the device itself stays at a few pA throughout.

The bench now reads the junction currents of both diodes (`@d...[id]`) and sums them at the pin. This gives 9.3 pA at every corner (85 C, 1.98 V, schematic). We expect the same error at every pad pin in the whole-circuit runs, where the 500 Ohm front-end source turns a few hundred nA into some 100 uV at the pin, so a pin node that looks noisy in a transient should be read with this in mind.
