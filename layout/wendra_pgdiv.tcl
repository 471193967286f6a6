cellname create wendra_pgdiv
load wendra_pgdiv
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# DEVICES
# Every snake has fingers of 28.8 um, two to a 58 um unit, and an even count, so both of
# its ends sit at the bottom. Magic counts the turns and the end contacts into l, which
# brings XRT and XRM to l = 406.1 in 14 fingers and XRB to l = 116.8 in 4.

set finger 28.8
set lower_fingers 4
set upper [generate sky130_fd_pr__res_xhigh_po_0p35 rt [list l $finger nx 14 snake 1 guard 0]]
set lower [generate sky130_fd_pr__res_xhigh_po_0p35 rb [list l $finger nx $lower_fingers snake 1 guard 0]]
set switch [generate sky130_fd_pr__nfet_01v8_lvt msw {w 1 l 0.5 nf 1 botc 0 viagb 100}]

# RESISTOR ROW
# one pitch throughout: two dummies, XRT, XRM, XRB, two dummies
set pitch 0.83
set x0 1.0
set resistor_y 19.94
set contact_y1 [expr {$resistor_y - 15.74}]
set contact_y2 [expr {$resistor_y - 13.58}]
proc finger_x {index} {
    global x0 pitch
    return [expr {$x0 + $index * $pitch}]
}
set foot [expr {29 + $lower_fingers}]
set last [expr {$foot + 2}]
foreach {name cell first count} [list XRT $upper 2 14 XRM $upper 16 14 XRB $lower 30 $lower_fingers] {
    set x [expr {$x0 + ($first + ($count - 1) / 2.0) * $pitch}]
    place $cell $name $x $resistor_y
}

# The dummies are bare strips of the resistor's poly, as long as an end finger with its
# head. With no contact they extract as nothing, so the netlist keeps its three nonlinear
# resistors and LVS needs no dummy in the schematic.
foreach index [list 0 1 [expr {$last - 1}] $last] {
    set x [finger_x $index]
    rect xpres [expr {$x - 0.175}] [expr {$resistor_y - 15.74}] [expr {$x + 0.175}] [expr {$resistor_y + 15.74}]
}

# end contacts, li up to m1
foreach index [list 2 15 16 29 30 $foot] {
    set x [finger_x $index]
    rect m1 [expr {$x - 0.175}] $contact_y1 [expr {$x + 0.175}] $contact_y2
    foreach y {4.6 5.28 5.96} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# RAILS
set switch_x [expr {[finger_x $last] + 2.55}]
set width [expr {$switch_x + 1.8}]
set height 38.2
rect m1 0 0 $width 2.0
rect m1 0 [expr {$height - 2.0}] $width $height

# foot of XRB straight down to VSS
set x [finger_x $foot]
rect m1 [expr {$x - 0.175}] 1.0 [expr {$x + 0.175}] $contact_y1

# VOUT rises over the west dummy
set x [finger_x 2]
set riser_x [expr {([finger_x 0] + [finger_x 1]) / 2.0}]
via1 $x 5.96
rect m2 [expr {$riser_x - 0.2}] 5.8 [expr {$x + 0.16}] 6.12
rect m2 [expr {$riser_x - 0.2}] 5.8 [expr {$riser_x + 0.2}] [expr {$height - 1.0}]
via1 $riser_x [expr {$height - 1.0}]

# TAP and BOT junctions, each down to its own m2 track
set tap_y 3.4
set bot_y 2.6
foreach {first y} [list 15 $tap_y 29 $bot_y] {
    set x1 [expr {[finger_x $first] - 0.175}]
    set x2 [expr {[finger_x [expr {$first + 1}]] + 0.175}]
    set x [expr {([finger_x $first] + [finger_x [expr {$first + 1}]]) / 2.0}]
    rect m1 $x1 $contact_y1 $x2 [expr {$contact_y1 + 0.35}]
    rect m1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $contact_y1
    via1 $x $y
}

# SWITCH
# The ring's bottom side carries its own m1 and sits on the VSS rail. The drain and gate
# clear the rail by starting the device 2.9 um up.
set switch_y 2.9
place $switch XMSW $switch_x $switch_y
set drain_x [expr {$switch_x + 0.395}]
set source_x [expr {$switch_x - 0.395}]
rect m1 [expr {$source_x - 0.115}] [expr {$switch_y - 1.37}] [expr {$source_x + 0.115}] [expr {$switch_y - 0.4}]
via1 $drain_x $bot_y
set x1 [expr {([finger_x 29] + [finger_x 30]) / 2.0}]
rect m2 $x1 [expr {$bot_y - 0.15}] $drain_x [expr {$bot_y + 0.15}]

set gate_x [expr {$switch_x - 0.05}]
set pgb_y 4.3
rect m1 [expr {$gate_x - 0.16}] [expr {$switch_y + 0.55}] [expr {$gate_x + 0.16}] $pgb_y
via1 $gate_x $pgb_y
rect m2 $gate_x [expr {$pgb_y - 0.15}] $width [expr {$pgb_y + 0.15}]

set x1 [expr {([finger_x 15] + [finger_x 16]) / 2.0}]
rect m2 $x1 [expr {$tap_y - 0.15}] $width [expr {$tap_y + 0.15}]

# PORTS
pin VOUT m1 [expr {$width / 2.0}] [expr {$height - 1.0}] [expr {$width / 2.0}] [expr {$height - 1.0}] 1
pin PGB m2 [expr {$width - 0.15}] $pgb_y [expr {$width - 0.15}] $pgb_y 2
pin TAP m2 [expr {$width - 0.15}] $tap_y [expr {$width - 0.15}] $tap_y 3
pin VSS m1 [expr {$width / 2.0}] 1.0 [expr {$width / 2.0}] 1.0 4

select top cell
gds write build/layout/wendra_pgdiv.gds
quit -noprompt
