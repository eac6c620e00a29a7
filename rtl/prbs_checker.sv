module prbs_checker (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [31:0] word,
  input  logic [15:0] lock_run,
  output logic        locked,
  output logic [5:0]  errors
);
  localparam logic [5:0] LOSS_ERRORS = 6'd8;

  logic [6:0]  received_tail, reference;
  logic [38:0] received_bits, reference_bits;
  logic [31:0] mismatch;
  logic [5:0]  mismatch_count;
  logic [15:0] run;

  // until lock, each bit is predicted from the received bits before it
  always_comb begin
    received_bits = {word, received_tail};
    reference_bits = {32'b0, locked ? reference : received_tail};
    for (int i = 0; i < 32; i++)
      reference_bits[i + 7] = locked ? reference_bits[i + 1] ^ reference_bits[i]
                                     : received_bits[i + 1] ^ received_bits[i];
    mismatch = word ^ reference_bits[38:7];
    mismatch_count = 6'($countones(mismatch));
  end

  always_ff @(negedge clock)
    if (!reset_n) begin
      received_tail <= '0;
      reference     <= '0;
      locked        <= 1'b0;
      errors        <= '0;
      run           <= '0;
    end else begin
      received_tail <= word[31:25];
      if (!locked) begin
        errors <= '0;
        if (mismatch != 32'd0 || word == 32'd0)
          run <= '0;
        else if (run + 16'd1 >= lock_run) begin
          locked    <= 1'b1;
          reference <= word[31:25];
          run       <= '0;
        end else
          run <= run + 16'd1;
      end else begin
        // a word with many errors means the pattern was lost, so search
        // again, a word later from the registered count to keep the count
        // out of the lock flop's path
        errors    <= mismatch_count;
        reference <= reference_bits[38:32];
        if (errors > LOSS_ERRORS)
          locked <= 1'b0;
      end
    end
endmodule
