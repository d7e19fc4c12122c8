namespace eval cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

set cells::supplies {
    VPWR {pg_type primary_power bias VPB level vdd}
    VGND {pg_type primary_ground bias VNB level 0}
    VPB {pg_type nwell level vdd}
    VNB {pg_type pwell level 0}
}

set cells::all {
    zdg_inv_1 {
        ports {A VGND VNB VPB VPWR Y}
        inputs {A}
        outputs {Y {function "!A"}}
        arcs {{from A to Y sense negative_unate}}
        footprint zdg_inv
    }
    zdg_tap_1 {
        ports {VGND VPWR}
        inputs {}
        outputs {}
        arcs {}
        footprint zdg_tap
        physical 1
    }
    zdg_fill_1 {
        ports {VGND VNB VPB VPWR}
        inputs {}
        outputs {}
        arcs {}
        footprint zdg_fill
        physical 1
    }
}

proc cells::get {name} {
    if {![dict exists $cells::all $name]} {
        error "unknown cell $name"
    }
    return [dict get $cells::all $name]
}

proc cells::supplies {cell} {
    set list {}
    foreach port [dict get $cell ports] {
        if {[dict exists $cells::supplies $port]} {
            lappend list $port
        }
    }
    return $list
}

# width and height from the SIZE line of a LEF macro
proc cells::lef_size {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE line in $path"
    }
    return [list $width $height]
}

# generated files go under the project's build/ and nowhere else, so that
# the sign-off compares them with the committed views
proc cells::inside_build {path} {
    variable root
    set build [file join $root build]
    set normal [file normalize $path]
    if {[string first $build/ $normal/] != 0} {
        error "$path is outside $build"
    }
    return $path
}
