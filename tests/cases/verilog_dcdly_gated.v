`timescale 1ns / 1ps
module zdg_dcdly_1 (A, E, Y);
    input A;
    input [0:0] E;
    output Y;
    assign Y = ~(A & E);
endmodule
