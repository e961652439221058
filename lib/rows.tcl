# device rows over tap rows and met2 channels, with met3 spines on the left

# rows is a list of rows, each a list of slots {D G S} of net names,
# nets are the routed nets in track order, body is the tap net
# a tap leaf and a count can replace the full rows of the well's tap piece
proc gontile::device_rows {leaf rows nets body {tap ""} {tap_count 0}} {
    variable track_pitch
    variable track_width
    variable track_start
    variable spine_pitch
    variable spine_width
    variable tap_piece

    check_channels [namespace tail [lindex [info level -1] 0]] $rows $nets
    set geometry [leaf_geometry $leaf]
    lassign [dict get $geometry bbox] lx1 ly1 lx2 ly2
    set leaf_width [expr {$lx2 - $lx1}]
    set leaf_height [expr {$ly2 - $ly1}]
    set terminals [dict get $geometry terminals]
    set well [leaf_get $leaf well]
    if {$tap eq ""} {
        set tap $tap_piece($well)
    }
    set tap_geometry [leaf_geometry $tap]
    lassign [dict get $tap_geometry bbox] px1 py1 px2 py2
    lassign [dict get $tap_geometry terminals B] bx1 by1 bx2 by2
    set tap_width [expr {$px2 - $px1}]
    set tap_height [expr {$py2 - $py1}]

    # a body that also ties dummies has a track of its own and one spine
    set spines $nets
    if {$body ni $nets} {
        lappend spines $body
    }
    foreach net $spines {
        set spine_x($net) [expr {40 + [lsearch -exact $spines $net] * $spine_pitch}]
        set spine_ends($net) {}
    }
    set x0 [expr {[llength $spines] * $spine_pitch + 60}]
    set x_end [expr {$x0 + [llength [lindex $rows 0]] * $leaf_width}]
    set channel [expr {2 * $track_start + ([llength $nets] - 1) * $track_pitch}]
    set half_track [expr {$track_width / 2}]

    # even rows stand upright on a tap row, odd rows hang flipped over the
    # channel of the row below and carry the next tap row on top
    set y 0
    set tap_rows [list $y]
    incr y $tap_height
    set row_index 0
    foreach row $rows {
        if {$row_index % 2 == 0} {
            set flipped 0
            set y_leaf $y
            set y_channel [expr {$y + $leaf_height}]
            incr y [expr {$leaf_height + $channel}]
        } else {
            set flipped 1
            set y_leaf $y
            incr y $leaf_height
            lappend tap_rows $y
            incr y $tap_height
        }
        foreach net $nets {
            set track_y($net) [expr {$y_channel + $track_start + [lsearch -exact $nets $net] * $track_pitch}]
        }

        # tracks, once for the two rows of a channel
        if {!$flipped} {
            foreach net $nets {
                rect metal2 0 [expr {$track_y($net) - $half_track}] $x_end [expr {$track_y($net) + $half_track}]
                via23 $spine_x($net) $track_y($net)
                lappend spine_ends($net) $track_y($net)
            }
        }

        # leaves and their stubs
        set x $x0
        foreach slot $row {
            if {$flipped} {
                place_flipped $leaf $x $y_leaf $leaf_height
            } else {
                place $leaf $x $y_leaf
            }
            set dx [expr {$x - $lx1}]
            foreach terminal {D G S} net $slot {
                lassign [dict get $terminals $terminal] tx1 ty1 tx2 ty2
                set center [expr {$dx + ($tx1 + $tx2) / 2}]
                if {$flipped} {
                    set low [expr {$track_y($net) - 35}]
                    set high [expr {$y_leaf + $ly2 - $ty1}]
                } else {
                    set low [expr {$y_leaf - $ly1 + $ty1}]
                    set high [expr {$track_y($net) + 35}]
                }
                rect metal1 [expr {$dx + $tx1}] $low [expr {$dx + $tx2}] $high
                via12 $center $track_y($net)
            }
            incr x $leaf_width
        }
        incr row_index
    }

    # tap rows, each tied to the body spine at its left end
    foreach y_tap $tap_rows {
        set placed 0
        for {set x $x0} {$x < $x_end} {incr x $tap_width} {
            if {$tap_count && $placed == $tap_count} {
                break
            }
            place $tap $x $y_tap
            incr placed
        }
        set strap_y [expr {$y_tap - $py1 + ($by1 + $by2) / 2}]
        rect metal1 $spine_x($body) [expr {$y_tap - $py1 + $by1}] [expr {$x0 - $px1 + $bx2}] [expr {$y_tap - $py1 + $by2}]
        via12 $spine_x($body) $strap_y
        via23 $spine_x($body) $strap_y
        lappend spine_ends($body) $strap_y
    }
    select clear

    # spines
    foreach net $spines {
        set low [expr {[tcl::mathfunc::min {*}$spine_ends($net)] - 70}]
        set high [expr {[tcl::mathfunc::max {*}$spine_ends($net)] + 70}]
        set left [expr {$spine_x($net) - $spine_width / 2}]
        set right [expr {$spine_x($net) + $spine_width / 2}]
        rect metal3 $left $low $right $high
        set spine_box($net) [list $left [expr {$high - 80}] $right $high]
    }

    # one n-well over the rows of a p-type leaf
    if {$well eq "n"} {
        rect nwell [expr {$x0 - 40}] -40 [expr {$x_end + 40}] $y
    }
    return [array get spine_box]
}

# a flipped row hangs over the channel of the row below, so in each column
# the lower row's stub must end on a track below the upper row's stub
proc gontile::check_channels {proc_name rows nets} {
    for {set lower 0} {$lower + 1 < [llength $rows]} {incr lower 2} {
        set column 1
        foreach low_slot [lindex $rows $lower] high_slot [lindex $rows [expr {$lower + 1}]] {
            foreach low_net $low_slot high_net $high_slot {
                if {[lsearch -exact $nets $low_net] > [lsearch -exact $nets $high_net]} {
                    error "$proc_name: rows [expr {$lower + 1}] and [expr {$lower + 2}] would short $low_net and $high_net in column $column"
                }
            }
            incr column
        }
    }
}

proc gontile::label_ports {ports spine_boxes} {
    set index 1
    foreach port $ports {
        port_label $port metal3 {*}[dict get $spine_boxes $port] $index
        incr index
    }
}
