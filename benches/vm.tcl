#!/usr/bin/env tclsh
# usage: tclsh benches/vm.tcl CELL INPUT OUTPUT|xdut.NET ?PORT=1|0 ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
set bench::name vm

if {$argc < 3} {
    bench::fail "usage: tclsh benches/vm.tcl CELL INPUT OUTPUT ?PORT=1|0 ...?"
}
lassign $argv cell input output
if {[string equal -nocase $input $output]} {
    bench::fail "input and output are both $input"
}

# an inner net must be given as xdut.NET, so a misspelt port is never taken
# for one
set inner ""
if {[regexp -nocase {^xdut\.(.*)$} $output -> inner]} {
    if {![regexp {^[^.\s]+$} $inner]} {
        bench::fail "inner net '$output' is not xdut.NET with NET at the top level of the cell"
    }
    set inner [string tolower $inner]
}

# held inputs
set held [dict create]
foreach word [lrange $argv 3 end] {
    if {![regexp {^([^=]+)=([01])$} $word -> port level]} {
        bench::fail "held input '$word' is not PORT=1 or PORT=0"
    }
    dict set held [string tolower $port] $level
}

if {[catch {
    set header [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]
    set directory [bench::environment SIGNOFF_DIR]
    set vdd [bench::environment SIGNOFF_VDD]
    set ports [string tolower [ngspice::subckt_ports $netlist $cell]]
    if {$inner ne ""} {
        set driven [bench::driven_nets $netlist $cell]
        if {$inner in $ports} {
            error "$inner is a port of $cell, named without xdut."
        }
        if {$inner ni [bench::subckt_nets $netlist $cell]} {
            error "$cell has no inner net $inner"
        }
    }
} message]} {
    bench::fail $message
}
if {![threshold::finite $vdd] || $vdd <= 0} {
    bench::fail "SIGNOFF_VDD is '$vdd'"
}

# instance nodes
set input [string tolower $input]
set output [string tolower $output]
set named [concat [list $input] [dict keys $held]]
if {$inner eq ""} {
    lappend named $output
}
foreach port $named {
    if {$port ni $ports} {
        bench::fail "$cell has no port $port"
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
            } elseif {$inner ne "" && $port in $driven} {
                # an output beside the inner net, left open
                lappend nodes open_$port
            } else {
                bench::fail "port $port of $cell is neither input, output, supply nor held"
            }
        }
    }
}

# deck
set step 0.0005
set points [expr {int(round($vdd / $step)) + 1}]
set data [file join $directory vm.dat]
set deck [file join $directory vm.spice]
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
puts $channel "wrdata $data [expr {$inner eq "" ? "v(out)" : "v(xdut.$inner)"}]"
puts $channel ".endc"
puts $channel ".end"
close $channel

# run
if {[catch {bench::simulate $deck} message]} {
    bench::fail $message
}

# threshold
if {[catch {
    set pairs [threshold::read_wrdata $data]
    if {[llength $pairs] != $points} {
        error "$data holds [llength $pairs] points, $points expected"
    }
    set vm [threshold::find $pairs $vdd]
} message]} {
    bench::fail $message
}

puts [format "vm_v = %.6f" $vm]
puts [format "offset_pct = %.3f" [threshold::offset $vm $vdd]]
