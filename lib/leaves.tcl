# device table of the leaves, the schematic side of each drawing

namespace eval gontile {
    variable leaf_device
    array set leaf_device {
        nfet_long  {model sky130_fd_pr__nfet_01v8 w 1 l 4 well p}
        nfet_short {model sky130_fd_pr__nfet_01v8 w 2 l 0.5 well p}
        pfet_long  {model sky130_fd_pr__pfet_01v8 w 1 l 4 well n}
        pfet_pair  {model sky130_fd_pr__pfet_01v8_lvt w 2 l 2 well n}
        pfet_input {model sky130_fd_pr__pfet_01v8 w 5 l 0.5 well n}
    }
    variable tap_piece
    array set tap_piece {
        p ptap_piece
        n ntap_piece
    }
}

proc gontile::is_leaf {name} {
    variable leaf_device
    return [info exists leaf_device($name)]
}

proc gontile::leaf_get {name key} {
    variable leaf_device
    return [dict get $leaf_device($name) $key]
}

# read the fixed box and the terminal labels from the drawing
proc gontile::leaf_geometry {name} {
    variable root
    set path [file join $root leaf $name.mag]
    if {![file readable $path]} {
        error "leaf $name: no drawing at leaf/$name.mag"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set info [dict create terminals {}]
    foreach line [split $text \n] {
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set info bbox [list $x1 $y1 $x2 $y2]
        }
    }
    dict for {label box} [mag_labels $text] {
        dict set info terminals $label [lrange $box 1 4]
    }
    if {![dict exists $info bbox]} {
        error "leaf $name: drawing has no FIXED_BBOX"
    }
    return $info
}

# label name to {layer x1 y1 x2 y2} from the text of a .mag file; Magic
# writes sticky labels with an s after the layer, others without
proc gontile::mag_labels {text} {
    set boxes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 label]} {
            dict set boxes $label [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return $boxes
}
