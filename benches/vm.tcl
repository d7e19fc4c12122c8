#!/usr/bin/env tclsh
# usage: tclsh benches/vm.tcl CELL INPUT OUTPUT ?PORT=1|0 ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char threshold.tcl]

proc fail {message} {
    puts stderr "vm: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run the bench from signoff"
    }
    return $::env($name)
}

# ports of the cell, continuation lines included
proc subckt_ports {path cell} {
    if {![file readable $path]} {
        fail "cannot read netlist $path"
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
    fail "no subckt $cell in $path"
}

if {$argc < 3} {
    fail "usage: tclsh benches/vm.tcl CELL INPUT OUTPUT ?PORT=1|0 ...?"
}
lassign $argv cell input output
if {[string equal -nocase $input $output]} {
    fail "input and output are both $input"
}

# held inputs
set held [dict create]
foreach word [lrange $argv 3 end] {
    if {![regexp {^([^=]+)=([01])$} $word -> port level]} {
        fail "held input '$word' is not PORT=1 or PORT=0"
    }
    dict set held [string tolower $port] $level
}

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set directory [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]
if {![threshold::finite $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is '$vdd'"
}

# instance nodes
# Port names are compared in lower case, as ngspice reads them.
set ports [string tolower [subckt_ports $netlist $cell]]
set input [string tolower $input]
set output [string tolower $output]
foreach port [concat [list $input $output] [dict keys $held]] {
    if {$port ni $ports} {
        fail "$cell has no port $port"
    }
}

set nodes {}
foreach port $ports {
    switch -- $port {
        vpwr - vpb { lappend nodes vdd }
        vgnd - vnb { lappend nodes 0 }
        default {
            if {$port eq $input} {
                lappend nodes in
            } elseif {$port eq $output} {
                lappend nodes out
            } elseif {[dict exists $held $port]} {
                lappend nodes [expr {[dict get $held $port] ? "vdd" : "0"}]
            } else {
                fail "port $port of $cell is neither input, output, supply nor held"
            }
        }
    }
}

# deck
set step 0.0005
set points [expr {int(round($vdd / $step)) + 1}]
set data [file join $directory vm.dat]
set deck [file join $directory vm.spice]
set log [file join $directory vm.log]
file delete -force $data

set channel [open $deck w]
puts $channel "* switching threshold of $cell, $input to $output"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel ""
puts $channel "Vdd vdd 0 {vdd}"
puts $channel "Vin in 0 0"
puts $channel "Xdut $nodes $cell"
puts $channel ""
puts $channel ".control"
puts $channel "dc Vin 0 $vdd $step"
puts $channel "wrdata $data v(out)"
puts $channel ".endc"
puts $channel ".end"
close $channel

# run
set ::env(OMP_NUM_THREADS) 1
cd $directory
set status [catch {exec ngspice -b $deck > $log 2>@1} message]
set channel [open $log r]
set text [read $channel]
close $channel

# ngspice -b exits 0 after many failures inside a control block, so the log
# is searched as well
set errors [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|singular|Timestep too small).*$} $text]
if {$status != 0 || [llength $errors] > 0} {
    fail "ngspice failed on $deck (log $log): [join [lrange [concat $errors [list $message]] 0 4] {; }]"
}

# threshold
if {[catch {
    set pairs [threshold::read_wrdata $data]
    if {[llength $pairs] != $points} {
        error "$data holds [llength $pairs] points, $points expected"
    }
    set vm [threshold::find $pairs $vdd]
} message]} {
    fail $message
}

puts [format "vm_v = %.6f" $vm]
puts [format "offset_pct = %.3f" [threshold::offset $vm $vdd]]
