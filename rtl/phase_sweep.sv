module phase_sweep (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              enable,
  input  logic [15:0]       dwell,
  input  logic [7:0]        score_min,
  input  logic signed [6:0] vote,
  input  logic [5:0]        start_code,
  output logic [5:0]        code,
  output logic              active,
  output logic              walking,
  output logic              done,
  output logic              found,
  output logic [5:0]        lock_code
);
  localparam int LATENCY = 6;
  localparam logic [6:0] LAST_POSITION = 7'd95;
  localparam logic signed [16:0] SUM_MAX = 17'sd32767;

  typedef enum logic [2:0] {IDLE, SCANNING, DRAINING, WALKING, FINISHED} step_t;

  step_t step;
  logic [6:0]  position;
  logic [15:0] count;
  logic [7:0]  pipe [LATENCY];
  logic        bin_valid, evaluate, compare;
  logic [6:0]  bin_position, pushed_position;
  logic signed [15:0] sum;
  logic signed [16:0] sum_next;
  logic signed [15:0] history [8];
  logic signed [18:0] score, pushed_score;
  logic [5:0]  first_code, distance, pushed_code;
  logic        boundary, shaped, candidate;

  always_comb begin
    sum_next = {sum[15], sum} + 17'(vote);
    if (sum_next > SUM_MAX)
      sum_next = SUM_MAX;
    else if (sum_next < -SUM_MAX)
      sum_next = -SUM_MAX;
  end

  // history[0] holds the newest code, and the candidate is the code three
  // steps back: four codes voting up before it, four voting down from it
  always_comb
    score = (19'(history[4]) + 19'(history[5])) + (19'(history[6]) + 19'(history[7]))
            - ((19'(history[0]) + 19'(history[1])) + (19'(history[2]) + 19'(history[3])));

  // The first lock point ends the scan. Under a frequency offset the lock
  // point drifts away from the code where it was seen, so a later and better
  // one would be further from where the walk ends.
  assign candidate = compare && shaped && !found && pushed_score >= $signed({11'b0, score_min});
  assign distance  = lock_code - code;

  // a vote belongs to the code set LATENCY words earlier
  assign boundary = pipe[LATENCY-1][7] && (!bin_valid || pipe[LATENCY-1][6:0] != bin_position);

  assign active  = step != IDLE;
  assign walking = step == WALKING;
  assign done    = step == FINISHED;

  always_ff @(negedge clock)
    if (!reset_n) begin
      step            <= IDLE;
      position        <= '0;
      count           <= '0;
      code            <= '0;
      bin_valid       <= 1'b0;
      bin_position    <= '0;
      pushed_position <= '0;
      evaluate        <= 1'b0;
      compare         <= 1'b0;
      shaped          <= 1'b0;
      pushed_score    <= '0;
      pushed_code     <= '0;
      sum             <= '0;
      found           <= 1'b0;
      lock_code       <= '0;
      first_code      <= '0;
      for (int i = 0; i < LATENCY; i++)
        pipe[i] <= '0;
      for (int i = 0; i < 8; i++)
        history[i] <= '0;
    end else if (!enable) begin
      step      <= IDLE;
      bin_valid <= 1'b0;
      evaluate  <= 1'b0;
      compare   <= 1'b0;
      for (int i = 0; i < LATENCY; i++)
        pipe[i] <= '0;
    end else begin
      // votes of each code, pushed when the delayed code moves on
      pipe[0] <= {step == SCANNING, position};
      for (int i = 1; i < LATENCY; i++)
        pipe[i] <= pipe[i - 1];

      evaluate <= 1'b0;
      if (boundary || (bin_valid && !pipe[LATENCY-1][7])) begin
        if (bin_valid) begin
          history[0] <= sum;
          for (int i = 1; i < 8; i++)
            history[i] <= history[i - 1];
          pushed_position <= bin_position;
          evaluate        <= 1'b1;
        end
        bin_valid    <= pipe[LATENCY-1][7];
        bin_position <= pipe[LATENCY-1][6:0];
        sum          <= {{9{vote[6]}}, vote};
      end else if (bin_valid)
        sum <= sum_next[15:0];

      compare      <= evaluate;
      shaped       <= pushed_position >= 7'd7 && history[4] > 0 && history[3] <= 0;
      pushed_score <= score;
      pushed_code  <= first_code + 6'(pushed_position) - 6'd3;

      case (step)
        IDLE: begin
          step     <= SCANNING;
          code       <= start_code;
          first_code <= start_code;
          position <= '0;
          count    <= '0;
          found    <= 1'b0;
        end

        // one code every dwell words
        SCANNING:
          if (candidate) begin
            found     <= 1'b1;
            lock_code <= pushed_code;
            step      <= WALKING;
          end else if (count + 16'd1 >= dwell) begin
            count <= '0;
            if (position == LAST_POSITION)
              step <= DRAINING;
            else begin
              position <= position + 7'd1;
              code     <= code + 6'd1;
            end
          end else
            count <= count + 16'd1;

        DRAINING:
          if (candidate) begin
            found     <= 1'b1;
            lock_code <= pushed_code;
            step      <= WALKING;
          end else if (!pipe[LATENCY-1][7] && !bin_valid && !evaluate && !compare)
            step <= FINISHED;

        // the short way round
        WALKING:
          if (distance == 6'd0)
            step <= FINISHED;
          else if (distance[5])
            code <= code - 6'd1;
          else
            code <= code + 6'd1;

        default: ;
      endcase
    end
endmodule
