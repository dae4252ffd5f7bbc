* Channel 1's slot on transistors, the flip from track, biased from the bank at mirror ratio k_slot
* The model bench puts the corner's header and the cells in front of this deck.

.param k_slot=14 extend=0
.param hold=50n slot=90n edge=0.2n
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

* Full scale on channel 1 through the 500 Ohm front end and the pad's 1 kOhm
V1p src1p 0 1.05
V1n src1n 0 0.55
R1p src1p in1p 1.5k
R1n src1n in1n 1.5k

* Track, then one hold with channel 1's slot, through phase_gen
Vtrk trk_src 0 PWL(0 {vdd} {hold} {vdd} {hold + edge} 0)
Vsel1 sel1_src 0 PWL(0 0 {hold} 0 {hold + edge} {vdd} {hold + slot + extend} {vdd}
+ {hold + slot + extend + edge} 0)
Rtrk trk_src trk 200
Rsel1 sel1_src sel1 200
Vsel0 sel0 0 0
Rsel2 sel0 sel2 200
Rsel3 sel0 sel3 200
Rsel4 sel0 sel4 200
xphase trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

xsha1 in1p in1n hold1p hold1n vcm ibias_dut p1p p1pb p1 p1b p2 p2b vdd 0 sha

* The other branches hold the opposite full scale, which channel 4 of the
* frame before left on the load.
Vother_p other_p 0 0.55
Vother_n other_n 0 1.05
xmux hold1p hold1n other_p other_n other_p other_n other_p other_n
+ en1 en1b en2 en2b en3 en3b en4 en4b outp outn vdd 0 outmux
.ic v(outp)=0.55 v(outn)=1.05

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

* converter load
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.option klu

.control
set num_threads=1
save outp outn hold1p hold1n p2 en1 vdd

* Each ratio is run with the normal slot and the slot extended by 400 ns.
* The window runs from p2 closing to the read, 2 ns after en1 falls.
foreach ratio $model_ratios
  alterparam k_slot = $ratio
  let reads = vector(2)
  let index = 0
  foreach extension 0 400n
    alterparam extend = $extension
    reset
    tran 0.1n 600n 0 0.5n
    let half_supply = v(vdd)[0] / 2
    let start = -1
    let open = -1
    let fall = -1
    meas tran start when v(p2)=$&half_supply rise=1
    meas tran open when v(en1)=$&half_supply rise=1
    meas tran fall when v(en1)=$&half_supply fall=1
    if start < 0 | open < 0 | fall < 0
      echo p2 or en1 has no edge at ratio $ratio
      quit 1
    end
    let difference = v(outp) - v(outn)
    * meas keeps seven digits, so the reads are taken against full scale to
    * keep a tenth of a microvolt from being the figure's resolution
    let deviation = difference - 0.5
    let t_read = fall + 2n
    let read = -1e30
    meas tran read find deviation at=$&t_read
    if read < -1e29
      echo the read failed at ratio $ratio
      quit 1
    end
    let reads[index] = read
    if index = 0
      let before = -1e30
      let t_before = open - 1n
      meas tran before find difference at=$&t_before
      let opening_mv = (before + 0.5) * 1000
      if abs(opening_mv) > 5
        echo the slot did not open from the opposite full scale at ratio $ratio
        quit 1
      end
      echo flip ratio $ratio start $&start open $&open close $&fall read $&t_read
      let load_v = difference
      let output_v = v(hold1p) - v(hold1n)
      set wr_singlescale
      set wr_vecnames
      wrdata flip_$ratio load_v output_v
    end
    let index = index + 1
  end
  let err_uv = (reads[0] - reads[1]) * 1e6
  echo flip ratio $ratio err_uv $&err_uv
end
.endc
.end
