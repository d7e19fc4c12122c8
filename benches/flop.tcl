#!/usr/bin/env tclsh
# usage: tclsh benches/flop.tcl CELL INVERTER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
set bench::name flop

namespace eval flop {
    # probe slots in s, one try each
    variable probe_slots {1e-7 1e-6 1e-5 1e-4 1e-3 1e-2}
    variable master x
}

# D changes one slot after CLK falls and one slot before it rises
proc flop::sequence {slot} {
    set clk {}
    foreach {at level} {1 1 2 0 4 1 5 0 7 1} {
        lappend clk [expr {$at * $slot}] $level
    }
    set d [list [expr {3 * $slot}] 1 [expr {6 * $slot}] 0]
    return [dict create clk $clk d $d end [expr {8 * $slot}]]
}

proc flop::events {} {
    variable master
    return [list \
        [list tsu_rise d rise $master fall 3] \
        [list tco_rise clk rise q rise 4] \
        [list tsu_fall d fall $master rise 6] \
        [list tco_fall clk rise q fall 7]]
}

proc flop::vector {net} {
    variable master
    return [expr {$net eq $master ? "v(xdut.$net)" : "v($net)"}]
}

# 80 % of the way to the new level
proc flop::level {edge vdd} {
    return [expr {($edge eq "rise" ? 0.8 : 0.2) * $vdd}]
}

proc flop::pwl {edges ramp vdd} {
    set points [list 0 0]
    set level 0
    foreach {at next} $edges {
        lappend points [format %.9g $at] $level [format %.9g [expr {$at + $ramp}]] [expr {$next * $vdd}]
        set level [expr {$next * $vdd}]
    }
    return $points
}

proc flop::alter {source edges ramp vdd} {
    return "alter @$source\[pwl\] = \[ [flop::pwl $edges $ramp $vdd] \]"
}

proc flop::transient {sequence ramp vdd step data vectors} {
    set step [format %.6g $step]
    return [list [flop::alter vd [dict get $sequence d] $ramp $vdd] \
        [flop::alter vc [dict get $sequence clk] $ramp $vdd] \
        "tran $step [format %.6g [dict get $sequence end]] 0 $step" \
        "wrdata $data $vectors"]
}

proc flop::write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# use gear and an abstol below the 0.3 fA that the flop draws at ss, because
# trapezoidal integration leaves about 0.2 nA of ringing on quiet nodes
proc flop::circuit {title header netlist cell inverter flop_ports inverter_ports} {
    set supplies {vpwr drv vpb drv vgnd 0 vnb 0}
    set lines [list "* $title" ".include $header" ".include $netlist" ".option method=gear abstol=1e-18" ""]
    lappend lines "vdrv drv 0 {vdd}" "vflop fl 0 {vdd}" "vfgnd fg 0 0"
    lappend lines "vd ds 0 dc 0 pwl(0 0 1 0)" "vc cs 0 dc 0 pwl(0 0 1 0)"
    foreach {name in out} {xd1 ds dn xd2 dn d xc1 cs cn xc2 cn clk xload q ql} {
        lappend lines [bench::instance $name $inverter $inverter_ports [dict merge $supplies [list a $in y $out]]]
    }
    lappend lines [bench::instance xdut $cell $flop_ports {clk clk d d q q vpwr fl vpb fl vgnd fg vnb fg}]
    return $lines
}

# latency runs from the source edge, delay from the input pin at 80 %
proc flop::measure {waves slot vdd} {
    set result [dict create]
    foreach event [flop::events] {
        lassign $event name input input_edge output output_edge index
        set start [expr {$index * $slot}]
        set end [expr {$start + $slot}]
        set from [bench::edge $waves [flop::vector $input] [flop::level $input_edge $vdd] $input_edge $start $end]
        set to [bench::edge $waves [flop::vector $output] [flop::level $output_edge $vdd] $output_edge $from $end]
        set latency [expr {$to - $start}]
        if {$latency > 0.5 * $slot} {
            error [format "%s reaches 80 %% %.6g s after its source edge, more than half the slot of %.6g s" \
                [flop::vector $output] $latency $slot]
        }
        dict set result $name [list delay [expr {$to - $from}] latency $latency]
    }
    return $result
}

proc flop::probe_latency {folder slots vdd} {
    variable master
    set problems {}
    set names [lmap net [list d clk $master q] {flop::vector $net}]
    foreach slot $slots n [lsearch -all $slots *] {
        if {[catch {
            set waves [bench::read_waves [file join $folder probe_$n.dat] $names]
            set edges [flop::measure $waves $slot $vdd]
        } message]} {
            lappend problems "slot $slot s: $message"
            continue
        }
        return [tcl::mathfunc::max {*}[lmap {name edge} $edges {dict get $edge latency}]]
    }
    error "no try of the probe holds every edge:\n[join $problems \n]"
}

# states in the order reached, with Q = D in each
proc flop::static_plan {slot hold} {
    set t1 $slot
    set t2 [expr {$t1 + $hold}]
    set t3 [expr {$t2 + $hold}]
    set t4 [expr {$t3 + $slot + $hold}]
    set end [expr {$t4 + $hold}]
    return [dict create \
        clk [list $t1 1 $t2 0 [expr {$t3 + $slot}] 1 $t4 0] \
        d [list $t3 1] \
        end $end \
        states [lmap {state at d clk} [list dl_ch $t2 0 1 dl_cl $t3 0 0 dh_ch $t4 1 1 dh_cl $end 1 0] {
            list $state [expr {$at - $hold / 50.0}] $d $clk
        }]]
}

# read the current in vfgnd, because vflop also feeds the nwell through the
# 50 ohm body resistors of the models and carries about 1e-15 A of solver
# rounding at ss, several times what the flop draws
proc flop::static_power {waves plan hold vdd} {
    variable master
    set node [flop::vector $master]
    set power [dict create]
    foreach sample [dict get $plan states] {
        lassign $sample state at d clk
        set expected [dict create v(d) $d v(clk) $clk $node [expr {1 - $d}] v(q) $d]
        dict for {vector level} $expected {
            set value [bench::value_at $waves $vector $at]
            if {abs($value - $level * $vdd) > 0.1 * $vdd} {
                error [format "%s is %.4g V in state %s, %g V expected" $vector $value $state [expr {$level * $vdd}]]
            }
        }
        set current [bench::settled $waves i(vfgnd) $at [expr {$hold / 2.0}] 0.01]
        dict set power $state [expr {$vdd * $current * 1e12}]
    }
    return $power
}

# procedures only when sourced by a test
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

if {$argc != 2} {
    bench::fail "usage: tclsh benches/flop.tcl CELL INVERTER"
}
lassign $argv cell inverter

if {[catch {
    set header [file normalize [bench::environment SIGNOFF_HEADER]]
    set netlist [file normalize [bench::environment SIGNOFF_NETLIST]]
    set directory [file normalize [bench::environment SIGNOFF_DIR]]
    set vdd [bench::environment SIGNOFF_VDD]
    set flop_ports [ngspice::subckt_ports $netlist $cell]
    set inverter_ports [ngspice::subckt_ports $netlist $inverter]
    set nets [bench::subckt_nets $netlist $cell]
} message]} {
    bench::fail $message
}
if {![threshold::finite $vdd] || $vdd <= 0} {
    bench::fail "SIGNOFF_VDD is '$vdd'"
}
set master [flop::vector $flop::master]
set vectors [list v(d) v(clk) $master v(q)]
if {$flop::master ni $nets || $flop::master in [string tolower $flop_ports]} {
    bench::fail "$cell has no inner net $flop::master"
}

# probe
set folder [file join $directory probe]
file mkdir $folder
file delete -force {*}[glob -nocomplain -directory $folder *.dat]
if {[catch {
    set lines [flop::circuit "delay probe of $cell" $header $netlist $cell $inverter $flop_ports $inverter_ports]
} message]} {
    bench::fail $message
}
lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames"
foreach slot $flop::probe_slots n [lsearch -all $flop::probe_slots *] {
    lappend lines {*}[flop::transient [flop::sequence $slot] [expr {$slot / 100.0}] $vdd \
        [expr {$slot / 50.0}] [file join $folder probe_$n.dat] $vectors]
}
lappend lines ".endc" ".end"
set deck [flop::write_deck [file join $folder probe.spice] $lines]

if {[catch {
    bench::simulate $deck
    set latency [flop::probe_latency $folder $flop::probe_slots $vdd]
} message]} {
    bench::fail $message
}

# measurement
set slot [expr {4.0 * $latency}]
set ramp [expr {$slot / 100.0}]

# hold a static state 500000 slots, because inner nodes settle on leakage
# currents. The extracted flop was still 1 % off its final current 2 ms after
# an edge at tt (400 slots), and 5 % off 30 s after one at ss.
set hold [expr {500000.0 * $slot}]
set folder [file join $directory measure]
file mkdir $folder
file delete -force {*}[glob -nocomplain -directory $folder *.dat]
set delay_data [file join $folder delay.dat]
set static_data [file join $folder static.dat]
set sequence [flop::sequence $slot]
set plan [flop::static_plan $slot $hold]

set lines [flop::circuit "delay and static power of $cell" $header $netlist $cell $inverter $flop_ports $inverter_ports]
lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames"
lappend lines {*}[flop::transient $sequence $ramp $vdd [expr {$slot / 500.0}] $delay_data $vectors]
lappend lines {*}[flop::transient $plan $ramp $vdd [expr {$hold / 100.0}] $static_data "$vectors i(vfgnd)"]
lappend lines ".endc" ".end"
set deck [flop::write_deck [file join $folder flop.spice] $lines]

if {[catch {
    bench::simulate $deck
    set waves [bench::read_waves $delay_data $vectors]
    set edges [flop::measure $waves $slot $vdd]
} message]} {
    bench::fail $message
}

# static power
if {[catch {
    set waves [bench::read_waves $static_data [concat $vectors i(vfgnd)]]
    set power [flop::static_power $waves $plan $hold $vdd]
} message]} {
    bench::fail $message
}

foreach name {tsu_rise tsu_fall tco_rise tco_fall} {
    puts [format "%s_ns = %.6g" $name [expr {[dict get $edges $name delay] * 1e9}]]
}
foreach state {dl_cl dl_ch dh_cl dh_ch} {
    puts [format "static_%s_pw = %.6g" $state [dict get $power $state]]
}
