# usage: tclsh gen/netlist.tcl ?CELL ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root gen recipes.tcl]
source [file join $root leaf sizes.tcl]
source [file join $root gen leaf.tcl]

# variables in a leaf schematic are filled in from leaf/sizes.tcl
proc read_leaf {name} {
    global root sizes
    set file [file join $root leaf $name.spice]
    set leaf [leaf::read $file]
    if {[dict get $leaf name] ne $name} {
        error "$file: subcircuit [dict get $leaf name], expected $name"
    }
    set devices [lmap device [dict get $leaf devices] {
        lmap word [lindex $device 1] {subst -nocommands -nobackslashes $word}
    }]
    return [list [dict get $leaf ports] $devices]
}

# inner nets take the instance prefix
proc place_devices {prefix ports devices connections} {
    set lines {}
    foreach device $devices {
        set terminals {}
        set model_index [lsearch -glob [lrange $device 1 end] sky130_fd_pr__*]
        if {$model_index < 0} {
            error "no model in: $device"
        }
        foreach net [lrange $device 1 $model_index] {
            if {[dict exists $connections $net]} {
                lappend terminals [dict get $connections $net]
            } elseif {$net in $ports} {
                error "leaf port $net has no connection"
            } else {
                lappend terminals ${prefix}_$net
            }
        }
        set rest [lrange $device [expr {$model_index + 1}] end]
        lappend lines [join [list X${prefix}_[string range [lindex $device 0] 1 end] {*}$terminals {*}$rest]]
    }
    return $lines
}

proc cell_netlist {cell} {
    global recipes
    set recipe [dict get $recipes $cell]
    set lines [list "* $cell, written by gen/netlist.tcl from gen/recipes.tcl and the leaf schematics"]
    lappend lines ".subckt $cell [join [dict get $recipe ports]]"
    set index 0
    foreach leaf [dict get $recipe leaves] {
        lassign $leaf name site map
        lassign [read_leaf $name] ports devices
        set connections [dict create]
        foreach port $ports {
            dict set connections $port [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
        }
        # a mapped inner net keeps the name given, without the leaf prefix
        set nets {}
        foreach device $devices {
            set model_index [lsearch -glob $device sky130_fd_pr__*]
            lappend nets {*}[lrange $device 1 [expr {$model_index - 1}]]
        }
        dict for {net cell_net} $map {
            if {$net ni $ports && $net ni $nets} {
                error "$cell: leaf $name has no net $net"
            }
            dict set connections $net $cell_net
        }
        lappend lines {*}[place_devices $name$index $ports $devices $connections]
        incr index
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cells [expr {$argc > 0 ? $argv : [dict keys $recipes]}]
    file mkdir [file join $root build cells]
    foreach cell $cells {
        if {![dict exists $recipes $cell]} {
            puts stderr "netlist: no recipe for $cell"
            exit 1
        }
        set channel [open [file join $root build cells $cell.spice] w]
        puts -nonewline $channel [cell_netlist $cell]
        close $channel
    }
}
