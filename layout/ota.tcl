# Folded-cascode OTA of the SHA slice, drawn as cell sha_ota.

# Every device is a kit generator cell with its own guard ring. Wires run on
# met2 horizontally across the devices and on met1 vertically in the channels
# beside them, so nothing above met2 is used.

# Gap between neighbouring guard rings, centre to centre. Rings are never
# shared, because the contacts of two rings of unequal length do not line up
# on a common edge. 0.6 um leaves 0.43 um between the taps.
set ota_gap 0.6

# Geometry of a generator cell

# The offsets follow the kit's MOS generator with a guard ring placed at its
# lower left ring centre: the first column is 0.57 um inside the ring,
# fingers repeat at L + 0.29 um, gate pads are 0.51 um inside the ring and
# 0.275 um (nfet) or 0.32 um (pfet) from the diffusion.

# Width between the guard ring centres
proc ota_span {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.14}]
}

proc ota_device {name model w l nf x y args} {
    global ota_dev
    box [ota_um $x] [ota_um $y] [ota_um $x] [ota_um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100 {*}$args
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $model]} {set poly 0.32} else {set poly 0.275}
    set ota_dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        poly $poly width [ota_span $l $nf] \
        height [expr {$w + 1.02 + 2 * $poly}]]
}

proc ota_get {name key} {
    global ota_dev
    return [dict get $ota_dev($name) $key]
}

# Source or drain column k (0 to nf), gate k (1 to nf)
proc ota_col {name k} {
    return [expr {[ota_get $name x] + 0.57 + $k * [ota_get $name pitch]}]
}

proc ota_gate {name k} {
    return [expr {[ota_get $name x] + 0.57 + ($k - 0.5) * [ota_get $name pitch]}]
}

proc ota_left {name} {return [ota_get $name x]}
proc ota_right {name} {return [expr {[ota_get $name x] + [ota_get $name width]}]}
proc ota_bottom {name} {return [ota_get $name y]}
proc ota_top {name} {return [expr {[ota_get $name y] + [ota_get $name height]}]}

# Track at a height above the bottom of the diffusion
proc ota_track {name rise} {
    return [expr {[ota_get $name y] + 0.51 + [ota_get $name poly] + $rise}]
}

proc ota_pad_bottom {name} {return [expr {[ota_get $name y] + 0.51}]}

proc ota_pad_top {name} {
    return [expr {[ota_track $name [ota_get $name w]] + [ota_get $name poly]}]
}

# Drawing primitives

# Coordinates snap to the 5 nm grid
proc ota_um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc ota_rect {layer x1 y1 x2 y2} {
    box [ota_um [expr {min($x1, $x2)}]] [ota_um [expr {min($y1, $y2)}]] \
        [ota_um [expr {max($x1, $x2)}]] [ota_um [expr {max($y1, $y2)}]]
    paint $layer
}

proc ota_hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    ota_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc ota_vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    ota_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via from met1 to met2. The met1 pad is stretched along the met1 it lands on
# (v for a column or channel, h for a gate pad), where the extra 0.03 um of
# enclosure fits.
proc ota_via {x y {along v}} {
    if {$along eq "v"} {
        ota_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        ota_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    ota_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ota_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Met2 strap at a device track with vias on the listed columns, running on
# from the outermost via to the given x limits
proc ota_strap {name y columns {from {}} {to {}}} {
    set xs {}
    foreach k $columns {
        set x [ota_col $name $k]
        ota_via $x $y
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$from ne {}} {set left [expr {min($left, $from)}]}
    if {$to ne {}} {set right [expr {max($right, $to)}]}
    ota_hwire metal2 $left $right $y
}

# Met1 bar over the gate pads of fingers first to last on one side
proc ota_bar {name side first last} {
    if {$side eq "top"} {set y [ota_pad_top $name]} else {set y [ota_pad_bottom $name]}
    set half [expr {([ota_get $name l] - 0.04) / 2.0}]
    ota_hwire metal1 [expr {[ota_gate $name $first] - $half}] \
        [expr {[ota_gate $name $last] + $half}] $y 0.23
    return $y
}

# Vias from a gate bar or pad row to met2
proc ota_gate_vias {name side fingers} {
    if {$side eq "top"} {set y [ota_pad_top $name]} else {set y [ota_pad_bottom $name]}
    foreach k $fingers {ota_via [ota_gate $name $k] $y h}
    return $y
}

# Via onto the met1 of a guard ring side
proc ota_ring_via {name side y} {
    if {$side eq "left"} {set x [ota_left $name]} else {set x [ota_right $name]}
    ota_via $x $y
}

# Met1 from a column to its own guard ring side, over the diffusion
proc ota_ring_tie {name k side} {
    set x [ota_col $name $k]
    if {$side eq "left"} {set ring [ota_left $name]} else {set ring [ota_right $name]}
    set low [ota_track $name 0]
    ota_rect metal1 $x $low $ring [expr {$low + [ota_get $name w]}]
}

# Met1 from a dummy gate pad to its guard ring side
proc ota_dummy_tie {name finger side pad} {
    if {$pad eq "top"} {set y [ota_pad_top $name]} else {set y [ota_pad_bottom $name]}
    if {$side eq "left"} {set ring [ota_left $name]} else {set ring [ota_right $name]}
    ota_hwire metal1 [ota_gate $name $finger] $ring $y 0.23
}

# Diode: a drain column joined to the gate pad next to it
proc ota_diode {name k finger pad} {
    if {$pad eq "top"} {
        set y [ota_pad_top $name]
        set edge [ota_track $name [ota_get $name w]]
    } else {
        set y [ota_pad_bottom $name]
        set edge [ota_track $name 0]
    }
    set x [ota_col $name $k]
    ota_rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y - 0.115)}] \
        [expr {$x + 0.115}] [expr {max($edge, $y + 0.115)}]
    ota_hwire metal1 $x [ota_gate $name $finger] $y 0.23
}

# Vertical met1 track through vias at the listed heights
proc ota_channel {x heights} {
    foreach y $heights {ota_via $x $y}
    ota_vwire metal1 $x [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
}

# Port label on a small square of metal at the cell edge
proc ota_port {name layer x y} {
    global ota_pin
    box [ota_um [expr {$x - 0.15}]] [ota_um [expr {$y - 0.15}]] \
        [ota_um [expr {$x + 0.15}]] [ota_um [expr {$y + 0.15}]]
    label $name c $layer
    port make
    set ota_pin($name) [list [format %.3f $x] [format %.3f $y] $layer]
}

proc ota_draw {} {
    global ota_gap ota_pin ota_size
    array unset ota_pin
    set gap $ota_gap
    set previous [cellname list self]

    # A second call redraws the cell from empty
    load sha_ota -silent
    box -1000um -1000um 1000um 1000um
    select area
    delete
    erase *

    # Floorplan

    # NMOS rows stand on the vss strap and PMOS rows hang from the vdd strap.
    # The cascode pairs are mirrored about x = centre with room between them
    # for the two output tracks. Five channel tracks run up the left side of
    # the widest row and three up the right side.
    set pitch 0.9                   ;# 0.4 um tracks, 0.5 um apart
    set half_row [expr {1.5 + $gap + [ota_span 1.5 15] + [ota_span 1 10]}]
    set centre [expr {$half_row + 6 * $pitch}]
    set width [expr {$centre + $half_row + 4 * $pitch}]
    set bottom_ring 2.3             ;# ring inside the top of a 2.4 um vss strap

    # Finger widths are the schematic's W/nf

    # CMFB sinks M10 (A) and M11 (B), ABBAABBA, a dummy at each end
    ota_device sink nfet_01v8 2.5 2 18 [expr {$centre - [ota_span 2 18] / 2}] $bottom_ring

    set row [expr {[ota_top sink] + $gap}]

    # Input pair M1 (A) and M2 (B), ABBA, a dummy at each end
    ota_device pair nfet_01v8_lvt 10 0.5 10 [expr {$centre - [ota_span 0.5 10] / 2}] $row

    # Tail M3 with M18 and the diode M15 as its edge fingers
    ota_device tail nfet_01v8 8 1 12 [expr {[ota_left pair] - $gap - [ota_span 1 12]}] $row

    # cmref replica M22 and M23, and the cascode bias diode M17
    ota_device replica_casc nfet_01v8 4 0.5 2 [expr {[ota_right pair] + $gap}] $row
    ota_device replica_sink nfet_01v8 2 2 2 [expr {[ota_right replica_casc] + $gap}] $row
    ota_device casc_diode nfet_01v8 1 1.85 1 [expr {[ota_right replica_sink] + $gap}] $row

    set row [expr {[ota_top pair] + $gap}]

    # NMOS cascodes M8 and M9
    ota_device casc_p nfet_01v8 4 0.5 10 [expr {$centre - 1.5 - [ota_span 0.5 10]}] $row
    ota_device casc_n nfet_01v8 4 0.5 10 [expr {$centre + 1.5}] $row

    # Two output tracks leave between the nmos and pmos rows
    set row [expr {[ota_top casc_p] + 3.0}]

    # PMOS cascodes M6 and M7, with M13 split in two halves outside them.
    # All three keep 8 um fingers, so the row has one height.
    ota_device pcasc_p pfet_01v8_lvt 8 1.5 15 [expr {$centre - 1.5 - [ota_span 1.5 15]}] $row
    ota_device pcasc_n pfet_01v8_lvt 8 1.5 15 [expr {$centre + 1.5}] $row
    ota_device ref_casc_a pfet_01v8_lvt 8 1 10 [expr {[ota_left pcasc_p] - $gap - [ota_span 1 10]}] $row
    ota_device ref_casc_b pfet_01v8_lvt 8 1 10 [expr {[ota_right pcasc_n] + $gap}] $row

    set row [expr {[ota_top pcasc_p] + $gap}]

    # Fold sources M4 (A) and M5 (B) interdigitated, their reference M12 (C)
    # on both sides, the single-finger mirrors M14 and M16 as edge fingers
    ota_device fold pfet_01v8 10 1 32 [expr {$centre - [ota_span 1 32] / 2}] $row
    ota_device replica_fold pfet_01v8 10 1 1 [expr {[ota_right fold] + $gap}] $row
    ota_device replica_pcasc pfet_01v8_lvt 8 1 2 [expr {[ota_right replica_fold] + $gap}] $row
    ota_device pcasc_diode pfet_01v8_lvt 1.6 1 1 [expr {[ota_left fold] - $gap - [ota_span 1 1]}] $row

    set top_ring [ota_top fold]
    set height [expr {$top_ring + 2.4}]

    # Supply straps and one n-well over every pmos device

    ota_rect metal1 0 0 $width [expr {$bottom_ring + 0.115}]
    ota_rect metal1 0 [expr {$top_ring - 0.115}] $width $height
    ota_rect nwell [expr {[ota_left ref_casc_a] - 0.265}] [expr {[ota_bottom ref_casc_a] - 0.265}] \
        [expr {[ota_right ref_casc_b] + 0.265}] [expr {$top_ring + 0.265}]

    # Channel tracks beside the rows, risers beside the sinks

    set left_fold [expr {[ota_left ref_casc_a] - $pitch}]
    set left_vbpc [expr {$left_fold - $pitch}]
    set left_vbn [expr {$left_fold - 2 * $pitch}]
    set left_ref [expr {$left_fold - 3 * $pitch}]
    set left_ibias [expr {$left_fold - 4 * $pitch}]
    set right_fold [expr {[ota_right ref_casc_b] + $pitch}]
    set right_vbnc [expr {$right_fold + $pitch}]
    set right_cmref [expr {$right_fold + 2 * $pitch}]
    set riser_p [expr {[ota_left sink] - 1.5}]
    set riser_n [expr {[ota_right sink] + 1.5}]
    set vss_replica [expr {[ota_right sink] + 0.7}]
    set out_p [expr {$centre - 0.6}]
    set out_n [expr {$centre + 0.6}]

    # Sinks: sources and dummies to vss, drains out to the risers, gates
    # to cmctl
    set units {A B B A A B B A}
    set columns(A) {}
    set columns(B) {}
    for {set u 0} {$u < 8} {incr u} {
        lappend columns([lindex $units $u]) [expr {2 + 2 * $u}]
    }
    set sources {0 18}
    for {set k 1} {$k < 18} {incr k 2} {lappend sources $k}
    set y [ota_track sink 0.3]
    ota_strap sink $y $sources [ota_left sink] [ota_right sink]
    ota_ring_via sink left $y
    ota_ring_via sink right $y
    set sink_p_low [ota_track sink 1.0]
    ota_strap sink $sink_p_low $columns(A) $riser_p
    set sink_n_low [ota_track sink 1.7]
    ota_strap sink $sink_n_low $columns(B) {} $riser_n
    set y [ota_bar sink bottom 2 17]
    ota_gate_vias sink bottom {2 5 9 13 17}
    ota_hwire metal2 [ota_gate sink 2] $width $y
    ota_port cmctl metal2 [expr {$width - 0.15}] $y
    ota_dummy_tie sink 1 left top
    ota_dummy_tie sink 18 right top

    # Input pair: the tail takes every source and both outer columns. Each
    # dummy gate is tied to its own tail column, because LVS drops a dummy
    # only when all three terminals share a net.
    set tail_y [ota_track pair 1.0]
    ota_strap pair $tail_y {0 1 3 5 7 9 10}
    ota_strap tail $tail_y {2 4 6 8 10} {} [ota_col pair 0]
    set fold_p_pair [ota_track pair 7.0]
    ota_strap pair $fold_p_pair {4 6} $left_fold
    set fold_n_pair [ota_track pair 9.0]
    ota_strap pair $fold_n_pair {2 8} {} $right_fold
    set y [ota_gate_vias pair top {2 3 8 9}]
    ota_hwire metal2 0 [expr {[ota_gate pair 9] + 0.2}] $y
    ota_port inp metal2 0.15 $y
    set y [ota_gate_vias pair bottom {4 5 6 7}]
    ota_hwire metal2 0 [expr {[ota_gate pair 7] + 0.2}] $y
    ota_port inn metal2 0.15 $y
    ota_diode pair 0 1 bottom
    ota_diode pair 10 10 bottom

    # Tail: M18 drain at c0 (vbpc), sources to vss, M15 diode at c12 (vbn)
    set y [ota_track tail 3.0]
    ota_strap tail $y {1 3 5 7 9 11} [ota_left tail] [ota_right tail]
    ota_ring_via tail left $y
    ota_ring_via tail right $y
    ota_rect metal1 [expr {[ota_left tail] - 0.115}] [expr {[ota_bottom tail] + 0.5}] \
        [expr {[ota_left tail] + 0.115}] $bottom_ring
    set vbpc_tail [ota_track tail 5.0]
    ota_strap tail $vbpc_tail {0} $left_vbpc
    set vbn_tail [ota_bar tail top 1 12]
    ota_diode tail 12 12 top
    ota_gate_vias tail top {1 4 8 12}
    ota_hwire metal2 $left_vbn [ota_gate tail 12] $vbn_tail

    # Replica branch and M17
    set y [ota_track replica_casc 1.0]
    ota_via [ota_col replica_casc 1] $y
    ota_via [ota_col replica_sink 1] $y
    ota_hwire metal2 [ota_col replica_casc 1] [ota_col replica_sink 1] $y
    ota_ring_tie replica_sink 0 left
    ota_ring_tie replica_sink 2 right
    set cmref_low [ota_gate_vias replica_sink top {1 2}]
    ota_bar replica_sink top 1 2
    ota_via [ota_col replica_casc 0] $cmref_low
    ota_hwire metal2 [ota_col replica_casc 0] $width $cmref_low
    ota_port cmref metal2 [expr {$width - 0.15}] $cmref_low
    ota_via [ota_col replica_casc 2] $cmref_low
    ota_bar replica_casc top 1 2
    set vbnc_replica [ota_gate_vias replica_casc top {1}]
    ota_hwire metal2 [ota_gate replica_casc 1] $right_vbnc $vbnc_replica
    ota_diode casc_diode 0 1 bottom
    ota_ring_tie casc_diode 1 right
    set vbnc_diode [ota_gate_vias casc_diode top {1}]
    ota_hwire metal2 [ota_gate casc_diode 1] $right_vbnc $vbnc_diode
    set y [ota_track replica_sink 0.3]
    ota_ring_via replica_sink right $y
    ota_ring_via casc_diode right $y
    ota_hwire metal2 [ota_right replica_sink] $vss_replica $y
    ota_channel $vss_replica [list $bottom_ring $y]

    # NMOS cascodes: sink on the even columns, so both outer columns, and the
    # output on the odd ones
    set even {0 2 4 6 8 10}
    set odd {1 3 5 7 9}
    set sink_high [ota_track casc_p 1.0]
    ota_strap casc_p $sink_high $even $riser_p
    ota_strap casc_n $sink_high $even {} $riser_n
    ota_channel $riser_p [list $sink_p_low $sink_high]
    ota_channel $riser_n [list $sink_n_low $sink_high]
    set out_low [ota_track casc_p 3.0]
    ota_strap casc_p $out_low $odd {} $out_p
    ota_strap casc_n $out_low $odd $out_n
    ota_bar casc_p bottom 1 10
    ota_bar casc_n bottom 1 10
    ota_gate_vias casc_p bottom {1 4 7 10}
    set vbnc_casc [ota_gate_vias casc_n bottom {1 4 7 10}]
    ota_hwire metal2 [ota_gate casc_p 1] $right_vbnc $vbnc_casc

    # PMOS cascodes: fold side outward, output side inward. With 15 fingers
    # the outer column is a fold column and the inner one an output column,
    # so the even columns of pcasc_p and the odd ones of pcasc_n take the fold.
    set even {0 2 4 6 8 10 12 14}
    set odd {1 3 5 7 9 11 13 15}
    set fold_casc [ota_track pcasc_p 1.0]
    ota_strap pcasc_p $fold_casc $even $left_fold
    ota_strap pcasc_n $fold_casc $odd {} $right_fold
    set out_high [ota_track pcasc_p 3.0]
    ota_strap pcasc_p $out_high $odd {} $out_p
    ota_strap pcasc_n $out_high $even $out_n

    # Outputs: mirrored tracks down the centre, then out to the right edge
    set out_p_port [expr {[ota_top casc_p] + 1.0}]
    set out_n_port [expr {[ota_top casc_p] + 2.0}]
    ota_channel $out_p [list $out_low $out_p_port $out_high]
    ota_channel $out_n [list $out_low $out_n_port $out_high]
    ota_hwire metal2 $out_p $width $out_p_port
    ota_port outp metal2 [expr {$width - 0.15}] $out_p_port
    ota_hwire metal2 $out_n $width $out_n_port
    ota_port outn metal2 [expr {$width - 0.15}] $out_n_port

    # M13 halves: sources to ref_casc, drains to ibias, gates to vbpc
    set ref_low [ota_track ref_casc_a 5.0]
    ota_strap ref_casc_a $ref_low {0 2 4 6 8 10} $left_ref
    ota_strap ref_casc_b $ref_low {0 2 4 6 8 10} [ota_col ref_casc_a 10]
    set ibias_low [ota_track ref_casc_a 7.0]
    ota_strap ref_casc_a $ibias_low {1 3 5 7 9} $left_ibias
    ota_strap ref_casc_b $ibias_low {1 3 5 7 9} [ota_col ref_casc_a 9]
    # The cascode vias keep clear of the M19 and M21 gate drops
    foreach {name fingers} {ref_casc_a {1 4 7 10} pcasc_p {1 5 8 11 15}
            pcasc_n {1 5 8 11 15} ref_casc_b {1 4 7 10}} {
        set vbpc_row [ota_bar $name top 1 [ota_get $name nf]]
        ota_gate_vias $name top $fingers
    }
    ota_hwire metal2 $left_vbpc [ota_gate ref_casc_b 10] $vbpc_row

    # Fold row: A and B drains to the folds, C to ref_casc, odd columns to
    # vdd, M14 drain at c0 (vbn), M16 drain at c32 (vbnc)
    set units {C C A B B A A B B A A B C C C}
    set columns(A) {}
    set columns(B) {}
    set columns(C) {}
    for {set u 0} {$u < 15} {incr u} {
        lappend columns([lindex $units $u]) [expr {2 + 2 * $u}]
    }
    set sources {}
    for {set k 1} {$k < 32} {incr k 2} {lappend sources $k}
    set fold_p_high [ota_track fold 1.0]
    ota_strap fold $fold_p_high $columns(A) $left_fold
    set fold_n_high [ota_track fold 3.0]
    ota_strap fold $fold_n_high $columns(B) {} $right_fold
    set ref_high [ota_track fold 5.0]
    ota_strap fold $ref_high $columns(C) $left_ref
    set y [ota_track fold 7.0]
    ota_strap fold $y $sources [ota_left fold] [ota_right fold]
    ota_ring_via fold left $y
    ota_ring_via fold right $y
    set bias_high [ota_track fold 9.0]
    ota_strap fold $bias_high {0} $left_vbn
    ota_strap fold $bias_high {32} {} $right_vbnc
    set ibias_high [ota_bar fold top 1 32]
    ota_gate_vias fold top {1 8 16 24 32}
    ota_gate_vias replica_fold top {1}
    ota_hwire metal2 0 [ota_gate replica_fold 1] $ibias_high
    ota_port ibias metal2 0.15 $ibias_high

    # M20 and M21, the M21 gates dropped to the M13 gate bar
    ota_ring_tie replica_fold 0 left
    set y [ota_track replica_fold 7.0]
    ota_via [ota_col replica_fold 1] $y
    ota_strap replica_pcasc $y {0 2} [ota_col replica_fold 1]
    ota_strap replica_pcasc $ref_high {1} {} $right_cmref
    set y [ota_bar replica_pcasc bottom 1 2]
    ota_vwire metal1 [ota_col replica_pcasc 1] $vbpc_row [expr {$y + 0.115}] 0.3
    ota_rect metal1 [expr {[ota_right replica_pcasc] - 0.115}] [expr {[ota_top replica_pcasc] - 0.5}] \
        [expr {[ota_right replica_pcasc] + 0.115}] $top_ring

    # M19 diode, its gate dropped to the M13 gate bar
    ota_ring_tie pcasc_diode 1 right
    ota_diode pcasc_diode 0 1 bottom
    set y [ota_pad_bottom pcasc_diode]
    ota_vwire metal1 [ota_gate pcasc_diode 1] $vbpc_row [expr {$y + 0.115}] 0.3
    ota_rect metal1 [expr {[ota_left pcasc_diode] - 0.115}] [expr {[ota_top pcasc_diode] - 0.5}] \
        [expr {[ota_left pcasc_diode] + 0.115}] $top_ring

    # Channels
    ota_channel $left_fold [list $fold_p_pair $fold_casc $fold_p_high]
    ota_channel $left_vbpc [list $vbpc_tail $vbpc_row]
    ota_channel $left_vbn [list $vbn_tail $bias_high]
    ota_channel $left_ref [list $ref_low $ref_high]
    ota_channel $left_ibias [list $ibias_low $ibias_high]
    ota_channel $right_fold [list $fold_n_pair $fold_casc $fold_n_high]
    ota_channel $right_vbnc [list $vbnc_diode $vbnc_replica $vbnc_casc $bias_high]
    ota_channel $right_cmref [list $cmref_low $ref_high]

    # Supply ports
    set y [expr {$bottom_ring / 2.0}]
    box 0um 0um 0.4um [ota_um $bottom_ring]
    label vss c metal1
    port make
    set ota_pin(vss) [list 0 [format %.3f $y] metal1]
    set y [expr {($top_ring + $height) / 2.0}]
    box 0um [ota_um $top_ring] 0.4um [ota_um $height]
    label vdd c metal1
    port make
    set ota_pin(vdd) [list 0 [format %.3f $y] metal1]

    set ota_size [list [format %.3f $width] [format %.3f $height]]
    select clear
    box values 0 0 0 0
    if {$previous ne "" && $previous ne "(UNNAMED)" && $previous ne "sha_ota"} {
        load $previous
    }
}
