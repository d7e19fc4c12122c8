#!/usr/bin/env tclsh
# usage: tclsh gen/enables.tcl CELL... (reads build/mag/CELL.mag)

source [file join [file dirname [file normalize [info script]]] mag.tcl]
source [file join [file dirname [file normalize [info script]]] trace.tcl]

namespace eval enables {}

# polycont rects that touch make one contact
proc enables::contacts {net} {
    set rects {}
    foreach shape $net {
        lassign $shape layer rect
        if {$layer eq "polycont"} {
            lappend rects $rect
        }
    }
    return [llength [trace::components $rects]]
}

proc enables::check {path labels} {
    set layout [mag::read $path]
    set faults {}
    foreach label $labels {
        set count [contacts [trace::net $layout $label]]
        if {$count != 1} {
            lappend faults "[file tail $path]: $label enters at $count poly contacts, exactly one is required"
        }
    }
    return $faults
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $root gen recipes.tcl]
    if {$argc == 0} {
        puts stderr "usage: tclsh gen/enables.tcl CELL..."
        exit 1
    }
    set status 0
    set checked 0
    foreach cell $argv {
        if {![dict exists $recipes $cell]} {
            puts stderr "enables: no recipe for $cell"
            exit 1
        }
        set recipe [dict get $recipes $cell]
        if {![dict exists $recipe enables]} {
            continue
        }
        if {[catch {enables::check [file join $root build mag $cell.mag] [dict get $recipe enables]} faults]} {
            puts stderr "enables: $faults"
            exit 1
        }
        foreach fault $faults {
            puts stderr "enables: $fault"
            set status 1
        }
        incr checked [llength [dict get $recipe enables]]
    }
    if {$checked == 0} {
        puts stderr "enables: none of the cells given has an enable"
        exit 1
    }
    puts "enables: $checked checked"
    exit $status
}
