* samux4 bias bank: ratios, output compliance and start-up

* supply and reference, ramped together for the start-up run
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Iref vdd iref dc {iref} pwl(0 0 2u {iref})

* bank with its outputs on a swept source
Vsweep sweep 0 0
Eout out 0 sweep 0 {vdd}
Vm1 out o1 0
Vm2 out o2 0
Vm3 out o3 0
Vm4 out o4 0
xswept iref o1 o2 o3 o4 vdd 0 bias_bank

* second bank loaded by OTA-like PMOS references
Iref2 vdd iref2 dc {iref} pwl(0 0 2u {iref})
xloaded iref2 l1 l2 l3 l4 vdd 0 bias_bank
Vl1 load1 l1 0
Vl2 load2 l2 0
Vl3 load3 l3 0
Vl4 load4 l4 0
Xp1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
Xp2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
Xp3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
Xp4 load4 load4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7

.control
set num_threads=1
save v(out) v(vdd) i(vm1) i(vm2) i(vm3) i(vm4) v(load1) i(vl1) i(vl2) i(vl3) i(vl4)

* loaded operating point
op
let ibias1_ua = i(vl1) * 1e6
let ibias2_ua = i(vl2) * 1e6
let ibias3_ua = i(vl3) * 1e6
let ibias4_ua = i(vl4) * 1e6
let load1_v = v(load1)
print load1_v
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "ibias3_ua = $&ibias3_ua"
echo "ibias4_ua = $&ibias4_ua"
set settled1 = $&ibias1_ua
set settled2 = $&ibias2_ua
set settled3 = $&ibias3_ua
set settled4 = $&ibias4_ua

* compliance sweep up to the supply
dc Vsweep 0.15 1 0.005
let ratio1 = i(vm1) / 100u - 1
let ratio2 = i(vm2) / 60u - 1
let ratio3 = i(vm3) / 60u - 1
let ratio4 = i(vm4) / 60u - 1
let worst = abs(ratio1)
let worst = worst + (abs(ratio2) - worst) * (abs(ratio2) gt worst)
let worst = worst + (abs(ratio3) - worst) * (abs(ratio3) gt worst)
let worst = worst + (abs(ratio4) - worst) * (abs(ratio4) gt worst)
let inside = v(out) ge 0.5
let err_pct = vecmax(worst * inside) * 100
let low_index = 0
let k = 0
while k < length(inside)
  if inside[k] eq 0
    let low_index = k + 1
  end
  let k = k + 1
end
let err_low_pct = worst[low_index] * 100
let err_high_pct = worst[length(worst) - 1] * 100
echo "err_pct = $&err_pct"
echo "err_low_pct = $&err_low_pct"
echo "err_high_pct = $&err_high_pct"

* start-up from a supply ramp with every node at 0 V
tran 5n 6u
let late = length(time) - 1
let final1 = i(vl1) * 1e6
let final2 = i(vl2) * 1e6
let final3 = i(vl3) * 1e6
let final4 = i(vl4) * 1e6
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
