# DEVICE SIZES (um)
set mim_unit 15.68
set w_mt1 12
set w_mt2 12
set nf_top 2
set l_top 0.15
set w_n123 2
set w_p123 4
set w_n4 0.84
set w_p4 1.68
set w_nrst 4
set l_n 0.15
set l_p 0.35

# ARRAY GRID
# Pitches keep every unit's capm 1.34 um from the next unit's metal3 (capm.11).
set pitch_x 18.85
set pitch_y 17.45
set array_rise 18.3     ;# n ring to the lowest array row, beside the widest top-plate finger

# ARRAY WIRING (um from a unit's centre)
set plate_inset 7.3     ;# straps start this far from the centre, inside the unit's plates
set jumper_left 2.0     ;# top-plate jumpers run left of the centre, clear of the via4 stacks
set jumper_right 0.5
set link_half 0.3       ;# vg links sit in the middle of the row gap
set bridge_overlap 0.1  ;# metal3 bridges reach onto both bottom plates
set m3_jumper {7.275 8.725}
set m3_jumper_inset 7.825
set plate_via 7.515     ;# bottom-plate vias sit on the plate extension, 0.27 um clear of the capm edge (capm.8)
set plate_via_rise 6.825
set vg_offset 5.925     ;# vg and top stacks land on the switch columns of XMT2's and XMT1's sides
set top_offset 9.925
set cs_via_offset 4.6   ;# Cs top-plate via, left of column 3 and clear of its metal3 jumper
set jog_drop 12.3       ;# metal5 jogs and metal3 drops run this far under the lowest row
set m5_floor 2.0        ;# metal5 drops end here, over their via4 stacks

# SWITCH ROWS
set y_nring 0.0
set y_pring -8.5
set column_pitch 4.0
set x_first_offset 3.925 ;# first switch column, right of column 2's centre
set bus_top -1.2
set bus_pitch 1.0
set rail_overhang 1.5
set bus_overhang 1.0
set pin_inset 0.75
set strip_pitch 0.48    ;# two-finger switches: source and drain strips
set strip_half 0.13     ;# metal1 pad on a strip, across it
set strip_pad 0.16      ;# the same pad along the strip, and its via's rise above the diffusion
set strip_high 0.6      ;# top strips take their via this far above the vg and vcm strips
set poly_link {0.11 0.26}           ;# poly joining the two gates, above the diffusion
set low_gate {0.19 0.16 0.39}       ;# first finger's gate pad: half width, and its span below the diffusion

# GENERATOR GEOMETRY
# Distances from a ring's centre line, and from the gate edge, on the side without gate contacts.
set plain_gap 0.475     ;# ring centre to diffusion
set pad_size 0.42       ;# source and drain metal1 pad at the diffusion's ring side
set gate_clear 0.03     ;# gate edge to the pad
set tap_inset 0.2       ;# ring contacts stop short of the ring's corners
set gate_gap {n 0.25 p 0.3}         ;# diffusion to the gate contact's metal1
set stub_half {n 0.145 p 0.155}     ;# gate contact metal1, narrowed to fit the ring
set stub_over 0.6       ;# gate contact metal1 runs past the ring to its pad
set gate_pad_rise 0.7   ;# ring centre to the gate pin's via
set gate_pad_half 0.25
set gate_m1_half 0.2
set gate_line_end 0.15
set gate_pin_shift 0.22 ;# gate label beside its via

# WIRES AND VIAS
set mcon_half 0.085
set m1_rail_half 0.185
set m2_line_half 0.16
set m2_pad_half 0.3
set m3_bus_half 0.25
set m4_half 0.25
set m5_half 0.8
set via1_size 0.26      ;# Magic's contacts include the metal enclosure
set via2_size 0.28
set via2_end 0.23       ;# the metal2 pad reaches 0.13 um past the cut on two opposite sides (via2.5)
set via3_size 0.32
set via4_size 1.18
set sd_inner 0.155      ;# source and drain metal2 lines, from the column's centre
set sd_outer 0.575
set sd_via_reach 0.19   ;# line end past the pmos via
set bus_reach 0.25
set drop_pad {0.35 0.6 0.9}         ;# metal3 landing under each drop: half width, below and above
set drop_via2 0.55
set drop_via3 0.25
set drop_m2_gap 0.35
set drop_m4_gap 0.05
set stack_m3 {0.6 0.35 1.25}        ;# vg and top stacks: half width, below and above the via1 row
set stack_via3 0.85
set stack_m4 {0.5 3.0}
set stack_via4 2.4
set bridge_reach 0.21
set sd_reach 0.185      ;# source and drain metal2 past the via1 row
set rail_tap 0.2
set rail_start 0.3      ;# n rail starts past the dummy ring's vss drop
set rail_pin_inset 0.3

proc um {value} { return ${value}um }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via2_pad {x y} {
    global via2_size via2_end m2_line_half
    square via2 $x $y $via2_size
    rect metal2 [expr {$x - $m2_line_half}] [expr {$y - $via2_end}] [expr {$x + $m2_line_half}] [expr {$y + $via2_end}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
}

proc col_x {i} { return [expr {$::pitch_x * $i}] }
proc row_y {j} { return [expr {$::y_array + $::pitch_y * $j}] }

proc to_um {values} {
    set scale [cif scale out]
    lmap value $values { expr {round($value * $scale * 1e4) / 1e4} }
}

# A failed run leaves no GDS behind.
file delete -force build/gds/sc_int1.gds

set y_array [expr {$array_rise + max($w_mt1, $w_mt2) / $nf_top}]

cellname rename (UNNAMED) sc_int1

# Each unit is placed by its lower left corner, so its half extents come from a probe unit.
load mim_probe -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w $mim_unit l $mim_unit nx 1 ny 1
select cell probe
lassign [to_um [select bbox]] probe_x1 probe_y1 probe_x2 probe_y2
set mim_hx [expr {($probe_x2 - $probe_x1) / 2.0}]
set mim_hy [expr {($probe_y2 - $probe_y1) / 2.0}]
select clear

load sc_int1
snap internal
drc off

# CAPACITOR ARRAY
# Columns 1-6 of rows 1-2 are active (Ci Ci Cs Cs Ci Ci), the ring around them is dummies.
set role(1) ci
set role(2) ci
set role(3) cs
set role(4) cs
set role(5) ci
set role(6) ci
set dummy_count 0
set ci_count 0
set cs_count 0
set units {}
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        if {$i == 0 || $i == 7 || $j == 0 || $j == 3} {
            set name dummy[incr dummy_count]
        } elseif {$role($i) eq "ci"} {
            set name ci[incr ci_count]
        } else {
            set name cs[incr cs_count]
        }
        set x [col_x $i]
        set y [row_y $j]
        box [um [expr {$x - $mim_hx}]] [um [expr {$y - $mim_hy}]] \
            [um [expr {$x - $mim_hx}]] [um [expr {$y - $mim_hy}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
            w $mim_unit l $mim_unit nx 1 ny 1
        lappend units $name
    }
}

set y0 [row_y 0]
set y1 [row_y 1]
set y2 [row_y 2]
set y3 [row_y 3]
set x0 [col_x 0]
set x7 [col_x 7]

# dummy ring, both plates on one metal4 ring
rect metal4 [expr {$x0 - $mim_hx}] [expr {$y0 - $mim_hy}] [expr {$x7 + $mim_hx}] [expr {$y0 + $mim_hy}]
rect metal4 [expr {$x0 - $mim_hx}] [expr {$y3 - $mim_hy}] [expr {$x7 + $mim_hx}] [expr {$y3 + $mim_hy}]
rect metal4 [expr {$x0 - $mim_hx}] [expr {$y0 - $mim_hy}] [expr {$x0 + $mim_hx}] [expr {$y3 + $mim_hy}]
rect metal4 [expr {$x7 - $mim_hx}] [expr {$y0 - $mim_hy}] [expr {$x7 + $mim_hx}] [expr {$y3 + $mim_hy}]

# top plates, column jumpers between rows 1 and 2
for {set i 1} {$i <= 6} {incr i} {
    set x [col_x $i]
    rect metal4 [expr {$x - $jumper_left}] [expr {$y1 + $plate_inset}] [expr {$x - $jumper_right}] [expr {$y2 - $plate_inset}]
}

# vg plates, links through the row gap
set y_link [expr {$y1 + $pitch_y / 2.0}]
foreach {a b} {1 2 5 6} {
    rect metal4 [expr {[col_x $a] - $jumper_left}] [expr {$y_link - $link_half}] \
        [expr {[col_x $b] - $jumper_right}] [expr {$y_link + $link_half}]
}

# vg plates, column 2 to 5 through the gap under the upper dummy row
set y_upper_link [expr {$y2 + $pitch_y / 2.0}]
foreach i {2 5} {
    set x [col_x $i]
    rect metal4 [expr {$x - $jumper_left}] [expr {$y2 + $plate_inset}] [expr {$x - $jumper_right}] [expr {$y_upper_link + $m4_half}]
}
rect metal4 [expr {[col_x 2] - $jumper_left}] [expr {$y_upper_link - $m4_half}] \
    [expr {[col_x 5] - $jumper_right}] [expr {$y_upper_link + $m4_half}]

# vg down to the switches
set x_vg [expr {[col_x 2] + $vg_offset}]
set y_jog [expr {$y0 - $jog_drop}]
square via4 [col_x 2] $y1 $via4_size
rect metal5 [expr {[col_x 2] - $m5_half}] [expr {$y_jog - $m5_half}] [expr {[col_x 2] + $m5_half}] [expr {$y1 + $m5_half}]
rect metal5 [expr {[col_x 2] - $m5_half}] [expr {$y_jog - $m5_half}] [expr {$x_vg + $m5_half}] [expr {$y_jog + $m5_half}]
rect metal5 [expr {$x_vg - $m5_half}] $m5_floor [expr {$x_vg + $m5_half}] [expr {$y_jog + $m5_half}]

# top plates of Cs, joined over the lower dummy row
set x_cs_via [expr {[col_x 3] - $cs_via_offset}]
square via4 $x_cs_via $y1 $via4_size
square via4 [col_x 4] $y1 $via4_size
rect metal5 [expr {[col_x 4] - $m5_half}] [expr {$y0 - $m5_half}] [expr {[col_x 4] + $m5_half}] [expr {$y1 + $m5_half}]
rect metal5 [expr {$x_cs_via - $m5_half}] [expr {$y0 - $m5_half}] [expr {[col_x 4] + $m5_half}] [expr {$y0 + $m5_half}]

# top down to the switches, clear of the p1 and p2 gate pins
set x_top [expr {[col_x 2] + $top_offset}]
rect metal5 [expr {$x_cs_via - $m5_half}] [expr {$y_jog - $m5_half}] [expr {$x_cs_via + $m5_half}] [expr {$y1 + $m5_half}]
rect metal5 [expr {$x_top - $m5_half}] [expr {$y_jog - $m5_half}] [expr {$x_cs_via + $m5_half}] [expr {$y_jog + $m5_half}]
rect metal5 [expr {$x_top - $m5_half}] $m5_floor [expr {$x_top + $m5_half}] [expr {$y_jog + $m5_half}]

# bottom plates, metal3 bridges and jumpers
foreach {a b j} {1 2 1  1 2 2  5 6 1  5 6 2  3 4 2} {
    set yj [row_y $j]
    rect metal3 [expr {[col_x $a] + $mim_hx - $bridge_overlap}] [expr {$yj - $plate_inset}] \
        [expr {[col_x $b] - $mim_hx + $bridge_overlap}] [expr {$yj + $plate_inset}]
}
lassign $m3_jumper jumper_x1 jumper_x2
foreach i {1 2 3 5 6} {
    set x [col_x $i]
    rect metal3 [expr {$x + $jumper_x1}] [expr {$y1 + $m3_jumper_inset}] [expr {$x + $jumper_x2}] [expr {$y2 - $m3_jumper_inset}]
}

# out, column 2 to 5 under the upper row
set y_out [expr {$y2 + $plate_via_rise}]
foreach i {2 5} {
    via2_pad [expr {[col_x $i] + $plate_via}] $y_out
}
rect metal2 [expr {[col_x 2] + $plate_via - $m2_line_half}] [expr {$y_out - $m2_line_half}] \
    [expr {[col_x 5] + $plate_via + $m2_line_half}] [expr {$y_out + $m2_line_half}]

# out, b123 and b4 down under the lower dummy row, then to metal4
set y_drop [expr {$y0 - $jog_drop}]
set y_plate_low [expr {$y1 - $plate_via_rise}]
lassign $drop_pad drop_half drop_below drop_above
foreach i {2 3 4} {
    set x [expr {[col_x $i] + $plate_via}]
    set drop($i) $x
    via2_pad $x $y_plate_low
    rect metal2 [expr {$x - $m2_line_half}] [expr {$y_drop + $drop_m2_gap}] [expr {$x + $m2_line_half}] [expr {$y_plate_low + $m2_line_half}]
    rect metal3 [expr {$x - $drop_half}] [expr {$y_drop - $drop_below}] [expr {$x + $drop_half}] [expr {$y_drop + $drop_above}]
    via2_pad $x [expr {$y_drop + $drop_via2}]
    square via3 $x [expr {$y_drop - $drop_via3}] $via3_size
}

# dummy ring to vss
set x_vss [expr {[col_x 1] + $plate_via}]
set y_vss_via [expr {$y0 - $plate_via_rise}]
via2_pad $x_vss $y_vss_via
rect metal2 [expr {$x_vss - $m2_line_half}] [expr {$y_nring - $rail_tap}] [expr {$x_vss + $m2_line_half}] [expr {$y_vss_via + $m2_line_half}]
square via1 $x_vss $y_nring $via1_size

# SWITCHES
# Columns from the left: reset, XMT2, XMT1, then the input, vcm, vrefp and vrefn pairs with the b4 half beside the b123 half.
# XMT2 and XMT1 have two fingers each, with vg and top on their shared middle strips.
set x_first [expr {[col_x 2] + $x_first_offset}]
set columns {
    rst   {wn $w_nrst  wp 0        left out  right vg    gn rst       gp {}}
    mt2   {wn $w_mt2   wp 0        strips {top vg top}   gn p2        gp {}}
    mt1   {wn $w_mt1   wp 0        strips {vcm top vcm}  gn p1        gp {}}
    in123 {wn $w_n123  wp $w_p123  left b123 right vin   gn en_in     gp enb_in}
    in4   {wn $w_n4    wp $w_p4    left b4   right vin   gn en_in     gp enb_in}
    cm123 {wn $w_n123  wp $w_p123  left b123 right vcm   gn en_cm123  gp enb_cm123}
    cm4   {wn $w_n4    wp $w_p4    left b4   right vcm   gn en_cm4    gp enb_cm4}
    rp123 {wn $w_n123  wp $w_p123  left b123 right vrefp gn en_rp123  gp enb_rp123}
    rp4   {wn $w_n4    wp $w_p4    left b4   right vrefp gn en_rp4    gp enb_rp4}
    rn123 {wn $w_n123  wp $w_p123  left b123 right vrefn gn en_rn123  gp enb_rn123}
    rn4   {wn $w_n4    wp $w_p4    left b4   right vrefn gn en_rn4    gp enb_rn4}
}

# The generator's fixed bounding box runs along the guard ring's centre line.
proc place_mos {gen name x y_ring_edge edge args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen $name {*}$args
    lassign [to_um [cellname list property [instance list celldef $name] FIXED_BBOX]] - - fx fy
    if {$edge eq "bottom"} {
        set y [expr {$y_ring_edge + $fy}]
    } else {
        set y [expr {$y_ring_edge - $fy}]
    }
    select cell $name
    set grid [cif scale out]
    set dx [expr {round(($x - $fx) / $grid)}]
    set dy [expr {round(($y - $fy) / $grid)}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    return [list $fx $fy]
}

# bus rows between the wells
set i 0
foreach net {b123 b4 out vin vcm vrefp vrefn} {
    set bus_y($net) [expr {$bus_top - $bus_pitch * $i}]
    incr i
}

set y_nvia [expr {$y_nring + $plain_gap + $pad_size / 2.0}]
set y_pvia [expr {$y_pring - $plain_gap - $pad_size / 2.0}]
set k 0
foreach {tag spec} $columns {
    set spec [subst $spec]
    set x [expr {$x_first + $column_pitch * $k}]
    incr k
    set wn [dict get $spec wn]
    set wp [dict get $spec wp]

    # two-finger nmos
    # At this length the generator alternates the gate contacts and puts the first finger's at the
    # bottom. A poly link above the diffusion joins that finger to the second one's contact on top.
    if {[dict exists $spec strips]} {
        set wf [expr {$wn / $nf_top}]
        lassign [place_mos sky130_fd_pr__nfet_01v8_lvt n_$tag $x $y_nring bottom \
            w $wf l $l_top nf $nf_top guard 1 topc 1 botc 0] fx fy
        set top_ring [expr {$y_nring + 2 * $fy}]
        set diff_bottom [expr {($y_nring + $top_ring - $wf) / 2.0}]
        set diff_top [expr {$diff_bottom + $wf}]
        set y_low($tag) [expr {$diff_bottom + $strip_pad}]
        set y_high($tag) [expr {$y_low($tag) + $strip_high}]
        rect mcon [expr {$x - $fx + $tap_inset}] [expr {$y_nring - $mcon_half}] [expr {$x + $fx - $tap_inset}] [expr {$y_nring + $mcon_half}]
        set k_strip 0
        foreach net [dict get $spec strips] {
            set xs [expr {$x + ($k_strip - 1) * $strip_pitch}]
            set yv [expr {$net eq "top" ? $y_high($tag) : $y_low($tag)}]
            rect metal1 [expr {$xs - $strip_half}] [expr {$yv - $strip_pad}] [expr {$xs + $strip_half}] [expr {$yv + $strip_pad}]
            square via1 $xs $yv $via1_size
            if {[info exists bus_y($net)]} {
                rect metal2 [expr {$xs - $m2_line_half}] [expr {$bus_y($net) - $bus_reach}] [expr {$xs + $m2_line_half}] [expr {$yv + $strip_half}]
                square via2 $xs $bus_y($net) $via2_size
            } else {
                rect metal2 [expr {$xs - $m2_line_half}] [expr {$yv - $strip_half}] [expr {$xs + $m2_line_half}] [expr {$yv + $strip_half}]
            }
            set strip($tag,$k_strip) $xs
            incr k_strip
        }
        lassign $low_gate low_half low_top low_bottom
        rect metal1 [expr {$x - $strip_pitch / 2.0 - $low_half}] [expr {$diff_bottom - $low_bottom}] \
            [expr {$x - $strip_pitch / 2.0 + $low_half}] [expr {$diff_bottom - $low_top}]
        lassign $poly_link link_low link_high
        set x_gate [expr {$x + $strip_pitch / 2.0}]
        rect poly [expr {$x - $strip_pitch / 2.0 - $l_top / 2.0}] [expr {$diff_top + $link_low}] $x_gate [expr {$diff_top + $link_high}]
        set stub [dict get $stub_half n]
        set y_gate [expr {$top_ring + $gate_pad_rise}]
        rect metal1 [expr {$x_gate - $stub}] [expr {$diff_top + $strip_pad}] [expr {$x_gate + $stub}] [expr {$top_ring + $stub_over}]
        rect metal1 [expr {$x_gate - $gate_m1_half}] [expr {$y_gate - $gate_pad_half}] [expr {$x_gate + $gate_m1_half}] [expr {$y_gate + $gate_pad_half}]
        square via1 $x_gate $y_gate $via1_size
        rect metal2 [expr {$x_gate - $m2_pad_half}] [expr {$y_gate - $gate_pad_half}] [expr {$x_gate + $m2_pad_half}] [expr {$y_gate + $gate_pad_half}]
        set gate_n($tag) [list $x_gate $y_gate]
        continue
    }

    # nmos half, gate contact on top
    set ln [expr {$tag in {mt1 mt2} ? $l_top : $l_n}]
    lassign [place_mos sky130_fd_pr__nfet_01v8_lvt n_$tag $x $y_nring bottom \
        w $wn l $ln nf 1 guard 1 topc 1 botc 0] fx fy
    set top_ring [expr {$y_nring + 2 * $fy}]
    foreach s {-1 1} {
        set inner [expr {$ln / 2.0 + $gate_clear}]
        rect metal1 [expr {$x + $s * $inner}] [expr {$y_nring + $plain_gap}] \
            [expr {$x + $s * ($inner + $pad_size)}] [expr {$y_nring + $plain_gap + $pad_size}]
        square via1 [expr {$x + $s * ($inner + $pad_size / 2.0)}] $y_nvia $via1_size
    }
    rect mcon [expr {$x - $fx + $tap_inset}] [expr {$y_nring - $mcon_half}] [expr {$x + $fx - $tap_inset}] [expr {$y_nring + $mcon_half}]
    set gate_top [expr {$y_nring + $plain_gap + $wn + [dict get $gate_gap n]}]
    set stub [dict get $stub_half n]
    set y_gate [expr {$top_ring + $gate_pad_rise}]
    rect metal1 [expr {$x - $stub}] $gate_top [expr {$x + $stub}] [expr {$top_ring + $stub_over}]
    rect metal1 [expr {$x - $gate_m1_half}] [expr {$y_gate - $gate_pad_half}] [expr {$x + $gate_m1_half}] [expr {$y_gate + $gate_pad_half}]
    square via1 $x $y_gate $via1_size
    rect metal2 [expr {$x - $m2_pad_half}] [expr {$y_gate - $gate_pad_half}] [expr {$x + $m2_pad_half}] [expr {$y_gate + $gate_pad_half}]
    set gate_n($tag) [list $x $y_gate]

    # pmos half, gate contact at the bottom
    if {$wp > 0} {
        lassign [place_mos sky130_fd_pr__pfet_01v8_lvt p_$tag $x $y_pring top \
            w $wp l $l_p nf 1 guard 1 topc 0 botc 1] fxp fyp
        set bottom_ring [expr {$y_pring - 2 * $fyp}]
        foreach s {-1 1} {
            set inner [expr {$l_p / 2.0 + $gate_clear}]
            rect metal1 [expr {$x + $s * $inner}] [expr {$y_pring - $plain_gap - $pad_size}] \
                [expr {$x + $s * ($inner + $pad_size)}] [expr {$y_pring - $plain_gap}]
            square via1 [expr {$x + $s * ($inner + $pad_size / 2.0)}] $y_pvia $via1_size
        }
        rect mcon [expr {$x - $fxp + $tap_inset}] [expr {$y_pring - $mcon_half}] [expr {$x + $fxp - $tap_inset}] [expr {$y_pring + $mcon_half}]
        set gate_bottom [expr {$y_pring - $plain_gap - $wp - [dict get $gate_gap p]}]
        set stub [dict get $stub_half p]
        set y_gate [expr {$bottom_ring - $gate_pad_rise}]
        rect metal1 [expr {$x - $stub}] [expr {$bottom_ring - $stub_over}] [expr {$x + $stub}] $gate_bottom
        rect metal1 [expr {$x - $gate_m1_half}] [expr {$y_gate - $gate_pad_half}] [expr {$x + $gate_m1_half}] [expr {$y_gate + $gate_pad_half}]
        square via1 $x $y_gate $via1_size
        rect metal2 [expr {$x - $m2_pad_half}] [expr {$y_gate - $gate_pad_half}] [expr {$x + $m2_pad_half}] [expr {$y_gate + $gate_pad_half}]
        set gate_p($tag) [list $x $y_gate]
    }

    # source and drain lines, to the pmos half and the buses
    foreach side {left right} s {-1 1} {
        set net [dict get $spec $side]
        set x1 [expr {$x + $s * $sd_inner}]
        set x2 [expr {$x + $s * $sd_outer}]
        set xm [expr {($x1 + $x2) / 2.0}]
        if {$wp > 0} {
            set ylow [expr {$y_pvia - $sd_via_reach}]
        } elseif {[info exists bus_y($net)]} {
            set ylow [expr {$bus_y($net) - $bus_reach}]
        } else {
            set ylow [expr {$y_nvia - $sd_reach}]
        }
        rect metal2 [expr {min($x1, $x2)}] $ylow [expr {max($x1, $x2)}] [expr {$y_nvia + $sd_reach}]
        if {[info exists bus_y($net)]} {
            square via2 $xm $bus_y($net) $via2_size
        }
        set sd($tag,$side) $xm
    }
}

# vss and vdd rails over the guard rings
set x_last [expr {$x_first + $column_pitch * ($k - 1)}]
rect metal1 [expr {$x_vss - $rail_start}] [expr {$y_nring - $m1_rail_half}] [expr {$x_last + $rail_overhang}] [expr {$y_nring + $m1_rail_half}]
rect metal1 [expr {$x_first - $rail_overhang}] [expr {$y_pring - $m1_rail_half}] [expr {$x_last + $rail_overhang}] [expr {$y_pring + $m1_rail_half}]

# buses
set x_bus_end [expr {max($x_last, $drop(4)) + $bus_overhang}]
foreach net [array names bus_y] {
    rect metal3 [expr {$x_first - $bus_overhang}] [expr {$bus_y($net) - $m3_bus_half}] $x_bus_end [expr {$bus_y($net) + $m3_bus_half}]
}

# array drops onto their buses
foreach {i net} {2 out 3 b123 4 b4} {
    set x $drop($i)
    rect metal4 [expr {$x - $m4_half}] [expr {$bus_y($net) - $m4_half}] [expr {$x + $m4_half}] [expr {$y_drop - $drop_m4_gap}]
    square via3 $x $bus_y($net) $via3_size
}

# vg and top bridges with their stacks from metal5
# The vg bridge crosses XMT2's left strip, so the top strips take their vias higher, on the top bridge.
set bridge(vg) [list [expr {$sd(rst,right) - $bridge_reach}] [expr {$strip(mt2,1) + $m2_line_half}] $y_nvia $x_vg]
set bridge(top) [list [expr {$strip(mt2,0) - $m2_line_half}] [expr {$strip(mt1,1) + $m2_line_half}] $y_high(mt2) $x_top]
lassign $stack_m3 stack_half stack_below stack_above
lassign $stack_m4 stack_m4_low stack_m4_high
foreach net {vg top} {
    lassign $bridge($net) x1 x2 y xs
    rect metal2 $x1 [expr {$y - $sd_reach}] $x2 [expr {$y + $sd_reach}]
    square via2 $xs $y $via2_size
    rect metal3 [expr {$xs - $stack_half}] [expr {$y - $stack_below}] [expr {$xs + $stack_half}] [expr {$y + $stack_above}]
    square via3 $xs [expr {$y + $stack_via3}] $via3_size
    rect metal4 [expr {$xs - $stack_half}] [expr {$y + $stack_m4_low}] [expr {$xs + $stack_half}] [expr {$y + $stack_m4_high}]
    square via4 $xs [expr {$y + $stack_via4}] $via4_size
}

# shared input gates
foreach {a b} {in123 in4} {
    lassign $gate_n($a) xa ya
    lassign $gate_n($b) xb yb
    set yl [expr {max($ya, $yb)}]
    rect metal2 [expr {$xa - $gate_line_end}] [expr {$yl - $gate_pad_half}] [expr {$xb + $gate_line_end}] [expr {$yl + $gate_pad_half}]
    rect metal2 [expr {$xb - $m2_pad_half}] [expr {min($ya, $yb)}] [expr {$xb + $m2_pad_half}] $yl
    lassign $gate_p($a) xa ya
    lassign $gate_p($b) xb yb
    set yl [expr {min($ya, $yb)}]
    rect metal2 [expr {$xa - $gate_line_end}] [expr {$yl - $gate_pad_half}] [expr {$xb + $gate_line_end}] [expr {$yl + $gate_pad_half}]
    rect metal2 [expr {$xb - $m2_pad_half}] $yl [expr {$xb + $m2_pad_half}] [expr {max($ya, $yb)}]
}

# PORTS
foreach {tag spec} $columns {
    set spec [subst $spec]
    if {$tag eq "in4"} continue
    lassign $gate_n($tag) x y
    pin [dict get $spec gn] metal2 [expr {$x + $gate_pin_shift}] $y
    if {[info exists gate_p($tag)]} {
        lassign $gate_p($tag) x y
        pin [dict get $spec gp] metal2 [expr {$x + $gate_pin_shift}] $y
    }
}
foreach net {vin vcm vrefp vrefn out} {
    pin $net metal3 [expr {$x_first - $pin_inset}] $bus_y($net)
}
pin vg metal5 $x_vg [expr {($m5_floor + $y_jog) / 2.0}]
pin vss metal1 [expr {$x_last + $rail_overhang - $rail_pin_inset}] $y_nring
pin vdd metal1 [expr {$x_last + $rail_overhang - $rail_pin_inset}] $y_pring

# MATCHING
# The Cs quarters and the Ci units must share one centroid, taken from the placed units' boxes.
set tolerance 0.001
proc unit_centroid {prefix} {
    global units
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach name $units {
        if {![regexp "^${prefix}\\d+\$" $name]} { continue }
        select cell $name
        lassign [to_um [select bbox]] x1 y1 x2 y2
        set sum_x [expr {$sum_x + ($x1 + $x2) / 2.0}]
        set sum_y [expr {$sum_y + ($y1 + $y2) / 2.0}]
        incr count
    }
    select clear
    if {$count == 0} {
        puts "MATCHING FAILED: sc_int1 has no unit named $prefix"
        exit 1
    }
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

lassign [unit_centroid cs] cs_x cs_y
lassign [unit_centroid ci] ci_x ci_y
set offset [expr {hypot($cs_x - $ci_x, $cs_y - $ci_y)}]
if {$offset > $tolerance} {
    puts [format "MATCHING FAILED: sc_int1 Cs and Ci centroids differ by %.3f um, Cs at (%.3f, %.3f), Ci at (%.3f, %.3f)" \
        $offset $cs_x $cs_y $ci_x $ci_y]
    exit 1
}
puts [format "matching: sc_int1 Cs and Ci centroids at (%.3f, %.3f)" $cs_x $cs_y]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/sc_int1.gds
puts "sc_int1 bbox [box values]"
quit -noprompt
