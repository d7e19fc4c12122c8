// written by char/specify.tcl from zipdelaygen__ss_n40C_0v50.lib
`timescale 1ns / 1ps

`celldefine
module zdg_tap_1 (
`ifdef USE_POWER_PINS
    VGND,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    input VGND;
    input VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine
