# Passive devices for the integrator layouts: rppd banks and MIM arrays on IHP SG13G2

namespace eval passives {}

# Geometry helpers, all in um

proc passives::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc passives::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc passives::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc passives::open_cell {cellname} {
    load $cellname
    box values 0 0 0 0
}

# Tap ring, outer edge at x1 y1 x2 y2, with one contact row along its middle
proc passives::tap_ring {kind x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.16) / 2.0}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        rect m1 {*}$side
        rect $kind {*}$side
    }
    foreach side $sides {
        lassign $side a b c d
        rect ${kind}c [expr {$a + $inset}] [expr {$b + $inset}] \
            [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# One rppd unit with its lower left corner at x y. The body runs upwards and
# its height is l + 0.86 (contact heads included).
proc passives::rppd_unit {name x y w l} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
}

proc passives::rppd_height {l} {
    return [expr {$l + 0.86}]
}

# Metal1 landing over a head, 0.3 um tall, and the via1 on it if asked
proc passives::head {x w ybottom {via 0}} {
    rect m1 $x $ybottom [expr {$x + $w}] [expr {$ybottom + 0.3}]
    if {$via} {
        head_via $x $w $ybottom
    }
}

proc passives::head_via {x w ybottom} {
    set inset [expr {min(0.3, ($w - 0.4) / 2.0)}]
    rect via1 [expr {$x + $inset}] $ybottom [expr {$x + $w - $inset}] [expr {$ybottom + 0.3}]
}

# R1 and R2 of the first integrator, interdigitated, with end dummies
proc draw_r1r2 {cellname} {
    set w 4.0
    set l 38.5
    set gap 1.5
    set ring 0.5
    set clear_x 1.0
    set clear_y 2.0
    set columns 22

    set pitch [expr {$w + $gap}]
    set len [passives::rppd_height $l]
    set x0 [expr {$ring + $clear_x}]
    set y0 [expr {$ring + $clear_y}]
    set ytop [expr {$y0 + $len}]
    set width [expr {2 * $x0 + $columns * $w + ($columns - 1) * $gap}]
    set height [expr {$ytop + $clear_y + $ring}]

    passives::open_cell $cellname

    # units: dummy, then A B A B ..., then dummy
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$x0 + $col * $pitch}]
        set xs($col) $x
        passives::rppd_unit R$col $x $y0 $w $l
    }
    set r1 {}
    set r2 {}
    for {set k 0} {$k < 10} {incr k} {
        lappend r1 [expr {1 + 2 * $k}]
        lappend r2 [expr {2 + 2 * $k}]
    }

    # heads
    set ybot_head $y0
    set ytop_head [expr {$ytop - 0.3}]
    for {set col 0} {$col < $columns} {incr col} {
        set strap2 [expr {$col in $r2}]
        passives::head $xs($col) $w $ybot_head $strap2
        passives::head $xs($col) $w $ytop_head [expr {$strap2 || $col in {1 19}}]
    }

    # R1 straps on Metal1, routed in lanes outside the heads
    for {set k 0} {$k < 9} {incr k} {
        set a $xs([lindex $r1 $k])
        set b [expr {$xs([lindex $r1 [expr {$k + 1}]]) + $w}]
        if {$k % 2 == 0} {
            passives::rect m1 $a [expr {$y0 - 1.0}] $b [expr {$y0 - 0.4}]
            passives::rect m1 $a [expr {$y0 - 1.0}] [expr {$a + $w}] $y0
            passives::rect m1 [expr {$b - $w}] [expr {$y0 - 1.0}] $b $y0
        } else {
            passives::rect m1 $a [expr {$ytop + 0.4}] $b [expr {$ytop + 1.0}]
            passives::rect m1 $a $ytop [expr {$a + $w}] [expr {$ytop + 1.0}]
            passives::rect m1 [expr {$b - $w}] $ytop $b [expr {$ytop + 1.0}]
        }
    }

    # R2 straps on Metal2, level with the heads
    for {set k 0} {$k < 9} {incr k} {
        set a [expr {$xs([lindex $r2 $k]) + 0.3}]
        set b [expr {$xs([lindex $r2 [expr {$k + 1}]]) + $w - 0.3}]
        if {$k % 2 == 0} {
            passives::rect m2 $a $ybot_head $b [expr {$ybot_head + 0.3}]
        } else {
            passives::rect m2 $a $ytop_head $b $ytop
        }
    }

    # dummies tied to the ring at both ends
    set xl $xs(0)
    set xr [expr {$xs(21) + $w}]
    foreach y [list $ybot_head $ytop_head] {
        passives::rect m1 0 $y $xl [expr {$y + 0.3}]
        passives::rect m1 $xr $y $width [expr {$y + 0.3}]
    }

    passives::tap_ring ptap 0 0 $width $height $ring

    # terminals: Metal2 up from the top heads to Via2 under the Metal3 pads
    set pad_bottom [expr {$ytop + 0.5}]
    foreach col {1 2 19 20} {
        set xc [expr {$xs($col) + $w / 2.0}]
        set xc_of($col) $xc
        passives::rect m2 [expr {$xs($col) + 0.3}] $ytop_head \
            [expr {$xs($col) + $w - 0.3}] [expr {$ytop + 1.1}]
        passives::rect via2 [expr {$xc - 0.8}] [expr {$ytop + 0.6}] \
            [expr {$xc + 0.8}] [expr {$ytop + 1.1}]
    }

    # VCM joins R1 at column 19 and R2 at column 2
    passives::rect m3 [expr {$xc_of(2) - 1.0}] $pad_bottom \
        [expr {$xc_of(19) + 1.0}] [expr {$pad_bottom + 1.0}]
    set xm [expr {($xc_of(2) + $xc_of(19)) / 2.0}]

    # AVSS stacks in the two top corners of the ring
    foreach xa [list 0 [expr {$width - 2.0}]] {
        set xb [expr {$xa + 2.0}]
        passives::rect m1 $xa $pad_bottom $xb $height
        passives::rect m2 $xa $pad_bottom $xb $height
        passives::rect via1 [expr {$xa + 0.2}] [expr {$height - 0.8}] \
            [expr {$xb - 0.2}] [expr {$height - 0.2}]
        passives::rect via2 [expr {$xa + 0.2}] [expr {$pad_bottom + 0.2}] \
            [expr {$xb - 0.2}] [expr {$pad_bottom + 0.8}]
    }

    # pins
    passives::pin AVSS m3 0 $pad_bottom 2.0 $height
    passives::pin X m3 [expr {$xc_of(1) - 1.0}] $pad_bottom [expr {$xc_of(1) + 1.0}] $height
    passives::pin VCM m3 [expr {$xm - 1.0}] $pad_bottom [expr {$xm + 1.0}] $height
    passives::pin Z m3 [expr {$xc_of(20) - 1.0}] $pad_bottom [expr {$xc_of(20) + 1.0}] $height
    passives::pin AVSS m3 [expr {$width - 2.0}] $pad_bottom $width $height

    return [list $width $height]
}

# MIM plate with its Vmim field. The Metal5 under it is drawn by the caller.
# Where a TopVia2 field is wanted, Vmim is left out and plain TopMetal1 taken
# instead, because Magic would have to stack the two contacts.
proc passives::mim_plate {x1 y1 x2 y2 vmim_areas} {
    rect mimcap $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    foreach area $vmim_areas {
        rect mimcc {*}$area
    }
}

# Tie a dummy MIM's top plate to the Metal5 around it. A TopVia2 on the
# plate leads on TopMetal2 across the MIM edge to a TopMetal1 island with
# TopVia1 down to Metal5. TopMetal1 itself never crosses the MIM edge
# (MIM.e counts such a crossing as a spacing error).
proc passives::dummy_tie {x1 y1 x2 y2 side anchor} {
    # u runs along the side, v away from it; left and right swap x and y
    set swap [expr {$side in {left right}}]
    lassign [expr {$swap ? [list $x1 $x2] : [list $y1 $y2]}] low high
    set centre [expr {($low + $high) / 2.0}]
    if {$side in {up right}} {
        set near [expr {$high + 1.6}]
        set far [expr {$high + 5.6}]
    } else {
        set near [expr {$low - 5.6}]
        set far [expr {$low - 1.6}]
    }
    set a $anchor
    foreach {layer u1 v1 u2 v2} [list \
        via6 [expr {$a - 1.5}] [expr {$centre - 1.5}] [expr {$a + 1.5}] [expr {$centre + 1.5}] \
        m6 [expr {$a - 2.0}] $near [expr {$a + 6.0}] $far \
        via6 [expr {$a - 1.5}] [expr {$near + 0.5}] [expr {$a + 1.5}] [expr {$far - 0.5}] \
        via5 [expr {$a + 2.5}] [expr {$near + 0.5}] [expr {$a + 5.5}] [expr {$far - 0.5}] \
        m7 [expr {$a - 2.0}] [expr {min($centre - 2.0, $near)}] [expr {$a + 2.0}] [expr {max($centre + 2.0, $far)}]] {
        if {$swap} {
            rect $layer $v1 $u1 $v2 $u2
        } else {
            rect $layer $u1 $v1 $u2 $v2
        }
    }
}

# Vmim field of a dummy plate, kept 4 um clear of its TopVia2
proc passives::dummy_vmim {x1 y1 x2 y2 side anchor} {
    set left [expr {$x1 + 0.2}]
    set bottom [expr {$y1 + 0.2}]
    set right [expr {$x2 - 0.2}]
    set top [expr {$y2 - 0.2}]
    if {$side in {up down}} {
        if {$right - $anchor >= $anchor - $left} {
            return [list [list [expr {$anchor + 4.0}] $bottom $right $top]]
        }
        return [list [list $left $bottom [expr {$anchor - 4.0}] $top]]
    }
    if {$top - $anchor >= $anchor - $bottom} {
        return [list [list $left [expr {$anchor + 4.0}] $right $top]]
    }
    return [list [list $left $bottom $right [expr {$anchor - 4.0}]]]
}

proc passives::dummy {x1 y1 x2 y2 side anchor} {
    mim_plate $x1 $y1 $x2 $y2 [dummy_vmim $x1 $y1 $x2 $y2 $side $anchor]
    dummy_tie $x1 $y1 $x2 $y2 $side $anchor
}

# C1 of the first integrator: 8 x 5 units of 72 um, dummy ring, top plates on Z
proc draw_c1 {cellname} {
    set unit 72.0
    set columns 8
    set rows 5
    set space 2.0
    # a dummy strip holds its top-plate tie (3 um of TopVia2) and a Vmim field 4 um clear of it
    set strip 10.0
    set rim 6.5
    set tm2 16.0

    set pitch [expr {$unit + $space}]
    set ax [expr {$rim + $strip + $space}]
    set ay $ax
    set array_w [expr {$columns * $unit + ($columns - 1) * $space}]
    set array_h [expr {$rows * $unit + ($rows - 1) * $space}]
    set sheet_w [expr {2 * $ax + $array_w}]
    set sheet_h [expr {2 * $ay + $array_h}]

    passives::open_cell $cellname

    # bottom plates: one Metal5 sheet on VCM
    passives::rect m5 0 0 $sheet_w $sheet_h

    # units, TopVia2 in a centre strip and Vmim either side
    set s1 [expr {($unit - $tm2) / 2.0}]
    set s2 [expr {$s1 + $tm2}]
    for {set col 0} {$col < $columns} {incr col} {
        set ux [expr {$ax + $col * $pitch}]
        for {set row 0} {$row < $rows} {incr row} {
            set uy [expr {$ay + $row * $pitch}]
            set ux2 [expr {$ux + $unit}]
            set uy2 [expr {$uy + $unit}]
            passives::mim_plate $ux $uy $ux2 $uy2 [list \
                [list [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + $s1 - 0.5}] [expr {$uy2 - 0.2}]] \
                [list [expr {$ux + $s2 + 0.5}] [expr {$uy + 0.2}] [expr {$ux2 - 0.2}] [expr {$uy2 - 0.2}]]]
            passives::rect via6 [expr {$ux + $s1 + 0.5}] [expr {$uy + 1.0}] \
                [expr {$ux + $s2 - 0.5}] [expr {$uy2 - 1.0}]
        }
    }

    # dummy ring: sides cut per unit so no MIM exceeds 5625 um2 (MIM.g)
    set lx $rim
    set rx [expr {$sheet_w - $rim - $strip}]
    set by $rim
    set ty [expr {$sheet_h - $rim - $strip}]
    for {set col 0} {$col < $columns} {incr col} {
        set ux [expr {$ax + $col * $pitch}]
        set ux2 [expr {$ux + $unit}]
        set anchor [expr {$ux + 12.0}]
        passives::dummy $ux $by $ux2 [expr {$by + $strip}] down $anchor
        passives::dummy $ux $ty $ux2 [expr {$ty + $strip}] up $anchor
    }
    for {set row 0} {$row < $rows} {incr row} {
        set uy [expr {$ay + $row * $pitch}]
        set uy2 [expr {$uy + $unit}]
        set anchor [expr {$uy + 12.0}]
        passives::dummy $lx $uy [expr {$lx + $strip}] $uy2 left $anchor
        passives::dummy $rx $uy [expr {$rx + $strip}] $uy2 right $anchor
    }
    foreach {x y side} [list $lx $by left $rx $by right $lx $ty left $rx $ty right] {
        set x2 [expr {$x + $strip}]
        set y2 [expr {$y + $strip}]
        passives::mim_plate $x $y $x2 $y2 [list \
            [list [expr {$x + 0.2}] [expr {$y + 6.0}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]]]
        passives::dummy_tie $x $y $x2 $y2 $side [expr {$y + 2.5}]
    }

    # Z: TopMetal2 strip per column, joined by a bus above the sheet
    set bus1 [expr {$sheet_h + 2.0}]
    set bus2 [expr {$sheet_h + 12.0}]
    for {set col 0} {$col < $columns} {incr col} {
        set ux [expr {$ax + $col * $pitch}]
        passives::rect m7 [expr {$ux + $s1}] [expr {$ay + 0.5}] [expr {$ux + $s2}] $bus2
    }
    passives::rect m7 [expr {$ax + $s1}] $bus1 [expr {$ax + ($columns - 1) * $pitch + $s2}] $bus2

    # pins on Metal4 above the bus, VCM from the sheet under the bus
    set top [expr {$sheet_h + 22.0}]
    set pad_bottom [expr {$sheet_h + 14.0}]
    set xv [expr {round($sheet_w / 2.0) - 12.0}]
    set xz [expr {$xv + 16.0}]

    passives::rect m5 $xv [expr {$sheet_h - 1.0}] [expr {$xv + 8.0}] $top
    passives::rect via4 [expr {$xv + 0.5}] [expr {$pad_bottom + 0.5}] [expr {$xv + 7.5}] [expr {$top - 0.5}]
    passives::pin VCM m4 $xv $pad_bottom [expr {$xv + 8.0}] $top

    passives::rect m7 $xz $bus1 [expr {$xz + 4.0}] [expr {$pad_bottom + 4.0}]
    passives::rect m6 $xz $pad_bottom [expr {$xz + 8.0}] $top
    passives::rect m5 $xz $pad_bottom [expr {$xz + 8.0}] $top
    passives::rect via6 [expr {$xz + 0.5}] [expr {$pad_bottom + 0.5}] [expr {$xz + 3.5}] [expr {$pad_bottom + 3.5}]
    passives::rect via5 [expr {$xz + 4.5}] [expr {$pad_bottom + 0.5}] [expr {$xz + 7.5}] [expr {$pad_bottom + 3.5}]
    passives::rect via4 [expr {$xz + 0.5}] [expr {$pad_bottom + 4.5}] [expr {$xz + 7.5}] [expr {$top - 0.5}]
    passives::pin Z m4 $xz $pad_bottom [expr {$xz + 8.0}] $top

    return [list $sheet_w $top]
}
