source [file join $root char char.tcl]

# Leakage from the characteriser's deck, against a second simulation with the
# rails moved down by VDD, so that VPWR and VPB sit at 0 V and the power is
# read from their currents instead of the ground side. The netlist carries
# junction areas, because without them (as in the schematic) the cell leaks
# 150 to 1400 times the extracted cell at ss, which would hide a 2^-55 A
# error in the sources at VDD.
set schematic [file join $root tests cases char_inv_junctions.spice]
set scratch [file join $root build test_char leakage]
file delete -force $scratch
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]
set saved $char::grids

foreach corner [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set header [ngspice::header $corner $options $env(PDK_ROOT)]
    set grid [dict get $saved $name]
    dict set char::grids $name [dict create slews [lindex [dict get $grid slews] 0] loads {2} settle [dict get $grid settle]]
    set job [char::deck zdg_inv_1 [cells::get zdg_inv_1] $corner $header $schematic [file join $scratch $name]]

    set folder [file join $scratch $name shifted]
    file mkdir $folder
    set deck [file join $folder shifted.spice]
    set channel [open $deck w]
    puts $channel "* zdg_inv_1 leakage with the rails at -vdd and 0 V"
    puts -nonewline $channel $header
    puts $channel ".include $schematic"
    puts $channel "vvgnd vgnd 0 -$vdd"
    puts $channel "vvnb vnb 0 -$vdd"
    puts $channel "vvpb vpb 0 0"
    puts $channel "vvpwr vpwr 0 0"
    puts $channel "va a 0 -$vdd"
    puts $channel "xdut a vgnd vnb vpb vpwr y zdg_inv_1"
    puts $channel ".control"
    foreach level {0 1} {
        set vin [expr {$level * $vdd}]
        puts $channel "alter va dc = [expr {$vin - $vdd}]"
        puts $channel "op"
        puts $channel "let power_$level = -(i(vvpwr) + i(vvpb)) * $vdd - i(va) * $vin"
        puts $channel "print power_$level"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    ngspice::run [list [dict get $job deck] $deck] 2
    set figures [char::figures zdg_inv_1 [cells::get zdg_inv_1] $corner $job]
    set second [ngspice::measurements [file join $folder shifted.log] {power_0 power_1}]
    foreach level {0 1} state {!A A} {
        near "$name leakage with $state against the shifted rails" {
            dict get [dict get $figures leakage] $state
        } [expr {[dict get $second power_$level] * 1e12}] 0.01
    }
}
set char::grids $saved
