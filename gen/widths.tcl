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
# w and l as written; a line that can't be read is an error
proc widths::devices {file} {
    if {![file isfile $file]} {
        error "no schematic $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set devices {}
    set inside 0
    set subcircuits 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # subcircuit cards
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$file:$number: .subckt inside a subcircuit"
            }
            if {[llength $words] < 2} {
                error "$file:$number: .subckt without a name"
            }
            set inside 1
            incr subcircuits
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                error "$file:$number: .ends outside a subcircuit"
            }
            set inside 0
            continue
        }
        if {![string match x* $first]} {
            error "$file:$number: unexpected line: $line"
        }
        if {!$inside} {
            error "$file:$number: device outside the subcircuit: $line"
        }

        # device: name, nets, model, parameters
        set device [lindex $words 0]
        set model_index [lsearch -glob $words sky130_fd_pr__*]
        if {$model_index < 2} {
            error "$file:$number: device without nets or model: $line"
        }
        set parameters [dict create]
        foreach word [lrange $words [expr {$model_index + 1}] end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> name value]} {
                error "$file:$number: $device: unreadable parameter '$word'"
            }
            set name [string tolower $name]
            if {$name ni {w l}} {
                error "$file:$number: $device: unexpected parameter '$word'"
            }
            if {[dict exists $parameters $name]} {
                error "$file:$number: $device: second $name="
            }
            dict set parameters $name $value
        }
        lappend devices [list "[file tail $file]:$number: $device" $parameters]
    }
    if {$inside} {
        error "$file: no .ends"
    }
    if {$subcircuits == 0} {
        error "$file: no .subckt"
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
