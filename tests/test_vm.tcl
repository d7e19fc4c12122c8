set scratch [file join $root build test_vm]
file delete -force $scratch
file mkdir $scratch
set bench [file join $root benches vm.tcl]

set channel [open [file join $scratch header.spice] w]
puts $channel "* behavioural stand-ins need no models"
puts $channel ".option gmin=1e-18"
puts $channel ".param vdd=0.5"
close $channel

# the bench on the stand-ins; names in unset are left out of the environment
proc vm_run {arguments {unset {}}} {
    global bench scratch root
    set run [file join $scratch run]
    file delete -force $run
    file mkdir $run
    set variables [dict create SIGNOFF_HEADER [file join $scratch header.spice] \
        SIGNOFF_NETLIST [file join $root tests cases vm_standin.spice] SIGNOFF_DIR $run SIGNOFF_VDD 0.5]
    return [bench_child [dict remove $variables {*}$unset] tclsh $bench {*}$arguments]
}

# a threshold well under and one well over vdd/2, so that a flipped sense fails
set result [vm_run {standin_inv A Y}]
near "inverting stand-in, threshold" {bench_figure $result vm_v} 0.20 1e-3
near "inverting stand-in, offset" {bench_figure $result offset_pct} -20.0 1e-3
set result [vm_run {standin_buf A X}]
near "non-inverting stand-in, threshold" {bench_figure $result vm_v} 0.32 1e-3
near "non-inverting stand-in, offset" {bench_figure $result offset_pct} 28.0 1e-3
check "one thread in the run folder" {
    string trim [read [set channel [open [file join $scratch run .spiceinit]]]][close $channel]
} "set num_threads=1"

# held inputs
near "gate held high" {bench_figure [vm_run {standin_gated A Y E=1}] offset_pct} -20.0 1e-3
check "gate held low, no crossing" {lindex [vm_run {standin_gated A Y E=0}] 0} 1
check "gate left floating" {lindex [vm_run {standin_gated A Y}] 0} 1

# a curve that crosses twice
check "two crossings fail" {lindex [vm_run {standin_bump A Y}] 0} 1
check "two crossings named" {regexp {2 times} [lindex [vm_run {standin_bump A Y}] 1]} 1

# bad inputs
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    check "no $name" {vm_run {standin_inv A Y} [list $name]} [list 1 "vm: $name is not set; run the bench from signoff"]
}
check "garbled level" {vm_run {standin_gated A Y E=2}} {1 {vm: held input 'E=2' is not PORT=1 or PORT=0}}
check "level missing" {vm_run {standin_gated A Y E}} {1 {vm: held input 'E' is not PORT=1 or PORT=0}}
check "unknown held port" {vm_run {standin_gated A Y Q=1}} {1 {vm: standin_gated has no port q}}
check "unknown output" {vm_run {standin_inv A Z}} {1 {vm: standin_inv has no port z}}
check "unknown cell" {lindex [vm_run {no_such_cell A Y}] 0} 1
check "too few arguments" {lindex [vm_run {standin_inv A}] 0} 1

# an inner net, named as xdut.NET; a latch whose master net has a known threshold
proc vm_inner {arguments} {
    return [vm_run_netlist [file join $::root tests cases vm_inner.spice] $arguments]
}

proc vm_run_netlist {netlist arguments} {
    global bench scratch
    set run [file join $scratch run]
    file delete -force $run
    file mkdir $run
    return [bench_child [dict create SIGNOFF_HEADER [file join $scratch header.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run SIGNOFF_VDD 0.5] tclsh $bench {*}$arguments]
}

near "inner net threshold" {bench_figure [vm_inner {standin_latch D xdut.X CLK=0}] vm_v} 0.22 1e-3
near "inner net in lower case" {bench_figure [vm_inner {standin_latch d xdut.x clk=0}] offset_pct} -12.0 1e-3
check "inner net probed as in the schematic" {
    regexp {wrdata \S+ v\(xdut\.x\)} [read [set channel [open [file join $scratch run vm.spice]]]][close $channel]
} 1
check "inner net, master closed" {lindex [vm_inner {standin_latch D xdut.X CLK=1}] 0} 1
check "misspelt inner net" {vm_inner {standin_latch D xdut.Y CLK=0}} {1 {vm: standin_latch has no inner net y}}
check "port named as an inner net" {vm_inner {standin_latch D xdut.Q CLK=0}} {1 {vm: q is a port of standin_latch, named without xdut.}}
check "inner net named as a port" {vm_inner {standin_latch D X CLK=0}} {1 {vm: standin_latch has no port x}}
check "inner net one level down" {vm_inner {standin_latch D xdut.x1.n CLK=0}} {1 {vm: inner net 'xdut.x1.n' is not xdut.NET with NET at the top level of the cell}}
check "inner net with no name" {lindex [vm_inner {standin_latch D xdut. CLK=0}] 0} 1
check "clock left floating beside an inner net" {vm_inner {standin_latch D xdut.X}} {1 {vm: port clk of standin_latch is neither input, output, supply nor held}}

# netlist readers
source [file join $root benches bench.tcl]
set nets [file join $root tests cases vm_nets.spice]
check "driven nets" {lsort [bench::driven_nets $nets nets_cinv]} {keep mid_n mid_p vgnd vpwr y}
check "nets of the devices" {
    lmap net {a clk clkn mid_p keep y nothere} {expr {$net in [bench::subckt_nets $nets nets_cinv]}}
} {1 1 1 1 1 1 0}
fails "no .ends" {bench::subckt_nets $nets nets_open} "no .ends for nets_open in *"
fails "no such subcircuit" {bench::driven_nets $nets nets_none} "no .subckt nets_none in *"
fails "no netlist" {bench::subckt_nets [file join $root tests cases vm_none.spice] nets_cinv} "cannot read netlist *"
