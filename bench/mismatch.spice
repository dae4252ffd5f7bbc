* mismatch: channel 1 and channel 4 slices with their bank outputs, mux branches and load

.include ../spice/bank_ratios.inc

* The run starts from the operating point in track, because each sample
* runs alone and power-up is judged by the startup and frame benches.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 50
Iref vdd iref_source {iref}
Rref vdd iref_source 10Meg
Vref iref_source iref 0

* channel 1 at +FS, channel 4 at -FS, through the front end and pads
Vin1p src1p 0 1.05
Vin1n src1n 0 0.55
Vin4p src4p 0 0.55
Vin4n src4n 0 1.05
Rs1p src1p in1p 500
Rs1n src1n in1n 500
Rs4p src4p in4p 500
Rs4n src4n in4n 500
xpad1p in1p core1p vdd 0 pad
xpad1n in1n core1n vdd 0 pad
xpad4p in4p core4p vdd 0 pad
xpad4n in4n core4n vdd 0 pad

* four channels on, channel 1 boosted
xbank iref bank1 ibias2 ibias3 bank4 vdd vdd vdd vdd vdd 0 0 0 vdd 0 bias_bank k1={k1} k2={k2}
Vbank1 ibias1 bank1 0
Vbank4 ibias4 bank4 0

* ratios as voltages for the control script
Vratio1 ratio1 0 {k1}
Vratio4 ratio4 0 {k2}
xsha1 core1p core1n hold1p hold1n vcm ibias1 p1p p1pb p1 p1b p2 p2b vdd 0 sha
xsha4 core4p core4n hold4p hold4n vcm ibias4 p1p p1pb p1 p1b p2 p2b vdd 0 sha
xmux hold1p hold1n vcm vcm vcm vcm hold4p hold4n
+ en1 en1b en2 en2b en3 en3b en4 en4b outp outn vdd 0 outmux
xphase trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* Three holds a microsecond apart, as the sequencer times them: a priming
* frame, the judged frame, then a reference frame with both slots extended by
* 400 ns. Channel 1's slot opens on a load left at -FS by channel 4, and
* channel 4's on +FS from channel 1.
Vtrk trk_src 0 PWL(0 {vdd}
+ 0.2u {vdd} 0.2002u 0 0.6u 0 0.6002u {vdd}
+ 1.2u {vdd} 1.2002u 0 1.6u 0 1.6002u {vdd}
+ 2.2u {vdd} 2.2002u 0 3.4u 0 3.4002u {vdd})
Vsel1 sel1_src 0 PWL(0 0
+ 0.2u 0 0.2002u {vdd} 0.29u {vdd} 0.2902u 0
+ 1.2u 0 1.2002u {vdd} 1.29u {vdd} 1.2902u 0
+ 2.2u 0 2.2002u {vdd} 2.69u {vdd} 2.6902u 0)
Vsel4 sel4_src 0 PWL(0 0
+ 0.5u 0 0.5002u {vdd} 0.59u {vdd} 0.5902u 0
+ 1.5u 0 1.5002u {vdd} 1.59u {vdd} 1.5902u 0
+ 2.9u 0 2.9002u {vdd} 3.39u {vdd} 3.3902u 0)
Rtrk trk_src trk 200
Rsel1 sel1_src sel1 200
Rsel4 sel4_src sel4 200
Vsel0 sel0 0 0
Rsel2 sel0 sel2 200
Rsel3 sel0 sel3 200

* KLU halves the run time of this transient (it breaks only .noise)
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(en1) v(en4) v(vdd) i(vbank1) i(vbank4) i(vref) v(ratio1) v(ratio4)
tran 0.2n 3.45u 0 1n
let vd = v(outp) - v(outn)
let half = v(vdd)[length(v(vdd)) - 1] / 2

* reads 2 ns after each enable falls
meas tran fall1_judged when v(en1)=$&half fall=2
meas tran fall1_extended when v(en1)=$&half fall=3
meas tran fall4_judged when v(en4)=$&half fall=2
meas tran fall4_extended when v(en4)=$&half fall=3
let at1 = fall1_judged + 2n
let at1x = fall1_extended + 2n
let at4 = fall4_judged + 2n
let at4x = fall4_extended + 2n
meas tran read1 find vd at=$&at1
meas tran read1x find vd at=$&at1x
meas tran read4 find vd at=$&at4
meas tran read4x find vd at=$&at4x

let err_ch1_uv = 1e6 * abs(read1 - read1x)
let err_ch4_uv = 1e6 * abs(read4 - read4x)
let offset_ch1_mv = 1e3 * (read1x - 0.5)
let offset_ch4_mv = 1e3 * (read4x + 0.5)
echo err_ch1_uv = $&err_ch1_uv
echo err_ch4_uv = $&err_ch4_uv
echo offset_ch1_mv = $&offset_ch1_mv
echo offset_ch4_mv = $&offset_ch4_mv

* Bank ratios against the current that enters the iref pin, for the taper's
* mismatch room, taken in track before the reference frame
meas tran bank1 avg i(vbank1) from=1.65u to=2.15u
meas tran bank4 avg i(vbank4) from=1.65u to=2.15u
meas tran reference avg i(vref) from=1.65u to=2.15u
meas tran ratio1 find v(ratio1) at=1.9u
meas tran ratio4 find v(ratio4) at=1.9u
let bank_err_ch1_pct = 100 * (bank1 / (ratio1 * reference) - 1)
let bank_err_ch4_pct = 100 * (bank4 / (ratio4 * reference) - 1)
echo bank_err_ch1_pct = $&bank_err_ch1_pct
echo bank_err_ch4_pct = $&bank_err_ch4_pct
.endc
.end
