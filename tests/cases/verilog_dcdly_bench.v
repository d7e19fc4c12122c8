`timescale 1ns / 1ps
module bench;
    reg a;
    reg [0:0] e;
    wire y;
    integer i;

    zdg_dcdly_1 dut (.A(a), .E(e), .Y(y));

    initial begin
        $display("width %0d", $bits(e));
        for (i = 0; i < 4; i = i + 1) begin
            {e, a} = i;
            #100000;
            $display("A=%b E=%b Y=%b", a, e, y);
        end
        $finish;
    end
endmodule
