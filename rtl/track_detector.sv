module track_detector (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              enable,
  input  logic signed [6:0] vote,
  input  logic [9:0]        limit,
  output logic              tracking
);
  localparam logic [2:0] WINDOWS = 3'd4;

  // The net vote of a tracking loop stays near zero over a window, while a
  // loop that pulls in or slips votes one way for most of it. Under 0.4 UIpp
  // of jitter at 4 MHz the tracking lag alone reaches about 10 a word over
  // 32 words, so several windows in a row must pass.
  logic [4:0]  count;
  logic signed [11:0] sum, sum_next;
  logic [11:0] magnitude;
  logic [2:0]  passed;

  always_comb begin
    sum_next  = sum + 12'(vote);
    magnitude = sum_next[11] ? 12'(-sum_next) : 12'(sum_next);
  end

  assign tracking = passed == WINDOWS;

  always_ff @(negedge clock)
    if (!reset_n) begin
      count  <= '0;
      sum    <= '0;
      passed <= '0;
    end else if (!enable) begin
      count  <= '0;
      sum    <= '0;
      passed <= '0;
    end else begin
      count <= count + 5'd1;
      if (count == '1) begin
        sum <= '0;
        if (magnitude > {2'b0, limit})
          passed <= '0;
        else if (!tracking)
          passed <= passed + 3'd1;
      end else
        sum <= sum_next;
    end
endmodule
