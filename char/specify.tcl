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

# timing groups as {pin related sense type group}. A group with a when is
# left out, since the one without it is the slowest side state, and so are
# the timing checks.
proc specify::arcs {cell} {
    set list {}
    foreach pin [liberty::groups [lindex $cell 3] pin] {
        foreach timing [liberty::groups [lindex $pin 3] timing] {
            set items [lindex $timing 3]
            if {![catch {liberty::attribute $items when}]} {
                continue
            }
            if {[catch {liberty::attribute $items timing_type} type]} {
                set type combinational
            }
            if {[specify::check_type $type]} {
                continue
            }
            lappend list [list [lindex $pin 2 0] [liberty::attribute $items related_pin] \
                [liberty::attribute $items timing_sense] $type $timing]
        }
    }
    return $list
}

proc specify::check_type {type} {
    return [regexp {^(setup|hold)_(rising|falling)$|^min_pulse_width$} $type]
}

# first entry of a table
proc specify::first {group} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "index_2"} {
            return [lindex [liberty::table_values $group] 2 0 0]
        }
    }
    return [lindex [liberty::vector_values $group] 1 0]
}

# timing check limit
proc specify::limit {libraries name pin related type table} {
    set greatest {}
    foreach library $libraries {
        set cell [specify::cell_group $library $name]
        foreach group [liberty::groups [lindex $cell 3] pin $pin] {
            foreach timing [liberty::groups [lindex $group 3] timing] {
                set items [lindex $timing 3]
                if {[catch {liberty::attribute $items timing_type} found] || $found ne $type \
                        || [liberty::attribute $items related_pin] ne $related} {
                    continue
                }
                set tables [liberty::groups $items $table]
                if {[llength $tables] != 1} {
                    error "$name $type of $pin: no $table table"
                }
                set value [specify::first [lindex $tables 0]]
                if {$greatest eq "" || $value > $greatest} {
                    set greatest $value
                }
            }
        }
    }
    if {$greatest eq ""} {
        error "$name: no $type of $pin against $related in any library"
    }
    return $greatest
}

# greatest entry (1, 1) of an arc
proc specify::pick {libraries name pin related table {type combinational}} {
    set greatest {}
    foreach library $libraries {
        foreach arc [specify::arcs [specify::cell_group $library $name]] {
            lassign $arc to from sense kind timing
            if {$to ne $pin || $from ne $related || $kind ne $type} {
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
        error "$name $related to $pin: no $type arc in any library"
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

    # a bus is one port, declared where its first bit stands
    set buses [cells::buses $signals]
    set names {}
    set widths [dict create]
    foreach port $signals {
        if {[regexp {^(.*)\[[0-9]+\]$} $port -> bus]} {
            set bits [dict get $buses $bus]
            dict set widths $bus "\[[lindex $bits 0]:[lindex $bits end]\] "
            set port $bus
        }
        if {$port ni $names} {
            lappend names $port
        }
    }

    # ports
    set lines [list "// $source" "`timescale 1ns / 1ps" "" "`celldefine"]
    set ports [lmap port $names {string cat "    " $port}]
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

    foreach port $names {
        set width [expr {[dict exists $widths $port] ? [dict get $widths $port] : ""}]
        set direction [expr {[dict exists [dict get $cell outputs] $port] ? "output" : "input"}]
        lappend lines "    $direction $width$port;"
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

    if {[dict exists $cell ff]} {
        lassign [dict get $cell ff] state inverted
        set options [lrange [dict get $cell ff] 2 end]
        lappend lines "" "    reg $state;"
        if {$inverted in [concat {*}[lmap {port info} [dict get $cell outputs] {cells::pins_in [dict get $info function]}]]} {
            lappend lines "    wire $inverted = ~$state;"
        }
        lappend lines "" "    always @(posedge [dict get $options clocked_on])" "        $state <= [dict get $options next_state];"
    }
    foreach {port info} [dict get $cell outputs] {
        set value [string map {! ~ + | * &} [dict get $info function]]
        if {[dict exists $info three_state]} {
            set value "([string map {! ~ + | * &} [dict get $info three_state]]) ? 1'bz : $value"
        }
        lappend lines "" "    assign $port = $value;"
    }

    # a three-state path has six delays (0-1, 1-0, 0-z, z-1, 1-z, z-0). The
    # enable's rise and fall stand for 0-1 and 1-0, which the output only
    # makes through z.
    set paths {}
    foreach arc [specify::arcs [specify::cell_group [lindex $libraries 0] $name]] {
        lassign $arc pin related sense type
        if {$type eq "three_state_disable"} {
            continue
        }
        if {$type eq "three_state_enable"} {
            set rise [specify::pick $libraries $name $pin $related cell_rise $type]
            set fall [specify::pick $libraries $name $pin $related cell_fall $type]
            set to_z [lmap table {cell_rise cell_fall} {specify::pick $libraries $name $pin $related $table three_state_disable}]
            lappend paths [format "        (%s => %s) = (%.3f, %.3f, %.3f, %.3f, %.3f, %.3f);" $related $pin \
                $rise $fall [lindex $to_z 0] $rise [lindex $to_z 1] $fall]
            continue
        }
        set rise [specify::pick $libraries $name $pin $related cell_rise $type]
        set fall [specify::pick $libraries $name $pin $related cell_fall $type]
        if {$type eq "rising_edge"} {
            set data [dict get [lrange [dict get $cell ff] 2 end] next_state]
            lappend paths [format "        (posedge %s => (%s +: %s)) = (%.3f, %.3f);" $related $pin $data $rise $fall]
            continue
        }
        set polarity [dict get {negative_unate -=> positive_unate +=> non_unate =>} $sense]
        lappend paths [format "        (%s %s %s) = (%.3f, %.3f);" $related $polarity $pin $rise $fall]
    }

    # flop timing checks. Liberty's rise_constraint is that of a rising D and
    # of a high clock pulse.
    if {[dict exists $cell ff]} {
        set options [lrange [dict get $cell ff] 2 end]
        set clock [dict get $options clocked_on]
        set data [dict get $options next_state]

        # one $setuphold per D edge: IEEE 1364 allows a negative hold only there
        foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
            set setup [specify::limit $libraries $name $data $clock setup_rising $table]
            set hold [specify::limit $libraries $name $data $clock hold_rising $table]
            lappend paths [format "        \$setuphold(posedge %s, %s %s, %.3f, %.3f);" $clock $edge $data $setup $hold]
        }

        foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
            set width [specify::limit $libraries $name $clock $clock min_pulse_width $table]
            lappend paths [format "        \$width(%s %s, %.3f);" $edge $clock $width]
        }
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
