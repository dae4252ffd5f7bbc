# Run time of the mux bench with the enable skew sweep

The enable skew sweep made the mux bench run sixteen transients of 260 ns each: four levels with phase_gen's own skew, then the same four levels with en1 falling 100 ps before, with and 100 ps after en1b. In the whole sign-off at 54149d2 that took 8 minutes at tt and 14 minutes at ff_hot, and the fault mux_dummy_gate reruns the bench at every corner, so samux4 alone took 46.8 minutes (spec 1531 s, faults 1234 s) against the 30 minutes that CI aims at.

We start the hold 60 ns after the operating point instead of 150 ns, because the SHA tracks from a settled operating point, and we run the three forced skews at the two ends of the swing only, where the charge step is largest (it is odd in the signal, 0.38 mV at half scale against 0.94 mV at full scale at tt). The bench now runs ten transients of 170 ns and takes 200 s at tt (`signoff sim signoff/samux4.toml mux --corner tt` at 6724578), with the same row figure as before at tt (1.2151 mV). `.ci/run` in a clean clone at 9c11332 took 27.9 minutes, samux4's spec check 1182 s and its faults 428 s.
