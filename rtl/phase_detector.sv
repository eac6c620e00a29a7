module phase_detector (
  input  logic               clock,
  input  logic               reset_n,
  input  logic [31:0]        data_in,
  input  logic [31:0]        edge_in,
  input  logic [5:0]         offset_in,
  output logic [31:0]        data_word,
  output logic [31:0]        edge_word,
  output logic               up,
  output logic               down,
  output logic signed [6:0]  vote
);
  logic [7:0] previous, between, transition;
  logic [5:0] threshold;

  // the last ck2 group of the word, its bit 24 paired with bit 23
  always_comb begin
    previous   = data_in[30:23];
    between    = edge_in[30:23];
    transition = previous ^ data_in[31:24];
  end

  // The capture's count of the first three groups crosses a word after the
  // word itself, as early minus late plus 24. By then threshold holds 24
  // plus the last group's late minus early count. The loop takes the sign of
  // the vote as it crosses, and the vote is registered for the sweep and the
  // register file.

  // early votes up, late votes down
  assign up   = offset_in > threshold;
  assign down = offset_in < threshold;

  always_ff @(negedge clock)
    if (!reset_n) begin
      data_word <= '0;
      edge_word <= '0;
      threshold <= 6'd24;
      vote      <= '0;
    end else begin
      data_word <= data_in;
      edge_word <= edge_in;
      threshold <= 6'd24 + 6'($countones(transition & (between ^ previous)))
                   - 6'($countones(transition & ~(between ^ previous)));
      vote      <= $signed({1'b0, offset_in}) - $signed({1'b0, threshold});
    end
endmodule
