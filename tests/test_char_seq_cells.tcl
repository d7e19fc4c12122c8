source [file join $root char char.tcl]

set flop [cells::get zdg_dfc2_1]
check "flop description reads" {cells::check zdg_test $flop} {}
check "flop variables" {cells::ff_variables zdg_test $flop} {IQ IQN}
check "flop pins" {sequential::pins zdg_test $flop} {clock CLK data D output Q}

# descriptions that must not read, each one change away from zdg_dfc2_1
proc garbled_flop {path value} {
    set cell $::flop
    return [cells::check zdg_test [dict set cell {*}$path $value]]
}
fails "ff of five words" {garbled_flop ff {IQ IQN clocked_on CLK next_state}} "zdg_test: cannot read its ff *"
fails "ff variable named as a port" {garbled_flop ff {Q IQN clocked_on CLK next_state D}} "zdg_test: the ff variable 'Q' is no name of its own"
fails "ff variable twice" {garbled_flop ff {IQ IQ clocked_on CLK next_state D}} "zdg_test: the ff names IQ twice"
fails "ff without clock" {garbled_flop ff {IQ IQN clear CLK next_state D}} "zdg_test: the ff has no clocked_on"
fails "ff clocked on no input" {garbled_flop ff {IQ IQN clocked_on CK next_state D}} "zdg_test: the clocked_on of the ff is 'CK', which is no input"
fails "ff data no input" {garbled_flop ff {IQ IQN clocked_on CLK next_state Q}} "zdg_test: the next_state of the ff is 'Q', which is no input"
fails "ff clocked on its data" {garbled_flop ff {IQ IQN clocked_on D next_state D}} "zdg_test: the ff is clocked on its own data"
fails "function of no variable" {garbled_flop outputs {Q {function "IQX"}}} "zdg_test: the function of Q names IQX, which is no input"
fails "state in a cell with no ff" {cells::check zdg_test [dict remove $flop ff]} "zdg_test: the function of Q names IQ, which is no input"
fails "edge arc from the data" {garbled_flop arcs {{from D to Q sense non_unate type rising_edge}}} \
    "zdg_test: rising_edge arc from D, and the ff is clocked on CLK"
fails "edge arc of a unate sense" {garbled_flop arcs {{from CLK to Q sense positive_unate type rising_edge}}} \
    "zdg_test: rising_edge arc of sense positive_unate, not non_unate"
fails "edge arc to a plain output" {
    cells::check zdg_test [dict replace $flop outputs {Q {function "IQ & D"}}]
} "zdg_test: rising_edge arc to Q, whose function IQ & D is no ff variable"
fails "edge arc with no ff" {
    cells::check zdg_test [dict create ports {A CLK VGND VNB VPB VPWR Y} inputs {A CLK} outputs {Y {function "!A"}} \
        arcs {{from CLK to Y sense non_unate type rising_edge}} footprint zdg_test]
} "zdg_test: rising_edge arc in a cell with no ff"

# a flop that the characteriser does not handle yet
fails "output of the inverted state" {
    sequential::pins zdg_test [dict replace $flop outputs {Q {function "IQN"}}]
} "zdg_test: only a flop with one output that shows IQ is characterised so far"
