# device rows: tap row, leaf row, routing channel, with met3 spines on the left

# rows is a list of rows, each a list of slots {D G S} of net names.
# nets are the routed nets in track order, body is the tap net.
# A tap leaf and count can replace the full row of the well's tap piece.
proc gontile::device_rows {leaf rows nets body {tap ""} {tap_count 0}} {
    variable track_pitch
    variable track_width
    variable track_start
    variable spine_pitch
    variable spine_width
    variable tap_piece

    set geometry [leaf_geometry $leaf]
    lassign [dict get $geometry bbox] lx1 ly1 lx2 ly2
    set leaf_width [expr {$lx2 - $lx1}]
    set leaf_height [expr {$ly2 - $ly1}]
    set terminals [dict get $geometry terminals]
    set well [leaf_get $leaf well]
    if {$tap eq ""} {
        set tap $tap_piece($well)
    }
    lassign [dict get [leaf_geometry $tap] bbox] px1 py1 px2 py2
    set tap_width [expr {$px2 - $px1}]
    lassign [dict get [leaf_geometry $tap] terminals B] bx1 by1 bx2 by2
    set tap_height 122

    set spines [concat $nets [list $body]]
    foreach net $spines {
        set spine_index [lsearch -exact $spines $net]
        set spine_x($net) [expr {40 + $spine_index * $spine_pitch}]
        set spine_low($net) {}
        set spine_high($net) {}
    }
    set x0 [expr {[llength $spines] * $spine_pitch + 60}]
    set channel [expr {$track_start + [llength $nets] * $track_pitch}]
    set row_height [expr {$tap_height + $leaf_height + $channel}]
    set half_track [expr {$track_width / 2}]

    set row_index 0
    foreach row $rows {
        set y0 [expr {$row_index * $row_height}]
        set x_end [expr {$x0 + [llength $row] * $leaf_width}]

        # tap row, tied to the body spine at its left end
        set placed 0
        for {set x $x0} {$x < $x_end} {incr x $tap_width} {
            if {$tap_count && $placed == $tap_count} {
                break
            }
            place $tap $x $y0
            incr placed
        }
        set tap_y [expr {$y0 - $py1 + ($by1 + $by2) / 2}]
        rect metal1 $spine_x($body) [expr {$y0 - $py1 + $by1}] [expr {$x0 - $px1 + $bx2}] [expr {$y0 - $py1 + $by2}]
        via12 $spine_x($body) $tap_y
        via23 $spine_x($body) $tap_y
        lappend spine_low($body) $tap_y
        lappend spine_high($body) $tap_y

        # tracks
        set y_channel [expr {$y0 + $tap_height + $leaf_height}]
        foreach net $nets {
            set track_y($net) [expr {$y_channel + $track_start + [lsearch -exact $nets $net] * $track_pitch}]
            rect metal2 0 [expr {$track_y($net) - $half_track}] $x_end [expr {$track_y($net) + $half_track}]
            via23 $spine_x($net) $track_y($net)
            lappend spine_low($net) $track_y($net)
            lappend spine_high($net) $track_y($net)
        }

        # leaves and their stubs
        set x $x0
        foreach slot $row {
            place $leaf $x [expr {$y0 + $tap_height}]
            set dx [expr {$x - $lx1}]
            set dy [expr {$y0 + $tap_height - $ly1}]
            foreach terminal {D G S} net $slot {
                lassign [dict get $terminals $terminal] tx1 ty1 tx2 ty2
                set center [expr {$dx + ($tx1 + $tx2) / 2}]
                rect metal1 [expr {$dx + $tx1}] [expr {$dy + $ty1}] [expr {$dx + $tx2}] [expr {$track_y($net) + 35}]
                via12 $center $track_y($net)
            }
            incr x $leaf_width
        }
        incr row_index
    }

    # spines
    foreach net $spines {
        set low [expr {[tcl::mathfunc::min {*}$spine_low($net)] - 70}]
        set high [expr {[tcl::mathfunc::max {*}$spine_high($net)] + 70}]
        rect metal3 [expr {$spine_x($net) - $spine_width / 2}] $low [expr {$spine_x($net) + $spine_width / 2}] $high
        set spine_box($net) [list [expr {$spine_x($net) - $spine_width / 2}] [expr {$high - 80}] [expr {$spine_x($net) + $spine_width / 2}] $high]
    }

    # one n-well over the rows of a p-type leaf
    if {$well eq "n"} {
        set top [expr {($row_index - 1) * $row_height + $tap_height + $leaf_height}]
        rect nwell [expr {$x0 - 40}] -40 [expr {$x0 + [llength [lindex $rows 0]] * $leaf_width + 40}] $top
    }
    return [array get spine_box]
}

proc gontile::label_ports {ports spine_boxes} {
    set index 1
    foreach port $ports {
        port_label $port metal3 {*}[dict get $spine_boxes $port] $index
        incr index
    }
}
