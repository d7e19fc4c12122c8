#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set failures {}

proc check {name script expected} {
    global passed failed failures
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
    } else {
        incr failed
        lappend failures "$name: got {$result}, expected {$expected}"
    }
}

# the script must raise an error whose message matches pattern
proc fails {name script pattern} {
    global passed failed failures
    if {[catch {uplevel 1 $script} result]} {
        if {[string match $pattern $result]} {
            incr passed
            return
        }
        set result "wrong error: $result"
    } else {
        set result "no error, returned {$result}"
    }
    incr failed
    lappend failures "$name: $result"
}

# numeric comparison within a relative tolerance
proc near {name script expected tolerance} {
    global passed failed failures
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    } elseif {[string is double -strict $result] && abs($result - $expected) <= $tolerance * abs($expected)} {
        incr passed
        return
    }
    incr failed
    lappend failures "$name: got {$result}, expected $expected within [expr {$tolerance * 100}] %"
}

# a command in a child process, as its exit code and output
proc child {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [string trim $output]]
}

# a bench as signoff starts it: only the SIGNOFF_ variables given are set
proc bench_child {variables args} {
    set command [list env]
    foreach name [array names ::env SIGNOFF_*] {
        lappend command -u $name
    }
    dict for {name value} $variables {
        lappend command $name=$value
    }
    return [child {*}$command {*}$args]
}

# a deck from its lines, in a folder made for it
proc write_deck {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# a figure that a bench printed as "name = value"; a failed run or a missing
# figure is an error
proc bench_figure {result name} {
    lassign $result code output
    if {$code != 0} {
        error "bench exited with $code: $output"
    }
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# corner by name
proc corner_named {name} {
    foreach corner $::corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# a netlist that signoff extract wrote; extraction output is never committed
proc extracted {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "no $path, which make extract writes"
    }
    return $path
}

set pattern [expr {$argc > 0 ? [lindex $argv 0] : "test_*.tcl"}]
set files [lsort [glob -nocomplain -directory [file join $root tests] $pattern]]
if {[llength $files] == 0} {
    puts "FAIL no test file matches $pattern"
    exit 1
}

foreach file $files {
    set before [expr {$passed + $failed}]
    if {[catch {source $file} message]} {
        incr failed
        lappend failures "[file tail $file]: $message"
    } elseif {$passed + $failed == $before} {
        incr failed
        lappend failures "[file tail $file]: no check ran"
    }
}

foreach line $failures {
    puts "FAIL $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
