source [file join $root char threshold.tcl]

set cases [file join $root tests cases]
set millivolt_tenth 1e-4

# clean curves
set inverting {{0 0.5} {0.1 0.49} {0.2 0.4} {0.3 0.2} {0.4 0.01} {0.5 0}}
near "inverting threshold" {threshold::find $inverting 0.5} 0.275 [expr {$millivolt_tenth / 0.275}]

set buffer {{0 0} {0.1 0.01} {0.2 0.1} {0.25 0.3} {0.3 0.45} {0.5 0.5}}
near "non-inverting threshold" {threshold::find $buffer 0.5} 0.2375 [expr {$millivolt_tenth / 0.2375}]

near "input swept down" {threshold::find [lreverse $inverting] 0.5} 0.275 [expr {$millivolt_tenth / 0.275}]

# linear curve, crossing at exactly 0.35 / 1.3 V
set linear {}
for {set i 0} {$i <= 1000} {incr i} {
    set vin [expr {$i * 0.0005}]
    lappend linear [list $vin [expr {0.6 - 1.3 * $vin}]]
}
near "linear curve" {threshold::find $linear 0.5} [expr {0.35 / 1.3}] 1e-9

# one point on the level
check "crossing through a point on the level" {threshold::find {{0 0.5} {0.2 0.25} {0.5 0}} 0.5} 0.2
check "crossing through a run on the level" {threshold::find {{0 0.5} {0.2 0.25} {0.3 0.25} {0.5 0}} 0.5} 0.25

# curves that must fail
set short {{0 0} {0.2 0.1} {0.25 0.249999} {0.3 0.1} {0.5 0}}
fails "maximum 1 uV under the level" {threshold::find $short 0.5} "*0 times*"
fails "flat line high" {threshold::find {{0 0.5} {0.25 0.5} {0.5 0.5}} 0.5} "*0 times*"
fails "flat line low" {threshold::find {{0 0} {0.25 0} {0.5 0}} 0.5} "*0 times*"
fails "flat line on the level" {threshold::find {{0 0.25} {0.25 0.25} {0.5 0.25}} 0.5} "*0 times*"
fails "touch and return" {threshold::find {{0 0} {0.2 0.25} {0.5 0}} 0.5} "*0 times*"
fails "two crossings" {threshold::find {{0 0} {0.2 0.3} {0.4 0.1} {0.5 0}} 0.5} "*2 times*"

set unbalanced {{0 0} {0.1 0.3} {0.2 0.2} {0.3 0.3} {0.5 0.5}}
fails "three crossings" {threshold::find $unbalanced 0.5} "*3 times*"
check "three crossings found" {
    lmap x [threshold::crossings $unbalanced 0.25] {format %.4f $x}
} {0.0833 0.1500 0.2500}

fails "one point" {threshold::find {{0 0.5}} 0.5} "*at least 2*"
fails "input not monotonic" {threshold::find {{0 0.5} {0.3 0.1} {0.2 0.2} {0.5 0}} 0.5} "*not monotonic*"
fails "input repeated" {threshold::find {{0 0.5} {0.2 0.4} {0.2 0.1} {0.5 0}} 0.5} "*repeats*"
fails "point not a pair" {threshold::find {{0 0.5} {0.2} {0.5 0}} 0.5} "*not a (vin, vout) pair*"

# wrdata files
check "clean file points" {llength [threshold::read_wrdata [file join $cases threshold_clean.dat]]} 6
near "clean file threshold" {
    threshold::find [threshold::read_wrdata [file join $cases threshold_clean.dat]] 0.5
} 0.275 [expr {$millivolt_tenth / 0.275}]
fails "missing file" {threshold::read_wrdata [file join $cases threshold_missing.dat]} "no data file *"
fails "empty file" {threshold::read_wrdata [file join $cases threshold_empty.dat]} "*holds no data"
fails "garbled line" {threshold::read_wrdata [file join $cases threshold_garbled.dat]} "*threshold_garbled.dat:3: not two numbers*"
fails "nan in file" {threshold::read_wrdata [file join $cases threshold_nan.dat]} "*threshold_nan.dat:3: not two numbers*"

# offset
near "offset below" {threshold::offset 0.2375 0.5} -5.0 1e-12
near "offset above" {threshold::offset 0.26 0.5} 4.0 1e-12

# sweep pick
check "nearer row second" {threshold::nearest {{0.50 0.2490} {0.51 0.2508}} 0.25} {0.51 0.2508}
check "nearer row first" {threshold::nearest {{0.50 0.2492} {0.51 0.2512}} 0.25} {0.50 0.2492}
check "nearer row above the target" {
    threshold::nearest {{0.50 0.2480} {0.51 0.2495} {0.52 0.2503} {0.53 0.2511}} 0.25
} {0.52 0.2503}
check "nearer row below the target" {
    threshold::nearest {{0.50 0.2480} {0.51 0.2497} {0.52 0.2506} {0.53 0.2511}} 0.25
} {0.51 0.2497}
check "tie keeps the first row" {threshold::nearest {{0.50 0.2421875} {0.51 0.2578125}} 0.25} {0.50 0.2421875}
fails "empty table" {threshold::nearest {} 0.25} "empty sweep table"
