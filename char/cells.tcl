namespace eval cells {}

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

# ports of the first .subckt of a netlist, upper case
proc cells::netlist_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports [string toupper $word]
            }
            return $ports
        }
    }
    error "no .subckt $name in $path"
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
