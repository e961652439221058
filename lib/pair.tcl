# common-centroid differential pair generator

# side order of each row, A and B for the two devices; abba rows each
# hold their own centroid, and cross rows swap halves every two rows,
# because the two rows around a channel must match column by column
proc gontile::pair_rows {pattern units rows} {
    set per_row [expr {$units / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$pattern eq "abba"} {
            lappend result [concat {*}[lrepeat [expr {$per_row / 2}] {A B B A}]]
        } elseif {$row / 2 % 2} {
            lappend result [concat [lrepeat $per_row B] [lrepeat $per_row A]]
        } else {
            lappend result [concat [lrepeat $per_row A] [lrepeat $per_row B]]
        }
    }
    return $result
}

# dummies sit at both row ends with every terminal on the well, so the
# sources never touch B inside the primitive
proc gontile::pair {name args} {
    set options [parse_options pair {-leaf pfet_pair -units 2 -pattern abba -rows "" -sources common -dummies 1} $args]
    check_name pair $name
    set leaf [dict get $options -leaf]
    if {![is_leaf $leaf]} {
        error "pair: leaf '$leaf' is not a known device leaf"
    }
    set units [dict get $options -units]
    check_count pair units $units
    set pattern [dict get $options -pattern]
    if {$pattern ni {abba cross}} {
        error "pair: pattern must be abba or cross, got '$pattern'"
    }
    set rows [dict get $options -rows]
    if {$rows eq ""} {
        set rows [expr {$pattern eq "abba" ? 1 : 4}]
    }
    check_count pair rows $rows
    if {$pattern eq "cross" && $rows % 4} {
        error "pair: rows must be a multiple of 4 for the cross pattern, got '$rows'"
    }
    set multiple [expr {$pattern eq "abba" ? 2 * $rows : $rows}]
    if {$units % $multiple} {
        error "pair: units must fill $rows rows of the $pattern pattern, a multiple of $multiple, got '$units'"
    }
    set sources [dict get $options -sources]
    if {$sources ni {common separate}} {
        error "pair: sources must be common or separate, got '$sources'"
    }
    set dummies [dict get $options -dummies]
    check_count pair dummies $dummies 0

    if {$sources eq "common"} {
        set source_nets S
        set slot(A) {DA GA S}
        set slot(B) {DB GB S}
    } else {
        set source_nets {SA SB}
        set slot(A) {DA GA SA}
        set slot(B) {DB GB SB}
    }
    set slots {}
    foreach sides [pair_rows $pattern $units $rows] {
        set row [lrepeat $dummies {B B B}]
        foreach side $sides {
            lappend row $slot($side)
        }
        lappend slots [concat $row [lrepeat $dummies {B B B}]]
    }

    set ports [concat GA GB DA DB $source_nets B]
    set nets [concat DA DB GA GB $source_nets]
    if {$dummies} {
        lappend nets B
    }
    start_cell $name
    set spine_boxes [device_rows $leaf $slots $nets B]
    label_ports $ports $spine_boxes
    write_views $name $ports [devices_of $slots $leaf B] lib/pair.tcl
}
