source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char seq_figures]
file delete -force $scratch

# the deck of one point at tt (55 ns, 4 fF) on the stand-in, written and never run
set corner [dict create name tt_027C_0v50 process tt vdd 0.5 temp 27]
set saved [list $char::grids $sequential::points]
dict set char::grids tt_027C_0v50 slews {55}
dict set char::grids tt_027C_0v50 loads {4}
set sequential::points {0}
set cell [cells::get zdg_dfc2_1]
set job [sequential::deck zdg_dfc2_1 $cell $corner "* no models" [file join $cases char_seq_ideal.spice] $scratch]
set references [dict create rise {0 {delay 1e-06 slew 2e-07}} fall {0 {delay 1e-06 slew 2e-07}}]

# every measurement at a plain value; a change replaces one
proc baseline {name} {
    set stored [expr {[regexp {^level_(\d+)$} $name -> n] ? $n % 2 : 0}]
    foreach {pattern value} [list delay_* 1e-06 slew_* 2e-07 final_rise_* 0.5 final_fall_* 0 charge_* -1e-14 \
            leakage_* -1e-12 level_* [expr {$stored * 0.5}] input_*_rise -1e-15 input_*_fall 1e-15 \
            settled_* 1e-06 upper_* 1 lower_* 0 high_* 1e-07] {
        if {[string match $pattern $name]} {
            return $value
        }
    }
    error "no value for $name"
}

proc write_logs {jobs changes} {
    foreach each $jobs {
        set lines {}
        foreach name [dict get $each names] {
            set value [expr {[dict exists $changes $name] ? [dict get $changes $name] : [baseline $name]}]
            if {$value ne "absent"} {
                lappend lines "$name = $value"
            }
        }
        set channel [open [file rootname [dict get $each deck]].log w]
        puts $channel [join $lines \n]
        close $channel
    }
}

proc figures_with {changes} {
    global job cell corner searches
    write_logs [concat [list $job] $searches] $changes
    return [sequential::figures zdg_dfc2_1 $cell $corner $job $searches]
}

# search decks stage by stage, each on the widths of the logs before it
set searches {}
set stage_widths {}
foreach stage $sequential::stages {
    set widths [sequential::stage_widths test $searches]
    lappend stage_widths $widths
    dict for {group members} [sequential::groups [sequential::searches [char::grid $corner] $references $stage $widths]] {
        lappend searches [sequential::search_deck zdg_dfc2_1 $cell $corner "* no models" [file join $cases char_seq_ideal.spice] \
            $scratch $group $members]
    }
    write_logs $searches {}
}
set width_searches [lrange $searches 0 1]

try {
    set figures [figures_with {}]
    set arc [lindex [dict get $figures timing] 0]
    check "arc from CLK to Q on the rising edge" {list [dict get $arc from] [dict get $arc to] [dict get $arc type] [dict get $arc sense]} \
        {CLK Q rising_edge non_unate}
    near "CLK to Q delay in ns" {lindex [dict get $arc cell_rise] 0 0} 1000.0 1e-9
    near "Q slew in ns" {lindex [dict get $arc fall_transition] 0 0} 200.0 1e-9
    near "setup in ns" {lindex [dict get [lindex [dict get $figures inputs D constraints] 0] rise_constraint] 0 0} 100.0 1e-9
    check "constraint groups" {lmap group [dict get $figures inputs D constraints] {dict get $group type}} {setup_rising hold_rising}
    near "D capacitance, charge over swing" {dict get $figures inputs D rise_capacitance} 2.0 1e-9
    check "CLK is the clock" {dict get $figures inputs CLK clock} 1
    check "leakage in eight states" {llength [dict get $figures leakage]} 16
    check "first and last leakage state" {lmap k {0 end-1} {lindex [dict get $figures leakage] $k}} {!CLK&!D&!Q CLK&D&Q}
    check "ff group carried" {dict get $figures ff} {IQ IQN clocked_on CLK next_state D}

    # energy of a rising Q by hand: 10 fC from 0.5 V, less 1 pW over the window and 4 fF * 0.25 V2
    set window [expr {55e-9 / 0.6 + [sequential::settle [char::grid $corner] 4]}]
    near "Q rise energy against a hand calculation" {lindex [dict get $arc rise_power] 0 0} \
        [expr {(1e-14 * 0.5 - 1e-12 * $window - 4e-15 * 0.25) * 1e15}] 1e-6
    near "Q fall energy against a hand calculation" {lindex [dict get $arc fall_power] 0 0} \
        [expr {(1e-14 * 0.5 - 1e-12 * $window) * 1e15}] 1e-6

    # the greater capacitance of the two levels, and the wider pulse of the two Q edges, in both orders
    near "D rise capacitance, greater with CLK high" {
        dict get [figures_with {input_d_0_0_rise -1e-15 input_d_1_0_rise -1.2e-15}] inputs D rise_capacitance
    } 2.4 1e-9
    near "D rise capacitance, greater with CLK low" {
        dict get [figures_with {input_d_0_0_rise -1.2e-15 input_d_1_0_rise -1e-15}] inputs D rise_capacitance
    } 2.4 1e-9
    near "CLK fall capacitance, greater with D and Q high" {
        dict get [figures_with {input_clk_0_0_fall 1e-15 input_clk_1_0_fall 1.3e-15}] inputs CLK fall_capacitance
    } 2.6 1e-9
    near "CLK fall capacitance, greater with D and Q low" {
        dict get [figures_with {input_clk_0_0_fall 1.3e-15 input_clk_1_0_fall 1e-15}] inputs CLK fall_capacitance
    } 2.6 1e-9
    near "high pulse, wider for a rising Q" {
        lindex [dict get [figures_with {high_high_rise_0 3e-07 high_high_fall_0 2e-07}] inputs CLK widths high] 0
    } 300.0 1e-9
    near "high pulse, wider for a falling Q" {
        lindex [dict get [figures_with {high_high_rise_0 2e-07 high_high_fall_0 3e-07}] inputs CLK widths high] 0
    } 300.0 1e-9
    near "low pulse, wider for a falling Q" {
        lindex [dict get [figures_with {high_low_rise_0 4e-07 high_low_fall_0 5e-07}] inputs CLK widths low] 0
    } 500.0 1e-9

    # widths of each stage from the ones before it, in s
    check "no widths for the low stage" {lindex $stage_widths 0} {}
    check "only the low width for the high stage" {dict keys [dict get [lindex $stage_widths 1] 0]} low
    near "low width for the high stage" {dict get [lindex $stage_widths 1] 0 low} 1e-7 1e-9
    near "high width for the constraints" {dict get [lindex $stage_widths 2] 0 high} 1e-7 1e-9
    check "high searches in a clock at the low width" {
        lmap search [dict get [lindex $searches 1] searches] {expr {[dict get $search low] == [dict get [lindex $stage_widths 1] 0 low]}}
    } {1 1}

    # the wider of Q rising and falling, in both orders
    write_logs $width_searches {high_low_rise_0 4e-07 high_low_fall_0 5e-07 high_high_rise_0 3e-07 high_high_fall_0 2e-07}
    set widths [sequential::stage_widths test $width_searches]
    near "low width, wider for a falling Q" {dict get $widths 0 low} 5e-7 1e-9
    near "high width, wider for a rising Q" {dict get $widths 0 high} 3e-7 1e-9
    write_logs $width_searches {high_low_rise_0 5e-07 high_low_fall_0 4e-07 high_high_rise_0 2e-07 high_high_fall_0 3e-07}
    set widths [sequential::stage_widths test $width_searches]
    near "low width, wider for a rising Q" {dict get $widths 0 low} 5e-7 1e-9
    near "high width, wider for a falling Q" {dict get $widths 0 high} 3e-7 1e-9
    fails "width search failing at its widest" {
        write_logs $width_searches {upper_high_fall_0 0}
        sequential::stage_widths test $width_searches
    } "test: high of CLK for Q fall, * fails at *"

    # bracket ends; the low width is under CLK to Q, so constraints span
    # CLK to Q and the D ramp, 1091.7 ns, either side
    fails "setup failing at its passing end" {figures_with {upper_setup_fall_0_0 0}} \
        "zdg_dfc2_1 at tt_027C_0v50: setup of D fall, data slew 55 ns and clock slew 55 ns, fails at * ns, the passing end*"
    fails "hold passing at its failing end" {figures_with {lower_hold_rise_0_0 1}} \
        "zdg_dfc2_1 at tt_027C_0v50: hold of D rise, * passes at * ns, the failing end*"
    fails "pulse failing at its widest" {figures_with {upper_low_fall_0 0}} "*low of CLK for Q fall, * fails at *"
    fails "pulse passing at zero width" {figures_with {lower_high_rise_0 1}} \
        "*high of CLK for Q rise, * passes at 0 ns, the failing end*"
    fails "result at the failing end" {figures_with {high_setup_rise_0_0 -1.0917e-06}} \
        "*setup of D rise, * ends at -1091.7 ns, outside its bracket*"
    near "result just inside the failing end" {
        lindex [dict get [lindex [dict get [figures_with {high_setup_rise_0_0 -1.0916e-06}] inputs D constraints] 0] rise_constraint] 0 0
    } -1091.6 1e-9
    fails "result past the passing end" {figures_with {high_hold_fall_0_0 1.0918e-06}} \
        "*hold of D fall, * ends at 1091.8 ns, outside its bracket*"

    # limit: CLK to Q with D settled within 5 % of the table
    near "settled 4.9 % over the table" {
        lindex [dict get [lindex [dict get [figures_with {settled_setup_fall_0_0 1.049e-06}] inputs D constraints] 0] fall_constraint] 0 0
    } 100.0 1e-9
    fails "settled 5.1 % over the table" {figures_with {settled_setup_fall_0_0 1.051e-06}} \
        "*setup of D fall, * has CLK to Q 1051 ns with D settled, against 1000 ns in its table*"
    fails "settled 5.1 % under the table" {figures_with {settled_hold_rise_0_0 0.949e-06}} \
        "*hold of D rise, * has CLK to Q 949 ns with D settled*"
    fails "missing settled CLK to Q" {figures_with {settled_hold_rise_0_0 absent}} "measurement settled_hold_rise_0_0 missing*"
    check "no settled CLK to Q in a pulse search" {
        lsearch -all -inline -regexp [concat {*}[lmap each $searches {dict get $each names}]] {^settled_(high|low)_}
    } {}

    # limits: Q within 10 % of VDD (50 mV) of the stored level after the quiet time, 2 % (10 mV) at the end of a delay window
    near "stored 0 read 49 mV high" {lindex [dict get [figures_with {level_0 0.049}] leakage] 1} 1.0 1e-9
    fails "stored 0 read 51 mV high" {figures_with {level_0 0.051}} \
        "*Q is 0.051 V at the end of the leakage run with CLK = 0, D = 0, Q = 0 in deck*"
    near "stored 1 read 49 mV low" {lindex [dict get [figures_with {level_1 0.451}] leakage] 3} 1.0 1e-9
    fails "stored 1 read 51 mV low" {figures_with {level_1 0.449}} "*Q is 0.449 V at the end of the leakage run with CLK = 0, D = 0, Q = 1*"
    near "rise settled 9.9 mV short" {lindex [dict get [lindex [dict get [figures_with {final_rise_0_0 0.4901}] timing] 0] cell_rise] 0 0} \
        1000.0 1e-9
    fails "rise 10.1 mV short" {figures_with {final_rise_0_0 0.4899}} "zdg_dfc2_1: Q rise not settled*point 0_0*"
    fails "fall 10.1 mV high" {figures_with {final_fall_0_0 0.0101}} "zdg_dfc2_1: Q fall not settled*point 0_0*"
    fails "leakage of no power" {figures_with {leakage_5 0}} "*leakage with CLK = 1, D = 0, Q = 1 is 0.0 pW*"

    # measurements that are missing or garbled
    fails "missing delay" {figures_with {delay_rise_0_0 absent}} "measurement delay_rise_0_0 missing from deck*"
    fails "garbled bisection" {figures_with {high_setup_rise_0_0 1.2.3e-7}} "measurement high_setup_rise_0_0 of deck * is no number: 1.2.3e-7"
    fails "missing bracket verdict" {figures_with {upper_hold_fall_0_0 absent}} "measurement upper_hold_fall_0_0 missing*"
} finally {
    lassign $saved char::grids sequential::points
}
