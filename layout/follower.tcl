# ----------------------------------------------------------------------------
# follower.tcl
# Magic layout of the LO source follower
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout/follower

# ================================================================ sizes
# Schematic sizes, per finger as Magic takes them.
set follower_w    7.0       ;# M1, 28/0.13 in four fingers
set follower_l    0.13
set follower_nf   4
set sink_w        4.0       ;# M2, 40/0.5 in ten fingers
set sink_l        0.5
set sink_nf       10
set foot_w        10.0      ;# M3, 40/0.13 in four fingers
set foot_l        0.13
set foot_nf       4

# ================================================================ floorplan
# One row, left to right M1, M2, M3, so that the chain VDD, OUT, foot, VSS
# runs on two metal3 levels without a crossing. Every device has its gate
# contacts on top only, which puts its diffusion centre 0.095 um below its
# origin.
set x_follower    0.0
set x_sink        6.72
set x_foot        13.44
set y_upper       0.8       ;# VDD over M1, foot over M2 and M3
set y_lower      -0.8       ;# OUT over M1 and M2, VSS over M3
set y_tap        -5.9
set x_left       -2.0
set x_right       15.6
set x_vss         15.1
set bus_w         0.60

# ================================================================ primitives
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell inst x y} {
    box 0 0 0 0
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
    identify $inst
}

proc hbus {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vbus {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# A 0.2 um cut with 0.4 um pads on both metals, so that a pad alone still
# meets minimum area.
proc via {cut below above x y} {
    foreach layer [list $below $above] {
        rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    rect $cut [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# x positions of a placed device's diffusion columns, left to right
proc columns {inst nf} {
    goto $inst/D0
    set x0 [lindex [box values] 0]
    goto $inst/S1
    set pitch [expr {[lindex [box values] 0] - $x0}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} { lappend result [expr {$x0 + $i * $pitch}] }
    return $result
}

# Join the top gate pads of a placed device with metal1 and metal2, because
# the kit's pads alone are under minimum area and closer than the metal1
# spacing. Returns the height of the metal2 bar's centre.
proc gate_bar {inst nf} {
    set xs {}
    for {set i 0} {$i < $nf} {incr i} {
        goto $inst/G$i
        lappend xs [lindex [box values] 0]
    }
    set y [lindex [box values] 1]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.215}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.215}]
    # the metal2 bar sits 0.11 um above the pads, clear of the column tops
    rect metal1 $x1 [expr {$y-0.105}] $x2 [expr {$y+0.165}]
    rect metal2 [expr {$x1+0.115}] [expr {$y-0.035}] [expr {$x2-0.115}] [expr {$y+0.255}]
    return [expr {$y+0.11}]
}

# A via2 on a gate bar takes the bar itself as its metal2, because a full
# pad would come closer than 0.21 um to the column tops below.
proc gate_via {x y} {
    rect via2 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# Strap alternate columns of a device to two metal3 levels: the outer
# columns (even) to one, the inner ones (odd) to the other.
proc strap {inst nf y_even y_odd} {
    set xs [columns $inst $nf]
    set i 0
    foreach x $xs {
        via2 $x [expr {$i % 2 ? $y_odd : $y_even}]
        incr i
    }
    return $xs
}

# ================================================================ devices
set follower [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $follower_w l $follower_l nf $follower_nf botc 0]
set sink [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $sink_w l $sink_l nf $sink_nf botc 0]
set foot [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $foot_w l $foot_l nf $foot_nf botc 0]

# ================================================================ drawing
# Magic carries on past a failed command, so every drawing step runs under
# one catch, and a failure leaves no GDS behind.
file delete -force $root/build/layout/follower.gds
load follower -silent
box 0 0 0 0
if {[catch {

place $follower m1 $x_follower 0.0
place $sink     m2 $x_sink     0.0
place $foot     m3 $x_foot     0.0

# ---------------------------------------------------------------- drains and sources
# OUT takes the odd columns of M1 and M2 and so has no end column, which
# is wider and carries the larger junction. The drain of M1 (VDD) and the
# foot take the even ones.
set cols_m1 [strap m1 $follower_nf $y_upper $y_lower]
set cols_m2 [strap m2 $sink_nf     $y_upper $y_lower]
set cols_m3 [strap m3 $foot_nf     $y_lower $y_upper]

set vdd_x2  [expr {[lindex $cols_m1 end] + 0.3}]
set out_x2  [expr {[lindex $cols_m2 end-1] + 0.3}]
set foot_x1 [expr {[lindex $cols_m2 0] - 0.3}]
set foot_x2 [expr {[lindex $cols_m3 end-1] + 0.3}]
set vss_x1  [expr {[lindex $cols_m3 0] - 0.3}]

hbus metal3 $x_left  $vdd_x2  $y_upper $bus_w
hbus metal3 $x_left  $out_x2  $y_lower $bus_w
hbus metal3 $foot_x1 $foot_x2 $y_upper $bus_w
hbus metal3 $vss_x1  [expr {$x_vss+0.3}] $y_lower $bus_w

# ---------------------------------------------------------------- gates
set y_in    [gate_bar m1 $follower_nf]
set y_vbn   [gate_bar m2 $sink_nf]
set y_awake [gate_bar m3 $foot_nf]
gate_via $x_follower $y_in
gate_via $x_sink     $y_vbn
gate_via $x_foot     $y_awake

# ---------------------------------------------------------------- substrate tap
# One tap under the row, joined to the VSS bus by a strap past M3
box ${x_left}um [expr {$y_tap-0.2}]um ${x_right}um [expr {$y_tap+0.2}]um
sg13g2::subconn_draw
via1 $x_vss $y_tap
via2 $x_vss $y_tap
vbus metal3 $x_vss $y_tap $y_lower $bus_w

# ---------------------------------------------------------------- ports
pin VDD   metal3 $x_left [expr {$y_upper-0.3}] [expr {$x_left+0.4}] [expr {$y_upper+0.3}]
pin IN    metal3 [expr {$x_follower-0.2}] [expr {$y_in-0.2}] [expr {$x_follower+0.2}] [expr {$y_in+0.2}]
pin OUT   metal3 $x_left [expr {$y_lower-0.3}] [expr {$x_left+0.4}] [expr {$y_lower+0.3}]
pin VBN   metal3 [expr {$x_sink-0.2}] [expr {$y_vbn-0.2}] [expr {$x_sink+0.2}] [expr {$y_vbn+0.2}]
pin AWAKE metal3 [expr {$x_foot-0.2}] [expr {$y_awake-0.2}] [expr {$x_foot+0.2}] [expr {$y_awake+0.2}]
pin VSS   metal3 [expr {$x_vss-0.3}] [expr {$y_tap-0.2}] [expr {$x_vss+0.3}] [expr {$y_tap+0.2}]

} message]} {
    puts "follower: drawing failed: $message"
    puts $::errorInfo
    quit -noprompt
}

# ================================================================ checks and output
select top cell
drc check
drc catchup
puts "follower: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "follower: [llength $boxes] x $why at [lindex $boxes 0]"
}

cd $root/build/layout/follower
writeall force follower $follower $sink $foot
gds write $root/build/layout/follower.gds
puts "follower: wrote build/layout/follower.gds"
quit -noprompt
