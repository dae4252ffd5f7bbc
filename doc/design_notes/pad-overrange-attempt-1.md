# pad_overrange, attempt 1: a two-stage clamp

We kept the pin-side diodes and added a core-side pair (P+ to N-well to vdd, N+ to P-well to vss) behind a larger series resistor, so that the core-side pair carries only what the resistor passes. The best kept form was 10 kOhm with 500 um2 core-side diodes. It read 2488, 2372, 2137 and 2509 mV at tt, ss_cold, ss_hot and ff_hot against 1950 mV, with 0.493 nA of leakage, and met the overrange row at every corner (whole sign-off at 54149d2).

It was taken out again. The 10 kOhm and the core-side junctions no longer let the sample acquire within the track time at the slow corners, and channel 1's read moved by up to 777 uV from one frame to the next with the same input (ss_hot). The switch stress stays at the supply plus the core's excursion, about 0.5 V here. The design note on input switches beyond the rails has the variants and their figures.
