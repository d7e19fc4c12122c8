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
        $setup(posedge D, posedge CLK, 7533.890);
        $setup(negedge D, posedge CLK, 63524.100);
        $hold(posedge CLK, posedge D, 171.191);
        $hold(posedge CLK, negedge D, -42463.600);
        $width(posedge CLK, 99288.700);
        $width(negedge CLK, 147824.000);
    endspecify
endmodule
`endcelldefine
