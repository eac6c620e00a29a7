module clock_buffer (
  input  logic in,
  output logic out
);
  // synthesis gets a library cell to carry the generated clock, and a
  // dont_touch in the flow keeps placement from removing it
`ifdef SYNTHESIS
  BUFx4_ASAP7_75t_R buffer (.A(in), .Y(out));
`else
  assign out = in;
`endif
endmodule
