# samux4

samux4 is a four-channel sampled analog multiplexer in SKY130. It sits in front of the shared 12-bit converter of an X-ray flat-panel readout ASIC. Four flip-around sample-and-hold amplifiers (SHAs) sample their differential inputs together on a convert pulse, and a transmission-gate mux then hands each held value to the converter's 1 pF-a-side sampling capacitors in its own 90 ns slot, one frame every microsecond. Each read must settle within 250 uV, about one LSB on a 1 V peak-to-peak differential full scale, down to a 1.62 V supply.

The SHAs are biased by tapering. Channel 1 has to flip around and drive the converter load within its first slot, while channels 2 to 4 have already flipped before their slots open and only restore their output after the load is connected. The bias bank therefore gives channel 1 a mirror ratio of k1 = 10 and channels 2 to 4 a ratio of k2 = 6 (of a 10 uA reference), the smallest ratios that the error model allows at the slow corner. An added output capacitance Co on each SHA holds channels 2 to 4 near their value when the load connects, which is what makes the lower ratio enough. The idea follows the bias-tapered SHA bank of Grace, Walder and von der Lippe, "Multiplexed Oversampling Digitizer in 65 nm CMOS for Column-Parallel CCD Readout" (Lawrence Berkeley National Laboratory, 2011), Section III.

```
 in1p/n ─ pad ─┐                                     ┌──────── outp/outn ─> converter (1 pF a side)
 in2p/n ─ pad ─┤  sha x4 (Cs 3 pF a side, Co 2 pF,   │
 in3p/n ─ pad ─┤  folded-cascode OTA, SC CMFB) ──────┴─ outmux (4 transmission-gate pairs)
 in4p/n ─ pad ─┘        ▲ ibias1..4      ▲ p1p p1 p2                 ▲ en1..4
              iref ─> bias_bank (k1, k2, k2, k2)   phase_gen <── trk, sel1..4 <── seq <── clk, convert, rst_n
```

One SHA slice is drawn in Magic (layout/sha.tcl) and every channel simulates its extracted netlist. The other blocks are schematics. The generated datasheet, doc/datasheet.md, has the ports, the operating range, every result with its source, the model and its plots.

## Results

Every figure below comes from one whole sign-off run, `make signoff` at commit 2df9def on 8 cores, which leaves them in build/signoff/samux4/spec/values.csv and build/signoff/sha/spec/values.csv. Both configurations ended SIGNOFF PASS. The source column says what was simulated. "extracted" means that the sha runs from its extracted layout in every channel while pad, bias_bank, outmux and phase_gen run from their schematics. The stability and noise benches break the loop in a bench copy of the SHA's hold network (bench/sha_hold.inc), which a test keeps equal to the netlisted sha, so their figures are on the schematic. "model" means the error model (samux4/model.py) fed by block runs at the same corner, with the slice's capacitances read from its extracted netlist. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The noise estimate runs at 85 C and the pad leakage at 85 C and 1.98 V. Mismatch rows hold over 30 fixed-seed samples at ss_cold. An empty cell is a corner at which the row is not judged.

| row | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| function (worst \|read - input\|) | 5 mV | 0.16 | 0.10 | 0.36 | frame | extracted |
| settling, channel 1 | 250 uV | 17.5 | 48.1 | 39.8 | frame | extracted |
| settling, channel 2 | 250 uV | 36.6 | 79.8 | 25.6 | frame | extracted |
| settling, channel 3 | 250 uV | 20.7 | 75.3 | 0.1 | frame | extracted |
| settling, channel 4 | 250 uV | 33.7 | 77.8 | 22.8 | frame | extracted |
| settling of the slice alone (sha configuration) | 250 uV | 17.9 | 29.1 | 40.5 | slice | extracted |
| power | 6 mW | 1.80 | | | frame | extracted |
| droop over 400 ns | 125 uV | | | 0.002 | droop | extracted |
| noise (estimate from .noise plus kT/C) | 150 uV rms | 126.1 | 120.5 | 131.8 | noise | schematic copy |
| mismatch, channel 1, worst sample | 250 uV | | 169.1 | | mismatch | extracted |
| mismatch, channel 4, worst sample | 250 uV | | 113.2 | | mismatch | extracted |
| offset sigma, channel 1 | 3 mV | | 1.82 | | mismatch | extracted |
| offset sigma, channel 4 | 3 mV | | 2.29 | | mismatch | extracted |
| pad leakage | 2 nA | 0.046 | 0.046 | 0.046 | pad | schematic |
| differential phase margin | 60 deg | 79.4 | 80.7 | 77.0 | stability | schematic copy |
| common-mode phase margin | 45 deg | 76.1 | 74.9 | 76.6 | stability | schematic copy |
| start-up common mode | 20 mV | 2.82 | 3.33 | 2.34 | startup | extracted |
| model against transistors, channel 4 | 50 uV | 21.0 | 17.3 | 41.6 | model | model and extracted |
| sequencer bench failures | 0 | 0 | | | seq_tb | RTL, phase_gen schematic |
| outputs unknown after reset | 0 | 0 | | | seq_tb | RTL |
| routing violations | 0 | 0 | | | seq_flow | RTL through the flow |
| worst slack, slow corner | 0 ns | 0.271 | | | seq_flow | RTL through the flow |
| worst slack, fast corner | 0 ns | 0.123 | | | seq_flow | RTL through the flow |
| taper saving (stretch) | 85 % | 70.7 | 70.7 | 70.7 | taper | extracted |
| INL (stretch) | 0.5 LSB | 0.017 | 0.030 | 0.027 | model | model |

The project's own rows come from the same run.

| row | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| settling predicted by the model, worst channel | 125 uV | 45.4 | 91.1 | 31.6 | model | model |
| mux charge at the read | 2 mV | 0.24 | 0.22 | 0.56 | mux | extracted |
| one channel driven 0.3 V beyond the rails, worst read | 5 mV | 0.36 | 0.76 | 2.53 | overrange | extracted |
| pad core excursion with the pin 0.3 V beyond a rail | 350 mV | 300 | 300 | 300 | pad | schematic |
| OTA gain at the ends of the swing | 60 dB | 67.4 | 65.4 | 66.8 | ota_op | schematic |
| p1p leads p1 | 0.5 ns | 1.17 | 1.72 | 0.91 | phases | schematic |
| en1 follows p2 | 0 ns | 0.30 | 0.43 | 0.24 | phases | schematic |
| p1 and p2 apart | 0.1 ns | 1.00 | 1.56 | 0.74 | phases | schematic |

The sha configuration has zero DRC errors in KLayout's and Magic's full rules and an LVS match (53 devices and 14 ports). `signoff/pending` is empty, and all four planted faults are caught in the same run (table under Faults). `signoff run --release` on both configurations at commit cc8d9bb, whose circuit is that of 2df9def, also ended SIGNOFF PASS for samux4 (18 minutes on 8 cores) and for sha.

The corners were also crossed outside CI (`make crossings`, doc/crossings.rst). Every block's short bench passes at sf and fs at 0 C and 1.62 V, sf, fs and ff at 85 C and 1.62 V, and ss and ff against the other end of R and C. A frame at ss_cold with reltol = 1e-5 and a 0.2 ns largest step (`make accuracy`, on the earlier bank and OTA) moved every settling figure by 0.12 uV or less.

### Taper from the model

The model gives, for each channel, the smallest mirror ratio that keeps its predicted settling within 125 uV at ss_cold with the extracted slice: 10 for channel 1 and 6 for channels 2 to 4. The bank followed it from k1 = 12 and k2 = 7, and the whole sign-off stayed green.

| bank | power at tt | tapered against untapered | settling worst, ss_cold | mismatch worst sample, channel 1 | run |
|---|---|---|---|---|---|
| k1 = 12, k2 = 7 | 2.11 mW | 69.2 % | 29.1 uV | 18.6 uV | `make signoff` at b4329ae |
| k1 = 10, k2 = 6 | 1.80 mW | 70.7 % | 79.8 uV | 169.1 uV | `make signoff` at 2df9def |

The ratio of tapered to untapered current hardly moves, because both ratios came down together, but the bank and its OTAs draw 15% less. The second run also has the OTA's longer PMOS cascodes and the mux's wider PMOS dummies.

## Running it

The project needs `signoff`, the project's sign-off command, together with ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws and extracts the slice, builds the sequencer's co-simulation, and runs the frame bench at tt, printing its figures |
| `make check` | runs the Python tests, then both sign-offs whole (`signoff run signoff/samux4.toml` and `signoff run signoff/sha.toml`) |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `make signoff` and its model runs |
| `make layout` | draws the slice into build/layout/sha.gds |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI |
| `make accuracy` | the frame bench at ss_cold with tighter simulation accuracy, outside CI |
| `make layout-png` | redraws doc/sha_layout.png from the GDS |
| `signoff sim signoff/samux4.toml BENCH --corner tt` | one bench at one corner, while designing |

Python 3 with numpy, scipy, matplotlib and pytest is needed (`requirements.txt`). CI runs `.ci/run`, which installs these and calls `make check`. The whole sign-off above took 15.6 minutes on 8 cores (84 minutes of CPU), of which samux4's spec check took 615 s and its fault run 280 s. `.ci/run` in a clean clone at commit e4ff864, with an empty HOME and a read-only shared folder beside it, took 16.4 minutes on 8 cores (74 minutes of CPU). It passed all 48 tests and ended SIGNOFF PASS for both samux4 and sha, with every planted fault caught. Each run draws and extracts the slice afresh.

## Blocks

| block | file | contents |
|---|---|---|
| pad | xschem/pad.sch | 1 kOhm res_high_po series resistor, ESD-model clamps diode_pd2nw_05v5 and diode_pw2nd_05v5 of 5 um by 10 um each on the pin side, sized for 50 mA |
| ota | xschem/ota.sch | fully differential folded cascode, LVT input pair, PMOS cascodes of 120/1.5 um for gain hot at the low supply, CMFB sinks at low gm/Id for noise, local bias from its ibias current |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB, sense caps precharged to the nominal sink bias in track |
| sha | xschem/sha.sch | flip-around SHA with bottom-plate sampling, Cs of four 0.75 pF units a side, Co of two 0.98 pF halves with swapped plates, LVT switches |
| bias_bank | xschem/bias_bank.sch | wide-swing cascoded NMOS mirror, outputs k1 = 10 and three of k2 = 6 |
| outmux | xschem/outmux.sch | four LVT transmission-gate pairs with load-side dummies (NMOS half size, PMOS 0.42 of the main device) |
| phase_gen | xschem/phase_gen.sch | non-overlapping p1p, p1, p2 and the slot enables `sel_k AND p2` |
| samux4 | spice/samux4.spice | the top, with estimated wire loads on the long nets |
| seq | rtl/seq.sv | slot sequencer (SystemVerilog), co-simulated in the frame bench through d_cosim and Icarus, and taken through the stock OpenROAD flow (flow/seq) |
| model | samux4/model.py | error and noise model: slewing and linear settling of each slot from block runs, static errors and noise |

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

## Layout

The SHA slice is drawn by a short Magic Tcl script, layout/sha.tcl, which places the kit's own device generators at fixed coordinates and draws every wire. It sources layout/ota.tcl, which draws the OTA as its own cell. `make layout` writes build/layout/sha.gds, which is never committed. The slice is 62,834 um2.

| part | placement |
|---|---|
| Cs | a 6 by 4 array of 19.2 um MIM units, `P N N P` over `N P P N` in a ring of 16 shorted dummies, top plates on metal5 in the row gaps |
| Co | two 22 um halves side by side with their plates swapped |
| OTA | input pair ABBA with end dummies, fold sources interdigitated with their reference, sinks ABBAABBA, cascodes and outputs mirrored |
| switches and CMFB | one row under the array, gates down to six phase lines on metal3 along the bottom edge, the sum buses furthest from them between vss lines |

Both configurations simulate the slice from our own extraction, layout/extract.tcl, which is Magic's capacitance extraction with parallel fingers merged. Each merged device keeps its whole width for the kit's mismatch model (mult and m), and signoff checks that this netlist matches the schematic and carries Magic's capacitance. Without merging, the frame bench at tt did not finish within its 15 minutes on one thread.

![slice layout](doc/sha_layout.png)

## Benches

Each bench is a plain ngspice deck in `bench/`, except the three commands at the end of the table. The table gives the CPU time of one run at tt on one thread (user time of `signoff sim -j 1`, which includes ngspice's start), with the slice extracted where the bench instances it. The deck times were taken at b4329ae, before the bank's ratios and the OTA's cascodes changed. The model's time was taken at cf34c82, and seq_tb's and seq_flow's when they were added.

| bench | what it does | rows | CPU at tt |
|---|---|---|---|
| frame | the whole circuit with the sequencer in d_cosim from a supply ramp: a frame of distinct inputs, two alternating full-scale frames (the second judged), then each channel's slot extended by 400 ns by stopping the bench clock | function_tt, function, settling_ch1..4, power | 585 s |
| slice | the slice in channel 1's slot through a mux branch onto the load that a second slice left at the opposite full scale, against the slot extended by 400 ns (sha configuration) | settling_slice | 14 s |
| overrange | the whole circuit, channel 2's pins 0.3 V beyond the rails across a hold, then back in range | overrange | 205 s |
| droop | one SHA held for 400 ns after settling, mux closed onto the load | droop | 14 s |
| noise | .noise of one SHA in hold with mux and load at channel 1's and channel 4's bias, plus 2kT/Cs | noise | 4 s |
| mismatch | channel 1 and channel 4 slices with their bank outputs, mux branches and load | mismatch_ch1, mismatch_ch4, offset_ch1, offset_ch4 | 53 s a sample (ss_cold) |
| pad | DC sweep of one pad from 0 V to the supply, pin capacitance, and the pin driven 0.3 V beyond either rail slowly and fast | pad_leakage, pad_overrange | 3 s |
| stability | loop gain of the differential and common-mode loops in hold, with and without the load | stability_dm, stability_cm | 4 s |
| startup | the whole circuit from a supply ramp with every node at 0 V, common mode at channel 1's read instant in the first hold | startup | 114 s |
| taper | bank and four SHAs, tapered and with every ratio at k1 | taper_saving | 18 s |
| mux | on-resistance, and the load's step at the read behind an SHA in hold, full and half scale of both signs | mux_charge | 51 s |
| phases | the sequencer in d_cosim driving phase_gen's transistors | phase_p1p_lead, phase_enable_order, phase_nonoverlap | 44 s |
| ota_op | OTA operating point with the outputs at either end of the swing | ota_gain | 2 s |
| bank | ratio accuracy and compliance of the bank | none | 7 s |
| model | command (samux4/model_bench.py): the slice's capacitances from its extracted netlist with each MIM size and switch measured at the corner, the OTA's transconductance, largest current, fold pole and input against output swing from the bank's own outputs, the mux's resistance and capacitance, .noise in hold, and channel 4's slot on transistors at its design ratio and two lower ones | model_agreement, model_settling, inl | 156 s |
| seq_tb | command (bench/seq_tb.sh): seq in Icarus against a cycle reference written from its specification (directed cases, then 40,000 cycles of seeded random converts and resets, X and Z outputs counted from the first reset), then seq in d_cosim driving phase_gen's transistors while the same reference checks p1p, p1, p2 and en1 to en4 at mid-cycle | sequencer_bench, sequencer_reset | 42 s |
| seq_flow | command (flow/seq/run.sh): the kit's stock OpenROAD flow (sky130hd, 100 MHz, slow and fast corners, 5% derate) on seq, with phase_gen's input capacitance on trk and sel1 to sel4 measured from its transistors and set as output loads, then routing violations and worst slack at each corner | sequencer_route, sequencer_slack_slow, sequencer_slack_fast | 181 s |

The frame measurement (`samux4/frame.py`) reads the load 2 ns after each enable falls, and fails the run if overrun rises, if busy does not pulse once a frame, or if the load is not within 5 mV of the opposite full scale 1 ns before a judged slot opens. The over-range measurement (`samux4/overrange.py`) uses the same reads. Their tests are in `tests/`, together with tests that keep bench/sha_hold.inc equal to the netlisted sha and the slice bench's mux branch equal to outmux's.

## Faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each fails its row on the figure. All four are caught in the run above.

| fault | configuration | slip | caught by |
|---|---|---|---|
| mux_dummy_gate | samux4 | channel 1's NMOS dummy on outp gated by en1 instead of en1b | mux_charge, 5.9 to 11.3 mV over the three corners against 2 mV |
| bank_channel1_unit | samux4 | channel 1's mirror device in the bank left at one unit instead of k1 | model_settling, 455 to 481 mV predicted for channel 1 against 125 uV |
| seq_slot_short | samux4 | slot 2 of seq one cycle long | sequencer_bench, 4136 failures (4094 in Icarus, 42 in the co-simulation) |
| cs_top_plate_open | sha | the Cs top-plate loop stops one column short, leaving two units open | lvs, 8 MIM devices in the layout against 6 |

## Documents

`doc/datasheet.md` is generated by `make datasheet` (samux4/datasheet.py). `doc/design_review.rst` keeps the findings of the plan's reviews and what covers each. `doc/crossings.rst` has the crossing corners and the accuracy run. `doc/design_notes/` has a short note for each design failure met on the way, with its cause and fix.
