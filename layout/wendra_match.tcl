cellname create wendra_match
load wendra_match
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# a port labelled over the area of its metal
# DEVICES
# Each native device is drawn as two units of six 5 um fingers, one with its gate contacts on
# top and one with them below, so that every unit reaches its two nets on the two m2 tracks
# without a crossing. A tap ring between units would split the native implant (hvntm.2), so
# the units have no rings of their own and one ring encloses the row.

set top_gate [generate sky130_fd_pr__nfet_03v3_nvt nt {w 5 l 0.5 nf 6 topc 1 botc 0 guard 0}]
set bottom_gate [generate sky130_fd_pr__nfet_03v3_nvt nb {w 5 l 0.5 nf 6 topc 0 botc 1 guard 0}]
set cm_side 5.4
set mim [generate sky130_fd_pr__cap_mim_m3_1 cm [list w $cm_side l $cm_side]]
set mim_y [expr {$cm_side / 2 + 0.93}]

# XNB (source and drain on RFP) and XNA (on RFN) alternate along the row; every unit faces its
# mirror image across the axis with the two nets exchanged.
set row_y [expr {2 * $mim_y + 4.14}]
set unit_x {-8.54 -3.04 3.04 8.54}
set unit_name {XNBa XNAa XNBb XNAb}
set unit_cell [list $bottom_gate $top_gate $top_gate $bottom_gate]
foreach name $unit_name x $unit_x cell $unit_cell {
    place $cell $name $x $row_y
}

# RING
set ring_x 11.435
set ring_y 3.165
proc frame {layer inner_x inner_y width y} {
    set outer_x [expr {$inner_x + $width}]
    set outer_y [expr {$inner_y + $width}]
    rect $layer -$outer_x [expr {$y + $inner_y}] $outer_x [expr {$y + $outer_y}]
    rect $layer -$outer_x [expr {$y - $outer_y}] $outer_x [expr {$y - $inner_y}]
    rect $layer -$outer_x [expr {$y - $outer_y}] -$inner_x [expr {$y + $outer_y}]
    rect $layer $inner_x [expr {$y - $outer_y}] $outer_x [expr {$y + $outer_y}]
}
rect pwell [expr {-$ring_x - 0.47}] [expr {$row_y - $ring_y - 0.47}] [expr {$ring_x + 0.47}] [expr {$row_y + $ring_y + 0.47}]
frame mvpsubdiff $ring_x $ring_y 0.29 $row_y
frame li [expr {$ring_x + 0.06}] [expr {$ring_y + 0.06}] 0.17 $row_y
set contact_x [expr {$ring_x + 0.29 - 0.54}]
set contact_y [expr {$ring_y + 0.29 - 0.54}]
foreach sign {-1 1} {
    set y [expr {$row_y + $sign * ($ring_y + 0.145)}]
    rect mvpsubdiffcont -$contact_x [expr {$y - 0.085}] $contact_x [expr {$y + 0.085}]
    set x [expr {$sign * ($ring_x + 0.145)}]
    rect mvpsubdiffcont [expr {$x - 0.085}] [expr {$row_y - $contact_y}] [expr {$x + 0.085}] [expr {$row_y + $contact_y}]
}
set vss_y [expr {$row_y + $ring_y + 0.145}]
rect m1 [expr {-$ring_x - 0.25}] [expr {$vss_y - 0.115}] [expr {$ring_x + 0.25}] [expr {$vss_y + 0.115}]
rect mcon -$contact_x [expr {$vss_y - 0.085}] $contact_x [expr {$vss_y + 0.085}]

# CM on the axis, rotated so that its bottom plate contact faces south
place $mim XCM 0 $mim_y 90

# TRACKS
# West of the axis RFP takes the upper m2 track and RFN the lower one, east of it the other way
# round. RFP changes track on m2 at the axis and RFN bridges over it on m3.
set upper [expr {$row_y + 1.1}]
set lower [expr {$row_y - 1.1}]
proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}
track $upper -11.07 0.16
track $lower -0.16 8.7
track $lower -8.7 -0.365
track $upper 0.365 11.07
rect m2 -0.16 [expr {$lower - 0.16}] 0.16 [expr {$upper + 0.16}]
via2 -0.55 $lower
via2 0.55 $upper
rect m3 -0.8 [expr {$lower - 0.25}] 0.25 [expr {$lower + 0.25}]
rect m3 -0.25 [expr {$lower - 0.25}] 0.25 [expr {$upper + 0.25}]
rect m3 -0.25 [expr {$upper - 0.25}] 0.8 [expr {$upper + 0.25}]

# UNIT WIRING
# A top-gate unit takes its gate to the upper track and its diffusion to the lower one; a
# bottom-gate unit the other way round.
foreach x $unit_x cell $unit_cell {
    if {$cell eq $top_gate} {
        set gate_y [expr {$row_y + 2.66}]
        set gate_track $upper
        set strip_track $lower
        rect m1 [expr {$x - 2.205}] [expr {$row_y + 2.505}] [expr {$x + 2.205}] [expr {$row_y + 2.82}]
    } else {
        set gate_y [expr {$row_y - 2.66}]
        set gate_track $lower
        set strip_track $upper
        rect m1 [expr {$x - 2.205}] [expr {$row_y - 2.82}] [expr {$x + 2.205}] [expr {$row_y - 2.505}]
    }
    via1 $x $gate_y
    rect m2 [expr {$x - 0.16}] [expr {min($gate_y, $gate_track)}] [expr {$x + 0.16}] [expr {max($gate_y, $gate_track)}]
    for {set k 0} {$k < 7} {incr k} {
        via1 [expr {$x - 2.37 + 0.79 * $k}] $strip_track
    }
}

# RF STRAPS
# Both straps run the full height of the cell on m4, so the top cell joins the pins below to
# the rectifier above in straight lines. On m3 they would pass within 1.34 um of the capm
# (capm.11), since the plate does not fit between them.
set south 0.0
set north [expr {$row_y + $ring_y + 0.475}]
foreach side {-1 1} {
    set x [expr {$side * 5.0}]
    rect m4 [expr {$x - 0.2}] $south [expr {$x + 0.2}] $north
    via2 $x $upper
    via3 $x $upper
}

# CM PLATES
# top plate to RFP, bottom plate contact to RFN, both on m4
rect m4 -4.8 [expr {$mim_y - 0.2}] [expr {0.3 - $cm_side / 2}] [expr {$mim_y + 0.2}]
rect m4 [expr {$cm_side / 2 + 0.05}] 0.02 4.8 0.5

# PORTS
pin RFP m4 -5.2 [expr {$north - 0.4}] -4.8 $north 1
pin RFN m4 4.8 [expr {$north - 0.4}] 5.2 $north 2
pin VSS m1 -0.5 [expr {$vss_y - 0.115}] 0.5 [expr {$vss_y + 0.115}] 3

# Magic reports that parent and child disagree on HVI along the ring while writing. The HVI it
# writes is one region over the whole ring, and both DRC decks pass.
select top cell
gds write build/layout/wendra_match.gds
quit -noprompt
