# cell recipes: leaves with their site offsets, and ports in netlist order
# pins are {layer x y direction use} at a point of the leaf's wiring, in um

set recipes [dict create]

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

# the enable inverter sits left of the clocked inverter; the clock nMOS gate
# reaches the enable inverter's poly, so the enable enters at one contact
dict set recipes zdg_clkinv_1 {
    kind logic
    sites 13
    leaves {{inv 0 {A CLK Y CLKN}} {cinv 5}}
    ports {A CLK VGND VNB VPB VPWR Y}
    pins {
        A {locali 4.37 1.19 input signal}
        CLK {locali 0.23 0.85 input signal}
        Y {locali 2.53 0.51 tristate signal}
    }
    enables {CLK}
    wires {
        {poly 1.77 0.84 2.30 1.02}
        {viali 1.825 0.955 1.995 1.125}
        {metal1 1.765 0.925 4.03 1.155}
    }
    class {CORE}
}

dict set recipes zdg_dcdly_1 {
    kind logic
    sites 18
    leaves {{inv 0 {A E[0] Y EN0}} {cinv 5 {CLK E[0] CLKN EN0}} {inv 13}}
    ports {A E[0] VGND VNB VPB VPWR Y}
    pins {
        A {locali 4.37 1.19 input signal}
        E[0] {locali 0.23 0.85 input signal}
        Y {locali 2.53 0.51 output signal}
    }
    enables {E[0]}
    wires {
        {poly 1.77 0.84 2.30 1.02}
        {viali 1.825 0.955 1.995 1.125}
        {metal1 1.765 0.925 4.03 1.155}
        {locali 4.305 0.955 6.125 1.125}
        {viali 2.54 0.455 2.71 0.625}
        {viali 7.805 0.455 7.975 0.625}
        {metal1 2.48 0.425 8.035 0.655}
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

# leaf ports, in the order of each leaf schematic
set leaf_ports {
    inv {A Y VPWR VGND VPB VNB}
    cinv {A CLK CLKN Y VPWR VGND VPB VNB}
    tap {VPWR VGND}
    fill {}
}

# supply pins drawn by the generator on every cell
set supply_pins {
    VGND {metal1 ground inout}
    VPWR {metal1 power inout}
    VNB {pwell ground inout}
    VPB {nwell power inout}
}
