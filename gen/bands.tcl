source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]
source [file join [file dirname [file normalize [info script]]] mag.tcl]

namespace eval bands {
    variable device_types {
        ndiff pdiff nfetlvt nmoslvt pfet pmos nfet nmos ndiffc pdiffc
        psubdiff nsubdiff psubdiffcont nsubdiffcont
    }
    variable gate_types {polycont}
}

# rects by layer, in um
proc bands::boxes {file} {
    set layout [mag::read $file]
    set unit [dict get $layout unit]
    set boxes [dict create]
    dict for {layer rects} [dict get $layout rects] {
        foreach rect $rects {
            set box {}
            foreach value $rect {
                lappend box [expr {$value * $unit}]
            }
            dict lappend boxes $layer $box
        }
    }
    return $boxes
}

proc bands::inside {box band} {
    lassign $box x0 y0 x1 y1
    lassign $band low high
    set slack 1e-6
    return [expr {$y0 >= $low - $slack && $y1 <= $high + $slack}]
}

proc bands::check {file} {
    variable device_types
    variable gate_types
    set faults {}
    dict for {type boxes} [boxes $file] {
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
    if {$argc == 0} {
        puts stderr "usage: tclsh gen/bands.tcl LEAF.mag ..."
        exit 1
    }
    set status 0
    foreach file $argv {
        if {[catch {bands::check $file} faults]} {
            puts stderr "bands: $faults"
            set status 1
            continue
        }
        foreach fault $faults {
            puts stderr $fault
            set status 1
        }
    }
    exit $status
}
