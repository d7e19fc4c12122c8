namespace eval ngspice {}

# corner models, as signoff writes them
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

# printed measurements of a log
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
            dict lappend found [string tolower $name] $value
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
        set values [dict get $found $key]
        if {[llength $values] != 1} {
            error "measurement $name printed [llength $values] times in deck $deck"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measurement $name of deck $deck is no number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# netlist words by line
proc ngspice::netlist_lines {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    return [lmap line [split $text \n] {regexp -all -inline {\S+} $line}]
}

# body lines of a subcircuit
proc ngspice::subckt_body {path cell} {
    set body {}
    set inside 0
    foreach words [ngspice::netlist_lines $path] {
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            return $body
        }
        if {$first ne "" && [string index $first 0] ni {* .}} {
            lappend body $words
        }
    }
    error [expr {$inside ? "no .ends for $cell in $path" : "no .subckt $cell in $path"}]
}

proc ngspice::subckt_ports {path name} {
    foreach words [ngspice::netlist_lines $path] {
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "no .subckt $name in $path"
}

# ngspice 45 starts two solver threads whatever OMP_NUM_THREADS says; only a
# .spiceinit in the folder that it starts from holds it to one
proc ngspice::spiceinit {folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

# parallel runs, seconds per deck
proc ngspice::run {decks jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }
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
    ngspice::spiceinit $folder
    set log [open [file rootname $deck].log w]
    set command [list | sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder [file tail $deck]]
    set channel [open $command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ngspice::finished $channel $log $deck [clock milliseconds]]
    incr ::ngspice::running
}

# ngspice -b exits 0 after many failures inside a control block, so the log
# is searched as well as the exit status
proc ngspice::finished {channel log deck started} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set problems {}
    if {[catch {close $channel} message]} {
        lappend problems $message
    }
    set path [file rootname $deck].log
    set input [open $path r]
    set text [read $input]
    close $input
    lappend problems {*}[regexp -all -inline -line {^.*(?:[Ee]rror|aborted|singular|Timestep too small).*$} $text]
    if {[llength $problems] > 0} {
        lappend ::ngspice::errors "ngspice failed on deck $deck (log $path): [join [lrange $problems 0 4] {; }]"
    }
    dict set ::ngspice::seconds $deck [expr {([clock milliseconds] - $started) / 1000.0}]
    incr ::ngspice::running -1
}
