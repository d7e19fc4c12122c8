// written by char/specify.tcl from zipdelaygen__ss_n40C_0v50.lib
`timescale 1ns / 1ps

`celldefine
module zdg_clkinv_1 (
    A,
    CLK,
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
    input CLK;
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

    assign Y = (~CLK) ? 1'bz : ~A;

    specify
        (A -=> Y) = (28693.100, 612.638);
        (CLK => Y) = (18745.500, 415.889, 16822.500, 18745.500, 62007.600, 415.889);
    endspecify
endmodule
`endcelldefine
