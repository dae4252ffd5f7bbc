Design review findings
======================

The plan of samux4 was reviewed before any circuit was drawn. The reviewers
worked concrete cases through it by hand and reported only faults they could
show. This table keeps each finding, what we changed, and the test or run
that now covers it. The figures of R1 to R9 come from the first cut's whole
sign-off on the schematic, before the repairs below.

The first cut was then reviewed again, from its measured figures and extra
runs (R10 to R15), and the plan for the drawn slice, the model and the logic
by a reviewer who had no part in it (R16 to R20). Their figures come from
the whole sign-off at commit b4329ae (``make signoff``), with the slice
extracted in every bench that instances it, unless the row names another
run. Figures marked ``2df9def`` come from the whole sign-off at that
commit, after the bank took the model's ratios, the OTA its longer PMOS
cascodes and the mux its wider PMOS dummies.

The signed-off design was then reviewed as a whole, with held-out decks that
drive the top from its own ports (R21 to R31). What covers R21 to R26 and
R30 was run in the whole sign-off at ``9c11332``. R27, R28 and R31 are
covered by the model's channel 1 and budget split, its tests and the
datasheet, and their figures come from the datasheet, which is generated
from the release run at ``f0edd72`` (``signoff run --release``, both
configurations). R29 is open and names the later work that covers it.

The plan for the standby and channel-set modes was reviewed by hand (R32 to
R35), and the signed-off design with it again (R36 to R39). What covers them
was run in the release run at ``caa2372`` (``signoff run --release``, both
configurations), and the CI figures of R35 and R38 come from the clean-clone
run named in the README.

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
       ss_cold and ff_hot saw seven busy pulses and no overrun. seq_tb
       checks a convert 99 and 100 cycles after an accepted one against its
       cycle reference: 0 failures in the whole sign-off at ``2df9def``.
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
       model now sets the ratios from each channel's error against its
       mirror ratio at ss_cold (k1 = 10, k2 = 6), and the taper bench reads
       70.7 % at every corner at ``2df9def`` with 1.80 mW at tt.
   * - R6
     - The CI time left out the faults phase, and a bank fault caught only
       by the frame bench would add about 20 minutes.
     - serious
     - Faults aim at short rows only. Each bench's CPU time at tt is
       recorded in the README.
     - Bench times at tt on one thread are in the README. The timed whole
       sign-off in a clean clone is in the README too. All four faults are
       planted and aimed at short rows, and samux4's fault run took 280 s
       in the whole sign-off at ``2df9def``.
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
   * - R10
     - The noise estimate was 140.9 uV at ff_hot against 150 uV, with the
       OTA at 105.7 uV against the 64 uV planned.
     - serious
     - The CMFB sinks, the largest OTA term, went from 25/1 um to 16/2 um
       (gm/Id near 7), and Co from one 1.5 pF MIM to two 0.98 pF halves.
       More Co slowed channel 1, so its mirror ratio went from 10 to 12.
       Noise by block before and after is in the noise-margin note.
     - noise bench: 125.3 uV at tt, 120.0 uV at ss_cold, 130.3 uV at
       ff_hot (all at 85 C, schematic copy), against the 135 uV aimed at.
       Settling with the slice extracted is at most 29.1 uV (channel 2,
       ss_cold, frame), against 125 uV.
   * - R11
     - The mux charge at the read was 2.4 mV at full scale in the whole
       circuit, against its 2 mV share, while the mux bench behind 1 kOhm
       read 0.09 mV.
     - moderate
     - The mux bench now closes a branch onto the load behind a real SHA in
       hold, with phase_gen making the enables, and the PMOS dummy went from
       9 um to 6.5 um, then to 7.5 um once the bank and the OTA changed.
       Full and half scale are in the outmux-charge note.
     - row mux_charge (at most 2 mV): 0.24 mV at tt, 0.22 mV at ss_cold,
       0.56 mV at ff_hot at ``2df9def``. The crossings are in
       ``doc/crossings.rst``.
   * - R12
     - The clamp diodes were 2 um by 2 um and could not clamp anything.
     - serious
     - Both clamps are 5 um by 10 um, sized for 50 mA reaching this
       secondary clamp in a 2 kV HBM event. No document we found states a
       current density for these diodes, so the density is inferred from the
       kit's analog ESD pad cell and says so (pad-clamp-size note).
     - pad bench: 0.046 nA at 85 C and 1.98 V against 2 nA, pin capacitance
       125 to 164 fF over the three corners (schematic).
   * - R13
     - A pin driven slowly below ground stopped the transient in the
       N+ to P-well clamp at about -0.1 V.
     - serious
     - The clamp's sidewall charge steps at 0.1 V forward in ngspice 45. The
       diode's edge is entered as the area that leaks like it at 85 C, so
       the leakage is kept (pad-sidewall-charge note). A whole-circuit
       bench drives channel 2 beyond the rails across a hold.
     - pad bench: the pin driven 0.3 V beyond either rail, slowly and in
       1 ns, runs to the end at every corner (row pad_overrange). overrange
       bench: 0.64 mV at tt, 0.27 mV at ss_cold, 2.90 mV at ff_hot, against
       the 5 mV function limit.
   * - R14
     - The settling figures were microvolts against reltol = 1e-4 and a
       1 ns largest step.
     - minor
     - The frame bench ran once at ss_cold with reltol = 1e-5 and a 0.2 ns
       largest step (``make accuracy``).
     - Every settling figure moved by 0.12 uV or less against the same
       corner in the sign-off run (doc/crossings.rst), so the options stay.
   * - R15
     - bench/sha_hold.inc repeats the SHA's devices by hand and could drift
       from sha.sch.
     - minor
     - A test compares every device of the copy with the netlisted sha.
     - ``tests/test_sha_hold.py``, which also shows that a resized, moved or
       changed device is caught. The README marks stability and noise as
       judged on the schematic copy.
   * - R16
     - A circuit fault inside the slice stops reaching the benches once the
       slice is simulated from its layout.
     - serious
     - The circuit fault goes into outmux, outside the slice.
     - fault mux_dummy_gate (channel 1's NMOS dummy gated by en1): caught by
       mux_charge at 6.3 to 12.4 mV over the three corners.
   * - R17
     - signoff refuses the sequencer's figures if its commands never read
       the netlist.
     - serious
     - seq_tb co-simulates seq with phase_gen's transistors from the
       netlist and checks p1p, p1, p2 and en1 to en4 against its reference,
       and seq_flow measures phase_gen's input capacitance (2.1 fF on trk
       and each sel) and sets it as the output loads.
     - The five sequencer rows met in the whole sign-off at ``2df9def``: 0
       failures, 0 unknown outputs, 0 routing violations, 0.271 ns and
       0.123 ns of slack at the slow and fast corners. Fault seq_slot_short
       fails sequencer_bench with 4136 failures.
   * - R18
     - No binding row can catch a circuit fault through the model.
     - serious
     - The model prints each channel's predicted settling error under the
       project row model_settling (at most 125 uV), with its block runs
       biased from bias_bank's own outputs.
     - model_settling met at 45.4, 91.1 and 31.6 uV in the whole sign-off
       at ``2df9def``. Fault bank_channel1_unit (channel 1's mirror at one
       unit) fails it with 455 to 481 mV predicted for channel 1.
   * - R19
     - The slice's configuration could not resolve the OTA and CMFB
       subcircuits.
     - serious
     - signoff/sha.toml lists ota and cmfb as schematic-only cells. outmux
       is not listed, because a listed cell without a layout left the row
       judged on the schematic, so the slice bench carries one mux branch of
       kit devices, which a test keeps equal to outmux's.
     - sha configuration: lvs match and settling_slice met at 1.3, 4.2 and
       3.8 uV (extracted), SIGNOFF PASS. ``tests/test_slice_branch.py``.
   * - R20
     - One p-side Cs unit left open only moves settling_slice from about 4
       to 5 uV.
     - moderate
     - The layout fault is aimed at lvs.
     - fault cs_top_plate_open (the top-plate loop one column short, two
       units open): caught by lvs, 8 MIM devices in the layout against 6.
   * - R21
     - The slice's own extraction merged fingers with their node's whole
       junction area times m (0.46 pF more on outp, 0.60 pF on one fold
       node) and lost a third of the sum nodes' capacitance at the OTA's
       cell edge.
     - serious
     - layout/extract.tcl flattens the slice before extracting, and
       samux4/merge_fingers.py merges parallel fingers with each finger's
       own ad, as, pd and ps (mult and m kept).
     - ``tests/test_extraction.py`` compares the netlist net by net with
       ``signoff extract``'s flat netlist (junction area times m and
       capacitance to vss within 2% on every net above 1 fF), and
       ``tests/test_merge_fingers.py``. Every extracted figure was rerun
       (design note slice-flat-extraction). The frame bench takes 545 s of
       CPU at tt on the flat netlist.
   * - R22
     - Every bench fed exactly 10 uA. Channel 1 read 262 uV at ss_cold with
       8.5 uA.
     - serious
     - The corners carry iref, and every deck and command takes it from the
       corner, with the bank's ratios from spice/bank_ratios.inc. The model
       chose k1 = 14 and k2 = 9 at ss_hot (its smallest ratios 13 and 8,
       plus one unit of room for the bank's 2.8% 3-sigma ratio error).
     - ``tests/test_bias_sources.py`` (no bias current typed into a deck,
       the include equal to the bank's defaults). Rows bank_mismatch_ch1
       and bank_mismatch_ch4. Every row at four corners in the whole
       sign-off (README). Design note taper-at-low-reference.
   * - R23
     - ss at 85 C and 1.62 V with 8.5 uA read 433 to 576 uV, and the OTA's
       least Vds - Vdsat was 36.6 mV there.
     - serious
     - The fourth corner ss_hot. The OTA's NMOS cascodes and sinks were
       widened and its cascode bias diodes resized, so that it keeps its
       headroom at k1 = 14.
     - Project row ota_headroom (at least 50 mV, biased from the bank at
       channels 1 and 2) with ota_gain, met at the four corners. Crossings
       ff_cold_high, ss_hot_low_typical_rc and ss_hot_high met
       (doc/crossings.rst). At the hot, low-supply crossings with 10 uA both
       rows miss, and the misses stand in signoff/pending. Design note
       ota-headroom-bank-bias.
   * - R24
     - seq_tb wrote the vvp's absolute path into the d_cosim line, ngspice
       lowercased it, and the co-simulation waited forever in a clone whose
       path has capital letters.
     - serious
     - d_cosim gets a name relative to the run folder. vvp writes a marker
       when it starts, and the script fails if it is missing after 60 s,
       with the whole ngspice run capped at 300 s.
     - ``.ci/run`` in a clean clone at a path with capital letters (README).
       Design note sequencer-cosim-path.
   * - R25
     - The OTA's bias input held the bank's output at 0.40 V at ss_cold,
       where the bank's output cascode was in triode, and no row ran the
       bank.
     - serious
     - The bank's mirror and cascode units went from 6 um to 24 um wide and
       its cascode-bias diode from 1 um to 2.5 um. The bank bench loads every
       output with an OTA in hold.
     - Project row bank_ratio (each output's ratio error at most 1% at every
       corner). Design note bank-cascode-at-ota-load.
   * - R26
     - The pad row read the 0.3 V stimulus itself, and the clamps never
       conducted.
     - serious
     - Both over-range rows drive the pin 1 V beyond either rail through
       500 Ohm. The pad row judges the largest voltage across the SHA's
       input switches against 1.95 V. Each input switch became a T-switch
       (two transmission gates in series, the midpoint shunted to vss in
       hold) in the schematic and the slice. A 10 kOhm two-stage clamp also
       met the over-range row, but left up to 0.78 mV of frame-to-frame
       memory at the slow corners and was taken out.
     - overrange met at every corner. pad_overrange is unmet (at least the
       supply plus the core's excursion across the off switch) and stands
       in signoff/pending with three recorded attempts (design note on
       input switches beyond the rails). The absolute maximum input is in
       the README.
   * - R27
     - The model never meets channel 1 on transistors, types its read
       windows in and gives no budget split.
     - serious
     - The model bench runs channel 1's flip from track (bench/model/flip.spice)
       at k1 and two lower ratios, and takes every window from phase_gen's
       edges in its own slot runs. The OTA's whole transfer curve and a
       pole fitted over a sweep replace the hard current limit and the
       two-point phase reading, and channel 1 starts with the charge that
       its bottom plate brings in. The model prints slewing, linear
       settling, kickback and droop for each channel, and the INL of the
       OTA's gain error and of the mux charge at five levels with their
       sum.
     - Project row model_agreement_ch1: 1.4 to 13.3 uV over the four
       corners, against 50 uV. model_agreement (channel 4): 5.0 to
       20.1 uV. The stretch row inl is the sum, 0.29 to 0.48 LSB. The
       datasheet tables the windows, the comparison and the budget split.
       Design notes model-transfer-curve, model-pole-fit, model-flip-start,
       model-ratio-search, model-ota-sweep-time and
       taper-model-smallest-ratio.
   * - R28
     - Tests let a factor of 2 or a swapped sign pass.
     - moderate
     - The over-range test has its worst pair first as well as last, the
       slice-branch test compares mult and m (a missing one counts as 1),
       the frame's opening check is tested at -0.5 V with a 4 mV miss
       (passes) and a 6 mV miss (fails), and samux4/frame.py fails a run
       whose reference slot did not last 400 ns longer. The model's tests
       are closed-form answers, with capacitances compared in picofarads
       or femtofarads, and slice_capacitances runs on a netlist in
       tests/cases.
     - ``tests/test_overrange.py``, ``tests/test_slice_branch.py``,
       ``tests/test_frame.py``, ``tests/test_model.py`` and
       ``tests/test_model_bench.py``. Each of the review's nine slips of
       the model (the factor 2 in settling_error, the droop's sign,
       channel 1's start, the pole doubled or halved, the loop's
       transconductance doubled, a halved window, the load halved in the
       dynamics, Cs in parallel, and a smallest ratio that skips a failing
       larger one) was applied to a copy and failed at least one of them.
   * - R29
     - The slice's input pair, fold sources and guard rings fall short of a
       drawn analog core, and 60% of it is empty.
     - moderate
     - Not done yet. The slice is redrawn when every other block is drawn.
     - Open.
   * - R30
     - With exactly complementary enables the read jumps 0.84 mV.
     - moderate
     - The mux bench sweeps en1 against en1b by 100 ps each way, and the
       PMOS dummies went from 7.5 um to 8.3 um.
     - mux_charge, worst over the sweep, met at every corner.
   * - R31
     - A new user meets an empty netlist, pages of Magic output and a
       datasheet without conditions.
     - minor
     - The Makefile sets PDK itself and fails a netlist in which xschem
       wrote IS MISSING. Magic's output goes to logs under build/layout,
       and the build prints one line a step. The claim on channel 1's
       history became a project row. The accuracy sweep was rerun on the
       signed-off circuit. The datasheet gives every row with its
       conditions and its range over the corners, the absolute maximum
       ratings, the pin capacitance and leakage, the mux resistance, power
       at every corner, a timing diagram, the load through a frame and
       the settling of each channel against the model.
     - Project row ch1_history: 0.08 to 27.9 uV against 50 uV. ``make
       accuracy`` at ``3630a8f`` moved every settling figure by 0.11 uV
       or less (doc/crossings.rst). doc/datasheet.md, generated from the
       release run.
   * - R32
     - The reference branch and the two cascode-bias branches each carry
       iref, so standby draws at least 54 uW at tt and 68 uW at ff_hot
       against a 50 uW row.
     - serious
     - The cascode-bias branches shrank to a quarter unit (M5 6/2 um, MP1
       and MP2 2/1 um, MB 2.5/14 um), so the bank draws about 1.5 iref in
       standby with every switch open.
     - Project row standby_power: 21.1 to 42.8 (ff_hot) uW against 50 uW.
   * - R33
     - A set of 0000 latched at a convert leaves the macro in standby for
       good, and a set written during standby runs only from the next
       accepted convert, so the first frame after wake-up reads the wrong
       slots.
     - serious
     - seq takes standby and the channel set at every idle edge, and ready
       falls for 100 cycles after any change of on or first and is low for
       250 cycles out of reset. The modes bench writes channels = 0110
       during standby after a four-channel frame and converts at the first
       ready edge.
     - seq_tb cases for 0000 followed by a new set, a set written during
       standby and a channel added one cycle before a convert, with every
       non-empty set once: 108,597 cycles of the Icarus bench and 827 of the co-simulation, with 0 failures and 0 unknown outputs. Project rows wake_settling_ch2,
       wake_settling_ch3 and wake_function at ss_hot and ff_hot:
       37.9 and 46.3 uV at ss_hot, 0.017 and 0.077 uV at ff_hot, static error 0.98 and 1.07 mV.
   * - R34
     - Standby and a convert on the same idle edge would both be taken, and
       the bias would collapse during channel 1's flip.
     - serious
     - An accepted convert wins, and standby and a new set are taken at the
       first idle edge after the frame.
     - seq_tb cases for standby and a convert on the same edge and for
       standby raised in mid-frame (0 failures).
   * - R35
     - A modes transient of about 8 us at every corner would take CI's CPU
       time from 74 to about 135 minutes.
     - moderate
     - The modes bench runs at ss_hot and ff_hot only, with the reason in
       its rows. Standby power comes from a 1.5 us transient at every
       corner, and the modes bench keeps one reference frame with both
       slots extended.
     - The timed clean-clone CI run (R38).
   * - R36
     - The gate line carries about 17 pF of unit gates, and switching the
       units' gates would put about 12 pC back on it at every wake-up, more
       than iref can recharge within 1 us.
     - serious
     - The gate line is never switched. Each group reaches its output
       through an NMOS switch at its cascode drain, sized for at most 10 mV
       at channel 1's current at ss_cold. The line still moves 69 to 96 mV
       at a four-channel wake-up, several times the 15 to 20 mV planned,
       because the cascode drains parked at 0 V kick it. Every output is
       back within 1% after 0.39 to 0.55 us, inside ready's 1 us (design note
       bank-switched-groups).
     - bank_ratio with the switches, worst of output 1 boosted and output 3
       boosted: 0.0063 to 0.076% against 1%. Rows wake_settling_ch2 and
       wake_settling_ch3 (R33).
   * - R37
     - A boost group on every output puts about 23 pF on the gate line,
       which iref takes about 1.8 us to charge, while ready would rise 1 us
       after reset and the ramp benches convert at edge 100.
     - serious
     - One shared boost group reaches the first channel through four
       switch paths, so the line keeps 42 units. ready stays low for 250
       cycles after reset, and every bench that starts from a supply ramp
       converts after ready (frame, overrange, startup and modes fail if a
       frame starts with ready low or overrun rises).
     - The bank starts in 0.92 to 1.38 us from a 200 ns ramp (bank bench). Row
       startup, read where channel 1's slot ends in the first hold after
       ready rises: 1.06 to 2.09 mV against 20 mV. A seq_tb case for a convert
       inside the power-up count.
   * - R38
     - samux4's runs add up to 108 minutes of a core and CI held to two
       cores took 63 of its 120 minutes, before the modes add theirs.
     - serious
     - The frame bench keeps one reference frame with every slot extended.
       The co-simulation's clock now runs inside Icarus, which removed four
       breakpoints a period and took the frame bench at tt from 546 s to
       about 130 s (design note cosim-clock-inside). The mismatch bench
       starts from its operating point.
     - The clean-clone CI run at ``1c13ae0``: 15.7 minutes on 8 cores, and
       samux4's run folders add up to 79.3 minutes of a core (the modes
       bench 3.5 of them, standby 1.0).
   * - R39
     - pad_overrange cannot be met, because the supply alone is 1.98 V at
       ff_hot, and an unmet row blocks a release.
     - moderate
     - The row keeps its limit and its best figure, and carries its three
       recorded attempts as out_of_reach.
     - ``signoff run --release`` at caa2372 passed its bars on both
       configurations, with samux4 OPEN on pad_overrange alone.
   * - R40
     - The datasheet called pad cell leakage pin leakage.
     - minor
     - The pad_leakage row and leakage columns name the pad cell alone, and
       the datasheet adds that a pin near either rail can draw over 2 nA.
     - The datasheet, Electrical characteristics.
