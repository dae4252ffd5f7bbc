# samux4

samux4 is a four-channel sampled analog multiplexer in SKY130. It sits in front of the shared 12-bit converter of an X-ray flat-panel readout ASIC. Four flip-around sample-and-hold amplifiers (SHAs) sample their differential inputs together on a convert pulse, and a transmission-gate mux then hands each held value to the converter's 1 pF-a-side sampling capacitors in its own 90 ns slot, one frame every microsecond. Each read must settle within 250 uV, about one LSB on a 1 V peak-to-peak differential full scale, down to a 1.62 V supply.

The SHAs are biased by tapering. Channel 1 has to flip around and drive the converter load within its first slot, while channels 2 to 4 have already flipped before their slots open and only restore their output after the load is connected. The bias bank therefore gives channel 1 a mirror ratio of k1 = 10 and channels 2 to 4 a ratio of k2 = 7 (of a 10 uA reference). An added output capacitance Co on each SHA holds channels 2 to 4 near their value when the load connects, which is what makes the lower ratio enough. The idea follows the bias-tapered SHA bank of Grace, Walder and von der Lippe, "Multiplexed Oversampling Digitizer in 65 nm CMOS for Column-Parallel CCD Readout" (Lawrence Berkeley National Laboratory, 2011), Section III.

```
 in1p/n ─ pad ─┐                                     ┌──────── outp/outn ─> converter (1 pF a side)
 in2p/n ─ pad ─┤  sha x4 (Cs 3 pF a side, Co 1.5 pF, │
 in3p/n ─ pad ─┤  folded-cascode OTA, SC CMFB) ──────┴─ outmux (4 transmission-gate pairs)
 in4p/n ─ pad ─┘        ▲ ibias1..4      ▲ p1p p1 p2                 ▲ en1..4
              iref ─> bias_bank (k1, k2, k2, k2)   phase_gen <── trk, sel1..4 <── seq <── clk, convert, rst_n
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from one whole sign-off run, `bash .ci/run` in a clean clone on 8 cores (its `signoff run` leaves them in build/signoff/samux4/spec/values.csv). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The noise estimate runs at 85 C and the pad leakage at 85 C and 1.98 V. Mismatch rows hold over 30 fixed-seed samples at ss_cold, as the specification asks. An empty cell is a corner at which the row is not judged.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| function (worst \|read - input\|) | 5 mV | 2.68 | 2.00 | 2.68 | frame |
| settling, channel 1 | 250 uV | 1.6 | 3.7 | 0.03 | frame |
| settling, channel 2 | 250 uV | 2.1 | 4.0 | 1.8 | frame |
| settling, channel 3 | 250 uV | 2.1 | 3.4 | 2.6 | frame |
| settling, channel 4 | 250 uV | 2.2 | 3.4 | 1.4 | frame |
| power | 6 mW | 1.99 | | | frame |
| droop over 400 ns | 125 uV | | | 0.0003 | droop |
| noise (estimate from .noise plus kT/C) | 150 uV rms | 135.3 | 129.4 | 140.9 | noise |
| mismatch, channel 1, worst sample | 250 uV | | 6.5 | | mismatch |
| mismatch, channel 4, worst sample | 250 uV | | 5.5 | | mismatch |
| offset sigma, channel 1 | 3 mV | | 1.81 | | mismatch |
| offset sigma, channel 4 | 3 mV | | 1.33 | | mismatch |
| pad leakage | 2 nA | 0.0093 | 0.0093 | 0.0093 | pad |
| differential phase margin | 60 deg | 83.0 | 83.1 | 81.8 | stability |
| common-mode phase margin | 45 deg | 73.8 | 72.6 | 74.7 | stability |
| start-up common mode | 20 mV | 3.02 | 3.96 | 2.31 | startup |
| taper saving (stretch) | 85 % | 78.0 | 78.1 | 78.0 | taper |

The phase order rows (p1p leads p1 by 0.91 ns at the least, en1 follows p2 by 0.24 ns, p1 and p2 are apart by 0.74 ns) and the OTA's gain at the ends of the swing (64.5 dB at the least, against the 60 dB of the static budget) come from the same run. The settling errors are far inside the limit at every corner, so the first-cut bias is generous. The largest static error is charge from the mux at the read instant, 2.4 mV at full scale (frame at tt), which is above the 2 mV share that the static budget gives it. The model, the sequencer's own bench and flow, the drawn slice and the planted faults are not built yet, and their rows stand open in `signoff/pending`.

## Running it

The project needs `signoff`, the project's sign-off command, together with ngspice 45, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, builds the sequencer's co-simulation, and runs the frame bench at tt, printing its figures |
| `make check` | runs the Python tests, then the whole sign-off (`signoff run signoff/samux4.toml`) |
| `signoff sim signoff/samux4.toml BENCH --corner tt` | one bench at one corner, while designing |

Python 3 with numpy, scipy, matplotlib and pytest is needed (`requirements.txt`). CI runs `.ci/run`, which installs these and calls `make check`. In a clean clone on 8 cores the whole of it took 7.5 minutes (46 minutes of CPU), of which the sign-off's spec check took 434 s.

## Blocks

| block | file | contents |
|---|---|---|
| pad | xschem/pad.sch | 1 kOhm res_high_po series resistor, ESD-model diode_pd2nw_05v5 and diode_pw2nd_05v5 clamps on the pin side |
| ota | xschem/ota.sch | fully differential folded cascode, LVT input pair, local bias from its ibias current |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB, sense caps precharged to the nominal sink bias in track |
| sha | xschem/sha.sch | flip-around SHA with bottom-plate sampling, Cs of four 0.75 pF units a side, Co of 1.5 pF between the outputs, LVT switches |
| bias_bank | xschem/bias_bank.sch | wide-swing cascoded NMOS mirror, outputs k1 = 10 and three of k2 = 7 |
| outmux | xschem/outmux.sch | four LVT transmission-gate pairs with half-size dummies |
| phase_gen | xschem/phase_gen.sch | non-overlapping p1p, p1, p2 and the slot enables `sel_k AND p2` |
| samux4 | spice/samux4.spice | the top, with estimated wire loads on the long nets |
| seq | rtl/seq.sv | slot sequencer (SystemVerilog), co-simulated in the frame bench through d_cosim and Icarus |

| samux4 port | direction | meaning |
|---|---|---|
| in1p, in1n ... in4p, in4n | analog in | channel inputs, 0.55 to 1.05 V a side |
| outp, outn | analog out | to the converter's sampling capacitors |
| vcm | analog in | 0.80 V common-mode reference |
| iref | analog in | 10 uA bias reference current |
| trk | digital in | high in track, low in hold |
| sel1 ... sel4 | digital in | mux slot enables, at most one high |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer counts 100 MHz clock cycles from the edge that samples a convert. trk falls at cycle 0 and rises at cycle 40, and sel k+1 is high from cycle 10k to cycle 10k + 9, so each slot ends at its read instant, 90 + 100k ns after hold. busy is high from the convert edge to the end of the last slot, and overrun is sticky and set by a convert that comes while busy or less than 100 cycles after the last accepted one.

## Benches

Each bench is a plain ngspice deck in `bench/`. The table gives the CPU time of one run at tt on one thread (user time of `signoff sim -j 1`, which includes ngspice's start).

| bench | what it does | rows | CPU at tt |
|---|---|---|---|
| frame | the whole circuit with the sequencer in d_cosim from a supply ramp: a frame of distinct inputs, two alternating full-scale frames (the second judged), then each channel's slot extended by 400 ns by stopping the bench clock | function_tt, function, settling_ch1..4, power | 310 s |
| droop | one SHA held for 400 ns after settling, mux closed onto the load | droop | 8 s |
| noise | .noise of one SHA in hold with mux and load at channel 1's and channel 4's bias, plus 2kT/Cs | noise | 3 s |
| mismatch | channel 1 and channel 4 slices with their bank outputs, mux branches and load | mismatch_ch1, mismatch_ch4, offset_ch1, offset_ch4 | 34 s a sample |
| pad | DC sweep of one pad from 0 V to the supply | pad_leakage | 2 s |
| stability | loop gain of the differential and common-mode loops in hold, with and without the load | stability_dm, stability_cm | 4 s |
| startup | the whole circuit from a supply ramp with every node at 0 V, common mode at channel 1's read instant in the first hold | startup | 52 s |
| taper | bank and four SHAs, tapered and with every ratio at k1 | taper_saving | 8 s |
| phases | the sequencer in d_cosim driving phase_gen's transistors | phase_p1p_lead, phase_enable_order, phase_nonoverlap | 31 s |
| ota_op | OTA operating point with the outputs at either end of the swing | ota_gain | 2 s |
| bank, mux | ratio accuracy and compliance of the bank, on-resistance and charge of the mux | none | 2 s, 5 s |

The frame measurement (`samux4/frame.py`) reads the load 2 ns after each enable falls, and fails the run if overrun rises, if busy does not pulse once a frame, or if a judged slot does not open within 5 mV of the opposite full scale. Its tests are in `tests/`.

## Documents

`doc/design_review.rst` keeps the findings of the plan's review and what covers each. `doc/design_notes/` has a short note for each design failure met on the way, with its cause and fix.
