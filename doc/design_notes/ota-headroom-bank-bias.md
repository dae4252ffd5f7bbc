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

## Attempt at k1 = 14 and k2 = 9

At the bank's new ratios channel 1's OTA carries 119 uA at the slow corners and 161 uA at ff_hot, and the single-diode split above failed again: 23.8 mV at ss_hot and -28.3 mV at ff_hot, both on M9, with the gain at 57.9 and 57.4 dB (ota_op at 716de10, schematic). At ff_hot M9 and M11 had only 107 mV above their Vdsat between them.

We first swept M17 alone, wider and shorter, with the sizes of the NMOS cascodes and sinks as they were. A wider or shorter diode runs nearer weak inversion and tracks the current better, but it also drops vbnc below Vgs(M9) plus the sink's Vdsat, and M11 went into triode at every corner (for example -57 mV with M17 at W = 1, L = 1 and 40 um cascodes). The diode has to stay in strong inversion to reach that voltage, so we won the room back in the stack itself and then set the split with the diode's length.

| device | before | after | reason |
|---|---|---|---|
| M8, M9, NMOS cascodes | W = 20, L = 0.5, nf = 5 | W = 40, L = 0.5, nf = 10 | Vdsat at ff_hot, channel 1, from 155 to about 125 mV, at no cost in noise |
| M10, M11, sinks | W = 16, L = 2, nf = 8 | W = 20, L = 2, nf = 8 | Vdsat from 289 to about 260 mV, for 0.7 uV more noise at ff_hot |
| M17, NMOS cascode bias diode | W = 1, L = 2.7 | W = 1, L = 1.85 | puts sink_n between the two needs at both ratios |
| M19, PMOS cascode bias diode | W = 1.4, L = 1 | W = 1.6, L = 1 | raises vbpc, so M6 keeps its output resistance at ss_hot |
| M22, replica cascode | W = 4, nf = 1 | W = 8, nf = 2 | one fifth of M8, two of its fingers |
| M23, replica sink | W = 3.2, nf = 2 | W = 4, nf = 2 | one fifth of M10 |

With the wider stack M9 and M11 have 176 mV between them at ff_hot on channel 1. Sinks of 24 um gave a few millivolts more but cost more noise, and cascodes of 60 um moved the split towards M9 rather than adding to it. Longer cascodes (L = 1) lost 1.4 dB at ff_hot, because M9 then had less Vds. The gain at ss_hot is set by the PMOS side of outp at 1.05 V, where M6 had 0.66 MOhm against 10.5 MOhm below, and M19 at 1.6 um is the widest that keeps channel 2's fold source M4 above 60 mV at ss_cold.

In the slice the cascodes keep their 4 um fingers and double the count. With ten fingers both outer columns of each cascode take the sink, so casc_p and casc_n are drawn the same way and stay mirrored about the output tracks. The sink fingers grow from 2 to 2.5 um, the replica cascode gains a second finger and the replica sink's fingers grow to 2 um. The slice passed `signoff run signoff/sha.toml --only drc,lvs` (LVS match, 61 devices) and stays at 62,834 um2, because its outline is set by the Cs array and not by the OTA.

Figures at b87d952, with k1 = 14 and k2 = 9. ota_op, noise and stability are on the schematic (noise and stability through the bench copy of the hold network), startup and slice on the extracted slice.

| corner | least margin | gain | noise | phase margin, dm | phase margin, cm | startup | slice settling |
|---|---|---|---|---|---|---|---|
| tt | 74.5 mV (M11, channel 2) | 67.6 dB | 126.9 uV | 77.8 deg | 73.5 deg | 1.44 mV | 0.4 uV |
| ss_cold | 66.0 mV (M4, channel 2) | 65.5 dB | 121.1 uV | 79.9 deg | 72.4 deg | 1.07 mV | 7.2 uV |
| ss_hot | 75.8 mV (M11, channel 2) | 61.0 dB | 121.1 uV | 79.5 deg | 74.0 deg | 1.06 mV | 25.6 uV |
| ff_hot | 69.9 mV (M9, channel 1) | 66.2 dB | 132.8 uV | 74.4 deg | 74.1 deg | 2.10 mV | 0.1 uV |

The commands were `signoff sim signoff/samux4.toml BENCH --corner CORNER` for ota_op, noise, stability and startup, and `signoff sim signoff/sha.toml slice --corner CORNER`. Before the change the noise estimate was 126.2, 120.6, 120.6 and 132.0 uV, so the wider sinks cost at most 0.7 uV.

The frame bench at ss_hot (`signoff sim signoff/samux4.toml frame --corner ss_hot`, the slice extracted in every channel and the other blocks on their schematics) read a static error of 0.25 mV, settling errors of 33.4, 43.5, 43.6 and 43.5 uV on channels 1 to 4, and 2.00 mW.

The crossings (`signoff sim sweeps/crossings.toml ota_op --corner ff_cold_high,ss_hot_low_typical_rc,ss_hot_high`) gave 71.4 mV (M11, channel 2) and 68.4 dB at ff_cold_high, 75.8 mV (M11, channel 2) and 61.0 dB at ss_hot_low_typical_rc, and 78.8 mV (M11, channel 2) and 68.0 dB at ss_hot_high.

With spice/bank_ratios.inc set to k1 = 13 and k2 = 8 for the run and restored afterwards, ota_op gave the following (`signoff sim signoff/samux4.toml ota_op --corner CORNER`, schematic).

| corner | least margin | gain |
|---|---|---|
| tt | 69.3 mV (M11, channel 2) | 67.4 dB |
| ss_cold | 62.4 mV (M4, channel 2) | 65.6 dB |
| ss_hot | 70.4 mV (M11, channel 2) | 62.0 dB |
| ff_hot | 68.4 mV (M11, channel 2) | 66.8 dB |

The tightest figure left is the gain at ss_hot, 61.0 dB on channel 1 at k1 = 14. More of it needs a lower Vdsat in the fold sources or in M6, which costs noise or fold-pole capacitance.
