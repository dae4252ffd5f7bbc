# Startup read after ready

The startup bench now takes its first hold from seq itself, at the first convert after ready rises (edge 354, with the reset released at the end of the 1 us supply ramp). Its first run read the common mode where en1 crosses half the supply, and gave 4.6 mV at tt and 5.9 mV at ss_hot, against 1.4 mV and 1.1 mV before.

The design had not changed. The same circuit driven by the former deck's sources, with the hold moved to 3.535 us, read 1.44 mV at tt, and the former design read 1.44 mV there too. The difference was the instant. The former deck read at the end of sel1, before phase_gen lets en1 fall, while en1's own crossing already carries the mux's charge kick on the SHA outputs.

The bench now reads where sel1 falls, as the slot ends (1.44 mV at tt and 1.06 mV at ss_hot, `signoff sim` on the schematic of pad, bias_bank, outmux and phase_gen with the slice extracted).
