# SHA slice layout: builds cell sha and writes build/layout/sha.gds

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir ota.tcl]

drc off
snap internal

# geometry helpers, all in um

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

set metals {locali metal1 metal2 metal3 metal4 metal5}
set cuts {mcon via1 via2 via3 via4}
# contact side and pad margin (Magic contact areas, not GDS cuts)
array set cut_size {mcon 0.23 via1 0.30 via2 0.30 via3 0.34 via4 1.20}
array set cut_pad {mcon 0.06 via1 0.08 via2 0.10 via3 0.10 via4 0.20}

proc level {layer} {
    return [lsearch $::metals $layer]
}

# via stack centred on (x, y) between two metals; size grows the cuts for rails
proc stack {x y from to {size 0}} {
    set low [expr {min([level $from], [level $to])}]
    set high [expr {max([level $from], [level $to])}]
    for {set i $low} {$i < $high} {incr i} {
        set cut [lindex $::cuts $i]
        set side [expr {max($size, $::cut_size($cut))}]
        set pad [expr {$side / 2.0 + $::cut_pad($cut)}]
        if {$cut eq "via4"} {
            set pad [expr {max($pad, 0.8)}]
        }
        foreach layer [lrange $::metals $i [expr {$i + 1}]] {
            rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        set half [expr {$side / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# place a kit device with its own origin at (x, y)
proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set dx [expr {$x + [lindex $fixed 0] * 0.005}]
    set dy [expr {$y + [lindex $fixed 1] * 0.005}]
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
}

proc port_label {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# OTA first, in its own cell

ota_draw
load sha

# floorplan
set rail_vdd_y 1.5
set rail_vss_y 5.5
set rail_width 3.0
set phase_y0 9.5
set phase_pitch 2.0
set phases {p1p p1pb p1 p1b p2 p2b}
set switch_y 33.5
set bus_y0 43.8
set bus_pitch 1.6
set bus_width 0.5
set buses {mid_p mid_n inp inn vcm bottom_p bottom_n outp outn cmref cmctl ibias sum_n sum_p}
set array_x0 14.0
# unit pitch leaves two bottom-plate tracks in every column gap
set array_pitch_x 26.0
# row centres: the wider middle gap carries both sum lines
set row_y {77.0 100.0 125.0 148.0}
set sum_n_x 158.0
set sum_p_x 162.0
lassign $ota_size ota_width ota_height

# the nearest edge of the OTA cell
proc pin_edge {x y} {
    lassign $::ota_size width height
    set distance [dict create left $x right [expr {$width - $x}] bottom $y top [expr {$height - $y}]]
    return [lindex [lsort -real -stride 2 -index 1 $distance] 0]
}

foreach edge {left right bottom top} {
    set pins_on($edge) 0
}
foreach name [array names ota_pin] {
    incr pins_on([pin_edge {*}[lrange $ota_pin($name) 0 1]])
}
# room for one lane per pin between the sum verticals and the OTA
set ota_x [expr {$sum_p_x + 5.0 + 3.0 * $pins_on(left)}]
set ota_y 72.0

foreach name $phases {
    set phase_line($name) [expr {$phase_y0 + $phase_pitch * [lsearch $phases $name]}]
}
foreach name $buses {
    set bus($name) [expr {$bus_y0 + $bus_pitch * [lsearch $buses $name]}]
    set bus_points($name) {}
}

proc bus_point {net x} {
    lappend ::bus_points($net) $x
}

# drop an m4 vertical from y_top onto a bus
proc m4_to_bus {net x y_top {width 0.6}} {
    vwire metal4 $x $y_top $::bus($net) $width
    stack $x $::bus($net) metal4 metal2
    bus_point $net $x
}

# Cs array with its dummy ring

set unit 19.2 ;# 0.75 pF unit
# (x, y) is the generator's origin, which lies w/2 + 0.93 and l/2 + 0.2 inside its FIXED_BBOX corner
proc cap_at {name w l x y} {
    box [um [expr {$x - $w / 2.0 - 0.93}]] [um [expr {$y - $l / 2.0 - 0.2}]] \
        [um [expr {$x - $w / 2.0 - 0.93}]] [um [expr {$y - $l / 2.0 - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

# unit geometry relative to its origin
set top_x0 [expr {-$unit / 2.0 - 0.535}]
set top_x1 [expr {$unit / 2.0 - 0.925}]
set top_y [expr {$unit / 2.0 - 0.195}]
set strip_x [expr {$unit / 2.0 + 0.67}]
set strip_y [expr {$unit / 2.0 + 0.14}]
set plate_x [expr {$unit / 2.0 + 0.93}]
set plate_y [expr {$unit / 2.0 + 0.2}]

set pattern {{} {N P P N} {P N N P} {}}
set count(P) 0
set count(N) 0
set dummies 0
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [expr {$array_x0 + $array_pitch_x * $col}]
        set y [lindex $row_y $row]
        set side [lindex $pattern $row [expr {$col - 1}]]
        if {$side eq ""} {
            incr dummies
            cap_at CD$dummies $unit $unit $x $y
            # plates shorted, so LVS drops the dummy
            rect metal4 [expr {$x + $top_x1 - 1.0}] [expr {$y - 2.0}] [expr {$x + $strip_x}] [expr {$y + 2.0}]
        } else {
            incr count($side)
            cap_at CS$side$count($side) $unit $unit $x $y
            set unit_side($row,$col) $side
        }
    }
}

# dummy ring joined on the bottom plates, tied to vss at both ends
for {set col 0} {$col < 5} {incr col} {
    foreach row {0 3} {
        set x [expr {$array_x0 + $array_pitch_x * $col}]
        set y [lindex $row_y $row]
        rect metal3 [expr {$x + $plate_x - 1}] [expr {$y - 3}] [expr {$x + $array_pitch_x - $plate_x + 1}] [expr {$y + 3}]
    }
}
for {set row 0} {$row < 3} {incr row} {
    foreach col {0 5} {
        set x [expr {$array_x0 + $array_pitch_x * $col}]
        set y [lindex $row_y $row]
        set y_next [lindex $row_y [expr {$row + 1}]]
        rect metal3 [expr {$x - 3}] [expr {$y + $plate_y - 1}] [expr {$x + 3}] [expr {$y_next - $plate_y + 1}]
    }
}
foreach col {0 5} {
    set x [expr {$array_x0 + $array_pitch_x * $col - 4.0}]
    set y [expr {[lindex $row_y 0] - $top_y + 0.5}]
    vwire metal4 $x $y $rail_vss_y 2.0
    stack $x $rail_vss_y metal4 metal2 1.0
}

# bottom plates: each column gap carries the upper unit on the outer track
# and the lower unit on the inner one
set track_inner 11.3 ;# 0.5 um clear of the unit's own strip
set track_outer 12.6
set bottom_net(P) bottom_p
set bottom_net(N) bottom_n
for {set col 1} {$col <= 4} {incr col} {
    set x [expr {$array_x0 + $array_pitch_x * $col}]
    lassign $row_y y_dummy y_low y_high
    set jog_low [expr {($y_dummy + $y_low) / 2.0}]
    set jog_high [expr {($y_low + $y_high) / 2.0}]

    rect metal4 [expr {$x + $strip_x - 0.24}] [expr {$jog_low - 0.3}] [expr {$x + $strip_x + 0.24}] [expr {$y_low - $strip_y + 0.1}]
    hwire metal4 $jog_low [expr {$x + $strip_x}] [expr {$x + $track_inner}] 0.6
    m4_to_bus $bottom_net($unit_side(1,$col)) [expr {$x + $track_inner}] $jog_low

    rect metal4 [expr {$x + $strip_x - 0.24}] [expr {$jog_high - 0.3}] [expr {$x + $strip_x + 0.24}] [expr {$y_high - $strip_y + 0.1}]
    hwire metal4 $jog_high [expr {$x + $strip_x}] [expr {$x + $track_outer}] 0.6
    m4_to_bus $bottom_net($unit_side(2,$col)) [expr {$x + $track_outer}] $jog_high
}

# top plates on metal5 in the row gaps, each line over its own units and the dummies only.
# sum_p takes the top gap and the lower half of the middle gap, joined over the left dummies,
# sum_n the bottom gap and the upper half of the middle gap, joined over the right dummies.
lassign $row_y y_dummy y_low y_high y_top
set middle [expr {($y_low + $y_high) / 2.0}]
set line_y(top) [expr {($y_high + $y_top) / 2.0}]
set line_y(middle_p) [expr {$middle - 1.6}]
set line_y(middle_n) [expr {$middle + 1.6}]
set line_y(bottom) [expr {($y_dummy + $y_low) / 2.0}]
set plate_center [expr {($top_x0 + $top_x1) / 2.0}]
set x_first $array_x0
set x_last [expr {$array_x0 + 5 * $array_pitch_x}]
foreach {side row line} {P 2 top P 1 middle_p N 2 middle_n N 1 bottom} {
    set y_unit [lindex $row_y $row]
    set toward [expr {$line_y($line) > $y_unit ? 1 : -1}]
    set y_via [expr {$y_unit + $toward * ($top_y - 1.0)}]
    for {set col 1} {$col <= 4} {incr col} {
        if {$unit_side($row,$col) eq $side} {
            set x [expr {$array_x0 + $array_pitch_x * $col + $plate_center}]
            stack $x $y_via metal4 metal5
            vwire metal5 $x $y_via $line_y($line) 1.6
            lappend line_x($line) $x
        }
    }
}
hwire metal5 $line_y(top) $x_first $sum_p_x 1.6
hwire metal5 $line_y(middle_p) $x_first [tcl::mathfunc::max {*}$line_x(middle_p)] 1.6
vwire metal5 $x_first $line_y(middle_p) $line_y(top) 1.6
hwire metal5 $line_y(bottom) [tcl::mathfunc::min {*}$line_x(bottom)] $x_last 1.6
hwire metal5 $line_y(middle_n) [tcl::mathfunc::min {*}$line_x(middle_n)] $sum_n_x 1.6
vwire metal5 $x_last $line_y(bottom) $line_y(middle_n) 1.6
stack $sum_n_x $line_y(middle_n) metal4 metal5
stack $sum_p_x $line_y(top) metal4 metal5
set sum_top(sum_n) $line_y(middle_n)
set sum_top(sum_p) $line_y(top)
set sum_x(sum_n) $sum_n_x
set sum_x(sum_p) $sum_p_x

# switches: N beside P, source and drain up to the buses, gates down to the phase lines

proc place_switch {name x w l gate net_left net_right} {
    if {[string index $name end] eq "N"} {
        device sky130_fd_pr__nfet_01v8_lvt $name $x $::switch_y w $w l $l nf 1 guard 1 topc 0
        set strip 0.22
        set strip_top [expr {$w / 2.0 + 0.155}]
        set gate_y [expr {-$w / 2.0 + 0.155 - 0.275}]
        set ring [expr {$w / 2.0 + 0.715}]
        # guard ring to vss
        rect locali [expr {$x - 1.7}] [expr {$::switch_y - 0.2}] [expr {$x - 0.8}] [expr {$::switch_y + 0.2}]
        stack [expr {$x - 1.45}] $::switch_y locali metal1
        vwire metal1 [expr {$x - 1.45}] $::switch_y $::rail_vss_y 0.3
        stack [expr {$x - 1.45}] $::rail_vss_y metal1 metal2
    } else {
        device sky130_fd_pr__pfet_01v8_lvt $name $x $::switch_y w $w l $l nf 1 guard 1 topc 0
        set strip 0.32
        set strip_top [expr {$w / 2.0 + 0.18}]
        set gate_y [expr {-$w / 2.0 + 0.18 - 0.32}]
        set ring [expr {$w / 2.0 + 0.74}]
        # guard ring to vdd
        rect locali [expr {$x - 1.9}] [expr {$::switch_y - 0.2}] [expr {$x - 0.9}] [expr {$::switch_y + 0.2}]
        stack [expr {$x - 1.65}] $::switch_y locali metal1
        vwire metal1 [expr {$x - 1.65}] $::switch_y $::rail_vdd_y 0.3
    }

    set gate_y [expr {$::switch_y + $gate_y}]
    rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.7}] [expr {$x + 0.145}] $gate_y
    stack $x [expr {$gate_y - 0.7}] metal1 metal2
    vwire metal2 $x [expr {$gate_y - 0.7}] $::phase_line($gate) 0.3
    stack $x $::phase_line($gate) metal2 metal3
    lappend ::gate_points $x

    set jog [expr {$::switch_y + $ring + 0.5}]
    foreach sign {-1 1} net [list $net_left $net_right] {
        set x_strip [expr {$x + $sign * $strip}]
        set x_up [expr {$x + $sign * 0.9}]
        rect metal1 [expr {$x_strip - 0.115}] [expr {$::switch_y + $strip_top - 0.1}] [expr {$x_strip + 0.115}] $jog
        if {$net eq "vss"} {
            # shunt source onto the guard ring's own vss tap
            hwire metal1 $jog $x_strip [expr {$x - 1.45}] 0.3
            vwire metal1 [expr {$x - 1.45}] $jog $::switch_y 0.3
            continue
        }
        hwire metal1 $jog $x_strip $x_up 0.3
        vwire metal1 $x_up $jog $::bus($net) 0.3
        stack $x_up $::bus($net) metal1 metal2
        bus_point $net $x_up
    }
}

set gate_points {}
# sizes as in the schematic
# input T: outer pair, inner pair, shunt to vss
place_switch MI1N 22 5 0.15 p1 mid_p inp
place_switch MI1P 26 10 0.35 p1b mid_p inp
place_switch MI3N 32 5 0.15 p1 bottom_p mid_p
place_switch MI3P 36 10 0.35 p1b bottom_p mid_p
place_switch MS1N 42 5 0.15 p1b vss mid_p
place_switch MI2N 48 5 0.15 p1 mid_n inn
place_switch MI2P 52 10 0.35 p1b mid_n inn
place_switch MI4N 58 5 0.15 p1 bottom_n mid_n
place_switch MI4P 62 10 0.35 p1b bottom_n mid_n
place_switch MS2N 68 5 0.15 p1b vss mid_n
place_switch MF1N 78 10 0.15 p2 bottom_p outp
place_switch MF1P 82 20 0.35 p2b bottom_p outp
place_switch MF2N 88 10 0.15 p2 bottom_n outn
place_switch MF2P 92 20 0.35 p2b bottom_n outn
place_switch MT1N 150 4 0.15 p1p sum_p vcm
place_switch MT1P 154 8 0.35 p1pb sum_p vcm
place_switch MT2N 164 4 0.15 p1p sum_n vcm
place_switch MT2P 168 8 0.35 p1pb sum_n vcm
set x [expr {$ota_x + $ota_width - 24.0}]
place_switch MR1N $x 5 0.15 p1 outp vcm
place_switch MR1P [expr {$x + 4}] 10 0.35 p1b outp vcm
place_switch MR2N [expr {$x + 10}] 5 0.15 p1 outn vcm
place_switch MR2P [expr {$x + 14}] 10 0.35 p1b outn vcm

# OTA

box [um $ota_x] [um $ota_y] [um $ota_x] [um $ota_y]
getcell sha_ota child 0 0 parent [um $ota_x] [um $ota_y]
identify XOTA

set ota_net(inp) sum_n
set ota_net(inn) sum_p
foreach name {outp outn cmctl cmref ibias vdd vss} {
    set ota_net($name) $name
}

foreach edge {left right top} {
    set lane_count($edge) 0
}
set ota_right [expr {$ota_x + $ota_width}]
set ota_top [expr {$ota_y + $ota_height}]

foreach name {inp inn outp outn cmctl cmref ibias vdd vss} {
    lassign $ota_pin($name) pin_x pin_y pin_layer
    set edge [pin_edge $pin_x $pin_y]
    set x [expr {$ota_x + $pin_x}]
    set y [expr {$ota_y + $pin_y}]
    set net $ota_net($name)
    set supply [expr {$net eq "vdd" || $net eq "vss"}]
    set width [expr {$supply ? 0.8 : 0.4}]
    set lane_width [expr {$supply ? 2.0 : 0.6}]

    # stubs stay on metal1 to metal3; a metal4 pin steps down to metal3 first
    set stub $pin_layer
    if {[level $pin_layer] > 3} {
        set stub metal3
        set step [expr {$edge eq "left" ? -1.0 : ($edge eq "right" ? 1.0 : 0.0)}]
        set lift [expr {$edge eq "bottom" ? -1.0 : ($edge eq "top" ? 1.0 : 0.0)}]
        rect metal4 $x $y [expr {$x + $step}] [expr {$y + $lift}]
        set x [expr {$x + $step}]
        set y [expr {$y + $lift}]
        stack $x $y metal4 metal3
    }

    if {($name eq "inp" || $name eq "inn") && $edge eq "left"} {
        hwire $stub $y $x $sum_x($net) $width
        stack $sum_x($net) $y $stub metal4
        set sum_top($net) [expr {max($sum_top($net), $y)}]
        continue
    }

    switch $edge {
        left {
            set lane [expr {$ota_x - 2.0 - 3.0 * $lane_count(left)}]
            incr lane_count(left)
            hwire $stub $y $x $lane $width
            set lane_top $y
        }
        right {
            set lane [expr {$ota_right + 2.0 + 3.0 * $lane_count(right)}]
            incr lane_count(right)
            hwire $stub $y $x $lane $width
            set lane_top $y
        }
        bottom {
            set lane $x
            set lane_top [expr {$y - 1.2}]
            vwire $stub $x $y $lane_top $width
        }
        top {
            set lane_top [expr {$ota_top + 1.2 + 1.6 * $lane_count(top)}]
            set lane [expr {$ota_right + 2.0 + 3.0 * ($pins_on(right) + $lane_count(top))}]
            incr lane_count(top)
            vwire $stub $x $y $lane_top $width
            hwire $stub $lane_top $x $lane $width
        }
    }
    stack $lane $lane_top $stub metal4 [expr {$supply ? 0.6 : 0}]
    if {$net eq "vdd"} {
        vwire metal4 $lane $lane_top $rail_vdd_y $lane_width
        stack $lane $rail_vdd_y metal4 metal1 1.0
    } elseif {$net eq "vss"} {
        vwire metal4 $lane $lane_top $rail_vss_y $lane_width
        stack $lane $rail_vss_y metal4 metal2 1.0
    } else {
        m4_to_bus $net $lane $lane_top
    }
}

foreach net {sum_n sum_p} {
    m4_to_bus $net $sum_x($net) $sum_top($net)
}

# CMFB capacitors and Co beside the OTA

set caps_x [expr {$ota_right + 8.0 + 3.0 * ($pins_on(right) + $pins_on(top))}]
set caps_y [expr {$ota_y + 30.0}]
set cmfb 12.0 ;# CMFB sense caps
set co 22.0   ;# Co halves, 1 pF each
set x_cc1 [expr {$caps_x + $cmfb / 2.0 + 0.93}]
set x_cc2 [expr {$x_cc1 + $cmfb + 8.0}]
set x_co1 [expr {$x_cc2 + $cmfb / 2.0 + $co / 2.0 + 8.0}]
set x_co2 [expr {$x_co1 + $co + 8.0}]
# name w x top_net bottom_net
foreach {name w x top bottom} [list \
        CC1 $cmfb $x_cc1 cmctl outp \
        CC2 $cmfb $x_cc2 cmctl outn \
        CO1 $co $x_co1 outp outn \
        CO2 $co $x_co2 outn outp] {
    cap_at $name $w $w $x $caps_y
    set top_center [expr {$x + ((-$w / 2.0 - 0.535) + ($w / 2.0 - 0.925)) / 2.0}]
    m4_to_bus $top $top_center [expr {$caps_y - $w / 2.0 + 0.5}] 1.0
    set strip [expr {$x + $w / 2.0 + 0.67}]
    rect metal4 [expr {$strip - 0.24}] [expr {$caps_y - $w / 2.0}] [expr {$strip + 0.24}] $bus($bottom)
    stack $strip $bus($bottom) metal4 metal2
    bus_point $bottom $strip
}

place_switch CMN [expr {$x_cc1 + 2}] 1 0.15 p1 cmctl cmref
place_switch CMP [expr {$x_cc1 + 6}] 2 0.35 p1b cmctl cmref

set slice_width [expr {$x_co2 + $co / 2.0 + 6.0}]

# buses, phase lines and rails, ports on the slice edge

foreach net $buses {
    set xs [lsort -real $bus_points($net)]
    set x0 [expr {[lindex $xs 0] - 0.3}]
    set x1 [expr {[lindex $xs end] + 0.3}]
    if {$net in {inp inn vcm}} {set x0 0}
    if {$net in {outp outn ibias}} {set x1 $slice_width}
    rect metal2 $x0 [expr {$bus($net) - $bus_width / 2.0}] $x1 [expr {$bus($net) + $bus_width / 2.0}]
}

# vss lines beside the sum buses, tied to the dummy ring's tap
set shield_x [expr {$array_x0 + 5 * $array_pitch_x - 4.0}]
set shield_end [expr {[tcl::mathfunc::max {*}$bus_points(sum_n) {*}$bus_points(sum_p)] + 0.5}]
foreach y [list [expr {$bus(sum_n) - 0.8}] [expr {$bus(sum_n) + 0.8}] [expr {$bus(sum_p) + 0.8}]] {
    hwire metal2 $y $shield_x $shield_end 0.3
    stack $shield_x $y metal4 metal2
}

set phase_end [expr {[tcl::mathfunc::max {*}$gate_points] + 1.0}]
foreach name $phases {
    hwire metal3 $phase_line($name) 0.4 $phase_end 0.8
}

rect metal1 0 [expr {$rail_vdd_y - $rail_width / 2.0}] $slice_width [expr {$rail_vdd_y + $rail_width / 2.0}]
rect metal2 0 [expr {$rail_vss_y - $rail_width / 2.0}] $slice_width [expr {$rail_vss_y + $rail_width / 2.0}]

set index 0
foreach name {inp inn outp outn vcm ibias p1p p1pb p1 p1b p2 p2b vdd vss} {
    incr index
    switch $name {
        inp - inn - vcm {
            set y $bus($name)
            port_label $name metal2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}] $index
        }
        outp - outn - ibias {
            set y $bus($name)
            port_label $name metal2 [expr {$slice_width - 0.5}] [expr {$y - 0.25}] $slice_width [expr {$y + 0.25}] $index
        }
        vdd {
            port_label vdd metal1 0 0 1.0 $rail_width $index
        }
        vss {
            port_label vss metal2 0 4.0 1.0 [expr {4.0 + $rail_width}] $index
        }
        default {
            set y $phase_line($name)
            port_label $name metal3 0 [expr {$y - 0.4}] 0.5 [expr {$y + 0.4}] $index
        }
    }
}

select top cell
file mkdir build/layout
gds write build/layout/sha.gds
quit -noprompt
