cellname create wendra_mod
load wendra_mod
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# a contact row on li with its m1 cover
proc li_contact {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect mcon $x1 $y1 $x2 $y2
}

# DEVICES

set cmod_side 9.0
set mim [generate sky130_fd_pr__cap_mim_m3_1 cmod [list w $cmod_side l $cmod_side]]
set switch [generate sky130_fd_pr__nfet_g5v0d10v5 ms {w 10 l 0.5 nf 4}]
set resistor [generate sky130_fd_pr__res_high_po_0p35 rmb {l 27.28 nx 8 snake 1}] ;# extracts as l = 215
set nmos [generate sky130_fd_pr__nfet_01v8 mn {w 1 l 0.15 nf 1}]
set pmos [generate sky130_fd_pr__pfet_01v8 mp {w 2 l 0.15 nf 1}]
set keeper [generate sky130_fd_pr__nfet_01v8 mk {w 0.42 l 4 nf 1}]

# CMOD1 and CMOD2 mirrored about the RF axis, top plates inward to the RF straps and the
# bottom plates' m4 strips on the outer edges
set cmod_x 10.7
set cmod_y 5.0
place $mim XCMOD1 -$cmod_x $cmod_y h
place $mim XCMOD2 $cmod_x $cmod_y

# XMS on the axis between them, drains (SWP) on the inner strips, sources (SWN) on the outer and middle
set switch_y 7.5
place $switch XMS 0 $switch_y

# RMB1 and RMB2 above the plates, mirrored, both ends at the bottom
set resistor_x 10.7
set resistor_y 24.8
place $resistor XRMB1 -$resistor_x $resistor_y
place $resistor XRMB2 $resistor_x $resistor_y h

# driver between the resistors: MOD -> MODB (left column) -> GATE (right column), keeper above
set inverter_x 2.2
set nmos_y 16.6
set pmos_y 21.3
set keeper_y 27.0
place $nmos XMN1 -$inverter_x $nmos_y
place $pmos XMP1 -$inverter_x $pmos_y
place $nmos XMN2 $inverter_x $nmos_y
place $pmos XMP2 $inverter_x $pmos_y
place $keeper XMK 0 $keeper_y

# RF STRAPS
# Both run the cell's full height on m4, so that the top cell continues them into the match.
set north 39.5
foreach side {-1 1} {
    set x [expr {$side * 5.0}]
    rect m4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] $north
    rect m4 [expr {min($side * 5.7, $x)}] [expr {$cmod_y - 2.0}] [expr {max($side * 5.7, $x)}] [expr {$cmod_y + 2.0}]
}

# SWITCH NODES
# SWP on an m2 line at y = 8 from CMOD1's bottom plate to the drains, SWN at y = 3 from the
# sources to CMOD2's, each rising at the outer edge to its resistor's outer end.
set swp_y 8.0
set swn_y 3.0
set plate_x 15.3
set end_outer [expr {$resistor_x + 2.905}]
set end_inner [expr {$resistor_x - 2.905}]
set end_y [expr {$resistor_y - 12.42}]
rect m2 -$plate_x [expr {$swp_y - 0.16}] 0.95 [expr {$swp_y + 0.16}]
rect m2 -1.74 [expr {$swn_y - 0.16}] $plate_x [expr {$swn_y + 0.16}]
via2 -$plate_x $swp_y
via2 $plate_x $swn_y
foreach x {-0.79 0.79} {
    via1 $x [expr {$switch_y + 0.5}]
}
foreach x {-1.58 0.0 1.58} {
    via1 $x [expr {$switch_y - 4.5}]
}
rect m2 [expr {-$end_outer - 0.16}] $swp_y [expr {-$end_outer + 0.16}] $end_y
rect m2 [expr {$end_outer - 0.16}] $swn_y [expr {$end_outer + 0.16}] $end_y

# RESISTOR ENDS
foreach x [list -$end_outer -$end_inner $end_inner $end_outer] {
    rect mcon [expr {$x - 0.085}] [expr {$end_y - 0.085}] [expr {$x + 0.085}] [expr {$end_y + 0.085}]
    via1 $x $end_y
}

# MODB
# to both inner resistor ends on an m2 line below the driver, up the first inverter's drains,
# across to the second inverter's gates and up to the keeper's gate
set modb_y 11.8
set cross_y 18.7
rect m2 [expr {-$end_inner - 0.16}] [expr {$modb_y - 0.16}] [expr {$end_inner + 0.16}] [expr {$modb_y + 0.16}]
foreach x [list -$end_inner $end_inner] {
    rect m2 [expr {$x - 0.16}] $modb_y [expr {$x + 0.16}] $end_y
}
set drain_n [expr {-$inverter_x + 0.22}]
rect m2 [expr {$drain_n - 0.16}] $modb_y [expr {$drain_n + 0.16}] $pmos_y
via1 $drain_n $nmos_y
via1 $drain_n $pmos_y
rect m2 [expr {$drain_n - 0.16}] [expr {$cross_y - 0.16}] [expr {$inverter_x + 0.16}] [expr {$cross_y + 0.16}]
via1 $inverter_x $cross_y
rect m2 -0.16 $cross_y 0.16 [expr {$keeper_y - 0.485}]
via1 0.0 [expr {$keeper_y - 0.485}]

# GATES OF THE INVERTERS
# The outer gate contacts stay unused, widened to the least m1 area.
foreach x [list -$inverter_x $inverter_x] {
    rect m1 [expr {$x - 0.115}] [expr {$nmos_y + 0.66}] [expr {$x + 0.115}] [expr {$pmos_y - 1.205}]
    rect m1 [expr {$x - 0.2}] [expr {$nmos_y - 0.89}] [expr {$x + 0.2}] [expr {$nmos_y - 0.66}]
    rect m1 [expr {$x - 0.2}] [expr {$pmos_y + 1.205}] [expr {$x + 0.2}] [expr {$pmos_y + 1.435}]
}

# GATE
# from the second inverter's drains out to an m2 riser, then on m3 to the switch's upper gate contacts
set drain_g [expr {$inverter_x + 0.22}]
set riser_x 3.6
set gate_y [expr {$switch_y + 5.35}]
foreach y [list $nmos_y $pmos_y] {
    via1 $drain_g $y
    rect m2 $drain_g [expr {$y - 0.16}] [expr {$riser_x + 0.16}] [expr {$y + 0.16}]
}
rect m2 [expr {$riser_x - 0.16}] $nmos_y [expr {$riser_x + 0.16}] $pmos_y
via2 $riser_x 19.0
rect m3 -0.2 18.8 $riser_x 19.2
rect m3 -0.2 $gate_y 0.2 19.2
rect m1 -1.415 [expr {$switch_y + 5.16}] 1.415 [expr {$switch_y + 5.39}]
via1 0.0 $gate_y
via2 0.0 $gate_y

# MOD
# the first inverter's gates and the keeper's drain, out to the west edge on m2
set mod_y $keeper_y
set mod_x -4.5
set west -16.5
set east 16.5
rect m1 $mod_x [expr {$cross_y - 0.115}] -$inverter_x [expr {$cross_y + 0.115}]
via1 $mod_x $cross_y
rect m2 [expr {$mod_x - 0.16}] $cross_y [expr {$mod_x + 0.16}] $mod_y
via1 -2.145 $mod_y
rect m2 $west [expr {$mod_y - 0.16}] -2.145 [expr {$mod_y + 0.16}]

# SOURCES TO THE RINGS
# Each small device's source strip is joined to its own guard ring on li.
foreach x [list -$inverter_x $inverter_x] {
    foreach y [list $nmos_y $pmos_y] {
        rect li [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
    }
}
rect li 2.06 [expr {$keeper_y - 0.085}] 2.8 [expr {$keeper_y + 0.085}]

# VSS
# The switch's ring and the lower rings of the first row share an m1 block, which runs west on
# a rail over the resistors' rings; the keeper's ring takes a second rail. Both meet at the
# west edge.
li_contact -2.2 [expr {$switch_y + 5.88}] 2.2 [expr {$switch_y + 6.05}]
rect m1 -2.3 [expr {$switch_y + 5.85}] 2.3 [expr {$nmos_y - 1.17}]
foreach x [list -$inverter_x $inverter_x] {
    li_contact [expr {$x - 0.8}] [expr {$nmos_y - 1.37}] [expr {$x + 0.8}] [expr {$nmos_y - 1.2}]
}
rect m1 -3.2 14.2 3.2 [expr {$nmos_y - 1.17}]
rect m1 $west 14.2 -2.3 14.6
foreach x [list [expr {-$resistor_x - 3.645}] [expr {-$resistor_x + 3.645}]] {
    rect mcon [expr {$x - 0.085}] 14.315 [expr {$x + 0.085}] 14.485
}
rect m1 2.3 14.2 $east 14.6
foreach x [list [expr {$resistor_x - 3.645}] [expr {$resistor_x + 3.645}]] {
    rect mcon [expr {$x - 0.085}] 14.315 [expr {$x + 0.085}] 14.485
}
li_contact -2.6 [expr {$keeper_y + 0.91}] 2.6 [expr {$keeper_y + 1.08}]
rect m1 $west 29.5 2.8 30.0
foreach x {-2.5 2.5} {
    rect m1 [expr {$x - 0.2}] [expr {$keeper_y + 1.11}] [expr {$x + 0.2}] 29.5
}
rect m1 $west 14.2 [expr {$west + 1.0}] 30.0

# VOUT
# the upper rings of the pmos row, east to the edge
foreach x [list -$inverter_x $inverter_x] {
    li_contact [expr {$x - 0.8}] [expr {$pmos_y + 1.745}] [expr {$x + 0.8}] [expr {$pmos_y + 1.915}]
}
rect m1 -3.2 [expr {$pmos_y + 1.715}] $east [expr {$pmos_y + 1.945}]
rect m1 [expr {$east - 1.0}] [expr {$pmos_y + 1.715}] $east [expr {$pmos_y + 2.9}]

# PORTS
pin RFP m4 -5.2 0.0 -4.8 0.4 1
pin RFN m4 4.8 0.0 5.2 0.4 2
pin MOD m2 $west [expr {$mod_y - 0.16}] [expr {$west + 0.4}] [expr {$mod_y + 0.16}] 3
pin VOUT m1 [expr {$east - 1.0}] [expr {$pmos_y + 1.715}] $east [expr {$pmos_y + 2.9}] 4
pin VSS m1 $west 20.0 [expr {$west + 1.0}] 22.0 5

select top cell
gds write build/layout/wendra_mod.gds
quit -noprompt
