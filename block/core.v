// core block: five-stage zdg_dcdly_1 ring, buffered out and sampled by zdg_dfc2_1
module zdg_core (
    input  [4:0] e,
    input        en,
    input        clk,
    output       out,
    output       q
);
    wire [4:0] ring;
    wire       gated;

    zdg_dcdly_1 stage0 (.A(ring[4]), .E(e[0]), .Y(ring[0]));
    zdg_dcdly_1 stage1 (.A(ring[0]), .E(e[1]), .Y(ring[1]));
    zdg_dcdly_1 stage2 (.A(ring[1]), .E(e[2]), .Y(ring[2]));
    zdg_dcdly_1 stage3 (.A(ring[2]), .E(e[3]), .Y(ring[3]));
    zdg_dcdly_1 stage4 (.A(ring[3]), .E(e[4]), .Y(ring[4]));

    zdg_clkinv_1 gate (.A(ring[4]), .CLK(en), .Y(gated));
    zdg_inv_1 driver (.A(gated), .Y(out));

    zdg_dfc2_1 sample (.CLK(clk), .D(ring[2]), .Q(q));
endmodule
