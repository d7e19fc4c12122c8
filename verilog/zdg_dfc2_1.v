// written by char/specify.tcl from zipdelaygen__ss_n40C_0v50.lib
`timescale 1ns / 1ps

`celldefine
module zdg_dfc2_1 (
    CLK,
    D,
    Q
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input CLK;
    input D;
    output Q;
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

    reg IQ;

    always @(posedge CLK)
        IQ <= D;

    assign Q = IQ;

    specify
        (posedge CLK => (Q +: D)) = (101229.000, 88643.200);
        $setuphold(posedge CLK, posedge D, 14304.200, -2258.550);
        $setuphold(posedge CLK, negedge D, 109916.000, -39148.300);
        $width(posedge CLK, 79830.100);
        $width(negedge CLK, 192563.000);
    endspecify
endmodule
`endcelldefine
