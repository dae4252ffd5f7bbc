# Noise estimate margin

The first cut's noise estimate was 140.9 uV at ff_hot against the 150 uV limit (noise bench, 85 C, schematic). Of that, the OTA gave 105.7 uV at the load, the mux 72.3 uV and the sampled 2kT/Cs 57.4 uV. We wanted the estimate at 135 uV or less at every corner before the slice was drawn, so that extraction and later sizing have room.

The OTA's share came mostly from its CMFB sinks, not from the fold sources. Per device at ff_hot, channel 1's bias, the sinks M10 and M11 gave 50.5 uV each, the input pair 42.9 uV each, the fold sources 35.6 uV each and the cascodes under 8 uV. The sinks were 25 um by 1 um and carried only 50 uA, so they ran near gm/Id 12.6, about as hard as the input pair.

We made two changes.

| change | reason |
|---|---|
| sinks M10 and M11 from W = 25, L = 1 to W = 16, L = 2 (nf = 8), replica M23 scaled with them, M17 from L = 2 to L = 3 | gm/Id near 7.4 cuts the sinks' noise, and the longer M17 raises the cascode bias so the sinks keep about 0.12 V of Vds - Vdsat |
| Co from one 1.5 pF MIM to two 0.98 pF halves with their plates swapped | more output capacitance lowers the OTA term, and the swapped plates give both outputs the same bottom-plate load |

The fold sources stay at W = 100, L = 1. A longer fold source (W = 60, L = 2) lowered their noise but left only 6 mV of headroom at ss_cold and cut the OTA's gain to 56.7 dB at the ends of the swing, below the 60 dB of the static budget (ota_op bench, ss_cold, schematic).

More Co helps noise but slows channel 1, which must flip Co from vcm in its slot. With two 1.2 pF halves the estimate was 126.7 uV at ff_hot, but the slice bench read 120 uV of settling error on channel 1 at ss_cold and the frame bench 161 uV (both on the schematic), against the 125 uV that the extracted slice must meet. The slice bench gave 5.7, 13.2, 29.4 and about 120 uV for halves of 0.81, 0.9, 0.98 and 1.2 pF at ss_cold. We took 0.98 pF.

Noise at the load by block, after the change (noise bench, channel 1's bias, schematic):

| corner | total | OTA | mux | 2kT/Cs |
|---|---|---|---|---|
| ss_cold | 120.0 uV | 77.5 uV | 69.1 uV | 57.4 uV |
| tt | 125.3 uV | 83.2 uV | 72.8 uV | 57.4 uV |
| ff_hot | 130.3 uV | 88.7 uV | 75.4 uV | 57.4 uV |

Per device at ff_hot the input pair now gives 39.4 uV each, the fold sources 32.9 uV and the sinks 36.1 uV. The mux term rose by 3 uV, because more of the output's capacitance is now the SHA's own. Every corner is judged at 85 C, as the noise row asks.
