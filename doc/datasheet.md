# samux4 datasheet

samux4 is a four-channel sampled analog multiplexer in SKY130 for a shared 12-bit converter. Four flip-around SHAs sample their differential inputs together on a convert, and a transmission-gate mux then hands each held value to the converter's 1 pF a side in its own 90 ns slot, one frame every microsecond. A tapered bias bank gives channel 1 a mirror ratio of k1 = 14 and channels 2 to 4 a ratio of k2 = 9 of the reference current iref, because channel 1 must flip around and drive the load within its slot while the others have flipped already.

Unless a table names another run, every figure here comes from the whole sign-off of both configurations at commit caa2372 and from the model bench of that run. The file is written by `make datasheet` (samux4/datasheet.py), so the generator is edited rather than this file.

## Ports

| port | direction | meaning |
|---|---|---|
| in1p, in1n ... in4p, in4n | analog in | channel inputs, 0.55 to 1.05 V a side |
| outp, outn | analog out | to the converter's 1 pF a side sampling capacitors |
| vcm | analog in | 0.80 V common-mode reference |
| iref | analog in | bias reference current into the pin |
| trk | digital in | high in track, low in hold |
| sel1 ... sel4 | digital in | mux slot enables, at most one high |
| on1 ... on4 | digital in | bias of channel k on, k2 units of the bank |
| first1 ... first4 | digital in | with on k, channel k also takes the bank's boost group (k1 in all) |
| vdd, vss | supply | 1.62 to 1.98 V |

The slot sequencer seq (SystemVerilog) drives trk and sel1 to sel4 from a 100 MHz clock.

| seq port | direction | meaning |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | asynchronous assert, synchronous release |
| convert | in | synchronous to clk, a rising edge starts a hold |
| standby | in | synchronous, taken at every idle edge (not busy and no convert accepted there) |
| channels[3:0] | in | the channels to read, taken like standby (0000 counts as standby) |
| trk, sel[3:0] | out | to samux4 |
| on[3:0], first[3:0] | out | to samux4's on1 to on4 and first1 to first4, first marking the lowest channel on |
| ready | out | low for 250 cycles after reset, in standby, and for 100 cycles after on or first changes |
| busy | out | high from the convert edge to the end of the last slot |
| overrun | out | sticky until reset, set by a convert edge that comes while busy, while ready is low or less than 100 cycles after the last accepted one |

samux4's on and first inputs come from seq's outputs of the same names. In standby every on and first is low, which opens every switch of the bias bank and leaves the OTAs without bias.

## Operating range

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| input, each side | 0.55 to 1.05 V, 1 V peak-to-peak differential full scale |
| vcm | 0.80 V |
| iref | 8.5 to 11.5 uA (10 uA nominal), as the sign-off corners set it |
| converter load | 1 pF a side |
| frame | 1 us or longer (100 cycles of the 100 MHz clock), four 90 ns slots |

## Absolute maximum ratings

| quantity | rating | basis |
|---|---|---|
| input pin, each | from vdd - 1.95 V to 1.95 V | keeps every input switch within 1.95 V, the top of the kit's stated range for its 1.8 V devices, which leaves 0.33 V beyond the rails at 1.62 V and none at 1.98 V |
| current into or out of an input pin | 1 mA | the clamps carried up to 0.71 mA with the pin 1 V beyond a rail through 500 Ohm (pad bench at ea75b00), and are sized for 50 mA of ESD current (design note on the pad clamp size) |
| supply | 1.98 V | the specification's range |

Beyond these ratings, with a pin 1 V past a rail through 500 Ohm, the other channels still read within 5 mV of their inputs (row overrange), but the input switches see more than the kit states for its 1.8 V devices (row pad_overrange).

## Timing

seq counts clock cycles from the edge that samples a convert. With all four channels on, trk falls at cycle 0 and rises at cycle 40, and sel k+1 is high from cycle 10k to cycle 10k + 9. phase_gen turns trk into the switch phases p1p, p1 and p2 without overlap, and each slot enable en k is sel k and p2, so that a slot closes at its read instant, 90 + 100k ns after hold starts. The diagram and the table below come from the seq_tb bench at tt, in which seq runs in Icarus and drives phase_gen's transistors (schematic) through d_cosim. The bench gives a second convert 60 cycles into the frame, which comes while busy and is refused (it sets overrun), and the next accepted convert starts the next frame 100 cycles after the first.

![timing of one frame](timing.png)

Edges of the first frame, in ns from the clock edge that samples convert, taken at half the supply (seq_tb at caa2372):

| signal | rises (ns) | falls (ns) |
|---|---|---|
| convert | -9.63, 590.37 | 10.37, 610.37 |
| busy | 0.40 | 390.37 |
| trk | 400.37 | 0.40 |
| sel1 | 0.40 | 90.40 |
| sel2 | 100.37 | 190.37 |
| sel3 | 200.37 | 290.37 |
| sel4 | 300.37 | 390.37 |
| p1p | 401.72 | 0.85 |
| p1 | 403.10 | 2.02 |
| p2 | 3.02 | 401.25 |
| en1 | 3.36 | 90.81 |
| en2 | 100.73 | 190.78 |
| en3 | 200.73 | 290.78 |
| en4 | 300.73 | 390.78 |

With fewer channels on, the enabled channels take the slots in ascending order and trk rises after the last one, at cycle 10 N for N channels. The seq_tb bench ends with a frame of channels 2 and 3:

| signal | rises (ns) | falls (ns) |
|---|---|---|
| convert | -9.63 | 10.37 |
| busy | 0.37 | 190.37 |
| trk | 200.37 | 0.37 |
| sel1 | stays | stays |
| sel2 | 0.37 | 90.37 |
| sel3 | 100.37 | 190.37 |
| sel4 | stays | stays |
| p1p | 201.72 | 0.82 |
| p1 | 203.10 | 1.99 |
| p2 | 2.99 | 201.25 |
| en1 | stays | stays |
| en2 | 3.33 | 90.78 |
| en3 | 100.73 | 190.78 |
| en4 | stays | stays |

The converter should sample each read after its enable has fallen. The frame bench reads the load 2 ns after the fall. The load voltage of the judged frame at the slowest corner shows each slot replacing the opposite full scale that the previous slot left.

![load through the judged frame at ss_hot](frame_load.png)

## Results

The corners carry their reference current, because an untrimmed reference built on a poly resistor follows the resistor corner. Every deck and command takes iref from the corner.

| corner | process | supply | temperature | R and C | iref |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 10 uA |
| ss_cold | ss | 1.62 V | 0 C | high | 8.5 uA |
| ss_hot | ss | 1.62 V | 85 C | high | 8.5 uA |
| ff_hot | ff | 1.98 V | 85 C | low | 11.5 uA |

Each row gives its least figure, its figure at tt and its greatest figure over the corners where it is judged, in the row's unit, all from the run at caa2372. Mismatch rows give the statistic that they judge, or their best and worst of the fixed-seed samples. The source column says what was simulated. Extracted means that the SHA runs from its extracted layout in every channel while pad, bias_bank, outmux and phase_gen run from their schematics. Schematic copy means the bench copy of the SHA's hold network (stability and noise break the loop there). Model means the error model fed by block runs at the same corner, and its transistor runs (channel 1's slot from p2 closing and channel 4's slot, at the design ratio and two lower ones) use the extracted slice. The noise row is an estimate from .noise plus 2kT/Cs, because ngspice has no periodic noise analysis.

| row | conditions | judged at | min | typ (tt) | max | limit | unit | source | run | status |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | worst \|read - input\| over the four channels, distinct inputs, read on the load after the mux opens, whole circuit on transistors | tt | 1.14 | 1.14 | 1.14 | at most 5 | mV | extracted | frame at caa2372 | met |
| function | worst \|read - input\| over the four channels, distinct inputs, read on the load after the mux opens, whole circuit on transistors | every corner | 0.886 | 1.14 | 1.14 | at most 5 | mV | extracted | frame at caa2372 | met |
| settling_ch1 | channel 1 read through the mux, alternating full-scale inputs, against its slot extended by 400 ns | every corner | 0.09 | 0.432 | 35 | at most 250 | uV | extracted | frame at caa2372 | met |
| settling_ch2 | channel 2 read through the mux, alternating full-scale inputs, against its slot extended by 400 ns | every corner | 0.121 | 0.913 | 46.2 | at most 250 | uV | extracted | frame at caa2372 | met |
| settling_ch3 | channel 3 read through the mux, alternating full-scale inputs, against its slot extended by 400 ns | every corner | 0.108 | 0.805 | 45.7 | at most 250 | uV | extracted | frame at caa2372 | met |
| settling_ch4 | channel 4 read through the mux, alternating full-scale inputs, against its slot extended by 400 ns | every corner | 0.0409 | 0.558 | 45.7 | at most 250 | uV | extracted | frame at caa2372 | met |
| droop | held output movement over 400 ns | ff_hot | 3e-05 | not judged at tt | 3e-05 | at most 125 | uV | extracted | droop at caa2372 | met |
| noise | estimate: .noise of the hold configuration with its load plus sampled kT/C, input-referred, worst channel (at 85 C at every corner) | every corner | 120.9 | 126.6 | 132.5 | at most 150 | uV rms | schematic copy | noise at caa2372 | met |
| mismatch_ch1 | channel 1 with its load, settling error in every one of 30 fixed-seed runs | ss_cold, 30 samples | 2.6 (best of 30) | not judged at tt | 17.9 (worst of 30) | at most 250 | uV | extracted | mismatch at caa2372 | met |
| mismatch_ch4 | channel 4 with its load, settling error in every one of 30 fixed-seed runs | ss_cold, 30 samples | 4.8 (best of 30) | not judged at tt | 17.2 (worst of 30) | at most 250 | uV | extracted | mismatch at caa2372 | met |
| offset_ch1 | output offset sigma of channel 1 before dark-frame correction | ss_cold, 30 samples | 2.28 (sigma) | not judged at tt | 2.28 (sigma) | at most 3 | mV | extracted | mismatch at caa2372 | met |
| offset_ch4 | output offset sigma of channel 4 before dark-frame correction | ss_cold, 30 samples | 2.43 (sigma) | not judged at tt | 2.43 (sigma) | at most 3 | mV | extracted | mismatch at caa2372 | met |
| pad_leakage | largest input current of one pad cell, without the SHA's input switch behind it, over inputs from 0 V to the supply, schematic (at 85 C and 1.98 V at every corner) | every corner | 0.0465 | 0.0465 | 0.0465 | at most 2 | nA | schematic | pad at caa2372 | met |
| power | total supply power averaged over one 1 us conversion frame | tt | 2.58 | 2.58 | 2.58 | at most 6 | mW | extracted | frame at caa2372 | met |
| stability_dm | phase margin of the SHA's differential loop in hold, with and without the converter load | every corner | 74.4 | 77.8 | 79.9 | at least 60 | deg | schematic copy | stability at caa2372 | met |
| stability_cm | phase margin of the common-mode feedback loop in hold | every corner | 72.6 | 73.5 | 74.1 | at least 45 | deg | schematic copy | stability at caa2372 | met |
| startup | output common mode against vcm at channel 1's read instant in the first hold after a supply ramp from 0 V | every corner | 1.06 | 1.44 | 2.09 | at most 20 | mV | extracted | startup at caa2372 | met |
| model_agreement | \|model - transistors\| on channel 4's settling error | every corner | 4.97 | 15.7 | 20.1 | at most 50 | uV | model, its transistor runs extracted | model at caa2372 | met |
| sequencer_bench | self-checking bench of the slot sequencer around its model | tt | 0 | 0 | 0 | at most 0 | count | RTL, phase_gen schematic | seq_tb at caa2372 | met |
| sequencer_reset | outputs still unknown after reset, in Icarus | tt | 0 | 0 | 0 | at most 0 | count | RTL, phase_gen schematic | seq_tb at caa2372 | met |
| sequencer_route | routing violations after the stock flow | tt | 0 | 0 | 0 | at most 0 | count | RTL through the flow | seq_flow at caa2372 | met |
| sequencer_slack_slow | worst setup or hold slack at the slow corner with a 5% derate | tt | 0.253 | 0.253 | 0.253 | at least 0 | ns | RTL through the flow | seq_flow at caa2372 | met |
| sequencer_slack_fast | worst setup or hold slack at the fast corner with a 5% derate | tt | 0.132 | 0.132 | 0.132 | at least 0 | ns | RTL through the flow | seq_flow at caa2372 | met |
| taper_saving (stretch) | supply current of the tapered bank and its OTAs against every channel at channel 1's ratio | every corner | 73.5 | 73.5 | 73.5 | at most 85 | % | extracted | taper at caa2372 | met |
| inl (stretch) | worst channel INL at 12 bits, from the OTA's measured gain against output swing | every corner | 0.287 | 0.354 | 0.478 | at most 0.5 | LSB | model, its transistor runs extracted | model at caa2372 | met |
| pad_overrange | largest voltage across any terminal pair or well junction of the SHA's input switches (LVT, thin oxide), core of one pad driven by its pin 1 V past either rail through 500 Ohm, in track and in hold, 2 us ramps and 1 ns edges; 1.95 V is the top of the kit's stated operating range for its 1.8 V NMOS and PMOS (SKY130 PDK documentation, Device Details, 1.8V low-VT NMOS FET and 1.8V low-VT PMOS FET, Operating Voltages where SPICE models are valid) | every corner | 2385.2 | 2673.7 | 2746.6 | at most 1950 | mV | schematic | pad at caa2372 | not met, pending, out of reach after 3 attempts |
| bank_ratio | largest error of a bank output current against its ratio times iref, every output loaded by an OTA's bias input in hold (outputs 1 to 4, k1 and k2 from the bank's ratios) | every corner | 0.00631 | 0.00631 | 0.0762 | at most 1 | % | schematic | bank at caa2372 | met |
| mux_charge | load step from 1 ns before an enable falls to the read 2 ns after, behind an SHA in hold, full and half scale of both signs, worst over en falling with phase_gen's own skew and 100 ps before, with and 100 ps after enb rises | every corner | 0.732 | 1.22 | 1.61 | at most 2 | mV | extracted | mux at caa2372 | met |
| ch1_history | channel 1's read in the frame after distinct inputs against its read in the judged frame, the same full-scale input on channel 1 while the load starts from channel 4's value at the same sign and at the opposite sign | every corner | 0.0514 | 0.287 | 27.8 | at most 50 | uV | extracted | frame at caa2372 | met |
| overrange | worst \|read - input\| of channels 1, 3 and 4 in a frame whose hold has channel 2's sources 1 V beyond the rails through 500 Ohm (inp above vdd, inn below ground, clamps conducting), and of channel 2 in the next frame, whole circuit on transistors | every corner | 0.993 | 1.15 | 1.48 | at most 5 | mV | extracted | overrange at caa2372 | met |
| phase_p1p_lead | p1p opens at least 0.5 ns before p1, so its charge is signal independent | every corner | 0.908 | 1.17 | 1.73 | at least 0.5 | ns | schematic | phases at caa2372 | met |
| phase_enable_order | channel 1's mux branch closes only after p2 has closed, so it never meets an SHA in track | every corner | 0.241 | 0.301 | 0.432 | at least 0 | ns | schematic | phases at caa2372 | met |
| phase_nonoverlap | p1 and p2 never overlap, at hold start and at track start | every corner | 0.739 | 1 | 1.56 | at least 0.1 | ns | schematic | phases at caa2372 | met |
| bank_mismatch_ch1 | 3-sigma ratio error of the bank's output 1 against the current at the iref pin, 30 fixed-seed samples, with the OTAs as its load | ss_cold, 30 samples | -3.03 (mean - 3 sigma) | not judged at tt | 2.68 (mean + 3 sigma) | at most 7 | % | extracted | mismatch at caa2372 | met |
| bank_mismatch_ch4 | 3-sigma ratio error of the bank's output 4 against the current at the iref pin, 30 fixed-seed samples, with the OTAs as its load | ss_cold, 30 samples | -3.16 (mean - 3 sigma) | not judged at tt | 2.91 (mean + 3 sigma) | at most 7 | % | extracted | mismatch at caa2372 | met |
| ota_gain | OTA differential DC gain with the outputs at either end of the swing (1.05 V and 0.55 V), biased from the bank at channel 1's ratio and at channel 2's | every corner | 61 | 67.6 | 67.6 | at least 60 | dB | schematic | ota_op at caa2372 | met |
| ota_headroom | least Vds - Vdsat of the OTA's signal devices with the outputs at the ends of the swing (1.05 V and 0.55 V), biased from the bank at channel 1's ratio and at channel 2's | every corner | 66 | 74.5 | 75.8 | at least 50 | mV | schematic | ota_op at caa2372 | met |
| standby_power | supply power of the whole circuit in standby (every on and first low, trk high), the reference current counted, averaged over 1.0 to 1.5 us of a transient from a supply ramp | every corner | 21.1 | 27.5 | 42.8 | at most 50 | uW | schematic | standby at caa2372 | met |
| power_1ch | supply power in track with channel 1 on and boosted, channels 2 to 4 off, averaged over 400 ns after its wake-up | tt | 0.896 | 0.896 | 0.896 | at most 6 | mW | schematic | channels at caa2372 | met |
| power_2ch | supply power in track with channels 1 and 2 on, averaged over 400 ns after the wake-up | tt | 1.45 | 1.45 | 1.45 | at most 6 | mW | schematic | channels at caa2372 | met |
| power_3ch | supply power in track with channels 1 to 3 on, averaged over 400 ns after the wake-up | tt | 2.01 | 2.01 | 2.01 | at most 6 | mW | schematic | channels at caa2372 | met |
| wake_settling_ch2 | channel 2's read in the first frame after 1 us of standby, read first with the boost, against the same slot extended by 400 ns; channels = 0110 written during standby after a four-channel frame, the convert at the first ready edge, whole circuit on transistors | ss_hot, ff_hot | 0.0167 | not judged at tt | 37.9 | at most 250 | uV | schematic | modes at caa2372 | met |
| wake_settling_ch3 | channel 3's read in the same frame, second and without the boost, against its slot extended by 400 ns | ss_hot, ff_hot | 0.0772 | not judged at tt | 46.3 | at most 250 | uV | schematic | modes at caa2372 | met |
| wake_function | worst \|read - input\| of channels 2 and 3 in the first frame after standby | ss_hot, ff_hot | 0.983 | not judged at tt | 1.07 | at most 5 | mV | schematic | modes at caa2372 | met |
| model_agreement_ch1 | \|model - transistors\| on channel 1's settling error, its flip from track at k1 and at two lower ratios where the transistors read 25 to 250 uV, each window from phase_gen's edges | every corner | 1.36 | 9.91 | 13.3 | at most 50 | uV | model, its transistor runs extracted | model at caa2372 | met |
| model_settling | worst channel's settling error at its read predicted by the model from block runs, slice extracted | every corner | 0.16 | 0.94 | 56.9 | at most 125 | uV | model, its transistor runs extracted | model at caa2372 | met |

Not met, and listed in signoff/pending with the attempts made: pad_overrange.

The row pad_overrange is out of reach. The attempts recorded with it are:

- pad_overrange, attempt 1: a two-stage clamp (doc/design_notes/pad-overrange-attempt-1.md)
- pad_overrange, attempt 2: a T-switch at each SHA input (doc/design_notes/pad-overrange-attempt-2.md)
- pad_overrange, attempt 3: the clamp at its leakage limit (doc/design_notes/pad-overrange-attempt-3.md)

The drawn slice has its own configuration (sha), which judges the slice alone on its extracted layout.

| row | conditions | judged at | min | typ (tt) | max | limit | unit | source | run | status |
|---|---|---|---|---|---|---|---|---|---|---|
| settling_slice | the extracted SHA slice in channel 1's slot: read through its mux branch onto the 1 pF-a-side load left at the opposite full scale, against the same slot extended by 400 ns | every corner | 0.1 | 0.4 | 25.9 | at most 250 | uV | extracted | slice at caa2372 | met |

## Electrical characteristics

Input pins, from the pad bench (schematic) at caa2372. The pin capacitance is taken at 1 MHz. The leakage columns are the pad cell alone, as the largest input current over inputs from 0 V to the supply. The SHA's input switch behind each pad adds its own leakage, so a pin draws more than its pad cell. With the pin near either rail, outside the input range, a pin can draw more than 2 nA.

| corner | pin capacitance | pad cell leakage at the corner | pad cell leakage at 85 C and 1.98 V |
|---|---|---|---|
| tt | 145 fF | 0.00201 nA | 0.0465 nA |
| ss_cold | 164 fF | 0.00163 nA | 0.0465 nA |
| ss_hot | 170 fF | 0.0461 nA | 0.0465 nA |
| ff_hot | 125 fF | 0.0465 nA | 0.0465 nA |

Mux on-resistance of one branch, each side, with its enable high and 1 uA through it. The ends of the swing come from the model bench's mux run, and the largest over the swing from the mux bench's sweep, both on outmux's schematic at caa2372.

| corner | at 1.05 V (top of the swing) | at 0.55 V (bottom) | largest over the swing, mux bench |
|---|---|---|---|
| tt | 448 Ohm | 212 Ohm | 448 Ohm |
| ss_cold | 654 Ohm | 310 Ohm | 1096 Ohm |
| ss_hot | 649 Ohm | 377 Ohm | 798 Ohm |
| ff_hot | 233 Ohm | 178 Ohm | 233 Ohm |

Supply power, averaged over the judged 1 us frame of the frame bench (extracted slice, at caa2372). Only the figure at tt is a row.

| corner | supply | power |
|---|---|---|
| tt | 1.8 V | 2.58 mW |
| ss_cold | 1.62 V | 1.97 mW |
| ss_hot | 1.62 V | 1.98 mW |
| ff_hot | 1.98 V | 3.28 mW |

## Modes

seq takes standby and the channel set at every edge between frames, and a convert accepted at the same edge wins, so a frame always runs with the set in force when it started. The lowest enabled channel is read first, flips in its own slot and gets the bank's boost group, k1 units in all, while every later channel gets its k2 units. When the boost moves, the old first falls one cycle before the new one rises, so two outputs are never joined. The bank's gate line (the iref node) never switches. Each group of units reaches its output through NMOS switches at its cascode drain, so standby leaves only the reference branch and two quarter-unit cascode-bias branches running.

ready is low for 250 cycles (2.5 us) after reset, low in standby, and low for 100 cycles (1 us) after any change of on or first. A convert while ready is low is refused and sets overrun. The power-up count covers the bank's start from a supply ramp at the slowest corner, and the wake-up count covers the bank's and the OTAs' return after standby.

Standby power of the whole circuit (standby bench, reference current counted), and the bank's start from a 200 ns supply ramp and its four-channel wake-up (bank bench, schematic), at caa2372. The start and wake-up run until every output is within 1% of its settled current.

| corner | iref | standby power | bank start | bank wake-up | gate line move |
|---|---|---|---|---|---|
| tt | 10 uA | 27.5 uW | 1.14 us | 0.41 us | 79 mV |
| ss_cold | 8.5 uA | 21.1 uW | 1.36 us | 0.49 us | 69 mV |
| ss_hot | 8.5 uA | 21.7 uW | 1.38 us | 0.55 us | 84 mV |
| ff_hot | 11.5 uA | 42.8 uW | 0.92 us | 0.39 us | 96 mV |

The first frame after standby is judged by the modes bench. A four-channel frame leaves channel 4's value on the load, 1 us of standby follows, during which channels becomes 0110, and the convert comes at the first edge with ready high. Channel 2 is read first with the boost and channel 3 second, each against the same slot extended by 400 ns in the next frame. The bench runs at the slowest corner and the leakiest one, because each run costs minutes of a core and the frame bench covers tt and ss_cold with the same circuit (whole circuit, slice extracted, at caa2372).

| corner | ready after standby ends | channel 2 settling | channel 3 settling | worst static error |
|---|---|---|---|---|
| ss_hot | 1000 ns | 37.9 uV | 46.3 uV | 0.98 mV |
| ff_hot | 999 ns | 0.0167 uV | 0.0772 uV | 1.07 mV |

![first frame after standby at ss_hot](modes.png)

Supply power with fewer channels on, in track with each count held after its wake-up (channels bench, tt, at caa2372). The four-channel frame's own power is in the power row.

| channels on | power in track at tt |
|---|---|
| 1 | 0.90 mW |
| 2 | 1.45 mW |
| 3 | 2.01 mW |
| 4 | 2.57 mW |

## Model

The model (samux4/model.py) splits each slot into slewing at the OTA's measured transfer curve, linear settling with its measured transconductance and fold pole, and the charge that the load shares with the SHA output when the enable closes (kickback). The feedback factor and the capacitances come from the extracted slice, and the mux resistance at the top and the bottom of the swing sits between each side of the SHA and the converter. Every table in this section comes from the model bench of the run at caa2372, whose block runs use the extracted slice. The model's parameters at the design ratios are:

| corner | feedback factor | Cs | self capacitance | load | OTA gm, channel 1 | OTA gm, channels 2 to 4 |
|---|---|---|---|---|---|---|
| tt | 0.938 | 3.13 pF | 5.02 pF | 1.24 pF | 594 uA/V | 417 uA/V |
| ss_cold | 0.945 | 3.51 pF | 5.54 pF | 1.33 pF | 542 uA/V | 378 uA/V |
| ss_hot | 0.945 | 3.51 pF | 5.56 pF | 1.37 pF | 466 uA/V | 325 uA/V |
| ff_hot | 0.931 | 2.78 pF | 4.53 pF | 1.14 pF | 603 uA/V | 425 uA/V |

Each channel's window runs from the edge that starts its slot to the edge that ends it, from phase_gen's own edges in the model bench's transistor runs. Channel 1 starts when p2 closes and the load joins when en1 closes. Channels 2 to 4 start when their enable closes. The table gives when the load joins and when it leaves.

| corner | channel 1 | channel 2 | channel 3 | channel 4 |
|---|---|---|---|---|
| tt | 0.26 to 87.66 ns | 0.00 to 90.03 ns | 0.00 to 90.03 ns | 0.00 to 90.03 ns |
| ss_cold | 0.40 to 86.52 ns | 0.00 to 90.04 ns | 0.00 to 90.04 ns | 0.00 to 90.04 ns |
| ss_hot | 0.39 to 86.58 ns | 0.00 to 90.04 ns | 0.00 to 90.03 ns | 0.00 to 90.03 ns |
| ff_hot | 0.20 to 88.19 ns | 0.00 to 90.03 ns | 0.00 to 90.02 ns | 0.00 to 90.02 ns |

The model is checked against channel 1's and channel 4's slots on transistors, at the design ratio and two lower ones. The row model_agreement judges channel 4.

| corner | channel | mirror ratio | model | transistors | difference |
|---|---|---|---|---|---|
| tt | 1 | 14 (design) | 0.1 uV | 0.4 uV | -0.4 uV |
| tt | 1 | 9.5 | 38.5 uV | 33.3 uV | +5.2 uV |
| tt | 1 | 9 | 72.8 uV | 62.9 uV | +9.9 uV |
| tt | 4 | 9 (design) | 0.9 uV | 1.0 uV | -0.1 uV |
| tt | 4 | 6.25 | 42.4 uV | 34.1 uV | +8.3 uV |
| tt | 4 | 5.75 | 83.8 uV | 68.1 uV | +15.7 uV |
| ss_cold | 1 | 14 (design) | 10.4 uV | 11.2 uV | -0.9 uV |
| ss_cold | 1 | 12.5 | 40.7 uV | 41.7 uV | -1.0 uV |
| ss_cold | 1 | 11.75 | 82.4 uV | 83.8 uV | -1.4 uV |
| ss_cold | 4 | 9 (design) | 15.0 uV | 14.0 uV | +1.0 uV |
| ss_cold | 4 | 8 | 41.4 uV | 38.7 uV | +2.6 uV |
| ss_cold | 4 | 7.25 | 89.7 uV | 84.7 uV | +5.0 uV |
| ss_hot | 1 | 14 (design) | 39.1 uV | 37.8 uV | +1.3 uV |
| ss_hot | 1 | 13.5 | 57.9 uV | 55.1 uV | +2.8 uV |
| ss_hot | 1 | 13 | 86.0 uV | 81.2 uV | +4.8 uV |
| ss_hot | 4 | 9 (design) | 56.9 uV | 48.7 uV | +8.1 uV |
| ss_hot | 4 | 8.5 | 88.0 uV | 76.0 uV | +12.0 uV |
| ss_hot | 4 | 8.25 | 109.5 uV | 95.1 uV | +14.3 uV |
| ff_hot | 1 | 14 (design) | 0.1 uV | 0.1 uV | -0.0 uV |
| ff_hot | 1 | 7.5 | 47.2 uV | 38.4 uV | +8.9 uV |
| ff_hot | 1 | 7.25 | 70.7 uV | 57.3 uV | +13.3 uV |
| ff_hot | 4 | 9 (design) | 0.2 uV | 0.1 uV | +0.0 uV |
| ff_hot | 4 | 5.25 | 41.4 uV | 32.0 uV | +9.3 uV |
| ff_hot | 4 | 4.75 | 95.0 uV | 74.9 uV | +20.1 uV |

The largest difference of each channel at each corner:

| corner | channel 1 | channel 4 |
|---|---|---|
| tt | 9.9 uV | 15.7 uV |
| ss_cold | 1.4 uV | 5.0 uV |
| ss_hot | 4.8 uV | 14.3 uV |
| ff_hot | 13.3 uV | 20.1 uV |

The settling budget splits the read's error into its parts, signed, in uV. Slewing and linear settling share the settling part, and the read is the sum of the parts against 250 uV. Linear settling is the flip of the SHA output with the load already beside it, and kickback is the charge that the load shares with the output when the enable closes, both as a linear OTA would settle them. Slewing is what the OTA's current limit adds, and the slewing time is how long its linear current would exceed its largest current. Droop is the held output's move over the reference's 400 ns, which shifts the reference.

| corner | channel | slewing time (ns) | slewing | linear | settling | kickback | droop | read |
|---|---|---|---|---|---|---|---|---|
| budget | every channel | no budget | within settling | within settling | 100 | 50 | 25 | 250 |
| tt | 1 | 21.9 | -0.16 | -0.01 | -0.17 | -0.00 | +0.23 | +0.06 |
| tt | 2 | 7.6 | -0.50 | +0.00 | -0.50 | -0.67 | +0.23 | -0.94 |
| tt | 3 | 7.6 | -0.50 | +0.00 | -0.50 | -0.67 | +0.23 | -0.94 |
| tt | 4 | 7.6 | -0.50 | +0.00 | -0.50 | -0.67 | +0.23 | -0.94 |
| ss_cold | 1 | 28.7 | -10.01 | -0.35 | -10.35 | -0.09 | +0.08 | -10.36 |
| ss_cold | 2 | 9.8 | -6.47 | +0.00 | -6.47 | -8.63 | +0.08 | -15.02 |
| ss_cold | 3 | 9.8 | -6.47 | +0.00 | -6.47 | -8.63 | +0.08 | -15.02 |
| ss_cold | 4 | 9.8 | -6.47 | +0.00 | -6.47 | -8.62 | +0.08 | -15.02 |
| ss_hot | 1 | 27.9 | -36.36 | -2.37 | -38.73 | -0.61 | +0.23 | -39.11 |
| ss_hot | 2 | 8.7 | -20.54 | +0.00 | -20.54 | -36.50 | +0.23 | -56.81 |
| ss_hot | 3 | 8.7 | -20.56 | +0.00 | -20.56 | -36.54 | +0.23 | -56.87 |
| ss_hot | 4 | 8.7 | -20.56 | +0.00 | -20.56 | -36.54 | +0.23 | -56.87 |
| ff_hot | 1 | 16.7 | -0.00 | -0.00 | -0.00 | -0.00 | -0.07 | -0.07 |
| ff_hot | 2 | 5.5 | -0.04 | +0.00 | -0.04 | -0.06 | -0.07 | -0.16 |
| ff_hot | 3 | 5.5 | -0.04 | +0.00 | -0.04 | -0.06 | -0.07 | -0.16 |
| ff_hot | 4 | 5.5 | -0.04 | +0.00 | -0.04 | -0.06 | -0.07 | -0.16 |

Gain error and the mux charge at the read are static errors. They move every read of a level by the same amount and are not part of the settling budget. The gain error is the largest over the swing, from the OTA's input against its output. The mux charge is the load's step from 1 ns before the enable falls to the read 2 ns after, in channel 4's slot at full scale on transistors.

| corner | gain error, channel 1 | gain error, channels 2 to 4 | mux charge at the read |
|---|---|---|---|
| tt | 0.190 mV | 0.206 mV | -0.938 mV |
| ss_cold | 0.223 mV | 0.244 mV | -0.632 mV |
| ss_hot | 0.271 mV | 0.249 mV | -0.674 mV |
| ff_hot | 0.197 mV | 0.201 mV | -0.876 mV |

The INL at 12 bits comes from the OTA's gain error against the output swing and from the mux charge against the level, each from its end-point line, in LSB. The stretch row inl is the larger sum.

| corner | OTA, ch 1 | mux, ch 1 | sum, ch 1 | OTA, ch 2 to 4 | mux, ch 2 to 4 | sum, ch 2 to 4 | inl row |
|---|---|---|---|---|---|---|---|
| tt | 0.018 | 0.372 | 0.354 | 0.010 | 0.347 | 0.337 | 0.354 |
| ss_cold | 0.033 | 0.365 | 0.331 | 0.017 | 0.104 | 0.086 | 0.331 |
| ss_hot | 0.104 | 0.053 | 0.154 | 0.037 | 0.441 | 0.478 | 0.478 |
| ff_hot | 0.035 | 0.277 | 0.243 | 0.013 | 0.301 | 0.287 | 0.287 |

The model's noise estimate is taken at 85 C at every corner, in uV rms at the load. The noise row comes from the noise bench.

| corner | hold | sampled 2kT/Cs | total |
|---|---|---|---|
| tt | 112.9 | 56.2 | 126.1 |
| ss_cold | 106.4 | 53.1 | 118.9 |
| ss_hot | 106.4 | 53.1 | 118.9 |
| ff_hot | 119.4 | 59.7 | 133.5 |

The settling of each slot at ss_hot is drawn below for the frame bench's transistors and for the model. The transistors' error is the judged frame's load against the read of the same slot extended by 400 ns. Until the enable falls, the load still lacks the mux's charge step at the fall, which the read and its reference both carry, so the transistors' curve levels off near that step (row mux_charge) before it drops to the read. The model leaves the charge to the static errors.

![settling at ss_hot](settling_time.png)

![noise by block at ff_hot](noise_blocks.png)

## Taper

The model gives, for each channel, the smallest mirror ratio that keeps its predicted settling within 125 uV. The bank is sized at ss_hot (ss, 1.62 V, 85 C, iref 8.5 uA), and the other corners are given for comparison.

| corner | channel 1 | channel 2 | channel 3 | channel 4 |
|---|---|---|---|---|
| tt | 9 | 6 | 6 | 6 |
| ss_cold | 12 | 7 | 7 | 7 |
| ss_hot | 13 | 9 | 9 | 9 |
| ff_hot | 7 | 5 | 5 | 5 |

At ss_hot, k1 = 14 stands 1 above the smallest ratio of channel 1, and k2 = 9 stands 0 above the smallest ratio of channels 2 to 4, so an output without a spare unit keeps its room for the bank's own ratio mismatch inside the model row's 125 uV, half of the specification's limit (rows bank_mismatch_ch1 and bank_mismatch_ch4, and the design note on the smallest ratios after the model met the transistors).

A channel set of N channels reads its lowest channel first, in slot 1 with the boost, and the others in slots 2 to N. So the model's search for slot k stands for the k-th read, and a smaller set needs no more than the four-channel bank. Units on, the bank's output current at tt (10 uA) and the smallest ratios at ss_hot for each size:

| channels on | units on | bank output current | smallest ratio read first | smallest ratio read later |
|---|---|---|---|---|
| 1 | 14 | 140 uA | 13 | none read later |
| 2 | 23 | 230 uA | 13 | 9 |
| 3 | 32 | 320 uA | 13 | 9 |
| 4 | 41 | 410 uA | 13 | 9 |

| bank | power at tt | tapered bank and OTAs against every channel at k1 | run |
|---|---|---|---|
| k1 = 10, k2 = 6 | 1.80 mW | 70.7 % | `make signoff` at 2df9def |
| k1 = 14, k2 = 9 | 2.58 mW | 73.5 % | sign-off at caa2372 |

![settling against bias](settling_bias.png)

## Layout

The slice (OTA, CMFB, Cs array, Co and switches) is drawn by layout/sha.tcl in Magic. It measures 398.2 um by 157.8 um, 62,834 um2, the bounding box of the top cell of build/layout/sha.gds from the same commit as the run.

![slice layout](sha_layout.png)
