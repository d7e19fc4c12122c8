set here [file dirname [file normalize [info script]]]
source [file join $here .. char threshold.tcl]
source [file join $here .. char ngspice.tcl]

namespace eval bench {
    variable name bench
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc bench::environment {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "$variable is not set; run the bench from signoff"
    }
    return $::env($variable)
}

proc bench::instance {name cell ports nodes} {
    set line [list $name]
    foreach port $ports {
        set key [string tolower $port]
        if {![dict exists $nodes $key]} {
            error "$cell has port $port, which the bench does not drive"
        }
        lappend line [dict get $nodes $key]
    }
    if {[llength $ports] != [dict size $nodes]} {
        error "$cell has ports $ports, expected [string toupper [dict keys $nodes]]"
    }
    return [join [concat $line $cell]]
}

proc bench::simulate {deck} {
    ngspice::run [list $deck] 1
    return [file rootname $deck].log
}

# model names and values come along, which only matters for a name that no
# device uses
proc bench::subckt_nets {path cell} {
    set nets [dict create]
    foreach words [ngspice::subckt_body $path $cell] {
        foreach word [lrange $words 1 end] {
            if {[regexp {[={}()]} $word]} {
                break
            }
            dict set nets [string tolower $word] 1
        }
    }
    return [dict keys $nets]
}

# mos drain and source, B and E source outputs
proc bench::driven_nets {path cell} {
    set driven [dict create]
    foreach words [ngspice::subckt_body $path $cell] {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "m" || ($kind eq "x" && [string match -nocase *fet* [lindex $words 5]])} {
            set nets [list [lindex $words 1] [lindex $words 3]]
        } elseif {$kind in {b e}} {
            set nets [list [lindex $words 1]]
        } else {
            continue
        }
        foreach net $nets {
            dict set driven [string tolower $net] 1
        }
    }
    return [dict keys $driven]
}

# wrdata with wr_singlescale and wr_vecnames set
proc bench::read_waves {path names} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [string tolower [concat time $names]]
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$header ne $expected} {
        error "$path names {$header}, {$expected} expected"
    }
    set columns [dict create]
    foreach name $expected {
        dict set columns $name {}
    }
    set previous {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $expected]} {
            error "$path:$number: [llength $values] values, [llength $expected] expected"
        }
        foreach value $values {
            if {![threshold::finite $value]} {
                error "$path:$number: not a number: $value"
            }
        }
        set time [expr {double([lindex $values 0])}]
        if {$previous ne "" && $time < $previous} {
            error "$path:$number: time runs back to $time s"
        }
        set previous $time
        foreach name $expected value $values {
            dict lappend columns $name [expr {double($value)}]
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path holds [llength [dict get $columns time]] points, at least 2 needed"
    }
    return $columns
}

proc bench::column {waves name} {
    set key [string tolower $name]
    if {![dict exists $waves $key]} {
        error "no vector $name among [dict keys $waves]"
    }
    return [dict get $waves $key]
}

# a run of points exactly on the level is crossed at its middle, and a touch
# that turns back is no crossing
proc bench::crossings {waves name level} {
    set result {}
    set side 0
    set last {}
    set touched {}
    foreach time [bench::column $waves time] value [bench::column $waves $name] {
        set sign [expr {$value > $level ? 1 : ($value < $level ? -1 : 0)}]
        if {$sign == 0} {
            lappend touched $time
            continue
        }
        if {$side != 0 && $sign != $side} {
            set edge [expr {$sign > 0 ? "rise" : "fall"}]
            if {[llength $touched] > 0} {
                set at [expr {([lindex $touched 0] + [lindex $touched end]) / 2.0}]
            } else {
                lassign $last t0 v0
                set at [expr {$time == $t0 ? $time : $t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
            lappend result [list $at $edge]
        }
        set side $sign
        set last [list $time $value]
        set touched {}
    }
    return $result
}

proc bench::edge {waves name level edge from to} {
    if {$edge ni {rise fall}} {
        error "edge is rise or fall, not '$edge'"
    }
    set found {}
    foreach crossing [bench::crossings $waves $name $level] {
        lassign $crossing at direction
        if {$at >= $from && $at <= $to} {
            lappend found $crossing
        }
    }
    set where "$name through $level V between [format %.6g $from] and [format %.6g $to] s"
    if {[llength $found] == 0} {
        error "no $edge of $where"
    }
    if {[llength $found] > 1} {
        error "$name passes $level V [llength $found] times between [format %.6g $from] and [format %.6g $to] s, one $edge expected"
    }
    lassign [lindex $found 0] at direction
    if {$direction ne $edge} {
        error "$direction of $where, a $edge expected"
    }
    return $at
}

proc bench::value_at {waves name time} {
    set times [bench::column $waves time]
    set values [bench::column $waves $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$name is not simulated at [format %.6g $time] s"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$t1 >= $time} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

proc bench::settled {waves name time span tolerance} {
    set value [bench::value_at $waves $name $time]
    set before [bench::value_at $waves $name [expr {$time - $span}]]
    if {abs($value - $before) > $tolerance * abs($value)} {
        error [format "%s moves from %.6g to %.6g in the last %.6g s before %.6g s, more than %g %%" \
            $name $before $value $span $time [expr {$tolerance * 100}]]
    }
    return $value
}
