#!/usr/bin/env tclsh
# usage: tclsh char/convergence.tcl --netlists DIR --config FILE --limits FILE --lib DIR --out FILE [--jobs N]

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here specify.tcl]

namespace eval convergence {}

# widths in s at the middle clock slew of a Liberty file
proc convergence::widths {path name} {
    set cell [specify::cell_group [liberty::read $path] $name]
    set items [liberty::timing $cell [dict get [sequential::pins $name [cells::get $name]] clock] min_pulse_width]
    set widths [dict create]
    foreach {table kind} {rise_constraint high fall_constraint low} {
        lassign [liberty::vector_values [liberty::one $items $table]] index values
        dict set widths $kind [expr {[lindex $values [expr {[llength $index] / 2}]] * 1e-9}]
    }
    return [dict create 0 $widths]
}

# constraint search decks at the middle point of a corner, in a clock at the
# Liberty's widths
proc convergence::decks {name corner header netlist folder widths} {
    set grid [char::grid $corner]
    lassign [char::middle $grid] slew load
    dict set ::char::grids [dict get $corner name] slews [list [lindex [dict get $grid slews] $slew]]
    dict set ::char::grids [dict get $corner name] loads [list [lindex [dict get $grid loads] $load]]
    set cell [cells::get $name]
    set job [sequential::deck $name $cell $corner $header $netlist $folder {delay}]
    ngspice::run [list [dict get $job deck]] 1
    set grid [char::grid $corner]
    set references [sequential::references $name [char::measurements $job] $grid]
    set jobs {}
    dict for {group members} [sequential::groups [sequential::searches $grid $references constraints $widths]] {
        lappend jobs [sequential::search_deck $name $cell $corner $header $netlist $folder $group $members]
    }
    return $jobs
}

# the same decks at a tenth of every time step
proc convergence::finer {jobs folder} {
    set finer {}
    foreach job $jobs {
        set channel [open [dict get $job deck] r]
        set text [read $channel]
        close $channel
        set lines [lmap line [split $text \n] {
            if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop limit]} {
                set line "tran [char::value [expr {$step / 10}]] $stop 0 [char::value [expr {$limit / 10}]]"
            }
            set line
        }]
        set path [file join $folder [file tail [dict get $job deck]]]
        char::write $path $lines
        lappend finer [dict replace $job deck $path]
    }
    return $finer
}

# search and value in ns by kind and D edge
proc convergence::found {name jobs} {
    set values [sequential::found $name $jobs]
    set result [dict create]
    foreach job $jobs {
        foreach search [dict get $job searches] {
            set keys [lmap key {kind edge row column} {dict get $search $key}]
            dict set result [join [lrange $keys 0 1] _] [list $search [dict get $values {*}$keys]]
        }
    }
    return $result
}

# a rerun agrees within one last bracket and 1 % of CLK to Q, in ns
proc convergence::within {search value other} {
    set allowed [expr {([dict get $search last] + 0.01 * [dict get $search delay]) * 1e9}]
    return [list [expr {abs($value - $other) <= $allowed}] $allowed]
}

proc convergence::main {arguments} {
    set options [dict create --jobs 2]
    foreach {key value} $arguments {
        if {$key ni {--netlists --config --limits --lib --out --jobs}} {
            error "usage: tclsh char/convergence.tcl --netlists DIR --config FILE --limits FILE --lib DIR --out FILE \[--jobs N\]"
        }
        dict set options $key $value
    }
    foreach key {--netlists --config --limits --lib --out} {
        if {![dict exists $options $key]} {
            error "no $key given"
        }
    }
    set name zdg_dfc2_1
    set ::sequential::points {0}
    set spice [toml::get [toml::read [dict get $options --config]] spice options]
    set corners [toml::get [toml::read [dict get $options --limits]] corner]
    set netlist [char::netlist [dict get $options --netlists] $name]
    set work [file join build convergence]
    file delete -force $work

    # normal and finer step at ss, and a deadline of four CLK to Q at both corners
    set runs {}
    set decks {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set header [ngspice::header $corner $spice $::env(PDK_ROOT)]
        set widths [convergence::widths [file join [dict get $options --lib] zipdelaygen__$corner_name.lib] $name]
        set saved [list $::char::grids $::sequential::push_out $::sequential::history_share]
        set normal [convergence::decks $name $corner $header $netlist [file join $work $corner_name normal] $widths]
        set ::sequential::push_out 3.0
        set ::sequential::history_share 0.0
        set boundary [convergence::decks $name $corner $header $netlist [file join $work $corner_name boundary] $widths]
        lassign $saved ::char::grids ::sequential::push_out ::sequential::history_share
        dict set runs $corner_name normal $normal
        dict set runs $corner_name boundary $boundary
        lappend decks {*}[lmap job [concat $normal $boundary] {dict get $job deck}]
        if {$corner_name eq "ss_n40C_0v50"} {
            set finer [convergence::finer $normal [file join $work $corner_name finer]]
            dict set runs $corner_name finer $finer
            lappend decks {*}[lmap job $finer {dict get $job deck}]
        }
    }
    ngspice::run $decks [dict get $options --jobs]

    set commit [string trim [exec git rev-parse --short HEAD]]
    set lines [list "Flip-flop search study" "======================" ""]
    lappend lines "Written by char/convergence.tcl (\`\`make convergence\`\`) at commit $commit, with the Liberty widths of lib/ and the extracted zdg_dfc2_1. Each search is the one of \`\`make lib\`\` at the middle point (4 fF), in a clock at both minimum widths. The decks hold only the middle point, so CLK is high for a shorter time before that clock than in the decks of \`\`make lib\`\`, which span every slew, and a setup can come out below the Liberty's." ""
    lappend lines "At ss_n40C_0v50 every trial was rerun at a tenth of its time step. The two must agree within one last bracket plus 1 % of CLK to Q." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - constraint" "     - step of make lib (ns)" "     - a tenth of it (ns)" "     - allowed (ns)" "     - within"
    set normal [convergence::found $name [dict get $runs ss_n40C_0v50 normal]]
    set finer [convergence::found $name [dict get $runs ss_n40C_0v50 finer]]
    set failed 0
    dict for {key entry} $normal {
        lassign $entry search value
        set other [lindex [dict get $finer $key] 1]
        lassign [convergence::within $search $value $other] within allowed
        incr failed [expr {!$within}]
        lappend lines "   * - [string map {_ { D }} $key]" "     - [format %.6g $value]" "     - [format %.6g $other]" \
            "     - [format %.4g $allowed]" "     - [expr {$within ? "yes" : "no"}]"
    }
    lappend lines "" "The capture boundary is the same search with the deadline at four times the table's CLK to Q in place of 1.08 times." ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - corner" "     - constraint" "     - boundary (ns)" "     - push-out (ns)"
    foreach corner_name [dict keys $runs] {
        set boundary [convergence::found $name [dict get $runs $corner_name boundary]]
        set pushed [convergence::found $name [dict get $runs $corner_name normal]]
        dict for {key entry} $boundary {
            lappend lines "   * - $corner_name" "     - [string map {_ { D }} $key]" "     - [format %.6g [lindex $entry 1]]" \
                "     - [format %.6g [lindex [dict get $pushed $key] 1]]"
        }
    }
    char::write [dict get $options --out] $lines
    puts "wrote [dict get $options --out]"
    if {$failed > 0} {
        error "$failed of the ss searches moved by more than one last bracket and 1 % of CLK to Q at a tenth of the step"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convergence::main $argv} message]} {
        puts stderr "convergence: $message"
        exit 1
    }
}
