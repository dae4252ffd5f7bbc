# samux4

samux4 is a four-channel sampled analog multiplexer in SKY130. It sits in front of the shared 12-bit converter of an X-ray flat-panel readout ASIC. Four flip-around sample-and-hold amplifiers (SHAs) sample their differential inputs together on a convert pulse, and a transmission-gate mux then hands each held value to the converter's 1 pF-a-side sampling capacitors in its own 90 ns slot, one frame every microsecond. Each read must settle within 250 uV, about one LSB on a 1 V peak-to-peak differential full scale, down to a 1.62 V supply.

The SHAs are biased by tapering. Channel 1 has to flip around and drive the converter load within its first slot, while channels 2 to 4 have already flipped before their slots open and only restore their output after the load is connected. The bias bank therefore gives channel 1 a mirror ratio of k1 = 14 and channels 2 to 4 a ratio of k2 = 9 of the reference current iref. These are the smallest ratios that the error model allows at the slowest corner (ss, 85 C, 1.62 V, with iref 15% low), plus one unit of room for the bank's own mismatch. An added output capacitance Co on each SHA holds channels 2 to 4 near their value when the load connects, which is what makes the lower ratio enough. The macro also has a standby mode and reads any set of channels. The lowest enabled channel is read first and takes the boost (k1 in all), and the others keep k2. The idea follows the bias-tapered SHA bank of Grace, Walder and von der Lippe, "Multiplexed Oversampling Digitizer in 65 nm CMOS for Column-Parallel CCD Readout" (Lawrence Berkeley National Laboratory, 2011), Section III.

```
 in1p/n ─ pad ─┐                                     ┌──────── outp/outn ─> converter (1 pF a side)
 in2p/n ─ pad ─┤  sha x4 (Cs 3 pF a side, Co 2 pF,   │
 in3p/n ─ pad ─┤  folded-cascode OTA, SC CMFB) ──────┴─ outmux (4 transmission-gate pairs)
 in4p/n ─ pad ─┘        ▲ ibias1..4      ▲ p1p p1 p2                 ▲ en1..4
   iref ─> bias_bank (k2 groups, one boost)   phase_gen <── trk, sel1..4 ──┐
                 ▲ on1..4, first1..4 ──────────────────────────────────── seq <── clk, rst_n, convert,
                                                                           │      standby, channels
                                                                           └──> ready, busy, overrun
```

One SHA slice is drawn in Magic (layout/sha.tcl) and every channel simulates its flat extracted netlist. The other blocks are schematics. The generated datasheet, doc/datasheet.md, has the ports, the operating range and absolute maximum ratings, every result with its conditions, range over the corners and source, the timing of a frame, the model with its budget split, and the plots.

## Results

Every figure below comes from one whole sign-off: `signoff run --release` on both configurations at commit caa2372, which leaves the figures in build/signoff/samux4/spec/values.csv and build/signoff/sha/spec/values.csv. samux4 ended SIGNOFF OPEN, with pad_overrange the one row not met, listed in signoff/pending and marked out of reach with its three recorded attempts, and the release bars passed. sha ended SIGNOFF PASS. The source column says what was simulated. "extracted" means that the sha runs from its extracted layout in every channel while pad, bias_bank, outmux and phase_gen run from their schematics. The stability and noise benches break the loop in a bench copy of the SHA's hold network (bench/sha_hold.inc), which a test keeps equal to the netlisted sha, so their figures are on the schematic. "model" means the error model (samux4/model.py) fed by block runs at the same corner, with the slice's capacitances read from its extracted netlist, and its transistor runs (channel 1's and channel 4's slots) use the extracted slice.

Each corner carries its reference current, which every deck and command takes from the corner (the parameter iref), because an untrimmed reference built on a poly resistor follows the resistor corner.

| corner | process | supply | temperature | R and C | iref |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 10 uA |
| ss_cold | ss | 1.62 V | 0 C | high | 8.5 uA |
| ss_hot | ss | 1.62 V | 85 C | high | 8.5 uA |
| ff_hot | ff | 1.98 V | 85 C | low | 11.5 uA |

The noise estimate runs at 85 C and the pad leakage at 85 C and 1.98 V at every corner. Mismatch rows hold over 30 fixed-seed samples at ss_cold. An empty cell is a corner at which the row is not judged. The offsets' sigma rose from 1.52 and 1.89 mV to 2.28 and 2.43 mV when the bank gained its switches. The SHA is unchanged, but the bank's new devices move every later device's draw, so the 30 samples are a new set, and 2.1 mV is what the plan's estimate gives.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench | source |
|---|---|---|---|---|---|---|---|
| function_tt | at most 5 mV | 1.14 |  |  |  | frame | extracted |
| function | at most 5 mV | 1.14 | 0.886 | 0.937 | 1.07 | frame | extracted |
| settling_ch1 | at most 250 uV | 0.432 | 10.5 | 35 | 0.09 | frame | extracted |
| settling_ch2 | at most 250 uV | 0.913 | 13.9 | 46.2 | 0.121 | frame | extracted |
| settling_ch3 | at most 250 uV | 0.805 | 12.4 | 45.7 | 0.108 | frame | extracted |
| settling_ch4 | at most 250 uV | 0.558 | 12.2 | 45.7 | 0.0409 | frame | extracted |
| droop | at most 125 uV |  |  |  | 3e-05 | droop | extracted |
| noise | at most 150 uV rms | 127 | 121 | 121 | 132 | noise | schematic copy |
| mismatch_ch1 | at most 250 uV |  | 17.9 (worst of 30) |  |  | mismatch | extracted |
| mismatch_ch4 | at most 250 uV |  | 17.2 (worst of 30) |  |  | mismatch | extracted |
| offset_ch1 | at most 3 mV |  | 2.28 (sigma) |  |  | mismatch | extracted |
| offset_ch4 | at most 3 mV |  | 2.43 (sigma) |  |  | mismatch | extracted |
| pad_leakage | at most 2 nA | 0.0465 | 0.0465 | 0.0465 | 0.0465 | pad | schematic |
| power | at most 6 mW | 2.58 |  |  |  | frame | extracted |
| stability_dm | at least 60 deg | 77.8 | 79.9 | 79.5 | 74.4 | stability | schematic copy |
| stability_cm | at least 45 deg | 73.5 | 72.6 | 74 | 74.1 | stability | schematic copy |
| startup | at most 20 mV | 1.44 | 1.07 | 1.06 | 2.09 | startup | extracted |
| model_agreement | at most 50 uV | 15.7 | 4.97 | 14.3 | 20.1 | model | model, its transistor runs extracted |
| sequencer_bench | at most 0 | 0 |  |  |  | seq_tb | RTL, phase_gen schematic |
| sequencer_reset | at most 0 | 0 |  |  |  | seq_tb | RTL, phase_gen schematic |
| sequencer_route | at most 0 | 0 |  |  |  | seq_flow | RTL through the flow |
| sequencer_slack_slow | at least 0 ns | 0.253 |  |  |  | seq_flow | RTL through the flow |
| sequencer_slack_fast | at least 0 ns | 0.132 |  |  |  | seq_flow | RTL through the flow |
| taper_saving (stretch) | at most 85 % | 73.5 | 73.5 | 73.5 | 73.5 | taper | extracted |
| inl (stretch) | at most 0.5 LSB | 0.354 | 0.331 | 0.478 | 0.287 | model | model, its transistor runs extracted |

The project's own rows come from the same run. pad_overrange is the one row not met. It stands in signoff/pending and carries its three recorded attempts as out_of_reach (see below), which lets a release stand. model_agreement_ch1 holds the model against channel 1's flip on transistors, and ch1_history holds channel 1's read against the value that channel 4 left on the load in the frame before. The modes' rows (standby_power, power_1ch to power_3ch, and wake_settling_ch2, wake_settling_ch3 and wake_function at the slowest and the leakiest corner) are described below.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench | source |
|---|---|---|---|---|---|---|---|
| pad_overrange | at most 1950 mV | 2673.7 | 2536.9 | 2385.2 | 2746.6 | pad | schematic |
| bank_ratio | at most 1 % | 0.00631 | 0.0762 | 0.0235 | 0.0472 | bank | schematic |
| mux_charge | at most 2 mV | 1.22 | 0.732 | 0.87 | 1.61 | mux | extracted |
| ch1_history | at most 50 uV | 0.287 | 8.45 | 27.8 | 0.0514 | frame | extracted |
| overrange | at most 5 mV | 1.15 | 0.993 | 1.23 | 1.48 | overrange | extracted |
| phase_p1p_lead | at least 0.5 ns | 1.17 | 1.72 | 1.73 | 0.908 | phases | schematic |
| phase_enable_order | at least 0 ns | 0.301 | 0.43 | 0.432 | 0.241 | phases | schematic |
| phase_nonoverlap | at least 0.1 ns | 1 | 1.56 | 1.45 | 0.739 | phases | schematic |
| bank_mismatch_ch1 | at most 7 % |  | 3.03 (3 sigma) |  |  | mismatch | extracted |
| bank_mismatch_ch4 | at most 7 % |  | 3.16 (3 sigma) |  |  | mismatch | extracted |
| ota_gain | at least 60 dB | 67.6 | 65.5 | 61 | 66.2 | ota_op | schematic |
| ota_headroom | at least 50 mV | 74.5 | 66 | 75.8 | 70 | ota_op | schematic |
| standby_power | at most 50 uW | 27.5 | 21.1 | 21.7 | 42.8 | standby | extracted |
| power_1ch | at most 6 mW | 0.896 |  |  |  | channels | extracted |
| power_2ch | at most 6 mW | 1.45 |  |  |  | channels | extracted |
| power_3ch | at most 6 mW | 2.01 |  |  |  | channels | extracted |
| wake_settling_ch2 | at most 250 uV |  |  | 37.9 | 0.0167 | modes | extracted |
| wake_settling_ch3 | at most 250 uV |  |  | 46.3 | 0.0772 | modes | extracted |
| wake_function | at most 5 mV |  |  | 0.983 | 1.07 | modes | extracted |
| model_agreement_ch1 | at most 50 uV | 9.91 | 1.36 | 4.8 | 13.3 | model | model, its transistor runs extracted |
| model_settling | at most 125 uV | 0.94 | 15 | 56.9 | 0.16 | model | model, its transistor runs extracted |

The sha configuration judges the drawn slice alone. Its settling_slice row reads 0.4, 7.2, 25.9 and 0.1 uV at tt, ss_cold, ss_hot and ff_hot (extracted), with zero DRC errors in KLayout's and Magic's full rules and an LVS match (59 devices and 14 ports).

The corners were also crossed outside CI (`make crossings` at 60deaf7, before the input T-switch was drawn, doc/crossings.rst), with three new crossings: ff at 0 C and 1.98 V, and ss at 85 C at either supply. Every block's short bench passes there except two. The OTA misses ota_headroom and ota_gain at the hot, low-supply crossings, where the reference runs at 10 uA and channel 1's OTA carries 140 uA at 1.62 V (2.2 mV and 54.8 dB at fs_hot_low), and pad_overrange misses everywhere, as at the sign-off corners. The OTA misses are listed in signoff/pending. A frame at ss_cold with reltol = 1e-5 and a 0.2 ns largest step (`make accuracy` on the signed-off circuit at 3630a8f) moved every settling figure by 0.11 uV or less.

### Model

The error model (samux4/model.py) settles each slot from the OTA's measured transfer curve and fold pole, the feedback factor and capacitances of the extracted slice, and each side's mux resistance at its end of the swing, over a window taken from phase_gen's own edges. Channel 1 starts its flip with the charge that its bottom plate and Cs bring in when p2 closes. The model bench checks it against channel 4's slot and channel 1's flip on transistors at the design ratios and at two lower ones where the transistors read 25 to 250 uV. It agrees within 20.1 uV on channel 4 and 13.3 uV on channel 1 over the four corners (rows model_agreement and model_agreement_ch1), closest at the slow corners and about 20% pessimistic at tt and ff_hot. It splits each read into slewing, linear settling, kickback and droop against the settling budget, and its INL adds the mux charge at five levels to the OTA's gain error, up to 0.48 LSB at ss_hot (stretch row inl), most of it from the mux charge. The datasheet tables all of these for each channel and corner.

### Taper

The model gives, for each channel, the smallest mirror ratio that keeps its predicted settling within 125 uV. The bank was sized when the model gave 13 for channel 1 and 8 for channels 2 to 4 at ss_hot with 8.5 uA (`signoff sim signoff/samux4.toml model --corner ss_hot` at 9eb4eb1), plus one unit on each for the bank's 3-sigma ratio error of 2.8% on output 1 and 2.6% on output 4 (rows bank_mismatch_ch1 and bank_mismatch_ch4). The model now meets the transistors within a few microvolts at the slow corners, and at ss_hot it gives 13 and 9 (release run at f0edd72, and again in this run). We keep k1 = 14 and k2 = 9. Channels 2 to 4 keep their room for mismatch inside the model row's half of the limit: at k2 less its 3-sigma error the model reads about 70 uV against 125 uV, and the frame reads 46.2 uV against 250 uV (design note taper-model-smallest-ratio). A set of fewer channels reads its lowest channel first in slot 1 and the others in the following slots, so slot k's smallest ratio stands for the k-th read and no set needs more than the four-channel bank. The datasheet tables the units on and the smallest ratios for each set size.

| bank | reference | power at tt | tapered against untapered | settling worst, ss_cold | settling worst, ss_hot | mismatch worst sample | run |
|---|---|---|---|---|---|---|---|
| k1 = 10, k2 = 6 | 10 uA at every corner | 1.80 mW | 70.7 % | 79.8 uV | not run | 169.1 uV | `make signoff` at 2df9def |
| k1 = 14, k2 = 9 | from the corner | 2.61 mW | 73.7 % | 12.7 uV | 44.3 uV | 22.4 uV | release run at f0edd72 |
| k1 = 14, k2 = 9, switched groups and one boost | from the corner | 2.58 mW | 73.5 % | 13.9 uV | 46.2 uV | 17.9 uV | this run |

The higher ratios needed a wider NMOS cascode and sink in the OTA to keep 50 mV of headroom at ff_hot (row ota_headroom), and a bank with wider mirror units that stays saturated at the OTAs' own bias inputs (row bank_ratio). The design notes on the taper at the low reference, the OTA's headroom and the bank's cascode have the steps.

### Modes

In standby every switch of the bank is open, and the OTAs draw nothing. What is left is the reference branch and the two quarter-unit cascode-bias branches, about 1.5 iref, and the pads' and switches' leakage. On the way back the bank's gate line moves 69 to 96 mV, far more than the 15 to 20 mV the plan expected, because the cascode drains parked at 0 V are pulled up to the outputs. Every output is within 1% again 0.39 to 0.55 us after the switches close, inside ready's 1 us (bank bench, design note bank-switched-groups). The first frame after standby, with channels 2 and 3 written during standby and the convert at the first ready edge, settles as well as a normal frame.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| standby power, reference current counted | 27.5 uW | 21.1 uW | 21.7 uW | 42.8 uW | 50 uW (standby_power) |
| bank start from a 200 ns supply ramp | 1.14 us | 1.36 us | 1.38 us | 0.92 us | the 2.5 us power-up count |
| bank back within 1% after a four-channel wake-up | 0.41 us | 0.49 us | 0.55 us | 0.39 us | the 1 us wake-up count |
| first frame after standby, channel 2 read first | | | 37.9 uV | 0.017 uV | 250 uV (wake_settling_ch2) |
| first frame after standby, channel 3 read second | | | 46.3 uV | 0.077 uV | 250 uV (wake_settling_ch3) |
| worst static error of that frame | | | 0.98 mV | 1.07 mV | 5 mV (wake_function) |

With fewer channels on, power in track at tt is 0.90, 1.45 and 2.01 mW for one, two and three channels, against 2.57 mW with four in the same bench and 2.58 mW for a four-channel frame (rows power_1ch to power_3ch and power).

### Inputs beyond the rails

The clamps are judged with the pin driven 1 V beyond either rail through 500 Ohm, where they carry about half a milliamp. There the core of the pad goes 0.6 to 0.9 V beyond the rail, and the off input switch of the SHA sees the supply plus that excursion across its thin oxide, up to 2.75 V at ff_hot. The row pad_overrange holds this against 1.95 V, the top of the range in which the kit states its 1.8 V devices valid, and it is not met. No clamp can meet it, because the supply alone is 1.98 V at ff_hot. Our three attempts (a two-stage clamp with 10 kOhm, an input T-switch, and the clamp at its leakage limit) are in signoff/pending and in the design note on input switches beyond the rails. The other channels are protected all the same. Each SHA input switch is a T-switch, two transmission gates in series whose midpoint is shunted to vss in hold, so that an over-ranged input cannot reach the held charge. With channel 2's pins 1 V beyond the rails, the other channels' reads and channel 2's next frame stay within 1.48 mV of their inputs at every corner (row overrange).

| absolute maximum | value | basis |
|---|---|---|
| input pin, each | from vdd - 1.95 V to 1.95 V | keeps every input switch within 1.95 V, the top of the kit's stated range for its 1.8 V devices, which leaves 0.33 V beyond the rails at 1.62 V and none at 1.98 V |
| current into or out of an input pin | 1 mA | the clamps carried up to 0.71 mA with the pin 1 V beyond a rail through 500 Ohm (pad bench at ea75b00), and are sized for 50 mA of ESD current (design note on the pad clamp size) |
| supply | 1.98 V | the specification's range |

Beyond these ratings, with a pin 1 V past a rail through 500 Ohm, the clamps carry up to 0.71 mA and the other channels still read within 1.48 mV of their inputs (row overrange), but the input switches see more than the kit states for its 1.8 V devices.

## Running it

The project needs `signoff`, the project's sign-off command, together with ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics (the Makefile sets the kit name, PDK=sky130A, and fails a netlist in which xschem left a device out), draws and extracts the slice (Magic's output goes to logs under build/layout), builds the sequencer's co-simulation, and runs the frame bench at tt, printing its figures |
| `make check` | runs the Python tests, then both sign-offs whole (`signoff run signoff/samux4.toml` and `signoff run signoff/sha.toml`) |
| `make datasheet` | redraws the layout plot and writes doc/datasheet.md and its plots from the last whole sign-off under build/signoff (`RUNS=DIR` for another run folder) |
| `make layout` | draws the slice into build/layout/sha.gds |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI |
| `make accuracy` | the frame bench at ss_cold with tighter simulation accuracy, outside CI (recorded in doc/crossings.rst) |
| `make layout-png` | redraws doc/sha_layout.png from the GDS |
| `signoff sim signoff/samux4.toml BENCH --corner tt` | one bench at one corner, while designing |

Python 3 with numpy, scipy, matplotlib and pytest is needed (`requirements.txt`). CI runs `.ci/run`, which installs these and calls `make check`. `.ci/run` in a clean clone at commit 1c13ae0, at a path with capital letters, with an empty HOME and a read-only shared folder beside it, took 15.7 minutes on 8 cores. It passed all 236 tests, ended SIGNOFF OPEN for samux4 (pad_overrange, out of reach and listed in signoff/pending) and SIGNOFF PASS for sha, and caught every planted fault. samux4's spec check took 666 s and its fault run 202 s, and its run folders add up to 79.3 minutes of a core (mismatch 17.2, model 16.5, frame 10.6, seq_flow 5.9, mux 5.2, overrange 5.0, bank 4.6, modes 3.5, the rest 10.8). The sum moves with the machine's load. Two earlier clean-clone runs during this work read 92.4 core-minutes in 26.3 minutes at 583ff69 and 112.8 core-minutes in 21.2 minutes at 7c89974, before the model's OTA deck and the phases bench lost most of their time, and the release run at caa2372 read 96.1. Each run draws and extracts the slice afresh. `signoff run --release` at caa2372, which differs from 1c13ae0 only in the datasheet and the documents, passed its release bars on both configurations, with samux4 OPEN on the out-of-reach row alone.

## Blocks

| block | file | contents |
|---|---|---|
| pad | xschem/pad.sch | 1 kOhm res_high_po series resistor, ESD-model clamps diode_pd2nw_05v5 and diode_pw2nd_05v5 of 5 um by 10 um each on the pin side, sized for 50 mA |
| ota | xschem/ota.sch | fully differential folded cascode, LVT input pair, PMOS cascodes of 120/1.5 um for gain hot at the low supply, NMOS cascodes of 40/0.5 um and sinks of 20/2 um for headroom at channel 1's current, sinks at low gm/Id for noise, local bias from its ibias current |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB, sense caps precharged to the nominal sink bias in track |
| sha | xschem/sha.sch | flip-around SHA with bottom-plate sampling, Cs of four 0.75 pF units a side, Co of two 0.98 pF halves with swapped plates, LVT switches, each input switch a T (two transmission gates in series, the midpoint shunted to vss in hold) |
| bias_bank | xschem/bias_bank.sch | wide-swing cascoded NMOS mirror of 24/2 um units with 24/0.5 um cascodes, a group of k2 = 9 units for each output behind an NMOS switch (on k) at its cascode drain, and one shared boost group of k1 - k2 = 5 units that reaches the first channel read through two switches in series (on k and first k), so k1 = 14 for that channel (spice/bank_ratios.inc, which the top and the benches include). The gate line is never switched, and the cascode-bias branches are a quarter unit, so standby draws about 1.5 iref |
| outmux | xschem/outmux.sch | four LVT transmission-gate pairs with load-side dummies (NMOS half size, PMOS 0.46 of the main device) |
| phase_gen | xschem/phase_gen.sch | non-overlapping p1p, p1, p2 and the slot enables `sel_k AND p2` |
| samux4 | spice/samux4.spice | the top, with estimated wire loads on the long nets |
| seq | rtl/seq.sv | slot sequencer with standby and the channel set (SystemVerilog), co-simulated in the whole-circuit benches through d_cosim and Icarus, and taken through the stock OpenROAD flow (flow/seq) |
| model | samux4/model.py | error and noise model: each slot's settling from the OTA's measured transfer curve, fold pole and the extracted slice, split into slewing, linear settling, kickback and droop, with static errors, INL and noise |

| samux4 port | direction | meaning |
|---|---|---|
| in1p, in1n ... in4p, in4n | analog in | channel inputs, 0.55 to 1.05 V a side |
| outp, outn | analog out | to the converter's sampling capacitors |
| vcm | analog in | 0.80 V common-mode reference |
| iref | analog in | bias reference current into the pin, 10 uA nominal, 8.5 to 11.5 uA over the corners |
| trk | digital in | high in track, low in hold |
| sel1 ... sel4 | digital in | mux slot enables, at most one high |
| on1 ... on4 | digital in | bias of channel k on, its k2 units of the bank |
| first1 ... first4 | digital in | with on k, channel k also takes the bank's boost group |
| vdd, vss | supply | 1.62 to 1.98 V |

| seq port | direction | meaning |
|---|---|---|
| clk, rst_n | in | 100 MHz clock, reset asserted asynchronously and released synchronously |
| convert | in | a rising edge starts a hold |
| standby, channels[3:0] | in | taken at every idle edge, when not busy and no convert is accepted there (channels = 0000 counts as standby) |
| trk, sel[3:0], on[3:0], first[3:0] | out | to samux4 |
| ready | out | low for 250 cycles after reset, in standby, and for 100 cycles after on or first changes |
| busy | out | high from the convert edge to the end of the last slot |
| overrun | out | sticky, set by a convert while busy, while ready is low, or less than 100 cycles after the last accepted one |

The sequencer counts 100 MHz clock cycles from the edge that samples a convert. With all four channels on, trk falls at cycle 0 and rises at cycle 40, and sel k+1 is high from cycle 10k to cycle 10k + 9, so each slot ends at its read instant, 90 + 100k ns after hold. With N channels on, the enabled channels take the first N slots in ascending order and trk rises at cycle 10 N. A convert accepted at an edge wins over standby and a new set at the same edge, so a frame runs with the set that was in force. first is the lowest channel on. When it moves, the old bit falls a cycle before the new one rises, so the boost group never joins two outputs. The power-up count of 250 cycles covers the bank's start from a supply ramp at the slowest corner (1.37 us at ss_hot in the bank bench), and the wake-up count of 100 cycles covers the bank and the OTAs after a switch moves.

## Layout

The SHA slice is drawn by a short Magic Tcl script, layout/sha.tcl, which places the kit's own device generators at fixed coordinates and draws every wire. It sources layout/ota.tcl, which draws the OTA as its own cell. `make layout` writes build/layout/sha.gds, which is never committed. The slice is 62,834 um2.

| part | placement |
|---|---|
| Cs | a 6 by 4 array of 19.2 um MIM units, `P N N P` over `N P P N` in a ring of 16 shorted dummies, top plates on metal5 in the row gaps |
| Co | two 22 um halves side by side with their plates swapped |
| OTA | input pair ABBA with end dummies, fold sources interdigitated with their reference, sinks ABBAABBA, cascodes and outputs mirrored |
| switches and CMFB | one row under the array, each input T-switch as five devices side by side with its midpoint on a short metal2 bus, gates down to six phase lines on metal3 along the bottom edge, the sum buses furthest from them between vss lines |

Both configurations simulate the slice from our own extraction. layout/extract.tcl flattens the slice and extracts it with Magic, fingers kept apart, and samux4/merge_fingers.py merges parallel fingers into one device with mult and m, each carrying the mean of its fingers' own junction areas, because ngspice multiplies them by m. tests/test_extraction.py compares this netlist net by net with `signoff extract`'s flat netlist (junction area times m and capacitance to ground within 2% on every net above 1 fF). Without merging, the frame bench at tt did not finish within its 15 minutes on one thread.

![slice layout](doc/sha_layout.png)

## Benches

Each bench is a plain ngspice deck in `bench/`, except the three commands at the end of the table. The table gives the time of one run at tt on one thread, with the slice extracted where the bench instances it, and names the run at which it was taken. Times from a release run are the wall time of the run folder, with every other bench running beside it on 8 cores, and the older ones are the user time of `signoff sim -j 1`.

| bench | what it does | rows | CPU at tt |
|---|---|---|---|
| frame | the whole circuit with the sequencer in d_cosim from a supply ramp, converting from the first edge with ready high: a frame of distinct inputs, two alternating full-scale frames (the second judged), then one reference frame with every slot extended by 400 ns by stopping the bench clock | function_tt, function, settling_ch1..4, power, ch1_history | 169 s (release run at caa2372) |
| slice | the slice in channel 1's slot through a mux branch onto the load that a second slice left at the opposite full scale, against the slot extended by 400 ns (sha configuration) | settling_slice | 14 s (b4329ae) |
| overrange | the whole circuit, channel 2's pins 1 V beyond the rails through 500 Ohm across the first hold after ready, then back in range | overrange | 106 s (release run at caa2372) |
| droop | one SHA held for 400 ns after settling, mux closed onto the load | droop | 14 s (b4329ae) |
| noise | .noise of one SHA in hold with mux and load at channel 1's and channel 4's bias, plus 2kT/Cs | noise | 4 s (b4329ae) |
| mismatch | channel 1 and channel 4 slices with their bank outputs, mux branches and load, from the operating point in track, and the bank's ratio error | mismatch_ch1, mismatch_ch4, offset_ch1, offset_ch4, bank_mismatch_ch1, bank_mismatch_ch4 | 38 s a sample at ss_cold (release run at caa2372) |
| pad | DC sweep of one pad from 0 V to the supply, pin capacitance, and the pin driven 1 V beyond either rail slowly and fast into a copy of the SHA's input switches | pad_leakage, pad_overrange | 3 s (b4329ae) |
| stability | loop gain of the differential and common-mode loops in hold, with and without the load | stability_dm, stability_cm | 4 s (b4329ae) |
| startup | the whole circuit with the sequencer from a 1 us supply ramp with every node at 0 V, common mode where channel 1's slot ends in the first hold after ready rises | startup | 54 s (release run at caa2372) |
| standby | the whole circuit held in standby from power-up (every on and first low, trk high), supply power with the reference current over 1.0 to 1.5 us | standby_power | 22 s (release run at caa2372) |
| channels | the whole circuit in track at tt with one to four channels switched on a microsecond apart after the power-up, supply power of each count | power_1ch, power_2ch, power_3ch | 69 s (release run at caa2372) |
| modes | the whole circuit with the sequencer: a four-channel frame, 1 us of standby with channels = 0110 written during it, the first frame after the wake-up at the first ready edge, and a reference frame with both slots extended, at ss_hot and ff_hot | wake_settling_ch2, wake_settling_ch3, wake_function | 138 s at ss_hot (release run at caa2372) |
| taper | bank and four SHAs, tapered and with every ratio at k1, currents taken once the bank's gate line has settled | taper_saving | 36 s (release run at caa2372) |
| mux | on-resistance, and the load's step at the read behind an SHA in hold at full and half scale of both signs, then at both ends of the swing with en1 falling 100 ps before, with and 100 ps after en1b | mux_charge | 119 s (release run at caa2372) |
| phases | the sequencer in d_cosim driving phase_gen's transistors, first hold after ready | phase_p1p_lead, phase_enable_order, phase_nonoverlap | 32 s (release run at caa2372) |
| ota_op | OTA operating point with the outputs at either end of the swing, biased from the bank at channel 1's and channel 2's ratios | ota_gain, ota_headroom | 2 s (b4329ae) |
| bank | each output's ratio error and saturation margin with an OTA in hold on every output, with output 1 and then output 3 boosted, the switches' drop, compliance, the start from a 200 ns ramp, the gate line's move at a four-channel wake-up and the standby current | bank_ratio | 97 s (release run at caa2372) |
| model | command (samux4/model_bench.py): the slice's capacitances from its extracted netlist with each MIM size and switch measured at the corner, the OTA's transfer curve, pin capacitances, fold pole (fitted over an AC sweep) and input against output swing from the bank's own outputs, the mux's resistance at both ends of the swing and its capacitance, the mux charge at five levels behind an SHA in hold, .noise in hold at 85 C, channel 4's slot and channel 1's flip on transistors at their design ratios and two lower ones, each window from phase_gen's edges | model_agreement, model_agreement_ch1, model_settling, inl | 279 s (release run at caa2372) |
| seq_tb | command (bench/seq_tb.sh): seq in Icarus against a cycle reference written from its specification (directed cases for the frame, the power-up, standby, the channel set and the boost's move, every non-empty set once, then seeded random converts, resets, standby and sets, X and Z outputs counted from the first reset), then seq in d_cosim driving phase_gen's transistors while the same reference checks p1p, p1, p2 and en1 to en4 at mid-cycle, ending with a frame of channels 2 and 3, with a time limit on the co-simulation | sequencer_bench, sequencer_reset | 91 s (release run at caa2372) |
| seq_flow | command (flow/seq/run.sh): the kit's stock OpenROAD flow (sky130hd, 100 MHz, slow and fast corners, 5% derate) on seq, with phase_gen's input capacitance on trk and sel1 to sel4 and the bank's switch gates on on1 to on4 and first1 to first4 measured from their transistors and set as output loads, then routing violations and worst slack at each corner | sequencer_route, sequencer_slack_slow, sequencer_slack_fast | 446 s (release run at caa2372) |

The frame measurement (`samux4/frame.py`) reads the load 2 ns after each enable falls, and fails the run if overrun rises, if busy does not pulse once a frame, if a frame starts with ready low, if a reference slot did not last 400 ns longer than its judged slot, or if the load is not within 5 mV of the opposite full scale 1 ns before a judged slot opens. The modes measurement (`samux4/modes.py`) adds checks that standby lasted at least 900 ns, that the judged and reference frames ran channels 2 and 3 alone with on = 0110 and first = 0010, and that the judged frame started within 25 ns of ready rising. The over-range measurement (`samux4/overrange.py`) uses the same reads. Their tests are in `tests/`, together with tests that keep bench/sha_hold.inc equal to the netlisted sha and the slice bench's mux branch equal to outmux's.

## Faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each fails its row on the figure. All five are caught in the release runs above, where samux4's fault phase took 248 s.

| fault | configuration | slip | caught by |
|---|---|---|---|
| mux_dummy_gate | samux4 | channel 1's NMOS dummy on outp gated by en1 instead of en1b | mux_charge, 6.23 to 12.41 mV over the four corners against 2 mV |
| bank_channel1_unit | samux4 | channel 1's own group in the bank left at one unit instead of k2, so channel 1 gets one unit and the boost | bank_ratio, 88.7 % at every corner against 1% |
| seq_slot_short | samux4 | slot 2 of seq one cycle long | sequencer_bench, 3019 failures |
| seq_boost_highest | samux4 | seq gives first to the highest enabled channel instead of the lowest, so the boost reaches the channel read last | sequencer_bench, 187,812 failures |
| cs_top_plate_open | sha | the Cs top-plate loop stops one column short, leaving two units open | lvs (8 MIM devices in the layout against 6) |

## Documents

`doc/datasheet.md` is generated by `make datasheet` (samux4/datasheet.py). `doc/design_review.rst` keeps the findings of the plan's reviews and what covers each. `doc/crossings.rst` has the crossing corners and the accuracy run. `doc/design_notes/` has a short note for each design failure met on the way, with its cause and fix.
