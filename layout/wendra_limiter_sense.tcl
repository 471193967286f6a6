cellname create wendra_limiter_sense
load wendra_limiter_sense
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# a port labelled over the area of its metal
# DEVICES
# The six diode segments sit in one row with shared guard rings. The four bottom resistors
# are one snake of 20 segments, which extracts as l = 2438; netgen merges the schematic's
# series chain against it.

set diode [generate sky130_fd_pr__nfet_01v8 md {w 2 l 20 nf 1 topc 1 botc 0 viagb 100}]
set segment 122.0
set snake [generate sky130_fd_pr__res_high_po_0p35 rb [list l $segment nx 20 snake 1 viagl 100 viagr 100]]
set mim [generate sky130_fd_pr__cap_mim_m3_1 cf {w 10 l 10}]

# the row's rails and the GATE height that the clamp half shares
set width 142.5
set height 24.0
set gate_y 17.51

set diode_y 20.995
set diode_pitch 21.43
set diode_x {}
for {set k 0} {$k < 6} {incr k} {
    lappend diode_x [expr {11.2 + $k * $diode_pitch}]
}
foreach name {XD1 XD2 XD3 XD4 XD5 XD6} x $diode_x {
    place $diode $name $x $diode_y
}

# rotated so that both ends face east, GATE on top and VSS in the bottom rail
set snake_x 67.455
set snake_y 9.625
place $snake XRB $snake_x $snake_y 270

set mim_x 136.0
set mim_y 15.5
place $mim XCF $mim_x $mim_y

# RAILS
rect m1 0 0 $width 2.0
rect m1 0 [expr {$height - 2.0}] $width $height

# the snake's upper guard ring to the diodes' ring
rect m1 6.0 [expr {$snake_y + 8.625 - 0.115}] 128.9 [expr {$diode_y - 1.63 + 0.115}]

# DIODE CHAIN
# Every gate bar sits in the VOUT rail. Each source crosses the shared ring to the next drain.
set first [lindex $diode_x 0]
rect m1 [expr {$first - 10.26}] [expr {$diode_y + 0.8}] [expr {$first - 9.98}] [expr {$diode_y + 1.1}]
foreach x [lrange $diode_x 0 4] {
    rect m1 [expr {$x + 10.03}] [expr {$diode_y - 0.355}] [expr {$x + 11.4}] [expr {$diode_y + 0.045}]
}

# GATE
set last [expr {[lindex $diode_x 5] + 10.145}]
via1 $last [expr {$diode_y - 0.155}]
rect m2 [expr {$last - 0.16}] [expr {$gate_y - 0.16}] [expr {$last + 0.16}] [expr {$diode_y - 0.155}]

# snake ends: GATE and VSS
set end_x1 [expr {$snake_x + $segment / 2 - 2.1575}]
set end_x2 [expr {$snake_x + $segment / 2 + 0.0025}]
foreach y [list $gate_y [expr {$snake_y - 7.885}]] {
    rect m1 $end_x1 [expr {$y - 0.175}] $end_x2 [expr {$y + 0.175}]
    rect mcon [expr {$end_x1 + 0.1}] [expr {$y - 0.085}] [expr {$end_x2 - 0.1}] [expr {$y + 0.085}]
}
set end_x [expr {($end_x1 + $end_x2) / 2}]
via1 $end_x $gate_y
rect m2 [expr {$end_x - 0.16}] [expr {$gate_y - 0.16}] $width [expr {$gate_y + 0.16}]

# XCF: bottom plate to GATE beside the top plate, top plate up to the VOUT rail
via2 141.4 $gate_y
rect m4 [expr {$mim_x - 0.2}] [expr {$mim_y + 4.7}] [expr {$mim_x + 0.2}] 23.19
via3 $mim_x 23.0
via2 $mim_x 23.0
via1 $mim_x 23.0

# PORTS
pin VOUT m1 0 [expr {$height - 2.0}] $width $height 1
pin GATE m2 [expr {$width - 0.3}] [expr {$gate_y - 0.16}] $width [expr {$gate_y + 0.16}] 2
pin VSS m1 0 0 $width 2.0 3

select top cell
gds write build/layout/wendra_limiter_sense.gds
quit -noprompt
