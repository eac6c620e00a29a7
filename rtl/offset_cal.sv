module offset_cal (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [15:0] dwell,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic        busy,
  output logic        done,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_e0,
  output logic [5:0]  trim_e1,
  output logic [3:0]  range_flags
);
  localparam logic [15:0] SETTLE = 16'd8;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DECIDING, FINISHED} step_t;

  step_t step;
  logic [2:0]  bit_index;
  logic [15:0] count;
  logic [5:0]  result [4];
  logic [5:0]  trial [4];
  logic [5:0]  decided [4];
  logic [4:0]  ones [4];
  logic signed [21:0] balance [4];
  logic signed [21:0] balance_next [4];
  logic [3:0]  high;
  logic [15:0] samples [4];
  logic last_word;

  // offset binary 0..63 to sign and magnitude, -32 clamped to -31
  function automatic logic [5:0] sign_magnitude(input logic [5:0] offset_code);
    if (offset_code[5])
      return {1'b0, offset_code[4:0]};
    else if (offset_code == 6'd0)
      return 6'b111111;
    else
      return {1'b1, 5'(6'd32 - offset_code)};
  endfunction

  // each slicer's own sixteen samples of a word
  always_comb
    for (int i = 0; i < 16; i++) begin
      samples[0][i] = data_word[2*i];
      samples[1][i] = data_word[2*i+1];
      samples[2][i] = edge_word[2*i];
      samples[3][i] = edge_word[2*i+1];
    end

  always_comb
    for (int s = 0; s < 4; s++) begin
      ones[s] = 5'($countones(samples[s]));
      balance_next[s] = balance[s] + 22'(2 * ones[s]) - 22'sd16;
      trial[s] = busy ? result[s] | 6'(1 << bit_index) : result[s];
      decided[s] = high[s] ? trial[s] : result[s];
    end

  always_comb
    for (int s = 0; s < 4; s++)
      high[s] = balance[s] > 0;

  assign busy = step == SETTLING || step == COUNTING || step == DECIDING;
  assign done = step == FINISHED;
  assign last_word = count >= dwell - 16'd1 || dwell == 16'd0;

  assign trim_d0 = sign_magnitude(trial[0]);
  assign trim_d1 = sign_magnitude(trial[1]);
  assign trim_e0 = sign_magnitude(trial[2]);
  assign trim_e1 = sign_magnitude(trial[3]);

  // successive approximation, all four slicers at once
  always_ff @(negedge clock)
    if (!reset_n) begin
      step        <= IDLE;
      bit_index   <= 3'd5;
      count       <= '0;
      range_flags <= '0;
      for (int s = 0; s < 4; s++) begin
        result[s]  <= 6'd32;
        balance[s] <= '0;
      end
    end else if (!enable) begin
      step <= IDLE;
    end else
      case (step)
        IDLE: begin
          step        <= SETTLING;
          bit_index   <= 3'd5;
          count       <= '0;
          range_flags <= '0;
          for (int s = 0; s < 4; s++)
            result[s] <= '0;
        end

        SETTLING:
          if (count == SETTLE - 16'd1) begin
            step  <= COUNTING;
            count <= '0;
            for (int s = 0; s < 4; s++)
              balance[s] <= '0;
          end else
            count <= count + 16'd1;

        COUNTING: begin
          count <= count + 16'd1;
          for (int s = 0; s < 4; s++)
            balance[s] <= balance_next[s];
          if (last_word) begin
            step  <= DECIDING;
            count <= '0;
          end
        end

        // one word to decide from the registered balance, with the trial
        // trims still applied, to keep the count out of the decision's path
        DECIDING: begin
          // more ones than zeros means the threshold is still low
          for (int s = 0; s < 4; s++)
            result[s] <= decided[s];
          if (bit_index == 3'd0) begin
            step <= FINISHED;
            for (int s = 0; s < 4; s++)
              range_flags[s] <= decided[s] <= 6'd1 || decided[s] == 6'd63;
          end else begin
            step      <= SETTLING;
            bit_index <= bit_index - 3'd1;
          end
        end

        default: ;
      endcase
endmodule
