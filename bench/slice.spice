* slice: channel 1's slot through its mux branch, against the slot extended by 400 ns

.include ../spice/bank_ratios.inc
.param extend=0
.param hold1=50n hold2=300n slot=90n edge=0.2n
.param track2={hold1 + slot + 10n}
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 50
Ccm vcm 0 2p

* Channel 1's bank output, and the bank output of the SHA that loads the converter first
Ib1 ibias1 0 {k1*iref}
Rib1 ibias1 0 5Meg
Ib2 ibias2 0 {k2*iref}
Rib2 ibias2 0 5Meg

* Full scale on channel 1, the opposite on the other SHA, each through the
* 500 Ohm front end and the pad's 1 kOhm, lumped because this configuration
* has no pad cell
V1p src1p 0 1.05
V1n src1n 0 0.55
V2p src2p 0 0.55
V2n src2n 0 1.05
R1p src1p in1p 1.5k
R1n src1n in1n 1.5k
R2p src2p in2p 1.5k
R2n src2n in2n 1.5k

* Phases of two holds, as phase_gen makes them: p1p opens 0.5 ns before p1,
* p2 closes 1 ns after p1 opens and opens 1 ns before p1 closes again.
Vp1p p1p_src 0 PWL(0 {vdd} {hold1} {vdd} {hold1 + edge} 0 {track2 + 2n} 0 {track2 + 2n + edge} {vdd}
+ {hold2} {vdd} {hold2 + edge} 0)
Vp1 p1_src 0 PWL(0 {vdd} {hold1 + 0.5n} {vdd} {hold1 + 0.5n + edge} 0 {track2 + 1n} 0 {track2 + 1n + edge} {vdd}
+ {hold2 + 0.5n} {vdd} {hold2 + 0.5n + edge} 0)
Vp2 p2_src 0 PWL(0 0 {hold1 + 1.5n} 0 {hold1 + 1.5n + edge} {vdd} {track2} {vdd} {track2 + edge} 0
+ {hold2 + 1.5n} 0 {hold2 + 1.5n + edge} {vdd})
Bp1pb p1pb_src 0 v={vdd} - v(p1p_src)
Bp1b p1b_src 0 v={vdd} - v(p1_src)
Bp2b p2b_src 0 v={vdd} - v(p2_src)
Rp1p p1p_src p1p 100
Rp1pb p1pb_src p1pb 100
Rp1 p1_src p1 100
Rp1b p1b_src p1b 100
Rp2 p2_src p2 100
Rp2b p2b_src p2b 100

* Slot enables: the other branch in the first hold, channel 1 in the second
Ven2 en2_src 0 PWL(0 0 {hold1 + 2n} 0 {hold1 + 2n + edge} {vdd} {hold1 + slot} {vdd} {hold1 + slot + edge} 0)
Ven1 en1_src 0 PWL(0 0 {hold2 + 2n} 0 {hold2 + 2n + edge} {vdd} {hold2 + slot + extend} {vdd}
+ {hold2 + slot + extend + edge} 0)
Ben2b en2b_src 0 v={vdd} - v(en2_src)
Ben1b en1b_src 0 v={vdd} - v(en1_src)
Ren1 en1_src en1 100
Ren1b en1b_src en1b 100
Ren2 en2_src en2 100
Ren2b en2b_src en2b 100
Voff off 0 0
Von on 0 {vdd}

* the slice, and a second one that leaves the load at the opposite full scale
xsha1 in1p in1n hold1p hold1n vcm ibias1 p1p p1pb p1 p1b p2 p2b vdd 0 sha
xsha2 in2p in2n hold2p hold2n vcm ibias2 p1p p1pb p1 p1b p2 p2b vdd 0 sha
* The mux branches as outmux draws them, because outmux has no layout and a listed
* cell without one would leave the row judged on the schematic
xbranch1p hold1p outp en1 en1b vdd 0 branch
xbranch1n hold1n outn en1 en1b vdd 0 branch
xbranch2p hold2p outp en2 en2b vdd 0 branch
xbranch2n hold2n outn en2 en2b vdd 0 branch
xbranch3p hold2p outp off on vdd 0 branch
xbranch3n hold2n outn off on vdd 0 branch
xbranch4p hold2p outp off on vdd 0 branch
xbranch4n hold2n outn off on vdd 0 branch

.subckt branch in out en enb vdd vss
XMN in en out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP in enb out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMDN out enb out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDP out en out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8.3 nf=1 ad=2.407 as=2.407 pd=17.18 ps=17.18
.ends branch

* phase lines of the two other SHAs, and wires as in the top netlist
Cp1p p1p 0 0.15p
Cp1pb p1pb 0 0.15p
Cp1 p1 0 0.15p
Cp1b p1b 0 0.15p
Cp2 p2 0 0.15p
Cp2b p2b 0 0.15p
Cwire_outp outp 0 50f
Cwire_outn outn 0 50f

* converter load
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.option klu

.control
set num_threads=1
save outp outn en1 en2 vdd

* the read 2 ns after en1 falls, for the normal and the extended slot
let reads = vector(2)
let opening = 0
let index = 0
foreach extension 0 400n
  alterparam extend = $extension
  reset
  tran 0.1n 800n 0 0.5n
  let half_supply = v(vdd)[0] / 2
  let fall = -1
  let rise = -1
  meas tran fall when v(en1)=$&half_supply fall=1
  meas tran rise when v(en1)=$&half_supply rise=1
  if fall < 0
    echo en1 never fell with the slot extended by $extension
    quit 1
  end
  let difference = v(outp) - v(outn)
  let t_read = fall + 2n
  let read = -1e30
  meas tran read find difference at=$&t_read
  if read < -1e29
    echo the read failed with the slot extended by $extension
    quit 1
  end
  let reads[index] = read
  if index = 0
    let start = -1e30
    let t_before = rise - 1n
    meas tran start find difference at=$&t_before
    let opening = start
  end
  let index = index + 1
end

* The load must open at the opposite full scale, or the slot is not the worst case.
let opening_mv = (opening + 0.5) * 1000
echo load 1 ns before the slot opens: $&opening_mv mV from -FS
if abs(opening_mv) > 5
  echo channel 1's slot did not open from the opposite full scale
  quit 1
end
let err_uv = abs(reads[0] - reads[1]) * 1e6
let read_mv = reads[0] * 1000
echo read $&read_mv mV at full scale
echo err_uv = $&err_uv
.endc
.end
