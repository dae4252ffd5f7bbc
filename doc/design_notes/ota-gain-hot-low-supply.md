# OTA gain hot at the low supply

## What failed

The OTA must keep 60 dB of differential gain with its outputs at either end of the swing (ota_gain, ota_op bench, outp at 1.05 V and outn at 0.55 V and the reverse). The sign-off corners met it, but three crossings with a hot die at the low supply did not. At fs_hot_low the PMOS cascode on outp (M6) had only 33 mV of Vds - Vdsat left.

| corner | gain | smallest Vds - Vdsat |
|---|---|---|
| sf_hot_low | 59.8 dB | 70.7 mV |
| fs_hot_low | 56.8 dB | 32.6 mV |
| ff_hot_low | 58.1 dB | 55.9 mV |

These are `signoff sim sweeps/crossings.toml ota_op` at commit 7292a6f, on the schematic.

## Cause

At 85 C and 1.62 V the output with its swing end near the top leaves the PMOS cascode little headroom, and the cascode's output resistance at L = 1 um is low hot. The output resistance of the PMOS side, and with it the gain, then falls below what the budget needs.

Two earlier attempts left the gain short. Moving the cascode bias diodes alone (M19 and M17, see "Crossings of the operating ranges", section "The OTA's gain at the ends of the swing") gave at best 55.9 dB at fs_hot_low on the schematic, because the margins came back but the output resistance did not. Lowering the bank ratios to k1 = 10 and k2 = 6 runs the OTA at 100 uA instead of 120 uA, which raised fs_hot_low only from 52.3 to 56.8 dB.

## Fix

We lengthened the PMOS cascodes and kept their W/L, so their Vdsat stays about where it was while their output resistance rises. A wider bias diode then lifts vbpc (0.825 V to 0.887 V at tt, outputs at 0.8 V) and moves the fold node up, which gives the longer cascodes Vds that the fold sources can spare.

| device | before | after |
|---|---|---|
| M6, M7, PMOS cascodes | W = 80, L = 1, nf = 10 | W = 120, L = 1.5, nf = 15 |
| M19, PMOS cascode bias diode | W = 1.3, L = 1 | W = 1.7, L = 1 |

M13 stays at W = 160, L = 1. With twice M6's W/L it still holds M12's Vds within 11 mV of the fold sources' Vds at tt and ss_cold. M21, the cascode of the cmref replica, also stays as it was. The replica's error, read in the ota_op loop at balance as the offset of the output common mode from 0.8 V, grows from 0.25 mV to 1.5 mV at tt and from 1.1 mV to 2.4 mV at ss_cold. A copy of M21 matched to the new cascode (W = 24, L = 1.5, nf = 3) took back only 0.15 mV of that, so we left M21 alone. These balance figures come from the ota_op deck with both outputs at 0.8 V, run with ngspice on the schematic.

In the layout the cascodes keep 8 um fingers, the same as the two halves of M13 beside them, so the PMOS cascode row has one height. With 15 fingers the two end columns of a cascode are different nets. We put the fold on the outer column and the output on the inner one, so pcasc_p takes the fold on its even columns and pcasc_n on its odd columns, and the two stay mirrored about the output tracks. The OTA cell grows from 69.4 um to 97.3 um wide. The CMFB caps and Co are placed from its right edge and move with it, and the slice grows from 58,432 to 62,834 um2.

## Results

Every figure below that is not in parentheses was run at commit 323d797. The crossings come from `signoff sim sweeps/crossings.toml ota_op` and `... stability`, and from `signoff sim sweeps/crossings_slice.toml slice`, each with `--corner sf_cold,fs_cold,sf_hot_low,fs_hot_low,ff_hot_low,ss_cold_low_rc,ff_hot_high_rc`. The slice is extracted, everything else is on the schematic.

| corner | gain | smallest Vds - Vdsat | differential phase margin | common-mode phase margin | slice settling |
|---|---|---|---|---|---|
| sf_cold | 64.5 dB | 57.3 mV | 80.8 deg | 76.3 deg | 6.9 uV |
| fs_cold | 65.9 dB | 81.6 mV | 77.5 deg | 73.6 deg | 16.3 uV |
| sf_hot_low | 61.8 dB | 66.8 mV | 79.9 deg | 77.5 deg | 21.8 uV |
| fs_hot_low | 60.8 dB | 45.8 mV | 77.1 deg | 74.7 deg | 35.3 uV |
| ff_hot_low | 61.4 dB | 74.6 mV | 78.1 deg | 76.8 deg | 35.2 uV |
| ss_cold_low_rc | 65.4 dB | 65.0 mV | 78.5 deg | 75.7 deg | 11.8 uV |
| ff_hot_high_rc | 66.8 dB | 69.5 mV | 79.5 deg | 75.9 deg | 0.3 uV |

The sign-off corners come from `signoff sim signoff/samux4.toml ota_op`, `... stability` and `... noise` with `--corner tt,ss_cold,ff_hot`, and from `signoff run signoff/sha.toml`, which ended SIGNOFF PASS with zero DRC errors in KLayout and Magic, an LVS match and its planted fault caught. The figures at commit 7292a6f are in parentheses.

| corner | gain | differential phase margin | common-mode phase margin | noise | slice settling |
|---|---|---|---|---|---|
| tt | 67.4 dB (66.9) | 79.4 deg (84.5) | 76.1 deg (78.8) | 126.4 uV (125.3) | 18.3 uV (11.2) |
| ss_cold | 65.4 dB (64.6) | 80.7 deg (84.6) | 74.9 deg (78.1) | 120.7 uV (120.1) | 27.3 uV (54.8) |
| ff_hot | 66.8 dB (66.1) | 77.0 deg (83.5) | 76.6 deg (79.0) | 132.1 uV (130.3) | 40.5 uV (1.5) |

The phase margins drop by 2 to 7 degrees. The cascodes' gate area more than doubles (180 um2 against 80 um2 each), and we expect the fold pole to move down with it. The noise estimate rises by 1.8 uV at ff_hot. Most of that is M6 and M7 themselves, whose share at the load grows from 6.5 to 11.2 uV each, which fits a larger fold node capacitance letting more cascode noise through at high frequency (noise deck at ff_hot and 100 uA, run with the per-device terms printed). The slice's settling error moves both ways from corner to corner and stays far below 250 uV, which fits a read that falls at a different point of the settling tail.
