source [file join $root char char.tcl]

# Leakage from the characteriser's deck, against a second simulation with the
# rails moved down by VDD, so that VPWR and VPB sit at 0 V and the power is
# read from their currents instead of the ground side. The netlists carry
# junction areas, because without them (as in the schematic) the cell leaks
# 150 to 1400 times the extracted cell at ss, which would hide a 2^-55 A
# error in the sources at VDD. With CLK low the output of zdg_clkinv_1
# floats in both decks.
set cases [file join $root tests cases]
set netlists [dict create \
    zdg_inv_1 [file join $cases char_inv_junctions.spice] \
    zdg_clkinv_1 [extracted zdg_clkinv_1] \
    zdg_dcdly_1 [extracted zdg_dcdly_1]]
set scratch [file join $root build test_char leakage]
file delete -force $scratch
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]
set saved $char::grids

set decks {}
set jobs [dict create]
foreach corner [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set header [ngspice::header $corner $options $env(PDK_ROOT)]
    set grid [dict get $saved $name]
    dict set char::grids $name [dict merge $grid [dict create slews [lindex [dict get $grid slews] 0] loads {2}]]
    dict for {cell netlist} $netlists {
        set description [cells::get $cell]
        set job [char::deck $cell $description $corner $header $netlist [file join $scratch $name $cell]]
        dict set jobs $name $cell $job
        lappend decks [dict get $job deck]

        set folder [file join $scratch $name $cell shifted]
        file mkdir $folder
        set deck [file join $folder shifted.spice]
        lappend decks $deck
        set channel [open $deck w]
        puts $channel "* $cell leakage with the rails at -vdd and 0 V"
        puts -nonewline $channel $header
        puts $channel ".include $netlist"
        puts $channel "vvgnd vgnd 0 -$vdd"
        puts $channel "vvnb vnb 0 -$vdd"
        puts $channel "vvpb vpb 0 0"
        puts $channel "vvpwr vpwr 0 0"
        foreach input [dict get $description inputs] {
            puts $channel "v[char::node $input] [char::node $input] 0 -$vdd"
        }
        puts $channel "xdut [lmap port [ngspice::subckt_ports $netlist $cell] {char::node $port}] $cell"
        puts $channel ".control"
        set states [cells::combinations [dict get $description inputs]]
        foreach levels $states n [lsearch -all $states *] {
            set terms {}
            dict for {input level} $levels {
                set vin [expr {$level * $vdd}]
                puts $channel "alter v[char::node $input] dc = [expr {$vin - $vdd}]"
                lappend terms "- i(v[char::node $input]) * $vin"
            }
            puts $channel "op"
            puts $channel "let power_$n = -(i(vvpwr) + i(vvpb)) * $vdd [join $terms { }]"
            puts $channel "print power_$n"
        }
        puts $channel ".endc"
        puts $channel ".end"
        close $channel
    }
}

try {
    ngspice::run $decks 2
    foreach corner [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] {
        set name [dict get $corner name]
        dict for {cell netlist} $netlists {
            set description [cells::get $cell]
            set figures [char::figures $cell $description $corner [dict get $jobs $name $cell]]
            set states [cells::combinations [dict get $description inputs]]
            set second [ngspice::measurements [file join $scratch $name $cell shifted shifted.log] \
                [lmap n [lsearch -all $states *] {string cat power_$n}]]
            foreach levels $states n [lsearch -all $states *] {
                set state [cells::when $levels]
                near "$name $cell leakage with $state against the shifted rails" {
                    dict get [dict get $figures leakage] $state
                } [expr {[dict get $second power_$n] * 1e12}] 0.01
            }
        }
    }
} finally {
    set char::grids $saved
}
