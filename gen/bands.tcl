source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

namespace eval bands {
    variable device_types {
        ndiff pdiff nfetlvt pfet ndiffc pdiffc
        psubdiff nsubdiff psubdiffcont nsubdiffcont
    }
    variable gate_types {polycont}
}

# rects of a .mag file as a dict type -> list of {x0 y0 x1 y1} in um
proc bands::read_mag {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        error "$file: not a magic layout"
    }
    set scale $template::grid
    set type ""
    set rects [dict create]
    foreach line $lines {
        if {[regexp {^magscale 1 (\d+)$} $line -> divisor]} {
            set scale [expr {0.01 / $divisor}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> type]} {
        } elseif {[string match "rect *" $line]} {
            set values [lrange $line 1 end]
            if {[llength $values] != 4 || ![string is list $values]} {
                error "$file: bad line '$line'"
            }
            foreach value $values {
                if {![string is integer -strict $value]} {
                    error "$file: bad line '$line'"
                }
            }
            set box {}
            foreach value $values {
                lappend box [expr {$value * $scale}]
            }
            dict lappend rects $type $box
        }
    }
    return $rects
}

proc bands::inside {box band} {
    lassign $box x0 y0 x1 y1
    lassign $band low high
    set slack 1e-6
    return [expr {$y0 >= $low - $slack && $y1 <= $high + $slack}]
}

# returns a list of faults, empty when the leaf keeps to its bands
proc bands::check {file} {
    variable device_types
    variable gate_types
    set faults {}
    set rects [read_mag $file]
    dict for {type boxes} $rects {
        if {$type in $device_types} {
            set allowed [list $template::lower_band $template::upper_band]
        } elseif {$type in $gate_types} {
            set allowed [list $template::gate_band]
        } else {
            continue
        }
        foreach box $boxes {
            set fits 0
            foreach band $allowed {
                if {[inside $box $band]} {
                    set fits 1
                }
            }
            if {!$fits} {
                lappend faults "[file tail $file]: $type [format {%.3f %.3f %.3f %.3f} {*}$box] leaves its band"
            }
        }
    }
    return $faults
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status 0
    foreach file $argv {
        foreach fault [bands::check $file] {
            puts stderr $fault
            set status 1
        }
    }
    exit $status
}
