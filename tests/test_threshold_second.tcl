source [file join $root char threshold.tcl]
source [file join $root char ngspice.tcl]
source [file join $root char toml.tcl]

# second simulation of the threshold: ngspice's own .meas on the same sweep
# that the bench reads, on the schematic of zdg_inv_1 at tt_027C_0v50
exec tclsh [file join $root gen netlist.tcl] zdg_inv_1
set typical [lindex [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] 0]
set folder [file join $root build test_threshold_second]
file delete -force $folder
file mkdir $folder
set deck [file join $folder vm.spice]
set channel [open $deck w]
puts $channel "* threshold, second simulation"
puts -nonewline $channel [ngspice::header $typical gmin=1e-18 $env(PDK_ROOT)]
puts $channel ".include [file join $root build cells zdg_inv_1.spice]"
puts $channel "vdd vdd 0 0.5"
puts $channel "va a 0 0"
puts $channel "xdut a 0 0 vdd vdd y zdg_inv_1"
puts $channel ".control"
puts $channel "set wr_singlescale"
puts $channel "dc va 0 0.5 0.0005"
puts $channel "meas dc vm_meas find v(a) when v(y)=0.25"
puts $channel "wrdata [file join $folder vm.dat] v(y)"
puts $channel ".endc"
puts $channel ".end"
close $channel
ngspice::run [list $deck] 1
set measured [dict get [ngspice::measurements [file join $folder vm.log] vm_meas] vm_meas]

check "corner of the header" {dict get $typical name} tt_027C_0v50
near "finder against meas" {
    threshold::find [threshold::read_wrdata [file join $folder vm.dat]] 0.5
} $measured 1e-4
near "balanced inverter near vdd/2" {set measured} 0.25 0.01
