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

# one deck, alone in its folder; returns the path of its log
proc bench::simulate {deck} {
    ngspice::run [list $deck] 1
    return [file rootname $deck].log
}
