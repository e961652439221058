# closed guard rings of tap leaves, bare or around a built primitive

namespace eval gontile {
    variable ring_leaf
    # an n-well loop closes only round a hole of 2 pitches, the well's own
    # spacing rule
    array set ring_leaf {
        p {side ptap_piece corner tap_corner margin 100 least 1}
        n {side ntap_piece corner ntap_corner margin 320 least 2}
    }
}

# port labels and subcircuit ports of a cell that a generator has built
proc gontile::built_ports {cell} {
    variable root
    set spice [file join $root build lib $cell.spice]
    set layout [file join $root build lib $cell.mag]
    if {![file readable $spice] || ![file readable $layout]} {
        error "guard_ring: cell '$cell' is not built yet"
    }
    set handle [open $spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt (\S+) (.*)$} $text -> name ports]} {
        error "guard_ring: cell '$cell' has no subcircuit line"
    }
    set handle [open $layout]
    set text [read $handle]
    close $handle
    set boxes [mag_labels $text]
    # the ports run up over the ring on their own spines, so each must be one
    variable spine_width
    foreach port $ports {
        if {![dict exists $boxes $port]} {
            error "guard_ring: cell '$cell' has no label for port $port"
        }
        lassign [dict get $boxes $port] layer x1 y1 x2 y2
        if {$layer ne "metal3" || $x2 - $x1 != $spine_width} {
            error "guard_ring: port $port of cell '$cell' is not on a met3 spine, which the enclosing form needs"
        }
    }
    return [list $ports $boxes]
}

# one band of the ring, a loop of tap leaves at a distance from the hole;
# the sides run along the hole, corner leaves fill out to the corners.
# leaf boxes reach 20 units past their diffusion on every side
proc gontile::ring_loop {side corner width height offset} {
    set step 82
    set pitch 208
    set x_right [expr {$width * $pitch}]
    set y_top [expr {$height * $pitch}]
    set low [expr {-$offset - $step}]
    set high_x [expr {$x_right + $offset}]
    set high_y [expr {$y_top + $offset}]

    for {set column 0} {$column < $width} {incr column} {
        place $side [expr {$column * $pitch}] [expr {$low - 20}]
        place $side [expr {$column * $pitch}] [expr {$high_y - 20}]
    }
    for {set row 0} {$row < $height} {incr row} {
        foreach x [list $low $high_x] {
            box values [expr {$x - 20}] [expr {$row * $pitch}] [expr {$x - 20}] [expr {$row * $pitch}]
            getcell $side 90
        }
    }
    for {set fill 0} {$fill < $offset / $step} {incr fill} {
        foreach along [list [expr {-$step * ($fill + 1)}] [expr {$x_right + $step * $fill}]] {
            place $corner [expr {$along - 20}] [expr {$low - 20}]
            place $corner [expr {$along - 20}] [expr {$high_y - 20}]
        }
        foreach along [list [expr {-$step * ($fill + 1)}] [expr {$y_top + $step * $fill}]] {
            place $corner [expr {$low - 20}] [expr {$along - 20}]
            place $corner [expr {$high_x - 20}] [expr {$along - 20}]
        }
    }
    foreach x [list $low $high_x] {
        foreach y [list $low $high_y] {
            place $corner [expr {$x - 20}] [expr {$y - 20}]
        }
    }
}

proc gontile::guard_ring {name args} {
    variable root
    variable ring_leaf
    variable spine_width
    set options [parse_options guard_ring {-type p -width "" -height "" -contacts 1 -cell "" -joined {}} $args]
    check_name guard_ring $name
    set type [dict get $options -type]
    if {![info exists ring_leaf($type)]} {
        error "guard_ring: type must be p or n, got '$type'"
    }
    set contacts [dict get $options -contacts]
    if {$contacts ni {1 2}} {
        error "guard_ring: contacts must be 1 or 2, got '$contacts'"
    }
    set cell [dict get $options -cell]
    if {$cell eq $name} {
        error "guard_ring: cell name '$name' is the cell in its hole"
    }
    set joined [dict get $options -joined]
    set width [dict get $options -width]
    set height [dict get $options -height]
    set margin [dict get $ring_leaf($type) margin]
    set pitch 208

    # a cell in the hole sets the smallest hole, with its margin all round
    set need_width [dict get $ring_leaf($type) least]
    set need_height $need_width
    if {$cell ne ""} {
        lassign [built_ports $cell] cell_ports label_boxes
        foreach port $joined {
            if {$port ni $cell_ports} {
                error "guard_ring: joined port '$port' is not a port of $cell"
            }
        }
        addpath [file join $root build lib]
        load $cell
        select top cell
        lassign [box values] cx1 cy1 cx2 cy2
        select clear
        if {$cx2 <= $cx1 || $cy2 <= $cy1} {
            error "guard_ring: cell '$cell' has no layout to place"
        }
        set need_width [expr {max($need_width, int(ceil(double($cx2 - $cx1 + 2 * $margin) / $pitch)))}]
        set need_height [expr {max($need_height, int(ceil(double($cy2 - $cy1 + 2 * $margin) / $pitch)))}]
    } elseif {$joined ne ""} {
        error "guard_ring: joined ports need a cell in the hole, got '$joined'"
    }
    foreach {parameter value need} [list width $width $need_width height $height $need_height] {
        if {$value eq ""} {
            continue
        }
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "guard_ring: $parameter must be a positive integer of pitches, got '$value'"
        }
        if {$value < $need} {
            set what [expr {$cell eq "" ? "to close a ring of type $type" : "to hold $cell"}]
            error "guard_ring: $parameter must be at least $need pitches $what, got '$value'"
        }
    }
    if {$width eq ""} {
        set width $need_width
    }
    if {$height eq ""} {
        set height $need_height
    }
    start_cell $name

    # the cell centred in the hole, on the grid
    set x_right [expr {$width * $pitch}]
    set y_top [expr {$height * $pitch}]
    if {$cell ne ""} {
        set x [expr {($x_right - ($cx2 - $cx1)) / 4 * 2}]
        set y [expr {($y_top - ($cy2 - $cy1)) / 4 * 2}]
        place $cell $x $y
        set dx [expr {$x - $cx1}]
        set dy [expr {$y - $cy1}]
    }

    # tap loops, then one band of li and met1 over their full width
    set side [dict get $ring_leaf($type) side]
    set corner [dict get $ring_leaf($type) corner]
    for {set band 0} {$band < $contacts} {incr band} {
        ring_loop $side $corner $width $height [expr {82 * $band}]
    }
    set outer [expr {82 * $contacts}]
    foreach layer {locali metal1} {
        rect $layer -$outer -$outer [expr {$x_right + $outer}] 0
        rect $layer -$outer $y_top [expr {$x_right + $outer}] [expr {$y_top + $outer}]
        rect $layer -$outer 0 0 $y_top
        rect $layer $x_right 0 [expr {$x_right + $outer}] $y_top
    }
    box values -$outer -$outer 0 0
    label R FreeSans 80 0 0 0 c metal1

    # ports above the ring, R where a joined port meets the top band
    set band_y [expr {$y_top + $outer / 2}]
    set label_y1 [expr {$y_top + $outer + 300}]
    set label_y2 [expr {$label_y1 + 100}]
    set ports {}
    set r_x ""
    if {$cell ne ""} {
        foreach port $cell_ports {
            lassign [dict get $label_boxes $port] layer lx1 ly1 lx2 ly2
            set x1 [expr {$lx1 + $dx}]
            set x2 [expr {$lx2 + $dx}]
            set y1 [expr {$ly1 + $dy}]
            rect metal3 $x1 $y1 $x2 $label_y2
            if {$port in $joined} {
                set middle [expr {($x1 + $x2) / 2}]
                via12 $middle $band_y
                via23 $middle $band_y
                set r_x [list $x1 $x2]
            } else {
                lappend ports [list $port $x1 $x2]
            }
        }
    }
    if {$r_x eq ""} {
        set x1 [expr {$x_right - $spine_width}]
        set x2 $x_right
        set middle [expr {($x1 + $x2) / 2}]
        via12 $middle $band_y
        via23 $middle $band_y
        rect metal3 $x1 [expr {$band_y - 40}] $x2 $label_y2
        set r_x [list $x1 $x2]
    }
    lappend ports [concat R $r_x]
    set index 1
    set port_names {}
    foreach port $ports {
        lassign $port port_name x1 x2
        port_label $port_name metal3 $x1 $label_y1 $x2 $label_y2 $index
        lappend port_names $port_name
        incr index
    }

    # the ring adds no device, the cell keeps its own subcircuit
    set devices {}
    if {$cell ne ""} {
        set nodes [lmap port $cell_ports {expr {$port in $joined ? "R" : $port}}]
        lappend devices [concat X$cell $nodes $cell]
    }
    write_views $name $port_names $devices lib/ring.tcl
    write_gds $name $cell
}

# GDS for the ring check, with a list of each ring and the cell in its hole
proc gontile::write_gds {name cell} {
    variable root
    set directory [file join $root build gds]
    file mkdir $directory
    load $name
    gds write [file join $directory $name.gds]
    set handle [open [file join $directory rings.list] a]
    puts $handle [string trim "$name $cell"]
    close $handle
}
