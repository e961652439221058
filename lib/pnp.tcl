# vertical pnp clusters of abutted pnp_05v5 leaves, collector rings shared

namespace eval gontile {
    variable bjt_leaf
    array set bjt_leaf {
        pnp_unit {model sky130_fd_pr__pnp_05v5_W0p68L0p68}
    }
}

# emitter net of each place of the core, row by row from the bottom left;
# a place holds a block of units
proc gontile::pnp_pattern {pattern} {
    switch -- $pattern {
        1 {return {{E1}}}
        2 {return {{E1 E2} {E2 E1}}}
        3 {return {{E2 E2 E2} {E2 E1 E2} {E2 E2 E2}}}
    }
    error "pnp_cluster: pattern must be 1, 2 or 3, got '$pattern'"
}

# emitters go up to met2 lanes, E1 above and E2 below the row's middle,
# bases run on met1 lanes over the top of each row; dummies tie E to B
proc gontile::pnp_cluster {name args} {
    variable bjt_leaf
    variable spine_pitch
    variable spine_width
    set options [parse_options pnp_cluster {-leaf pnp_unit -pattern 3 -block 1 -dummies 1} $args]
    check_name pnp_cluster $name
    set leaf [dict get $options -leaf]
    check_leaf pnp_cluster bjt_leaf $leaf bipolar
    set core [pnp_pattern [dict get $options -pattern]]
    set block [dict get $options -block]
    check_count pnp_cluster block $block
    set dummies [dict get $options -dummies]
    check_count pnp_cluster dummies $dummies 0

    set emitters [lsort -unique [concat {*}$core]]
    set core_size [expr {[llength $core] * $block}]
    set size [expr {$core_size + 2 * $dummies}]
    set geometry [leaf_geometry $leaf]
    lassign [dict get $geometry bbox] lx1 ly1 lx2 ly2
    set pitch [expr {$lx2 - $lx1}]
    set terminals [dict get $geometry terminals]
    lassign [dict get $terminals E] ex1 ey1 ex2 ey2
    lassign [dict get $terminals B] bx1 by1 bx2 by2
    lassign [dict get $terminals C] cx1 cy1 cx2 cy2
    set centre_x [expr {($ex1 + $ex2) / 2 - $lx1}]
    set centre_y [expr {($ey1 + $ey2) / 2 - $ly1}]
    set base_y [expr {($by1 + $by2) / 2 - $ly1}]
    set collector_y [expr {($cy1 + $cy2) / 2 - $ly1}]
    set lane_offset(E1) 300
    set lane_offset(E2) -300

    # spines left of the array, the last emitter nearest to it
    set spines [concat C B [lreverse $emitters]]
    set index 0
    foreach net $spines {
        set spine_x($net) [expr {-([llength $spines] - $index) * $spine_pitch}]
        set spine_low($net) ""
        incr index
    }
    set model [dict get $bjt_leaf($leaf) model]
    set right [expr {$size * $pitch}]

    start_cell $name
    set devices {}
    for {set row 0} {$row < $size} {incr row} {
        set y [expr {$row * $pitch}]
        set middle [expr {$y + $centre_y}]
        foreach net $emitters {
            set lane_end($net) ""
        }
        for {set column 0} {$column < $size} {incr column} {
            set x [expr {$column * $pitch}]
            place $leaf $x $y
            set index [expr {$row * $size + $column}]
            set core_row [expr {$row - $dummies}]
            set core_column [expr {$column - $dummies}]
            set net ""
            if {$core_row >= 0 && $core_row < $core_size && $core_column >= 0 && $core_column < $core_size} {
                set net [lindex $core [expr {$core_row / $block}] [expr {$core_column / $block}]]
            }
            set emitter_x [expr {$x + $centre_x}]
            if {$net eq ""} {
                rect metal1 [expr {$x + $ex1 - $lx1}] $middle [expr {$x + $ex2 - $lx1}] [expr {$y + $by1 - $ly1}]
                lappend devices [list XDUMMY$index C B B $model]
                continue
            }
            via12 $emitter_x $middle
            set lane [expr {$middle + $lane_offset($net)}]
            rect metal2 [expr {$emitter_x - 30}] [expr {min($middle, $lane)}] [expr {$emitter_x + 30}] [expr {max($middle, $lane)}]
            set lane_end($net) [expr {$emitter_x + 30}]
            lappend devices [list XQ$index C B $net $model]
        }

        # emitter lanes on met2, each from its spine to its last unit
        foreach net $emitters {
            if {$lane_end($net) eq ""} {
                continue
            }
            set lane [expr {$middle + $lane_offset($net)}]
            rect metal2 [expr {$spine_x($net) - 40}] [expr {$lane - 30}] $lane_end($net) [expr {$lane + 30}]
            via23 $spine_x($net) $lane
            if {$spine_low($net) eq ""} {
                set spine_low($net) $lane
            }
        }

        # base lane on met1 over every unit of the row
        set lane [expr {$y + $base_y}]
        rect metal1 [expr {$spine_x(B) - 40}] [expr {$y + $by1 - $ly1}] $right [expr {$y + $by2 - $ly1}]
        via12 $spine_x(B) $lane
        via23 $spine_x(B) $lane
        if {$spine_low(B) eq ""} {
            set spine_low(B) $lane
        }
    }

    # one collector tap into the shared rings
    set lane $collector_y
    rect metal1 [expr {$spine_x(C) - 40}] [expr {$cy1 - $ly1}] [expr {$cx1 - $lx1}] [expr {$cy2 - $ly1}]
    via12 $spine_x(C) $lane
    via23 $spine_x(C) $lane
    set spine_low(C) $lane

    # spines, each labelled at its top above the array
    set top [expr {$right + 200}]
    set ports [concat $emitters B C]
    set index 1
    foreach net $ports {
        set x $spine_x($net)
        rect metal3 [expr {$x - $spine_width / 2}] [expr {$spine_low($net) - 40}] [expr {$x + $spine_width / 2}] $top
        port_label $net metal3 [expr {$x - $spine_width / 2}] [expr {$top - 100}] [expr {$x + $spine_width / 2}] $top $index
        incr index
    }
    write_views $name $ports $devices lib/pnp.tcl
}
