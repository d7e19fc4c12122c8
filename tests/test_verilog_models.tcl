source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

# the one-bit E bus of zdg_dcdly_1, which the sign-off reads as a scalar
proc dcdly_run {model} {
    set folder [file join $::root build test_verilog]
    file delete -force $folder
    file mkdir $folder
    set binary [file join $folder bench.vvp]
    lassign [child iverilog -g2012 -o $binary $model [file join $::root tests cases verilog_dcdly_bench.v]] code output
    if {$code != 0} {
        error "iverilog: $output"
    }
    lassign [child vvp -n $binary] code output
    if {$code != 0} {
        error "vvp: $output"
    }
    return [lsearch -all -inline -regexp [split $output \n] {^(width|A=)}]
}

set expected {{width 1} {A=0 E=0 Y=1} {A=1 E=0 Y=0} {A=0 E=1 Y=1} {A=1 E=1 Y=0}}
check "zdg_dcdly_1 model, Y = !A in every E state" {dcdly_run [file join $root verilog zdg_dcdly_1.v]} $expected
check "a model that E gates is told apart" {
    expr {[dcdly_run [file join $root tests cases verilog_dcdly_gated.v]] eq $expected}
} 0
fails "a missing model fails" {dcdly_run [file join $root tests cases verilog_absent.v]} "iverilog:*"

# the bus in both corners' Liberty
foreach corner {tt_027C_0v50 ss_n40C_0v50} {
    set library [liberty::read [file join $root lib zipdelaygen__$corner.lib]]
    check "E of zdg_dcdly_1 is a bus of pin E\[0\] at $corner" {
        set top [lindex [liberty::groups $library library] 0]
        set cell [lindex [liberty::groups [lindex $top 3] cell zdg_dcdly_1] 0]
        set bus [lindex [liberty::groups [lindex $cell 3] bus E] 0]
        list [liberty::attribute [lindex $bus 3] bus_type] \
            [lmap pin [liberty::groups [lindex $bus 3] pin] {lindex $pin 2 0}]
    } {bus_0_0 {{E[0]}}}
}

# Icarus runs no timing checks, so the model text is read
proc setuphold_limits {model} {
    set channel [open $model r]
    set text [read $channel]
    close $channel
    set name [file tail $model]

    if {[regexp -line {^\s*(\$(?:setup|hold)\(.*)$} $text -> line]} {
        error "$name: a separate check is left: $line"
    }

    set limits [dict create]
    foreach line [regexp -all -inline -line {^.*\$setuphold.*$} $text] {
        set line [string trim $line]
        set number {(-?[0-9]+\.[0-9]{3})}
        if {![regexp "^\\\$setuphold\\(posedge CLK, (posedge|negedge) D, $number, $number\\);\$" $line -> edge setup hold]} {
            error "$name: garbled line $line"
        }
        dict set limits $edge [list $setup $hold]
    }
    foreach edge {posedge negedge} {
        if {![dict exists $limits $edge]} {
            error "$name: no \$setuphold of $edge D against posedge CLK"
        }
    }
    return [dict create posedge [dict get $limits posedge] negedge [dict get $limits negedge]]
}

# limits against the first table entries
proc setuphold_against {limits library} {
    set cell [specify::cell_group $library zdg_dfc2_1]
    set pin [lindex [liberty::groups [lindex $cell 3] pin D] 0]
    set checks [dict create]
    foreach timing [liberty::groups [lindex $pin 3] timing] {
        set items [lindex $timing 3]
        if {[liberty::attribute $items related_pin] eq "CLK"} {
            dict set checks [liberty::attribute $items timing_type] $items
        }
    }

    set compared 0
    foreach {edge table} {posedge rise_constraint negedge fall_constraint} {
        foreach kind {setup hold} written [dict get $limits $edge] {
            if {![dict exists $checks ${kind}_rising]} {
                error "no ${kind}_rising of D against CLK in the Liberty"
            }
            set group [lindex [liberty::groups [dict get $checks ${kind}_rising] $table] 0]
            set entry [format %.3f [specify::first $group]]
            if {$written != $entry} {
                error "$kind of $edge D is $written in the model, $entry in the Liberty"
            }
            incr compared
        }
    }
    return $compared
}

# setup plus hold above zero
proc setuphold_margins {limits} {
    set margins [dict create]
    dict for {edge pair} $limits {
        lassign $pair setup hold
        set margin [format %.3f [expr {$setup + $hold}]]
        if {$margin <= 0} {
            error "setup plus hold of $edge D is $margin, not above zero"
        }
        dict set margins $edge $margin
    }
    return $margins
}

# the committed flop model against the committed slow Liberty
set model [file join $root verilog zdg_dfc2_1.v]
set library [liberty::read [file join $root lib zipdelaygen__ss_n40C_0v50.lib]]
check "zdg_dfc2_1 has a \$setuphold of each D edge against posedge CLK" {dict keys [setuphold_limits $model]} {posedge negedge}
check "zdg_dfc2_1 setup and hold limits as in the Liberty" {setuphold_against [setuphold_limits $model] $library} 4
check "zdg_dfc2_1 setup plus hold above zero on each D edge" {dict keys [setuphold_margins [setuphold_limits $model]]} {posedge negedge}

# models that must not pass, against a Liberty of their own
set cases [file join $root tests cases]
set library [liberty::read [file join $cases verilog_dfc2.lib]]
fails "separate \$setup and \$hold lines fail" {setuphold_limits [file join $cases verilog_dfc2_separate.v]} \
    {verilog_dfc2_separate.v: a separate check is left: $setup(posedge D, posedge CLK, 43.000);}
fails "a missing negedge D line fails" {setuphold_limits [file join $cases verilog_dfc2_no_negedge.v]} \
    {verilog_dfc2_no_negedge.v: no $setuphold of negedge D against posedge CLK}
fails "a garbled \$setuphold line fails" {setuphold_limits [file join $cases verilog_dfc2_garbled.v]} \
    {verilog_dfc2_garbled.v: garbled line $setuphold(posedge CLK, negedge D, 266.000 -243.000);}
fails "a hold apart from the Liberty by 0.001 fails" {
    setuphold_against [setuphold_limits [file join $cases verilog_dfc2_hold_off.v]] $library
} "hold of posedge D is -39.001 in the model, -39.000 in the Liberty"
fails "setup plus hold of exactly zero fails" {setuphold_margins [setuphold_limits [file join $cases verilog_dfc2_zero_margin.v]]} \
    "setup plus hold of negedge D is 0.000, not above zero"
check "setup plus hold of 0.001 passes" {setuphold_margins [setuphold_limits [file join $cases verilog_dfc2_least_margin.v]]} \
    {posedge 4.000 negedge 0.001}
