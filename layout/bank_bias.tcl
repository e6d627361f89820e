# ----------------------------------------------------------------------------
# bank_bias.tcl
# Magic layout of the three bank plate bias inverters
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout/bank_bias
file mkdir $out

# ================================================================ sizes
set pmos_w        1.0
set nmos_w        0.5
set gate_l        0.13

# ================================================================ floorplan
# One column per bit, bit 2 to the west. Every column is the same drawing
# shifted by the pitch.
set pitch         2.0
set bits          {2 1 0}
set y_pmos        0.0
set y_nmos       -1.8
set y_arm        -1.0      ;# gate bar to the input strap
set x_arm         0.8
set y_vplate      1.5
set y_vdd         2.3      ;# n-well tap and VDD rail
set y_vss        -3.0      ;# substrate tap and VSS rail
set y_south      -3.8
set rail_w        0.4
set x_west       -1.2
set x_east        [expr {([llength $bits] - 1) * $pitch + 1.4}]

# Offsets from the origin of each generated device, read from its saved
# cell. Drains sit on the west column and sources on the east one. Each
# device has one gate contact, on the side that faces the other device.
set x_drain      -0.255
set x_source      0.255
set pmos_gate    -0.625
set nmos_gate     0.375
set pmos_top      0.565    ;# top of the PMOS drain and source metal2
set nmos_bottom  -0.275    ;# foot of the NMOS source metal1

# ================================================================ primitives
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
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
proc via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    rect via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
}

# Diffusion ties, drawn like the kit's subconn_draw
proc tie {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
}

proc rail_y {net} { set ::y_[string tolower $net] }

# ================================================================ devices
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pmos_w l $gate_l nf 1 \
              topc 0 viagate 0]
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nmos_w l $gate_l nf 1 \
              botc 0 viagate 0 viasrc 0]

# ================================================================ one bit
# The PMOS source rises on metal2 to its rail, the NMOS source drops on
# metal1 to VSS, the drains share one metal2 strap that runs on to the south
# edge as the P line, and the gates meet on a metal1 bar whose arm carries
# the B input down on metal2.
proc column {bit x} {
    global pmos nmos y_pmos y_nmos y_arm x_arm y_south x_drain x_source pmos_gate nmos_gate \
           pmos_top nmos_bottom

    place $pmos mp$bit $x $y_pmos
    place $nmos mn$bit $x $y_nmos

    # gate bar and input
    rect metal1 [expr {$x-0.13}] [expr {$y_pmos+$pmos_gate}] [expr {$x+0.13}] [expr {$y_nmos+$nmos_gate}]
    hbus metal1 $x [expr {$x+$x_arm}] $y_arm 0.2
    via1 [expr {$x+$x_arm}] $y_arm
    vbus metal2 [expr {$x+$x_arm}] $y_south $y_arm 0.2

    # drains to the P line
    vbus metal2 [expr {$x+$x_drain}] $y_south [expr {$y_pmos+$pmos_top}] 0.2

    # sources to their rails
    set rail [rail_y VPLATE]
    vbus metal2 [expr {$x+$x_source}] [expr {$y_pmos+$pmos_top-0.1}] $rail 0.2
    via1 [expr {$x+$x_source}] $rail
    vbus metal1 [expr {$x+$x_source}] [rail_y VSS] [expr {$y_nmos+$nmos_bottom+0.1}] 0.26
}

# ================================================================ assembly
# Magic carries on past a failed command, so every drawing step runs under
# one catch, and a failure leaves no GDS behind.
file delete -force $root/build/layout/bank_bias.gds
load bank_bias -silent
box 0 0 0 0
if {[catch {

set i 0
foreach bit $bits {
    column $bit [expr {$i * $pitch}]
    incr i
}

# ---------------------------------------------------------------- rails and ties
foreach net {VPLATE VDD VSS} {
    hbus metal1 $x_west $x_east [rail_y $net] $rail_w
}
# The n+ tap stays 0.3 um inside the well edge (NW.e asks 0.24 um).
tie nsc nsd [expr {$x_west+0.4}] [expr {$y_vdd-0.08}] [expr {$x_east-0.4}] [expr {$y_vdd+0.08}]
tie psc psd [expr {$x_west+0.3}] [expr {$y_vss-0.08}] [expr {$x_east-0.3}] [expr {$y_vss+0.08}]

# One n-well holds the three PMOS and the VDD tap, because every PMOS body
# sits on VDD while their sources sit on VPLATE.
rect nwell $x_west [expr {$y_pmos-0.715}] $x_east [expr {$y_vdd+0.5}]

# ================================================================ ports
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
set i 0
foreach bit $bits {
    set x [expr {$i * $pitch + $x_arm}]
    pin B$bit metal2 [expr {$x-0.1}] $y_south [expr {$x+0.1}] [expr {$y_south+0.3}]
    incr i
}
set i 0
foreach bit $bits {
    set x [expr {$i * $pitch + $x_drain}]
    pin P$bit metal2 [expr {$x-0.1}] $y_south [expr {$x+0.1}] [expr {$y_south+0.3}]
    incr i
}
foreach net {VPLATE VDD VSS} {
    set y [rail_y $net]
    pin $net metal1 $x_west [expr {$y-$rail_w/2.0}] [expr {$x_west+0.4}] [expr {$y+$rail_w/2.0}]
}

} message]} {
    puts "bank_bias: drawing failed: $message"
    puts $::errorInfo
    quit -noprompt
}

# ================================================================ checks and output
select top cell
drc check
drc catchup
puts "bank_bias: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "bank_bias: [llength $boxes] x $why at [lindex $boxes 0]"
}

cd $out
writeall force bank_bias $pmos $nmos
gds write $root/build/layout/bank_bias.gds
puts "bank_bias: wrote build/layout/bank_bias.gds"
quit -noprompt
