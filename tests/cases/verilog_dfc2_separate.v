`timescale 1ns / 1ps
module zdg_dfc2_1 (CLK, D, Q);
    input CLK;
    input D;
    output reg Q;
    always @(posedge CLK)
        Q <= D;
    specify
        (posedge CLK => (Q +: D)) = (400.000, 300.000);
        $setup(posedge D, posedge CLK, 43.000);
        $setup(negedge D, posedge CLK, 266.000);
        $hold(posedge CLK, posedge D, -39.000);
        $hold(posedge CLK, negedge D, -243.000);
        $width(posedge CLK, 204.000);
        $width(negedge CLK, 609.000);
    endspecify
endmodule
