// -----------------------------------------------------------------------------
// holdfix.v   registers behind dehyst hold-fix cells
// -----------------------------------------------------------------------------

module holdfix (
    input  wire clk,
    input  wire rst_n,
    input  wire sel,
    input  wire d_stbuf,
    input  wire d_stdly2,
    input  wire d_pdly2,
    input  wire d_stnand2,
    input  wire d_direct,
    output wire q_stbuf,
    output wire q_stdly2,
    output wire q_pdly2,
    output wire q_stnand2,
    output wire q_direct
);

    wire held_stbuf;
    wire held_stdly2;
    wire held_pdly2;
    wire held_stnand2;

    // hold-fix cells
    dh_stbuf_1   fix_stbuf   (.A(d_stbuf),   .X(held_stbuf));
    dh_stdly2_1  fix_stdly2  (.A(d_stdly2),  .X(held_stdly2));
    dh_pdly2_1   fix_pdly2   (.A(d_pdly2),   .S(sel),      .X(held_pdly2));
    dh_stnand2_1 fix_stnand2 (.A(d_stnand2), .B(q_direct), .Y(held_stnand2));

    // capture registers
    sg13g2_dfrbp_1 reg_stbuf   (.CLK(clk), .RESET_B(rst_n), .D(held_stbuf),   .Q(q_stbuf),   .Q_N());
    sg13g2_dfrbp_1 reg_stdly2  (.CLK(clk), .RESET_B(rst_n), .D(held_stdly2),  .Q(q_stdly2),  .Q_N());
    sg13g2_dfrbp_1 reg_pdly2   (.CLK(clk), .RESET_B(rst_n), .D(held_pdly2),   .Q(q_pdly2),   .Q_N());
    sg13g2_dfrbp_1 reg_stnand2 (.CLK(clk), .RESET_B(rst_n), .D(held_stnand2), .Q(q_stnand2), .Q_N());

    // reference path with no hold-fix cell, also the B input of fix_stnand2
    sg13g2_dfrbp_1 reg_direct  (.CLK(clk), .RESET_B(rst_n), .D(d_direct),     .Q(q_direct),  .Q_N());

endmodule
