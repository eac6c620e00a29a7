module lane_sequencer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic        manual,
  input  logic        skip_calibration,
  input  logic        calibration_done,
  input  logic [3:0]  range_flags,
  input  logic        sweep_walking,
  input  logic        sweep_done,
  input  logic        sweep_found,
  input  logic        frequency_limit,
  input  logic        tracking,
  input  logic        prbs_locked,
  input  logic [5:0]  prbs_word_errors,
  input  logic [15:0] offset_wait,
  input  logic [15:0] cdr_settle,
  input  logic [15:0] prbs_check_length,
  input  logic [15:0] prbs_error_limit,
  input  logic [15:0] timeout_calibration,
  input  logic [15:0] timeout_offset_wait,
  input  logic [15:0] timeout_sweep,
  input  logic [15:0] timeout_walk,
  input  logic [15:0] timeout_acquire,
  input  logic [15:0] timeout_prbs,
  input  logic [3:0]  retry_limit,
  output logic [3:0]  state,
  output logic [3:0]  fail_reason,
  output logic [3:0]  retries,
  output logic        calibration_enable,
  output logic        sweep_enable,
  output logic        loop_run,
  output logic        loop_integrate,
  output logic        locked,
  output logic        failed
);
  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] CALIBRATE   = 4'd1;
  localparam logic [3:0] OFFSET_WAIT = 4'd2;
  localparam logic [3:0] SWEEP       = 4'd3;
  localparam logic [3:0] WALK        = 4'd4;
  localparam logic [3:0] ACQUIRE     = 4'd5;
  localparam logic [3:0] PRBS_CHECK  = 4'd6;
  localparam logic [3:0] LOCKED      = 4'd7;
  localparam logic [3:0] FAILED      = 4'd8;
  localparam logic [3:0] MANUAL      = 4'd9;
  localparam logic [3:0] RETRY       = 4'd10;

  // the loop pulls in on its proportional path first, so that the integrator
  // does not wind up while the phase error is large
  localparam logic [15:0] PULL_IN = 16'd64;

  localparam logic [3:0] NO_FAILURE            = 4'd0;
  localparam logic [3:0] CALIBRATION_TIMEOUT   = 4'd1;
  localparam logic [3:0] CALIBRATION_RANGE     = 4'd2;
  localparam logic [3:0] OFFSET_WAIT_TIMEOUT   = 4'd3;
  localparam logic [3:0] SWEEP_TIMEOUT         = 4'd4;
  localparam logic [3:0] SWEEP_NO_LOCK_POINT   = 4'd5;
  localparam logic [3:0] WALK_TIMEOUT          = 4'd6;
  localparam logic [3:0] ACQUIRE_TIMEOUT       = 4'd7;
  localparam logic [3:0] PRBS_TIMEOUT          = 4'd8;
  localparam logic [3:0] PRBS_ERRORS           = 4'd9;

  logic [3:0]  next_state, next_reason, failure;
  logic [15:0] timer, window;
  logic [16:0] error_sum, error_sum_next;
  logic        checking;

  always_comb begin
    error_sum_next = error_sum + 17'(prbs_word_errors);
    if (error_sum_next < error_sum)
      error_sum_next = '1;
  end

  always_comb begin
    next_state  = state;
    next_reason = fail_reason;
    failure     = NO_FAILURE;

    if (manual)
      next_state = MANUAL;
    else if (!run)
      next_state = IDLE;
    else
      case (state)
        IDLE, MANUAL: begin
          next_state  = skip_calibration ? SWEEP : CALIBRATE;
          next_reason = NO_FAILURE;
        end

        CALIBRATE:
          if (timer >= timeout_calibration) begin
            next_state  = FAILED;
            next_reason = CALIBRATION_TIMEOUT;
          end else if (calibration_done && range_flags != 4'd0) begin
            next_state  = FAILED;
            next_reason = CALIBRATION_RANGE;
          end else if (calibration_done)
            next_state = OFFSET_WAIT;

        OFFSET_WAIT:
          if (timer >= timeout_offset_wait) begin
            next_state  = FAILED;
            next_reason = OFFSET_WAIT_TIMEOUT;
          end else if (timer >= offset_wait)
            next_state = SWEEP;

        SWEEP:
          if (timer >= timeout_sweep) begin
            next_state  = FAILED;
            next_reason = SWEEP_TIMEOUT;
          end else if (sweep_done && !sweep_found)
            failure = SWEEP_NO_LOCK_POINT;
          else if (sweep_walking || sweep_done)
            next_state = WALK;

        WALK:
          if (timer >= timeout_walk) begin
            next_state  = FAILED;
            next_reason = WALK_TIMEOUT;
          end else if (sweep_done && !sweep_found)
            failure = SWEEP_NO_LOCK_POINT;
          else if (sweep_done)
            next_state = ACQUIRE;

        // the check waits until the loop tracks and its integrator is off its limit
        ACQUIRE:
          if (timer >= timeout_acquire)
            failure = ACQUIRE_TIMEOUT;
          else if (timer >= cdr_settle && tracking && !frequency_limit)
            next_state = PRBS_CHECK;

        PRBS_CHECK:
          if (timer >= timeout_prbs)
            failure = PRBS_TIMEOUT;
          else if (checking && window + 16'd1 >= prbs_check_length) begin
            if (error_sum_next > 17'(prbs_error_limit))
              failure = PRBS_ERRORS;
            else
              next_state = LOCKED;
          end

        // one word with the sweep disabled, so that it starts afresh
        RETRY:
          next_state = SWEEP;

        default: ;
      endcase

    // a failed acquisition trains again from the sweep, without calibration
    if (failure != NO_FAILURE) begin
      if (retries < retry_limit)
        next_state = RETRY;
      else begin
        next_state  = FAILED;
        next_reason = failure;
      end
    end
  end

  assign calibration_enable = state == CALIBRATE;
  assign sweep_enable       = state == SWEEP || state == WALK;
  assign loop_run           = state == ACQUIRE || state == PRBS_CHECK || state == LOCKED;
  assign loop_integrate     = state != ACQUIRE || timer >= PULL_IN;

  always_ff @(negedge clock)
    if (!reset_n) begin
      state       <= IDLE;
      fail_reason <= NO_FAILURE;
      retries     <= '0;
      timer       <= '0;
      window      <= '0;
      error_sum   <= '0;
      checking    <= 1'b0;
      locked      <= 1'b0;
      failed      <= 1'b0;
    end else begin
      state       <= next_state;
      fail_reason <= next_reason;
      if (state == IDLE || state == MANUAL)
        retries <= '0;
      else if (next_state == RETRY)
        retries <= retries + 4'd1;
      locked      <= next_state == LOCKED;
      failed      <= next_state == FAILED;

      if (next_state != state)
        timer <= '0;
      else if (timer != 16'hffff)
        timer <= timer + 16'd1;

      // check window opens once the checker has found the pattern
      if (state != PRBS_CHECK) begin
        checking  <= 1'b0;
        window    <= '0;
        error_sum <= '0;
      end else if (!checking) begin
        checking <= prbs_locked;
      end else begin
        window    <= window + 16'd1;
        error_sum <= error_sum_next;
      end
    end
endmodule
