* seq_flow loads: input capacitance of phase_gen's trk and sel1 to sel4
.include header.spice
.include netlist.spice

Vdd vdd 0 {vdd}

* Each input makes one fall and one rise in windows of its own. trk falls
* first, so that sel switches in hold, where p2 passes it to the enables.
* 0.2 ns edges, about what a sky130hd buffer gives into a few fF
Vtrk trk 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 190n 0 190.2n {vdd})
Vsel1 sel1 0 pwl(0 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0)
Vsel2 sel2 0 pwl(0 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0)
Vsel3 sel3 0 pwl(0 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0)
Vsel4 sel4 0 pwl(0 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0)

xdut trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

* output loads as in the phases bench
Cp1p p1p 0 0.3p
Cp1pb p1pb 0 0.3p
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cen1 en1 0 0.1p
Cen1b en1b 0 0.1p
Cen2 en2 0 0.1p
Cen2b en2b 0 0.1p
Cen3 en3 0 0.1p
Cen3b en3b 0 0.1p
Cen4 en4 0 0.1p
Cen4b en4b 0 0.1p

.control
set num_threads=1
save vdd i(vtrk) i(vsel1) i(vsel2) i(vsel3) i(vsel4)
tran 0.1n 210n

* charge drawn through each input over its edges, 20 ns a window
* A failed measure keeps the value of 1 C and fails the check below.
let swing = v(vdd)[0]
let q_trk_fall = 1
let q_trk_rise = 1
let q_sel1_rise = 1
let q_sel1_fall = 1
let q_sel2_rise = 1
let q_sel2_fall = 1
let q_sel3_rise = 1
let q_sel3_fall = 1
let q_sel4_rise = 1
let q_sel4_fall = 1
meas tran q_trk_fall integ i(vtrk) from=9n to=29n
meas tran q_trk_rise integ i(vtrk) from=189n to=209n
meas tran q_sel1_rise integ i(vsel1) from=29n to=49n
meas tran q_sel1_fall integ i(vsel1) from=49n to=69n
meas tran q_sel2_rise integ i(vsel2) from=69n to=89n
meas tran q_sel2_fall integ i(vsel2) from=89n to=109n
meas tran q_sel3_rise integ i(vsel3) from=109n to=129n
meas tran q_sel3_fall integ i(vsel3) from=129n to=149n
meas tran q_sel4_rise integ i(vsel4) from=149n to=169n
meas tran q_sel4_fall integ i(vsel4) from=169n to=189n

let charges = vector(10)
let charges[0] = q_trk_fall
let charges[1] = q_trk_rise
let charges[2] = q_sel1_rise
let charges[3] = q_sel1_fall
let charges[4] = q_sel2_rise
let charges[5] = q_sel2_fall
let charges[6] = q_sel3_rise
let charges[7] = q_sel3_fall
let charges[8] = q_sel4_rise
let charges[9] = q_sel4_fall
if vecmax(abs(charges)) > 1e-12
  echo loads: a charge was not measured
  quit 1
end

* the larger edge of each pin, in fF
let pair = vector(2)
let pair[0] = abs(q_trk_fall)
let pair[1] = abs(q_trk_rise)
let load_trk_ff = vecmax(pair) / swing * 1e15
let pair[0] = abs(q_sel1_rise)
let pair[1] = abs(q_sel1_fall)
let load_sel1_ff = vecmax(pair) / swing * 1e15
let pair[0] = abs(q_sel2_rise)
let pair[1] = abs(q_sel2_fall)
let load_sel2_ff = vecmax(pair) / swing * 1e15
let pair[0] = abs(q_sel3_rise)
let pair[1] = abs(q_sel3_fall)
let load_sel3_ff = vecmax(pair) / swing * 1e15
let pair[0] = abs(q_sel4_rise)
let pair[1] = abs(q_sel4_fall)
let load_sel4_ff = vecmax(pair) / swing * 1e15
echo load_trk_ff = $&load_trk_ff
echo load_sel1_ff = $&load_sel1_ff
echo load_sel2_ff = $&load_sel2_ff
echo load_sel3_ff = $&load_sel3_ff
echo load_sel4_ff = $&load_sel4_ff
quit 0
.endc
.end
