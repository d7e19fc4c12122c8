source [file join [file dirname [file normalize [info script]]] .. char threshold.tcl]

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

# ports of the cell, continuation lines included
proc bench::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "no subckt $cell in $path"
}

# run one deck in its own folder; the log holds ngspice's output
proc bench::ngspice {deck log} {
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] [file tail $deck] > $log 2>@1
    } message]
    if {[catch {open $log r} channel]} {
        error "ngspice left no log $log"
    }
    set text [read $channel]
    close $channel

    # ngspice -b exits 0 after many failures inside a control block, so the
    # log is searched as well
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|singular|Timestep too small).*$} $text]
    if {$status != 0 || [llength $errors] > 0} {
        error "ngspice failed on $deck (log $log): [join [lrange [concat $errors [list $message]] 0 4] {; }]"
    }
    return $text
}

# one value printed as "name = number"
proc bench::value {log name} {
    if {[catch {open $log r} channel]} {
        error "no ngspice output $log"
    }
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        error "$log holds $name [llength $lines] times, once expected"
    }
    regexp {=\s*(\S*)\s*$} [lindex $lines 0] -> value
    if {![threshold::finite $value]} {
        error "$name in $log is no number: [string trim [lindex $lines 0]]"
    }
    return [expr {double($value)}]
}
