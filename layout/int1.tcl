# int1, the first integrator's core (DDCC, R1, R2, C1), for Magic in batch mode from the project root

drc off
snap internal
units microns
set here [file dirname [file normalize [info script]]]
file mkdir build/layout
cd build/layout
source [file join $here passives.tcl]
draw_c1 int1_c
draw_r1r2 int1_r
load int1 -force

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a single cut with 0.1 um of metal round it on both sides
proc via {cut x y} {
    set metals [dict get {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5}} $cut]
    foreach metal $metals {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------------------
# pins: every terminal is a stub that rises from (x, y) on Metal2 (or Metal4) into a channel

set pins {}
set wells {}
proc pin {band net x y {layer m2} {width 0.2}} {
    global pins
    lappend pins [list $band $net $x $y $layer $width]
}

# One generator device with its S/D columns split between two nets (even and odd columns) and its
# gates joined by a Metal1 bar over the top heads. x y is the lower left of the device's box.
proc mos {kind name band x y w l nf gate even odd} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $nf \
        topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0
    # the generator puts the box corner 0.62 um outside a PMOS's active (its well), but for an
    # NMOS at the active's left edge and 0.18 um below it (the gate end)
    set left [expr {$x + ($kind eq "p" ? 0.62 : 0.0)}]
    set top [expr {$y + ($kind eq "p" ? 0.62 : 0.18) + $w}]
    set pitch [expr {$l + 0.38}]
    # S/D columns stay on Metal1 over the channel, which cut a 40-finger pair device's drain to
    # source coupling by a third against Metal1 and Metal2 stacked; each rises from a via at its top
    set landing [expr {$w >= 1.0 ? $top - 0.3 : $top - $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$left + 0.15 + $k * $pitch}]
        via v1 $column $landing
        pin $band [expr {$k % 2 ? $odd : $even}] $column $landing
    }
    set first [expr {$left + 0.34}]
    set last [expr {$first + ($nf - 1) * $pitch + $l}]
    rect m1 [expr {$first + 0.02}] [expr {$top + 0.14}] [expr {$last - 0.02}] [expr {$top + 0.30}]
    set gx [expr {$first + $l / 2.0}]
    rect m1 [expr {$gx - 0.2}] [expr {$top + 0.14}] [expr {$gx + 0.2}] [expr {$top + 0.56}]
    via v1 $gx [expr {$top + 0.35}]
    pin $band $gate $gx [expr {$top + 0.35}] m2 0.3
    select cell $name
    set bbox [box values]
    select clear
    return [list [lindex $bbox 2] [lindex $bbox 3]]
}

# two matched devices as halves A B B A, so that both see one centroid
proc abba {a b} {
    set halves {}
    foreach {device half} [list $a a $b a $b b $a b] {
        lappend halves [lreplace $device 0 0 [lindex $device 0]_$half]
    }
    return $halves
}

# a row of devices from left to right; {gap D} leaves D um
set device_space 1.5
proc row {kind band x y devices} {
    set top $y
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set x [expr {$x + [lindex $device 1]}]
            continue
        }
        lassign $device name w l nf gate even odd
        lassign [mos $kind $name $band $x $y $w $l $nf $gate $even $odd] right height
        set x [expr {$right + $::device_space}]
        set top [expr {max($top, $height)}]
    }
    return [list $x $top]
}

# substrate (ptap) or well (ntap) tie strip, 0.9 um tall, Metal1 on top
proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "ptap" : "ntap"}]
    rect $diffusion $x1 $y $x2 [expr {$y + 0.9}]
    rect ${diffusion}c [expr {$x1 + 0.1}] [expr {$y + 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.73}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y + 0.12}] [expr {$x2 - 0.05}] [expr {$y + 0.78}]
}

# a closed tie ring, 0.9 um wide, outer edge at x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "ptap" : "ntap"}]
    tap $kind $x1 $x2 $y1
    tap $kind $x1 $x2 [expr {$y2 - 0.9}]
    foreach x [list $x1 [expr {$x2 - 0.9}]] {
        rect $diffusion $x $y1 [expr {$x + 0.9}] $y2
        rect ${diffusion}c [expr {$x + 0.17}] [expr {$y1 + 0.17}] [expr {$x + 0.73}] [expr {$y2 - 0.17}]
        rect m1 [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.78}] [expr {$y2 - 0.12}]
    }
}

# the tie strip's Metal1 carried left to its supply lane
set taps {}
proc supply_tap {kind net x1 x2 y} {
    tap $kind $x1 $x2 $y
    lappend ::taps [list $net $x1 [expr {$y + 0.45}]]
}

# ---------------------------------------------------------------------------
# channels: one Metal3 track per net above each band, in the order of the nets' leftmost pins

set tracks {}
proc channel {band y} {
    global pins tracks
    set nets {}
    foreach p $pins {
        lassign $p b net x
        if {$b ne $band} continue
        if {![dict exists $nets $net]} { dict set nets $net [list $x $x] }
        lassign [dict get $nets $net] low high
        dict set nets $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set order [lsort -command [list by_left $nets] [dict keys $nets]]
    set y [expr {$y + 0.6}]
    foreach net $order {
        set width [expr {$net in {AVDD AVSS} ? 2.0 : 0.3}]
        set centre [expr {$y + $width / 2.0}]
        lassign [dict get $nets $net] low high
        rect m3 [expr {$low - 0.2}] [expr {$centre - $width / 2.0}] [expr {$high + 0.2}] [expr {$centre + $width / 2.0}]
        lappend tracks [list $band $net $centre $low $width]
        # 1.2 um between tracks and 2.5 um between lanes: at 0.5 and 0.8 um their coupling on long
        # runs cost int1's X about 21 mV of tracking at fast_hot
        set y [expr {$y + $width + 1.2}]
    }
    foreach p $pins {
        lassign $p b net x y0 layer width
        if {$b ne $band} continue
        set centre [track_y $band $net]
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$centre + 0.2}]
        via [expr {$layer eq "m2" ? "v2" : "v3"}] $x $centre
    }
    return [expr {$y + 0.1}]
}
proc by_left {nets a b} {
    return [expr {[lindex [dict get $nets $a] 0] < [lindex [dict get $nets $b] 0] ? -1 : 1}]
}
proc track_y {band net} {
    foreach t $::tracks {
        if {[lindex $t 0] eq $band && [lindex $t 1] eq $net} { return [lindex $t 2] }
    }
    error "no track for $net in $band"
}

# a band: tie strip, device row, channel; returns the y where the next band starts
proc band {kind band x y devices {well ""}} {
    set tie [expr {$kind eq "p" ? "n" : "p"}]
    set supply [expr {$kind eq "p" ? "AVDD" : "AVSS"}]
    set row_y [expr {$y + 2.0}]
    lassign [row $kind $band $x $row_y $devices] right top
    if {$well eq ""} {
        supply_tap $tie $supply $x $right $y
    }
    if {$kind eq "p" && $well eq ""} {
        rect nwell [expr {$x - 0.8}] [expr {$y - 0.4}] [expr {$right + 0.8}] [expr {$top + 0.2}]
    }
    return [channel $band [expr {$top + 1.5}]]
}

# A series string of rppd units standing side by side, joined alternately at the bottom and the top
# on Metal2. Both ends come out as pins at the top; an odd string brings its last end up on the right.
proc chain {band name x y w l n a b} {
    set pitch [expr {$w + 1.2}]
    for {set i 0} {$i < $n} {incr i} {
        box [um [expr {$x + $i * $pitch}]] [um $y] [um [expr {$x + $i * $pitch}]] [um $y]
        magic::gencell sg13g2::rppd ${name}_$i w $w l $l bar 0 guard 0 doports 0
    }
    set bottom [expr {$y + 0.005}]
    set top [expr {$y + $l + 0.485}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set left [expr {$x + $i * $pitch + 0.07}]
        set right [expr {$x + ($i + 1) * $pitch + $w - 0.07}]
        set at [expr {$i % 2 ? $top : $bottom}]
        rect m2 $left $at $right [expr {$at + 0.37}]
    }
    pin $band $a [expr {$x + $w / 2.0}] [expr {$top + 0.2}]
    set last [expr {$x + ($n - 1) * $pitch}]
    if {$n % 2} {
        set riser [expr {$last + $w + 0.5}]
        rect m2 [expr {$last + 0.07}] $bottom [expr {$riser + 0.15}] [expr {$bottom + 0.37}]
        rect m2 [expr {$riser - 0.15}] $bottom [expr {$riser + 0.15}] [expr {$top + 0.37}]
        pin $band $b $riser [expr {$top + 0.2}] m2 0.3
        return [expr {$riser + 1.0}]
    }
    pin $band $b [expr {$last + $w / 2.0}] [expr {$top + 0.2}]
    return [expr {$last + $w + 1.2}]
}

# strings side by side from x, 2 um apart; returns the x after the last
proc strings {band x y table} {
    foreach {name w l n a b} $table {
        set x [expr {[chain $band $name $x $y $w $l $n $a $b] + 2.0}]
    }
    return [expr {$x - 2.0}]
}

# The input pairs, each in its own well tied to its tail. Each device is four groups of ten fingers,
# cross-coupled over two rows (A B B A over B A A B) between dummies, and the two wells are drawn
# alike. Each side's degeneration string stands beside its pair, inside the well.
proc pair_row {band prefix x y tail a b order} {
    lassign $a a_gate a_drain a_source
    lassign $b b_gate b_drain b_source
    set devices [list [list ${prefix}_dl 10 1 2 $tail $tail $tail]]
    set k 0
    foreach side $order {
        lappend devices [list ${prefix}_${side}$k 10 1 10 [set ${side}_gate] [set ${side}_drain] [set ${side}_source]]
        incr k
    }
    lappend devices [list ${prefix}_dr 10 1 2 $tail $tail $tail]
    return [row p $band $x $y $devices]
}

proc pairs {x y wells} {
    set low_y [expr {$y + 2.0}]
    set places {}
    set left $x
    foreach {name tail a b} $wells {
        lassign [pair_row pairs_low ${name}_low $left $low_y $tail $a $b {a b b a}] right top
        lappend places $left $right
        set left [expr {$right + 16.0}]
    }
    foreach {name tail a b} $wells {left right} $places {
        tap n $left $right $y
        rect m1 [expr {$right - 0.6}] [expr {$y + 0.12}] [expr {$right}] [expr {$y + 1.0}]
        via v1 [expr {$right - 0.3}] [expr {$y + 0.6}]
        pin pairs_low $tail [expr {$right - 0.3}] [expr {$y + 0.6}] m2 0.3
    }
    set high_y [expr {[channel pairs_low [expr {$top + 1.5}]] + 0.5}]
    foreach {left right} $places { tap n $left $right $high_y }
    set high_y [expr {$high_y + 2.0}]
    foreach {name tail a b} $wells {left right} $places {
        lassign [pair_row pairs_high ${name}_high $left $high_y $tail $a $b {b a a b}] right top
    }
    set string_y $low_y
    set well_top [expr {max($top, $string_y + 48.86) + 0.5}]
    set channel_y [expr {$well_top + 3.9}]
    set edges {}

    # Cgs-pole capacitors over the devices, source on the top plate
    set cap_y [expr {$channel_y - 0.5 - 4.6 - 17.2}]
    foreach {name tail a b} $wells {left right} $places {
        mim pairs_high cs_${name}_a [expr {$left + 4.0}] $cap_y 16 16 [lindex $a 2] $tail
        mim pairs_high cs_${name}_b [expr {$left + 24.0}] $cap_y 16 16 [lindex $b 2] $tail
    }
    foreach {name tail a b} $wells {left right} $places {
        set end [chain pairs_high ${name}_ra [expr {$right + 1.0}] $string_y 1 48 2 [lindex $a 2] $tail]
        set end [chain pairs_high ${name}_rb [expr {$end + 0.2}] $string_y 1 48 2 [lindex $b 2] $tail]
        set well [list [expr {$left - 0.8}] [expr {min($y, $string_y) - 0.4}] [expr {$end + 0.6}] $well_top]
        rect nwell {*}$well
        lassign $well x1 y1 x2 y2
        lappend ::wells $tail [format %.2f [expr {$x2 - $x1}]] [format %.2f [expr {$y2 - $y1}]]
        lappend edges $x1 $y1 $x2 $y2
    }

    # a substrate guard ring round both wells, on AVSS
    set x1 [expr {[lindex $edges 0] - 2.9}]
    set y1 [expr {[lindex $edges 1] - 2.9}]
    set x2 [expr {[lindex $edges end-1] + 2.9}]
    set y2 [expr {[lindex $edges end] + 2.9}]
    ring p $x1 $y1 $x2 $y2
    lappend ::taps [list AVSS $x1 [expr {$y1 + 0.45}]]
    return [channel pairs_high $channel_y]
}

# A MIM capacitor w x l, bottom plate (Metal5) and top plate (TopMetal1) each brought down to a
# Metal4 pin above its top edge. The generator's own size limit of 30 um is the dialog's, not the
# kit's (5625 um2 a device), so the cell is drawn through its draw procedure.
proc mim {band name x y w l top bottom} {
    set cell mim_${w}x${l}
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set here [cellname list self]
        load $cell -silent
        box 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
        load $here -silent
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    set plate_top [expr {$y + $l + 1.2}]

    # bottom plate: a Metal5 tab at the left
    rect m5 [expr {$x + 1.0}] [expr {$plate_top - 0.5}] [expr {$x + 3.0}] [expr {$plate_top + 2.5}]
    via v4 [expr {$x + 2.0}] [expr {$plate_top + 1.8}]
    pin $band $bottom [expr {$x + 2.0}] [expr {$plate_top + 1.8}] m4 0.4

    # top plate: a TopMetal1 tab at the right, down through TopVia1 on a Metal5 island
    set right [expr {$x + $w + 0.4}]
    rect m6 [expr {$right - 2.4}] [expr {$plate_top - 1.5}] $right [expr {$plate_top + 4.6}]
    rect m5 [expr {$right - 2.2}] [expr {$plate_top + 1.8}] [expr {$right - 0.2}] [expr {$plate_top + 4.4}]
    rect via5 [expr {$right - 1.51}] [expr {$plate_top + 2.99}] [expr {$right - 0.89}] [expr {$plate_top + 3.61}]
    via v4 [expr {$right - 1.2}] [expr {$plate_top + 2.3}]
    pin $band $top [expr {$right - 1.2}] [expr {$plate_top + 2.3}] m4 0.4
    return [list [expr {$x + $w + 1.2}] [expr {$plate_top + 4.6}]]
}

# ---------------------------------------------------------------------------
# bands, from AVSS at the bottom to AVDD at the top

set x0 115.0
set y 0.0

# C1 at the bottom, its plates' pins on Metal4 at its top edge
proc cell_at {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    select clear
}
cell_at int1_c $x0 $y
pin c1 VCM [expr {$x0 + 306.0}] [expr {$y + 425.0}] m4 0.4
pin c1 OUT [expr {$x0 + 322.0}] [expr {$y + 425.0}] m4 0.4
set y [channel c1 [expr {$y + 428.5}]]

# resistor strings of the DDCC on the substrate: the NMOS source degenerations and the mirror feet
set row_y [expr {$y + 2.0}]
set x [strings res_sub $x0 $row_y {
    rbn 8 96 8 stack_n_foot AVSS      rsp 8 96 8 float_p_foot AVSS
    rsc 8 96 24 cascode_p_sink AVSS   rnx 8 96 1 x_sink AVSS
    rnz 8 96 1 z_sink AVSS            rmp 4 166 1 mirror_p AVSS
    rmn 4 166 1 mirror_n AVSS         rcb 1 192 16 cascode_m_foot AVSS
}]
supply_tap p AVSS $x0 $x $y

# the DDCC's large capacitors above the strings, plates level at the top
set x $x0
foreach {name w top bottom} {
    cmp 74 mirror_p AVSS  cmn 74 mirror_n AVSS  cf 60 n gate_p
    coxa 60 x_foot AVDD  coza 60 z_foot AVDD  cozb 60 z_foot AVDD  coxb 60 x_foot AVDD
} {
    set x [lindex [mim res_sub $name $x [expr {$row_y + 188.4 - $w - 1.2}] $w $w $top $bottom] 0]
    set x [expr {$x + 1.5}]
}

set y [channel res_sub [expr {$row_y + 193.5}]]

# NMOS bias: the stack, the quiet references and the cascode diodes
set y [band n bias_n $x0 $y {
    {mnb2 16 2 4 float_n stack_n float_n}  {mnb1 11 4 1 stack_n stack_n_foot stack_n}
    {mnsp 11 4 1 stack_n float_p_foot float_p} {mnsc 3.6 4 1 stack_n cascode_p_sink cascode_p}
    {mnf 16 2 2 float_n n gate_p}
    {gap 2}
    {mnbl 4 40 2 quiet_n AVSS quiet_n}  {mnsf 4 40 2 quiet_n AVSS n}  {mnq 4 40 2 quiet_n AVSS quiet_p}
    {gap 2}
    {mnc1 1 1 1 cascode_n cascode_n_foot cascode_n} {mnc2 0.5 12 1 cascode_n AVSS cascode_n_foot}
    {mncm 1 1 1 cascode_m cascode_m_foot cascode_m}
}]

# PMOS: floating-pair references, quiet and cascode diodes, class AB output branches
set y [band p bias_p $x0 $y [concat {
    {mpb2 8 2 4 float_p stack_p float_p}   {mpb1 8 2 1 stack_p stack_p_foot stack_p}
    {mpbq 2 8 2 quiet_p quiet_p_foot quiet_p} {mpsf 2 8 2 quiet_p gate_p_foot gate_p}
    {mpc1 3 1 1 cascode_p cascode_p_foot cascode_p} {mpc2 0.5 28 1 cascode_p AVDD cascode_p_foot}
    {mpf 16 2 1 float_p gate_p n} {gap 2}
} [abba {mpox 8 2 4 gate_p x_foot x_top} {mpoz 8 2 4 gate_p z_foot z_top}] {{gap 2}} \
  [abba {mpcx 4 1 8 cascode_p x_top x} {mpcz 4 1 8 cascode_p z_top OUT}]]]

# NMOS mirror, its cascodes and the X and Z sinks, next to the pairs
set y [band n mirror $x0 $y [concat \
    [abba {mnlp 10 2 18 p mirror_p p_low} {mnln 10 2 18 p mirror_n n_low}] {{gap 2}} \
    [abba {mnlcp 6 1 8 cascode_m p_low p} {mnlcn 6 1 8 cascode_m n_low n}] {{gap 2}} \
    [abba {mnox 11 4 4 n x_sink x_bottom} {mnoz 11 4 4 n z_sink z_bottom}] {{gap 2}} \
    [abba {mncx 3 1 8 cascode_n x_bottom x} {mncz 3 1 8 cascode_n z_bottom OUT}]]]

# R1 and R2, interdigitated, just below the pairs so that X stays short, their pins on Metal3
set y [expr {$y + 1.0}]
cell_at int1_r $x0 $y
foreach {net dx} {AVSS 1.0 x 9.0 VCM 61.25 OUT 113.5 AVSS 121.5} {
    via v3 [expr {$x0 + $dx}] [expr {$y + 43.36}]
    pin r1r2 $net [expr {$x0 + $dx}] [expr {$y + 43.36}] m4 0.4
}
set y [channel r1r2 [expr {$y + 46.0}]]

# input pairs: Y2 against Y3 on the signal tail, X against Y1 (Z) on the loop tail, drawn alike
set y [pairs $x0 [expr {$y + 5.0}] {
    signal tail_signal {DAC p source_y2} {IN n source_y3}
    loop tail_loop {x p source_x} {OUT n source_y1}
}]

# PMOS current sources on IB: the two tails interleaved unit by unit, the reference in the middle
set sources {{mpsn 2 4 4 IB AVDD float_n} {mpsl 2 4 3 IB AVDD quiet_n}}
for {set i 0} {$i < 5} {incr i} {
    lappend sources [list mpts_$i 2 4 5 IB AVDD tail_signal] [list mptl_$i 2 4 5 IB AVDD tail_loop]
}
lappend sources {mpb 2 4 6 IB AVDD IB}
for {set i 5} {$i < 10} {incr i} {
    lappend sources [list mptl_$i 2 4 5 IB AVDD tail_loop] [list mpts_$i 2 4 5 IB AVDD tail_signal]
}
lappend sources {mpsc 2 4 1 IB AVDD cascode_n} {mpsm 2 4 1 IB AVDD cascode_m}
set y [band p sources $x0 $y $sources]

# resistor strings of the DDCC in an AVDD well: the PMOS source degenerations
set y [expr {$y + 2.0}]
set row_y [expr {$y + 2.0}]
set x [strings res_well [expr {$x0 + 2.0}] $row_y {
    rbp 1 128 3 AVDD stack_p_foot   rqb 1 192 4 AVDD quiet_p_foot   rqf 1 192 4 AVDD gate_p_foot
    rox 8 128 3 AVDD x_foot         roz 8 128 3 AVDD z_foot
}]
supply_tap n AVDD $x0 $x $y
rect nwell [expr {$x0 - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$row_y + 193.5}]
set y [channel res_well [expr {$row_y + 194.5}]]

# ---------------------------------------------------------------------------
# lanes: a Metal4 line on the left for every net that leaves its channel, supplies widest and outermost

set ports {IN DAC OUT VCM IB AVDD AVSS tail_signal tail_loop}
set lane_x {AVSS 4.0 AVDD 12.0}
set lane_width {AVSS 6.0 AVDD 6.0}
set bands_of {}
foreach t $tracks {
    lassign $t band net
    dict lappend bands_of $net $band
}
set next 20.0
foreach net [dict keys $bands_of] {
    if {[dict exists $lane_x $net]} continue
    if {[llength [dict get $bands_of $net]] > 1 || $net in $ports} {
        dict set lane_x $net $next
        dict set lane_width $net 0.3
        # 2.5 um apart, see the tracks
        set next [expr {$next + 2.5}]
    }
}
if {$next > $x0 - 2.0} { error "lanes run into the devices" }

set lane_low {}
foreach net [dict keys $lane_x] {
    set lx [dict get $lane_x $net]
    set half [expr {[dict get $lane_width $net] / 2.0}]
    set low 1e9
    set high -1e9
    foreach t $tracks {
        lassign $t band name centre left width
        if {$name ne $net} continue
        rect m3 [expr {$lx - $half}] [expr {$centre - $width / 2.0}] [expr {$left}] [expr {$centre + $width / 2.0}]
        if {$half > 1.0} {
            foreach dx {-2.0 0.0 2.0} { via v3 [expr {$lx + $dx}] $centre }
        } else {
            via v3 $lx $centre
        }
        set low [expr {min($low, $centre)}]
        set high [expr {max($high, $centre)}]
    }
    foreach t $taps {
        lassign $t name left centre
        if {$name ne $net} continue
        rect m1 [expr {$lx - $half}] [expr {$centre - 0.33}] [expr {$left + 0.2}] [expr {$centre + 0.33}]
        foreach dx {-2.0 0.0 2.0} {
            foreach cut {v1 v2 v3} { via $cut [expr {$lx + $dx}] $centre }
        }
        set low [expr {min($low, $centre)}]
        set high [expr {max($high, $centre)}]
    }
    dict set lane_low $net $low
    rect m4 [expr {$lx - $half}] [expr {$low - 0.2}] [expr {$lx + $half}] [expr {$high + 0.2}]
}

# ports at the lanes' lower ends; a port lane runs no further than its net, to keep DAC, IN and
# the tails off the long parallel runs that coupled them to the rest
set index 0
foreach net $ports {
    if {![dict exists $lane_x $net]} continue
    set lx [dict get $lane_x $net]
    set low [dict get $lane_low $net]
    box [um [expr {$lx - 0.15}]] [um [expr {$low - 0.2}]] [um [expr {$lx + 0.15}]] [um [expr {$low + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c m4
    port make [incr index]
}

# pair wells for the junctions that the level above adds
set file [open int1_wells.txt w]
foreach {tail width height} $wells { puts $file "$tail $width $height" }
close $file

select top cell
gds write int1.gds
quit -noprompt
