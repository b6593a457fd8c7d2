// -----------------------------------------------------------------------------
// holdfix_no_dehyst.v   the one-cell case with a kit buffer
// -----------------------------------------------------------------------------

module holdfix (clk,
    in1,
    q1);
 input clk;
 input in1;
 output q1;

 wire clkbuf;
 wire d1;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clkbuf));
 sg13g2_buf_1 u_dly (.A(in1),
    .X(d1));
 sg13g2_dfrbp_1 \r1_reg  (.CLK(clkbuf),
    .D(d1),
    .RESET_B(1'b1),
    .Q(q1),
    .Q_N());
endmodule
