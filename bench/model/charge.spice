* Mux charge at the read over the swing, behind an SHA in hold biased from the bank at mirror ratio k_slot
* The model bench puts the corner's header and the cells in front of this deck.

.param k_slot=14 level=0
.param hold=60n slot=90n edge=0.2n
* The design's boost group, k1 - k2 units. The include is found through
* ngspice's sourcepath, which signoff sets to the project's root.
.include spice/bank_ratios.inc
.param boost_units={k1 - k2}
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 50
Ccm vcm 0 2p

* Bank at k_slot on output 1, which is read first and takes its own group
* and the boost together, as in the product. Every channel is on.
Iref vdd iref {iref}
xbank iref ibias_dut ibias_unused2 ibias_unused3 ibias_unused4 vdd vdd vdd vdd vdd 0 0 0 vdd 0 bias_bank
+ k1={k_slot} k2={k_slot - boost_units}
Rdummy2 ibias_unused2 vdd 1k
Rdummy3 ibias_unused3 vdd 1k
Rdummy4 ibias_unused4 vdd 1k

* Channel 1 at the level, a fraction of full scale, through the front end
* and the pad's 1 kOhm
V1p src1p 0 {0.8 + 0.25*level}
V1n src1n 0 {0.8 - 0.25*level}
R1p src1p in1p 1.5k
R1n src1n in1n 1.5k

* track, then one hold with channel 1's slot, through phase_gen
Vtrk trk_src 0 PWL(0 {vdd} {hold} {vdd} {hold + edge} 0)
Vsel1 sel1_src 0 PWL(0 0 {hold} 0 {hold + edge} {vdd} {hold + slot} {vdd} {hold + slot + edge} 0)
Rtrk trk_src trk 200
Rsel1 sel1_src sel1 200
Vsel0 sel0 0 0
Rsel2 sel0 sel2 200
Rsel3 sel0 sel3 200
Rsel4 sel0 sel4 200
xphase trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

xsha1 in1p in1n hold1p hold1n vcm ibias_dut p1p p1pb p1 p1b p2 p2b vdd 0 sha

* the other branches, and the load, at the opposite value
Vother_p other_p 0 {0.8 - 0.25*level}
Vother_n other_n 0 {0.8 + 0.25*level}
xmux hold1p hold1n other_p other_n other_p other_n other_p other_n
+ en1 en1b en2 en2b en3 en3b en4 en4b outp outn vdd 0 outmux
.ic v(outp)={0.8 - 0.25*level} v(outn)={0.8 + 0.25*level}

* phase lines of the three other SHAs, and wires as in the top netlist
Cp1p p1p 0 0.225p
Cp1pb p1pb 0 0.225p
Cp1 p1 0 0.225p
Cp1b p1b 0 0.225p
Cp2 p2 0 0.225p
Cp2b p2b 0 0.225p
Cwire_hold1p hold1p 0 {wire_hold}
Cwire_hold1n hold1n 0 {wire_hold}
Cwire_outp outp 0 {wire_out}
Cwire_outn outn 0 {wire_out}

xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.option klu

.control
set num_threads=1
save outp outn en1 vdd

* The step is the load's move from 1 ns before en1 falls to the read 2 ns
* after, with phase_gen's own edges.
foreach ratio $model_ratios
  alterparam k_slot = $ratio
  foreach fraction -1 -0.5 0 0.5 1
    alterparam level = $fraction
    reset
    tran 0.1n 170n 0 0.5n
    let half_supply = v(vdd)[0] / 2
    let fall = -1
    meas tran fall when v(en1)=$&half_supply fall=1
    if fall < 0
      echo en1 never fell at ratio $ratio, level $fraction
      quit 1
    end
    let difference = v(outp) - v(outn)
    let before = -1e30
    let after = -1e30
    let t_before = fall - 1n
    let t_after = fall + 2n
    meas tran before find difference at=$&t_before
    meas tran after find difference at=$&t_after
    if before < -1e29 | after < -1e29
      echo the reads failed at ratio $ratio, level $fraction
      quit 1
    end
    let step_mv = (after - before) * 1000
    echo charge ratio $ratio level $fraction output $&before step_mv $&step_mv
  end
end
.endc
.end
