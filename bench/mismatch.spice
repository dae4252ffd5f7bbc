* mismatch: channel 1 and channel 4 slices with their bank outputs, mux branches and load

.include ../spice/bank_ratios.inc

Vdd vdd_src 0 PWL(0 0 300n {vdd})
Rdd vdd_src vdd 0.5
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 50
Iref vdd iref_source PWL(0 0 300n {iref})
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

xbank iref bank1 ibias2 ibias3 bank4 vdd 0 bias_bank k1={k1} k2={k2}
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

* Four holds a microsecond apart, as the sequencer times them: a priming
* frame, the judged frame, then channel 1's and channel 4's slots each
* extended by 400 ns. Channel 1's slot opens on a load left at -FS by
* channel 4, and channel 4's on +FS from channel 1.
Vtrk trk_src 0 PWL(0 0 300n {vdd}
+ 1u {vdd} 1.0002u 0 1.4u 0 1.4002u {vdd}
+ 2u {vdd} 2.0002u 0 2.4u 0 2.4002u {vdd}
+ 3u {vdd} 3.0002u 0 3.8u 0 3.8002u {vdd}
+ 4.4u {vdd} 4.4002u 0 5.2u 0 5.2002u {vdd})
Vsel1 sel1_src 0 PWL(0 0
+ 1u 0 1.0002u {vdd} 1.09u {vdd} 1.0902u 0
+ 2u 0 2.0002u {vdd} 2.09u {vdd} 2.0902u 0
+ 3u 0 3.0002u {vdd} 3.49u {vdd} 3.4902u 0
+ 4.4u 0 4.4002u {vdd} 4.49u {vdd} 4.4902u 0)
Vsel4 sel4_src 0 PWL(0 0
+ 1.3u 0 1.3002u {vdd} 1.39u {vdd} 1.3902u 0
+ 2.3u 0 2.3002u {vdd} 2.39u {vdd} 2.3902u 0
+ 3.7u 0 3.7002u {vdd} 3.79u {vdd} 3.7902u 0
+ 4.7u 0 4.7002u {vdd} 5.19u {vdd} 5.1902u 0)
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
tran 0.2n 5.25u 0 1n
let vd = v(outp) - v(outn)
let half = v(vdd)[length(v(vdd)) - 1] / 2

* reads 2 ns after each enable falls
meas tran fall1_judged when v(en1)=$&half fall=2
meas tran fall1_extended when v(en1)=$&half fall=3
meas tran fall4_judged when v(en4)=$&half fall=2
meas tran fall4_extended when v(en4)=$&half fall=4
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
* mismatch room. They are taken in track after the judged frame, because the
* bank's gate line takes about a microsecond to settle after power-up.
meas tran bank1 avg i(vbank1) from=3.85u to=4.35u
meas tran bank4 avg i(vbank4) from=3.85u to=4.35u
meas tran reference avg i(vref) from=3.85u to=4.35u
meas tran ratio1 find v(ratio1) at=4u
meas tran ratio4 find v(ratio4) at=4u
let bank_err_ch1_pct = 100 * (bank1 / (ratio1 * reference) - 1)
let bank_err_ch4_pct = 100 * (bank4 / (ratio4 * reference) - 1)
echo bank_err_ch1_pct = $&bank_err_ch1_pct
echo bank_err_ch4_pct = $&bank_err_ch4_pct
.endc
.end
