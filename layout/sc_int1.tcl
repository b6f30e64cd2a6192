# DEVICE SIZES (um)
set mim_unit 11.03
set w_mt1 6
set w_mt2 6
set l_top 0.15
set w_n123 1
set w_p123 2
set w_n4 0.42
set w_p4 0.84
set w_nrst 2
set l_n 0.15
set l_p 0.35

# ARRAY GRID
# Pitches keep every unit's capm 1.34 um from the next unit's metal3 (capm.11).
set pitch_x 14.2
set pitch_y 12.8
set mim_hx 6.445
set mim_hy 5.715

# SWITCH ROWS
set y_nring 0.0
set y_pring -8.5
set column_pitch 4.0
set y_array [expr {16.0 + max($w_mt1, $w_mt2)}]

proc um {value} { return ${value}um }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# The metal2 pad reaches 0.13 um past the cut on two opposite sides (via2.5).
proc via2_pad {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
}

proc col_x {i} { return [expr {$::pitch_x * $i}] }
proc row_y {j} { return [expr {$::y_array + $::pitch_y * $j}] }

cellname rename (UNNAMED) sc_int1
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
    rect metal4 [expr {$x - 2.0}] [expr {$y1 + 5.0}] [expr {$x - 0.5}] [expr {$y2 - 5.0}]
}

# vg plates, links through the row gap
foreach {a b} {1 2 5 6} {
    rect metal4 [expr {[col_x $a] - 2.0}] [expr {$y1 + 6.1}] [expr {[col_x $b] - 0.5}] [expr {$y1 + 6.7}]
}

# vg plates, column 2 to 5 over the upper dummy row
foreach i {2 5} {
    set x [col_x $i]
    square via4 $x $y2 1.18
    rect metal5 [expr {$x - 0.8}] [expr {$y2 - 0.8}] [expr {$x + 0.8}] [expr {$y3 + 0.8}]
}
rect metal5 [expr {[col_x 2] - 0.8}] [expr {$y3 - 0.8}] [expr {[col_x 5] + 0.8}] [expr {$y3 + 0.8}]

# vg down to the switches
set x_vg [expr {[col_x 2] + 3.6}]
set y_jog [expr {$y0 - 10.0}]
square via4 [col_x 2] $y1 1.18
rect metal5 [expr {[col_x 2] - 0.8}] [expr {$y_jog - 0.8}] [expr {[col_x 2] + 0.8}] [expr {$y1 + 0.8}]
rect metal5 [expr {[col_x 2] - 0.8}] [expr {$y_jog - 0.8}] [expr {$x_vg + 0.8}] [expr {$y_jog + 0.8}]
rect metal5 [expr {$x_vg - 0.8}] 2.0 [expr {$x_vg + 0.8}] [expr {$y_jog + 0.8}]

# top plates of Cs, joined over the lower dummy row
set x_cs_via [expr {[col_x 3] - 4.6}]
square via4 $x_cs_via $y1 1.18
square via4 [col_x 4] $y1 1.18
rect metal5 [expr {[col_x 4] - 0.8}] [expr {$y0 - 0.8}] [expr {[col_x 4] + 0.8}] [expr {$y1 + 0.8}]
rect metal5 [expr {$x_cs_via - 0.8}] [expr {$y0 - 0.8}] [expr {[col_x 4] + 0.8}] [expr {$y0 + 0.8}]

# top down to the switches, clear of the p1 and p2 gate pins
set x_top [expr {[col_x 2] + 7.6}]
rect metal5 [expr {$x_cs_via - 0.8}] [expr {$y_jog - 0.8}] [expr {$x_cs_via + 0.8}] [expr {$y1 + 0.8}]
rect metal5 [expr {$x_top - 0.8}] [expr {$y_jog - 0.8}] [expr {$x_cs_via + 0.8}] [expr {$y_jog + 0.8}]
rect metal5 [expr {$x_top - 0.8}] 2.0 [expr {$x_top + 0.8}] [expr {$y_jog + 0.8}]

# bottom plates, metal3 bridges and jumpers
foreach {a b j} {1 2 1  1 2 2  5 6 1  5 6 2  3 4 2} {
    set yj [row_y $j]
    rect metal3 [expr {[col_x $a] + $mim_hx - 0.1}] [expr {$yj - 5.0}] \
        [expr {[col_x $b] - $mim_hx + 0.1}] [expr {$yj + 5.0}]
}
foreach i {1 2 3 5 6} {
    set x [col_x $i]
    rect metal3 [expr {$x + 4.95}] [expr {$y1 + 5.5}] [expr {$x + 6.4}] [expr {$y2 - 5.5}]
}

# out, column 2 to 5 under the upper row
# Bottom-plate vias sit on the plate extension, 0.27 um clear of the capm edge (capm.8).
set plate_via 5.19
foreach i {2 5} {
    via2_pad [expr {[col_x $i] + $plate_via}] [expr {$y2 + 4.5}]
}
rect metal2 [expr {[col_x 2] + $plate_via - 0.16}] [expr {$y2 + 4.34}] \
    [expr {[col_x 5] + $plate_via + 0.16}] [expr {$y2 + 4.66}]

# out, b123 and b4 down under the lower dummy row, then to metal4
set y_drop [expr {$y0 - 10.0}]
foreach i {2 3 4} {
    set x [expr {[col_x $i] + $plate_via}]
    set drop($i) $x
    via2_pad $x [expr {$y1 - 4.5}]
    rect metal2 [expr {$x - 0.16}] [expr {$y_drop + 0.35}] [expr {$x + 0.16}] [expr {$y1 - 4.34}]
    rect metal3 [expr {$x - 0.35}] [expr {$y_drop - 0.6}] [expr {$x + 0.35}] [expr {$y_drop + 0.9}]
    via2_pad $x [expr {$y_drop + 0.55}]
    square via3 $x [expr {$y_drop - 0.25}] 0.32
}

# dummy ring to vss
set x_vss [expr {[col_x 1] + $plate_via}]
via2_pad $x_vss [expr {$y0 - 4.5}]
rect metal2 [expr {$x_vss - 0.16}] [expr {$y_nring - 0.2}] [expr {$x_vss + 0.16}] [expr {$y0 - 4.34}]
square via1 $x_vss $y_nring 0.26

# SWITCHES
# Columns from the left: reset, XMT2, XMT1, then the input, vcm, vrefp and vrefn pairs with the b4 half beside the b123 half.
set x_first [expr {[col_x 2] + 1.6}]
set columns {
    rst   {wn $w_nrst  wp 0        left out  right vg    gn rst       gp {}}
    mt2   {wn $w_mt2   wp 0        left vg   right top   gn p2        gp {}}
    mt1   {wn $w_mt1   wp 0        left top  right vcm   gn p1        gp {}}
    in123 {wn $w_n123  wp $w_p123  left b123 right vin   gn en_in     gp enb_in}
    in4   {wn $w_n4    wp $w_p4    left b4   right vin   gn en_in     gp enb_in}
    cm123 {wn $w_n123  wp $w_p123  left b123 right vcm   gn en_cm123  gp enb_cm123}
    cm4   {wn $w_n4    wp $w_p4    left b4   right vcm   gn en_cm4    gp enb_cm4}
    rp123 {wn $w_n123  wp $w_p123  left b123 right vrefp gn en_rp123  gp enb_rp123}
    rp4   {wn $w_n4    wp $w_p4    left b4   right vrefp gn en_rp4    gp enb_rp4}
    rn123 {wn $w_n123  wp $w_p123  left b123 right vrefn gn en_rn123  gp enb_rn123}
    rn4   {wn $w_n4    wp $w_p4    left b4   right vrefn gn en_rn4    gp enb_rn4}
}

proc place_mos {gen name x y_ring_edge edge args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set fx [expr {[lindex $fixed 2] * 0.005}]
    set fy [expr {[lindex $fixed 3] * 0.005}]
    if {$edge eq "bottom"} {
        set y [expr {$y_ring_edge + $fy}]
    } else {
        set y [expr {$y_ring_edge - $fy}]
    }
    select cell $name
    set dx [expr {round(($x - $fx) / 0.005)}]
    set dy [expr {round(($y - $fy) / 0.005)}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    return [list $fx $fy]
}

# bus rows between the wells
set bus_y(b123) -1.2
set bus_y(b4) -2.2
set bus_y(out) -3.2
set bus_y(vin) -4.2
set bus_y(vcm) -5.2
set bus_y(vrefp) -6.2
set bus_y(vrefn) -7.2

set y_nvia [expr {$y_nring + 0.685}]
set y_pvia [expr {$y_pring - 0.685}]
set k 0
foreach {tag spec} $columns {
    set spec [subst $spec]
    set x [expr {$x_first + $column_pitch * $k}]
    incr k
    set wn [dict get $spec wn]
    set wp [dict get $spec wp]

    # nmos half, gate contact on top
    set ln [expr {$tag in {mt1 mt2} ? $l_top : $l_n}]
    lassign [place_mos sky130_fd_pr__nfet_01v8_lvt n_$tag $x $y_nring bottom \
        w $wn l $ln nf 1 guard 1 topc 1 botc 0] fx fy
    set top_ring [expr {$y_nring + 2 * $fy}]
    foreach s {-1 1} {
        set inner [expr {$ln / 2.0 + 0.03}]
        rect metal1 [expr {$x + $s * $inner}] [expr {$y_nring + 0.475}] \
            [expr {$x + $s * ($inner + 0.42)}] [expr {$y_nring + 0.895}]
        square via1 [expr {$x + $s * ($inner + 0.21)}] $y_nvia 0.26
    }
    rect mcon [expr {$x - $fx + 0.2}] [expr {$y_nring - 0.085}] [expr {$x + $fx - 0.2}] [expr {$y_nring + 0.085}]
    set gate_top [expr {$y_nring + 0.475 + $wn + 0.25}]
    rect metal1 [expr {$x - 0.145}] $gate_top [expr {$x + 0.145}] [expr {$top_ring + 0.6}]
    rect metal1 [expr {$x - 0.2}] [expr {$top_ring + 0.45}] [expr {$x + 0.2}] [expr {$top_ring + 0.95}]
    square via1 $x [expr {$top_ring + 0.7}] 0.26
    rect metal2 [expr {$x - 0.3}] [expr {$top_ring + 0.45}] [expr {$x + 0.3}] [expr {$top_ring + 0.95}]
    set gate_n($tag) [list $x [expr {$top_ring + 0.7}]]

    # pmos half, gate contact at the bottom
    if {$wp > 0} {
        lassign [place_mos sky130_fd_pr__pfet_01v8_lvt p_$tag $x $y_pring top \
            w $wp l $l_p nf 1 guard 1 topc 0 botc 1] fxp fyp
        set bottom_ring [expr {$y_pring - 2 * $fyp}]
        foreach s {-1 1} {
            set inner [expr {$l_p / 2.0 + 0.03}]
            rect metal1 [expr {$x + $s * $inner}] [expr {$y_pring - 0.895}] \
                [expr {$x + $s * ($inner + 0.42)}] [expr {$y_pring - 0.475}]
            square via1 [expr {$x + $s * ($inner + 0.21)}] $y_pvia 0.26
        }
        rect mcon [expr {$x - $fxp + 0.2}] [expr {$y_pring - 0.085}] [expr {$x + $fxp - 0.2}] [expr {$y_pring + 0.085}]
        set gate_bottom [expr {$y_pring - 0.475 - $wp - 0.3}]
        rect metal1 [expr {$x - 0.155}] [expr {$bottom_ring - 0.6}] [expr {$x + 0.155}] $gate_bottom
        rect metal1 [expr {$x - 0.2}] [expr {$bottom_ring - 0.95}] [expr {$x + 0.2}] [expr {$bottom_ring - 0.45}]
        square via1 $x [expr {$bottom_ring - 0.7}] 0.26
        rect metal2 [expr {$x - 0.3}] [expr {$bottom_ring - 0.95}] [expr {$x + 0.3}] [expr {$bottom_ring - 0.45}]
        set gate_p($tag) [list $x [expr {$bottom_ring - 0.7}]]
    }

    # source and drain lines, to the pmos half and the buses
    foreach side {left right} s {-1 1} {
        set net [dict get $spec $side]
        set x1 [expr {$x + $s * 0.155}]
        set x2 [expr {$x + $s * 0.575}]
        set xm [expr {($x1 + $x2) / 2.0}]
        if {$wp > 0} {
            set ylow [expr {$y_pvia - 0.19}]
        } elseif {[info exists bus_y($net)]} {
            set ylow [expr {$bus_y($net) - 0.25}]
        } else {
            set ylow [expr {$y_nvia - 0.185}]
        }
        rect metal2 [expr {min($x1, $x2)}] $ylow [expr {max($x1, $x2)}] [expr {$y_nvia + 0.185}]
        if {[info exists bus_y($net)]} {
            square via2 $xm $bus_y($net) 0.28
        }
        set sd($tag,$side) $xm
    }
}

# vss and vdd rails over the guard rings
set x_last [expr {$x_first + $column_pitch * ($k - 1)}]
rect metal1 [expr {$x_vss - 0.3}] [expr {$y_nring - 0.185}] [expr {$x_last + 1.5}] [expr {$y_nring + 0.185}]
rect metal1 [expr {$x_first - 1.5}] [expr {$y_pring - 0.185}] [expr {$x_last + 1.5}] [expr {$y_pring + 0.185}]

# buses
foreach net [array names bus_y] {
    rect metal3 [expr {$x_first - 1.0}] [expr {$bus_y($net) - 0.25}] [expr {$x_last + 1.0}] [expr {$bus_y($net) + 0.25}]
}

# array drops onto their buses
foreach {i net} {2 out 3 b123 4 b4} {
    set x $drop($i)
    rect metal4 [expr {$x - 0.25}] [expr {$bus_y($net) - 0.25}] [expr {$x + 0.25}] [expr {$y_drop - 0.05}]
    square via3 $x $bus_y($net) 0.32
}

# vg and top bridges with their stacks from metal5
foreach {net a b xs} [list vg rst mt2 $x_vg top mt2 mt1 $x_top] {
    rect metal2 [expr {$sd($a,right) - 0.21}] [expr {$y_nvia - 0.185}] [expr {$sd($b,left) + 0.21}] [expr {$y_nvia + 0.185}]
    square via2 $xs $y_nvia 0.28
    rect metal3 [expr {$xs - 0.6}] [expr {$y_nvia - 0.35}] [expr {$xs + 0.6}] [expr {$y_nvia + 1.25}]
    square via3 $xs [expr {$y_nvia + 0.85}] 0.32
    rect metal4 [expr {$xs - 0.6}] [expr {$y_nvia + 0.5}] [expr {$xs + 0.6}] [expr {$y_nvia + 3.0}]
    square via4 $xs [expr {$y_nvia + 2.4}] 1.18
}

# shared input gates
foreach {a b} {in123 in4} {
    lassign $gate_n($a) xa ya
    lassign $gate_n($b) xb yb
    set yl [expr {max($ya, $yb)}]
    rect metal2 [expr {$xa - 0.15}] [expr {$yl - 0.25}] [expr {$xb + 0.15}] [expr {$yl + 0.25}]
    rect metal2 [expr {$xb - 0.3}] [expr {min($ya, $yb)}] [expr {$xb + 0.3}] $yl
    lassign $gate_p($a) xa ya
    lassign $gate_p($b) xb yb
    set yl [expr {min($ya, $yb)}]
    rect metal2 [expr {$xa - 0.15}] [expr {$yl - 0.25}] [expr {$xb + 0.15}] [expr {$yl + 0.25}]
    rect metal2 [expr {$xb - 0.3}] $yl [expr {$xb + 0.3}] [expr {max($ya, $yb)}]
}

# PORTS
foreach {tag spec} $columns {
    set spec [subst $spec]
    if {$tag eq "in4"} continue
    lassign $gate_n($tag) x y
    pin [dict get $spec gn] metal2 [expr {$x + 0.22}] $y
    if {[info exists gate_p($tag)]} {
        lassign $gate_p($tag) x y
        pin [dict get $spec gp] metal2 [expr {$x + 0.22}] $y
    }
}
foreach net {vin vcm vrefp vrefn out} {
    pin $net metal3 [expr {$x_first - 0.75}] $bus_y($net)
}
pin vg metal5 $x_vg 10.0
pin vss metal1 [expr {$x_last + 1.2}] $y_nring
pin vdd metal1 [expr {$x_last + 1.2}] $y_pring

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/sc_int1.gds
puts "sc_int1 bbox [box values]"
quit -noprompt
