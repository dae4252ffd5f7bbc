* samux4 bias bank at the OTAs' bias inputs: ratio error, saturation margin, compliance and start-up

.include ../spice/bank_ratios.inc

* supply and reference, ramped together for the start-up run
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Iref vdd iref dc {iref} pwl(0 0 2u {iref})

* bank loaded by four OTAs in hold, outputs held at vcm on Co
xbank iref l1 l2 l3 l4 vdd 0 bias_bank k1={k1} k2={k2}
Vl1 bias1 l1 0
Vl2 bias2 l2 0
Vl3 bias3 l3 0
Vl4 bias4 l4 0
Einn1 inn1 0 vol='V(outp1)'
Einp1 inp1 0 vol='V(outn1)'
Ecm1 cmctl1 0 vol='V(cmref1) + 0.5*(V(outp1) + V(outn1)) - 0.8'
Cop1 outp1 0 2p
Con1 outn1 0 2p
Xota1 inp1 inn1 outp1 outn1 cmctl1 cmref1 bias1 vdd 0 ota
Einn2 inn2 0 vol='V(outp2)'
Einp2 inp2 0 vol='V(outn2)'
Ecm2 cmctl2 0 vol='V(cmref2) + 0.5*(V(outp2) + V(outn2)) - 0.8'
Cop2 outp2 0 2p
Con2 outn2 0 2p
Xota2 inp2 inn2 outp2 outn2 cmctl2 cmref2 bias2 vdd 0 ota
Einn3 inn3 0 vol='V(outp3)'
Einp3 inp3 0 vol='V(outn3)'
Ecm3 cmctl3 0 vol='V(cmref3) + 0.5*(V(outp3) + V(outn3)) - 0.8'
Cop3 outp3 0 2p
Con3 outn3 0 2p
Xota3 inp3 inn3 outp3 outn3 cmctl3 cmref3 bias3 vdd 0 ota
Einn4 inn4 0 vol='V(outp4)'
Einp4 inp4 0 vol='V(outn4)'
Ecm4 cmctl4 0 vol='V(cmref4) + 0.5*(V(outp4) + V(outn4)) - 0.8'
Cop4 outp4 0 2p
Con4 outn4 0 2p
Xota4 inp4 inn4 outp4 outn4 cmctl4 cmref4 bias4 vdd 0 ota

* ratios as sources, so that the control section can read them
Vk1 k1 0 {k1}
Vk2 k2 0 {k2}

* second bank with its outputs on a swept source, for the compliance
Iref2 vdd iref2 dc {iref} pwl(0 0 2u {iref})
xswept iref2 o1 o2 o3 o4 vdd 0 bias_bank k1={k1} k2={k2}
Vsweep sweep 0 0
Eout out 0 sweep 0 1
Vm1 out o1 0
Vm2 out o2 0
Vm3 out o3 0
Vm4 out o4 0

.control
set num_threads=1
save v(out) v(k1) v(k2) v(xbank.ref) v(xbank.tail1) v(xbank.tail2) v(xbank.vcasc) v(bias1) v(bias2) v(bias3) v(bias4) i(vl1) i(vl2) i(vl3) i(vl4) i(vm1) i(vm2) i(vm3) i(vm4)

* operating point at the OTAs' bias inputs
op
let want1 = v(k1) * @iref[dc]
let want2 = v(k2) * @iref[dc]
set want1 = "$&want1"
set want2 = "$&want2"
let err1_pct = (i(vl1) / want1 - 1) * 100
let err2_pct = (i(vl2) / want2 - 1) * 100
let err3_pct = (i(vl3) / want2 - 1) * 100
let err4_pct = (i(vl4) / want2 - 1) * 100
let errors = vector(4)
let errors[0] = abs(err1_pct)
let errors[1] = abs(err2_pct)
let errors[2] = abs(err3_pct)
let errors[3] = abs(err4_pct)
let err_pct = maximum(errors)
let loads = vector(4)
let loads[0] = v(bias1)
let loads[1] = v(bias2)
let loads[2] = v(bias3)
let loads[3] = v(bias4)
let load_min_mv = minimum(loads) * 1000
echo outputs at $&v(bias1) $&v(bias2) $&v(bias3) $&v(bias4) V
echo "err1_pct = $&err1_pct"
echo "err2_pct = $&err2_pct"
echo "err3_pct = $&err3_pct"
echo "err4_pct = $&err4_pct"
echo "err_pct = $&err_pct"
echo "load_min_mv = $&load_min_mv"

* saturation of the output mirrors and cascodes
let mirror1 = @m.xbank.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let mirror2 = @m.xbank.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let mirror3 = @m.xbank.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let mirror4 = @m.xbank.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let cascode1 = @m.xbank.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode2 = @m.xbank.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let cascode3 = @m.xbank.xmc3.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc3.msky130_fd_pr__nfet_01v8[vdsat]
let cascode4 = @m.xbank.xmc4.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc4.msky130_fd_pr__nfet_01v8[vdsat]
echo mirror Vds - Vdsat $&mirror1 $&mirror2 $&mirror3 $&mirror4 V
echo cascode Vds - Vdsat $&cascode1 $&cascode2 $&cascode3 $&cascode4 V
echo reference at $&v(xbank.ref) V, cascode tails at $&v(xbank.tail1) $&v(xbank.tail2) V, vcasc $&v(xbank.vcasc) V
let margins = vector(8)
let margins[0] = mirror1
let margins[1] = mirror2
let margins[2] = mirror3
let margins[3] = mirror4
let margins[4] = cascode1
let margins[5] = cascode2
let margins[6] = cascode3
let margins[7] = cascode4
let sat_margin_mv = minimum(margins) * 1000
echo "sat_margin_mv = $&sat_margin_mv"
set settled1 = "$&i(vl1)"
set settled2 = "$&i(vl2)"
set settled3 = "$&i(vl3)"
set settled4 = "$&i(vl4)"

* Compliance: the lowest output voltage at which every output is within 1% of
* its ratio, looking down from 1.6 V.
dc Vsweep 0.1 1.6 0.005
let ratio1 = abs(i(vm1) / $want1 - 1)
let ratio2 = abs(i(vm2) / $want2 - 1)
let ratio3 = abs(i(vm3) / $want2 - 1)
let ratio4 = abs(i(vm4) / $want2 - 1)
let worst = ratio1
let worst = worst + (ratio2 - worst) * (ratio2 gt worst)
let worst = worst + (ratio3 - worst) * (ratio3 gt worst)
let worst = worst + (ratio4 - worst) * (ratio4 gt worst)
let top = length(worst) - 1
let low_index = top
while low_index > 0
  if worst[low_index - 1] gt 0.01
    break
  end
  let low_index = low_index - 1
end
if worst[top] gt 0.01
  echo the swept bank misses 1% even at the supply
  quit 1
end
let compliance_mv = v(out)[low_index] * 1000
echo "compliance_mv = $&compliance_mv"

* start-up from a supply ramp with every node at 0 V
tran 5n 6u
let late = length(time) - 1
let final1 = i(vl1)
let final2 = i(vl2)
let final3 = i(vl3)
let final4 = i(vl4)
let step1 = abs(final1[late] / $settled1 - 1)
let step2 = abs(final2[late] / $settled2 - 1)
let step3 = abs(final3[late] / $settled3 - 1)
let step4 = abs(final4[late] / $settled4 - 1)
let startup = step1
let startup = startup + (step2 - startup) * (step2 gt startup)
let startup = startup + (step3 - startup) * (step3 gt startup)
let startup = startup + (step4 - startup) * (step4 gt startup)
let startup_err_pct = startup * 100
echo "startup_err_pct = $&startup_err_pct"
.endc
.end
