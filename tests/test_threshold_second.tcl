source [file join $root char threshold.tcl]

# second simulation of the threshold: ngspice's own .meas on the same sweep
# that the bench reads, on the hand schematic at tt_027C_0v50
set folder [file join $root build test_threshold_second]
file delete -force $folder
file mkdir $folder
set deck [file join $folder vm.spice]
set channel [open $deck w]
puts $channel "* threshold, second simulation"
puts $channel ".include [file join $root tests fixtures signoff_header_tt_027C_0v50.spice]"
puts $channel ".include [file join $root tests cases char_zdg_inv_1.spice]"
puts $channel "vdd vdd 0 0.5"
puts $channel "va a 0 0"
puts $channel "xdut a 0 0 vdd vdd y zdg_inv_1"
puts $channel ".dc va 0 0.5 0.0005"
puts $channel ".meas dc vm_meas find v(a) when v(y)=0.25"
puts $channel ".control"
puts $channel "set wr_singlescale"
puts $channel "run"
puts $channel "wrdata [file join $folder vm.dat] v(y)"
puts $channel ".endc"
puts $channel ".end"
close $channel

set env(OMP_NUM_THREADS) 1
catch {exec ngspice -b $deck > [file join $folder vm.out] 2>@1}
set output [read [set channel [open [file join $folder vm.out]]]][close $channel]
set measured ""
regexp -line {^vm_meas\s*=\s*(\S+)} $output -> measured

check "meas gives a threshold" {string is double -strict $measured} 1
near "finder against meas" {
    threshold::find [threshold::read_wrdata [file join $folder vm.dat]] 0.5
} $measured 1e-4
near "balanced inverter near vdd/2" {set measured} 0.25 0.01
