# OTA headroom at the bank's own bias

## What failed

With ota_op biased from the bank at channel 1's and channel 2's ratios, the least Vds - Vdsat of the OTA's signal devices fell below 50 mV. It was not only the fold source M4. Channel 2's lower current squeezes M4 at the slow corners, and channel 1's higher current squeezes the NMOS cascode M9 on outn at the bottom of the swing.

| corner | k1 = 10, k2 = 6 | k1 = 15, k2 = 10 |
|---|---|---|
| tt | 63.8 mV | 14.7 mV (M9, channel 1) |
| ss_cold | 47.7 mV (M4, channel 2) | 60.2 mV |
| ss_hot | 61.1 mV | -30.1 mV (M9, channel 1), gain 55.2 dB |
| ff_hot | 33.1 mV (M9, channel 1) | -87.7 mV (M9, channel 1), gain 53.2 dB |

These come from `signoff sim signoff/samux4.toml ota_op` on the schematic with the resized bank (f956bd3).

## Cause

Both cascode bias diodes are long or narrow devices deep in strong inversion at a tenth of the bias current, so their gate voltages move as the square root of the current while the cascodes they bias stay near weak inversion. The headroom split between M4 and M6 (set by M19) and between the sinks M10, M11 and the cascodes M8, M9 (set by M17) therefore shifts with the channel's ratio.

## Fix

We moved both splits with the smallest change to each diode. M17 became shorter (L = 3 to 2.7 at W = 1) rather than wider, because a wider M17 raised its gate via to within 0.1 um of the cmref track in the drawn slice and failed met2 spacing.

| device | before | after |
|---|---|---|
| M17, NMOS cascode bias diode | W = 1, L = 3 | W = 1, L = 2.7 |
| M19, PMOS cascode bias diode | W = 1.7, L = 1 | W = 1.4, L = 1 |

| corner | k1 = 10, k2 = 6: least margin | gain | k1 = 15, k2 = 10: least margin | gain |
|---|---|---|---|---|
| tt | 64.7 mV (M11, channel 2) | 67.7 dB | 47.9 mV (M9, channel 1) | 65.3 dB |
| ss_cold | 62.5 mV (M11, channel 2) | 66.1 dB | 75.1 mV (M3, channel 1) | 64.9 dB |
| ss_hot | 65.4 mV (M11, channel 2) | 63.9 dB | 4.9 mV (M9, channel 1) | 55.8 dB |
| ff_hot | 65.7 mV (M9, channel 1) | 66.4 dB | -49.3 mV (M9, channel 1) | 55.2 dB |

These are `signoff sim signoff/samux4.toml ota_op --corner CORNER` at 7e00c4e, on the schematic. The slice passed `signoff run signoff/sha.toml --only drc,lvs` with its area unchanged at 62,834 um2.

At k1 = 15 channel 1 still fails at ss_hot and ff_hot. At ff_hot M9 and M11 have 89 mV between them at 173 uA, so no bias split can give both 50 mV. A k1 above 10 needs a lower Vdsat in M8 and M9 or in the sinks, or a cascode bias that tracks the current.
