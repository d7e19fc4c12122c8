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
