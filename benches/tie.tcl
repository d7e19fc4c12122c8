#!/usr/bin/env tclsh
# usage: SIGNOFF_RES=typ SIGNOFF_CAP=typ tclsh benches/tie.tcl ?LAYOUT.mag?

source [file join [file dirname [file normalize [info script]]] .. gen mag.tcl]
source [file join [file dirname [file normalize [info script]]] .. gen trace.tcl]

namespace eval tie {
    variable limit_ohm 1000.0

    # sentinel for an open tie
    variable open_ohm 1e18

    # extract variants, where () is the typical one
    variable variants {
        {typ typ} {}
        {high high} hrhc
        {high low} hrlc
        {low high} lrhc
        {low low} lrlc
    }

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

proc tie::variant {res cap} {
    variable variants
    set pair [list $res $cap]
    if {![dict exists $variants $pair]} {
        error "no extract variant for res '$res' and cap '$cap'"
    }
    return [dict get $variants $pair]
}

# sheet and contact resistances in ohms
proc tie::resistances {path res cap} {
    set variant [variant $res $cap]
    if {[catch {open $path r} channel]} {
        error "cannot read tech file $path"
    }
    set text [read $channel]
    close $channel

    set found [dict create]
    set section ""
    set selected 1
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] == 1 && [string index $line 0] ne " " && [string index $line 0] ne "\t"} {
            set section [lindex $words 0]
            set selected 1
            continue
        }
        if {$section ne "extract"} {
            continue
        }
        set keyword [lindex $words 0]
        if {$keyword eq "style"} {
            set selected 1
            continue
        }
        if {$keyword eq "variants"} {
            set names [split [join [lrange $words 1 end] ""] ,]
            set selected [expr {"*" in $names || "($variant)" in $names}]
            continue
        }
        if {!$selected || [llength $words] < 3 || ![string is double -strict [lindex $words 2]]} {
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
            error "no resistance for $key in extract variant ($variant) of $path"
        }
    }
    return $found
}

# the rails are measured against the cell box
proc tie::read_layout {path} {
    set layout [mag::read $path]
    if {![dict exists $layout properties FIXED_BBOX]} {
        error "$path: no FIXED_BBOX property"
    }
    set bbox [dict get $layout properties FIXED_BBOX]
    if {[catch {mag::rect $bbox} corners]} {
        error "$path: bad FIXED_BBOX '$bbox', $corners"
    }
    dict set layout bbox $corners
    return $layout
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

proc tie::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# width of the rects that span the whole band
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

# metal1 band that crosses the whole cell at the edge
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

# cuts in one contact rect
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

# tap diffusion to metal1 rail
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
        if {[trace::touches_any $rect $rail_metal]} {
            lappend mcons $rect
        }
    }
    set strap {}
    set reached {}
    foreach group [trace::components [concat $contacts [rects $layout locali]]] {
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
            if {[trace::touches_any $mcon $group] && $mcon ni $reached} {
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

    # li term, at the strap's narrowest width between the contact and rail
    # centres. A strap that strays off that line is counted only where it
    # crosses it.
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

# a layout that cannot be read or measured raises an error, not a fault
proc tie::report {path res cap {channel stdout}} {
    variable ties
    set resistances [resistances [technology] $res $cap]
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
    if {[catch {
        foreach name {SIGNOFF_RES SIGNOFF_CAP} {
            if {![info exists ::env($name)]} {
                error "$name is not set"
            }
        }
        tie::report $layout $::env(SIGNOFF_RES) $::env(SIGNOFF_CAP)
    } faults]} {
        puts stderr "tie: $faults"
        exit 1
    }
    foreach message $faults {
        puts stderr "tie: $message"
    }
    exit [expr {[llength $faults] > 0}]
}
