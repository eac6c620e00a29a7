module prbs_generator (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        inject,
  output logic [31:0] word
);
  logic [6:0]  state;
  logic [38:0] sequence_bits;

  // b[n] = b[n-6] ^ b[n-7], with the last seven bits below the new word
  always_comb begin
    sequence_bits = {32'b0, state};
    for (int i = 0; i < 32; i++)
      sequence_bits[i + 7] = sequence_bits[i + 1] ^ sequence_bits[i];
  end

  always_ff @(negedge clock)
    if (!reset_n) begin
      state <= 7'h7f;
      word  <= '0;
    end else begin
      state <= sequence_bits[38:32];
      word  <= sequence_bits[38:7] ^ {31'b0, inject};
    end
endmodule
