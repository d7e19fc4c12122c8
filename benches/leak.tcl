#!/usr/bin/env tclsh
# usage: tclsh benches/leak.tcl CELL

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root benches tie.tcl]
set bench::name leak

if {$argc != 1} {
    bench::fail "usage: tclsh benches/leak.tcl CELL"
}
set cell [lindex $argv 0]

if {[catch {
    set header [file normalize [bench::environment SIGNOFF_HEADER]]
    set netlist [file normalize [bench::environment SIGNOFF_NETLIST]]
    set directory [file normalize [bench::environment SIGNOFF_DIR]]
    set vdd [bench::environment SIGNOFF_VDD]
    set ports [ngspice::subckt_ports $netlist $cell]
} message]} {
    bench::fail $message
}
if {![threshold::finite $vdd] || $vdd <= 0} {
    bench::fail "SIGNOFF_VDD is '$vdd'"
}

# every port on its rail
set nodes {}
foreach port [string tolower $ports] {
    switch -- $port {
        vpwr - vpb { lappend nodes vdd }
        vgnd - vnb { lappend nodes 0 }
        default { bench::fail "port $port of $cell is no supply" }
    }
}

# well ties
# a tap extracts to wiring alone, so an open tie changes no current and the
# ties are measured on the layout instead
if {[string match *_tap_* $cell]} {
    if {[catch {
        set faults [tie::report [file join [pwd] build mag $cell.mag] \
            [bench::environment SIGNOFF_RES] [bench::environment SIGNOFF_CAP]]
    } message]} {
        bench::fail $message
    }
    foreach fault $faults {
        puts stderr "leak: $fault"
    }
}

# deck
set deck [file join $directory leak.spice]
set channel [open $deck w]
puts $channel "* supply current of $cell alone"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel ""
puts $channel "Vdd vdd 0 {vdd}"
puts $channel "Xdut $nodes $cell"
puts $channel ""
puts $channel ".control"
puts $channel "op"
puts $channel "let supply_current = -i(Vdd)"
puts $channel "print supply_current"
puts $channel ".endc"
puts $channel ".end"
close $channel

# run
if {[catch {
    set log [bench::simulate $deck]
    set current [dict get [ngspice::measurements $log supply_current] supply_current]
} message]} {
    bench::fail $message
}

puts [format "leak_pa = %.6g" [expr {0.0 + $current * 1e12}]]
