set runner [file join $root tests run.tcl]
check "no file matches" {child tclsh $runner no_such_test_*.tcl} {1 {FAIL no test file matches no_such_test_*.tcl}}
check "a file with no check" {child tclsh $runner cases/run_no_checks.tcl} {1 {FAIL run_no_checks.tcl: no check ran
0 passed, 1 failed}}
