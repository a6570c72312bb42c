module otkeep_block (
    input        clk,
    input        rst_n,
    input  [7:0] in,
    output [9:0] out
);

    wire       dclk;
    wire [7:0] q;
    wire       a, b, c, d, e, f, g, h, i, j;

    // domino clock
    otkeep_ckdrv_4 clock_driver (.A(clk), .X(dclk));

    // launch on the falling edge, into the precharge
    sky130_fd_sc_hd__dfrtn_1 launch0 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[0]), .Q(q[0]));
    sky130_fd_sc_hd__dfrtn_1 launch1 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[1]), .Q(q[1]));
    sky130_fd_sc_hd__dfrtn_1 launch2 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[2]), .Q(q[2]));
    sky130_fd_sc_hd__dfrtn_1 launch3 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[3]), .Q(q[3]));
    sky130_fd_sc_hd__dfrtn_1 launch4 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[4]), .Q(q[4]));
    sky130_fd_sc_hd__dfrtn_1 launch5 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[5]), .Q(q[5]));
    sky130_fd_sc_hd__dfrtn_1 launch6 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[6]), .Q(q[6]));
    sky130_fd_sc_hd__dfrtn_1 launch7 (.CLK_N(dclk), .RESET_B(rst_n), .D(in[7]), .Q(q[7]));

    // first domino level
    otkeep_dand2_1 and2_first (.CLK(dclk), .A(q[0]), .B(q[1]), .X(a));
    otkeep_dand4_1 and4_first (.CLK(dclk), .A(q[0]), .B(q[1]), .C(q[2]), .D(q[3]), .X(b));
    otkeep_dor4_1 or4_first (.CLK(dclk), .A(q[4]), .B(q[5]), .C(q[6]), .D(q[7]), .X(c));
    otkeep_dao21_1 ao21_first (.CLK(dclk), .A1(q[2]), .A2(q[5]), .B1(q[7]), .X(d));
    otkeep_dand4_2 and4_strong (.CLK(dclk), .A(q[4]), .B(q[5]), .C(q[6]), .D(q[7]), .X(g));
    otkeep_dor8_2 or8_strong (.CLK(dclk), .A(q[0]), .B(q[1]), .C(q[2]), .D(q[3]),
        .E(q[4]), .F(q[5]), .G(q[6]), .H(q[7]), .X(h));
    otkeep_dao22_1 ao22_first (.CLK(dclk), .A1(q[1]), .A2(q[6]), .B1(q[3]), .B2(q[4]), .X(i));
    otkeep_doa22_1 oa22_first (.CLK(dclk), .A1(q[0]), .A2(q[7]), .B1(q[2]), .B2(q[5]), .X(j));

    // second level, fed by the first within the same evaluate
    otkeep_dand4_1 and2_second (.CLK(dclk), .A(a), .B(c), .X(e));
    otkeep_dao21_1 ao21_second (.CLK(dclk), .A1(b), .A2(c), .B1(d), .X(f));

    // capture at the end of the evaluate
    sky130_fd_sc_hd__dfrtn_1 capture0 (.CLK_N(dclk), .RESET_B(rst_n), .D(a), .Q(out[0]));
    sky130_fd_sc_hd__dfrtn_1 capture1 (.CLK_N(dclk), .RESET_B(rst_n), .D(b), .Q(out[1]));
    sky130_fd_sc_hd__dfrtn_1 capture2 (.CLK_N(dclk), .RESET_B(rst_n), .D(c), .Q(out[2]));
    sky130_fd_sc_hd__dfrtn_1 capture3 (.CLK_N(dclk), .RESET_B(rst_n), .D(d), .Q(out[3]));
    sky130_fd_sc_hd__dfrtn_1 capture4 (.CLK_N(dclk), .RESET_B(rst_n), .D(e), .Q(out[4]));
    sky130_fd_sc_hd__dfrtn_1 capture5 (.CLK_N(dclk), .RESET_B(rst_n), .D(f), .Q(out[5]));
    sky130_fd_sc_hd__dfrtn_1 capture6 (.CLK_N(dclk), .RESET_B(rst_n), .D(g), .Q(out[6]));
    sky130_fd_sc_hd__dfrtn_1 capture7 (.CLK_N(dclk), .RESET_B(rst_n), .D(h), .Q(out[7]));
    sky130_fd_sc_hd__dfrtn_1 capture8 (.CLK_N(dclk), .RESET_B(rst_n), .D(i), .Q(out[8]));
    sky130_fd_sc_hd__dfrtn_1 capture9 (.CLK_N(dclk), .RESET_B(rst_n), .D(j), .Q(out[9]));

endmodule
