module clock_inverter (
  input  logic in,
  output logic out
);
  // a library cell, so that the flops below it are the kit's falling-edge
  // cells and the root is one cell that the tree is built from
`ifdef SYNTHESIS
  INVx4_ASAP7_75t_R inverter (.A(in), .Y(out));
`else
  assign out = ~in;
`endif
endmodule
