# The leaves are read as written, so the macro holds exactly the cells that were checked alone.
set leaves {wendra_match wendra_rect wendra_limiter_sense wendra_limiter_clamp wendra_pgdiv wendra_pgcomp wendra_mod}
gds readonly true
foreach leaf $leaves {
    gds read build/layout/$leaf.gds
}

# Sizes are read from the leaves, so the floor plan follows a redrawn leaf (the match's height
# follows CM, for one).
units microns
foreach leaf $leaves {
    load $leaf
    select top cell
    lassign [box values] left bottom right top
    set width($leaf) [expr {$right - $left}]
    set height($leaf) [expr {$top - $bottom}]
    set right_edge($leaf) $right
}

cellname create wendra
load wendra
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# a port on a piece of metal drawn in the top cell, where the extraction looks for it
proc edge_pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2 $index
}

# FLOOR PLAN
# The modulator, the match and the core sit on one vertical axis (x = 0) above the RF pins on
# the south edge.
# The limiter's halves run in a row above the core, flipped so that their VOUT rail faces it,
# and the divider and the comparator share their VSS rail from above. VREF and PG leave on the
# north edge, VSS on the west strap and VOUT on the east strap. MOD rises from the modulator
# along the west strap and runs over the monitor's north edge to its pin beside VREF.

set sense_width $width(wendra_limiter_sense)
set row_width [expr {$sense_width + $width(wendra_limiter_clamp)}]
set west [expr {-$row_width / 2}]
set east [expr {$row_width / 2}]
set strap 2.5
set edge_west [expr {$west - 0.5 - $strap}]
set edge_east [expr {$east + 0.5 + $strap}]

set match_top -5.5
set match_bottom [expr {$match_top - $height(wendra_match)}]
set modulator_top [expr {$match_bottom - 1.0}]
set modulator_y [expr {$modulator_top - $height(wendra_mod)}]
set south $modulator_y
set limiter_bottom 26.5
set limiter_top [expr {$limiter_bottom + $height(wendra_limiter_sense)}]
set monitor_bottom [expr {$limiter_top + 1.0}]
set divider_gap 3.0
set divider_east [expr {$west + $width(wendra_pgdiv)}]
set comparator_x [expr {$divider_east + $divider_gap}]
set comparator_east [expr {$comparator_x + $width(wendra_pgcomp)}]
set comparator_top [expr {$monitor_bottom + $height(wendra_pgcomp)}]
set north [expr {$monitor_bottom + $height(wendra_pgdiv)}]
set macro_north [expr {$north + 1.5}]

place wendra_rect XRECT 0 0
place wendra_match XMATCH 0 $match_bottom
place wendra_mod XMOD 0 $modulator_y
place wendra_limiter_sense XSENSE $west $limiter_top v
place wendra_limiter_clamp XCLAMP [expr {$west + $sense_width}] $limiter_top v
place wendra_pgdiv XDIV $west $monitor_bottom
place wendra_pgcomp XCMP $comparator_x $monitor_bottom

# RF PATH
# The modulator's and the match's m4 straps continue straight up into the core and drop onto
# its RF tracks.
foreach x {-5.0 5.0} {
    rect m4 [expr {$x - 0.2}] $modulator_top [expr {$x + 0.2}] $match_bottom
    rect m4 [expr {$x - 0.2}] $match_top [expr {$x + 0.2}] 3.74
    via3 $x 3.55
}

# VSS
# The match's ring and the core's source rail meet a strap between them, which runs west to
# the VSS strap on the macro's edge and on east past the RFN strap, so that both RF straps
# cross it alike.
set vss_low -4.5
set vss_high -3.0
rect m1 $edge_west $vss_low $right_edge(wendra_rect) $vss_high
rect m1 -0.5 [expr {$match_top - 0.4}] 0.5 $vss_low
rect m1 -0.5 $vss_high 0.5 -2.015
rect m1 $edge_west $vss_low [expr {$edge_west + $strap}] [expr {$monitor_bottom + 2.0}]
rect m1 $edge_west [expr {$limiter_top - 2.0}] $west $limiter_top
rect m1 $edge_west $monitor_bottom $west [expr {$monitor_bottom + 2.0}]

# The rails of the two rows are bridged in short pieces, so that no m1 grows wider than 3 um,
# where the wide-metal spacing would reach into the leaves.
foreach x {-70.0 -50.0 -20.0 10.0 40.0 66.0} {
    rect m1 [expr {$x - 1.0}] $limiter_top [expr {$x + 1.0}] $monitor_bottom
}

# MODULATOR SUPPLIES
# VSS comes in from the west strap, which reaches down to the modulator, and VOUT from the east
# strap, which reaches down past the core.
set modulator_west [expr {-$width(wendra_mod) / 2}]
set modulator_east [expr {$width(wendra_mod) / 2}]
rect m1 $edge_west [expr {$modulator_y + 20.0}] [expr {$edge_west + $strap}] $vss_low
rect m1 $edge_west [expr {$modulator_y + 20.0}] $modulator_west [expr {$modulator_y + 22.0}]
set vout_low [expr {$modulator_y + 23.015}]
rect m1 [expr {$edge_east - $strap}] $vout_low $edge_east $limiter_bottom
rect m1 $modulator_east $vout_low $edge_east [expr {$vout_low + 1.885}]

# VOUT
# The core's output rises to the limiter's rail, which carries the clamp current east to the
# VOUT strap. The comparator's rail meets the strap too, and the divider's top rail comes down
# through the gap beside the comparator.
rect m1 -1.0 24.5 1.0 [expr {$limiter_bottom + 0.5}]
rect m1 $east $limiter_bottom $edge_east [expr {$limiter_bottom + 2.0}]
rect m1 [expr {$edge_east - $strap}] $limiter_bottom $edge_east $comparator_top
rect m1 $comparator_east [expr {$comparator_top - 2.0}] $edge_east $comparator_top
set riser [expr {$comparator_x - $divider_gap + 0.5}]
rect m1 $riser [expr {$comparator_top - 2.0}] [expr {$riser + 2.0}] $north
rect m1 [expr {$comparator_x - $divider_gap}] [expr {$north - 2.0}] $riser $north
rect m1 [expr {$riser + 2.0}] [expr {$comparator_top - 2.0}] $comparator_x $comparator_top

# TAP AND PGB
# The divider's m2 ports meet the comparator's m3 ports across the gap.
set pgb_x [expr {$divider_east + 0.75}]
set tap_x [expr {$divider_east + 1.85}]
set pgb_from [expr {$monitor_bottom + 4.3}]
set tap_from [expr {$monitor_bottom + 3.4}]
set pgb_to [expr {$monitor_bottom + 8.0}]
set tap_to [expr {$monitor_bottom + 5.6}]
rect m2 $divider_east [expr {$pgb_from - 0.15}] [expr {$pgb_x + 0.15}] [expr {$pgb_from + 0.15}]
rect m2 [expr {$pgb_x - 0.15}] [expr {$pgb_from - 0.15}] [expr {$pgb_x + 0.15}] $pgb_to
via2 $pgb_x $pgb_to
rect m3 $pgb_x [expr {$pgb_to - 0.15}] $comparator_x [expr {$pgb_to + 0.15}]
rect m2 $divider_east [expr {$tap_from - 0.15}] [expr {$tap_x + 0.15}] [expr {$tap_from + 0.15}]
rect m2 [expr {$tap_x - 0.15}] [expr {$tap_from - 0.15}] [expr {$tap_x + 0.15}] $tap_to
via2 $tap_x $tap_to
rect m3 $tap_x [expr {$tap_to - 0.15}] $comparator_x [expr {$tap_to + 0.15}]

# VREF AND PG
# Both rise from the comparator's north edge to the macro's.
foreach x {75.75 76.75} {
    set x [expr {$comparator_x + $x}]
    rect m2 [expr {$x - 0.07}] [expr {$comparator_top - 0.3}] [expr {$x + 0.07}] $comparator_top
    rect m2 [expr {$x - 0.15}] $comparator_top [expr {$x + 0.15}] $macro_north
}
set vref_x [expr {$comparator_x + 75.75}]
set pg_x [expr {$comparator_x + 76.75}]

# MOD
# out of the modulator's west edge, up beside the VSS strap, east above the monitor's north
# edge, and up to its pin west of VREF
set mod_y [expr {$modulator_y + 27.0}]
set mod_column [expr {$edge_west + 1.25}]
set mod_run [expr {$north + 0.75}]
set mod_x [expr {$vref_x - 1.0}]
rect m2 [expr {$mod_column - 0.15}] [expr {$mod_y - 0.16}] $modulator_west [expr {$mod_y + 0.16}]
rect m2 [expr {$mod_column - 0.15}] [expr {$mod_y - 0.16}] [expr {$mod_column + 0.15}] [expr {$mod_run + 0.15}]
rect m2 [expr {$mod_column - 0.15}] [expr {$mod_run - 0.15}] [expr {$mod_x + 0.15}] [expr {$mod_run + 0.15}]
rect m2 [expr {$mod_x - 0.15}] [expr {$mod_run - 0.15}] [expr {$mod_x + 0.15}] $macro_north

# PORTS
edge_pin RFP m4 -5.2 $south -4.8 [expr {$south + 0.4}] 1
edge_pin RFN m4 4.8 $south 5.2 [expr {$south + 0.4}] 2
edge_pin VOUT m1 [expr {$edge_east - $strap}] 30.0 $edge_east 32.0 3
edge_pin VREF m2 [expr {$vref_x - 0.15}] [expr {$macro_north - 0.4}] [expr {$vref_x + 0.15}] $macro_north 4
edge_pin PG m2 [expr {$pg_x - 0.15}] [expr {$macro_north - 0.4}] [expr {$pg_x + 0.15}] $macro_north 5
edge_pin MOD m2 [expr {$mod_x - 0.15}] [expr {$macro_north - 0.4}] [expr {$mod_x + 0.15}] $macro_north 6
edge_pin VSS m1 $edge_west 10.0 [expr {$edge_west + $strap}] 12.0 7

select top cell
gds write build/layout/wendra.gds
lef write build/layout/wendra.lef -hide
quit -noprompt
