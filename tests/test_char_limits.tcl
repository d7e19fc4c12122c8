source [file join $root char char.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test_char limits]
file delete -force $scratch
file mkdir $scratch

# figures of one table point from a printed log, with lines replaced
set corner [dict create name tt_027C_0v50 process tt vdd 0.5 temp 27]
set saved $char::grids
dict set char::grids tt_027C_0v50 {slews {18} loads {2} settle {rise 250 fall 30} pull 1e9}
proc figures_with {replacements {name zdg_inv_1} {case char_figures.out}} {
    global cases scratch corner
    set channel [open [file join $cases $case] r]
    set text [read $channel]
    close $channel
    foreach {measurement value} $replacements {
        regsub -line "^$measurement = .*\$" $text "$measurement = $value" text
    }
    set channel [open [file join $scratch point.log] w]
    puts -nonewline $channel $text
    close $channel
    set cell [cells::get $name]
    set job [dict merge [char::plan $name $cell $corner] [dict create deck [file join $scratch point.spice]]]
    return [char::figures $name $cell $corner $job]
}

set figures [figures_with {}]
set arc [lindex [dict get $figures timing] 0]
near "rise delay read in ns" {lindex [dict get $arc cell_rise] 0 0} 100.0 1e-9
near "fall slew read in ns" {lindex [dict get $arc fall_transition] 0 0} 15.0 1e-9
near "pin capacitance, charge over swing" {dict get $figures inputs A rise_capacitance} 2.0 1e-9
check "leakage states in order" {dict get $figures leakage} {!A 0.1 A 0.2}

# settle limit: the output within 2 % of vdd (10 mV) of its rail at the end of the window
near "rise settled 9.9 mV short" {lindex [dict get [lindex [dict get [figures_with {final_a0s0_rise_0_0 0.4901}] timing] 0] cell_rise] 0 0} 100.0 1e-9
fails "rise 10.1 mV short" {figures_with {final_a0s0_rise_0_0 0.4899}} "zdg_inv_1: output rise not settled*"
near "fall settled 9.9 mV high" {lindex [dict get [lindex [dict get [figures_with {final_a0s0_fall_0_0 0.0099}] timing] 0] cell_fall] 0 0} 20.0 1e-9
fails "fall 10.1 mV high" {figures_with {final_a0s0_fall_0_0 0.0101}} "zdg_inv_1: output fall not settled*"

# the three-state cell: enable runs settle to the same limit
proc clkinv_with {replacements} {
    return [figures_with $replacements zdg_clkinv_1 char_clkinv_figures.out]
}
proc enable_arc {figures} {
    return [lindex [dict get $figures timing] 1]
}
near "enable rise settled 9.9 mV short" {lindex [dict get [enable_arc [clkinv_with {final_a1s0_rise_0_0 0.4901}]] cell_rise] 0 0} 350.0 1e-9
fails "enable rise 10.1 mV short" {clkinv_with {final_a1s0_rise_0_0 0.4899}} "zdg_clkinv_1: output rise not settled*a1s0_rise_0_0*"
near "enable fall settled 9.9 mV high" {lindex [dict get [enable_arc [clkinv_with {final_a1s1_fall_0_0 0.0099}]] cell_fall] 0 0} 60.0 1e-9
fails "enable fall 10.1 mV high" {clkinv_with {final_a1s1_fall_0_0 0.0101}} "zdg_clkinv_1: output fall not settled*a1s1_fall_0_0*"

set figures [clkinv_with {}]
lassign [dict get $figures timing] data enable disable
near "disable 0 to z is the run that starts low" {lindex [dict get $disable cell_rise] 0 0} 230.0 1e-9
near "disable 1 to z is the run that starts high" {lindex [dict get $disable cell_fall] 0 0} 800.0 1e-9
check "disable arc has delays only" {lsort [dict keys $disable]} {cell_fall cell_rise from sense to type}
check "leakage of four states" {dict get $figures leakage} {!A&!CLK 0.1 !A&CLK 0.2 A&!CLK 0.3 A&CLK 0.4}

# energy takes the leakage of the state after the edge (A low, CLK high)
near "rise energy less the leakage after" {lindex [dict get $data rise_power] 0 0} \
    [expr {(3e-15 * 0.5 - 0.2e-12 * 1.06e-6 - 2e-15 * 0.25) * 1e15}] 1e-9

# greatest capacitance over the states, each in either order
near "CLK rise, second state greater" {dict get $figures inputs CLK rise_capacitance} 4.0 1e-9
near "CLK rise, first state greater" {dict get [clkinv_with {input_a1s0_rise_0_0 -2.1e-15}] inputs CLK rise_capacitance} 4.2 1e-9
near "Y off rise, second state greater" {dict get $figures outputs Y rise_capacitance} 1.84 1e-9
near "Y off rise, first state greater" {dict get [clkinv_with {off_o0_rise -9.3e-16}] outputs Y rise_capacitance} 1.86 1e-9
near "Y off fall, first state greater" {dict get $figures outputs Y fall_capacitance} 1.82 1e-9
near "Y off fall, second state greater" {dict get [clkinv_with {off_o1_fall 9.2e-16}] outputs Y fall_capacitance} 1.84 1e-9
fails "Y off measurement missing" {clkinv_with {off_o1_fall {}}} "measurement off_o1_fall of deck * is no number: "
fails "disable measurement failed" {clkinv_with {delay_a2s0_fall_0_0 {}}} "measurement delay_a2s0_fall_0_0 of deck * is no number: "

# an input that moves one way only has half a capacitance
set partial [dict replace [cells::get zdg_clkinv_1] arcs [lrange [dict get [cells::get zdg_clkinv_1] arcs] 0 1]]
fails "CLK that never falls" {
    clkinv_with {}
    char::figures zdg_clkinv_1 $partial $corner \
        [dict merge [char::plan zdg_clkinv_1 $partial $corner] [dict create deck [file join $scratch point.spice]]]
} "zdg_clkinv_1: no capacitance of input CLK is measured"
fails "output that never floats" {
    char::plan zdg_clkinv_1 [dict replace $partial arcs {{from A to Y sense negative_unate}} outputs {Y {function !A three_state 0}}] $corner
} "zdg_clkinv_1: the three_state of Y never holds"

# leakage must be a power drawn from the supplies
fails "leakage of zero" {figures_with {leakage_0 0}} "leakage of zdg_inv_1 with A = 0 is * pW*"
fails "leakage returned to the supply" {figures_with {leakage_1 1e-30}} "leakage of zdg_inv_1 with A = 1 is * pW*"
check "leakage just above zero" {lindex [dict get [figures_with {leakage_1 -1e-30}] leakage] 3} 1e-18
fails "measurement missing" {figures_with {leakage_1 {}}} "measurement leakage_1 of deck * is no number: "
set char::grids $saved

# cell height from the LEF, against the 2.38 um row
set lefs [file join $scratch lef]
foreach {name file} {row char_lef_row.lef tall char_lef_tall.lef short char_lef_short.lef none char_lef_no_size.lef} {
    file mkdir [file join $lefs $name]
    file copy -force [file join $cases $file] [file join $lefs $name zdg_inv_1.lef]
}
near "row height" {char::area zdg_inv_1 [file join $lefs row] {}} [expr {2.30 * 2.38}] 1e-9
fails "5 nm too tall" {char::area zdg_inv_1 [file join $lefs tall] {}} "*height 2.385, the row is 2.38"
fails "5 nm too short" {char::area zdg_inv_1 [file join $lefs short] {}} "*height 2.375, the row is 2.38"
fails "no SIZE" {char::area zdg_inv_1 [file join $lefs none] {}} "no SIZE line in *"
fails "no LEF and no width" {char::area zdg_inv_1 [file join $lefs nowhere] {}} "no * and no --width for zdg_inv_1"

# options of the characteriser; usage errors come before any file is read
set good [list --netlists build/extracted --config [file join $cases no_such.toml] --limits [file join $cases no_such.toml]]
fails "out outside build" {char::main [concat $good --out [file join $root lib] zdg_inv_1]} "*lib is outside *build"
fails "work outside build" {char::main [concat $good --work [file join $root char] zdg_inv_1]} "*char is outside *build"
fails "another build folder" {char::main [concat $good --out [file join $scratch .. .. .. .. build_other lib] zdg_inv_1]} "*is outside *build"
fails "no jobs" {char::main [concat $good --jobs 0 zdg_inv_1]} "usage: *"
fails "part of a job" {char::main [concat $good --jobs 1.5 zdg_inv_1]} "usage: *"
fails "one job passes on to the config" {char::main [concat $good --jobs 1 zdg_inv_1]} "couldn't open *no_such.toml*"
fails "no cell" {char::main $good} "usage: *"
fails "option without value" {char::main [concat $good zdg_inv_1 --jobs]} "usage: *"
fails "unknown option" {char::main [concat $good --speed 2 zdg_inv_1]} "usage: *"
fails "runner, no jobs" {ngspice::run {} 0} "jobs must be a whole number of at least 1, not '0'"

# the Verilog writer
source [file join $root char specify.tcl]
set lib [file join $root lib zipdelaygen__tt_027C_0v50.lib]
fails "verilog outside build" {specify::main [list --lib $lib --out [file join $root verilog] zdg_inv_1]} "*verilog is outside *build"
fails "verilog without a library" {specify::main [list --out [file join $scratch verilog] zdg_inv_1]} "usage: *"
fails "missing library" {specify::main [list --lib [file join $cases no_such.lib] --out [file join $scratch verilog] zdg_inv_1]} "couldn't open *no_such.lib*"
check "verilog inside build" {
    specify::main [list --lib $lib --out [file join $scratch verilog] zdg_inv_1]
    file exists [file join $scratch verilog zdg_inv_1.v]
} 1

# Liberty syntax
check "good library" {lindex [liberty::read [file join $cases lib_good.lib]] 0 1} library
foreach {name pattern} {
    unclosed_group "*unclosed group*" unclosed_paren "*unclosed '(' after cell" no_semicolon "*no ';' after attribute area"
    stray_brace "*unexpected '\}'" unclosed_string "*unclosed string" unclosed_comment "*unclosed comment"
} {
    fails "liberty $name" {liberty::read [file join $cases lib_$name.lib]} $pattern
}
fails "liberty missing" {liberty::read [file join $cases no_such.lib]} "couldn't open *"

# TOML
fails "unclosed array" {toml::read [file join $cases char_unclosed.toml]} "*char_unclosed.toml: unclosed array or table at the end"
