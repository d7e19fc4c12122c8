namespace eval threshold {}

# input voltages of the crossings
proc threshold::crossings {pairs level} {
    if {[llength $pairs] < 2} {
        error "sweep has [llength $pairs] points, at least 2 needed"
    }

    # sweep checks
    set previous {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "sweep point {$pair} is not a (vin, vout) pair"
        }
        lassign $pair vin vout
        foreach value [list $vin $vout] {
            if {![finite $value]} {
                error "sweep point {$pair} is not numeric"
            }
        }
        if {$previous ne "" && $vin == [lindex $previous 0]} {
            error "input repeats at $vin V"
        }
        set previous $pair
    }

    set rising [expr {[lindex $pairs end 0] > [lindex $pairs 0 0]}]
    set previous [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {([lindex $pair 0] > [lindex $previous 0]) != $rising} {
            error "input is not monotonic at [lindex $pair 0] V"
        }
        set previous $pair
    }

    # points exactly on the level carry no sign; a crossing over a run of
    # them is put at the middle of the run, and a touch that returns to the
    # side it came from is no crossing
    set result {}
    set side 0
    set last {}
    set touched {}
    foreach pair $pairs {
        lassign $pair vin vout
        set sign [expr {$vout > $level ? 1 : ($vout < $level ? -1 : 0)}]
        if {$sign == 0} {
            lappend touched $vin
            continue
        }
        if {$side != 0 && $sign != $side} {
            if {[llength $touched] > 0} {
                lappend result [expr {([lindex $touched 0] + [lindex $touched end]) / 2.0}]
            } else {
                lassign $last x0 y0
                lappend result [expr {$x0 + ($level - $y0) * ($vin - $x0) / ($vout - $y0)}]
            }
        }
        set side $sign
        set last $pair
        set touched {}
    }
    return $result
}

# switching threshold at vdd/2
proc threshold::find {pairs vdd} {
    set level [expr {$vdd / 2.0}]
    set found [crossings $pairs $level]
    set count [llength $found]
    if {$count != 1} {
        set where [expr {$count > 0 ? " at [join $found {, }] V" : ""}]
        error "output passes $level V $count times$where, exactly once expected"
    }
    return [lindex $found 0]
}

proc threshold::offset {vm vdd} {
    set half [expr {$vdd / 2.0}]
    return [expr {($vm - $half) / $half * 100.0}]
}

# ngspice wrdata pairs
proc threshold::read_wrdata {path} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2
                || ![finite [lindex $line 0]] || ![finite [lindex $line 1]]} {
            error "$path:$number: not two numbers: [string range $line 0 79]"
        }
        lappend pairs [list [expr {double([lindex $line 0])}] [expr {double([lindex $line 1])}]]
    }
    if {[llength $pairs] == 0} {
        error "$path holds no data"
    }
    return $pairs
}

# nearest row, first on a tie
proc threshold::nearest {rows target} {
    if {[llength $rows] == 0} {
        error "empty sweep table"
    }
    set best {}
    foreach row $rows {
        set distance [expr {abs([lindex $row 1] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $row
            set best_distance $distance
        }
    }
    return $best
}

# decimal within double range, so nan, inf and hex are refused
proc threshold::finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) <= 1.7976931348623157e308}]
}
