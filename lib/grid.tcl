# coordinates are Magic internal units of 0.005 um

namespace eval gontile {
    variable track_pitch 100
    variable track_width 60
    variable track_start 60
    variable spine_pitch 140
    variable spine_width 80
}

proc gontile::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc gontile::place {cell x y} {
    box values $x $y $x $y
    getcell $cell
}

# upside down with the fixed box kept at x y; Magic flips about the drawn
# shapes, which need not be centred in the fixed box
proc gontile::place_flipped {cell x y height} {
    place $cell $x $y
    lassign [box values] content_x1 content_y1 content_x2 content_y2
    upsidedown
    set shift [expr {2 * $y + $height - $content_y1 - $content_y2}]
    if {$shift > 0} {
        move n $shift
    } elseif {$shift < 0} {
        move s [expr {-$shift}]
    }
}

# met1 to met2, pad long in y so that narrow stubs can take it
proc gontile::via12 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 35}] [expr {$x + 26}] [expr {$y + 35}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc gontile::via23 {x y} {
    rect metal2 [expr {$x - 39}] [expr {$y - 30}] [expr {$x + 39}] [expr {$y + 30}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

proc gontile::port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 80 0 0 0 c $layer
    port make $index
    port use signal
    port class bidirectional
}
