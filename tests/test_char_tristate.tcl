source [file join $root char char.tcl]

set scratch [file join $root build test_char tristate]
file delete -force $scratch
set netlist [extracted zdg_clkinv_1]
set options [toml::get [toml::read [file join $root signoff zipdelaygen.toml]] spice options]

# one table point at tt: slew 18 ns, 2 fF
set corner [lindex [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] 0]
set vdd [dict get $corner vdd]
set header [ngspice::header $corner $options $env(PDK_ROOT)]
set saved $char::grids
dict set char::grids tt_027C_0v50 slews {18}
dict set char::grids tt_027C_0v50 loads {2}
set pull [dict get $char::grids tt_027C_0v50 pull]
set cell [cells::get zdg_clkinv_1]
set job [char::deck zdg_clkinv_1 $cell $corner $header $netlist [file join $scratch char]]

# Second simulation of the disable arc: a plain transient with .meas, both
# edges side by side, each pull a conductance to the other rail instead of
# a resistor, CLK falling over 30 ns (18 ns from 20 to 80 %).
set lines [list "* zdg_clkinv_1, disable delay from a plain transient" [string trimright $header]]
lappend lines ".include $netlist" "vdd vdd 0 $vdd" "vclk clk 0 pwl(0 $vdd 30n $vdd 60n 0)"
lappend lines "vlow alow 0 $vdd" "vhigh ahigh 0 0"
lappend lines "xlow alow clk 0 0 vdd vdd ylow zdg_clkinv_1" "xhigh ahigh clk 0 0 vdd vdd yhigh zdg_clkinv_1"
lappend lines "clow ylow 0 2f" "chigh yhigh 0 2f"
lappend lines "glow vdd ylow vdd ylow [expr {1.0 / $pull}]" "ghigh yhigh 0 yhigh 0 [expr {1.0 / $pull}]"
lappend lines ".tran 0.5n 4u"
lappend lines ".meas tran low_to_z trig v(clk) val=[expr {0.5 * $vdd}] fall=1 targ v(ylow) val=[expr {0.1 * $vdd}] rise=1"
lappend lines ".meas tran high_to_z trig v(clk) val=[expr {0.5 * $vdd}] fall=1 targ v(yhigh) val=[expr {0.9 * $vdd}] fall=1"
lappend lines ".end"
set disable [write_deck [file join $scratch disable disable.spice] $lines]

# Output capacitance with the driver off, small signal: the mean of C(V) at
# the middle of five equal steps from 0 to vdd, which is charge over swing
# for a capacitance that depends on the voltage alone.
set lines [list "* zdg_clkinv_1, output capacitance with CLK low from ac runs" [string trimright $header]]
lappend lines ".include $netlist"
lappend lines "vvgnd vgnd 0 0" "vvnb vnb 0 0" "vvpb vpb 0 $vdd" "vvpwr vpwr 0 $vdd"
lappend lines "va a 0 0" "vclk clk 0 0" "vy y 0 dc 0 ac 1"
lappend lines "xdut a clk vgnd vnb vpb vpwr y zdg_clkinv_1" ".control"
set names {}
foreach level {0 1} {
    lappend lines "alter va dc = [expr {$level * $vdd}]"
    foreach k {0 1 2 3 4} {
        lappend lines "alter vy dc = [expr {($k + 0.5) / 5 * $vdd}]" "ac lin 1 1e6 1e6"
        lappend lines "let ac_${level}_$k = -imag(i(vy)) / (2 * pi * 1e6)" "print ac_${level}_$k"
        lappend names ac_${level}_$k
    }
}
lappend lines ".endc" ".end"
set small [write_deck [file join $scratch small small.spice] $lines]

try {
    ngspice::run [list [dict get $job deck] $disable $small] 2
    set figures [char::figures zdg_clkinv_1 $cell $corner $job]
} finally {
    set char::grids $saved
}
set plain [ngspice::measurements [file rootname $disable].log {low_to_z high_to_z}]
set ac [ngspice::measurements [file rootname $small].log $names]

set arcs [dict get $figures timing]
check "arcs in order" {lmap arc $arcs {list [dict get $arc from] [dict get $arc type] [dict exists $arc when]}} \
    {{A combinational 0} {CLK three_state_enable 0} {CLK three_state_disable 0}}
set off [lindex $arcs 2]

# the edges differ by more than 2, so a swapped edge fails as well as a factor of 2
check "leaving 1 is slower than leaving 0" {
    expr {[lindex [dict get $off cell_fall] 0 0] > 2 * [lindex [dict get $off cell_rise] 0 0]}
} 1
near "disable 0 to z against the plain transient" {lindex [dict get $off cell_rise] 0 0} \
    [expr {[dict get $plain low_to_z] * 1e9}] 0.02
near "disable 1 to z against the plain transient" {lindex [dict get $off cell_fall] 0 0} \
    [expr {[dict get $plain high_to_z] * 1e9}] 0.02

set greatest 0
foreach level {0 1} {
    set sum 0
    foreach k {0 1 2 3 4} {
        set sum [expr {$sum + [dict get $ac ac_${level}_$k]}]
    }
    set greatest [expr {max($greatest, $sum / 5 * 1e15)}]
}
foreach edge {rise fall} {
    near "Y ${edge}_capacitance with CLK low against the ac runs" {dict get $figures outputs Y ${edge}_capacitance} $greatest 0.02
}
check "Y keeps function and three_state" {
    list [dict get $figures outputs Y function] [dict get $figures outputs Y three_state]
} {!A !CLK}
