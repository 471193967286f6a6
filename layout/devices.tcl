# DRAWING

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# the kit's generator, whose cell is kept and whose instance is removed again
proc generate {gencell name parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

# place a cell with its origin at x y
proc place {cell name x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent $x $y
    identify $name
}

# a port label on what is drawn in the box
proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# VIAS
# Each is drawn with its landing pads, centred on x y.

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
