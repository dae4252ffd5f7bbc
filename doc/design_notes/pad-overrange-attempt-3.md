# pad_overrange, attempt 3: the clamp at its leakage limit

We took the two-stage clamp as far as the pad_leakage row allows: 20 kOhm with 2000 um2 core-side diodes. It read 2439 mV at tt and 2454 mV at ff_hot, the best figure of the three attempts, with 1.83 nA of leakage against 2 nA and a track time constant near 150 ns, far too slow for the acquisition. It was not kept.

Four times the core-side junction and twice the resistor bought 55 mV. The core's excursion stays near 0.45 V, because the kit's junctions reach their high-injection knee at a few microamps, and the switch in hold sees the supply plus that excursion. The supply alone is 1.98 V at ff_hot, so no clamp can bring the row under 1950 mV. The design note on input switches beyond the rails has the analysis.
