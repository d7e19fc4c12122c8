source [file join $root char cells.tcl]

# Liberty expressions
check "not" {cells::evaluate !A {A 0}} 1
check "and of a bus bit" {cells::evaluate {A & !E[0]} {A 1 E[0] 0}} 1
check "star and plus" {cells::evaluate {(A + B) * C} {A 0 B 1 C 1}} 1
check "or of nothing" {cells::evaluate {A | B} {A 0 B 0}} 0
check "constant" {cells::evaluate 0 {}} 0
check "pins named once each" {cells::pins_in {!A & CLK | A}} {A CLK}
fails "operator left open" {cells::evaluate {A &} {A 1}} "cannot read the expression 'A &'"
fails "space as and" {cells::evaluate {A B} {A 1 B 1}} "cannot read the expression 'A B'"
fails "stray character" {cells::evaluate {A $ B} {A 1 B 1}} "cannot read the expression 'A $ B'"
fails "bus bit left open" {cells::evaluate {E[0} {E[0] 1}} {cannot read the expression 'E\[0'}
fails "two constants" {cells::evaluate {1 0} {}} "cannot read the expression '1 0'"
fails "pin without a level" {cells::evaluate {!B} {A 1}} "the expression '!B' names B, which has no level"
fails "empty expression" {cells::evaluate { } {}} "cannot read the expression ' '"

check "combinations, first pin most significant" {cells::combinations {A B}} {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}
check "no pins, one combination" {cells::combinations {}} {{}}
check "when" {cells::when {A 0 E[0] 1}} {!A&E[0]}
check "bus of one bit" {cells::buses {A E[0] VGND Y}} {E 0}
check "bus from the top bit" {cells::buses {E[3] E[2] E[1] E[0]}} {E {3 2 1 0}}
fails "bus with a gap" {cells::buses {E[0] E[2]}} "the bits of bus E do not follow each other: 0 2"
fails "bus and port of one name" {cells::buses {E E[0]}} "port E is also a bus"

# every cell of the library reads
foreach name [dict keys $cells::all] {
    check "$name reads" {dict get [cells::get $name] footprint} [dict get $cells::all $name footprint]
}
fails "unknown cell" {cells::get zdg_nand2_1} "unknown cell zdg_nand2_1"

# side states of the new cells
set clkinv [cells::get zdg_clkinv_1]
set dcdly [cells::get zdg_dcdly_1]
check "clkinv data arc with CLK high only" {cells::states zdg_clkinv_1 $clkinv [lindex [dict get $clkinv arcs] 0]} \
    {{levels {CLK 1} moves {rise {1 0} fall {0 1}}}}
check "clkinv enable, rising with A low" {cells::states zdg_clkinv_1 $clkinv [lindex [dict get $clkinv arcs] 1]} \
    {{levels {A 0} moves {rise {0 1}}} {levels {A 1} moves {fall {0 1}}}}
check "clkinv disable, leaving 1 with A low" {cells::states zdg_clkinv_1 $clkinv [lindex [dict get $clkinv arcs] 2]} \
    {{levels {A 0} moves {fall {1 0}}} {levels {A 1} moves {rise {1 0}}}}
check "dcdly with E\[0\] low and high" {cells::states zdg_dcdly_1 $dcdly [lindex [dict get $dcdly arcs] 0]} \
    [lmap level {0 1} {list levels [list E\[0\] $level] moves {rise {1 0} fall {0 1}}}]

# descriptions that must not read, each one change away from zdg_clkinv_1
proc garbled {path value} {
    set cell $::clkinv
    return [cells::check zdg_test [dict set cell {*}$path $value]]
}
set arcs [dict get $clkinv arcs]
check "the unchanged description" {garbled footprint zdg_clkinv} {}
fails "no footprint" {cells::check zdg_test [dict remove $clkinv footprint]} "zdg_test: no footprint in its description"
fails "port name left open" {garbled ports {A CLK[0 VGND VNB VPB VPWR Y}} {zdg_test: cannot read the port name 'CLK\[0'}
fails "port twice" {garbled ports {A CLK CLK VGND VNB VPB VPWR Y}} "zdg_test: port CLK is listed twice"
fails "input not a port" {garbled inputs {A CLK B}} "zdg_test: input B is no signal port"
fails "supply as an input" {garbled inputs {A CLK VPWR}} "zdg_test: input VPWR is no signal port"
fails "three_state of a pin that is no input" {garbled inputs {A}} "zdg_test: the three_state of Y names CLK, which is no input"
fails "port with no direction" {cells::check zdg_test [dict replace $dcdly inputs {A}]} {zdg_test: port E\[0\] is neither an input nor an output}
fails "output not a port" {garbled outputs {Z {function !A}}} "zdg_test: output Z is no signal port"
fails "output without function" {garbled outputs {Y {three_state !CLK}}} "zdg_test: output Y has no function"
fails "output key unknown" {garbled outputs {Y {function !A enable CLK}}} "zdg_test: output Y has an unknown key enable"
fails "function of an unknown pin" {garbled outputs {Y {function !B three_state !CLK}}} "zdg_test: the function of Y names B, which is no input"
fails "garbled function" {garbled outputs {Y {function {!A &} three_state !CLK}}} "cannot read the expression '!A &'"
fails "arc from an unknown port" {garbled arcs [lreplace $arcs 0 0 {from B to Y sense negative_unate}]} "zdg_test: arc from B, which is no input"
fails "arc to an input" {garbled arcs [lreplace $arcs 0 0 {from A to CLK sense negative_unate}]} "zdg_test: arc to CLK, which is no output"
fails "arc without sense" {garbled arcs [lreplace $arcs 0 0 {from A to Y}]} "zdg_test: cannot read the arc 'from A to Y'"
fails "arc of odd length" {garbled arcs [lreplace $arcs 0 0 {from A to Y sense}]} "zdg_test: cannot read the arc 'from A to Y sense'"
fails "unknown sense" {garbled arcs [lreplace $arcs 0 0 {from A to Y sense non_unate}]} "zdg_test: arc sense non_unate is not *"
fails "unknown type" {garbled arcs [lreplace $arcs 0 0 {from A to Y sense negative_unate type setup_rising}]} "zdg_test: arc type setup_rising is not one of *"
fails "sense against the function" {garbled arcs [lreplace $arcs 0 0 {from A to Y sense positive_unate}]} \
    "zdg_test: A to Y is positive_unate, and the function says otherwise with CLK"
fails "enable against the three_state" {garbled arcs [lreplace $arcs 1 1 {from CLK to Y sense negative_unate type three_state_enable}]} \
    "zdg_test: three_state_enable from CLK to Y is negative_unate, and the three_state says otherwise"
fails "disable against the three_state" {garbled arcs [lreplace $arcs 2 2 {from CLK to Y sense positive_unate type three_state_disable}]} \
    "zdg_test: three_state_disable from CLK to Y is positive_unate, and the three_state says otherwise"
fails "enable from a data pin" {garbled arcs [lreplace $arcs 1 1 {from A to Y sense positive_unate type three_state_enable}]} \
    "zdg_test: three_state_enable arc from A, which its output's three_state does not name"
fails "arc that never happens" {cells::check zdg_test [dict replace $dcdly arcs {{from E[0] to Y sense negative_unate}}]} \
    {zdg_test: E\[0\] never moves Y}
