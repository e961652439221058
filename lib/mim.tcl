# MiM capacitor unit arrays on one met3 bottom plate

namespace eval gontile {
    variable cap_leaf
    array set cap_leaf {
        mim_unit {model sky130_fd_pr__cap_mim_m3_1 w 11 l 11}
    }
}

# used units fill outwards from the centre, nearer rows first on a tie,
# each taken with its mirror image through the centre while room remains
proc gontile::mim_used {rows columns used} {
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set dy [expr {abs(2 * $row + 1 - $rows)}]
            set dx [expr {abs(2 * $column + 1 - $columns)}]
            lappend places [list [expr {$dx * $dx + $dy * $dy}] $dy $dx $row $column]
        }
    }
    set chosen {}
    foreach place [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 -integer $places]]] {
        set here [lrange $place 3 4]
        if {[llength $chosen] >= $used} {
            break
        }
        if {$here in $chosen} {
            continue
        }
        lappend chosen $here
        set mirror [list [expr {$rows - 1 - [lindex $here 0]}] [expr {$columns - 1 - [lindex $here 1]}]]
        if {[llength $chosen] < $used && $mirror ni $chosen} {
            lappend chosen $mirror
        }
    }
    return $chosen
}

# rows pair up around a met4 strap of TOP; each dummy ties its top plate
# to the bottom plate through a via3 on its other side
proc gontile::mim {name args} {
    variable cap_leaf
    set options [parse_options mim {-leaf mim_unit -rows 1 -columns 1 -used 1} $args]
    check_name mim $name
    set leaf [dict get $options -leaf]
    check_leaf mim cap_leaf $leaf capacitor
    set rows [dict get $options -rows]
    check_count mim rows $rows
    set columns [dict get $options -columns]
    check_count mim columns $columns
    set used [dict get $options -used]
    check_count mim used $used
    if {$used > $rows * $columns} {
        error "mim: used units must fit the $rows by $columns array, got '$used'"
    }

    set geometry [leaf_geometry $leaf]
    lassign [dict get $geometry bbox] lx1 ly1 lx2 ly2
    set pitch_x [expr {$lx2 - $lx1}]
    set pitch_y [expr {$ly2 - $ly1}]
    # the leaf's met4 band spans the plate in y, so its ends are the plate edges
    lassign [dict get $geometry terminals TOP] tx1 ty1 tx2 ty2
    set tx1 [expr {$tx1 - $lx1}]
    set tx2 [expr {$tx2 - $lx1}]
    set ty1 [expr {$ty1 - $ly1}]
    set ty2 [expr {$ty2 - $ly1}]
    set chosen [mim_used $rows $columns $used]
    set model [dict get $cap_leaf($leaf) model]
    set size "w=[dict get $cap_leaf($leaf) w] l=[dict get $cap_leaf($leaf) l]"

    start_cell $name
    set spine_x1 -320
    set spine_x2 -120
    set strap_top -400
    set devices {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set up [expr {$row % 2 == 0}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            place $leaf [expr {$x - $lx1}] [expr {$y - $ly1}]
            set band_x1 [expr {$x + $tx1}]
            set band_x2 [expr {$x + $tx2}]
            set index [expr {$row * $columns + $column}]

            if {[list $row $column] in $chosen} {
                if {$up} {
                    set edge [expr {$y + $ty2}]
                    rect metal4 $band_x1 $edge $band_x2 [expr {$edge + 280}]
                    set strap [list [expr {$edge + 120}] [expr {$edge + 280}]]
                } else {
                    set edge [expr {$y + $ty1}]
                    rect metal4 $band_x1 [expr {$edge - 280}] $band_x2 $edge
                    set strap [list [expr {$edge - 280}] [expr {$edge - 120}]]
                }
                set pair [expr {$row / 2}]
                set strap_y($pair) $strap
                if {![info exists strap_end($pair)] || $strap_end($pair) < $band_x2} {
                    set strap_end($pair) $band_x2
                }
                lappend devices [list XC$index TOP BOT $model $size]
                continue
            }

            # dummy tie on the side away from the strap
            set middle [expr {($band_x1 + $band_x2) / 2}]
            if {$up} {
                set edge [expr {$y + $ty1}]
                rect metal4 $band_x1 [expr {$edge - 146}] $band_x2 $edge
                rect via3 [expr {$middle - 32}] [expr {$edge - 132}] [expr {$middle + 32}] [expr {$edge - 68}]
            } else {
                set edge [expr {$y + $ty2}]
                rect metal4 $band_x1 $edge $band_x2 [expr {$edge + 146}]
                rect via3 [expr {$middle - 32}] [expr {$edge + 68}] [expr {$middle + 32}] [expr {$edge + 132}]
            }
            lappend devices [list XDUMMY$index BOT BOT $model $size]
        }
    }

    # straps, spine and the TOP pad on met3 below the array
    foreach pair [array names strap_y] {
        lassign $strap_y($pair) y1 y2
        rect metal4 $spine_x1 $y1 $strap_end($pair) $y2
        if {$y2 > $strap_top} {
            set strap_top $y2
        }
    }
    rect metal4 $spine_x1 -400 $spine_x2 $strap_top
    rect metal3 $spine_x1 -400 $spine_x2 -200
    rect via3 -292 -372 -148 -228
    port_label TOP metal3 $spine_x1 -400 $spine_x2 -200 1
    port_label BOT metal3 0 0 100 100 2
    write_views $name {TOP BOT} $devices lib/mim.tcl
}
