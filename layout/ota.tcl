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

set nfet sky130::sky130_fd_pr__nfet_01v8_lvt
set pfet sky130::sky130_fd_pr__pfet_01v8_lvt

# Generator offsets with the gate contacts on top, per device type:
# diffusion centre shift, diffusion to gate bar, diffusion to top and bottom ring centre.
set geometry {
    nfet {shift -0.155 bar 0.16  ring_top 0.785 ring_bottom 0.475}
    pfet {shift -0.18  bar 0.205 ring_top 0.835 ring_bottom 0.475}
}

# HELPERS
proc snap_um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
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
    set along [expr {$run eq "v" ? 0.16 : 0.13}]
    set across [expr {$run eq "v" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}
proc via2 {x y} { square metal2 $x $y 0.38; square metal3 $x $y 0.5; square via2 $x $y 0.28 }

# Each device is generated in its own scratch cell and then placed with its origin at (x, y).
set scratch 0
proc device {generator x y args} {
    global scratch
    incr scratch
    load scratch_$scratch -force
    box 0 0 0 0
    magic::gencell $generator device_$scratch {*}$args
    set cell [lindex [cellname list children scratch_$scratch] 0]
    load ota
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
    global trunk_x pin_y
    set x2 [dict get $trunk_x $net]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {[dict get $trunk_x kind_$net] eq "pin"} {
        set pin_y($net) $y
        return
    }
    trunk_point $net $x2 $y
}

# ROW OF FINGERS
# gates: one net per finger ("-" for a dummy), strips: one net per source/drain strip.
# Rail strips are joined to the ring below, every other strip net gets an m2 bus.
proc mos_row {type w l gates strips y rail {bottom_gates {}}} {
    global nfet pfet geometry
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set g [dict get $geometry $type]
    set botc [expr {[llength $bottom_gates] > 0}]
    set shift [expr {$botc ? 0 : [dict get $g shift]}]
    set ring_bottom [expr {$botc ? [dict get $g ring_top] : [dict get $g ring_bottom]}]

    # Full-length side vias crowd the top corners of the ring.
    set side_via 90
    device [set $type] 0 $y w $w l $l nf $nf guard 1 topc 1 botc $botc \
        viagl $side_via viagr $side_via viagb [expr {$botc ? 0 : 100}] viagt 0

    set centre [expr {$y + $shift}]
    set diff_top [expr {$centre + $w / 2.0}]
    set diff_bottom [expr {$centre - $w / 2.0}]
    set bar [expr {$diff_top + [dict get $g bar] + 0.115}]
    set bar_bottom [expr {$diff_bottom - [dict get $g bar] - 0.115}]
    set ring_y [expr {$diff_bottom - $ring_bottom}]
    set strip0 [expr {-$nf / 2.0 * $pitch}]
    set ring_left [expr {$strip0 - 0.57}]
    set ring_right [expr {-$ring_left}]

    # source and drain buses
    set nets {}
    foreach net $strips {
        if {$net ne $rail && [lsearch $nets $net] < 0} { lappend nets $net }
    }
    set count [llength $nets]
    set bus_y [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set bus_y [lindex $nets $i] [expr {$centre + ($i - ($count - 1) / 2.0) * 0.7}]
    }
    set k 0
    foreach net $strips {
        set x [expr {$strip0 + $k * $pitch}]
        if {$net eq $rail} {
            rect metal1 [expr {$x - 0.115}] $ring_y [expr {$x + 0.115}] [expr {$diff_bottom + 0.2}]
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
        global trunk_x
        if {[dict get $trunk_x $net] < 0} {
            line_to $net [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ys
        } else {
            line_to $net [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $ys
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
        global trunk_x
        if {[dict get $trunk_x $gate_net] < 0} {
            line_to $gate_net [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ybar
        } else {
            line_to $gate_net [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $ybar
        }
    }

    # dummy gates to their outer strip
    set last [expr {$nf - 1}]
    if {[lindex $gates 0] eq "-"} {
        rect metal1 [expr {$strip0 - 0.115}] [expr {$diff_top - 0.3}] \
            [expr {$strip0 + 0.5 * $pitch}] [expr {$bar + 0.115}]
    }
    if {[lindex $gates $last] eq "-"} {
        set x [expr {$strip0 + $nf * $pitch}]
        rect metal1 [expr {$x + 0.115}] [expr {$diff_top - 0.3}] \
            [expr {$x - 0.5 * $pitch}] [expr {$bar + 0.115}]
    }

    # ring to its rail
    set stub_y [expr {$botc ? $centre - ($count + 1) / 2.0 * 0.7 : $ring_y}]
    via1 $ring_left $stub_y
    line_to $rail [expr {$ring_left + 0.15}] $stub_y
}

# extent of a row below and above its origin
proc row_span {type w botc} {
    global geometry
    set g [dict get $geometry $type]
    set shift [expr {$botc ? 0 : [dict get $g shift]}]
    set ring_bottom [expr {$botc ? [dict get $g ring_top] : [dict get $g ring_bottom]}]
    list [expr {-$shift + $w / 2.0 + $ring_bottom + 0.4}] \
        [expr {$shift + $w / 2.0 + [dict get $g ring_top] + 0.4}]
}

proc row_half_width {nf l} {
    expr {$nf / 2.0 * ($l + 0.29) + 0.9}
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

# The bias diode has no partner to share its drain, so it sits at the end of the first tail
# row next to a dummy tied to ibn.
set half_tail [expr {$tail_units / 2}]
lassign [finger_row $half_tail tail vss ibn] tail_gates tail_strips
set bias_gates [concat - ibn [lrange $tail_gates 1 end]]
set bias_strips [concat ibn ibn [lrange $tail_strips 1 end]]
lassign [finger_row $sink_units out vss ibn] sink_gates sink_strips
lassign [unit_row [abba [expr {2 * $pair_units}]] {A d1 B d2} tail {A inn B +}] pair_gates pair_strips
lassign [unit_row [abba [expr {2 * $pair_units}]] {A d1 B d2} tail {A + B inp}] pair_bottom pair_strips
lassign [unit_row [abba [expr {2 * $mirror_units}]] {A d1 B d2} vdd {A d1 B d1}] mirror_gates mirror_strips
lassign [finger_row $out_fingers out vdd d2] out_gates out_strips

set pair_fw [expr {double($pair_w) / (2 * $pair_units)}]
set mirror_fw [expr {double($mirror_w) / (2 * $mirror_units)}]
set out_fw [expr {double($out_w) / $out_fingers}]

# TRUNKS
# Left of the rows the bias and rail trunks, right of them the signal trunks, outermost the output.
set half 0
foreach {nf l} [list [llength $sink_gates] $unit_l [llength $bias_gates] $unit_l \
        [llength $pair_gates] $pair_l [llength $mirror_gates] $mirror_l \
        [llength $out_gates] $out_l] {
    set half [expr {max($half, [row_half_width $nf $l])}]
}
set trunk_x [dict create]
set i 0
foreach net {tail ibn vss vdd} {
    dict set trunk_x $net [expr {-$half - 0.8 - 1.4 * $i}]
    dict set trunk_x kind_$net trunk
    incr i
}
foreach net {inn inp} {
    dict set trunk_x $net [expr {-$half - 0.8 - 1.4 * $i}]
    dict set trunk_x kind_$net pin
}
set i 0
foreach net {d1 d2 out} {
    dict set trunk_x $net [expr {$half + 0.8 + 1.4 * $i}]
    dict set trunk_x kind_$net trunk
    incr i
}

# ROWS
# Sinks at the bottom, then the bias diode with the tail, input pair, mirror and second stage.
load ota -force
box 0 0 0 0
set gap 1.2
set rows [list \
    [list nfet $unit_w $unit_l $sink_gates $sink_strips vss {}] \
    [list nfet $unit_w $unit_l $bias_gates $bias_strips vss {}] \
    [list nfet $unit_w $unit_l $tail_gates $tail_strips vss {}] \
    [list nfet $pair_fw $pair_l $pair_gates $pair_strips vss $pair_bottom] \
    [list pfet $mirror_fw $mirror_l $mirror_gates $mirror_strips vdd {}] \
    [list pfet $out_fw $out_l $out_gates $out_strips vdd {}]]
set top 0
set row_y {}
foreach row $rows {
    lassign $row type w l gates strips rail bottom_gates
    lassign [row_span $type $w [expr {[llength $bottom_gates] > 0}]] below above
    if {$type eq "pfet" && $top > 0 && [lindex $row_y end 0] eq "nfet"} { set top [expr {$top + 1.0}] }
    set row_gap([llength $row_y]) [expr {$top + $gap / 2.0}]
    set y [expr {$top + $gap + $below}]
    mos_row $type $w $l $gates $strips $y $rail $bottom_gates
    lappend row_y [list $type $y]
    set top [expr {$y + $above}]
}

# NULLING RESISTOR AND MILLER CAPACITOR
# The bottom plate (c1, metal 3) goes on the output, which the second stage drives at low
# impedance, so its substrate capacitance only adds to the load. The top plate takes cz,
# which sees the first-stage output through the resistor.
set out_x [dict get $trunk_x out]
set cc_half_w [expr {$cc_w / 2.0 + 0.93}]
set cc_x [expr {$out_x + 1.5 + $cc_half_w}]
set rz_x [expr {$cc_x - $cc_w / 4.0}]
set pad [expr {$rz_l / 2.0 + 1.0}]
set rz_y [expr {$row_gap(1) + $pad}]
device sky130::sky130_fd_pr__res_high_po_0p35 $rz_x $rz_y l $rz_l
set rz_top [expr {$rz_y + $pad}]
set rz_bottom [expr {$rz_y - $pad}]

rect metal1 [expr {$rz_x - 0.2}] [expr {$rz_bottom - 0.3}] [expr {$rz_x + 0.2}] [expr {$rz_bottom + 0.3}]
via1 $rz_x $rz_bottom
line_to d2 [expr {$rz_x + 0.2}] $rz_bottom

rect metal1 [expr {$rz_x - 0.2}] [expr {$rz_top - 0.3}] [expr {$rz_x + 0.2}] [expr {$rz_top + 0.3}]
via1 $rz_x $rz_top
via2 $rz_x $rz_top
square via3 $rz_x $rz_top 0.32
square metal4 $rz_x $rz_top 0.5

set cc_y [expr {$rz_top + 2.0 + $cc_l / 2.0 + 0.2}]
device sky130::sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y w $cc_w l $cc_l \
    wmax [expr {max(30.0, $cc_w)}] lmax [expr {max(30.0, $cc_l)}]
rect metal4 [expr {$rz_x - 0.25}] $rz_top [expr {$rz_x + 0.25}] [expr {$cc_y - $cc_l / 2.0 + 1.0}]
rect metal3 [expr {$out_x - 0.3}] [expr {$cc_y - 1.0}] [expr {$cc_x - $cc_half_w + 1.0}] [expr {$cc_y + 1.0}]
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
    rect metal3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# PORTS
proc pin {net layer x y} {
    box [snap_um [expr {$x - 0.1}]]um [snap_um [expr {$y - 0.1}]]um [snap_um [expr {$x + 0.1}]]um [snap_um [expr {$y + 0.1}]]um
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

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
