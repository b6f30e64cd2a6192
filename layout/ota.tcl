# SIZES
# Bias, tail and sink units are single fingers. The pair and mirror units are two fingers
# each, and the second stage is split into an even number of fingers.
set size {
    unit_w     5    unit_l     2
    tail_units 12   sink_units 24
    pair_w     60   pair_l     4    pair_units   2
    mirror_w   90   mirror_l   1    mirror_units 4
    out_w      360  out_l      1    out_fingers  24
    rz_l       2.5
    cc_w       38.8 cc_l       38.8
}
dict with size {}

# A failed run leaves no GDS behind.
file delete -force build/gds/ota.gds

set nfet sky130::sky130_fd_pr__nfet_01v8_lvt
set pfet sky130::sky130_fd_pr__pfet_01v8_lvt

# GENERATOR GEOMETRY (um)
# The generator puts the guard ring's centre line on the cell's fixed bounding box. With gate
# contacts on top only, the diffusion sits nearer the bottom ring, so these two gaps are needed.
set plain_gap 0.475                 ;# diffusion to ring centre, side without gate contacts
set bar_gap {nfet 0.16 pfet 0.205}  ;# diffusion to gate contact bar
set finger_space 0.29               ;# poly to poly across a contacted strip
set rz_head 1.0                     ;# resistor body end to its contact centre
set mim_side_max 30.0               ;# largest MIM side the generator takes by default

# WIRES, VIAS AND CLEARANCES (um)
set m1_half 0.115       ;# generator's strips and gate bar are 0.23 wide
set m2_half 0.15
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

# m2 line from x1 to the trunk of its net, or to a pin position
proc line_to {net x1 y} {
    global trunk_x pin_y m2_half
    set x2 [dict get $trunk_x $net]
    rect metal2 $x1 [expr {$y - $m2_half}] $x2 [expr {$y + $m2_half}]
    if {[dict get $trunk_x kind_$net] eq "pin"} {
        set pin_y($net) $y
        return
    }
    trunk_point $net $x2 $y
}

# ROW OF FINGERS
# gates: one net per finger ("-" for a dummy), strips: one net per source/drain strip.
# Rail strips are joined to the ring below, every other strip net gets an m2 bus.
# Every live finger is kept in fingers, with its gate, its two strips and its centre.
set fingers {}
proc mos_row {cell type w l gates strips y rail {bottom_gates {}}} {
    global fingers trunk_x plain_gap bar_gap finger_space m1_half m2_half bus_pitch rail_reach tie_reach
    set nf [llength $gates]
    set pitch [expr {$l + $finger_space}]
    set botc [expr {[llength $bottom_gates] > 0}]
    place $cell 0 $y
    lassign [fixed_bbox $cell] ring_left ring_low

    set ring_y [expr {$y + $ring_low}]
    set diff_bottom [expr {$botc ? $y - $w / 2.0 : $ring_y + $plain_gap}]
    set diff_top [expr {$diff_bottom + $w}]
    set centre [expr {($diff_bottom + $diff_top) / 2.0}]
    set bar [expr {$diff_top + [dict get $bar_gap $type] + $m1_half}]
    set bar_bottom [expr {$diff_bottom - [dict get $bar_gap $type] - $m1_half}]
    set strip0 [expr {-$nf / 2.0 * $pitch}]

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
        set ys [dict get $bus_y $net]
        if {[dict get $trunk_x $net] < 0} {
            line_to $net [expr {[tcl::mathfunc::max {*}$xs] + $m2_half}] $ys
        } else {
            line_to $net [expr {[tcl::mathfunc::min {*}$xs] - $m2_half}] $ys
        }
    }

    # gates
    foreach side {top bottom} list [list $gates $bottom_gates] ybar [list $bar $bar_bottom] {
        set xs {}
        set k 0
        foreach net $list {
            set x [expr {$strip0 + ($k + 0.5) * $pitch}]
            if {$net ne "-" && $net ne "+"} {
                via1 $x $ybar h
                lappend xs $x
                set gate_net $net
            }
            incr k
        }
        if {$xs eq ""} { continue }
        if {[dict get $trunk_x $gate_net] < 0} {
            line_to $gate_net [expr {[tcl::mathfunc::max {*}$xs] + $m2_half}] $ybar
        } else {
            line_to $gate_net [expr {[tcl::mathfunc::min {*}$xs] - $m2_half}] $ybar
        }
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
lassign [unit_row [abba [expr {2 * $pair_units}]] {A d1 B d2} tail {A inn B +}] pair_gates pair_strips
lassign [unit_row [abba [expr {2 * $pair_units}]] {A d1 B d2} tail {A + B inp}] pair_bottom pair_strips
lassign [unit_row [abba [expr {2 * $mirror_units}]] {A d1 B d2} vdd {A d1 B d1}] mirror_gates mirror_strips
lassign [finger_row $out_fingers out vdd d2] out_gates out_strips

set pair_fw [expr {double($pair_w) / (2 * $pair_units)}]
set mirror_fw [expr {double($mirror_w) / (2 * $mirror_units)}]
set out_fw [expr {double($out_w) / $out_fingers}]

# ROWS
# Tail and sink units round the bias diode at the bottom, then the input pair, mirror and second stage.
set rows [list \
    [list nfet $unit_w $unit_l $lower_gates $lower_strips vss {}] \
    [list nfet $unit_w $unit_l $bias_gates $bias_strips vss {}] \
    [list nfet $unit_w $unit_l $upper_gates $upper_strips vss {}] \
    [list nfet $pair_fw $pair_l $pair_gates $pair_strips vss $pair_bottom] \
    [list pfet $mirror_fw $mirror_l $mirror_gates $mirror_strips vdd {}] \
    [list pfet $out_fw $out_l $out_gates $out_strips vdd {}]]

# Full-length side vias crowd the top corners of the ring.
load ota -force
box 0 0 0 0
set side_via 90
set cells {}
set ring_x 0
foreach row $rows {
    lassign $row type w l gates strips rail bottom_gates
    set botc [expr {[llength $bottom_gates] > 0}]
    set cell [generate [set $type] w $w l $l nf [llength $gates] guard 1 topc 1 botc $botc \
        viagl $side_via viagr $side_via viagb [expr {$botc ? 0 : 100}] viagt 0]
    lappend cells $cell
    set ring_x [expr {max($ring_x, [lindex [fixed_bbox $cell] 2])}]
}

# TRUNKS
# Left of the rows the bias and rail trunks, right of them the signal trunks, outermost the output.
set trunk_x [dict create]
set i 0
foreach net {tail ibn vss vdd} {
    dict set trunk_x $net [expr {-$ring_x - $trunk_clear - $trunk_pitch * $i}]
    dict set trunk_x kind_$net trunk
    incr i
}
foreach net {inn inp} {
    dict set trunk_x $net [expr {-$ring_x - $trunk_clear - $trunk_pitch * $i}]
    dict set trunk_x kind_$net pin
}
set i 0
foreach net {d1 d2 out} {
    dict set trunk_x $net [expr {$ring_x + $trunk_clear + $trunk_pitch * $i}]
    dict set trunk_x kind_$net trunk
    incr i
}

# ROW PLACEMENT
set top 0
set row_y {}
foreach row $rows cell $cells {
    lassign $row type w l gates strips rail bottom_gates
    lassign [fixed_bbox $cell] - ring_low - ring_high
    if {$type eq "pfet" && $top > 0 && [lindex $row_y end 0] eq "nfet"} { set top [expr {$top + $well_gap}] }
    set row_middle([llength $row_y]) [expr {$top + $row_gap / 2.0}]
    set y [expr {$top + $row_gap + $ring_margin - $ring_low}]
    mos_row $cell $type $w $l $gates $strips $y $rail $bottom_gates
    lappend row_y [list $type $y]
    set top [expr {$y + $ring_high + $ring_margin}]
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
foreach net {tail ibn vss vdd d1 d2 out} {
    set ys {}
    foreach point [dict get $trunk_points $net] { lappend ys [lindex $point 1] }
    set trunk_y([set net]) [tcl::mathfunc::min {*}$ys]
}
pin vss metal3 [dict get $trunk_x vss] $trunk_y(vss)
pin vdd metal3 [dict get $trunk_x vdd] $trunk_y(vdd)
pin ibn metal3 [dict get $trunk_x ibn] $trunk_y(ibn)
pin out metal3 [dict get $trunk_x out] $trunk_y(out)
pin inn metal2 [dict get $trunk_x inn] $pin_y(inn)
pin inp metal2 [dict get $trunk_x inp] $pin_y(inp)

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

require_common_centroid "input pair" inn inp
require_common_centroid "mirror" {d1 d1} {d1 d2}
require_common_centroid "tail and bias" {ibn tail} {ibn ibn}
require_common_centroid "sink and bias" {ibn out} {ibn ibn}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
