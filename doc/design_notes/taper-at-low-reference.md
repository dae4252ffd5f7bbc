# Taper at the slow corners with the low reference

The bank used k1 = 10 and k2 = 6, the smallest ratios that the model allowed at ss_cold with exactly 10 uA. Once the corners carried the reference current (8.5 uA at ss_cold and ss_hot) and ss_hot joined them, that bias was far too low. The model at ss_hot with 8.5 uA predicted 1031 uV for channel 1 and 638 uV for channels 2 to 4, and channel 4's slot on transistors read 667 uV (`signoff sim signoff/samux4.toml model --corner ss_hot` at 9a49c31, slice extracted). The error grows about 2.5 times for each unit of ratio lost, so the 15% of current that an untrimmed reference can lose costs a factor of four.

## Fix

We took the ratios from the model at ss_hot, the slowest corner, and kept one unit of room on each for the bank's own mismatch.

| figure | channel 1 | channels 2 to 4 |
|---|---|---|
| model's smallest ratio within 125 uV, ss_hot, 8.5 uA | 13 | 8 |
| bank's 3-sigma ratio error, 30 samples at ss_cold | 2.8 % | 2.8 % |
| ratio that covers it | 13.4 | 8.2 |
| ratio in the bank | 14 | 9 |

The model figures come from `signoff sim signoff/samux4.toml model --corner ss_hot` at 9eb4eb1 and the mismatch figures from the mismatch bench's bank_err rows in the whole sign-off at 54149d2. Rows bank_mismatch_ch1 and bank_mismatch_ch4 keep the bank's 3-sigma error within the 7% that one unit of room gives channel 1.

At these ratios the OTA lost its headroom at the bottom of the swing (ota-headroom-bank-bias), and its NMOS cascodes and sinks were widened before the ratios went in.

| figure | k1 = 10, k2 = 6, iref 10 uA (2df9def) | k1 = 14, k2 = 9, iref from the corner (54149d2) |
|---|---|---|
| settling, worst channel, ss_cold | 79.8 uV | 12.8 uV |
| settling, worst channel, ss_hot | not run | 44.8 uV |
| mismatch, worst sample of 60 | 169.1 uV | 18.6 uV |
| power at tt | 1.80 mW | 2.61 mW |
| taper, tapered against untapered at tt | 70.7 % | 73.7 % |

The taper figure at 54149d2 is from `signoff sim signoff/samux4.toml taper --corner tt` after the bench's fix (bank-gate-line-start). The other figures at 54149d2 come from the whole sign-off, `make signoff`, slice extracted, which ran with a 10 kOhm two-stage pad that was later taken out again (see the note on input switches beyond the rails).
