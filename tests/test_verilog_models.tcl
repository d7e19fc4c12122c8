source [file join $root char liberty.tcl]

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
