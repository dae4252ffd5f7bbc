# Bank cascodes at the OTA's bias input

## What failed

Each bank output feeds an OTA's bias input, which is the gate of the standard-Vt fold-source reference M12 behind its cascode M13. That input holds the output low at the slow corners, and the bank's output cascodes ran out of Vds there. The bank bench loaded the outputs with LVT diodes near 0.65 V instead, so it never saw this.

| corner | ratios | output 1 | cascode Vds - Vdsat | mirror Vds - Vdsat |
|---|---|---|---|---|
| ss_cold | k1 = 10, k2 = 6 | 0.411 V | 26.4 mV | 171 mV |
| ss_cold | k1 = 15, k2 = 10 | 0.374 V | -8.8 mV | 165 mV |
| ss_hot | k1 = 15, k2 = 10 | 0.487 V | 17.3 mV | |

These come from `signoff sim signoff/samux4.toml bank` on the schematic, with the bench of f956bd3 (every output loaded by an `ota` instance in hold) run on the bank of cd81c44. The ratio error stayed within 0.16% even with the cascode in triode, because the mirror's drain still sat near the reference's.

## Cause

The cascode bias diode MB (W = 1, L = 3) set vcasc near 1.07 V at ss_cold, which put the mirror drains at 0.30 V. The 6/2 um mirror units have a Vdsat of 133 mV, so the mirror held most of the 0.37 V to 0.41 V and the cascode was left with about 0.1 V.

## Fix

We made every unit four times wider and widened MB so that the mirror drains sit near 0.2 V.

| device | before | after |
|---|---|---|
| M0 to M5, mirror units | W = 6, L = 2 | W = 24, L = 2 (Vdsat near 80 mV) |
| MC0 to MC4, cascode units | W = 6, L = 0.5 | W = 24, L = 0.5 (Vdsat near 55 mV) |
| MB, cascode bias diode | W = 1, L = 3 | W = 2.5, L = 3 |

The output devices then keep at least 117 mV at every corner for k1 from 10 to 15. The bank is a schematic only, so the area is free.

| corner | k1 = 10, k2 = 6: ratio error | least Vds - Vdsat | k1 = 15, k2 = 10: ratio error | least Vds - Vdsat |
|---|---|---|---|---|
| tt | 0.010 % | 137.0 mV | 0.007 % | 136.6 mV |
| ss_cold | 0.062 % | 117.4 mV | 0.077 % | 116.8 mV |
| ss_hot | 0.013 % | 138.0 mV | 0.025 % | 137.4 mV |
| ff_hot | 0.056 % | 164.6 mV | 0.049 % | 164.2 mV |

Each figure comes from `signoff sim signoff/samux4.toml bank --corner CORNER` at 7e00c4e, on the schematic, with spice/bank_ratios.inc set to the ratios shown. The compliance of the swept bank (every output within 1% of its ratio) went from 280 mV to 190 mV at ss_cold.
