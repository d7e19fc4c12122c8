set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here liberty.tcl]

namespace eval specify {}

proc specify::cell_group {library name} {
    set top [lindex [liberty::groups $library library] 0]
    set found [liberty::groups [lindex $top 3] cell $name]
    if {[llength $found] != 1} {
        error "library [lindex $top 2 0] has no cell $name"
    }
    return [lindex $found 0]
}

# timing groups of a cell as {pin related sense group}
proc specify::arcs {cell} {
    set list {}
    foreach pin [liberty::groups [lindex $cell 3] pin] {
        foreach timing [liberty::groups [lindex $pin 3] timing] {
            lappend list [list [lindex $pin 2 0] [liberty::attribute [lindex $timing 3] related_pin] \
                [liberty::attribute [lindex $timing 3] timing_sense] $timing]
        }
    }
    return $list
}

# entry (1, 1), the smallest slew and load, from the library where it is greatest: the slow corner
proc specify::pick {libraries name pin related table} {
    set greatest {}
    foreach library $libraries {
        foreach arc [specify::arcs [specify::cell_group $library $name]] {
            lassign $arc to from sense timing
            if {$to ne $pin || $from ne $related} {
                continue
            }
            set found [liberty::groups [lindex $timing 3] $table]
            if {[llength $found] != 1} {
                error "$name $related to $pin: no $table table"
            }
            set value [lindex [liberty::table_values [lindex $found 0]] 2 0 0]
            if {$greatest eq "" || $value > $greatest} {
                set greatest $value
            }
        }
    }
    if {$greatest eq ""} {
        error "$name $related to $pin: in no library"
    }
    return $greatest
}

proc specify::module {name cell libraries source} {
    set supplies [cells::supplies $cell]
    set signals {}
    foreach port [dict get $cell ports] {
        if {$port ni $supplies} {
            lappend signals $port
        }
    }

    set lines [list "// $source" "`timescale 1ns / 1ps" "" "`celldefine"]
    set ports [lmap port $signals {string cat "    " $port}]
    lappend lines "module $name ("
    if {[llength $signals] > 0} {
        lappend lines [join $ports ",\n"]
        lappend lines "`ifdef USE_POWER_PINS"
        lappend lines "    ,"
    } else {
        lappend lines "`ifdef USE_POWER_PINS"
    }
    lappend lines [join [lmap port $supplies {string cat "    " $port}] ",\n"]
    lappend lines "`endif"
    lappend lines ");"

    foreach port [dict get $cell inputs] {
        lappend lines "    input $port;"
    }
    foreach {port info} [dict get $cell outputs] {
        lappend lines "    output $port;"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach port $supplies {
        lappend lines "    input $port;"
    }
    lappend lines "`else"
    foreach port $supplies {
        set kind [expr {[dict get $cells::supplies $port level] eq "vdd" ? "supply1" : "supply0"}]
        lappend lines "    $kind $port;"
    }
    lappend lines "`endif"

    foreach {port info} [dict get $cell outputs] {
        lappend lines "" "    assign $port = [string map {! ~ + | * &} [dict get $info function]];"
    }

    set paths {}
    foreach arc [specify::arcs [specify::cell_group [lindex $libraries 0] $name]] {
        lassign $arc pin related sense
        set polarity [dict get {negative_unate -=> positive_unate +=> non_unate =>} $sense]
        set rise [specify::pick $libraries $name $pin $related cell_rise]
        set fall [specify::pick $libraries $name $pin $related cell_fall]
        lappend paths [format "        (%s %s %s) = (%.3f, %.3f);" $related $polarity $pin $rise $fall]
    }
    if {[llength $paths] > 0} {
        lappend lines "" "    specify" {*}$paths "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc specify::main {arguments} {
    set out build/verilog
    set paths {}
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --out {
                set arguments [lassign $arguments out]
            }
            --lib {
                set arguments [lassign $arguments path]
                lappend paths $path
            }
            default {
                lappend names $word
            }
        }
    }
    if {[llength $paths] == 0} {
        error "usage: tclsh char/specify.tcl --lib LIBERTY... \[--out DIR\] \[CELL...\]"
    }
    cells::inside_build $out

    set libraries [lmap path $paths {liberty::read $path}]
    if {[llength $names] == 0} {
        set top [lindex [liberty::groups [lindex $libraries 0] library] 0]
        set names [lmap cell [liberty::groups [lindex $top 3] cell] {lindex $cell 2 0}]
    }
    set source "written by char/specify.tcl from [join [lmap path $paths {file tail $path}] { and }]"

    file mkdir $out
    foreach name $names {
        set text [specify::module $name [cells::get $name] $libraries $source]
        set channel [open [file join $out $name.v] w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote [file join $out $name.v]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::main $argv} message]} {
        puts stderr "specify: $message"
        exit 1
    }
}
