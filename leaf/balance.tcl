#!/usr/bin/env tclsh
# usage: tclsh leaf/balance.tcl

namespace eval balance {
    # p-diffusion strip in nm, on the 5 nm grid
    variable end_contact 285
    variable contact_pitch 280
    variable gate 225
    variable edge 135
    variable site 460

    variable row_height 2.38
    variable data_fingers 3
    variable enable_sites 5
}

# gates and contacts of the clocked-inverter strip with k clock fingers; the
# data and clock fingers share the contact on X
proc balance::cinv_strip {k} {
    variable data_fingers
    if {![string is integer -strict $k] || $k < 1} {
        error "clock fingers must be a whole number of at least 1, not '$k'"
    }
    set gates [expr {$data_fingers + $k}]
    return [list $gates [expr {$gates + 1}]]
}

# strip length in um
proc balance::strip_length {gates contacts} {
    variable end_contact
    variable contact_pitch
    variable gate
    set nm [expr {2 * $end_contact + ($contacts - 2) * $contact_pitch + $gates * $gate}]
    return [expr {$nm / 1000.0}]
}

# Sites are counted in whole nanometres, because a strip that ends exactly on
# a site boundary would round up to the next site in floating point.
proc balance::sites {length} {
    variable edge
    variable site
    if {![string is double -strict $length] || $length <= 0} {
        error "strip length must be a positive number of um, not '$length'"
    }
    set nm [expr {int(round($length * 1000.0)) + 2 * $edge}]
    return [expr {($nm + $site - 1) / $site}]
}

proc balance::cinv_sites {k} {
    return [balance::sites [balance::strip_length {*}[balance::cinv_strip $k]]]
}

# zdg_clkinv_1: the leaf and the enable inverter
proc balance::cinv_area {k} {
    variable enable_sites
    variable site
    variable row_height
    set sites [expr {[balance::cinv_sites $k] + $enable_sites}]
    return [expr {$sites * $site / 1000.0 * $row_height}]
}

# rows {k product_tt product_ss}; both corners must favour the same k
proc balance::choose {rows} {
    if {[llength $rows] == 0} {
        error "no clock-finger counts to choose from"
    }
    set best {}
    foreach column {1 2} {
        set pick {}
        foreach row $rows {
            if {$pick eq "" || [lindex $row $column] < $smallest} {
                set pick [lindex $row 0]
                set smallest [lindex $row $column]
            }
        }
        lappend best $pick
    }
    lassign $best typical slow
    if {$typical != $slow} {
        error "the corners disagree: k = $typical at tt, k = $slow at ss"
    }
    return $typical
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root char toml.tcl]
set bench::name balance

if {$argc > 0} {
    bench::fail "usage: tclsh leaf/balance.tcl"
}

set corner_name tt_027C_0v50
set slow_name ss_n40C_0v50
set config [file join $root signoff zipdelaygen.toml]
set limits [file join $root signoff zipdelaygen.limits.toml]
set work [file join $root build balance]
set sizes_file [file join $root leaf sizes.tcl]

set length 0.225
set nmos_width 0.45
set pmos_fingers 3
set first_width 0.420
set last_width 0.550
set width_step 0.005
set input_step 0.0005
set clock_fingers {1 2 3}

# delay bench, in time units of each corner; the slow corner is about 100
# times slower
set time_units {tt_027C_0v50 1e-9 ss_n40C_0v50 100e-9}
set ramp_units 20
set half_units 5000
set half_steps 2500
set loads 4

# models and supply of both corners, as the sign-off writes them
if {[catch {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set options [toml::get [toml::read $config] spice options]
    set corners [toml::get [toml::read $limits] corner]
    foreach name [list $corner_name $slow_name] {
        set found ""
        foreach entry $corners {
            if {[dict get $entry name] eq $name} {
                set found $entry
            }
        }
        if {$found eq ""} {
            error "no corner $name in $limits"
        }
        set headers($name) [ngspice::header $found $options $env(PDK_ROOT)]
        set supply($name) [dict get $found vdd]
    }
    set header_text $headers($corner_name)
    set vdd $supply($corner_name)
    if {$supply($slow_name) != $vdd} {
        error "corners $corner_name and $slow_name have different supplies"
    }
} message]} {
    bench::fail $message
}

set widths {}
set count [expr {int(round(($last_width - $first_width) / $width_step))}]
for {set i 0} {$i <= $count} {incr i} {
    lappend widths [format %.3f [expr {$first_width + $i * $width_step}]]
}

# device lines
proc inverter {name a y width} {
    global nmos_width pmos_fingers length
    set lines [list "XN$name $y $a 0 0 sky130_fd_pr__nfet_01v8_lvt w=$nmos_width l=$length"]
    for {set finger 1} {$finger <= $pmos_fingers} {incr finger} {
        lappend lines "XP${name}_$finger $y $a vdd vdd sky130_fd_pr__pfet_01v8 w=$width l=$length"
    }
    return $lines
}

# clock on: CLK at vdd, CLKN at ground
proc clocked_inverter {name a y width k} {
    global nmos_width length
    set lines [list "XNC$name $y vdd n$name 0 sky130_fd_pr__nfet_01v8_lvt w=$nmos_width l=$length"]
    lappend lines "XNA$name n$name $a 0 0 sky130_fd_pr__nfet_01v8_lvt w=$nmos_width l=$length"
    for {set finger 1} {$finger <= $balance::data_fingers} {incr finger} {
        lappend lines "XPA${name}_$finger x$name $a vdd vdd sky130_fd_pr__pfet_01v8 w=$width l=$length"
    }
    for {set finger 1} {$finger <= $k} {incr finger} {
        lappend lines "XPC${name}_$finger $y 0 x$name vdd sky130_fd_pr__pfet_01v8 w=$width l=$length"
    }
    return $lines
}

proc write_deck {path title header lines} {
    set channel [open $path w]
    puts $channel $title
    puts -nonewline $channel $header
    puts $channel ""
    puts $channel [join $lines \n]
    close $channel
}

# driver and fan-out of four around each clocked inverter, both edges in one window
proc delay_benches {corner picks} {
    global time_units ramp_units half_units half_steps loads pmos_width vdd
    set unit [dict get $time_units $corner]
    set ramp [expr {$ramp_units * $unit}]
    set half [expr {$half_units * $unit}]
    set step [expr {$half / $half_steps}]
    set level [expr {$vdd / 2.0}]

    set lines [list "" "Vramp ramp 0 pwl(0 0 [format %g $ramp] $vdd [format %g $half] $vdd\
        [format %g [expr {$half + $ramp}]] 0)"]
    set control [list "tran [format %g $step] [format %g [expr {2 * $half}]] 0 [format %g $step]"]
    set names {}
    foreach k [dict keys $picks] {
        lappend lines ""
        lappend lines {*}[inverter d$k ramp a$k $pmos_width]
        lappend lines {*}[clocked_inverter c$k a$k y$k [dict get $picks $k] $k]
        for {set load 1} {$load <= $loads} {incr load} {
            lappend lines {*}[inverter l${k}_$load y$k z${k}_$load $pmos_width]
        }
        lappend control "meas tran rise_$k trig v(a$k) val=$level fall=1 targ v(y$k) val=$level rise=1"
        lappend control "meas tran fall_$k trig v(a$k) val=$level rise=1 targ v(y$k) val=$level fall=1"
        lappend control "meas tran high_$k find v(y$k) at=[format %g [expr {$half - $step}]]"
        lappend control "meas tran low_$k find v(y$k) at=[format %g [expr {2 * $half - $step}]]"
        lappend names rise_$k fall_$k high_$k low_$k
    }
    return [list $lines $control $names]
}

# rise and fall delay in s from a delay deck's log
proc read_delays {log names k} {
    global vdd
    set values [ngspice::measurements $log $names]
    foreach {name rail} [list high_$k $vdd low_$k 0.0] {
        set final [dict get $values $name]
        if {abs($final - $rail) > 0.02 * $vdd} {
            error "output not settled at the end of its half window ($final V) in [file rootname $log].spice"
        }
    }
    return [list [dict get $values rise_$k] [dict get $values fall_$k]]
}

proc end_of_sweep {pick} {
    global widths
    return [expr {$pick == [lindex $widths 0] || $pick == [lindex $widths end]}]
}

# decks
# Every width gets its own inverter on the common input, so one dc sweep in
# one ngspice process covers a whole table. The clocked inverters have a deck
# of their own, because a larger matrix moves the inverter thresholds in the
# sixth digit.
file mkdir $work
set deck [file join $work balance.spice]
set lines [list "" "Vdd vdd 0 {vdd}" "Vin in 0 0"]
foreach width $widths i [lsearch -all $widths *] {
    lappend lines "" {*}[inverter $i in y$i $width]
}
lappend lines "" ".control" "dc Vin 0 $vdd $input_step"
foreach width $widths i [lsearch -all $widths *] {
    set data [file join $work w$width.dat]
    file delete -force $data
    lappend lines "wrdata $data v(y$i)"
}
lappend lines ".endc" ".end"
write_deck $deck "* inverter balance, pMOS finger width swept" $header_text $lines

set cinv_deck [file join $work cinv.spice]
set lines [list "" "Vdd vdd 0 {vdd}" "Vin in 0 0"]
foreach k $clock_fingers {
    foreach width $widths i [lsearch -all $widths *] {
        lappend lines "" {*}[clocked_inverter c${k}_$i in y${k}_$i $width $k]
    }
}
lappend lines "" ".control" "dc Vin 0 $vdd $input_step"
foreach k $clock_fingers {
    foreach width $widths i [lsearch -all $widths *] {
        set data [file join $work k${k}_w$width.dat]
        file delete -force $data
        lappend lines "wrdata $data v(y${k}_$i)"
    }
}
lappend lines ".endc" ".end"
write_deck $cinv_deck "* clocked-inverter balance, pMOS finger width swept, clock on" $header_text $lines

# run
if {[catch {ngspice::run [list $deck $cinv_deck] 2} times]} {
    bench::fail $times
}
set seconds [dict get $times $deck]

# thresholds
set points [expr {int(round($vdd / $input_step)) + 1}]
proc sweep_threshold {data} {
    global points vdd
    set pairs [threshold::read_wrdata $data]
    if {[llength $pairs] != $points} {
        error "$data holds [llength $pairs] points, $points expected"
    }
    return [list $pairs [threshold::find $pairs $vdd]]
}

set rows {}
foreach width $widths {
    set data [file join $work w$width.dat]
    if {[catch {
        lassign [sweep_threshold $data] pairs vm
    } message]} {
        bench::fail "width $width: $message"
    }
    lappend rows [list $width $vm]

    # output with the input held at vdd/2, as in the thesis bench
    set index [expr {int(round($vdd / 2.0 / $input_step))}]
    lassign [lindex $pairs $index] vin vout
    if {abs($vin - $vdd / 2.0) > $input_step / 4.0} {
        bench::fail "width $width: no sweep point at vdd/2"
    }
    set held_output($width) $vout
}

puts [format "%-10s %-13s %-12s %s" width_um threshold_v offset_pct vout_at_half_v]
foreach row $rows {
    lassign $row width vm
    puts [format "%-10s %-13.6f %-+12.3f %.6f" $width $vm [threshold::offset $vm $vdd] $held_output($width)]
}

lassign [threshold::nearest $rows [expr {$vdd / 2.0}]] pick pick_vm
set pick_offset [threshold::offset $pick_vm $vdd]
puts [format "pick %s um, threshold %.6f V, offset %+.3f %%, ngspice %.1f s" \
    $pick $pick_vm $pick_offset $seconds]
if {[end_of_sweep $pick]} {
    puts stderr "balance: the pick lies at the end of the sweep, so the balance may lie outside it"
}
set pmos_width $pick

# clocked-inverter thresholds
foreach k $clock_fingers {
    set cinv_rows($k) {}
    foreach width $widths {
        if {[catch {
            lassign [sweep_threshold [file join $work k${k}_w$width.dat]] pairs vm
        } message]} {
            bench::fail "clocked inverter, k = $k, width $width: $message"
        }
        lappend cinv_rows($k) [list $width $vm]
    }
}

puts ""
set line [format %-10s width_um]
foreach k $clock_fingers {
    append line [format " %-14s" k${k}_threshold_v]
}
puts [string trimright $line]
foreach width $widths i [lsearch -all $widths *] {
    set line [format %-10s $width]
    foreach k $clock_fingers {
        append line [format " %-14.6f" [lindex $cinv_rows($k) $i 1]]
    }
    puts [string trimright $line]
}

# The sweep stops at 0.55 um even where a clocked inverter balances past it,
# because a wider pfet_01v8 finger at this length carries less current.
set picks [dict create]
foreach k $clock_fingers {
    lassign [threshold::nearest $cinv_rows($k) [expr {$vdd / 2.0}]] width vm
    dict set picks $k $width
    set study($k,width) $width
    set study($k,vm_tt) $vm
    set study($k,at_end) [end_of_sweep $width]
    puts [format "k = %d: pick %s um, threshold %.6f V, offset %+.3f %%" \
        $k $width $vm [threshold::offset $vm $vdd]]
    if {$study($k,at_end)} {
        puts stderr "balance: k = $k: the pick lies at the end of the sweep, so the balance may lie outside it"
    }
}

# delay at tt, slow-corner threshold and delay at ss
set typical_deck [file join $work delay_tt.spice]
lassign [delay_benches $corner_name $picks] lines control typical_names
write_deck $typical_deck "* clocked-inverter delay, fan-out of four, $corner_name" $headers($corner_name) \
    [list "Vdd vdd 0 {vdd}" {*}$lines "" ".control" {*}$control ".endc" ".end"]

set slow_deck [file join $work slow.spice]
set lines [list "Vdd vdd 0 {vdd}" "Vin in 0 0"]
set dc_control [list "dc Vin 0 $vdd $input_step"]
foreach k $clock_fingers {
    lappend lines "" {*}[clocked_inverter s$k in sy$k [dict get $picks $k] $k]
    set data [file join $work ss_k$k.dat]
    file delete -force $data
    lappend dc_control "wrdata $data v(sy$k)"
}
lassign [delay_benches $slow_name $picks] delay_lines control slow_names
write_deck $slow_deck "* clocked-inverter threshold and delay, $slow_name" $headers($slow_name) \
    [list {*}$lines {*}$delay_lines "" ".control" {*}$dc_control {*}$control ".endc" ".end"]

set started [clock milliseconds]
if {[catch {ngspice::run [list $typical_deck $slow_deck] 2} message]} {
    bench::fail $message
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

foreach k $clock_fingers {
    if {[catch {
        lassign [sweep_threshold [file join $work ss_k$k.dat]] pairs study($k,vm_ss)
        lassign [read_delays [file rootname $typical_deck].log $typical_names $k] study($k,rise_tt) study($k,fall_tt)
        lassign [read_delays [file rootname $slow_deck].log $slow_names $k] study($k,rise_ss) study($k,fall_ss)
    } message]} {
        bench::fail "clocked inverter, k = $k: $message"
    }
}

# delay times area
set products {}
foreach k $clock_fingers {
    set study($k,delay_tt) [expr {($study($k,rise_tt) + $study($k,fall_tt)) / 2.0 * 1e9}]
    set study($k,delay_ss) [expr {($study($k,rise_ss) + $study($k,fall_ss)) / 2.0 * 1e6}]
    set study($k,leaf_sites) [balance::cinv_sites $k]
    set study($k,sites) [expr {$study($k,leaf_sites) + $balance::enable_sites}]
    set study($k,area) [balance::cinv_area $k]
    set study($k,product_tt) [expr {$study($k,delay_tt) * $study($k,area)}]
    set study($k,product_ss) [expr {$study($k,delay_ss) * $study($k,area)}]
    lappend products [list $k $study($k,product_tt) $study($k,product_ss)]
}

puts ""
puts [format "%-2s %-9s %-10s %-10s %-16s %-16s %-6s %-9s %-11s %s" k width_um vm_tt_v vm_ss_v \
    rise/fall_tt_ns rise/fall_ss_us sites area_um2 tt_ns_um2 ss_us_um2]
foreach k $clock_fingers {
    puts [format "%-2d %-9s %-10.6f %-10.6f %-16s %-16s %-6s %-9.3f %-11.0f %.1f" $k $study($k,width) \
        $study($k,vm_tt) $study($k,vm_ss) \
        [format %.1f/%.1f [expr {$study($k,rise_tt) * 1e9}] [expr {$study($k,fall_tt) * 1e9}]] \
        [format %.2f/%.2f [expr {$study($k,rise_ss) * 1e6}] [expr {$study($k,fall_ss) * 1e6}]] \
        $study($k,leaf_sites)+$balance::enable_sites $study($k,area) $study($k,product_tt) $study($k,product_ss)]
}
if {[catch {balance::choose $products} chosen]} {
    bench::fail $chosen
}
puts [format "clock fingers %d, width %s um, ngspice %.1f s" $chosen $study($chosen,width) $seconds]

# sizes
set command [concat tclsh [file join leaf [file tail [info script]]] $argv]
set temporary $sizes_file.new
set channel [open $temporary w]
puts $channel "# generated by leaf/balance.tcl, which must be rerun rather than this file edited"
puts $channel "# run: $command, [exec date]"
puts $channel [format "# threshold %.6f V (%+.3f %% of vdd/2) at %s" $pick_vm $pick_offset $corner_name]
foreach k $clock_fingers {
    set fingers [expr {$k == 1 ? "1 clock finger" : "$k clock fingers"}]
    set where [expr {$study($k,at_end) ? " at the end of the sweep" : ""}]
    puts $channel [format "# clocked inverter, %s: %s um%s, threshold %.6f V at %s and %.6f V at %s" \
        $fingers $study($k,width) $where $study($k,vm_tt) $corner_name $study($k,vm_ss) $slow_name]
    puts $channel [format "#   delay %.1f/%.1f ns (rise/fall) at tt and %.2f/%.2f us at ss, %d sites, %.3f um2,\
        delay times area %.0f ns um2 at tt and %.1f us um2 at ss" \
        [expr {$study($k,rise_tt) * 1e9}] [expr {$study($k,fall_tt) * 1e9}] \
        [expr {$study($k,rise_ss) * 1e6}] [expr {$study($k,fall_ss) * 1e6}] \
        $study($k,sites) $study($k,area) $study($k,product_tt) $study($k,product_ss)]
}
set fingers [expr {$chosen == 1 ? "1 clock finger" : "$chosen clock fingers"}]
puts $channel "# $fingers chosen, with the smallest delay times area at both corners"
puts $channel ""
puts $channel "set sizes(length) $length"
puts $channel "set sizes(nmos_width) $nmos_width"
puts $channel "set sizes(pmos_fingers) $pmos_fingers"
puts $channel "set sizes(pmos_width) $pick"
# The netlists compare as text, and the committed ones carry 0.55, not 0.550.
puts $channel "set sizes(cinv_pmos_width) [expr {double($study($chosen,width))}]"
puts $channel "set sizes(cinv_clock_fingers) $chosen"
close $channel
file rename -force $temporary $sizes_file
puts "wrote [file join leaf [file tail $sizes_file]]"
