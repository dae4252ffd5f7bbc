* Channel 4's slot on transistors, biased from the bank at mirror ratio k_slot
* The model bench puts the corner's header and the cells in front of this deck.

.param k_slot=7 extend=0
.param hold=50n slot=90n edge=0.2n
.param open2={hold + 100n} open3={hold + 200n} open4={hold + 300n}
* The design's boost group, k1 - k2 units. The include is found through
* ngspice's sourcepath, which signoff sets to the project's root.
.include spice/bank_ratios.inc
.param boost_units={k1 - k2}
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 50
Ccm vcm 0 2p

* Bank at k_slot from the own groups: channel 4, and channel 3 that loads the
* converter before it through the slots of channels 2 and 3. Every first is
* low, so the boost group is left off, and it keeps the design's size because
* a group of no units is not a device.
Iref vdd iref {iref}
xbank iref ibias_unused1 ibias_unused2 ibias_load ibias_dut vdd vdd vdd vdd 0 0 0 0 vdd 0 bias_bank
+ k1={k_slot + boost_units} k2={k_slot}
Rdummy1 ibias_unused1 vdd 1k
Rdummy2 ibias_unused2 vdd 1k

* Full scale on channel 4, the opposite on the SHA before it, each through the
* 500 Ohm front end and the pad's 1 kOhm
V4p src4p 0 1.05
V4n src4n 0 0.55
V3p src3p 0 0.55
V3n src3n 0 1.05
R4p src4p in4p 1.5k
R4n src4n in4n 1.5k
R3p src3p in3p 1.5k
R3n src3n in3n 1.5k

* One hold, with slots two to four, through phase_gen
Vtrk trk_src 0 PWL(0 {vdd} {hold} {vdd} {hold + edge} 0)
Vsel2 sel2_src 0 PWL(0 0 {open2} 0 {open2 + edge} {vdd} {open2 + slot} {vdd} {open2 + slot + edge} 0)
Vsel3 sel3_src 0 PWL(0 0 {open3} 0 {open3 + edge} {vdd} {open3 + slot} {vdd} {open3 + slot + edge} 0)
Vsel4 sel4_src 0 PWL(0 0 {open4} 0 {open4 + edge} {vdd} {open4 + slot + extend} {vdd}
+ {open4 + slot + extend + edge} 0)
Rtrk trk_src trk 200
Rsel2 sel2_src sel2 200
Rsel3 sel3_src sel3 200
Rsel4 sel4_src sel4 200
Vsel0 sel0 0 0
Rsel1 sel0 sel1 200
xphase trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd 0 phase_gen

xsha4 in4p in4n hold4p hold4n vcm ibias_dut p1p p1pb p1 p1b p2 p2b vdd 0 sha
xsha3 in3p in3n hold3p hold3n vcm ibias_load p1p p1pb p1 p1b p2 p2b vdd 0 sha
xmux hold3p hold3n hold3p hold3n hold3p hold3n hold4p hold4n
+ en1 en1b en2 en2b en3 en3b en4 en4b outp outn vdd 0 outmux

* phase lines of the two other SHAs, and wires as in the top netlist
Cp1p p1p 0 0.15p
Cp1pb p1pb 0 0.15p
Cp1 p1 0 0.15p
Cp1b p1b 0 0.15p
Cp2 p2 0 0.15p
Cp2b p2b 0 0.15p
Cwire_hold4p hold4p 0 {wire_hold}
Cwire_hold4n hold4n 0 {wire_hold}
Cwire_hold3p hold3p 0 {wire_hold}
Cwire_hold3n hold3n 0 {wire_hold}
Cwire_outp outp 0 {wire_out}
Cwire_outn outn 0 {wire_out}

* converter load
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.option klu

.control
set num_threads=1
save outp outn hold4p hold4n en2 en3 en4 vdd

* Each ratio is run with the normal slot and the slot extended by 400 ns, and
* the read is the load 2 ns after en4 falls.
foreach ratio $model_ratios
  alterparam k_slot = $ratio
  let reads = vector(2)
  let index = 0
  foreach extension 0 400n
    alterparam extend = $extension
    reset
    tran 0.1n 865n 0 0.5n
    let half_supply = v(vdd)[0] / 2
    let fall = -1
    let rise = -1
    meas tran fall when v(en4)=$&half_supply fall=1
    meas tran rise when v(en4)=$&half_supply rise=1
    if fall < 0
      echo en4 never fell at ratio $ratio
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
    if index = 1
      let before = -1e30
      let earlier = -1e30
      let t_before = fall - 1n
      let t_earlier = fall - 101n
      meas tran before find deviation at=$&t_before
      meas tran earlier find deviation at=$&t_earlier
      if before < -1e29 | earlier < -1e29
        echo the reads of the extended slot failed at ratio $ratio
        quit 1
      end
      let charge_mv = (read - before) * 1000
      let droop_uv = (before - earlier) * 4e6
      echo slot ratio $ratio charge_mv $&charge_mv droop_uv $&droop_uv
    end
    if index = 0
      let start = -1e30
      let t_before = rise - 1n
      meas tran start find difference at=$&t_before
      let opening_mv = (start + 0.5) * 1000
      if abs(opening_mv) > 5
        echo the slot did not open from the opposite full scale at ratio $ratio
        quit 1
      end
      foreach channel 2 3
        let open_other = -1
        let close_other = -1
        meas tran open_other when v(en$channel)=$&half_supply rise=1
        meas tran close_other when v(en$channel)=$&half_supply fall=1
        if open_other < 0 | close_other < 0
          echo en$channel has no edge at ratio $ratio
          quit 1
        end
        echo slot channel $channel ratio $ratio open $&open_other close $&close_other
      end
      echo slot channel 4 ratio $ratio open $&rise close $&fall
      let load_v = difference
      let output_v = v(hold4p) - v(hold4n)
      set wr_singlescale
      set wr_vecnames
      wrdata slot_$ratio load_v output_v
    end
    let index = index + 1
  end
  let err_uv = (reads[0] - reads[1]) * 1e6
  echo slot ratio $ratio err_uv $&err_uv
end
.endc
.end
