Crossings of the operating ranges
=================================

The sign-off corners are tt, ss_cold (ss, 1.62 V, 0 C, high R and C) and
ff_hot (ff, 1.98 V, 85 C, low R and C). The specification's ranges also
allow corners that mix these: skewed processes, a hot die at the low
supply, and passives that sit at the other end from the transistors. Before
we count the corners as closed, each block's shortest bench runs once at
these crossings. They are defined in ``sweeps/crossing_corners.toml``, and
``make crossings`` runs them through ``signoff sim`` outside CI, because
every configuration in ``signoff/`` is run whole by CI.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - R and C
   * - sf_cold
     - sf
     - 1.62 V
     - 0 C
     - nominal
   * - fs_cold
     - fs
     - 1.62 V
     - 0 C
     - nominal
   * - sf_hot_low
     - sf
     - 1.62 V
     - 85 C
     - nominal
   * - fs_hot_low
     - fs
     - 1.62 V
     - 85 C
     - nominal
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - nominal
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

Every figure below comes from one ``make -j 4 crossings`` at commit
``2df9def``, the commit of the whole sign-off in the README. The slice bench
simulates the extracted slice, and so do the droop and mux benches, which
instance the sha. Every other block is on its schematic. The pad's leakage
row is judged at 85 C and 1.98 V at every corner, as the specification asks.

.. list-table::
   :header-rows: 1

   * - block
     - bench and row
     - limit
     - worst at the crossings
     - where
     - verdict
   * - pad
     - pad, pad_leakage
     - 2 nA
     - 0.046 nA
     - every corner
     - met
   * - pad
     - pad, pad_overrange
     - 350 mV
     - 300 mV
     - every corner
     - met
   * - ota
     - ota_op, ota_gain
     - 60 dB
     - 60.8 dB
     - fs_hot_low
     - met
   * - ota and cmfb
     - stability, stability_dm
     - 60 deg
     - 77.1 deg
     - fs_hot_low
     - met
   * - ota and cmfb
     - stability, stability_cm
     - 45 deg
     - 73.6 deg
     - fs_cold
     - met
   * - sha
     - droop, droop
     - 125 uV
     - 0.006 uV
     - fs_hot_low
     - met
   * - outmux
     - mux, mux_charge
     - 2 mV
     - 0.93 mV
     - fs_hot_low
     - met
   * - phase_gen
     - phases, phase_p1p_lead
     - 0.5 ns
     - 0.91 ns
     - ff_hot_high_rc
     - met
   * - phase_gen
     - phases, phase_enable_order
     - 0 ns
     - 0.24 ns
     - ff_hot_high_rc
     - met
   * - phase_gen
     - phases, phase_nonoverlap
     - 0.1 ns
     - 0.74 ns
     - ff_hot_high_rc
     - met
   * - bias_bank
     - bank (no row)
     - none
     - 0.12% ratio error
     - ff_hot_high_rc
     - printed
   * - sha (extracted)
     - slice, settling_slice
     - 250 uV
     - 34.4 uV
     - fs_hot_low
     - met

The mux's on-resistance peaks at 1096 Ohm at ss_cold_low_rc. Its charge at
the read is largest where the NMOS is slow and the PMOS fast (fs_hot_low).
Before the PMOS dummies went from 6.5 to 7.5 um it reached 2.21 mV there,
over its 2 mV share (``make crossings`` at ``91cc707``), see the note on the
mux charge. The bank's outputs stay within 0.12% of 100 uA and 60 uA at
every crossing.

The OTA's gain at the ends of the swing
---------------------------------------

The first crossings found the OTA at 52 to 56 dB when the die is hot and
the supply low. At fs_hot_low with outp at 1.05 V the PMOS cascode on outp
had 10 mV less than its Vdsat, while the fold source below it kept 0.16 to
0.17 V. Two attempts left the gain short. Moving the cascode bias diodes
alone (M19 at 1.3 to 3 um wide, M17 at 2 to 3 um long, schematic) brought
the margins back but not the output resistance, and gave at best 55.9 dB at
fs_hot_low. Lowering the bank's ratios to k1 = 10 and k2 = 6, which the
model asked for, raised fs_hot_low to 56.8 dB (``make crossings`` at
``7292a6f``).

The third attempt lengthened the PMOS cascodes M6 and M7 from 80/1 um to
120/1.5 um and widened their bias diode M19 to 1.7 um, in the schematic and
the drawn slice. The gain is now at least 60.8 dB at every crossing
(fs_hot_low), and the phase margins stay at 73.6 degrees or more. The note
on the OTA's gain hot at the low supply in ``doc/design_notes`` has the
figures at each corner.

Simulation accuracy
-------------------

The settling figures are microvolts, read from transients run with
reltol = 1e-4 and a 1 ns largest step. ``make accuracy`` runs the frame
bench once at ss_cold with reltol = 1e-5 and a 0.2 ns largest step (set in
``sweeps/accuracy.toml``, on the circuit of commit ``622a7ab``, which
differs from ``b4329ae`` only in scripts, notes and the frame check). We
compare it with ss_cold in the whole sign-off at ``b4329ae``.

.. list-table::
   :header-rows: 1

   * - figure
     - sign-off options
     - tighter options
     - moved by
   * - settling, channel 1
     - 7.12 uV
     - 7.21 uV
     - 0.09 uV
   * - settling, channel 2
     - 29.06 uV
     - 29.18 uV
     - 0.12 uV
   * - settling, channel 3
     - 26.98 uV
     - 26.99 uV
     - 0.01 uV
   * - settling, channel 4
     - 28.89 uV
     - 28.94 uV
     - 0.06 uV

Every figure moved by far less than 10 uV, so the sign-off keeps its
options.
