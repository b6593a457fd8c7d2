// -----------------------------------------------------------------------------
// holdfix_two_paths.v   two port-to-register paths, write_verilog layout
// -----------------------------------------------------------------------------

module holdfix (clk, rst_n, in0, in1, q0, q1);
 input clk;
 input rst_n;
 input in0;
 input in1;
 output q0;
 output q1;

 wire clkbuf;
 wire net1;
 wire d0;
 wire d1;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clkbuf));
 sg13g2_buf_1 input1 (.A(in0),
    .X(net1));
 dh_stbuf_1 u_buf (.A(net1),
    .X(d0));
 dh_stdly2_1 u_dly (.A(in1),
    .X(d1));
 sg13g2_dfrbp_1 \r0_reg  (.CLK(clkbuf),
    .D(d0),
    .RESET_B(rst_n),
    .Q(q0),
    .Q_N());
 sg13g2_dfrbp_1 \r1_reg  (.CLK(clkbuf),
    .D(d1),
    .RESET_B(rst_n),
    .Q(q1),
    .Q_N());
endmodule
