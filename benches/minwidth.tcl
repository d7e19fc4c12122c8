#!/usr/bin/env tclsh
# usage: tclsh benches/minwidth.tcl CELL

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root char specify.tcl]
source [file join $root char sequential.tcl]
set bench::name minwidth

namespace eval minwidth {
    # load on Q in fF, time steps per CLK to Q, CLK to Q delays after the edge
    variable load 4
    variable steps 1000
    variable window 3.0
}

proc minwidth::position {index value what} {
    set k [lsearch -exact -real $index $value]
    if {$k < 0} {
        error "$what of $value that is not in the index {$index} of its CLK to Q table"
    }
    return $k
}

# slews in ns, widths, constraints and CLK to Q at the load, by edge and point
proc minwidth::limits {path name clock data output load} {
    set cell [specify::cell_group [liberty::read $path] $name]
    set limits [dict create]

    set widths [liberty::timing $cell $clock min_pulse_width]
    lassign [liberty::vector_values [liberty::one $widths rise_constraint]] slews high
    lassign [liberty::vector_values [liberty::one $widths fall_constraint]] low_slews low
    if {$low_slews ne $slews} {
        error "$path: the high and low widths of $name have other slews"
    }
    dict set limits slews $slews
    dict set limits high $high
    dict set limits low $low

    foreach kind {setup hold} {
        set items [liberty::timing $cell $data ${kind}_rising]
        foreach edge {rise fall} {
            lassign [liberty::table_values [liberty::one $items ${edge}_constraint]] index1 index2 rows
            if {$index1 ne $slews || $index2 ne $slews} {
                error "$path: the $kind table of D $edge is not on the slews of the widths"
            }
            dict set limits $kind $edge $rows
        }
    }

    set arc [liberty::timing $cell $output rising_edge]
    foreach edge {rise fall} {
        lassign [liberty::table_values [liberty::one $arc cell_$edge]] index1 index2 rows
        set column [minwidth::position $index2 $load "$path: $name has a load"]
        dict set limits delay $edge [lmap slew $slews {
            lindex $rows [minwidth::position $index1 $slew "$path: $name has a clock slew"] $column
        }]
    }
    return $limits
}

# every slew pair, each D edge, D at setup before the edge or back at hold
# after it
proc minwidth::cases {limits} {
    set slews [dict get $limits slews]
    set cases {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set output [expr {($kind eq "setup") == ($edge eq "rise") ? "rise" : "fall"}]
            foreach data [lsearch -all $slews *] {
                foreach clock [lsearch -all $slews *] {
                    lappend cases [dict create kind $kind edge $edge output $output \
                        data_slew [lindex $slews $data] clock_slew [lindex $slews $clock] \
                        limit [lindex [dict get $limits $kind $edge] $data $clock] \
                        high [lindex [dict get $limits high] $clock] low [lindex [dict get $limits low] $clock] \
                        delay [lindex [dict get $limits delay $output] $clock] \
                        slower [tcl::mathfunc::max [lindex [dict get $limits delay rise] $clock] \
                            [lindex [dict get $limits delay fall] $clock]]]
                }
            }
        }
    }
    return $cases
}

# the old level stored, a long high phase, then one low and one high phase
# at the minimum widths, in s at 50 %
proc minwidth::plan {case} {
    dict with case {}
    set clock_ramp [sequential::ramp $clock_slew]
    set data_ramp [sequential::ramp $data_slew]
    set long [expr {3 * $slower * 1e-9 + 2 * $data_ramp}]
    set low_width [expr {$low * 1e-9}]
    set high_width [expr {$high * 1e-9}]
    set limit_time [expr {$limit * 1e-9}]
    set new [expr {$output eq "rise"}]

    set stored [expr {$clock_ramp + $data_ramp}]
    set falling [expr {$stored + $long}]
    set edge [expr {$falling + $low_width}]
    set closing [expr {$edge + $high_width}]
    if {$kind eq "setup"} {
        set data [list [list [expr {$edge - $limit_time}] $new]]
    } else {
        set data [list [list [expr {$stored + $long / 2}] $new] [list [expr {$edge + $limit_time}] [expr {!$new}]]]
    }
    set end [expr {$edge + $minwidth::window * $slower * 1e-9 + $clock_ramp}]
    set last [expr {max($closing, [lindex $data end 0])}]
    if {$end <= $last + $clock_ramp} {
        set end [expr {$last + $clock_ramp + $minwidth::window * $slower * 1e-9}]
    }
    return [dict create clock [list [list $stored 1] [list $falling 0] [list $edge 1] [list $closing 0]] \
        data $data old [expr {!$new}] new $new edge $edge end $end \
        clock_ramp $clock_ramp data_ramp $data_ramp step [expr {$delay * 1e-9 / $minwidth::steps}]]
}

proc minwidth::pwl {level events ramp vdd} {
    set edges [lmap event $events {
        lassign $event at next
        if {$at - $ramp / 2.0 <= 0} {
            error "an edge at [format %.6g $at] s starts before the run"
        }
        list $at $ramp $next
    }]
    set points [list 0 [expr {$level * $vdd}]]
    foreach {time value} [sequential::ramps $level $edges] {
        lappend points [format %.9g $time] [format %.6g [expr {$value * $vdd}]]
    }
    return $points
}

# deck of every case, one data file each
proc minwidth::deck {path title header netlist cell ports cases vdd folder} {
    set lines [list "* $title" ".include $header" ".include $netlist" ""]
    lappend lines "vpwr vpwr 0 {vdd}" "vclk clk 0 dc 0 pwl(0 0 1 0)" "vd d 0 dc 0 pwl(0 0 1 0)"
    lappend lines [bench::instance xdut $cell $ports {clk clk d d q q vpwr vpwr vpb vpwr vgnd 0 vnb 0}]
    lappend lines "cl q 0 [expr {$minwidth::load * 1e-15}]"
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames"
    set files {}
    foreach case $cases n [lsearch -all $cases *] {
        set plan [minwidth::plan $case]
        dict with plan {}
        set clock_points [minwidth::pwl 0 $clock $clock_ramp $vdd]
        set data_points [minwidth::pwl $old $data $data_ramp $vdd]
        lappend lines "alter @vclk\[pwl\] = \[ $clock_points [format %.9g $end] [lindex $clock_points end] \]"
        lappend lines "alter @vd\[dc\] = [lindex $data_points 1]"
        lappend lines "alter @vd\[pwl\] = \[ $data_points [format %.9g $end] [lindex $data_points end] \]"
        lappend lines "tran [format %.6g $step] [format %.9g $end] 0 [format %.6g $step]"
        set file [file join $folder case_$n.dat]
        lappend lines "wrdata $file v(clk) v(q)" "destroy all"
        lappend files $file
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $files
}

# CLK to Q of one case in s, or lost
proc minwidth::measure {waves case vdd} {
    set plan [minwidth::plan $case]
    set half [expr {0.5 * $vdd}]
    set edge [dict get $plan edge]
    set output [dict get $case output]
    set clock {}
    foreach crossing [bench::crossings $waves v(clk) $half] {
        lassign $crossing at direction
        if {$direction eq "rise" && abs($at - $edge) <= [dict get $plan clock_ramp] / 2} {
            lappend clock $at
        }
    }
    if {[llength $clock] != 1} {
        error "CLK rises through $half V [llength $clock] times near [format %.6g $edge] s, once expected"
    }
    set crossings [lmap crossing [bench::crossings $waves v(q) $half] {
        expr {[lindex $crossing 0] > $clock ? $crossing : [continue]}
    }]
    set final [lindex [bench::column $waves v(q)] end]
    set rail [expr {$output eq "rise" ? $vdd : 0.0}]
    if {[llength $crossings] != 1 || [lindex $crossings 0 1] ne $output || abs($final - $rail) > 0.1 * $vdd} {
        return lost
    }
    return [expr {[lindex $crossings 0 0] - $clock}]
}

proc minwidth::name {case} {
    dict with case {}
    return "$kind of D $edge at $data_slew ns, CLK $clock_slew ns"
}

# lost count and the greatest CLK to Q over its table among the stored cases
proc minwidth::summary {results} {
    set lost 0
    set worst {}
    foreach result $results {
        lassign $result case delay
        if {$delay eq "lost"} {
            incr lost
            continue
        }
        set ratio [expr {$delay * 1e9 / [dict get $case delay]}]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    return [list $lost $worst]
}

# procedures only when sourced by a test
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

if {$argc != 1} {
    bench::fail "usage: tclsh benches/minwidth.tcl CELL"
}
set cell [lindex $argv 0]

if {[catch {
    set header [file normalize [bench::environment SIGNOFF_HEADER]]
    set netlist [file normalize [bench::environment SIGNOFF_NETLIST]]
    set directory [file normalize [bench::environment SIGNOFF_DIR]]
    set vdd [bench::environment SIGNOFF_VDD]
    set corner [bench::environment SIGNOFF_CORNER]
    set ports [ngspice::subckt_ports $netlist $cell]
    set liberty [file join $root lib zipdelaygen__$corner.lib]
    set limits [minwidth::limits $liberty $cell CLK D Q $minwidth::load]
    set cases [minwidth::cases $limits]
} message]} {
    bench::fail $message
}
if {![threshold::finite $vdd] || $vdd <= 0} {
    bench::fail "SIGNOFF_VDD is '$vdd'"
}

set folder [file join $directory minwidth]
file mkdir $folder
file delete -force {*}[glob -nocomplain -directory $folder *.dat]
set deck [file join $folder minwidth.spice]
if {[catch {
    set files [minwidth::deck $deck "$cell at minimum clock widths, $corner" $header $netlist $cell $ports $cases $vdd $folder]
    bench::simulate $deck
    set results {}
    foreach case $cases file $files {
        set delay [minwidth::measure [bench::read_waves $file {v(clk) v(q)}] $case $vdd]
        lappend results [list $case $delay]
    }
} message]} {
    bench::fail $message
}

foreach result $results {
    lassign $result case delay
    if {$delay eq "lost"} {
        puts "[minwidth::name $case]: D lost"
    } else {
        puts [format "%s: CLK to Q %.4g ns against %.4g ns" [minwidth::name $case] [expr {$delay * 1e9}] [dict get $case delay]]
    }
}
lassign [minwidth::summary $results] lost worst
puts "lost = $lost"
if {$worst ne ""} {
    puts [format "delay_ratio = %.4f" $worst]
}
