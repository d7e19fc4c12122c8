namespace eval ngspice {}

# model lines for one [[corner]] table, line for line as signoff writes them
proc ngspice::header {corner options pdk} {
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    if {$res eq "typ" && $cap eq "typ"} {
        set parameters {nom nom}
        set rescap res_typical__cap_typical
    } elseif {$res in {high low} && $cap in {high low}} {
        set parameters [list $res $cap]
        set rescap res_${res}__cap_$cap
    } else {
        error "corner [dict get $corner name]: no models for res = $res with cap = $cap"
    }

    set combined $pdk/sky130A/libs.tech/combined
    set lines [list "* [dict get $corner name]"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    lappend lines ".include $combined/continuous/parameters_fet_$process.spice"
    lappend lines ".include $combined/continuous/parameters_res_[lindex $parameters 0].spice"
    lappend lines ".include $combined/continuous/parameters_cap_[lindex $parameters 1].spice"
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $combined/continuous/models_$name.spice"
    }
    lappend lines ".include $combined/corners/$process.spice"
    lappend lines ".include $combined/corners/$process/specialized_cells.spice"
    lappend lines ".include $combined/rescap/$rescap.spice"
    lappend lines ".include $combined/rescap/${rescap}__lin.spice"
    lappend lines ".option seed=1 $options"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]\n
}

# printed "name = value" lines of a log; every name asked for must be there
# as a number, and a failed measurement of that name stops the read
proc ngspice::measurements {log names} {
    if {[catch {open $log r} channel]} {
        error "no output of deck [file rootname $log].spice"
    }
    set text [read $channel]
    close $channel
    set deck [file rootname $log].spice

    set found [dict create]
    set failed [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*meas\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> name]} {
            dict set failed [string tolower $name] 1
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }

    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $failed $key]} {
            error "measurement $name failed in deck $deck"
        }
        if {![dict exists $found $key]} {
            error "measurement $name missing from deck $deck"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measurement $name of deck $deck is no number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# run decks side by side, at most jobs at once; returns seconds per deck
proc ngspice::run {decks jobs} {
    set ::env(OMP_NUM_THREADS) 1
    set ::ngspice::queue $decks
    set ::ngspice::running 0
    set ::ngspice::errors {}
    set ::ngspice::seconds [dict create]
    while {[llength $::ngspice::queue] > 0 || $::ngspice::running > 0} {
        while {$::ngspice::running < $jobs && [llength $::ngspice::queue] > 0} {
            set deck [lindex $::ngspice::queue 0]
            set ::ngspice::queue [lrange $::ngspice::queue 1 end]
            ngspice::start $deck
        }
        vwait ::ngspice::running
    }
    if {[llength $::ngspice::errors] > 0} {
        error [join $::ngspice::errors \n]
    }
    return $::ngspice::seconds
}

proc ngspice::start {deck} {
    set folder [file dirname $deck]
    set log [open [file rootname $deck].log w]
    set command [list | sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder [file tail $deck]]
    set channel [open $command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ngspice::finished $channel $log $deck [clock milliseconds]]
    incr ::ngspice::running
}

proc ngspice::finished {channel log deck started} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::ngspice::errors "ngspice failed on deck $deck: $message"
    }
    dict set ::ngspice::seconds $deck [expr {([clock milliseconds] - $started) / 1000.0}]
    incr ::ngspice::running -1
}
