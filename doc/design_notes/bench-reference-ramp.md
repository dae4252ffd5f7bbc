# Reference current forced during the supply ramp

The taper bench and the first frame bench stopped with "Timestep too small" about 122 ns into a 200 ns supply ramp, on a source node inside the bias bank (taper and frame benches at tt, schematic).

The bench fed iref from an ideal 10 uA source from the start. At half the supply the bank's cascode bias branch is not yet up, so its reference cascode is off and the only path for the forced current is the 10 MOhm that models the source's output resistance. The iref node was driven far above the supply, and the solver gave up. A real reference has no such compliance, because its own output device runs out of headroom with the supply.

The benches now ramp the reference current together with the supply (0 to 10 uA over the supply ramp), as the chip's reference block would deliver it. The taper bench then ran at every corner, and the startup bench from its 1 us ramp with every node at 0 V still reads 3.0 mV at tt (startup bench, schematic).
