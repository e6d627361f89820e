# ----------------------------------------------------------------------------
# midrail.tcl
# Magic layout of the midrail divider, switch and keeper
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout/midrail
file mkdir $out

# ================================================================ sizes
# Schematic sizes, per finger as Magic takes them.
set unit_l        0.9       ;# divider unit, 1 part of 100
set units         100       ;# RTOP 51, RMID 3, RBOT 46
set rtop_units    51
set rmid_units    3
set delay_l       85.0      ;# RD, four straight rhigh pieces in series
set delay_pieces  4         ;# for the schematic's 340 um
set cap_side      30.0      ;# CVG and CPL

# ================================================================ floorplan
set slot_pitch    1.2       ;# divider units, EXTBlock 0.31 um apart (EXTB.b)
set y_row         0.0       ;# switch, delay and keeper MOS
set y_upper       5.0       ;# first bus above the row, drains and sources
set y_lower      -5.0       ;# first bus below the row, gates
set y_middle    -11.0       ;# first bus of the divider and delay
set y_divider   -20.5
set y_delay     -27.0       ;# top delay piece
set delay_pitch   2.0
set y_cap        -1.0       ;# over the device row
set bus_pitch     1.0
set bus_w         0.5
set strap_w       0.28

# Buses from the row outward, one per net and channel
set channel(upper)  {VDD VSS pdb top tap VVG VPLATE vvg_delay vvg_off vvg_on}
set channel(lower)  {PD vvg_on vvg_off vvg_delay}
set channel(middle) {VSS VPLATE tap top pdb vvg_delay}

# ================================================================ primitives
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell inst x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $inst
}

proc at {inst label} {
    goto $inst/$label
    lrange [box values] 0 1
}

proc hbar {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# A 0.2 um cut with pads 0.3 um wide and 0.5 um long. The width keeps the
# pads of a small device's drain and source (0.51 um apart) 0.21 um clear,
# and the length meets minimum area.
proc via {cut below above x y} {
    foreach layer [list $below $above] {
        rect $layer [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
    }
    rect $cut [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc via3 {x y} { via via3 metal3 metal4 $x $y }
proc via4 {x y} { via via4 metal4 metal5 $x $y }

proc ptap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

# n-well tap, drawn like the kit's substrate tap
proc ntap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint nsc
    box grow c 0.07um
    paint nsd
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$x2 - $x1 > $y2 - $y1} { box grow e 0.05um; box grow w 0.05um } else { box grow n 0.05um; box grow s 0.05um }
    paint metal1
}

# ================================================================ routing
# Every terminal rises on a metal4 strap to its net's metal3 bus in one of
# the channels. Straps are recorded so that two of them never overlap, and
# each bus is drawn at the end across all the straps that land on it.
set straps {}
array set bus_span {}

proc bus_y {name net} {
    set index [lsearch -exact $::channel($name) $net]
    if {$index < 0} { error "no $net bus in the $name channel" }
    switch $name {
        upper  { expr {$::y_upper + $index * $::bus_pitch} }
        lower  { expr {$::y_lower - $index * $::bus_pitch} }
        middle { expr {$::y_middle - $index * $::bus_pitch} }
    }
}

proc claim {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    foreach {xs a b} $::straps {
        if {abs($xs - $x) < $::strap_w + 0.2 && $y1 < $b + 0.3 && $y2 > $a - 0.3} {
            error "strap at x $x ($y1 to $y2) overlaps the one at x $xs ($a to $b)"
        }
    }
    lappend ::straps $x $y1 $y2
}

proc land {name net x} {
    set key $name,$net
    if {[info exists ::bus_span($key)]} {
        lassign $::bus_span($key) x1 x2
        set ::bus_span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set ::bus_span($key) [list $x $x]
    }
}

# strap from a metal2 point at (x, y) to the bus of net in a channel
proc strap {name net x y} {
    set y_bus [bus_y $name $net]
    claim $x $y $y_bus
    via2 $x $y
    via3 $x $y
    vbar metal4 $x $y $y_bus $::strap_w
    via3 $x $y_bus
    land $name $net $x
}

# one strap through every channel that carries the net
proc join_buses {net x names} {
    set ys {}
    foreach name $names {
        set y [bus_y $name $net]
        lappend ys $y
        via3 $x $y
        land $name $net $x
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    claim $x $y1 $y2
    vbar metal4 $x $y1 $y2 $::strap_w
}

proc draw_buses {} {
    foreach key [array names ::bus_span] {
        lassign [split $key ,] name net
        lassign $::bus_span($key) x1 x2
        hbar metal3 [expr {$x1-0.4}] [expr {$x2+0.4}] [bus_y $name $net] $::bus_w
    }
}

# drains and sources rise to the upper channel, gates fall to the lower one
proc up {inst label net} {
    lassign [at $inst $label] x y
    strap upper $net $x [expr {$y + 0.1}]
}
proc down {inst label net} {
    lassign [at $inst $label] x y
    set y_via [expr {$y - 0.6}]
    vbar metal1 $x $y_via $y 0.2
    via1 $x $y_via
    strap lower $net $x $y_via
}

# ================================================================ devices
# Gates are contacted at the bottom only, so that drain and source straps
# rise clear of them. M3 has its eight gates joined by the generator. Gate
# vias are drawn 0.6 um below the contact, because the kit's own gate via
# sits under 0.21 um from the drain and source metal2.
set nmos_small [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0 viagate 0]
set nmos_1u    [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 topc 0 viagate 0]
set nmos_2u    [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 topc 0 viagate 0]
set nmos_cap   [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 5 nf 1 topc 0 viagate 0]
set pmos_1u    [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 viagate 0]
set pmos_2u    [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 topc 0 viagate 0]
set pmos_sleep [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 0.3 nf 8 topc 0 conn_gates 1 viagate 0]
set keeper_top_cell    [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 4 nf 1 topc 0]
set keeper_bottom_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.7 l 4 nf 1 topc 0]
set unit  [magic::gencell_makecell sg13g2::rppd w 0.5 l $unit_l bar 0 guard 0 vias 0]
set delay [magic::gencell_makecell sg13g2::rhigh w 0.5 l $delay_l bar 0 guard 0]
set cap   [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
set cells [list $nmos_small $nmos_1u $nmos_2u $nmos_cap $pmos_1u $pmos_2u $pmos_sleep \
               $keeper_top_cell $keeper_bottom_cell $unit $delay $cap]

# ================================================================ device row
# name, cell, x, drain, gate, source
set nmos_row [list \
    M2  $nmos_small  0.0  pdb       PD        VSS \
    M11 $nmos_1u     2.5  vvg_delay PD        VSS \
    M13 $nmos_small  5.0  vvg_off   vvg_delay VSS \
    M15 $nmos_small  7.5  vvg_on    vvg_off   VSS \
    M4  $nmos_2u    12.0  tap       vvg_on    VVG \
    M10 $nmos_cap   17.5  VSS       vvg_delay VSS]
set pmos_row [list \
    M1  $pmos_1u    26.0  pdb       PD        VDD \
    M12 $pmos_1u    28.5  vvg_off   vvg_delay VDD \
    M14 $pmos_1u    31.0  vvg_on    vvg_off   VDD \
    M5  $pmos_2u    33.5  tap       vvg_off   VVG \
    M3  $pmos_sleep 40.5  top       PD        VDD]

proc device_row {devices} {
    foreach {name cell x drain gate source} $devices {
        place $cell $name $x $::y_row
        if {$name eq "M3"} {
            foreach finger {0 2 4 6} { up $name D$finger $drain }
            foreach finger {1 3 5 7} { up $name S$finger $source }
            # the ninth column is the unlabelled last drain
            lassign [at $name D6] x6 y6
            lassign [at $name S7] x7 y7
            strap upper $drain [expr {2.0*$x7 - $x6}] [expr {$y6 + 0.1}]
            down $name G $gate
        } else {
            up $name D $drain
            up $name S $source
            down $name G $gate
        }
    }
}

# ================================================================ keeper
# Four diode-connected PMOS, each in its own well. The gate joins the drain
# on the left in metal1, and the well tap above the device is strapped to
# the source on the right (well_side 1). The drain side is -1.
set keeper_pitch 9.0
set x_keeper     52.0

proc keeper {name cell x well_side} {
    place $cell $name $x $::y_row
    lassign [at $name D] x_d y_d
    lassign [at $name S] x_s y_s
    lassign [at $name G] x_g y_g

    # diode connection
    rect metal1 [expr {$x_d-0.15}] [expr {$y_g-0.105}] [expr {$x_d+0.15}] $y_d
    rect metal1 [expr {$x_d-0.15}] [expr {$y_g-0.105}] [expr {$x_g-1.8}] [expr {$y_g+0.105}]

    # own well and its tap
    rect nwell [expr {$x-3.3}] [expr {$::y_row - 1.3}] [expr {$x+3.3}] [expr {$::y_row + 2.2}]
    set y_tap [expr {$::y_row + 1.4}]
    ntap [expr {$x-1.0}] [expr {$y_tap-0.08}] [expr {$x+1.0}] [expr {$y_tap+0.08}]
    set x_link [expr {$well_side > 0 ? $x_s : $x_d}]
    rect metal1 [expr {min($x-1.0, $x_link-0.15)}] [expr {$y_tap-0.13}] [expr {max($x+1.0, $x_link+0.15)}] [expr {$y_tap+0.13}]
    rect metal1 [expr {$x_link-0.15}] $y_d [expr {$x_link+0.15}] $y_tap
}

proc keeper_chain {} {
    global keeper_pitch x_keeper keeper_top_cell keeper_bottom_cell
    set order [list M9 $keeper_bottom_cell 1 M8 $keeper_bottom_cell 1 \
                    M7 $keeper_top_cell 1 M6 $keeper_top_cell 1]
    set x $x_keeper
    foreach {name cell well_side} $order {
        keeper $name $cell $x $well_side
        set x [expr {$x + $keeper_pitch}]
    }

    # source of each device to the drain of the next, across the well gap
    foreach {lower upper} {M9 M8 M8 M7 M7 M6} {
        lassign [at $lower S] x1 y
        lassign [at $upper D] x2 y
        hbar metal2 $x1 $x2 $y 0.3
    }
    up M9 D VSS
    lassign [at M8 S] x1 y
    lassign [at M7 D] x2 y
    strap upper VVG [expr {($x1 + $x2) / 2.0}] $y
    up M6 S VDD
}

# ================================================================ divider
# 100 units of 0.9 um in one row, with a dummy at each end. The chain runs
# out along the even slots (RTOP) and back along the odd ones (RMID, RBOT),
# so that RTOP and RBOT interleave across the row and a gradient along it
# leaves both fractions nearly unchanged. Units are joined at alternate
# ends, the even lane on metal1 and the odd lane on metal2 further out. The
# units are drawn without head vias, whose metal2 alone is under minimum area.
proc slot_x {slot} { expr {($slot + 1) * $::slot_pitch} }

proc unit_name {slot} {
    if {$slot < 0} { return dummy_left }
    if {$slot >= $::units} { return dummy_right }
    return U$slot
}

proc chain_slot {k} {
    set half [expr {$::units / 2}]
    expr {$k < $half ? 2 * $k : 2 * $::units - 1 - 2 * $k}
}

# end of unit k that joins unit k + 1: top for even k
proc chain_end {k} { expr {$k % 2 == 0 ? "R1" : "R2"} }

proc divider {} {
    global unit units y_divider
    set inner 1.35    ;# even-lane jumpers, from the unit centre
    set outer 2.0     ;# odd-lane jumpers

    for {set slot -1} {$slot <= $units} {incr slot} {
        place $unit [unit_name $slot] [slot_x $slot] $y_divider
    }

    for {set k 0} {$k < $units - 1} {incr k} {
        set a [chain_slot $k]
        set b [chain_slot [expr {$k + 1}]]
        set end [chain_end $k]
        set s [expr {$end eq "R1" ? 1 : -1}]
        lassign [at U$a $end] xa ya
        lassign [at U$b $end] xb yb
        if {$a % 2 == 0} {
            set y [expr {$y_divider + $s * $inner}]
            vbar metal1 $xa $ya $y 0.3
            vbar metal1 $xb $yb $y 0.3
            hbar metal1 $xa $xb $y 0.3
        } else {
            set y [expr {$y_divider + $s * $outer}]
            via1 $xa $ya
            via1 $xb $yb
            vbar metal2 $xa $ya $y 0.3
            vbar metal2 $xb $yb $y 0.3
            hbar metal2 $xa $xb $y 0.3
        }
        set ::junction($k) [list [expr {($xa + $xb) / 2.0}] $y]
    }

    # taps and ends
    set last [expr {$units - 1}]
    set first_end [expr {[chain_end 0] eq "R1" ? "R2" : "R1"}]
    set last_end  [expr {[chain_end [expr {$last - 1}]] eq "R1" ? "R2" : "R1"}]
    lassign [at U[chain_slot 0] $first_end] x y
    via1 $x $y
    strap middle top $x $y
    lassign [at U[chain_slot $last] $last_end] x y
    via1 $x $y
    strap middle VSS $x $y
    strap middle tap    {*}$::junction([expr {$::rtop_units - 1}])
    strap middle VPLATE {*}$::junction([expr {$::rtop_units + $::rmid_units - 1}])

    # dummies shorted and tied to VSS
    foreach slot [list -1 $units] {
        lassign [at [unit_name $slot] R1] x y1
        lassign [at [unit_name $slot] R2] x y2
        vbar metal1 $x $y2 $y1 0.3
        via1 $x $y2
        strap middle VSS $x $y2
    }

    # substrate tap below the row
    set y_tap [expr {$y_divider - 3.0}]
    ptap [slot_x -2] [expr {$y_tap-0.1}] [slot_x [expr {$units + 1}]] [expr {$y_tap+0.1}]
    set x [slot_x [expr {$units + 2}]]
    hbar metal1 [slot_x -2] $x $y_tap 0.3
    via1 $x $y_tap
    strap middle VSS $x $y_tap
}

# ================================================================ delay resistor
# Straight rhigh pieces stacked below the divider, joined at alternate ends.
# Both outer ends fall on the left, so the last one steps out before it rises.
proc delay_resistor {} {
    global delay delay_pieces y_delay delay_pitch
    set x_c 39.0
    for {set i 0} {$i < $delay_pieces} {incr i} {
        place $delay RD$i $x_c [expr {$y_delay - $i * $delay_pitch}] 90
    }
    for {set i 1} {$i < $delay_pieces} {incr i} {
        set end [expr {$i % 2 ? "R1" : "R2"}]
        lassign [at RD[expr {$i-1}] $end] x y1
        lassign [at RD$i $end] x y2
        vbar metal2 $x $y1 $y2 0.3
    }
    lassign [at RD0 R2] x y
    strap middle pdb $x $y
    lassign [at RD[expr {$delay_pieces-1}] R2] x y
    set x_out [expr {$x - 1.5}]
    via2 $x $y
    hbar metal3 $x $x_out $y 0.3
    claim $x_out $y [bus_y middle vvg_delay]
    via3 $x_out $y
    vbar metal4 $x_out $y [bus_y middle vvg_delay] $::strap_w
    via3 $x_out [bus_y middle vvg_delay]
    land middle vvg_delay $x_out
}

# ================================================================ hold caps
# The caps lie over the device row and its channels, which are wired in
# metal1 to metal4 only. Top plates are reached through TopMetal1 from a
# landing above each cap, bottom plates through a metal5 tab beside it.
proc hold_cap {name net x} {
    global cap y_cap cap_side
    place $cap $name $x $y_cap
    set half [expr {$cap_side/2.0 + 0.6}]
    set x_top [expr {$x - 6.0}]
    set y_land [expr {$y_cap + $half + 2.5}]
    hbar metal5 [expr {$x_top-0.9}] [expr {$x_top+0.9}] $y_land 1.6
    hbar metal6 [expr {$x_top-1.0}] [expr {$x_top+1.0}] $y_land 2.0
    hbar via5 [expr {$x_top-0.45}] [expr {$x_top+0.45}] $y_land 0.9
    vbar metal6 $x_top [expr {$y_cap - $cap_side/2.0 + 1.0}] $y_land 3.0
    via4 $x_top $y_land
    set y_bus [bus_y upper $net]
    claim $x_top $y_land $y_bus
    vbar metal4 $x_top $y_bus $y_land $::strap_w
    via3 $x_top $y_bus
    land upper $net $x_top

    set x_bottom [expr {$x + 6.0}]
    set y_tab [expr {$y_cap + $half + 1.2}]
    vbar metal5 $x_bottom [expr {$y_cap + $half - 0.1}] $y_tab 0.6
    via4 $x_bottom $y_tab
    claim $x_bottom $y_tab [bus_y upper VSS]
    vbar metal4 $x_bottom [bus_y upper VSS] $y_tab $::strap_w
    via3 $x_bottom [bus_y upper VSS]
    land upper VSS $x_bottom
}

# ================================================================ assembly
# Magic carries on past a failed command, so every drawing step runs under
# one catch, and a failure leaves no GDS behind.
file delete -force $root/build/layout/midrail.gds
load midrail -silent
box 0 0 0 0
if {[catch {

device_row $nmos_row
device_row $pmos_row
keeper_chain
divider
delay_resistor
hold_cap CVG VVG 16.0
hold_cap CPL VPLATE 50.0

# ---------------------------------------------------------------- wells and taps of the row
rect nwell 24.0 -4.0 46.0 4.4
ntap 24.7 3.6 45.5 3.76
via1 24.9 3.68
strap upper VDD 24.9 3.68
ptap -1.0 -4.38 21.0 -4.22
via1 -1.3 -4.3
rect metal1 -1.45 -4.43 -0.9 -4.17
strap upper VSS -1.3 -4.3

# ---------------------------------------------------------------- joins
set x [expr {[slot_x [expr {$units + 2}]] + 2.0}]
foreach {net names} {
    VSS       {upper middle}
    pdb       {upper middle}
    top       {upper middle}
    tap       {upper middle}
    VPLATE    {upper middle}
    vvg_delay {upper lower middle}
    vvg_on    {upper lower}
    vvg_off   {upper lower}
} {
    join_buses $net $x $names
    set x [expr {$x + 1.0}]
}
draw_buses

# ================================================================ ports
proc pin {name channel} {
    lassign $::bus_span($channel,$name) x1 x2
    set y [bus_y $channel $name]
    box [expr {$x1-0.4}]um [expr {$y-$::bus_w/2.0}]um [expr {$x1+0.6}]um [expr {$y+$::bus_w/2.0}]um
    label $name c metal3
    port make
}
pin VDD    upper
pin PD     lower
pin VVG    upper
pin VPLATE middle
pin VSS    middle

} message]} {
    puts "midrail: drawing failed: $message"
    puts $::errorInfo
    quit -noprompt
}

# ================================================================ checks and output
select top cell
drc check
drc catchup
puts "midrail: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "midrail: [llength $boxes] x $why at [lindex $boxes 0]"
}

cd $out
writeall force midrail {*}$cells
gds write $root/build/layout/midrail.gds
puts "midrail: wrote build/layout/midrail.gds"
quit -noprompt
