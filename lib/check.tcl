# check views: each leaf alone with its body tap, signed off as a cell

proc gontile::check_device_leaf {leaf} {
    mos_array check_$leaf -leaf $leaf -leaves 1 -dummies 0
}

# a tap leaf as the only body tie of one device leaf
proc gontile::check_tap_leaf {leaf device} {
    set name check_$leaf
    set rows [list [list {D G S}]]
    start_cell $name
    set spine_boxes [device_rows $device $rows {D G S} B $leaf 1]
    label_ports {D G S B} $spine_boxes
    write_views $name {D G S B} [devices_of $rows $device B] lib/check.tcl
}
