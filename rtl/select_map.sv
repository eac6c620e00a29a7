module select_map (
  input  logic [5:0]  code,
  output logic [31:0] select
);
  // cell k sits at phase ((code + 15 - k) / 16) % 4, gray coded
  for (genvar k = 0; k < 16; k++) begin : slot
    logic [1:0] phase;

    assign phase = 2'((code + 6'(15 - k)) >> 4);
    assign select[2*k+1] = phase[1];
    assign select[2*k]   = phase[1] ^ phase[0];
  end
endmodule
