# poly resistor strings of res_xhigh_po segments over p+ tap rows

namespace eval gontile {
    variable res_leaf
    array set res_leaf {
        xres_unit {model sky130_fd_pr__res_xhigh_po_0p69 l 5}
        xres_long {model sky130_fd_pr__res_xhigh_po_0p69 l 24}
    }
}

proc gontile::check_taps {proc_name taps series} {
    set last 0
    foreach tap $taps {
        if {![regexp {^[1-9][0-9]*$} $tap] || $tap >= $series} {
            error "$proc_name: taps must lie in 1 .. [expr {$series - 1}], got '$tap'"
        }
        if {$tap <= $last} {
            error "$proc_name: taps must rise without repeats, got '$taps'"
        }
        set last $tap
    }
}

# via12 with a met2 pad that can carry a port label
proc gontile::pad12 {x y} {
    via12 $x $y
    set box [list [expr {$x - 32}] [expr {$y - 50}] [expr {$x + 32}] [expr {$y + 50}]]
    rect metal2 {*}$box
    return $box
}

# a string of units, each unit the parallel segments of one series place,
# snaking through the rows; unit s enters at its bottom heads when s is
# even and at its top heads when odd, so neighbours share one met1 bar
proc gontile::res_string {name args} {
    variable res_leaf
    variable tap_piece
    set options [parse_options res_string {-leaf xres_unit -series 1 -parallel 1 -dummies 1 -rows 1 -taps {}} $args]
    check_name res_string $name
    set leaf [dict get $options -leaf]
    check_leaf res_string res_leaf $leaf resistor
    set series [dict get $options -series]
    check_count res_string series $series
    set parallel [dict get $options -parallel]
    check_count res_string parallel $parallel
    set dummies [dict get $options -dummies]
    check_count res_string dummies $dummies 0
    set rows [dict get $options -rows]
    check_count res_string rows $rows
    if {$series % $rows} {
        error "res_string: rows must divide the $series series places, got '$rows'"
    }
    set per_row [expr {$series / $rows}]
    if {$rows > 1 && $per_row < 2} {
        error "res_string: rows must leave at least two series places a row, got '$rows'"
    }
    set taps [dict get $options -taps]
    check_taps res_string $taps $series

    # node names along the string
    set node(0) A
    set node($series) B
    for {set place 1} {$place < $series} {incr place} {
        set index [lsearch -exact $taps $place]
        set node($place) [expr {$index < 0 ? "N$place" : "T[expr {$index + 1}]"}]
    }

    set geometry [leaf_geometry $leaf]
    lassign [dict get $geometry bbox] lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]
    set height [expr {$ly2 - $ly1}]
    lassign [dict get $geometry terminals A] ax1 ay1 ax2 ay2
    lassign [dict get $geometry terminals B] bx1 by1 bx2 by2
    set tap $tap_piece(p)
    set tap_geometry [leaf_geometry $tap]
    lassign [dict get $tap_geometry bbox] -> ty1 -> ty2
    lassign [dict get $tap_geometry terminals B] -> ry1 -> ry2
    set tap_height [expr {$ty2 - $ty1}]
    set pitch [expr {$height + $tap_height}]
    set columns [expr {2 * $dummies + $per_row * $parallel}]
    set model [dict get $res_leaf($leaf) model]
    set size l=[dict get $res_leaf($leaf) l]

    start_cell $name

    # tap rows under, between and over the segment rows
    for {set row 0} {$row <= $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place $tap [expr {$column * $width}] [expr {$row * $pitch}]
        }
    }
    set rail_y1 [expr {$ry1 - $ty1}]
    set rail_y2 [expr {$ry2 - $ty1}]
    rect metal1 -100 $rail_y1 0 [expr {$rows * $pitch + $rail_y2}]

    # every head as {x1 y1 x2 y2}, by row, column and side
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch + $tap_height}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $width}]
            place $leaf $x $y
            set head($row,$column,bottom) [list [expr {$x + $ax1 - $lx1}] [expr {$y + $ay1 - $ly1}] [expr {$x + $ax2 - $lx1}] [expr {$y + $ay2 - $ly1}]]
            set head($row,$column,top) [list [expr {$x + $bx1 - $lx1}] [expr {$y + $by1 - $ly1}] [expr {$x + $bx2 - $lx1}] [expr {$y + $by2 - $ly1}]]
        }
    }

    # dummies tie both heads to the tap rails beside them
    for {set row 0} {$row < $rows} {incr row} {
        set dummy_columns {}
        for {set index 0} {$index < $dummies} {incr index} {
            lappend dummy_columns $index [expr {$columns - 1 - $index}]
        }
        foreach column $dummy_columns {
            lassign $head($row,$column,bottom) x1 y1 x2 y2
            rect metal1 $x1 [expr {$row * $pitch + $rail_y1}] $x2 $y2
            lassign $head($row,$column,top) x1 y1 x2 y2
            rect metal1 $x1 $y1 $x2 [expr {($row + 1) * $pitch + $rail_y2}]
            set slot($row,$column) [list SUB SUB]
        }
    }

    # units, their bars and the jumps between rows
    for {set place 0} {$place < $series} {incr place} {
        set row [expr {$place / $per_row}]
        set step [expr {$place % $per_row}]
        set group [expr {$row % 2 ? $per_row - 1 - $step : $step}]
        set first [expr {$dummies + $group * $parallel}]
        set last [expr {$first + $parallel - 1}]
        set entry [expr {$place % 2 ? "top" : "bottom"}]
        set exit [expr {$place % 2 ? "bottom" : "top"}]
        set unit($place) [list $row $first $last $entry $exit]
        for {set column $first} {$column <= $last} {incr column} {
            set slot($row,$column) [expr {$entry eq "bottom" ? [list $node($place) $node([expr {$place + 1}])] : [list $node([expr {$place + 1}]) $node($place)]}]
        }
        foreach which {bottom top} {
            lassign $head($row,$first,$which) x1 y1
            lassign $head($row,$last,$which) -> -> x2 y2
            rect metal1 $x1 $y1 $x2 $y2
        }
    }

    # node n joins the exit of place n-1 and the entry of place n
    for {set point 0} {$point <= $series} {incr point} {
        set pad_box ""
        if {$point == 0} {
            lassign $unit(0) row first last entry
            lassign $head($row,$first,$entry) x1 y1 x2 y2
            set pad_box [pad12 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        } elseif {$point == $series} {
            lassign $unit([expr {$series - 1}]) row first last entry exit
            set column [expr {$row % 2 ? $first : $last}]
            lassign $head($row,$column,$exit) x1 y1 x2 y2
            set pad_box [pad12 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        } else {
            lassign $unit([expr {$point - 1}]) row_a first_a last_a entry_a exit_a
            lassign $unit($point) row_b first_b last_b entry_b
            if {$row_a == $row_b} {
                # shared bar across the gap, padded away from the row ends
                set low [expr {min($last_a, $last_b)}]
                set high [expr {max($first_a, $first_b)}]
                lassign $head($row_a,$low,$exit_a) -> y1 x1
                lassign $head($row_a,$high,$exit_a) x2 -> -> y2
                rect metal1 $x1 $y1 $x2 $y2
                if {$exit_a eq "bottom"} {
                    set column [expr {$row_a % 2 ? $low : $high}]
                } else {
                    set column [expr {$row_a % 2 ? $high : $low}]
                }
                lassign $head($row_a,$column,$exit_a) x1 y1 x2 y2
                set pad_box [pad12 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
            } else {
                # jump in met2 at the outer column of the row end
                set column [expr {$row_a % 2 ? $first_a : $last_a}]
                lassign $head($row_a,$column,$exit_a) x1 y1 x2 y2
                set x [expr {($x1 + $x2) / 2}]
                set y_from [expr {($y1 + $y2) / 2}]
                lassign $head($row_b,$column,$entry_b) x1 y1 x2 y2
                set y_to [expr {($y1 + $y2) / 2}]
                via12 $x $y_from
                via12 $x $y_to
                rect metal2 [expr {$x - 30}] $y_from [expr {$x + 30}] $y_to
                set middle [expr {($y_from + $y_to) / 2}]
                set pad_box [list [expr {$x - 30}] [expr {$middle - 50}] [expr {$x + 30}] [expr {$middle + 50}]]
            }
        }
        set label_box($node($point)) $pad_box
    }

    set label_box(SUB) [pad12 -50 [expr {($rail_y1 + $rail_y2) / 2}]]
    set ports [concat A B [lmap tap $taps {set node($tap)}] SUB]
    set index 1
    foreach port $ports {
        port_label $port metal2 {*}$label_box($port) $index
        incr index
    }

    # schematic, segments numbered by place row by row, bottom head first
    set devices {}
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign $slot($row,$column) bottom top
            set prefix [expr {$bottom eq "SUB" && $top eq "SUB" ? "XDUMMY" : "XR"}]
            lappend devices [list $prefix$index $bottom $top SUB $model $size]
            incr index
        }
    }
    write_views $name $ports $devices lib/res.tcl
}
