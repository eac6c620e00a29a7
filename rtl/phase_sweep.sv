module phase_sweep (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              enable,
  input  logic [15:0]       dwell,
  input  logic signed [6:0] vote,
  input  logic [5:0]        start_code,
  output logic [5:0]        code,
  output logic              active,
  output logic              walking,
  output logic              done,
  output logic              found,
  output logic [5:0]        lock_code
);
  localparam logic [15:0] SETTLE = 16'd8;
  localparam logic [6:0]  LAST_POSITION = 7'd70;
  localparam logic signed [15:0] SUM_MAX = 16'sd32767;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, EVALUATING, WALKING, FINISHED} step_t;

  step_t step;
  logic [6:0]  position;
  logic [15:0] count;
  logic signed [15:0] sum;
  logic signed [16:0] sum_next;
  logic signed [15:0] history [8];
  logic signed [18:0] score, best_score;
  logic [5:0]  distance;
  logic candidate;

  always_comb begin
    sum_next = {sum[15], sum} + 17'(vote);
    if (sum_next > 17'(SUM_MAX))
      sum_next = 17'(SUM_MAX);
    else if (sum_next < -17'(SUM_MAX))
      sum_next = -17'(SUM_MAX);
  end

  // history[0] holds the newest code, and the candidate is the code three
  // steps back: four codes voting up before it, four voting down from it
  always_comb begin
    score = '0;
    for (int i = 0; i < 4; i++)
      score = score + 19'(history[i + 4]) - 19'(history[i]);
  end

  assign candidate = position >= 7'd7 && history[4] > 0 && history[3] <= 0
                     && (!found || score > best_score);
  assign distance = lock_code - code;

  assign active  = step != IDLE;
  assign walking = step == WALKING;
  assign done    = step == FINISHED;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      step       <= IDLE;
      position   <= '0;
      count      <= '0;
      sum        <= '0;
      code       <= '0;
      found      <= 1'b0;
      lock_code  <= '0;
      best_score <= '0;
      for (int i = 0; i < 8; i++)
        history[i] <= '0;
    end else if (!enable) begin
      step <= IDLE;
    end else
      case (step)
        IDLE: begin
          step     <= SETTLING;
          code     <= start_code;
          position <= '0;
          count    <= '0;
          found    <= 1'b0;
        end

        SETTLING:
          if (count == SETTLE - 16'd1) begin
            step  <= COUNTING;
            count <= '0;
            sum   <= '0;
          end else
            count <= count + 16'd1;

        COUNTING: begin
          count <= count + 16'd1;
          sum   <= sum_next[15:0];
          if (count >= dwell - 16'd1 || dwell == 16'd0) begin
            step       <= EVALUATING;
            history[0] <= sum_next[15:0];
            for (int i = 1; i < 8; i++)
              history[i] <= history[i - 1];
          end
        end

        EVALUATING: begin
          if (candidate) begin
            found      <= 1'b1;
            best_score <= score;
            lock_code  <= code - 6'd3;
          end
          count <= '0;
          if (position == LAST_POSITION)
            step <= WALKING;
          else begin
            step     <= SETTLING;
            position <= position + 7'd1;
            code     <= code + 6'd1;
          end
        end

        // one code a word, the short way round
        WALKING:
          if (!found || distance == 6'd0)
            step <= FINISHED;
          else if (distance[5])
            code <= code - 6'd1;
          else
            code <= code + 6'd1;

        default: ;
      endcase
endmodule
