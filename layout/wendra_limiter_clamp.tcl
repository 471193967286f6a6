cellname create wendra_limiter_clamp
load wendra_limiter_clamp
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# a port labelled over the area of its metal
# DEVICE
# 100/0.5 in ten 10 um fingers, gate contacts on top

set clamp [generate sky130_fd_pr__nfet_01v8 mc {w 10 l 0.5 nf 10 topc 1 botc 0 viagb 100}]

# the row's rails and the GATE height that the sense half shares
set width 11.0
set height 24.0
set gate_y 17.51
set clamp_x 5.5
set clamp_y [expr {$gate_y - 5.16}]
place $clamp XMC $clamp_x $clamp_y

# RAILS
rect m1 0 0 $width 2.0
rect m1 0 [expr {$height - 2.0}] $width $height
rect m2 0.5 0.2 [expr {$width - 0.5}] 1.8
rect m2 0.5 [expr {$height - 1.8}] [expr {$width - 0.5}] [expr {$height - 0.2}]

# guard ring down to VSS
rect m1 0.9 1.0 10.1 [expr {$clamp_y - 5.63 + 0.115}]

# GATE
# The bar reaches west of the first finger, so that its via stays clear of the drain columns.
rect m1 [expr {$clamp_x - 4.26}] [expr {$clamp_y + 5.005}] [expr {$clamp_x + 3.785}] [expr {$clamp_y + 5.32}]
via1 [expr {$clamp_x - 4.1}] $gate_y
rect m2 0 [expr {$gate_y - 0.16}] [expr {$clamp_x - 4.1}] [expr {$gate_y + 0.16}]

# SOURCE AND DRAIN COLUMNS
# Each finger carries its share of the clamp current on m2 over its own m1 strip, sources down
# to the VSS rail and drains up over the gate bar to the VOUT rail.
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$clamp_x - 3.95 + 0.79 * $k}]
    for {set j 0} {$j < 10} {incr j} {
        via1 $x [expr {$clamp_y - 4.5 + $j}]
    }
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.2}] 0.5 [expr {$x + 0.2}] [expr {$clamp_y + 4.66}]
        foreach y {0.6 1.4} { via1 $x $y }
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$clamp_y - 4.66}] [expr {$x + 0.2}] [expr {$height - 0.5}]
        foreach y {22.6 23.4} { via1 $x $y }
    }
}

# PORTS
pin VOUT m1 0 [expr {$height - 2.0}] $width $height 1
pin GATE m2 0 [expr {$gate_y - 0.16}] 0.3 [expr {$gate_y + 0.16}] 2
pin VSS m1 0 0 $width 2.0 3

select top cell
gds write build/layout/wendra_limiter_clamp.gds
quit -noprompt
