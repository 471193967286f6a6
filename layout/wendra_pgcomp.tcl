cellname create wendra_pgcomp
load wendra_pgcomp
units microns
snap internal
drc off

# HELPERS

source layout/devices.tcl

# via1 with its m1 pad cut to the via in y, for the tight m1 of the device columns
proc via1_narrow {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.07}] [expr {min($y1, $y2) - 0.07}] [expr {$x + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.07}] [expr {$y - 0.07}] [expr {max($x1, $x2) + 0.07}] [expr {$y + 0.07}]
}

# A generated transistor with one finger, its guard ring and one gate contact toward the
# channel: the nfet is w + 1.26 tall, the pfet w + 1.31, and both have their source and drain
# stripes l/2 + 0.145 either side of the centre.
proc mos {type name w l x} {
    global cells device nring pring
    set key $type/$w/$l
    if {![info exists cells($key)]} {
        if {$type eq "n"} {
            set parameters [list w $w l $l nf 1 botc 0 viagb 100]
            set cells($key) [generate sky130_fd_pr__nfet_01v8_lvt n[incr cells(count)] $parameters]
        } else {
            set parameters [list w $w l $l nf 1 topc 0 viagt 100]
            set cells($key) [generate sky130_fd_pr__pfet_01v8_lvt p[incr cells(count)] $parameters]
        }
    }
    if {$type eq "n"} {
        set y [expr {$nring + ($w + 1.26) / 2.0}]
        set low [expr {$nring + 0.475}]
        set high [expr {$low + $w}]
        set gate [expr {$high + 0.275}]
    } else {
        set y [expr {$pring - ($w + 1.31) / 2.0}]
        set high [expr {$pring - 0.475}]
        set low [expr {$high - $w}]
        set gate [expr {$low - 0.32}]
    }
    place $cells($key) $name $x $y
    set device($name) [list $type $x [expr {$l / 2.0 + 0.145}] $low $high $gate]
}

# terminal of a device: l and r are the source and drain stripes, g the gate contact
proc at {name side {shift 0}} {
    global device
    lassign $device($name) type x offset low high gate
    switch $side {
        l {return [list [expr {$x - $offset}] [expr {($low + $high) / 2.0}]]}
        r {return [list [expr {$x + $offset}] [expr {($low + $high) / 2.0}]]}
        g {return [list [expr {$x + $shift}] $gate]}
    }
}

# stripe down to the VSS rail or up to the VOUT rail
proc rail {name side} {
    global device nring pring
    lassign $device($name) type dummy offset low high
    lassign [at $name $side] x
    if {$type eq "n"} {
        rect m1 [expr {$x - 0.115}] $nring [expr {$x + 0.115}] [expr {$low + 0.05}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$high - 0.05}] [expr {$x + 0.115}] $pring
    }
}

# gate contact joined to one stripe on met1 (dummies, diodes, the off device)
proc tie {name side} {
    global device
    lassign $device($name) type x offset low high gate
    set edge [expr {$offset - 0.145}]
    if {$side eq "l"} {
        set x1 [expr {$x - $offset - 0.115}]
        set x2 [expr {$x - $edge + 0.06}]
    } else {
        set x1 [expr {$x + $edge - 0.06}]
        set x2 [expr {$x + $offset + 0.115}]
    }
    set middle [expr {($low + $high) / 2.0}]
    if {$type eq "n"} {
        rect m1 $x1 $middle $x2 [expr {$gate + 0.115}]
    } else {
        rect m1 $x1 [expr {$gate - 0.115}] $x2 $middle
    }
}

# met2 from a terminal to a track at y, with the via onto met3 moved by dx ("-" for none)
proc stub {name side y {dx 0} {shift 0}} {
    lassign [at $name $side $shift] x y0
    via1_narrow $x $y0
    vwire m2 $x $y0 $y
    if {$dx eq "-"} {
        return $x
    }
    via2 [expr {$x + $dx}] $y
    return [expr {$x + $dx}]
}

# straight met2 between an nfet and a pfet terminal above it
proc link {lower side1 upper side2} {
    lassign [at $lower $side1] x y1
    lassign [at $upper $side2] x2 y2
    via1_narrow $x $y1
    via1_narrow $x $y2
    vwire m2 $x $y1 $y2
    return $x
}

proc drop {x y {dx 0}} {
    via2 [expr {$x + $dx}] $y
    return [expr {$x + $dx}]
}

# nfet and pfet stripes a little apart, joined at the track
proc jog {lower side1 upper side2 y dx} {
    set x1 [stub $lower $side1 $y -]
    set x2 [stub $upper $side2 $y $dx]
    hwire m2 $y $x1 [expr {$x2 - $dx}]
    return $x2
}

proc track {y args} {
    rect m3 [tcl::mathfunc::min {*}$args] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$args] [expr {$y + 0.15}]
}

# stripes of neighbouring devices joined on met1 across their rings
proc jumper {left right} {
    lassign [at $left r] x1 y
    lassign [at $right l] x2
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.17}] [expr {$x2 + 0.115}] [expr {$y + 0.17}]
}

# ROWS
# Every nfet sits with the bottom side of its guard ring on the VSS rail and every pfet with
# the top side of its ring under the VOUT rail, so sources and rings reach the rails on met1.

set width 109.2
set height 19.0
set nring 1.885
set pring [expr {$height - 1.885}]

set cells(count) 0

# INPUT PAIR AND LOAD MIRROR
# Both are ABBA rows about x = 17.6 with a dummy at each end. Each half is one finger, so
# netgen merges the halves back into XM1, XM2, XML1 and XML2. The nfet dummies are tied to
# VSS and the pfet dummies to VOUT, gate, source and drain alike.

set axis 17.6
foreach name {DN1 XM1a XM2a XM2b XM1b DN2} k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    mos n $name 1 3 [expr {$axis + $k * 4.43}]
}
foreach name {DP1 XML1a XML2a XML2b XML1b DP2} k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    mos p $name 2 4 [expr {$axis + $k * 5.43}]
}
foreach name {DN1 DN2 DP1 DP2} {
    rail $name l
    rail $name r
    tie $name r
}
foreach name {XM1a XM2a XML1a XML2a} {
    rail $name l
}
foreach name {XM1b XM2b XML1b XML2b} {
    rail $name r
}

# one met1 bar over the four mirror gates
lassign [at XML1a g] x1 y
lassign [at XML1b g] x2
rect m1 [expr {$x1 - 1.98}] [expr {$y - 0.115}] [expr {$x2 + 1.98}] [expr {$y + 0.115}]

# SECOND STAGE
mos n XM4 2 6 35.105
mos p XM3 0.75 1.5 35.855
rail XM4 l
rail XM3 l

# COLUMNS
# Each column holds an nfet under a pfet, the gates at the column's centre.
set columns {
    40.285 XB1N {0.42 0.5} XB1P {0.42 0.5}
    42.715 XB2N {0.42 0.5} XB2P {0.42 0.5}
    45.145 XGNA {0.42 0.5} XGPA {0.42 0.5}
    47.575 XGNB {0.42 0.5} XGPB {0.42 0.5}
    50.005 XMR {1 0.5} XMA {1 0.5}
    52.685 XNA {0.84 0.5} XNPA {0.42 1}
    55.115 XNB {0.84 0.5} XNPB {0.42 1}
    58.045 XIN {1 0.5} XIP {0.84 1}
    60.725 XMW7 {0.42 0.5} XMW8 {0.42 0.5}
    63.405 XMW5 {2 0.5} XMW6 {0.42 1}
    66.335 XMW1 {2 0.5} XMW4 {1.68 1}
    69.265 XMW2 {5 0.5} XMW3 {0.42 1}
}
foreach {x nfet nsize pfet psize} $columns {
    mos n $nfet {*}$nsize $x
    mos p $pfet {*}$psize $x
}
mos p XMS 0.42 20 81.695

foreach name {XB1N XB1P XB2N XB2P XGPB XMR XMA XIN XIP XMW7 XMW8 XMW5 XMW6 XMW1 XMW4 XNPB} {
    rail $name l
}
foreach name {XGPA XGNB XNPA XNB XMW2 XMW3 XMS} {
    rail $name r
}
tie XMW2 r
tie XMW3 l
jumper XGNA XGNB
jumper XNA XNB

# N-WELL ROW
rect nwell 1.0 13.54 92.68 17.38

# TRACKS
# One met3 track for each net crossing columns, met2 down from the pfets and up from the
# nfets. Tracks sit 0.8 apart between y = 5.6 and 12.0.

# TAP
track 5.6 0 [stub XM1a g 5.6 0 -0.755] [stub XM1b g 5.6 0 0.755]

# FIRST
track 6.4 [stub XM1a r 6.4] [stub XM1b l 6.4] [stub XML1a r 6.4] [stub XML1b l 6.4] [stub XM3 g 6.4]

# MIRROR
set x1 [link XM2a r XML2a r]
set x2 [link XM2b l XML2b l]
lassign [at XML2a g] dummy y
via1_narrow $x1 $y
via1_narrow $x2 $y
track 10.4 [drop $x1 10.4] [stub XMS g 10.4 0 -9.195] 81.0

# VREF
track 7.2 [stub XM2a g 7.2 0 -0.785] [stub XM2b g 7.2 0 0.785] [stub XM4 g 7.2 0 -1.605] \
    [stub XMW1 g 7.2 -0.1] [drop 75.75 7.2]
vwire m2 75.75 7.2 18.93

# SECOND
track 5.6 [stub XM4 r 5.6] [stub XM3 r 5.6] [drop [link XB1N g XB1P g] 5.6 -0.1]

# BELOW
track 6.4 [drop [link XB1N r XB1P r] 6.4 0.1] [drop [link XB2N g XB2P g] 6.4 -0.1] \
    [drop [link XGNA g XGPA g] 6.4 0.1]

# ABOVE
track 8.8 [drop [link XB2N r XB2P r] 8.8 0.1] [drop [link XNA g XNPA g] 8.8 0.1]

# ARMGATE
track 11.2 [drop [link XGNA l XGPA l] 11.2 -0.1] [stub XGPB r 11.2 0.1] [stub XMA g 11.2 -0.1]

# REFOK
track 12.0 [drop [link XGNB g XGPB g] 12.0 -0.1] [drop [link XMW7 g XMW8 g] 12.0 -0.1] \
    [jog XMW5 r XMW6 r 12.0 0.2]

# REFLOST
track 5.6 [drop [link XMW7 r XMW8 r] 5.6 0.1] [stub XMR g 5.6 -0.1]

# ARMED
track 9.6 [drop [link XMR r XMA r] 9.6 0.1] [drop [link XNB g XNPB g] 9.6 -0.1] [stub XMS l 9.6] 91.3

# PGB
track 8.0 0 [jog XNA l XNPA l 8.0 -0.2] [stub XNPB r 8.0 0.1] [drop [link XIN g XIP g] 8.0 -0.1]

# PG
track 8.0 [jog XIN r XIP r 8.0 0.2] [drop 76.75 8.0]
vwire m2 76.75 8.0 18.93

# WATCH
track 8.8 [drop [link XMW5 g XMW6 g] 8.8 -0.1] [jog XMW1 r XMW4 r 8.8 0.2] 72.0

# LEAK
track 11.2 [jog XMW2 l XMW3 l 11.2 -0.2] [stub XMW4 g 11.2]

# CAPACITORS
# Each MIM takes its net from a met4 strap off the top plate onto a via3 clear of the plate.
# Unrelated met3 must stay 1.34 um from a capm edge, so the tracks pass well above XCW and
# XCM and below XCP and XCG, and no capm crosses a rail.

set watch_cap [generate sky130_fd_pr__cap_mim_m3_1 cw {w 3 l 3}]
set mirror_cap [generate sky130_fd_pr__cap_mim_m3_1 cm {w 5 l 5}]
set armed_cap [generate sky130_fd_pr__cap_mim_m3_1 ca {w 14 l 14}]
place $watch_cap XCW 73.43 3.9
place $mirror_cap XCM 81.8 4.9
place $armed_cap XCA 100.73 9.4
set pgb_cap [generate sky130_fd_pr__cap_mim_m3_1 cp {w 4.5 l 4.5}]
set pg_cap [generate sky130_fd_pr__cap_mim_m3_1 cg {w 10.8 l 4.7}]
place $pgb_cap XCP 3.98 13.25
place $pg_cap XCG 84.73 14.35

# XCW: top plate to WATCH, bottom plate to VOUT
rect m4 71.81 5.0 72.19 8.99
via3 72.0 8.8
via2 74.75 3.9
vwire m2 74.75 3.9 18.0
via1_narrow 74.75 18.0

# XCM: top plate to MIRROR, bottom plate to VSS
rect m4 80.81 7.0 81.19 10.59
via3 81.0 10.4
via2 84.2 2.8
vwire m2 84.2 2.8 1.0
via1_narrow 84.2 1.0

# XCA: top plate to ARMED, bottom plate to VSS
via3 91.3 9.6
rect m4 91.11 9.4 93.4 9.8
via2 107.6 2.8
via2 107.6 4.0
vwire m2 107.6 4.0 1.0
via1_narrow 107.6 1.0

# XCP: top plate to PGB, bottom plate to VOUT
rect m4 2.81 7.81 3.19 11.6
via3 3.0 8.0
via2 6.5 15.2
vwire m2 6.5 15.2 18.0
via1_narrow 6.5 18.0

# XCG: top plate to PG, bottom plate to VSS
# The strap leaves the plate westward and drops onto the end of the PG track.
rect m4 75.71 7.81 76.09 14.54
rect m4 75.71 14.16 79.6 14.54
via3 75.9 8.0
via2 91.0 12.5
vwire m2 91.0 12.5 1.0
via1_narrow 91.0 1.0

# RAILS
rect m1 0 0 $width 2.0
rect m1 0 [expr {$height - 2.0}] $width $height

# PORTS
pin VOUT m1 0 [expr {$height - 2.0}] $width $height 1
pin VREF m2 75.68 18.7 75.82 19.0 2
pin TAP m3 0 5.45 0.3 5.75 3
pin PG m2 76.68 18.7 76.82 19.0 4
pin PGB m3 0 7.85 0.3 8.15 5
pin VSS m1 0 0 $width 2.0 6

select top cell
gds write build/layout/wendra_pgcomp.gds
quit -noprompt
