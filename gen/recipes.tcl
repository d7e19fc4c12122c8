set recipes [dict create]

# ports in netlist order, pins at a point on the leaf's wiring in um
dict set recipes zdg_inv_1 {
    kind logic
    sites 5
    leaves {{inv 0}}
    ports {A VGND VNB VPB VPWR Y}
    pins {
        A {locali 0.23 0.85 input signal}
        Y {locali 2.07 0.85 output signal}
    }
    class {CORE}
}

# enable inverter (5 sites), then cinv (8 sites)
set finger_sites 13

proc at {x0 wire} {
    lassign $wire layer left bottom right top
    return [list $layer [format %.3f [expr {$x0 + $left}]] $bottom [format %.3f [expr {$x0 + $right}]] $top]
}

# poly joins the cinv nmos clock gate to the enable inverter input, so the
# enable enters the finger at one contact, and CLKN runs back on met1
proc finger_wires {site} {
    set x0 [expr {$site * 0.46}]
    return [list \
        [at $x0 {poly 1.77 0.84 2.30 1.02}] \
        [at $x0 {viali 1.825 0.955 1.995 1.125}] \
        [at $x0 {metal1 1.765 0.925 4.03 1.155}]]
}

dict set recipes zdg_clkinv_1 [dict create \
    kind logic \
    sites $finger_sites \
    leaves {{inv 0 {A CLK Y CLKN}} {cinv 5}} \
    ports {A CLK VGND VNB VPB VPWR Y} \
    pins {
        A {locali 4.37 1.19 input signal}
        CLK {locali 0.23 0.85 input signal}
        Y {locali 2.53 0.51 tristate signal}
    } \
    enables {CLK} \
    wires [finger_wires 0] \
    class {CORE}]

# every Y joins on met1 at y 0.51, and A runs on li1 from the last finger to
# the fixed inverter and up to met2 for the other fingers
proc dcdly_recipe {drive} {
    global finger_sites
    if {![regexp {^[1-9][0-9]*$} $drive]} {
        error "dcdly drive '$drive' is not a whole number of fingers"
    }
    set fingers $drive
    set leaves {}
    set wires {}
    set enables {}
    set pins [list A {locali 4.37 1.19 input signal}]
    for {set k 0} {$k < $fingers} {incr k} {
        set site [expr {$k * $finger_sites}]
        set x0 [expr {$site * 0.46}]
        lappend leaves [list inv $site [list A E\[$k\] Y EN$k]] \
            [list cinv [expr {$site + 5}] [list CLK E\[$k\] CLKN EN$k]]
        lappend wires {*}[finger_wires $site] [at $x0 {viali 2.54 0.455 2.71 0.625}]
        if {$fingers > 1} {
            lappend wires [at $x0 {viali 4.305 0.955 4.475 1.125}] \
                [at $x0 {metal1 4.25 0.85 4.53 1.23}] \
                [at $x0 {via1 4.26 0.91 4.52 1.17}]
        }
        lappend pins E\[$k\] [list locali [format %.3f [expr {$x0 + 0.23}]] 0.85 input signal]
        lappend enables E\[$k\]
    }
    set fixed [expr {$fingers * $finger_sites}]
    set last [expr {($fingers - 1) * $finger_sites * 0.46}]
    set end [expr {$fixed * 0.46}]
    lappend leaves [list inv $fixed]
    lappend wires [list locali [format %.3f [expr {$last + 4.305}]] 0.955 [format %.3f [expr {$end + 0.145}]] 1.125] \
        [at $end {viali 1.825 0.455 1.995 0.625}] \
        [list metal1 2.48 0.425 [format %.3f [expr {$end + 2.055}]] 0.655]
    if {$fingers > 1} {
        lappend wires [list metal2 4.23 0.91 [format %.3f [expr {$last + 4.55}]] 1.17]
    }
    set ports [list A]
    for {set k 0} {$k < $drive} {incr k} {
        lappend ports E\[$k\]
    }
    lappend ports VGND VNB VPB VPWR Y
    lappend pins Y {locali 2.53 0.51 output signal}
    return [dict create kind logic sites [expr {$fixed + 5}] leaves $leaves ports $ports \
        pins $pins enables $enables wires $wires class {CORE}]
}

dict set recipes zdg_dcdly_1 [dcdly_recipe 1]

# master latch node X keeps its name for the benches to probe
dict set recipes zdg_dfc2_1 {
    kind logic
    sites 55
    leaves {{dfc2 0 {X X}}}
    ports {CLK D VGND VNB VPB VPWR Q}
    pins {
        CLK {locali 0.23 0.85 input signal}
        D {locali 23.69 1.19 input signal}
        Q {locali 8.51 1.53 output signal}
    }
    class {CORE}
}

dict set recipes zdg_tap_1 {
    kind tap
    sites 1
    leaves {{tap 0}}
    ports {VGND VPWR}
    pins {}
    class {CORE WELLTAP}
}

dict set recipes zdg_fill_1 {
    kind fill
    sites 1
    leaves {{fill 0}}
    ports {VGND VNB VPB VPWR}
    pins {}
    class {CORE SPACER}
}

# supply pins
set supply_pins {
    VGND {metal1 ground inout}
    VPWR {metal1 power inout}
    VNB {pwell ground inout}
    VPB {nwell power inout}
}
