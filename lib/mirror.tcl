# current mirror and single-device array generators

# spread branches over the slots: each leaf of a branch with n leaves
# sits near (k + 1/2) T / n, and ties break in mirrored order on the two
# halves, so every branch keeps its centroid at the middle
proc gontile::disperse {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set wanted {}
    set branch 0
    foreach count $counts {
        for {set k 0} {$k < $count} {incr k} {
            set position [expr {($k + 0.5) * $total / double($count)}]
            set tie [expr {2 * $position < $total ? $branch : -$branch}]
            lappend wanted [list $position $tie $branch]
        }
        incr branch
    }
    set order {}
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $wanted]] {
        lappend order [lindex $entry 2]
    }
    return $order
}

# cut the slot order into rows and add the dummies at both ends
proc gontile::cut_rows {proc_name order rows dummies dummy_slot slot_of} {
    set total [llength $order]
    if {$total % $rows} {
        error "$proc_name: rows must divide the $total leaves evenly, got $rows"
    }
    set per_row [expr {$total / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set slots [lrepeat $dummies $dummy_slot]
        foreach branch [lrange $order [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]] {
            lappend slots [lindex $slot_of $branch]
        }
        lappend result [concat $slots [lrepeat $dummies $dummy_slot]]
    }
    return $result
}

proc gontile::device_line {prefix index slot leaf body} {
    lassign $slot drain gate source
    return [list X$prefix$index $drain $gate $source $body [leaf_get $leaf model] \
        w=[leaf_get $leaf w] l=[leaf_get $leaf l]]
}

proc gontile::devices_of {rows leaf body} {
    set devices {}
    set index 0
    foreach row $rows {
        foreach slot $row {
            lassign $slot drain gate source
            if {$drain eq $source && $gate eq $source} {
                lappend devices [device_line DUMMY $index $slot $leaf $body]
            } else {
                lappend devices [device_line M $index $slot $leaf $body]
            }
            incr index
        }
    }
    return $devices
}

# gates: diode ties the input gate and the output gates to IN,
# split keeps IN a diode and brings the output gates out on G,
# common brings every gate out on G and leaves IN a plain drain
proc gontile::mirror {name args} {
    set options [parse_options mirror {-leaf "" -leaves 1 -units {} -dummies 1 -rows 1 -gates diode} $args]
    check_name mirror $name
    set leaf [dict get $options -leaf]
    if {![is_leaf $leaf]} {
        error "mirror: leaf '$leaf' is not a known device leaf"
    }
    check_count mirror leaves [dict get $options -leaves]
    set units [dict get $options -units]
    if {[llength $units] < 2} {
        error "mirror: units needs an input and at least one output count, got '$units'"
    }
    foreach count $units {
        check_count mirror units $count
    }
    check_count mirror dummies [dict get $options -dummies] 0
    check_count mirror rows [dict get $options -rows]
    set gates [dict get $options -gates]
    if {$gates ni {diode split common}} {
        error "mirror: gates must be diode, split or common, got '$gates'"
    }

    set outputs {}
    for {set k 1} {$k < [llength $units]} {incr k} {
        lappend outputs OUT$k
    }
    set branch_nets [concat IN $outputs]
    switch $gates {
        diode  {set input_gate IN; set output_gate IN; set gate_nets {}}
        split  {set input_gate IN; set output_gate G; set gate_nets G}
        common {set input_gate G; set output_gate G; set gate_nets G}
    }
    set slot_of [list [list IN $input_gate S]]
    foreach net $outputs {
        lappend slot_of [list $net $output_gate S]
    }
    set counts {}
    foreach count $units {
        lappend counts [expr {$count * [dict get $options -leaves]}]
    }
    set rows [cut_rows mirror [disperse $counts] [dict get $options -rows] \
        [dict get $options -dummies] {S S S} $slot_of]

    set ports [concat IN $gate_nets $outputs S B]
    set nets [concat $branch_nets $gate_nets S]
    start_cell $name
    set spine_boxes [device_rows $leaf $rows $nets B]
    label_ports $ports $spine_boxes
    write_views $name $ports [devices_of $rows $leaf B] lib/mirror.tcl
}

# one device of many leaves in parallel, with ports D G S B
proc gontile::mos_array {name args} {
    set options [parse_options mos_array {-leaf "" -leaves 1 -dummies 1 -rows 1} $args]
    check_name mos_array $name
    set leaf [dict get $options -leaf]
    if {![is_leaf $leaf]} {
        error "mos_array: leaf '$leaf' is not a known device leaf"
    }
    check_count mos_array leaves [dict get $options -leaves]
    check_count mos_array dummies [dict get $options -dummies] 0
    check_count mos_array rows [dict get $options -rows]

    set order [lrepeat [dict get $options -leaves] 0]
    set rows [cut_rows mos_array $order [dict get $options -rows] \
        [dict get $options -dummies] {S S S} [list {D G S}]]

    set ports {D G S B}
    start_cell $name
    set spine_boxes [device_rows $leaf $rows {D G S} B]
    label_ports $ports $spine_boxes
    write_views $name $ports [devices_of $rows $leaf B] lib/mirror.tcl
}
