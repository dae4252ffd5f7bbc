# The smallest ratios after the model met the transistors

The bank's ratios were set from the model's smallest ratios at ss_hot with 8.5 uA, 13 for channel 1 and 8 for channels 2 to 4, plus one unit for the bank's own mismatch (k1 = 14, k2 = 9). That model read channel 4 about 25% below the transistors, because its OTA stopped at a hard current limit (see the note on the OTA's transfer curve).

With the transfer curve, the fitted pole and channel 1's start, the model agrees with the transistors within a few microvolts at the slow corners, and at ss_hot it now gives 13 for channel 1 and 9 for channels 2 to 4 (model runs before the sign-off). Channel 4 reads 135.5 uV at ratio 8 against the model row's 125 uV, and 56.5 uV at 9.

We keep k1 = 14 and k2 = 9. The model row holds half the specification's limit, so channels 2 to 4 keep their room for mismatch inside that half. Output 4's 3-sigma ratio error is 2.6% (row bank_mismatch_ch4), which takes k2 to about 8.77, where the model reads about 70 uV. On transistors, channel 4's slot at ratio 8.25 reads 95.1 uV at ss_hot, and the frame reads 44.2 uV at k2 = 9 against the 250 uV limit. Channel 1 keeps its one unit of room.
