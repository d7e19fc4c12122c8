source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval widths {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# sizes, read in a safe interpreter
proc widths::sizes {file} {
    if {![file isfile $file]} {
        error "no sizes file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set interpreter [interp create -safe]
    set status [catch {
        $interpreter eval $text
        $interpreter eval {array get sizes}
    } result]
    interp delete $interpreter
    if {$status} {
        error "$file: $result"
    }
    if {[llength $result] == 0} {
        error "$file: no sizes set"
    }
    return [dict create {*}$result]
}

# a width takes a *width key, a length a *length key
proc widths::parameter_faults {where name value sizes} {
    set kind [dict get {w width l length} $name]
    if {![regexp {^\$sizes\(([A-Za-z0-9_]+)\)$} $value -> key]} {
        return [list "$where: $name=$value is not \$sizes(KEY)"]
    }
    if {![dict exists $sizes $key]} {
        return [list "$where: $name=$value names no key of leaf/sizes.tcl"]
    }
    if {![string match *$kind $key]} {
        return [list "$where: $name=$value is no $kind"]
    }
    return {}
}

# devices of a leaf schematic as {where parameters}, parameters a dict of
# w and l as written
proc widths::devices {file} {
    set devices {}
    foreach device [dict get [leaf::read $file] devices] {
        lassign $device number words
        set name [lindex $words 0]
        set model_index [lsearch -glob $words sky130_fd_pr__*]
        set parameters [dict create]
        foreach word [lrange $words [expr {$model_index + 1}] end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                error "$file:$number: $name: unreadable parameter '$word'"
            }
            set key [string tolower $key]
            if {$key ni {w l}} {
                error "$file:$number: $name: unexpected parameter '$word'"
            }
            if {[dict exists $parameters $key]} {
                error "$file:$number: $name: second $key="
            }
            dict set parameters $key $value
        }
        lappend devices [list "[file tail $file]:$number: $name" $parameters]
    }
    return $devices
}

proc widths::faults {devices sizes} {
    set faults {}
    foreach device $devices {
        lassign $device where parameters
        foreach name {w l} {
            if {![dict exists $parameters $name]} {
                lappend faults "$where: no $name="
            } else {
                lappend faults {*}[parameter_faults $where $name [dict get $parameters $name] $sizes]
            }
        }
    }
    return $faults
}

proc widths::check {file sizes} {
    return [faults [devices $file] $sizes]
}

proc widths::main {files} {
    variable root
    if {[llength $files] == 0} {
        puts stderr "usage: tclsh gen/widths.tcl LEAF.spice ..."
        return 1
    }
    if {[catch {sizes [file join $root leaf sizes.tcl]} sizes]} {
        puts stderr "widths: $sizes"
        return 1
    }

    set status 0
    set devices 0
    foreach file $files {
        if {[catch {devices $file} found]} {
            puts stderr "widths: $found"
            set status 1
            continue
        }
        foreach fault [faults $found $sizes] {
            puts stderr $fault
            set status 1
        }
        incr devices [llength $found]
    }

    if {$status == 0} {
        puts "widths: $devices devices in [llength $files] leaves take w and l from leaf/sizes.tcl"
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [widths::main $argv]
}
