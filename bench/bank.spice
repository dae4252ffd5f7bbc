* samux4 bias bank at the OTAs' bias inputs: ratios, saturation, switches, compliance, start-up and wake-up

.include ../spice/bank_ratios.inc

* Test sequence. first1 to first4 pick the boosted output (boost1 to boost4 as
* 0 or 1). With wake = 0 the supply, the reference and the mode inputs ramp up
* together from 0 V. With wake = 1 the bank starts settled in standby and
* every on, with the boosted first, rises in 1 ns at 300 ns.
.param wake=0
.param boost1=1 boost2=0 boost3=0 boost4=0
.param mode_at={wake ? 300n : 0}
.param mode_rise={wake ? 1n : 200n}

* supply and reference
Vdd vdd 0 dc {vdd} pwl(0 {wake*vdd} 200n {vdd})
Iref vdd iref dc {iref} pwl(0 {wake*iref} 200n {iref})
Vsupply vdd vdd_bank 0

* mode inputs
Von on 0 dc {vdd} pwl(0 0 {mode_at} 0 {mode_at + mode_rise} {vdd})
Vfirst1 first1 0 dc {boost1*vdd} pwl(0 0 {mode_at} 0 {mode_at + mode_rise} {boost1*vdd})
Vfirst2 first2 0 dc {boost2*vdd} pwl(0 0 {mode_at} 0 {mode_at + mode_rise} {boost2*vdd})
Vfirst3 first3 0 dc {boost3*vdd} pwl(0 0 {mode_at} 0 {mode_at + mode_rise} {boost3*vdd})
Vfirst4 first4 0 dc {boost4*vdd} pwl(0 0 {mode_at} 0 {mode_at + mode_rise} {boost4*vdd})

* bank loaded by four OTAs in hold, outputs held at vcm on Co
xbank iref l1 l2 l3 l4 on on on on first1 first2 first3 first4 vdd_bank 0 bias_bank k1={k1} k2={k2}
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

* second bank with its outputs on a swept source, for the compliance, four
* channels on and output 1 boosted
Iref2 vdd iref2 dc {iref} pwl(0 {wake*iref} 200n {iref})
xswept iref2 o1 o2 o3 o4 vdd vdd vdd vdd vdd 0 0 0 vdd 0 bias_bank k1={k1} k2={k2}
Vsweep sweep 0 0
Eout out 0 sweep 0 1
Vm1 out o1 0
Vm2 out o2 0
Vm3 out o3 0
Vm4 out o4 0

* The switches' few tens of ohms make a pole far faster than any time step,
* on which trapezoidal integration rings in the output currents by a few
* percent. Gear integration damps it.
.option method=gear

* In standby every switch is open, and at ss_cold the operating point before
* the wake-up converged only through ngspice's transient fallback. A 1 TOhm
* shunt on every node, far below any junction's leakage, gives it a path.
.option rshunt=1e12

.control
set num_threads=1
save v(out) v(k1) v(k2) v(vdd) v(iref) v(first1) v(first2) v(first3) v(first4)
save v(bias1) v(bias2) v(bias3) v(bias4) v(xbank.drain1) v(xbank.drain2) v(xbank.drain3) v(xbank.drain4)
save v(xbank.drain_boost) v(xbank.ref) v(xbank.tail1) v(xbank.tail_boost) v(xbank.vcasc)
save i(vl1) i(vl2) i(vl3) i(vl4) i(vm1) i(vm2) i(vm3) i(vm4) i(vsupply)

* Operating point with every output on, output 1 boosted, then output 3.
* Each output's ratio is k1 where its first is high and k2 elsewhere.
set errors = ( )
set drops = ( )
set loads = ( )
set margins = ( )
foreach boosted 1 3
  alterparam boost1 = 0
  alterparam boost3 = 0
  alterparam boost$boosted = 1
  reset
  op
  echo boost on output $boosted, outputs at $&v(bias1) $&v(bias2) $&v(bias3) $&v(bias4) V
  let reference = @iref[dc]
  foreach output 1 2 3 4
    let ratio = v(k2) + (v(k1) - v(k2)) * v(first$output) / v(vdd)
    let error = (i(vl$output) / (ratio * reference) - 1) * 100
    let drop = (v(bias$output) - v(xbank.drain$output)) * 1000
    echo output $output: ratio $&ratio, error $&error %, own switch drop $&drop mV
    set errors = ( $errors "$&error" )
    set drops = ( $drops "$&drop" )
    let load = v(bias$output)
    set loads = ( $loads "$&load" )
  end
  let drop = (v(bias$boosted) - v(xbank.drain_boost)) * 1000
  echo boost path to output $boosted: drop $&drop mV
  set drops = ( $drops "$&drop" )

  * saturation of the output mirrors and cascodes, every group conducting
  set group = ( )
  let margin = @m.xbank.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xmboost.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmboost.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xmc3.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc3.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xmc4.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmc4.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  let margin = @m.xbank.xmcboost.msky130_fd_pr__nfet_01v8[vds] - @m.xbank.xmcboost.msky130_fd_pr__nfet_01v8[vdsat]
  set group = ( $group "$&margin" )
  echo Vds - Vdsat of M1 to M4, MBOOST, MC1 to MC4, MCBOOST: $group V
  set margins = ( $margins $group )
  echo reference at $&v(xbank.ref) V, tails at $&v(xbank.tail1) $&v(xbank.tail_boost) V, vcasc $&v(xbank.vcasc) V

  * settled outputs with output 1 boosted, for the transients
  if $boosted = 1
    set settled1 = "$&i(vl1)"
    set settled2 = "$&i(vl2)"
    set settled3 = "$&i(vl3)"
    set settled4 = "$&i(vl4)"
    set reference = "$&reference"
  end
end

if $#errors < 8 or $#margins < 20
  echo the operating points did not run for both boosted outputs
  quit 1
end
let err_pct = 0
foreach value $errors
  if abs($value) > err_pct
    let err_pct = abs($value)
  end
end
let switch_drop_mv = 0
foreach value $drops
  if $value > switch_drop_mv
    let switch_drop_mv = $value
  end
end
let load_min_mv = 10000
foreach value $loads
  if $value * 1000 < load_min_mv
    let load_min_mv = $value * 1000
  end
end
let sat_margin_mv = 10000
foreach value $margins
  if $value * 1000 < sat_margin_mv
    let sat_margin_mv = $value * 1000
  end
end
echo "err_pct = $&err_pct"
echo "switch_drop_mv = $&switch_drop_mv"
echo "load_min_mv = $&load_min_mv"
echo "sat_margin_mv = $&sat_margin_mv"

* Compliance: the lowest output voltage at which every output is within 1% of
* its current at 1.6 V, looking down from there. The ratio itself is err_pct's
* figure, so a bank whose ratios are off still gets a compliance.
alterparam boost1 = 1
alterparam boost3 = 0
reset
dc Vsweep 0.1 1.6 0.005
let top = length(v(out)) - 1
let ratio1 = abs(i(vm1) / i(vm1)[top] - 1)
let ratio2 = abs(i(vm2) / i(vm2)[top] - 1)
let ratio3 = abs(i(vm3) / i(vm3)[top] - 1)
let ratio4 = abs(i(vm4) / i(vm4)[top] - 1)
let worst = ratio1
let worst = worst + (ratio2 - worst) * (ratio2 gt worst)
let worst = worst + (ratio3 - worst) * (ratio3 gt worst)
let worst = worst + (ratio4 - worst) * (ratio4 gt worst)
let low_index = top
while low_index > 0
  if worst[low_index - 1] gt 0.01
    break
  end
  let low_index = low_index - 1
end
let compliance_mv = v(out)[low_index] * 1000
echo "compliance_mv = $&compliance_mv"

* Start-up from a 200 ns supply ramp with every node at 0 V: the time until
* every output stays within 1% of its settled current
tran 2n 4u 0 10n
let step1 = abs(i(vl1) / $settled1 - 1)
let step2 = abs(i(vl2) / $settled2 - 1)
let step3 = abs(i(vl3) / $settled3 - 1)
let step4 = abs(i(vl4) / $settled4 - 1)
let apart = step1
let apart = apart + (step2 - apart) * (step2 gt apart)
let apart = apart + (step3 - apart) * (step3 gt apart)
let apart = apart + (step4 - apart) * (step4 gt apart)
let late = length(apart) - 1
if apart[late] gt 0.01
  echo the bank has not started within 4 us
  quit 1
end
let index = late
while index > 0
  if apart[index - 1] gt 0.01
    break
  end
  let index = index - 1
end
let start_us = time[index] * 1e6
let startup_err_pct = apart[late] * 100
echo "start_us = $&start_us"
echo "startup_err_pct = $&startup_err_pct"

* Wake-up: settled in standby, then four channels on with output 1 boosted
alterparam wake = 1
reset
tran 1n 1.8u 0 5n
let gate_rest = -1
let gate_high = -1
let gate_low = -1
let standby = -1
meas tran gate_rest find v(iref) at=299n
meas tran gate_high max v(iref) from=300n to=1.8u
meas tran gate_low min v(iref) from=300n to=1.8u
meas tran standby avg i(vsupply) from=100n to=290n
if gate_rest < 0 or gate_high < 0 or gate_low < 0 or standby < 0
  echo the wake-up measures failed
  quit 1
end
let rise = gate_high - gate_rest
let fall = gate_rest - gate_low
let gate_move_mv = 1000 * (rise + (fall - rise) * (fall gt rise))
let step1 = abs(i(vl1) / $settled1 - 1)
let step2 = abs(i(vl2) / $settled2 - 1)
let step3 = abs(i(vl3) / $settled3 - 1)
let step4 = abs(i(vl4) / $settled4 - 1)
let apart = step1
let apart = apart + (step2 - apart) * (step2 gt apart)
let apart = apart + (step3 - apart) * (step3 gt apart)
let apart = apart + (step4 - apart) * (step4 gt apart)
let late = length(apart) - 1
if apart[late] gt 0.01
  echo the outputs have not settled 1.5 us after the wake-up
  quit 1
end
let index = late
while index > 0
  if apart[index - 1] gt 0.01
    break
  end
  let index = index - 1
end
let wake_us = (time[index] - 300n) * 1e6

* Standby supply: the cascode-bias branches at the bank's supply pin, plus
* the reference current that the bank sinks from the same supply
let standby_ua = (standby + $reference) * 1e6
let standby_iref = standby_ua / ($reference * 1e6)
echo "gate_move_mv = $&gate_move_mv"
echo "wake_us = $&wake_us"
echo "standby_ua = $&standby_ua"
echo standby supply in units of iref: $&standby_iref
.endc
.end
