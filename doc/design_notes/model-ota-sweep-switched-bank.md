# Model's OTA sweeps on the switched bank

The model bench's OTA decks sweep the differential input over 101 points for each mirror ratio, biased from the bank. With the switched bank and each ratio in the output's own group, they took 75 s and 71 s at tt in the release run at eb6f0ca, against 21 s and 13 s with the former bank, and the model's run folders grew from about 14 to 21 minutes of a core. Nearly every sweep point now needs gmin stepping. The same deck with the former bank's netlist took 2 s for three ratios with no gmin stepping, against 26 s with the new one, and both give the same transconductance to five digits.

We tried, on three ratios at tt:

| variant | time | points with gmin stepping |
|---|---|---|
| as run, plain ratio on the output, boost off | 26 s | 208 |
| boost routed to an unused output | 24 s | 212 |
| unused outputs parked at 0.6 V instead of the supply | 14 s | 128 |
| only the measured output on | 31 s | 312 |
| `.option itl2=200` and `itl2=1000` | 35 s and 118 s | 208 |
| `.option rshunt=1e12` | 18 s | 208 |
| measured output boosted, own group of 1 to 3 units | 5 s | 0 |
| measured output as one own unit and a boost group of ratio - 1 units | 4 s | 0 |

We have not found why a larger own group behind its one switch fails Newton's first try at each point, while the same current through the boost path does not. The OTA only sees the current, and the last variant gives the same transconductance, output current and pin capacitances to five digits at the six ratios compared, so bench/model/ota.spice now biases the OTA that way. The whole model run at tt then took 187 s of `signoff sim`, with every figure within its last digit of the release run. It helps at tt only, though. In the release run at d76f522 the two OTA decks still needed gmin stepping 109 and 7 times at tt, 320 and 217 at ss_cold, 530 and 737 at ss_hot and 1153 and 841 at ff_hot, and the model's run folders took 206 to 465 s a corner, 21.3 minutes of a core in all. That is the largest single cost in samux4's runs.

With the OTA runs no longer on channel 1's own group, the planted fault that leaves that group at one unit cannot reach the model. It now fails bank_ratio, which reads the bank's outputs as the product uses them (88.7% against 1% at tt, bank bench on a copy with the patch), and the bank bench's compliance is taken against each output's own current at 1.6 V, so that a bank with a wrong ratio still finishes its run. The model row stays the one that a slip in the OTA fails.

A gmin of 0.1 nS in the OTA deck (`.option gmin=1e-10`, against the default 1 pS) lets Newton go on from the last point in most of the rest. On three ratios of each deck it took ss_hot from 31 s and 29 s to 8 s and 6 s and ff_hot's output 4 from 43 s to 18 s, and it moved the transconductance and the output current in the fifth digit. The model's run then took 191 s at ss_hot and 318 s at ff_hot (`signoff sim`, both corners side by side), with ff_hot's OTA decks still stepping gmin at 632 and 425 points.
