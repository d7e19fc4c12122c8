source [file join $root benches bench.tcl]
source [file join $root char toml.tcl]

# second simulation of the flop bench: a plain deck with ngspice's own meas
# at 80 %, on the extracted zdg_dfc2_1 and zdg_inv_1 at tt_027C_0v50
set typical [lindex [toml::get [toml::read [file join $root signoff zipdelaygen.limits.toml]] corner] 0]
check "corner of the header" {dict get $typical name} tt_027C_0v50
set folder [file join $root build test_flop_second]
file delete -force $folder
file mkdir [file join $folder bench]
set header [file join $folder header.spice]
set netlist [file join $folder cells.spice]
set channel [open $header w]
puts -nonewline $channel [ngspice::header $typical gmin=1e-18 $env(PDK_ROOT)]
close $channel
set channel [open $netlist w]
foreach cell {zdg_dfc2_1 zdg_inv_1} {
    set input [open [extracted $cell] r]
    puts $channel [read $input]
    close $input
}
close $channel

set result [bench_child [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_DIR [file join $folder bench] SIGNOFF_VDD 0.5] tclsh [file join $root benches flop.tcl] zdg_dfc2_1 zdg_inv_1]
# D changes at 15 and 30 us, CLK rises at 5, 20 and 35 us; then D low is
# held from 10 us to 20 ms with CLK low, and D high from 20.02 to 40 ms with
# CLK high. Gear, as in the bench, because trapezoidal integration leaves
# ringing currents far above the leakage. The current is read at VDD, where
# the bench reads it at the flop's ground.
set deck [file join $folder flop.spice]
set channel [open $deck w]
puts $channel "* flop delay and static power, second simulation"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel ".option method=gear"
puts $channel "vdrv drv 0 0.5"
puts $channel "vflop fl 0 0.5"
puts $channel "vd ds 0 dc 0 pwl(0 0 15u 0 15.01u 0.5 30u 0.5 30.01u 0)"
puts $channel "vc cs 0 dc 0 pwl(0 0 5u 0 5.01u 0.5 10u 0.5 10.01u 0 20u 0 20.01u 0.5 25u 0.5 25.01u 0 35u 0 35.01u 0.5)"
puts $channel "xd1 ds 0 0 drv drv dn zdg_inv_1"
puts $channel "xd2 dn 0 0 drv drv d zdg_inv_1"
puts $channel "xc1 cs 0 0 drv drv cn zdg_inv_1"
puts $channel "xc2 cn 0 0 drv drv clk zdg_inv_1"
puts $channel "xdut clk d 0 0 fl fl q zdg_dfc2_1"
puts $channel "xload q 0 0 drv drv ql zdg_inv_1"
puts $channel ".control"
puts $channel "tran 5n 40u 0 5n"
puts $channel "meas tran tsu_rise trig v(d) val=0.4 rise=1 targ v(xdut.x) val=0.1 fall=1"
puts $channel "meas tran tco_rise trig v(clk) val=0.4 td=19u rise=1 targ v(q) val=0.4 td=19u rise=1"
puts $channel "meas tran tsu_fall trig v(d) val=0.1 fall=1 targ v(xdut.x) val=0.4 td=29u rise=1"
puts $channel "meas tran tco_fall trig v(clk) val=0.4 td=34u rise=1 targ v(q) val=0.1 td=34u fall=1"
puts $channel "alter @vd\[pwl\] = \[ 0 0 20.01m 0 20.01001m 0.5 \]"
puts $channel "alter @vc\[pwl\] = \[ 0 0 5u 0 5.01u 0.5 10u 0.5 10.01u 0 20.02m 0 20.02001m 0.5 \]"
puts $channel "tran 200u 40m 0 200u"
puts $channel "meas tran current_dl_cl find i(vflop) at=20m"
puts $channel "meas tran current_dh_ch find i(vflop) at=40m"
puts $channel ".endc"
puts $channel ".end"
close $channel
ngspice::run [list $deck] 1
set measured [ngspice::measurements [file join $folder flop.log] \
    {tsu_rise tco_rise tsu_fall tco_fall current_dl_cl current_dh_ch}]

foreach name {tsu_rise tsu_fall tco_rise tco_fall} {
    near "$name against meas" {bench_figure $result ${name}_ns} [expr {[dict get $measured $name] * 1e9}] 0.02
}
foreach state {dl_cl dh_ch} {
    near "static $state against the plain transient" {bench_figure $result static_${state}_pw} \
        [expr {-0.5 * [dict get $measured current_$state] * 1e12}] 0.02
}

# static power beside the Liberty leakage of the same state, from the
# committed tt Liberty; with Q = D each bench state is one `when` of the cell
set channel [open [file join $root lib zipdelaygen__tt_027C_0v50.lib] r]
set liberty [read $channel]
close $channel
set start [string first {cell ("zdg_dfc2_1")} $liberty]
check "flop in the tt Liberty" {expr {$start >= 0}} 1
set leakage [dict create]
foreach {- value when} [regexp -all -inline {leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";} [string range $liberty $start end]] {
    if {![dict exists $leakage $when]} {
        dict set leakage $when $value
    }
}
foreach {state when} {dl_cl !CLK&!D&!Q dl_ch CLK&!D&!Q dh_cl !CLK&D&Q dh_ch CLK&D&Q} {
    near "static $state beside the Liberty leakage $when" {bench_figure $result static_${state}_pw} \
        [dict get $leakage $when] 0.03
}
check "D states apart by more than the tolerance" {
    expr {abs([dict get $leakage CLK&D&Q] / [dict get $leakage CLK&!D&!Q] - 1) > 0.06}
} 1
