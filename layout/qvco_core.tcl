# ----------------------------------------------------------------------------
# qvco_core.tcl
# Magic layout of both QVCO cores, banks and varactors
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout

# ================================================================ sizes
# Schematic sizes, per finger as Magic takes them.
set pair_w        18.0      ;# MS and MC: four units of two 18 um fingers each
set pair_l        0.2
set tail_w        3.6       ;# tail: eight rows of fifteen fingers, the
set tail_l        1.0       ;# finger of the IREF diode so that the mirror
set tail_nf       15        ;# ratio is set by finger count
set tail_rows     8
set cc_side       23.0      ;# MS gate coupling cap_cmim
set rb_l          5.0       ;# MS gate bias rppd
set unit_side     7.07      ;# bank unit cap_cmim, 50 um2
set bit_units     {1 2 4}   ;# units per bank bit
set bit_w         {14.0 28.0 56.0}
set bit_nf        {2 2 4}
set bit_l         0.13
set plate_r_l     100.0     ;# plate bias rppd
set gate_r_l      85.0      ;# varactor gate bias rhigh, four straight
set gate_r_pieces 4         ;# pieces in series for the schematic's 340 um
set var_side      22.0      ;# varactor coupling cap_cmim, four a side
set var_units     4
set var_w         5.5
set var_nf        8
set var_l         0.5
set foot_w        10.0      ;# sleep footer: thick-oxide NMOS, five rows of
set foot_l        0.45      ;# 144 fingers for the schematic's 7200 um
set foot_nf       144
set foot_rows     5

# ================================================================ floorplan
set pitch         1.80      ;# unit pitch, each unit on its own diffusion
set u_core        10.0      ;# first unit slot from the centre line
set y_mc          0.0
set y_ms         -25.0
set y_tail       -40.5     ;# top tail row
set tail_pitch    5.5
set y_n           25.0      ;# N tank rail and its cap row
set y_p           53.0      ;# P tank rail and its cap row
set u_caps        33.0      ;# first cap of the rows
set u_long        6.0       ;# coupling track of IP and QN
set u_short       3.0       ;# coupling track of IN and QP
set u_edge        252.0
set y_south      -194.0
set y_foot       -124.5     ;# first footer row, below the plate resistors
set foot_pitch    13.0
set u_foot        4.5       ;# inner end of the footer rows
set y_switch     -6.0      ;# bank switch and varactor row
set y_vss        -84.0     ;# VSS line under the tail, out to the bank taps
set u_var0       147.0     ;# first varactor coupling cap
set var_pitch    25.0
set gate_r_pitch 2.0       ;# gate bias pieces, pSD and EXTBlock kept apart
set u_trim       236.0     ;# tank trim caps at the outer end of the rails

# Trim lengths of the tank nodes, set from the extracted core so that the
# four tank nodes carry the same capacitance to ground.
array set trim_len {IP 3.99 IN 7.06 QP 2.00 QN 6.97}
set bus_w         0.60
set strap_w       0.30
set rail_w        3.00
set pattern       {D A B B A A B B A D}

# Offset of the generated devices from their origin. The tail and the
# switches have gate contacts on top only, which puts their diffusion centre
# 0.095 um below the origin. The pair units are contacted at both gate ends,
# because an 18 um finger fed from one end adds a gate pole near 13 GHz.
set diff_dy       0.095

# Heights above and below a row's centre
set gate_a        9.22      ;# A gates, on the pads
set gate_b        10.60     ;# B gates, over a metal2 riser

# Heights above the MC row of the coupling segments
set seg_ip        9.22
set seg_in        10.60
set seg_shield    11.60
set seg_qn        12.60
set seg_qp        14.00

# ================================================================ primitives
# Each half is drawn in local coordinates: u runs outward from the centre
# line and x = side * u, so the I half sits at side -1 and the Q half is
# its mirror image at side 1.
set side -1

proc xu {u} { expr {$::side * $u} }

proc rect {layer u1 y1 u2 y2} {
    set x1 [xu $u1]
    set x2 [xu $u2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell inst u y} {
    set orient [expr {$::side < 0 ? "0" : "h"}]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [xu $u]um ${y}um
    identify [expr {$::side < 0 ? "i_" : "q_"}]$inst
}

proc hbus {layer u1 u2 y w} { rect $layer $u1 [expr {$y-$w/2.0}] $u2 [expr {$y+$w/2.0}] }
proc vbus {layer u y1 y2 w} { rect $layer [expr {$u-$w/2.0}] $y1 [expr {$u+$w/2.0}] $y2 }

# A 0.2 um cut, centred at (u, y), with 0.4 um pads on both metals so that
# a pad alone still meets minimum area.
proc via {cut below above u y} {
    foreach layer [list $below $above] {
        rect $layer [expr {$u-0.2}] [expr {$y-0.2}] [expr {$u+0.2}] [expr {$y+0.2}]
    }
    rect $cut [expr {$u-0.10}] [expr {$y-0.10}] [expr {$u+0.10}] [expr {$y+0.10}]
}
# A cut array over a w by h overlap, for the footer's current path
proc via_box {cut below above u y w h} {
    foreach layer [list $below $above] {
        rect $layer [expr {$u-$w/2.0}] [expr {$y-$h/2.0}] [expr {$u+$w/2.0}] [expr {$y+$h/2.0}]
    }
    rect $cut [expr {$u-$w/2.0+0.05}] [expr {$y-$h/2.0+0.05}] [expr {$u+$w/2.0-0.05}] [expr {$y+$h/2.0-0.05}]
}
proc via1 {u y} { via via1 metal1 metal2 $u $y }
proc via2 {u y} { via via2 metal2 metal3 $u $y }
proc via3 {u y} { via via3 metal3 metal4 $u $y }
proc via4 {u y} { via via4 metal4 metal5 $u $y }
proc stack {u y} { via1 $u $y ; via2 $u $y ; via3 $u $y }

# metal5 to TopMetal1 along a length of rail
proc via5 {u1 u2 y} {
    hbus metal5 $u1 $u2 $y 1.6
    hbus metal6 $u1 $u2 $y 2.0
    hbus via5 [expr {$u1+0.2}] [expr {$u2-0.2}] $y 0.9
}

proc tap {u1 y1 u2 y2} {
    set x1 [xu $u1]
    set x2 [xu $u2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

# ================================================================ devices
set unit  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pair_w l $pair_l nf 2]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pair_w l $pair_l nf 1]
set tail  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $tail_w l $tail_l nf $tail_nf botc 0]
set foot  [magic::gencell_makecell sg13g2::sg13_hv_nmos w $foot_w l $foot_l nf $foot_nf botc 0]
set ccap  [magic::gencell_makecell sg13g2::cap_cmim w $cc_side l $cc_side]
set rbias [magic::gencell_makecell sg13g2::rppd w 0.5 l $rb_l bar 0 guard 0]
set ucap  [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side]
set vcap  [magic::gencell_makecell sg13g2::cap_cmim w $var_side l $var_side]
set rplate [magic::gencell_makecell sg13g2::rppd w 0.5 l $plate_r_l bar 0 guard 0]
set rgate  [magic::gencell_makecell sg13g2::rhigh w 0.5 l $gate_r_l bar 0 guard 0]
set plate_r_half [expr {$plate_r_l/2.0 + 0.43}]
set plate_r_pad  [expr {$plate_r_l/2.0 + 0.28}]
set gate_r_half  [expr {$gate_r_l/2.0 + 0.43}]
set gate_r_pad   [expr {$gate_r_l/2.0 + 0.28}]
set switch_cells {}
set switch_half 0.0
foreach w $bit_w nf $bit_nf {
    set switch_half [expr {max($switch_half, $w / $nf / 2.0 + 0.3)}]
    lappend switch_cells [magic::gencell_makecell sg13g2::sg13_lv_nmos w [expr {$w/$nf}] l $bit_l nf $nf botc 0]
}
set var_cells [magic::gencell_makecell sg13g2::sg13_lv_nmos w $var_w l $var_l nf $var_nf]

proc slot_u {k} { expr {$::u_core + $k * $::pitch} }
proc row_u1 {} { expr {[slot_u 0] - 0.8} }
proc row_u2 {} { expr {[slot_u 9] + 0.8} }

# ================================================================ unit rows
# A unit is an nf 2 device with drains at u -+ 0.58 and its source at u.
# Both gate ends of every unit get a bar over their pads. A gates meet their
# buses on the bars, B gates rise on metal2 to buses just outside, and each
# top bus is joined to its bottom one at the row end, at join_a and join_b.
# Every row has a substrate tie under it, which the dummies join; top_tie
# adds one over it, joined the same way, for a row with no other tie within
# 20 um of its fingers' top ends.
proc unit_row {tag y drain_a drain_b source_a source_b join_a join_b {top_tie 0}} {
    global pattern unit dummy gate_a gate_b
    set k 0
    foreach kind $pattern {
        set u [slot_u $k]
        if {$kind eq "D"} {
            # dummy: one finger, drain, source and gate shorted and tied to the tap
            place $dummy ${tag}$k $u $y
            foreach s {1 -1} {
                rect metal2 [expr {$u-0.39}] [expr {$y+$s*9.075}] [expr {$u+0.39}] [expr {$y+$s*9.365}]
            }
            rect metal2 [expr {$u-0.39}] [expr {$y+8.70}] [expr {$u+0.39}] [expr {$y+9.365}]
            rect metal1 [expr {$u-0.42}] [expr {$y-11.80}] [expr {$u-0.16}] [expr {$y-8.80}]
            if {$top_tie} { rect metal1 [expr {$u-0.42}] [expr {$y+8.80}] [expr {$u-0.16}] [expr {$y+11.80}] }
            incr k
            continue
        }
        place $unit ${tag}$k $u $y
        foreach s {1 -1} {
            rect metal2 [expr {$u-0.39}] [expr {$y+$s*9.075}] [expr {$u+0.39}] [expr {$y+$s*9.365}]
            rect metal1 [expr {$u-0.505}] [expr {$y+$s*9.115}] [expr {$u+0.505}] [expr {$y+$s*9.325}]
        }
        if {$kind eq "A"} {
            set drain $drain_a
            set source $source_a
            foreach s {1 -1} {
                set yg [expr {$y+$s*$gate_a}]
                rect via2 [expr {$u-0.10}] [expr {$yg-0.10}] [expr {$u+0.10}] [expr {$yg+0.10}]
            }
        } else {
            set drain $drain_b
            set source $source_b
            foreach s {1 -1} {
                vbus metal2 $u [expr {$y+$s*9.2}] [expr {$y+$s*$gate_b}] 0.4
                via2 $u [expr {$y+$s*$gate_b}]
            }
        }
        foreach du {-0.58 0.58} { via2 [expr {$u+$du}] [expr {$y+$drain}] }
        via2 $u [expr {$y+$source}]
        incr k
    }
    foreach height [lsort -unique -real [list $drain_a $drain_b $source_a $source_b]] {
        hbus metal3 [row_u1] [row_u2] [expr {$y+$height}] $::bus_w
    }

    # gate buses, top and bottom, joined at one end
    set u1 [expr {min([row_u1], $join_a - 1.0, $join_b - 1.0)}]
    set u2 [expr {max([row_u2], $join_a + 1.0, $join_b + 1.0)}]
    foreach {height u_join} [list $gate_a $join_a $gate_b $join_b] {
        foreach s {1 -1} { hbus metal3 $u1 $u2 [expr {$y+$s*$height}] $::bus_w }
        vbus metal4 $u_join [expr {$y-$height}] [expr {$y+$height}] 0.4
        via3 $u_join [expr {$y-$height}]
        via3 $u_join [expr {$y+$height}]
    }
    tap [row_u1] [expr {$y-12.0}] [row_u2] [expr {$y-11.6}]
    if {$top_tie} { tap [row_u1] [expr {$y+11.6}] [row_u2] [expr {$y+12.0}] }
}

# ================================================================ one core
proc core_half {} {
    global y_mc y_ms y_tail y_n y_p strap_w pattern tail tail_nf diff_dy bus_w y_south

    # ------------------------------------------------------------ MC and MS rows
    # MC: A drains on P, B drains on N, sources on X1 and X2.
    # MS: A drains on X1, B drains on X2, sources on TAIL.
    # The MC row's tie under it is 20.5 um from its fingers' top ends, so
    # the MC row has a second tie over it.
    unit_row mc $y_mc  6.0 -6.0  2.0 -2.0  29.2 32.8 1
    unit_row ms $y_ms  6.0 -6.0  0.0  0.0  8.2  7.4

    # ------------------------------------------------------------ straps per unit
    # Tank straps rise from the MC drains to the rails, X straps join the MC
    # sources to the MS drains and tail straps join the MS sources to the tail.
    set k 0
    foreach kind $pattern {
        set u [slot_u $k]
        switch $kind {
            A {
                vbus metal4 [expr {$u-0.58}] [expr {$y_mc+6.0}] $y_p $strap_w
                via3 [expr {$u-0.58}] [expr {$y_mc+6.0}]
                vbus metal4 $u [expr {$y_ms+6.0}] [expr {$y_mc+2.0}] $strap_w
                via3 $u [expr {$y_mc+2.0}]
                via3 $u [expr {$y_ms+6.0}]
            }
            B {
                vbus metal4 [expr {$u-0.58}] [expr {$y_mc-6.0}] $y_n $strap_w
                via3 [expr {$u-0.58}] [expr {$y_mc-6.0}]
                vbus metal4 $u [expr {$y_ms-6.0}] [expr {$y_mc-2.0}] $strap_w
                via3 $u [expr {$y_mc-2.0}]
                via3 $u [expr {$y_ms-6.0}]
            }
        }
        incr k
    }

    # ------------------------------------------------------------ tail
    # Rows of fifteen fingers: drains on a TAIL bus above each row's centre,
    # sources on a VSS bus below it, gates joined by a bar and a VTAIL bus
    # that is held 0.21 um clear of the column tops.
    global tail_rows tail_pitch y_vss
    set u_mid [expr {([slot_u 0] + [slot_u 9]) / 2.0}]
    set rows {}
    for {set r 0} {$r < $tail_rows} {incr r} {
        set y [expr {$y_tail - $r * $tail_pitch}]
        lappend rows $y
        set name [expr {$::side < 0 ? "i_" : "q_"}]tail$r
        place $tail tail$r $u_mid [expr {$y + $diff_dy}]
        set cols [columns tail$r $tail_nf]
        set i 0
        foreach u $cols {
            if {$i % 2 == 0} { via2 $u [expr {$y+0.8}] } else { via2 $u [expr {$y-0.8}] }
            incr i
        }
        set u_lo [expr {[tcl::mathfunc::min {*}$cols] - 0.6}]
        set u_hi [expr {[tcl::mathfunc::max {*}$cols] + 0.6}]
        goto $name/G0
        set y_pad [lindex [box values] 1]
        rect metal2 [expr {$u_lo+0.38}] [expr {$y_pad-0.035}] [expr {$u_hi-0.38}] [expr {$y_pad+0.245}]
        set y_gate [expr {$y_pad+0.105}]
        foreach du {-5.0 0.0 5.0} {
            set u [expr {$u_mid + $du}]
            rect via2 [expr {$u-0.10}] [expr {$y_gate-0.10}] [expr {$u+0.10}] [expr {$y_gate+0.10}]
        }
        hbus metal3 [expr {$u_lo+0.3}] 29.5 $y_gate $bus_w
        via3 29.2 $y_gate
        hbus metal3 [expr {min([row_u1], $u_lo)}] [expr {max([row_u2], $u_hi)}] [expr {$y+0.8}] 1.0
        hbus metal3 [expr {min([row_u1], $u_lo)}] [expr {max([row_u2], $u_hi)}] [expr {$y-0.8}] 1.0
    }
    set y_bottom [lindex $rows end]
    # The tail tie runs under the rows and up both ends of them, because the
    # middle rows lie more than 20 um from the ties under the tail and the
    # MS row. The end strips keep 1.0 um from the diffusion, which ends
    # 10.5 um either side of u_mid.
    set y_tap_tail [expr {$y_bottom - 3.5}]
    set y_tap_top  [expr {$y_tail + 2.0}]
    tap [expr {$u_mid-11.9}] [expr {$y_tap_tail-0.2}] [expr {$u_mid+11.9}] [expr {$y_tap_tail+0.2}]
    foreach {u1 u2} [list [expr {$u_mid-11.9}] [expr {$u_mid-11.5}] [expr {$u_mid+11.5}] [expr {$u_mid+11.9}]] {
        tap $u1 [expr {$y_tap_tail-0.2}] $u2 $y_tap_top
    }
    hbus metal3 0.0 [row_u2] $y_vss 1.0

    # tail straps from the MS sources through every row's TAIL bus
    set k 0
    foreach kind $pattern {
        if {$kind ne "D"} {
            set u [expr {[slot_u $k] + 0.58}]
            vbus metal4 $u [expr {$y_bottom+0.8}] $y_ms $strap_w
            via3 $u $y_ms
            foreach y $rows { via3 $u [expr {$y+0.8}] }
        }
        incr k
    }

    # ------------------------------------------------------------ taps to VSS
    # The ties under the MC and MS rows and the tail tie join the VSS line
    # under the tail on straps at the dummy slots.
    foreach k {0 9} {
        set u [slot_u $k]
        vbus metal4 $u $y_vss [expr {$y_mc-11.8}] $strap_w
        foreach y [list [expr {$y_mc-11.8}] [expr {$y_ms-11.8}] $y_tap_tail] { stack $u $y }
        via3 $u $y_vss
    }

    # ------------------------------------------------------------ tail sources to the footer
    # FOOT straps between the tail straps take every row's source bus to a
    # metal5 sheet under the TopMetal1 spine, which runs down past the VSS
    # line to the footer rows.
    for {set k 1} {$k < [llength $pattern] - 2} {incr k} {
        set u [expr {[slot_u $k] + 1.48}]
        vbus metal4 $u [expr {$y_bottom-0.8}] [expr {[lindex $rows 0]-0.8}] 0.9
        foreach y $rows {
            via_box via3 metal3 metal4 $u [expr {$y-0.8}] 0.9 0.9
            via_box via4 metal4 metal5 $u [expr {$y-0.8}] 0.9 0.9
        }
    }
    set u1 [expr {[slot_u 1]+0.9}]
    set u2 [expr {[slot_u 8]+1.8}]
    top_sheet $u1 [expr {[lindex $rows 0]-0.5}] $u2 [expr {$::y_foot+3.0}]
    rect metal6 $::spine_u1 [expr {[lindex $rows 0]-0.5}] $::spine_u2 [expr {$::y_foot+3.0}]

    # ------------------------------------------------------------ tail gate to the south edge
    vbus metal4 29.2 [expr {$y_south+2.0}] [expr {$y_tail+2.5}] 0.6
    via3 29.2 [expr {$y_south+2.0}]
}

# ================================================================ sleep footer
# Five rows under the plate resistors. In each row two metal3 buses take the
# drain columns (FOOT) and two the source columns (VSS). FOOT rises through
# short metal4 islands to a metal5 and a TopMetal1 strip over each row, and
# the TopMetal1 strips hang from a spine that comes down over the tail. VSS
# verticals run down to a metal5 and TopMetal1 bar under the rows, which
# carries the VSS port. Verticals keep clear of the drops that cross the
# rows on metal4. Every sheet stays under the 30 um width that needs slits.
set foot_bus      {3.5 F 1.0 S -1.5 F -4.0 S}
set foot_clear    {10.0 26.2 29.2 35.2 73.735 74.735 75.735 87.235 88.235 89.235 114.235 115.235 116.235}
set spine_u1      8.5
set spine_u2      33.5

proc foot_row_u2 {} { expr {$::u_foot + $::foot_nf * 0.83 + 1.0} }
proc foot_y {r} { expr {$::y_foot - $r * $::foot_pitch} }
proc foot_bar_y {} { expr {[foot_y [expr {$::foot_rows - 1}]] - 10.0} }

# metal5 and TopMetal1 over one box, joined by a TopVia1 array
proc top_sheet {u1 y1 u2 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect metal5 $u1 $y1 $u2 $y2
    rect metal6 $u1 $y1 $u2 $y2
    rect via5 [expr {$u1+0.5}] [expr {$y1+0.5}] [expr {$u2-0.5}] [expr {$y2-0.5}]
}

proc footer {} {
    global foot foot_nf foot_rows foot_bus foot_clear u_foot diff_dy y_vss spine_u1 spine_u2
    set u_mid [expr {$u_foot + $foot_nf * 0.83 / 2.0 + 0.5}]
    set u_lo  [expr {$u_foot - 0.5}]
    set u_hi  [foot_row_u2]

    # ------------------------------------------------------------ rows
    for {set r 0} {$r < $foot_rows} {incr r} {
        set y [foot_y $r]
        place $foot foot$r $u_mid [expr {$y + $diff_dy}]
        set i 0
        foreach u [columns foot$r $foot_nf] {
            set net [expr {$i % 2 == 0 ? "F" : "S"}]
            foreach {dy kind} $foot_bus {
                if {$kind eq $net} { via2 $u [expr {$y+$dy}] }
            }
            incr i
        }
        foreach {dy kind} $foot_bus { hbus metal3 $u_lo $u_hi [expr {$y+$dy}] 1.0 }

        # gates on a metal3 AWAKE bus over the top bar
        set y_g [gate_bar foot$r $foot_nf top]
        for {set u [expr {$u_foot + 2.0}]} {$u < $u_hi - 2.0} {set u [expr {$u + 10.0}]} {
            rect via2 [expr {$u-0.10}] [expr {$y_g-0.10}] [expr {$u+0.10}] [expr {$y_g+0.10}]
        }
        hbus metal3 $u_lo [expr {$u_hi + 2.0}] $y_g 0.6
        via3 [expr {$u_hi + 1.5}] $y_g
        tap $u_lo [expr {$y-6.4}] $u_hi [expr {$y-6.0}]
        top_sheet $u_lo [expr {$y-4.6}] $u_hi [expr {$y+4.5}]
    }

    # ------------------------------------------------------------ FOOT islands and VSS verticals
    set y_bar [foot_bar_y]
    set k 0
    for {set u [expr {$u_foot + 1.5}]} {$u < $u_hi - 1.0} {set u [expr {$u + 3.0}]} {
        set kind [expr {$k % 2 == 0 ? "F" : "S"}]
        incr k
        set clear 1
        foreach c $foot_clear { if {abs($u - $c) < 1.8} { set clear 0 } }
        if {!$clear} { continue }
        if {$kind eq "S"} {
            set top [expr {$u < 70.0 ? $y_vss : [foot_y 0] + 1.0}]
            vbus metal4 $u $y_bar $top 1.6
            if {$u < 70.0} { via3 $u $y_vss }
            via_box via4 metal4 metal5 $u $y_bar 1.6 2.8
        }
        for {set r 0} {$r < $foot_rows} {incr r} {
            set y [foot_y $r]
            if {$kind eq "F"} { vbus metal4 $u [expr {$y-1.5}] [expr {$y+3.5}] 1.0 }
            set w [expr {$kind eq "F" ? 1.0 : 1.6}]
            foreach {dy bus} $foot_bus {
                if {$bus ne $kind} { continue }
                via_box via3 metal3 metal4 $u [expr {$y+$dy}] $w 1.0
                if {$kind eq "F"} { via_box via4 metal4 metal5 $u [expr {$y+$dy}] $w 1.0 }
            }
            if {$kind eq "S"} { stack $u [expr {$y-6.2}] }
        }
    }

    # ------------------------------------------------------------ spine and VSS bar
    rect metal6 $spine_u1 [expr {[foot_y [expr {$foot_rows - 1}]] - 4.6}] $spine_u2 [expr {$::y_foot + 4.5}]
    top_sheet 0.0 [expr {$y_bar-2.5}] $u_hi [expr {$y_bar+2.5}]

    # ------------------------------------------------------------ AWAKE to the south edge
    set u_awake [expr {$u_hi + 1.5}]
    vbus metal4 $u_awake [south_y AWAKE] [expr {[foot_y 0] + 6.0}] 0.6
    via3 $u_awake [south_y AWAKE]
}

# ================================================================ MS gate coupling and bias
# CC1 sits in the N cap row and feeds GP, CC2 in the P row feeds GN. The
# straps and bias resistors sit between the core and the bank.
proc gate_coupling {} {
    global y_ms y_n y_p ccap rbias u_caps cc_side bus_w gate_a gate_b y_south
    set half [expr {$cc_side/2.0 + 0.6}]
    set u_cc [expr {$u_caps + $half}]
    place $ccap cc1 $u_cc $y_n
    place $ccap cc2 $u_cc $y_p

    set y_gp [expr {$y_ms + $gate_a}]
    set y_gn [expr {$y_ms + $gate_b}]
    set u_rb1 32.6
    set u_rb2 34.2
    hbus metal3 [row_u2] [expr {$u_rb1+0.3}] $y_gp $bus_w
    hbus metal3 [row_u2] [expr {$u_rb2+0.3}] $y_gn $bus_w

    # GP to the bottom plate of CC1, GN to the bottom plate of CC2. Both
    # straps pass between the MC row's A and B gate joiners, so that CP and
    # CN see them alike.
    foreach {u y_from y_plate} [list 30.4 $y_gp $y_n 31.6 $y_gn $y_p] {
        set y_to [expr {$y_plate-$half+1.0}]
        vbus metal4 $u $y_from [expr {$y_to+0.3}] 0.6
        via3 $u $y_from
        via4 $u $y_to
        hbus metal5 [expr {$u-0.3}] [expr {$u_caps+1.0}] $y_to 0.6
    }

    # bias resistors hang from the gate buses and end on VBSW
    foreach {name u y} [list rb1 $u_rb1 $y_gp rb2 $u_rb2 $y_gn] {
        place $rbias $name $u [expr {$y - 2.78}]
        via2 $u $y
        set y_end [expr {$y - 5.56}]
        via2 $u $y_end
        hbus metal3 [expr {$u-0.3}] 35.6 $y_end $bus_w
        via3 35.2 $y_end
    }
    vbus metal4 35.2 [expr {$y_south+0.5}] [expr {$y_gn - 5.26}] 0.6
    via3 35.2 [expr {$y_south+0.5}]
}

# ================================================================ tank rails
# TopMetal1 rails carry each tank node from the coil port to the centre
# channel. The core's tank straps land on a metal5 bar under each rail.
proc tank_rails {} {
    global y_n y_p u_short u_edge rail_w pattern
    hbus metal6 [expr {$u_short-1.0}] $u_edge $y_n $rail_w
    hbus metal6 [expr {$u_short-1.0}] $u_edge $y_p $rail_w
    via5 [expr {[slot_u 0] - 0.2}] [expr {[slot_u 9] + 0.2}] $y_n
    via5 [expr {[slot_u 0] - 0.2}] [expr {[slot_u 9] + 0.2}] $y_p
    set k 0
    foreach kind $pattern {
        set u [expr {[slot_u $k] - 0.58}]
        if {$kind eq "A"} { via4 $u $y_p }
        if {$kind eq "B"} { via4 $u $y_n }
        incr k
    }
}

# ================================================================ coupling channel
# Each MC gate bus reaches across the centre to the other tank's track. The
# Q core's buses run straight, the I core's step up past them, and a VSS
# shield runs between the pairs. The tracks cross IP x QP, IP x QN, IN x QP
# and IN x QN once each, so that the I-to-Q coupling cancels in D.
proc coupling_channel {} {
    global side y_mc y_n y_p u_long u_short bus_w gate_a gate_b seg_ip seg_in seg_qn seg_qp
    set u_in [row_u1]
    if {$side > 0} {
        hbus metal3 [expr {-$u_long-0.5}]  $u_in [expr {$y_mc+$seg_ip}] $bus_w
        hbus metal3 [expr {-$u_short-0.5}] $u_in [expr {$y_mc+$seg_in}] $bus_w
        set tracks [list $u_long [expr {$y_mc+$seg_qn}] $y_n $u_short [expr {$y_mc+$seg_qp}] $y_p]
    } else {
        # CP (on the A gates) steps from its bus to the QN segment, CN to the QP one
        foreach {u from to} [list [expr {$u_in+0.2}] $gate_a $seg_qn [expr {$u_in-0.8}] $gate_b $seg_qp] {
            vbus metal4 $u [expr {$y_mc+$from}] [expr {$y_mc+$to}] 0.6
            via3 $u [expr {$y_mc+$from}]
            via3 $u [expr {$y_mc+$to}]
        }
        hbus metal3 [expr {$u_in-1.1}] $u_in [expr {$y_mc+$gate_b}] $bus_w
        hbus metal3 [expr {-$u_long-0.5}]  [expr {$u_in+0.5}] [expr {$y_mc+$seg_qn}] $bus_w
        hbus metal3 [expr {-$u_short-0.5}] [expr {$u_in-0.5}] [expr {$y_mc+$seg_qp}] $bus_w
        set tracks [list $u_long [expr {$y_mc+$seg_ip}] $y_p $u_short [expr {$y_mc+$seg_in}] $y_n]
    }
    foreach {u bottom top} $tracks {
        vbus metal4 $u $bottom $top 1.0
        via3 $u $bottom
        via4 $u $top
        via5 [expr {$u-0.8}] [expr {$u+0.8}] $top
    }
}

# ================================================================ gate bars
# Join the gate pads of a placed device at one end with metal1 and metal2,
# because the kit's pads alone are under minimum area and 0.15 um apart.
proc gate_bar {inst nf end} {
    set name [expr {$::side < 0 ? "i_" : "q_"}]$inst
    set xs {}
    for {set i 0} {$i < $nf} {incr i} {
        goto $name/G$i
        lappend xs [lindex [box values] 0]
    }
    goto $name/G0
    set y [lindex [box values] 1]
    set s 1
    if {$end eq "bottom"} {
        set y [expr {-$y + 2.0 * [device_centre $name]}]
        set s -1
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.215}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.215}]
    # the metal2 bar sits 0.11 um outside the pads, clear of the column tops
    set m1 [list [expr {$y+$s*0.165}] [expr {$y-$s*0.105}]]
    set m2 [list [expr {$y+$s*0.255}] [expr {$y-$s*0.035}]]
    box ${x1}um [tcl::mathfunc::min {*}$m1]um ${x2}um [tcl::mathfunc::max {*}$m1]um
    paint metal1
    box [expr {$x1+0.115}]um [tcl::mathfunc::min {*}$m2]um [expr {$x2-0.115}]um [tcl::mathfunc::max {*}$m2]um
    paint metal2
    return [expr {$y+$s*0.11}]
}

proc device_centre {name} {
    goto $name/S1
    lindex [box values] 1
}

# x positions of a placed device's diffusion columns, left to right in u
proc columns {inst nf} {
    set name [expr {$::side < 0 ? "i_" : "q_"}]$inst
    goto $name/D0
    set x0 [lindex [box values] 0]
    goto $name/S1
    set x1 [lindex [box values] 0]
    set pitch [expr {abs($x1 - $x0)}]
    set u0 [expr {abs($x0)}]
    set step [expr {$x1 > $x0 ? $pitch : -$pitch}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$::side * ($x0 + $i * $step)}]
    }
    return $result
}

# ================================================================ bank
# Unit caps in both rows with their top plates on the rails. The fixed part is
# one unit on each rail to ground, because the drawn core's own wiring sets
# most of the band centre. Each bit's
# P-row units feed BIT_P straps on their inner side and the N-row units
# BIT_N straps on their outer side, down to the switch between them. The
# plate bias resistors hang below the switch and end on the plate bias line
# of their bit at the south edge.
set u_fixed   63.735
set u_bit1    74.735
set unit_pitch 9.0
set y_tap     6.0

# south edge buses, metal3 across the whole core
array set south {AWAKE 3.5 VTAIL 2.0 VBSW 0.5 VTUNE -1.0 VVG -2.5 P0 -4.0 P1 -5.5 P2 -7.0 B0 -8.5 B1 -10.0 B2 -11.5}
proc south_y {net} { expr {$::y_south + $::south($net)} }

proc drop {net u y_from} {
    set y [south_y $net]
    vbus metal4 $u $y $y_from 0.4
    via3 $u $y
}

proc bank_half {} {
    global y_n y_p y_switch ucap u_fixed u_bit1 unit_pitch bit_units bit_w bit_nf bit_l y_tap \
           switch_cells rplate bus_w

    set margin [expr {$::unit_side/2.0 + 0.3}]

    # ------------------------------------------------------------ fixed units
    # One unit on each rail with its bottom plate on VSS, down to the VSS line
    place $ucap fixp $u_fixed $y_p
    place $ucap fixn $u_fixed $y_n
    foreach {uu y_row} [list [expr {$u_fixed - 2.0}] $y_p [expr {$u_fixed + 2.0}] $y_n] {
        set y_tab [expr {$y_row - $::unit_side/2.0 - 1.2}]
        vbus metal5 $uu $y_tab [expr {$y_row - $::unit_side/2.0}] 0.6
        via4 $uu $y_tab
        vbus metal4 $uu $::y_vss $y_tab 0.4
        via3 $uu $::y_vss
    }

    # ------------------------------------------------------------ bits
    set j 1
    set y_bp [expr {$y_switch + 2.0}]
    set y_bn [expr {$y_switch - 2.0}]
    foreach bit {0 1 2} units $bit_units {
        set us {}
        for {set n 0} {$n < $units} {incr n} {
            set u [expr {$u_bit1 + ($j - 1) * $unit_pitch}]
            lappend us $u
            place $ucap b${bit}p$n $u $y_p
            place $ucap b${bit}n$n $u $y_n
            set up [expr {$u - 2.0}]
            set un [expr {$u + 2.0}]
            foreach {uu y_row y_bus} [list $up $y_p $y_bp $un $y_n $y_bn] {
                set y_tab [expr {$y_row - $::unit_side/2.0 - 1.2}]
                vbus metal5 $uu $y_tab [expr {$y_row - $::unit_side/2.0}] 0.6
                via4 $uu $y_tab
                vbus metal4 $uu $y_bus $y_tab 0.4
                via3 $uu $y_bus
            }
            incr j
        }
        set u_lo [expr {[lindex $us 0] - 2.5}]
        set u_hi [expr {[lindex $us end] + 2.5}]
        hbus metal3 $u_lo $u_hi $y_bp $bus_w
        hbus metal3 $u_lo $u_hi $y_bn $bus_w

        # switch: drains on BIT_P, sources on BIT_N
        set u_s [expr {([lindex $us 0] + [lindex $us end]) / 2.0}]
        set nf [lindex $bit_nf $bit]
        place [lindex $switch_cells $bit] sw$bit $u_s [expr {$y_switch + $::diff_dy}]
        set i 0
        foreach u [columns sw$bit $nf] {
            if {$i % 2 == 0} { via2 $u $y_bp } else { via2 $u $y_bn }
            incr i
        }
        set y_g [gate_bar sw$bit $nf top]
        rect via2 [expr {$u_s-0.10}] [expr {$y_g-0.10}] [expr {$u_s+0.10}] [expr {$y_g+0.10}]
        rect metal3 [expr {$u_s-0.2}] [expr {$y_g-0.2}] [expr {$u_s+0.2}] [expr {$y_g+0.2}]
        via3 $u_s $y_g
        drop B$bit $u_s $y_g

        # plate bias resistors below the switch
        foreach {name u y_bus} [list r${bit}p [expr {$u_s-1.0}] $y_bp r${bit}n [expr {$u_s+1.0}] $y_bn] {
            set y_c [expr {$y_switch - $::switch_half - 1.5 - $::plate_r_half}]
            place $rplate $name $u $y_c
            set y_top [expr {$y_c + $::plate_r_pad}]
            set y_bot [expr {$y_c - $::plate_r_pad}]
            vbus metal4 $u $y_top $y_bus 0.4
            via3 $u $y_bus
            via2 $u $y_top
            via3 $u $y_top
            via2 $u $y_bot
            via3 $u $y_bot
            drop P$bit $u $y_bot
        }
    }

    # ------------------------------------------------------------ substrate tap over the switches and varactors
    set u_lo [expr {$u_bit1 - 3.5}]
    set u_hi [expr {$::u_var0 + ($::var_units - 1) * $::var_pitch + 8.0}]
    tap $u_lo [expr {$y_tap-0.2}] $u_hi [expr {$y_tap+0.2}]
    stack [expr {$u_lo+0.5}] $y_tap
    vbus metal4 [expr {$u_lo+0.5}] $::y_vss $y_tap 0.4
    via3 [expr {$u_lo+0.5}] $::y_vss
}

# ================================================================ varactor
# Four coupling caps a side. The P-row caps feed GATE_P on their inner side
# and the N-row caps GATE_N on their outer side. Each varactor is contacted
# at both gate ends, with VTUNE on every diffusion column.
proc varactor_half {} {
    global y_n y_p y_switch vcap var_units var_nf var_cells rgate bus_w u_var0 var_pitch
    set margin [expr {$::var_side/2.0 + 0.3}]
    set y_gp [expr {$y_switch + 4.6}]
    set y_gn [expr {$y_switch + 6.0}]
    set us {}
    for {set k 0} {$k < $var_units} {incr k} {
        set u [expr {$u_var0 + $k * $var_pitch}]
        lappend us $u
        place $vcap ccp$k $u $y_p
        place $vcap ccn$k $u $y_n
        foreach {uu y_row y_bus} [list [expr {$u-3.0}] $y_p $y_gp [expr {$u+3.0}] $y_n $y_gn] {
            set y_tab [expr {$y_row - $::var_side/2.0 - 1.2}]
            vbus metal5 $uu $y_tab [expr {$y_row - $::var_side/2.0}] 0.6
            via4 $uu $y_tab
            vbus metal4 $uu $y_bus $y_tab 0.4
            via3 $uu $y_bus
        }
    }
    set u_lo [expr {[lindex $us 0] - 3.5}]
    set u_hi [expr {[lindex $us end] + 3.5}]
    hbus metal3 $u_lo $u_hi $y_gp $bus_w
    hbus metal3 $u_lo $u_hi $y_gn $bus_w
    hbus metal3 $u_lo $u_hi $y_switch $bus_w

    set u_vp [expr {([lindex $us 0] + [lindex $us 1]) / 2.0}]
    set u_vn [expr {([lindex $us 2] + [lindex $us 3]) / 2.0}]
    foreach {name u y_gate r_u} [list varp $u_vp $y_gp [expr {$u_vp - 5.0}] varn $u_vn $y_gn [expr {$u_vn + 5.0}]] {
        place $var_cells $name $u $y_switch
        foreach c [columns $name $var_nf] { via2 $c $y_switch }
        set y_top [gate_bar $name $var_nf top]
        set y_bottom [gate_bar $name $var_nf bottom]
        # both gate ends join on a strap at the device's inner end
        set u_j [expr {$u - 4.2}]
        foreach y [list $y_top $y_bottom] {
            rect metal2 [expr {$u_j-0.2}] [expr {$y-0.145}] [expr {$u-2.9}] [expr {$y+0.145}]
            via2 $u_j $y
            via3 $u_j $y
        }
        vbus metal4 $u_j $y_bottom $y_gate 0.4
        via3 $u_j $y_gate

        # gate bias resistor below
        # Straight rhigh pieces in series, joined on metal2 at alternate
        # ends. The P chain runs towards the N varactor and the N chain
        # towards the P one, so both gates see the same wiring.
        set y_c  [expr {$y_switch - $::switch_half - 1.5 - $::gate_r_half}]
        set y_rt [expr {$y_c + $::gate_r_pad}]
        set y_rb [expr {$y_c - $::gate_r_pad}]
        set dir  [expr {$name eq "varp" ? 1 : -1}]
        set step [expr {$dir * $::gate_r_pitch}]
        for {set i 0} {$i < $::gate_r_pieces} {incr i} {
            set u_i [expr {$r_u + $i * $step}]
            place $rgate r$name$i $u_i $y_c
            if {$i > 0} {
                set y_j [expr {$i % 2 ? $y_rb : $y_rt}]
                set u_prev [expr {$u_i - $step}]
                hbus metal2 [expr {min($u_prev, $u_i) - 0.2}] [expr {max($u_prev, $u_i) + 0.2}] $y_j 0.4
            }
        }

        # first piece up to the gate bus
        via2 $r_u $y_rt
        via3 $r_u $y_rt
        vbus metal4 $r_u $y_rt $y_gate 0.4
        via3 $r_u $y_gate

        # last piece out to VVG, beside the chain
        set u_last [expr {$r_u + ($::gate_r_pieces - 1) * $step}]
        set y_end [expr {($::gate_r_pieces - 1) % 2 ? $y_rt : $y_rb}]
        set u_drop [expr {$u_last + 1.5 * $dir}]
        via2 $u_last $y_end
        hbus metal3 $u_last $u_drop $y_end 0.4
        via3 $u_drop $y_end
        drop VVG $u_drop $y_end
    }
    via3 [expr {$u_hi - 0.5}] $y_switch
    drop VTUNE [expr {$u_hi - 0.5}] $y_switch
}

# ================================================================ tank trims
# A metal5 plate under each rail's outer end, over a VSS metal4 plate. Its
# length evens out the four tank nodes, which the floorplan leaves unequal
# because the P rail sits higher than the N rail.
proc tank_trims {} {
    global side y_n y_p y_vss u_trim trim_len
    set nets [expr {$side < 0 ? {IP IN} : {QP QN}}]
    set top [expr {$y_p + 4.5}]
    vbus metal4 [expr {$u_trim - 0.5}] $y_vss $top 0.6
    via3 [expr {$u_trim - 0.5}] $y_vss
    foreach net $nets y [list $y_p $y_n] {
        set length $trim_len($net)
        rect metal4 [expr {$u_trim-0.5}] [expr {$y-4.5}] [expr {$u_trim+$length+0.5}] [expr {$y+4.5}]
        rect metal5 $u_trim [expr {$y-4.0}] [expr {$u_trim+$length}] [expr {$y+4.0}]
        rect via5 [expr {$u_trim+0.4}] [expr {$y-0.45}] [expr {$u_trim+1.4}] [expr {$y+0.45}]
    }
}

# ================================================================ assembly
# Magic carries on past a failed command, so every drawing step runs under
# one catch, and a failure leaves no GDS behind.
file delete -force $root/build/layout/qvco_core.gds
load qvco_core -silent
box 0 0 0 0
if {[catch {

foreach s {-1 1} {
    set side $s
    core_half
    footer
    gate_coupling
    tank_rails
    coupling_channel
    bank_half
    varactor_half
    tank_trims
    hbus metal3 [row_u2] $u_trim $y_vss 1.0
}
set side 1

# ---------------------------------------------------------------- shield and south buses
hbus metal3 -8.0 8.0 [expr {$y_mc+$seg_shield}] 0.4
vbus metal4 0.0 $y_vss [expr {$y_mc+$seg_shield+0.2}] 0.6
via3 0.0 [expr {$y_mc+$seg_shield}]
via3 0.0 $y_vss
foreach net [array names south] {
    hbus metal3 [expr {-$u_edge+4.0}] [expr {$u_edge-4.0}] [south_y $net] 0.6
}

# ================================================================ ports
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
set h [expr {$rail_w/2.0}]
pin IP    metal6 [expr {-$u_edge}] [expr {$y_p-$h}] [expr {-$u_edge+2.0}] [expr {$y_p+$h}]
pin IN    metal6 [expr {-$u_edge}] [expr {$y_n-$h}] [expr {-$u_edge+2.0}] [expr {$y_n+$h}]
pin QP    metal6 [expr {$u_edge-2.0}] [expr {$y_p-$h}] $u_edge [expr {$y_p+$h}]
pin QN    metal6 [expr {$u_edge-2.0}] [expr {$y_n-$h}] $u_edge [expr {$y_n+$h}]
foreach net {B2 B1 B0 P2 P1 P0 VTUNE VVG VBSW VTAIL} {
    set y [south_y $net]
    pin $net metal3 -1.0 [expr {$y-0.3}] 1.0 [expr {$y+0.3}]
}
set y_bar [foot_bar_y]
pin VSS   metal5 -1.0 [expr {$y_bar-1.5}] 1.0 [expr {$y_bar+1.5}]
set y [south_y AWAKE]
pin AWAKE metal3 -1.0 [expr {$y-0.3}] 1.0 [expr {$y+0.3}]

} message]} {
    puts "qvco_core: drawing failed: $message"
    puts $::errorInfo
    quit -noprompt
}

# ================================================================ checks and output
select top cell
drc check
drc catchup
puts "qvco_core: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "qvco_core: [llength $boxes] x $why at [lindex $boxes 0]"
}

cd $root/build/layout
writeall force qvco_core $unit $dummy $tail $foot $ccap $rbias $ucap $vcap $rplate $rgate {*}$switch_cells $var_cells
gds write qvco_core.gds
puts "qvco_core: wrote build/layout/qvco_core.gds"
quit -noprompt
