Crossings of the operating ranges
=================================

The sign-off corners are tt, ss_cold (ss, 1.62 V, 0 C, high R and C),
ss_hot (ss, 1.62 V, 85 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C), each with its reference current. The specification's ranges also
allow corners that mix these: skewed processes, a hot die at the low
supply, a cold die at the high supply, and passives that sit at the other
end from the transistors. Before we count the corners as closed, each
block's shortest bench runs once at these crossings. They are defined in
``sweeps/crossing_corners.toml``, and ``make crossings`` runs them through
``signoff sim`` outside CI, because every configuration in ``signoff/`` is
run whole by CI. The reference current follows the poly resistor that sets
it (10 uA with typical passives, 8.5 uA with high, 11.5 uA with low), except
at the last three corners, which take the locked corners' current for their
process.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - R and C
     - iref
   * - sf_cold
     - sf
     - 1.62 V
     - 0 C
     - nominal
     - 10 uA
   * - fs_cold
     - fs
     - 1.62 V
     - 0 C
     - nominal
     - 10 uA
   * - sf_hot_low
     - sf
     - 1.62 V
     - 85 C
     - nominal
     - 10 uA
   * - fs_hot_low
     - fs
     - 1.62 V
     - 85 C
     - nominal
     - 10 uA
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - nominal
     - 10 uA
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - 0 C
     - low
     - 11.5 uA
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high
     - 8.5 uA
   * - ff_cold_high
     - ff
     - 1.98 V
     - 0 C
     - nominal
     - 11.5 uA
   * - ss_hot_low_typical_rc
     - ss
     - 1.62 V
     - 85 C
     - nominal
     - 8.5 uA
   * - ss_hot_high
     - ss
     - 1.98 V
     - 85 C
     - high
     - 8.5 uA

Results
-------

Every figure below comes from one ``make -j 3 crossings`` at commit
``60deaf7``: the bank at k1 = 14 and k2 = 9, the OTA with its wider NMOS
cascodes and sinks, and the pad at 1 kOhm, before the input T-switch was
drawn. The slice bench simulates the extracted slice, and so do the droop
and mux benches, which instance the sha. Every other block is on
its schematic. The pad's leakage row is judged at 85 C and 1.98 V at every
corner, as the specification asks.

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
     - 1950 mV
     - 2877 mV
     - ff_cold_high (2350 mV at best)
     - missed at every corner, listed with the sign-off corners
   * - ota
     - ota_op, ota_gain
     - 60 dB
     - 54.8 dB
     - fs_hot_low (56.2 dB at ff_hot_low, 58.6 dB at sf_hot_low)
     - missed, listed
   * - ota
     - ota_op, ota_headroom
     - 50 mV
     - 2.2 mV
     - fs_hot_low (25.5 mV at ff_hot_low)
     - missed, listed
   * - ota and cmfb
     - stability, stability_dm
     - 60 deg
     - 75.4 deg
     - fs_hot_low
     - met
   * - ota and cmfb
     - stability, stability_cm
     - 45 deg
     - 69.5 deg
     - fs_cold
     - met
   * - sha
     - droop, droop
     - 125 uV
     - 0.0017 uV
     - ss_cold_low_rc
     - met
   * - outmux
     - mux, mux_charge
     - 2 mV
     - 1.78 mV
     - ff_hot_low
     - met
   * - phase_gen
     - phases, phase_p1p_lead
     - 0.5 ns
     - 0.84 ns
     - ff_cold_high
     - met
   * - phase_gen
     - phases, phase_enable_order
     - 0 ns
     - 0.23 ns
     - ff_cold_high
     - met
   * - phase_gen
     - phases, phase_nonoverlap
     - 0.1 ns
     - 0.73 ns
     - ff_cold_high
     - met
   * - bias_bank
     - bank, bank_ratio
     - 1 %
     - 0.091 %
     - sf_cold
     - met
   * - sha (extracted)
     - slice, settling_slice
     - 250 uV
     - 19.8 uV
     - ss_hot_high
     - met

The bank's least saturation margin at the OTAs' bias inputs is 72 mV, at
ss_cold_low_rc. The mux's on-resistance peaks at 1096 Ohm at
ss_cold_low_rc, and its charge at the read, worst over the enable skew
sweep, is largest at ff_hot_low (1.78 mV). At the hot, low-supply crossings the reference runs at
10 uA, so channel 1's OTA carries 140 uA at 1.62 V, more than at ss_hot.
There the PMOS cascode on outp, M6, is left with 2.2 mV (fs_hot_low) and
25.5 mV (ff_hot_low) above its Vdsat with outp at 1.05 V, while the fold
source M4 below it keeps 113 to 128 mV. The cascode bias diode M19 sets that
split, but moving it toward M6 takes headroom from M4 on channel 2 at
ss_cold, which is the least margin at the sign-off corners (66 mV). Both
misses are listed in signoff/pending (crossing_ota_headroom and
crossing_ota_gain). A mend needs more room at the top of the swing, for
example wider fold sources or cascodes, in the schematic and the drawn
slice.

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
``sweeps/accuracy.toml``). We ran it on the signed-off circuit at commit
``3630a8f`` (k1 = 14, k2 = 9, the reference current from the corner, the
flat extraction and the input T-switches), and compared it with a frame run
at ss_cold with the sign-off's options on the same commit
(``signoff sim signoff/samux4.toml frame --corner ss_cold``). The tighter
run took about 14 minutes of a core.

.. list-table::
   :header-rows: 1

   * - figure
     - sign-off options
     - tighter options
     - moved by
   * - settling, channel 1
     - 10.360 uV
     - 10.437 uV
     - 0.077 uV
   * - settling, channel 2
     - 12.693 uV
     - 12.678 uV
     - 0.015 uV
   * - settling, channel 3
     - 12.626 uV
     - 12.516 uV
     - 0.110 uV
   * - settling, channel 4
     - 12.690 uV
     - 12.619 uV
     - 0.071 uV
   * - static error
     - 0.8858 mV
     - 0.8842 mV
     - 0.0016 mV
   * - channel 1 after channel 4 at either sign
     - 8.463 uV
     - 8.575 uV
     - 0.112 uV

Every figure moved by far less than 10 uV, so the sign-off keeps its
options. An earlier run of the same sweep, on the circuit of commit
``622a7ab``, before the corners carried the reference current, moved the
settling figures by 0.12 uV or less.
