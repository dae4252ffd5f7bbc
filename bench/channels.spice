* channels: supply power in track with one to four channels on, whole circuit at its bias
.include ../spice/samux4.spice

* supply, references and converter load, as in the frame bench
Vdd vdd_src 0 PWL(0 0 200n {vdd})
Rdd vdd_src vdd 0.5
Vcm vcm_src 0 PWL(0 0 200n 0.8)
Rcm vcm_src vcm 50
Ccm vcm 0 2p
Iref vdd iref PWL(0 0 200n {iref})
Rref vdd iref 10Meg
Cref iref 0 50f
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* every input at mid-scale
Vmid mid 0 PWL(0 0 200n 0.8)
Rs1p mid in1p 500
Rs1n mid in1n 500
Rs2p mid in2p 500
Rs2n mid in2n 500
Rs3p mid in3p 500
Rs3n mid in3n 500
Rs4p mid in4p 500
Rs4n mid in4n 500

* Channel 1 comes on with the boost at reset release, and channels 2, 3 and
* 4 follow a microsecond apart after the bank's 2.5 us power-up. Each count
* is read over the last 400 ns of its microsecond, after its wake-up.
.param release=300n powered=2.8u edge=1n
Vtrk trk 0 PWL(0 0 200n {vdd})
Vlow low 0 0
Von1 on1 0 PWL(0 0 {release} 0 {release + edge} {vdd})
Von2 on2 0 PWL(0 0 {powered} 0 {powered + edge} {vdd})
Von3 on3 0 PWL(0 0 {powered + 1u} 0 {powered + 1u + edge} {vdd})
Von4 on4 0 PWL(0 0 {powered + 2u} 0 {powered + 2u + edge} {vdd})

xdut in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk low low low low on1 on2 on3 on4 on1 low low low vdd 0 samux4

.option klu

.control
set num_threads=1
save vdd_src i(Vdd)
tran 1n 5.8u
let power = -v(vdd_src) * i(Vdd)
meas tran one_w avg power from=2.4u to=2.8u
meas tran two_w avg power from=3.4u to=3.8u
meas tran three_w avg power from=4.4u to=4.8u
meas tran four_w avg power from=5.4u to=5.8u
let power_1ch_mw = one_w * 1e3
let power_2ch_mw = two_w * 1e3
let power_3ch_mw = three_w * 1e3
let power_4ch_mw = four_w * 1e3
echo "power_1ch_mw = $&power_1ch_mw"
echo "power_2ch_mw = $&power_2ch_mw"
echo "power_3ch_mw = $&power_3ch_mw"
echo "power_4ch_mw = $&power_4ch_mw"
.endc
.end
