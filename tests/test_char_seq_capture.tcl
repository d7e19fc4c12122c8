source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char seq_capture]
file delete -force $scratch

# name, level and PWL points in s of each written Q waveform
proc read_waves {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set waves {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set points [lassign $line name level]
        if {$level ni {0 1}} {
            error "$path: level '$level' of $name is not 0 or 1"
        }
        if {[llength $points] == 0 || [llength $points] % 2} {
            error "$path: odd count of numbers for $name"
        }
        foreach word $points {
            if {![string is double -strict $word]} {
                error "$path: '$word' of $name is not a number"
            }
        }
        lappend waves $name $level [lmap {time value} $points {list [expr {$time * 1e-9}] $value}]
    }
    return $waves
}

# a deck of one transient with every waveform on a node of its own; the
# deadline, finish and stop of the run are in s
proc capture_deck {name waves deadline finish stop {node_of {}}} {
    set lines [list "* pass test on written Q waveforms"]
    foreach {wave level points} $waves {
        lappend lines "v$wave $wave 0 pwl([join [concat {*}$points] { }])" "r$wave $wave 0 1meg"
    }
    lappend lines ".control" "tran 1e-09 $stop 0 1e-09" "let deadline = $deadline" "let finish = $finish"
    foreach {wave level points} $waves {
        set node [expr {[dict exists $node_of $wave] ? [dict get $node_of $wave] : $wave}]
        lappend lines {*}[sequential::capture verdict_$wave $node $level deadline finish 0.5]
        lappend lines "print verdict_$wave"
    }
    lappend lines ".endc" ".end"
    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc verdicts {deck waves} {
    ngspice::run [list $deck] 1
    set names [lmap {wave level points} $waves {string cat verdict_$wave}]
    set values [ngspice::measurements [file rootname $deck].log $names]
    return [lmap name $names {expr {int([dict get $values $name])}}]
}

# limits: crossing 1 ns either side of the deadline, and the end 1 mV either side of 10 % from the rail
set waves [read_waves [file join $cases char_seq_waves.txt]]
set deck [capture_deck written $waves 1e-06 2.9e-06 3e-06]
set found [verdicts $deck $waves]
foreach {wave level points} $waves verdict $found {
    dict set result $wave $verdict
}
foreach {wave expected} {
    rise_captured 1 rise_missed 0 rise_late 0 rise_in_time 1 rise_glitch 0 rise_dip 0 rise_short 0 rise_near 1
    fall_captured 1 fall_missed 0 fall_late 0 fall_in_time 1 fall_glitch 0 fall_dip 0 fall_short 0 fall_near 1
} {
    check "pass test, $wave" {dict get $result $wave} $expected
}

# a falling Q is no capture of a 1, and a rising Q none of a 0
set swapped [lmap {wave level points} [lrange $waves 0 2] {list $wave [expr {!$level}] $points}]
check "rise_captured judged for a 0" {
    verdicts [capture_deck swapped [concat {*}[lrange $swapped 0 0]] 1e-06 2.9e-06 3e-06] [concat {*}[lrange $swapped 0 0]]
} 0

# waveforms that must stop the run: no Q node, a run cut short, a deadline past the finish, a garbled file
set one [lrange $waves 0 2]
fails "no Q node" {verdicts [capture_deck absent $one 1e-06 2.9e-06 3e-06 {rise_captured absent}] $one} \
    "ngspice failed on deck *absent.spice*"
fails "run cut short of the finish" {verdicts [capture_deck short $one 1e-06 2.9e-06 2e-06] $one} \
    "ngspice failed on deck *short.spice*"
fails "deadline past the finish" {verdicts [capture_deck past $one 3e-06 2.9e-06 3e-06] $one} \
    "ngspice failed on deck *past.spice*deadline of verdict_rise_captured past the end*"

fails "garbled waveform file" {read_waves [file join $cases char_seq_garbled.txt]} "*'0.5x' of rise_garbled is not a number"
fails "waveform of no level" {read_waves [file join $cases char_seq_no_level.txt]} "*level '2' of rise_two is not 0 or 1"
fails "waveform of an odd count" {read_waves [file join $cases char_seq_odd.txt]} "*odd count of numbers for rise_odd"
fails "missing waveform file" {read_waves [file join $cases char_seq_absent.txt]} "couldn't open*"
