# Model settling without the OTA's fold pole

The first cut of the model treated the OTA as a transconductance with a slew limit, so the linear part of each slot settled with one time constant, C_tot / (2 beta G), with G, beta and the capacitances from the block runs and the extracted slice. It read channel 4 about twice too slow. At tt (model bench, `signoff sim`, extracted slice) it gave 23.9, 56.5 and 136.6 uV at mirror ratios 7, 6.25 and 5.5, where the transistor run of the same slot gave 12.3, 33.8 and 95.0 uV. The agreement figure was 41.6 uV against its 50 uV limit, with the model pessimistic at every point.

The capacitances were not the cause. The model's time constant at ratio 7 was 9.6 ns, and the tail of the transistor slot decays with 8.75 ns. The stability bench's loop gain crosses 0 dB at 18.2 MHz (8.7 ns) in the same case, so a one-pole loop with the measured values is right about the loop gain. The closed loop is faster than the loop's unity-gain frequency because of the fold node's pole near 280 MHz: with a second pole p2 the dominant closed-loop pole moves up by about w_u / p2, here 7%. Over the nine time constants of a slot that is a factor of about two in the error.

The model now carries the OTA's output current as a state that follows G through that pole. The pole is measured in the OTA's block run from the phase of its transconductance at 10 MHz against 1 MHz, at each mirror ratio. The agreement figure then read 4.7 uV at tt, 27 uV at ss_cold and 8.9 uV at ff_hot (model bench, `signoff sim`, k2 = 7).

The longer PMOS cascodes (see the note on the OTA's gain hot at the low supply) left the model less close at ff_hot: 41.5 uV against 4.7 uV at tt before the change (whole sign-off at 91cc707). We wrote the waveform of the model bench's slot run at ff_hot and ratio 6 at that commit. The tail decays as the model says down to about 30 uV at 80 ns, then the load overshoots the extended read by 4.6 uV at 105 ns and comes back over some 100 ns. Near the read the overshoot cancels part of the tail, so the transistors read 1.7 uV where the model gives 28.1 uV. The OTA's transconductance shows no such slow pole and zero, and the model has no state that could make one, so the comparison at ff_hot stays within its 50 uV but with less room than at the other corners.
