#!/usr/bin/env tclsh
# usage: tclsh benches/tie.tcl ?LAYOUT.mag?

namespace eval tie {
    variable limit_ohm 1000.0

    # an open tie reads the floor that gmin = 1e-18 S sets in every simulation
    variable open_ohm 1e18

    # name, label, diffusion and contact types, tech contact, rail edge, well
    variable ties {
        {vgnd {substrate tie (VGND)} {psubdiff psubdiffcont} psubdiffcont psc bottom outside}
        {vpwr {well tie (VPWR)} {nsubdiff nsubdiffcont} nsubdiffcont nsc top inside}
    }

    # cut size and spacing in um, for contact areas drawn as one rect
    variable cuts {
        psubdiffcont {0.17 0.17}
        nsubdiffcont {0.17 0.17}
        viali {0.17 0.19}
    }
}

proc tie::technology {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# sheet and contact resistances of the typical extract variant, in ohms
proc tie::resistances {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read tech file $path"
    }
    set text [read $channel]
    close $channel

    set found [dict create]
    set section ""
    set typical 1
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] == 1 && [string index $line 0] ne " " && [string index $line 0] ne "\t"} {
            set section [lindex $words 0]
            set typical 1
            continue
        }
        if {$section ne "extract"} {
            continue
        }
        set keyword [lindex $words 0]
        if {$keyword eq "variants"} {
            set list [join [lrange $words 1 end]]
            set typical [expr {$list eq "*" || [string first "()" $list] >= 0}]
            continue
        }
        if {!$typical || [llength $words] < 3 || ![string is double -strict [lindex $words 2]]} {
            continue
        }
        set milliohm [lindex $words 2]
        if {$keyword eq "contact"} {
            foreach type [split [lindex $words 1] ,] {
                if {$type in {psc nsc mcon} && ![dict exists $found $type]} {
                    dict set found $type [expr {$milliohm / 1000.0}]
                }
            }
        } elseif {$keyword eq "resist" && [lindex $words 1] eq "(allli)/locali" && ![dict exists $found li]} {
            dict set found li [expr {$milliohm / 1000.0}]
        }
    }

    foreach key {psc nsc mcon li} {
        if {![dict exists $found $key]} {
            error "no typical resistance for $key in the extract section of $path"
        }
    }
    return $found
}

# rects by type, the cell box and the length of one unit in um
proc tie::read_layout {path} {
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rects [dict create]
    set layer ""
    set bbox {}
    set scale {1 1}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [lrange $words 1 2]
                if {[llength $words] != 3 || ![string is integer -strict [lindex $scale 0]]
                        || ![string is integer -strict [lindex $scale 1]] || [lindex $scale 0] <= 0
                        || [lindex $scale 1] <= 0} {
                    error "$path:$number: bad magscale line"
                }
            }
            << {
                set layer [lindex $words 1]
                if {$layer eq "end"} {
                    set ended 1
                }
            }
            rect {
                set corners [lrange $words 1 end]
                if {[llength $corners] != 4} {
                    error "$path:$number: bad rect line: $line"
                }
                foreach value $corners {
                    if {![string is integer -strict $value]} {
                        error "$path:$number: bad rect line: $line"
                    }
                }
                lassign $corners x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$path:$number: empty rect: $line"
                }
                dict lappend rects $layer $corners
            }
            use {
                error "$path:$number: layout is not flat"
            }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set bbox [lrange $words 2 5]
                }
            }
        }
    }

    if {!$ended} {
        error "$path: no end marker, file cut short"
    }
    if {[llength $bbox] != 4} {
        error "$path: no FIXED_BBOX property"
    }
    foreach value $bbox {
        if {![string is integer -strict $value]} {
            error "$path: bad FIXED_BBOX $bbox"
        }
    }
    set unit [expr {0.01 * [lindex $scale 0] / double([lindex $scale 1])}]
    return [dict create rects $rects bbox $bbox unit $unit path $path]
}

proc tie::rects {layout types} {
    set result {}
    foreach type $types {
        if {[dict exists $layout rects $type]} {
            lappend result {*}[dict get $layout rects $type]
        }
    }
    return $result
}

# overlap, or a shared edge of some length; corners alone do not connect
proc tie::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($dx > 0 && $dy >= 0) || ($dx >= 0 && $dy > 0)}]
}

proc tie::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

proc tie::touches_any {rect others} {
    foreach other $others {
        if {[touch $rect $other]} {
            return 1
        }
    }
    return 0
}

# width covered by rects that span the whole band y1 to y2
proc tie::covered {rects y1 y2} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 ry1 x2 ry2
        if {$ry1 <= $y1 && $ry2 >= $y2} {
            lappend spans [list $x1 $x2]
        }
    }
    set width 0
    set reach {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x1 x2
        if {$reach eq "" || $x1 > $reach} {
            incr width [expr {$x2 - $x1}]
            set reach $x2
        } elseif {$x2 > $reach} {
            incr width [expr {$x2 - $reach}]
            set reach $x2
        }
    }
    return $width
}

proc tie::edges {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    return [lsort -integer -unique $ys]
}

# y extent of the metal1 that crosses the whole cell at the edge
proc tie::rail {layout side} {
    lassign [dict get $layout bbox] bx1 by1 bx2 by2
    set edge [expr {$side eq "bottom" ? $by1 : $by2}]
    set metal [rects $layout {metal1 viali}]
    set width [expr {$bx2 - $bx1}]

    set clipped {}
    foreach rect $metal {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $bx1 && $x1 < $bx2} {
            lappend clipped [list [expr {max($x1, $bx1)}] $y1 [expr {min($x2, $bx2)}] $y2]
        }
    }

    set bands {}
    set ys [edges $clipped]
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {[covered $clipped $y1 $y2] >= $width} {
            lappend bands [list $y1 $y2]
        }
    }

    set low {}
    set high {}
    foreach band $bands {
        lassign $band y1 y2
        if {$low eq "" && $y1 <= $edge && $y2 >= $edge} {
            set low $y1
            set high $y2
        }
    }
    if {$low eq ""} {
        return {}
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach band $bands {
            lassign $band y1 y2
            if {$y2 == $low} {
                set low $y1
                set grown 1
            } elseif {$y1 == $high} {
                set high $y2
                set grown 1
            }
        }
    }
    return [list $low $high]
}

# cuts that one contact rect holds
proc tie::cut_count {type rect unit} {
    variable cuts
    lassign [dict get $cuts $type] size space
    lassign $rect x1 y1 x2 y2
    set count 1
    foreach length [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]] {
        set fit [expr {int(floor(($length + $space) / ($size + $space) + 1e-9))}]
        set count [expr {$count * max(1, $fit)}]
    }
    return $count
}

# groups of rects joined by touch
proc tie::components {rects} {
    set groups {}
    set left $rects
    while {[llength $left] > 0} {
        set group [list [lindex $left 0]]
        set left [lrange $left 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach rect $left {
                if {[touches_any $rect $group]} {
                    lappend group $rect
                    set grown 1
                } else {
                    lappend rest $rect
                }
            }
            set left $rest
        }
        lappend groups $group
    }
    return $groups
}

# resistance of one tie from its tap diffusion to its metal1 rail
proc tie::measure {layout resistances name} {
    variable ties
    variable open_ohm
    set row [lsearch -inline -index 0 $ties $name]
    if {$row eq ""} {
        error "no tie named $name"
    }
    lassign $row name label diffusion_types contact_type tech_contact side well
    set unit [dict get $layout unit]

    # diffusion in its well
    set diffusion [rects $layout $diffusion_types]
    if {[llength $diffusion] == 0} {
        error "$label: no tap diffusion"
    }
    set nwell [rects $layout nwell]
    foreach rect $diffusion {
        set in_well 0
        foreach region $nwell {
            if {[overlap $rect $region]} {
                set in_well 1
            }
        }
        if {$well eq "inside" && !$in_well} {
            error "$label: tap diffusion [list $rect] lies outside the nwell"
        }
        if {$well eq "outside" && $in_well} {
            error "$label: tap diffusion [list $rect] lies in the nwell"
        }
    }

    set contacts [rects $layout $contact_type]
    if {[llength $contacts] == 0} {
        return [dict create ohm $open_ohm contacts 0 squares 0 mcons 0 open "no contact"]
    }

    set band [rail $layout $side]
    if {$band eq ""} {
        error "$label: no metal1 rail across the cell at the $side edge"
    }
    lassign $band rail_low rail_high
    set rail_centre [expr {($rail_low + $rail_high) / 2.0}]
    set rail_metal {}
    foreach rect [rects $layout {metal1 viali}] {
        if {[lindex $rect 1] < $rail_high && [lindex $rect 3] > $rail_low} {
            lappend rail_metal $rect
        }
    }

    # straps that reach an mcon on the rail
    set mcons {}
    foreach rect [rects $layout viali] {
        if {[touches_any $rect $rail_metal]} {
            lappend mcons $rect
        }
    }
    set strap {}
    set reached {}
    foreach group [components [concat $contacts [rects $layout locali]]] {
        set joined 0
        foreach rect $group {
            if {$rect in $contacts} {
                set joined 1
            }
        }
        if {!$joined} {
            continue
        }
        foreach mcon $mcons {
            if {[touches_any $mcon $group] && $mcon ni $reached} {
                lappend reached $mcon
                lappend strap {*}$group
            }
        }
    }
    set strap [lsort -unique $strap]
    if {[llength $reached] == 0} {
        return [dict create ohm $open_ohm contacts 0 squares 0 mcons 0 \
            open "li from the contact never reaches an mcon on the rail"]
    }

    # contact term
    set count 0
    set weighted 0.0
    foreach rect $contacts {
        if {$rect in $strap} {
            set cuts [cut_count $contact_type $rect $unit]
            incr count $cuts
            set weighted [expr {$weighted + $cuts * ([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
        }
    }
    set contact_centre [expr {$weighted / $count}]

    # li term, from the contact centre to the rail centre at the strap's
    # narrowest width; a strap that leaves the straight line between the two
    # is measured only where it crosses it
    set path [concat $strap $reached]
    set y1 [expr {min($contact_centre, $rail_centre)}]
    set y2 [expr {max($contact_centre, $rail_centre)}]
    set narrowest {}
    set ys [lsort -real -unique [concat [list $y1 $y2] [edges $path]]]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$low < $y1 || $high > $y2 || $high <= $low} {
            continue
        }
        set width [covered $path $low $high]
        if {$width > 0 && ($narrowest eq "" || $width < $narrowest)} {
            set narrowest $width
        }
    }
    set length [expr {$y2 - $y1}]
    if {$length == 0} {
        set squares 0.0
    } elseif {$narrowest eq ""} {
        error "$label: li strap does not run between the contact and the rail"
    } else {
        set squares [expr {double($length) / $narrowest}]
    }

    # mcon term
    set mcon_count 0
    foreach rect $reached {
        incr mcon_count [cut_count viali $rect $unit]
    }

    set ohm [expr {[dict get $resistances $tech_contact] / $count
        + $squares * [dict get $resistances li]
        + [dict get $resistances mcon] / $mcon_count}]
    return [dict create ohm $ohm contacts $count squares $squares mcons $mcon_count open ""]
}

proc tie::check {label ohm} {
    variable limit_ohm
    if {$ohm > $limit_ohm} {
        error [format "%s: %.6g ohm, over the %.0f ohm limit" $label $ohm $limit_ohm]
    }
    return $ohm
}

# print both ties and return the faults, empty when both hold; a layout
# that can't be read or measured raises an error instead
proc tie::report {path {channel stdout}} {
    variable ties
    set resistances [resistances [technology]]
    set layout [read_layout $path]
    set faults {}
    foreach row $ties {
        lassign $row name label
        set result [measure $layout $resistances $name]
        set ohm [dict get $result ohm]
        puts $channel [format "tie_%s_ohm = %.6g" $name $ohm]
        if {[dict get $result open] ne ""} {
            lappend faults "$label: open, [dict get $result open]"
        } elseif {[catch {check $label $ohm} message]} {
            lappend faults $message
        }
    }
    return $faults
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set layout [expr {$::argc > 0 ? [lindex $::argv 0] : [file join build mag zdg_tap_1.mag]}]
    if {[catch {tie::report $layout} faults]} {
        puts stderr "tie: $faults"
        exit 1
    }
    foreach message $faults {
        puts stderr "tie: $message"
    }
    exit [expr {[llength $faults] > 0}]
}
