// written by char/specify.tcl from zipdelaygen__ss_n40C_0v50.lib
`timescale 1ns / 1ps

`celldefine
module zdg_inv_1 (
    A,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    assign Y = ~A;

    specify
        (A -=> Y) = (8061.440, 247.980);
    endspecify
endmodule
`endcelldefine
