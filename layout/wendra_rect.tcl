cellname create wendra_rect
load wendra_rect
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# the same rectangle and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# DEVICES
# Each transistor is drawn as two halves of two fingers. The NMOS takes every gate contact
# on top (min_allc below its length), so its two pads sit closer than the poly spacing and
# are joined by a poly and li bridge below.

set nmos [generate sky130_fd_pr__nfet_01v8_lvt mn {w 3 l 0.15 nf 2 min_allc 0.1 botc 0 viagb 100}]
set pmos [generate sky130_fd_pr__pfet_01v8_lvt mp {w 6 l 0.38 nf 2 botc 0 viagb 100 viagt 100}]
set mim [generate sky130_fd_pr__cap_mim_m3_1 cp {w 21 l 21}]
set resistor [generate sky130_fd_pr__res_high_po_0p35 rfb {l 21.92 nx 6 snake 1}] ;# extracts as l = 128

# rows: MN1 MN2 MN1 MN2 and MP1 MP2 MP1 MP2, guard rings shared between neighbours
set nmos_y 0.0
set pmos_y 6.66
set nmos_x {-3.15 -1.05 1.05 3.15}
set pmos_x {-3.72 -1.24 1.24 3.72}
foreach name {MN1a MN2a MN1b MN2b} x $nmos_x {
    place $nmos $name $x $nmos_y
}
foreach name {MP1a MP2a MP1b MP2b} x $pmos_x {
    place $pmos $name $x $pmos_y
}

# CP4 and RFB2 on the RFP side, CP3 and RFB1 mirrored on the RFN side. The mirror keeps each
# MIM's met4 strip of the bottom plate on the outer edge, clear of the gate tracks.
# Each MIM faces its gate node with the top plate and its RF node with the met3 bottom plate,
# whose larger substrate capacitance the low-impedance RF node takes into the match, where on
# the gate it would divide down the coupled swing. LVS takes the top plate first, so the
# schematic lists the gate node first.
set mim_x 16.93
set mim_y 8.2
set resistor_y 22.6
place $mim CP4 -$mim_x $mim_y h
place $mim CP3 $mim_x $mim_y
place $resistor RFB2 -$mim_x $resistor_y 270
place $resistor RFB1 $mim_x $resistor_y 270h

# NMOS ROW
set gate_x {-2.55 -1.65 1.65 2.55}
foreach x $nmos_x gate $gate_x {
    # gate bridge and gate via, drain via, sources down to the ring
    rect poly [expr {$x - 0.075}] 1.455 [expr {$x + 0.075}] 1.785
    rect li [expr {$x - 0.075}] 1.535 [expr {$x + 0.075}] 1.705
    rect m1 [expr {min($x - 0.385, $gate - 0.16)}] 1.505 [expr {max($x + 0.385, $gate + 0.16)}] 1.735
    via1 $gate 1.665
    via1 $x 1.0
    foreach side {-0.48 0.48} {
        rect m1 [expr {$x + $side - 0.115}] -2.1 [expr {$x + $side + 0.115}] -1.6
    }
}
rect m1 -4.175 -2.245 4.175 -2.015

# PMOS ROW
foreach x $pmos_x {
    rect m1 [expr {$x - 0.505}] 9.685 [expr {$x + 0.505}] 9.915
    via1 $x 9.82
    via1 $x 4.1
    foreach side {-0.67 0.67} {
        rect m1 [expr {$x + $side - 0.115}] 3.0 [expr {$x + $side + 0.115}] 3.6
    }
}
rect m1 -4.955 2.89 4.955 3.12
rect m1 -4.955 10.2 4.955 10.43

# RF TRACKS
# RFP takes the upper track left of the axis and the lower one right of it, RFN the
# other way round, so that both nets meet the same stubs. They cross at the axis.
rect m3 -6.0 3.35 0.2 3.75
rect m3 -0.2 2.55 0.2 3.75
rect m3 -0.2 2.55 2.9 2.95
rect m3 -2.9 2.55 -0.5 2.95
rect m3 0.5 3.35 6.0 3.75
via3 -0.7 2.75
via3 0.7 3.55
rect m4 -0.89 2.56 0.16 2.94
rect m4 -0.16 2.56 0.16 3.74
rect m4 -0.16 3.36 0.89 3.74

# stubs of the outer and inner devices, drawn left and mirrored
pair m2 -3.31 1.0 -2.99 3.55
pair m2 -3.88 3.55 -3.56 4.1
pair m2 -3.72 3.365 -3.15 3.735
pair m2 -2.71 1.665 -2.39 2.75
pair m2 -1.21 1.0 -0.89 4.1
pair m2 -1.4 3.94 -0.89 4.26
pair m2 -1.81 1.665 -1.49 3.55
foreach x {-3.72 -3.15 -2.55 -1.05 -1.65} y {3.55 3.55 2.75 2.75 3.55} {
    via2 $x $y
    via2 [expr {-$x}] $y
}
pair m3 -3.97 3.3 -2.9 3.8

# GATE TRACKS
# GP1 on the upper track and GP2 on the lower one, each into its MIM top plate. Both are
# equally long, so they need no crossing.
rect m4 -3.97 11.6 6.4 12.0
rect m4 -6.4 10.8 3.97 11.2
foreach x $pmos_x y {11.8 11.0 11.8 11.0} {
    rect m2 [expr {$x - 0.16}] 9.82 [expr {$x + 0.16}] $y
    via2 $x $y
    via3 $x $y
}

# BIAS RESISTORS
# lower end to the gate node through the MIM top plate, upper end to VOUT
set gate_end [expr {$resistor_y - 2.075}]
set vout_end [expr {$resistor_y + 2.075}]
foreach side {-1 1} {
    set x1 [expr {min($side * 5.97, $side * 8.13)}]
    set x2 [expr {max($side * 5.97, $side * 8.13)}]
    foreach y [list $gate_end $vout_end] {
        rect m1 $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.175}]
        rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    }
    set x [expr {$side * 7.05}]
    via1 $x $gate_end
    via2 $x $gate_end
    via3 $x $gate_end
    rect m4 [expr {$x - 0.2}] 18.3 [expr {$x + 0.2}] [expr {$gate_end + 0.175}]
}
rect m1 -8.13 [expr {$vout_end - 0.175}] 8.13 [expr {$vout_end + 0.175}]
rect m1 -0.3 10.2 0.3 [expr {$vout_end + 0.175}]

# PORTS
pin RFP m3 -5.0 3.55 -5.0 3.55 1
pin RFN m3 5.0 3.55 5.0 3.55 2
pin VOUT m1 0.0 20.0 0.0 20.0 3
pin VSS m1 0.0 -2.13 0.0 -2.13 4

# Magic reports that parent and child disagree on the resistors' RPM layer while writing.
# The RPM it writes equals that of a lone resistor, and both DRC decks pass.
select top cell
gds write build/layout/wendra_rect.gds
quit -noprompt
