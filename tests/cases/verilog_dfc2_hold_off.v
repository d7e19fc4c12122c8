`timescale 1ns / 1ps
module zdg_dfc2_1 (CLK, D, Q);
    input CLK;
    input D;
    output reg Q;
    always @(posedge CLK)
        Q <= D;
    specify
        (posedge CLK => (Q +: D)) = (400.000, 300.000);
        $setuphold(posedge CLK, posedge D, 43.000, -39.001);
        $setuphold(posedge CLK, negedge D, 266.000, -243.000);
        $width(posedge CLK, 204.000);
        $width(negedge CLK, 609.000);
    endspecify
endmodule
