* seq_flow loads: input charge of phase_gen's trk and sel1 to sel4 and of the bias bank's on and first switches
.include header.spice
.include netlist.spice

Vdd vdd 0 {vdd}

* phase_gen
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

* bias bank
* Channel k has 80 ns from 210 + 80 (k - 1) ns: on rises, first rises and
* falls, and on falls, 20 ns apart, so that first switches with its series
* on switch closed, as seq drives it.
Von1 on1 0 pwl(0 0 211n 0 211.2n {vdd} 271n {vdd} 271.2n 0)
Vfirst1 first1 0 pwl(0 0 231n 0 231.2n {vdd} 251n {vdd} 251.2n 0)
Von2 on2 0 pwl(0 0 291n 0 291.2n {vdd} 351n {vdd} 351.2n 0)
Vfirst2 first2 0 pwl(0 0 311n 0 311.2n {vdd} 331n {vdd} 331.2n 0)
Von3 on3 0 pwl(0 0 371n 0 371.2n {vdd} 431n {vdd} 431.2n 0)
Vfirst3 first3 0 pwl(0 0 391n 0 391.2n {vdd} 411n {vdd} 411.2n 0)
Von4 on4 0 pwl(0 0 451n 0 451.2n {vdd} 511n {vdd} 511.2n 0)
Vfirst4 first4 0 pwl(0 0 471n 0 471.2n {vdd} 491n {vdd} 491.2n 0)

* The ratios are the subcircuit's own defaults, which a test holds equal to
* spice/bank_ratios.inc, so that a drawn bank without parameters fits too.
* The outputs are held at about the level of the OTAs' bias inputs at tt.
Iref vdd iref {iref}
xbank iref ibias1 ibias2 ibias3 ibias4 on1 on2 on3 on4 first1 first2 first3 first4 vdd 0 bias_bank
Vbias1 ibias1 0 0.9
Vbias2 ibias2 0 0.9
Vbias3 ibias3 0 0.9
Vbias4 ibias4 0 0.9

.control
set num_threads=1
save vdd i(vtrk) i(vsel1) i(vsel2) i(vsel3) i(vsel4)
save i(von1) i(von2) i(von3) i(von4) i(vfirst1) i(vfirst2) i(vfirst3) i(vfirst4)
tran 0.1n 530n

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

* bank switches, the same way, one channel at a time
foreach channel 1 2 3 4
  let start = 210e-9 + 80e-9 * ($channel - 1)
  let on_rise_end = start + 20e-9
  let first_rise_end = start + 40e-9
  let first_fall_end = start + 60e-9
  let on_fall_end = start + 80e-9
  let q_on_rise = 1
  let q_first_rise = 1
  let q_first_fall = 1
  let q_on_fall = 1
  meas tran q_on_rise integ i(von$channel) from=$&start to=$&on_rise_end
  meas tran q_first_rise integ i(vfirst$channel) from=$&on_rise_end to=$&first_rise_end
  meas tran q_first_fall integ i(vfirst$channel) from=$&first_rise_end to=$&first_fall_end
  meas tran q_on_fall integ i(von$channel) from=$&first_fall_end to=$&on_fall_end
  let charges = vector(4)
  let charges[0] = q_on_rise
  let charges[1] = q_first_rise
  let charges[2] = q_first_fall
  let charges[3] = q_on_fall
  if vecmax(abs(charges)) > 1e-12
    echo loads: a charge of channel $channel was not measured
    quit 1
  end
  let pair[0] = abs(q_on_rise)
  let pair[1] = abs(q_on_fall)
  let load_on_ff = vecmax(pair) / swing * 1e15
  let pair[0] = abs(q_first_rise)
  let pair[1] = abs(q_first_fall)
  let load_first_ff = vecmax(pair) / swing * 1e15
  echo load_on{$channel}_ff = $&load_on_ff
  echo load_first{$channel}_ff = $&load_first_ff
end
quit 0
.endc
.end
