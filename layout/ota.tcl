# SIZES
# Bias, tail and sink units are single fingers. The pair and mirror units are two fingers
# each, and the second stage is split into an even number of fingers. Every chopper switch
# and inverter device is one finger.
set size {
    unit_w     5    unit_l     2
    tail_units 12   sink_units 24
    pair_w     30   pair_l     2    pair_units   2
    mirror_w   90   mirror_l   1    mirror_units 4
    out_w      360  out_l      1    out_fingers  24
    rz_l       2.5
    cc_w       38.8 cc_l       38.8
    gate_n_w   6    gate_n_l   0.15
    gate_p_w   12   gate_p_l   0.35
    swap_w     4    swap_l     0.35
    inv_n_w    0.84 inv_p_w    1.68 inv_l 0.15
}
dict with size {}

# A failed run leaves no GDS behind.
file delete -force build/gds/ota.gds

set nfet sky130::sky130_fd_pr__nfet_01v8_lvt
set pfet sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet_std sky130::sky130_fd_pr__nfet_01v8
set pfet_std sky130::sky130_fd_pr__pfet_01v8

# GENERATOR GEOMETRY (um)
# The generator puts the guard ring's centre line on the cell's fixed bounding box. With gate
# contacts on top only, the diffusion sits nearer the bottom ring, so these two gaps are needed.
set plain_gap 0.475                 ;# diffusion to ring centre, side without gate contacts
set bar_gap {nfet 0.16 pfet 0.205}  ;# diffusion to gate contact bar
set finger_space 0.29               ;# poly to poly across a contacted strip
set short_l 0.26                    ;# below this the generator alternates gate contacts top and bottom
set short_pitch 0.48                ;# and spreads the fingers to this pitch
set rz_head 1.0                     ;# resistor body end to its contact centre
set mim_side_max 30.0               ;# largest MIM side the generator takes by default

# WIRES, VIAS AND CLEARANCES (um)
set m1_half 0.115       ;# generator's strips and gate bar are 0.23 wide
set m2_half 0.15
set gate_pad_half 0.185 ;# 0.37 x 0.23 um, metal 1's minimum area
set trunk_half 0.3
set pin_half 0.1
set via1_size 0.26      ;# Magic's contacts include the metal enclosure
set via1_end 0.03       ;# both metals reach 0.085 um past the cut at a line's end
set via2_size 0.28
set via2_m2 0.38
set via2_m3 0.5
set via3_size 0.32
set via3_m4 0.5
set bus_pitch 0.7
set rail_reach 0.2      ;# rail strip into the diffusion's contact
set tie_reach 0.3       ;# dummy gate tie down its strip
set row_gap 1.2
set well_gap 1.0        ;# extra room where the pfet rows and their nwell start
set ring_margin 0.4     ;# ring centre line to the row's edge
set trunk_clear 1.13    ;# ring centre line to the nearest trunk
set trunk_pitch 1.4
set gate_trunk 2.29     ;# pair gate trunks, between the pair's gate vias
set inverter_offset 2.0 ;# inverter halves either side of the axis, wells 1.27 um apart
set rz_pad {0.2 0.3}    ;# half sizes of the metal1 pad on each resistor contact
set cc_clear 1.5        ;# out trunk to the capacitor cell
set cc_rise 2.0         ;# resistor's top contact to the capacitor cell
set strap_half 0.25     ;# metal4 from the resistor to the top plate
set out_strap_half 1.0  ;# metal3 from the out trunk to the bottom plate
set plate_reach 1.0     ;# straps run this far onto each plate

# HELPERS
set grid 0.005
proc snap_um {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap_um [expr {min($x1, $x2)}]]um [snap_um [expr {min($y1, $y2)}]]um \
        [snap_um [expr {max($x1, $x2)}]]um [snap_um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The lower metal runs vertical or horizontal through the via, the upper one horizontal.
proc via1 {x y {run v}} {
    global via1_size via1_end
    set half [expr {$via1_size / 2.0}]
    set long [expr {$half + $via1_end}]
    set along [expr {$run eq "v" ? $long : $half}]
    set across [expr {$run eq "v" ? $half : $long}]
    rect metal1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    rect metal2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    square via1 $x $y $via1_size
}
proc via2 {x y} {
    global via2_size via2_m2 via2_m3
    square metal2 $x $y $via2_m2
    square metal3 $x $y $via2_m3
    square via2 $x $y $via2_size
}

# Each device is generated in its own scratch cell, read for its fixed bounding box, then placed
# with its origin at (x, y).
set scratch 0
proc generate {generator args} {
    global scratch
    incr scratch
    load scratch_$scratch -force
    box 0 0 0 0
    magic::gencell $generator device_$scratch {*}$args
    set cell [lindex [cellname list children scratch_$scratch] 0]
    load ota
    return $cell
}

proc fixed_bbox {cell} {
    set scale [cif scale out]
    lmap value [cellname list property $cell FIXED_BBOX] { expr {round($value * $scale * 1e4) / 1e4} }
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

set trunk_points [dict create]
proc trunk_point {net x y} {
    global trunk_points
    dict lappend trunk_points $net [list $x $y]
}

# m2 line from x1 to the trunk of its net
proc line_to {net x1 y} {
    global trunk_x m2_half
    set x2 [dict get $trunk_x $net]
    rect metal2 $x1 [expr {$y - $m2_half}] $x2 [expr {$y + $m2_half}]
    trunk_point $net $x2 $y
}

# m2 line over every via at y, on to the trunk, which may lie among them
proc bus_line {net xs y} {
    global trunk_x m2_half
    set left [expr {[tcl::mathfunc::min {*}$xs] - $m2_half}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $m2_half}]
    rect metal2 $left [expr {$y - $m2_half}] $right [expr {$y + $m2_half}]
    line_to $net [expr {[dict get $trunk_x $net] < 0 ? $right : $left}] $y
}

# ROW OF FINGERS
# gates: one net per finger ("-" for a dummy), strips: one net per source/drain strip.
# Rail strips are joined to the ring below, every other strip net gets an m2 bus.
# Every live finger is kept in fingers, with its gate, its two strips and its centre.
set fingers {}
proc mos_row {cell type w l gates strips y rail {bottom_gates {}} {x0 0}} {
    global fingers trunk_x plain_gap bar_gap finger_space short_l short_pitch m1_half m2_half gate_pad_half bus_pitch rail_reach tie_reach
    set nf [llength $gates]
    set pitch [expr {$l + $finger_space}]
    if {$nf > 1 && $l < $short_l} { set pitch [expr {max($pitch, $short_pitch)}] }
    set botc [expr {[llength $bottom_gates] > 0}]
    set type [string range $type 0 3]
    place $cell $x0 $y
    lassign [fixed_bbox $cell] ring_left ring_low
    set ring_left [expr {$x0 + $ring_left}]

    set ring_y [expr {$y + $ring_low}]
    set diff_bottom [expr {$botc ? $y - $w / 2.0 : $ring_y + $plain_gap}]
    set diff_top [expr {$diff_bottom + $w}]
    set centre [expr {($diff_bottom + $diff_top) / 2.0}]
    set bar [expr {$diff_top + [dict get $bar_gap $type] + $m1_half}]
    set bar_bottom [expr {$diff_bottom - [dict get $bar_gap $type] - $m1_half}]
    set strip0 [expr {$x0 - $nf / 2.0 * $pitch}]

    for {set k 0} {$k < $nf} {incr k} {
        set gate [lindex $gates $k]
        if {$gate eq "+"} { set gate [lindex $bottom_gates $k] }
        if {$gate eq "-"} { continue }
        lappend fingers [list $gate [lindex $strips $k] [lindex $strips [expr {$k + 1}]] \
            [expr {$strip0 + ($k + 0.5) * $pitch}] $centre]
    }

    # source and drain buses
    set nets {}
    foreach net $strips {
        if {$net ne $rail && [lsearch $nets $net] < 0} { lappend nets $net }
    }
    set count [llength $nets]
    set bus_y [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set bus_y [lindex $nets $i] [expr {$centre + ($i - ($count - 1) / 2.0) * $bus_pitch}]
    }
    set k 0
    foreach net $strips {
        set x [expr {$strip0 + $k * $pitch}]
        if {$net eq $rail} {
            rect metal1 [expr {$x - $m1_half}] $ring_y [expr {$x + $m1_half}] [expr {$diff_bottom + $rail_reach}]
        } else {
            via1 $x [dict get $bus_y $net]
        }
        incr k
    }
    foreach net $nets {
        set xs {}
        set k 0
        foreach strip $strips {
            if {$strip eq $net} { lappend xs [expr {$strip0 + $k * $pitch}] }
            incr k
        }
        bus_line $net $xs [dict get $bus_y $net]
    }

    # gates
    # A contact left without a via is padded out to metal 1's minimum area.
    set interleaved [expr {$nf > 1 && $l < $short_l}]
    foreach side {top bottom} list [list $gates $bottom_gates] ybar [list $bar $bar_bottom] {
        set xs {}
        set k 0
        foreach net $list {
            set x [expr {$strip0 + ($k + 0.5) * $pitch}]
            if {$net ne "-" && $net ne "+"} {
                via1 $x $ybar h
                lappend xs $x
                set gate_net $net
            } elseif {$net eq "+" && !$interleaved} {
                rect metal1 [expr {$x - $gate_pad_half}] [expr {$ybar - $m1_half}] \
                    [expr {$x + $gate_pad_half}] [expr {$ybar + $m1_half}]
            }
            incr k
        }
        if {$xs eq ""} { continue }
        bus_line $gate_net $xs $ybar
    }

    # dummy gates to their outer strip
    set last [expr {$nf - 1}]
    if {[lindex $gates 0] eq "-"} {
        rect metal1 [expr {$strip0 - $m1_half}] [expr {$diff_top - $tie_reach}] \
            [expr {$strip0 + 0.5 * $pitch}] [expr {$bar + $m1_half}]
    }
    if {[lindex $gates $last] eq "-"} {
        set x [expr {$strip0 + $nf * $pitch}]
        rect metal1 [expr {$x + $m1_half}] [expr {$diff_top - $tie_reach}] \
            [expr {$x - 0.5 * $pitch}] [expr {$bar + $m1_half}]
    }

    # ring to its rail
    set stub_y [expr {$botc ? $centre - ($count + 1) / 2.0 * $bus_pitch : $ring_y}]
    via1 $ring_left $stub_y
    line_to $rail [expr {$ring_left + $m2_half}] $stub_y
}

# FINGER PATTERNS
# Each unit is two fingers around its drain, with the source strips shared between units.
proc unit_row {order drains source gate} {
    set gates [list -]
    set strips [list $source $source]
    foreach unit $order {
        lappend gates [dict get $gate $unit] [dict get $gate $unit]
        lappend strips [dict get $drains $unit] $source
    }
    lappend gates -
    lappend strips $source
    list $gates $strips
}

# Single-finger units share a drain strip in pairs.
proc finger_row {count drain source gate} {
    set gates [list -]
    set strips [list $source $source]
    for {set i 1} {$i <= $count} {incr i} {
        lappend gates $gate
        lappend strips [expr {$i % 2 ? $drain : $source}]
    }
    lappend gates -
    lappend strips $source
    list $gates $strips
}

proc abba {units} {
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

# Tail and sink unit pairs spread evenly along a row.
proc interleave {tail_pairs sink_pairs} {
    set count [expr {$tail_pairs + $sink_pairs}]
    set order [lrepeat $count S]
    for {set j 0} {$j < $tail_pairs} {incr j} {
        lset order [expr {round(($j + 0.5) * $count / double($tail_pairs) - 0.5)}] T
    }
    return $order
}

# The bias diode is the reference, alone in the middle row between two dummies. The tail and sink
# unit pairs share the rows above and below it, the lower row the reverse of the upper, so that
# both sets centre on the diode.
set tail_pairs [expr {$tail_units / 2}]
set sink_pairs [expr {$sink_units / 2}]
set upper_order [interleave [expr {$tail_pairs / 2}] [expr {$sink_pairs / 2}]]
set lower_order [lreverse [interleave [expr {$tail_pairs - $tail_pairs / 2}] [expr {$sink_pairs - $sink_pairs / 2}]]]
lassign [unit_row $lower_order {T tail S out} vss {T ibn S ibn}] lower_gates lower_strips
lassign [unit_row $upper_order {T tail S out} vss {T ibn S ibn}] upper_gates upper_strips
set bias_gates {- ibn -}
set bias_strips {vss vss ibn ibn}
lassign [unit_row [abba [expr {2 * $pair_units}]] {A x1 B x2} tail {A g1 B +}] pair_gates pair_strips
lassign [unit_row [abba [expr {2 * $pair_units}]] {A x1 B x2} tail {A + B g2}] pair_bottom pair_strips
lassign [unit_row [abba [expr {2 * $mirror_units}]] {A x1 B x2} vdd {A mg B mg}] mirror_gates mirror_strips
lassign [finger_row $out_fingers out vdd d2] out_gates out_strips

# The chopper rows are mirror images about the pair's axis, with g1 and x1 on the left, g2 and
# x2 on the right, and ch1 swapped for ch2. The input switches share one inn strip on the axis.
# Short gates take their contacts top and bottom in turn, so ch1 is on top and ch2 below.
set gate_strips {inp g1 inn g2 inp}
set swap_strips {d2 x1 mg x2 d2}

set pair_fw [expr {double($pair_w) / (2 * $pair_units)}]
set mirror_fw [expr {double($mirror_w) / (2 * $mirror_units)}]
set out_fw [expr {double($out_w) / $out_fingers}]

# ROWS
# Tail and sink units round the bias diode at the bottom, then the chop inverters' nfets, the
# input pair, the input switches on both sides of the well edge, the inverters' pfets, the
# mirror switches, the mirror and the second stage. A row is a list of devices, each given as
# type, finger width, length, top gates, strips, rail, bottom gates and centre.
set inverter_left [expr {-$inverter_offset}]
set rows [list \
    [list [list nfet $unit_w $unit_l $lower_gates $lower_strips vss {} 0]] \
    [list [list nfet $unit_w $unit_l $bias_gates $bias_strips vss {} 0]] \
    [list [list nfet $unit_w $unit_l $upper_gates $upper_strips vss {} 0]] \
    [list [list nfet_std $inv_n_w $inv_l {ch1} {ch1b vss} vss {} $inverter_left] \
          [list nfet_std $inv_n_w $inv_l {ch2} {vss ch2b} vss {} $inverter_offset]] \
    [list [list nfet $pair_fw $pair_l $pair_gates $pair_strips vss $pair_bottom 0]] \
    [list [list nfet $gate_n_w $gate_n_l {+ ch1 + ch1} $gate_strips vss {ch2 + ch2 +} 0]] \
    [list [list pfet $gate_p_w $gate_p_l {+ ch1b + ch1b} $gate_strips vdd {ch2b + ch2b +} 0]] \
    [list [list pfet_std $inv_p_w $inv_l {ch1} {ch1b vdd} vdd {} $inverter_left] \
          [list pfet_std $inv_p_w $inv_l {ch2} {vdd ch2b} vdd {} $inverter_offset]] \
    [list [list pfet $swap_w $swap_l {+ ch1b + ch1b} $swap_strips vdd {ch2b + ch2b +} 0]] \
    [list [list pfet $mirror_fw $mirror_l $mirror_gates $mirror_strips vdd {} 0]] \
    [list [list pfet $out_fw $out_l $out_gates $out_strips vdd {} 0]]]

# Full-length side vias crowd the top corners of the ring, and on the inverters' short rings
# the bottom corners too.
load ota -force
box 0 0 0 0
set side_via 90
set short_side_via 70
set short_ring_w 2.0
set cells {}
set ring_x 0
foreach row $rows {
    set row_cells {}
    foreach device $row {
        lassign $device type w l gates strips rail bottom_gates x
        set botc [expr {[llength $bottom_gates] > 0}]
        set side [expr {$w < $short_ring_w ? $short_side_via : $side_via}]
        set cell [generate [set $type] w $w l $l nf [llength $gates] guard 1 topc 1 botc $botc \
            viagl $side viagr $side viagb [expr {$botc ? 0 : 100}] viagt 0]
        lappend row_cells $cell
        set ring_x [expr {max($ring_x, abs($x) + [lindex [fixed_bbox $cell] 2])}]
    }
    lappend cells $row_cells
}

# TRUNKS
# Left of the rows the bias, rail and ch1 trunks, right of them the signal and ch2 trunks,
# outermost the output. The pair's gates and inn run on short trunks by the axis, because
# their wiring adds to the virtual ground's capacitance.
set trunk_x [dict create]
set i 0
foreach net {tail ibn vss vdd inp ch1 ch1b} {
    dict set trunk_x $net [expr {-$ring_x - $trunk_clear - $trunk_pitch * $i}]
    incr i
}
foreach net {g1 inn g2} x [list [expr {-$gate_trunk}] 0 $gate_trunk] {
    dict set trunk_x $net $x
}
set i 0
foreach net {x1 x2 mg d2 ch2 ch2b out} {
    dict set trunk_x $net [expr {$ring_x + $trunk_clear + $trunk_pitch * $i}]
    incr i
}

# ROW PLACEMENT
# The devices of a row share the bottom line of their rings.
set top 0
set row_y {}
foreach row $rows row_cells $cells {
    set type [lindex $row 0 0]
    if {[string match pfet* $type] && $top > 0 && [string match nfet* [lindex $row_y end 0]]} {
        set top [expr {$top + $well_gap}]
    }
    set row_middle([llength $row_y]) [expr {$top + $row_gap / 2.0}]
    set row_top $top
    foreach device $row cell $row_cells {
        lassign $device type w l gates strips rail bottom_gates x
        lassign [fixed_bbox $cell] - ring_low - ring_high
        set y [expr {$top + $row_gap + $ring_margin - $ring_low}]
        mos_row $cell $type $w $l $gates $strips $y $rail $bottom_gates $x
        set row_top [expr {max($row_top, $y + $ring_high + $ring_margin)}]
    }
    lappend row_y [list $type $y]
    set top $row_top
}

# NULLING RESISTOR AND MILLER CAPACITOR
# The bottom plate (c1, metal 3) goes on the output, which the second stage drives at low
# impedance, so its substrate capacitance only adds to the load. The top plate takes cz,
# which sees the first-stage output through the resistor.
set out_x [dict get $trunk_x out]
set cc_cell [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_l \
    wmax [expr {max($mim_side_max, $cc_w)}] lmax [expr {max($mim_side_max, $cc_l)}]]
lassign [fixed_bbox $cc_cell] cc_left cc_low
set cc_x [expr {$out_x + $cc_clear - $cc_left}]
set rz_x [expr {$cc_x - $cc_w / 4.0}]
set pad [expr {$rz_l / 2.0 + $rz_head}]
set rz_y [expr {$row_middle(1) + $pad}]
place [generate sky130::sky130_fd_pr__res_high_po_0p35 l $rz_l] $rz_x $rz_y
set rz_top [expr {$rz_y + $pad}]
set rz_bottom [expr {$rz_y - $pad}]
lassign $rz_pad pad_w pad_h

rect metal1 [expr {$rz_x - $pad_w}] [expr {$rz_bottom - $pad_h}] [expr {$rz_x + $pad_w}] [expr {$rz_bottom + $pad_h}]
via1 $rz_x $rz_bottom
line_to d2 [expr {$rz_x + $pad_w}] $rz_bottom

rect metal1 [expr {$rz_x - $pad_w}] [expr {$rz_top - $pad_h}] [expr {$rz_x + $pad_w}] [expr {$rz_top + $pad_h}]
via1 $rz_x $rz_top
via2 $rz_x $rz_top
square via3 $rz_x $rz_top $via3_size
square metal4 $rz_x $rz_top $via3_m4

set cc_y [expr {$rz_top + $cc_rise - $cc_low}]
place $cc_cell $cc_x $cc_y
rect metal4 [expr {$rz_x - $strap_half}] $rz_top [expr {$rz_x + $strap_half}] [expr {$cc_y - $cc_l / 2.0 + $plate_reach}]
rect metal3 [expr {$out_x - $trunk_half}] [expr {$cc_y - $out_strap_half}] \
    [expr {$cc_x + $cc_left + $plate_reach}] [expr {$cc_y + $out_strap_half}]
trunk_point out $out_x $cc_y

# TRUNK WIRES
dict for {net points} $trunk_points {
    set x [dict get $trunk_x $net]
    set ys {}
    foreach point $points {
        lassign $point px py
        lappend ys $py
        if {$net ne "out" || $py != $cc_y} { via2 $px $py }
    }
    rect metal3 [expr {$x - $trunk_half}] [expr {[tcl::mathfunc::min {*}$ys] - $trunk_half}] \
        [expr {$x + $trunk_half}] [expr {[tcl::mathfunc::max {*}$ys] + $trunk_half}]
}

# PORTS
proc pin {net layer x y} {
    global pin_half
    box [snap_um [expr {$x - $pin_half}]]um [snap_um [expr {$y - $pin_half}]]um \
        [snap_um [expr {$x + $pin_half}]]um [snap_um [expr {$y + $pin_half}]]um
    label $net c $layer
    port make
}
foreach net {vss vdd ibn out inp inn ch1 ch2} {
    set ys {}
    foreach point [dict get $trunk_points $net] { lappend ys [lindex $point 1] }
    pin $net metal3 [dict get $trunk_x $net] [tcl::mathfunc::min {*}$ys]
}

# MATCHING
# Each matched set must share its centroid with its partner, taken over the placed fingers.
# DRC and LVS pass a pair drawn AABB, so the build stops here instead. The pair halves are told
# apart by their gates alone, to leave a miswired drain for LVS to find.
set tolerance 0.001
proc centroid {gate {drain *}} {
    global fingers
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach finger $fingers {
        lassign $finger finger_gate left right x y
        if {$finger_gate ne $gate || ($drain ne "*" && $drain ni [list $left $right])} { continue }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        incr count
    }
    if {$count == 0} {
        puts "MATCHING FAILED: ota has no finger with gate $gate and drain $drain"
        exit 1
    }
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

proc require_common_centroid {what first second} {
    global tolerance
    lassign [centroid {*}$first] x1 y1
    lassign [centroid {*}$second] x2 y2
    set offset [expr {hypot($x1 - $x2, $y1 - $y2)}]
    if {$offset > $tolerance} {
        puts [format "MATCHING FAILED: ota %s centroids differ by %.3f um, (%.3f, %.3f) against (%.3f, %.3f)" \
            $what $offset $x1 $y1 $x2 $y2]
        exit 1
    }
    puts [format "matching: ota %s centroids at (%.3f, %.3f)" $what $x1 $y1]
}

# Each chopper switch must lie at the mirror image of its partner across the pair's axis.
proc require_mirrored {what first second} {
    global tolerance
    set axis [lindex [centroid g1] 0]
    lassign [centroid {*}$first] x1 y1
    lassign [centroid {*}$second] x2 y2
    set offset [expr {hypot($x1 + $x2 - 2 * $axis, $y1 - $y2)}]
    if {$offset > $tolerance} {
        puts [format "MATCHING FAILED: ota %s off its mirror image by %.3f um, (%.3f, %.3f) against (%.3f, %.3f)" \
            $what $offset $x1 $y1 $x2 $y2]
        exit 1
    }
    puts [format "matching: ota %s mirrored about x = %.3f" $what $axis]
}

require_common_centroid "input pair" g1 g2
require_common_centroid "mirror" {mg x1} {mg x2}
require_common_centroid "tail and bias" {ibn tail} {ibn ibn}
require_common_centroid "sink and bias" {ibn out} {ibn ibn}
require_mirrored "input switches to inn" {ch1 g1} {ch2 g2}
require_mirrored "input switches to inp" {ch2 g1} {ch1 g2}
require_mirrored "input switches to inn, pfets" {ch1b g1} {ch2b g2}
require_mirrored "input switches to inp, pfets" {ch2b g1} {ch1b g2}
require_mirrored "diode switches" {ch1b mg} {ch2b mg}
require_mirrored "output switches" {ch2b d2} {ch1b d2}
require_mirrored "chop inverters" {ch1 ch1b} {ch2 ch2b}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
