// written by char/specify.tcl from zipdelaygen__ss_n40C_0v50.lib
`timescale 1ns / 1ps

`celldefine
module zdg_dcdly_1 (
    A,
    E,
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
    input [0:0] E;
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
        (A -=> Y) = (17068.000, 442.947);
    endspecify
endmodule
`endcelldefine
