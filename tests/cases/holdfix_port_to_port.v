// -----------------------------------------------------------------------------
// holdfix_port_to_port.v   a dh_stbuf_1 from an input port to an output port
// -----------------------------------------------------------------------------

module holdfix (in1,
    out1);
 input in1;
 output out1;

 dh_stbuf_1 u_buf (.A(in1),
    .X(out1));
endmodule
