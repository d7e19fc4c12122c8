source [file join $root leaf balance.tcl]

# clocked-inverter strip
check "strip of one clock finger" {balance::cinv_strip 1} {4 5}
check "strip of three clock fingers" {balance::cinv_strip 3} {6 7}
near "strip length, three clock fingers" {balance::strip_length 6 7} 3.32 1e-12
check "leaf sites, one clock finger" {balance::cinv_sites 1} 6
check "leaf sites, two clock fingers" {balance::cinv_sites 2} 7
check "leaf sites, three clock fingers" {balance::cinv_sites 3} 8
near "zdg_clkinv_1 area, three clock fingers" {balance::cinv_area 3} [expr {13 * 0.46 * 2.38}] 1e-12

# 2.49 um and the two edge spaces fill exactly six sites
check "strip ending on a site boundary" {balance::sites 2.49} 6
check "strip 5 nm past a site boundary" {balance::sites 2.495} 7

fails "garbled clock fingers" {balance::cinv_sites 3x} "clock fingers must be a whole number*"
fails "no clock finger" {balance::cinv_sites 0} "clock fingers must be a whole number*"
fails "half a clock finger" {balance::cinv_strip 1.5} "clock fingers must be a whole number*"
fails "garbled strip length" {balance::sites 3.3um} "strip length must be a positive number*"
fails "strip of no length" {balance::sites 0} "strip length must be a positive number*"

# choice of clock fingers
check "corners agree" {balance::choose {{1 5995 600.2} {2 4492 445.7} {3 4233 416.5}}} 3
check "tie keeps the first count" {balance::choose {{1 10 5} {2 10 5}}} 1
fails "corners disagree" {
    balance::choose {{1 5995 400.0} {2 4492 445.7} {3 4233 416.5}}
} "the corners disagree: k = 3 at tt, k = 1 at ss"
fails "nothing to choose from" {balance::choose {}} "no clock-finger counts*"
