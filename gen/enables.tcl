#!/usr/bin/env tclsh
# usage: tclsh gen/enables.tcl CELL... (reads build/mag/CELL.mag)

source [file join [file dirname [file normalize [info script]]] mag.tcl]

namespace eval enables {
    # paint that conducts in each plane; a contact belongs to both planes
    # that it joins, and a gate to its poly
    variable planes {
        poly {poly polycont nfetlvt nmoslvt pfet pmos nfet nmos}
        local {locali polycont ndiffc pdiffc psubdiffcont nsubdiffcont viali}
        metal1 {metal1 viali via1}
    }
}

# rects that share an edge or overlap; a corner alone does not connect
proc enables::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

proc enables::shared_plane {first second} {
    variable planes
    foreach {plane layers} $planes {
        if {$first in $layers && $second in $layers} {
            return 1
        }
    }
    return 0
}

# every rect of the net that holds the label, as a list of {layer rect}
proc enables::net {layout label} {
    set shapes {}
    dict for {layer rects} [dict get $layout rects] {
        foreach rect $rects {
            lappend shapes [list $layer $rect]
        }
    }

    set seeds {}
    foreach entry [dict get $layout labels] {
        if {[dict get $entry text] ne $label} {
            continue
        }
        lassign [dict get $entry box] x0 y0 x1 y1
        foreach shape $shapes {
            lassign $shape layer rect
            lassign $rect rx0 ry0 rx1 ry1
            if {$layer eq [dict get $entry layer] && $rx0 <= $x1 && $ry0 <= $y1 && $rx1 >= $x0 && $ry1 >= $y0} {
                lappend seeds $shape
            }
        }
        if {[llength $seeds] == 0} {
            error "[dict get $layout path]: label $label lies on no [dict get $entry layer]"
        }
    }
    if {[llength $seeds] == 0} {
        error "[dict get $layout path]: no label $label"
    }

    set reached [lsort -unique $seeds]
    set queue $reached
    set left {}
    foreach shape $shapes {
        if {$shape ni $reached} {
            lappend left $shape
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        lassign $current layer rect
        set remaining {}
        foreach shape $left {
            lassign $shape other_layer other_rect
            if {[shared_plane $layer $other_layer] && [touch $rect $other_rect]} {
                lappend reached $shape
                lappend queue $shape
            } else {
                lappend remaining $shape
            }
        }
        set left $remaining
    }
    return $reached
}

# poly contacts of a net, where touching rects make one contact
proc enables::contacts {net} {
    set rects {}
    foreach shape $net {
        lassign $shape layer rect
        if {$layer eq "polycont"} {
            lappend rects $rect
        }
    }
    set groups 0
    while {[llength $rects] > 0} {
        set rects [lassign $rects first]
        set group [list $first]
        set grown 1
        while {$grown} {
            set grown 0
            set remaining {}
            foreach rect $rects {
                set joined 0
                foreach member $group {
                    if {[touch $rect $member]} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    lappend group $rect
                    set grown 1
                } else {
                    lappend remaining $rect
                }
            }
            set rects $remaining
        }
        incr groups
    }
    return $groups
}

proc enables::check {path labels} {
    set layout [mag::read $path]
    set faults {}
    foreach label $labels {
        set count [contacts [net $layout $label]]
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
