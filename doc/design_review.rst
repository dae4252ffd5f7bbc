Design review findings
======================

The plan of samux4 was reviewed before any circuit was drawn. The reviewers
worked concrete cases through it by hand and reported only faults they could
show. This table keeps each finding, what we changed, and the test or run
that now covers it. Figures name their run and come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A transmission gate sized for 300 Ohm leaves 7.6 to 11.5 mV of
       signal-dependent charge on the 1.1 pF load when its enable falls,
       a gain error that the settling row cannot see.
     - serious
     - The mux is sized near 1 kOhm (LVT devices, 1096 Ohm worst at
       ss_cold) with half-size dummies, and a read is the load's voltage
       2 ns after the enable falls.
     - ``tests/test_frame.py`` (``test_read_comes_after_the_enable_falls``,
       ``test_read_delay_is_two_nanoseconds``). The function rows in the
       frame bench with inputs at full scale: 2.68 mV at tt, 2.00 mV at
       ss_cold, 2.68 mV at ff_hot, against 5 mV. Of that, 2.4 mV at full
       scale is mux charge, above its 2 mV share of the static budget.
   * - R2
     - Channel 1's judged slot starts from the previous frame's channel 4
       value, so it moves 0.19 pC instead of 0.63 pC.
     - serious
     - Two alternating frames, the second judged. The frame measurement
       fails unless the load is within 5 mV of the opposite full scale
       when each judged slot opens.
     - ``samux4/frame.py`` with
       ``test_judged_slot_must_open_from_the_opposite_full_scale``. The
       frame bench passed this check at tt, ss_cold and ff_hot.
   * - R3
     - Stopping the clock for 400 ns leaves only 60 counted cycles before
       the next convert, which the sequencer ignores, so two reference
       reads never happen.
     - serious
     - The bench counts converts in clock cycles (``bench/frame_driver.sv``),
       so a stopped clock delays the next convert. The frame measurement
       fails if overrun rises or busy does not pulse once a frame.
     - ``test_overrun_fails_the_bench`` and
       ``test_missing_busy_pulse_fails_the_bench``. The frame bench at tt,
       ss_cold and ff_hot saw seven busy pulses and no overrun. The seq_tb
       cases with a convert 99 and 100 cycles after an accepted one are
       still open (seq_tb is not built).
   * - R4
     - From a supply ramp the CMFB sense caps hold 0 V at the first hold,
       60 to 120 mV off, and a figure read at the convert edge hides it.
     - serious
     - The sense caps are precharged in track (outputs at vcm through the
       reset switches, cmctl at cmref), and the start-up row reads the
       common mode at channel 1's read instant in the first hold.
     - startup bench from a 1 us ramp with every node at 0 V: 3.02 mV at
       tt, 3.96 mV at ss_cold, 2.31 mV at ff_hot, against 20 mV.
   * - R5
     - With 0.3 pF on each SHA output, the tapered bank would draw 94 % of
       an untapered one.
     - serious
     - Co of 1.5 pF between the outputs (3 pF a side for differential
       signals), k1 = 10 and k2 = 7.
     - taper bench: 78.0 % at tt, 78.1 % at ss_cold, 78.0 % at ff_hot. The
       model's settling error against tail current is still open (the
       model is not built).
   * - R6
     - The CI time left out the faults phase, and a bank fault caught only
       by the frame bench would add about 20 minutes.
     - serious
     - Faults aim at short rows only. Each bench's CPU time at tt is
       recorded in the README.
     - Bench times at tt on one thread are in the README. The timed whole
       sign-off in a clean clone is in the README too. The four faults are
       not planted yet, so their time is still open.
   * - R7
     - sel[0] rises on the edge that drops trk, so en1 could close before
       p1p opens and put channel 4's old charge on channel 1 while it
       samples.
     - minor
     - phase_gen makes each enable ``sel_k AND p2``.
     - phases bench (sequencer in d_cosim driving phase_gen's transistors):
       en1 rises 0.30 ns after p2 at tt, 0.43 ns at ss_cold, 0.24 ns at
       ff_hot, and p1p leads p1 by 1.17, 1.72 and 0.91 ns. The frame bench
       reads channel 1 after a channel 4 at +FS and at -FS: the reads
       differ by 1.4 uV at tt, 3.7 uV at ss_cold and 0.9 uV at ff_hot
       (``ch1_history_uv``), against 50 uV.
   * - R8
     - The loop also drives Cs in series with Cp and the CMFB caps, and
       without the converter load channel 1's unity-gain frequency rises
       to about 150 MHz.
     - minor
     - Co dominates the load and lowers the unloaded unity-gain frequency.
       The stability bench runs with and without the load at channel 1's
       bias.
     - stability bench: worst differential margin 83.0 deg at tt,
       83.1 deg at ss_cold, 81.8 deg at ff_hot (always channel 1 without
       the load, unity gain near 38 MHz).
   * - R9
     - The headroom was miscounted, and the mux noise term was given too
       little.
     - minor
     - The plan states the headroom split and gives the mux term its own
       formula.
     - ota_op at ss_cold with outputs at 1.05 V and 0.55 V lists
       Vds - Vdsat of every stacked device. The smallest is the tail at
       96 mV, then the fold sources at 115 mV. The noise bench prints the
       mux, pad and OTA contributions and checks that every poly resistor
       makes noise. Its estimate is 135 uV at tt (85 C) against 150 uV,
       with the OTA at 99 uV, above the plan's 64 uV.
