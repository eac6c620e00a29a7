module lane_registers (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               write,
  input  logic [4:0]         address,
  input  logic [15:0]        write_data,
  output logic [15:0]        read_data,

  // status and live values
  input  logic [3:0]         state,
  input  logic [3:0]         fail_reason,
  input  logic [3:0]         range_flags,
  input  logic               locked,
  input  logic               failed,
  input  logic               prbs_locked,
  input  logic [5:0]         prbs_word_errors,
  input  logic signed [6:0]  vote,
  input  logic [13:0]        phase,
  input  logic [15:0]        frequency,
  input  logic [5:0]         trim_d0,
  input  logic [5:0]         trim_d1,
  input  logic [5:0]         trim_e0,
  input  logic [5:0]         trim_e1,
  input  logic               sweep_found,
  input  logic [5:0]         sweep_code,
  input  logic [3:0]         retries,

  // control
  output logic               run,
  output logic               hold,
  output logic               manual,
  output logic               prbs_self_test,
  output logic               skip_calibration,
  output logic               inject,
  output logic [5:0]         manual_code,
  output logic [5:0]         manual_trim_d0,
  output logic [5:0]         manual_trim_d1,
  output logic [5:0]         manual_trim_e0,
  output logic [5:0]         manual_trim_e1,
  output logic [8:0]         kp,
  output logic [15:0]        ki,
  output logic [15:0]        calibration_dwell,
  output logic [15:0]        offset_wait,
  output logic [15:0]        sweep_dwell,
  output logic [15:0]        cdr_settle,
  output logic [15:0]        prbs_lock_run,
  output logic [15:0]        prbs_check_length,
  output logic [15:0]        prbs_error_limit,
  output logic [15:0]        timeout_calibration,
  output logic [15:0]        timeout_offset_wait,
  output logic [15:0]        timeout_sweep,
  output logic [15:0]        timeout_walk,
  output logic [15:0]        timeout_acquire,
  output logic [15:0]        timeout_prbs,
  output logic [3:0]         retry_limit,
  output logic [9:0]         track_limit,
  output logic [7:0]         sweep_score
);
  localparam logic [4:0] CONTROL             = 5'h00;
  localparam logic [4:0] STATUS              = 5'h01;
  localparam logic [4:0] DATA_CODE           = 5'h02;
  localparam logic [4:0] PHASE               = 5'h03;
  localparam logic [4:0] TRIM_D0             = 5'h04;
  localparam logic [4:0] TRIM_D1             = 5'h05;
  localparam logic [4:0] TRIM_E0             = 5'h06;
  localparam logic [4:0] TRIM_E1             = 5'h07;
  localparam logic [4:0] KP                  = 5'h08;
  localparam logic [4:0] KI                  = 5'h09;
  localparam logic [4:0] FREQUENCY           = 5'h0a;
  localparam logic [4:0] PRBS_ERRORS         = 5'h0b;
  localparam logic [4:0] EARLY_LATE          = 5'h0c;
  localparam logic [4:0] SWEEP_RESULT        = 5'h0d;
  localparam logic [4:0] TRAINING            = 5'h0e;
  localparam logic [4:0] CALIBRATION_DWELL   = 5'h10;
  localparam logic [4:0] OFFSET_WAIT         = 5'h11;
  localparam logic [4:0] SWEEP_DWELL         = 5'h12;
  localparam logic [4:0] CDR_SETTLE          = 5'h13;
  localparam logic [4:0] PRBS_LOCK_RUN       = 5'h14;
  localparam logic [4:0] PRBS_CHECK_LENGTH   = 5'h15;
  localparam logic [4:0] PRBS_ERROR_LIMIT    = 5'h16;
  localparam logic [4:0] RETRY_LIMIT         = 5'h17;
  localparam logic [4:0] TIMEOUT_CALIBRATION = 5'h18;
  localparam logic [4:0] TIMEOUT_OFFSET_WAIT = 5'h19;
  localparam logic [4:0] TIMEOUT_SWEEP       = 5'h1a;
  localparam logic [4:0] TIMEOUT_WALK        = 5'h1b;
  localparam logic [4:0] TIMEOUT_ACQUIRE     = 5'h1c;
  localparam logic [4:0] TIMEOUT_PRBS        = 5'h1d;
  localparam logic [4:0] TRACK_LIMIT         = 5'h1e;
  localparam logic [4:0] SWEEP_SCORE         = 5'h1f;

  localparam logic signed [16:0] EARLY_LATE_MAX = 17'sd32767;

  logic [15:0] prbs_errors;
  logic [16:0] prbs_errors_sum;
  logic signed [15:0] early_late;
  logic signed [16:0] early_late_sum;
  logic [15:0] read_next;

  // counters saturate
  always_comb begin
    prbs_errors_sum = {1'b0, prbs_errors} + 17'(prbs_word_errors);
    if (prbs_errors_sum[16])
      prbs_errors_sum = 17'h0ffff;

    early_late_sum = {early_late[15], early_late} + 17'(vote);
    if (early_late_sum > EARLY_LATE_MAX)
      early_late_sum = EARLY_LATE_MAX;
    else if (early_late_sum < -EARLY_LATE_MAX)
      early_late_sum = -EARLY_LATE_MAX;
  end

  // writes
  always_ff @(negedge clock)
    if (!reset_n) begin
      run                 <= 1'b1;
      hold                <= 1'b0;
      manual              <= 1'b0;
      prbs_self_test      <= 1'b0;
      skip_calibration    <= 1'b0;
      inject              <= 1'b0;
      manual_code         <= '0;
      manual_trim_d0      <= '0;
      manual_trim_d1      <= '0;
      manual_trim_e0      <= '0;
      manual_trim_e1      <= '0;
      kp                  <= 9'd64;
      ki                  <= 16'd2304;
      calibration_dwell   <= 16'd64;
      offset_wait         <= 16'd640;
      sweep_dwell         <= 16'd1;
      cdr_settle          <= 16'd256;
      prbs_lock_run       <= 16'd16;
      prbs_check_length   <= 16'd1024;
      prbs_error_limit    <= 16'd0;
      timeout_calibration <= 16'd1024;
      timeout_offset_wait <= 16'd1024;
      timeout_sweep       <= 16'd1024;
      timeout_walk        <= 16'd64;
      timeout_acquire     <= 16'd1024;
      timeout_prbs        <= 16'd4096;
      retry_limit         <= 4'd3;
      track_limit         <= 10'd416;
      sweep_score         <= 8'd64;
      prbs_errors         <= '0;
      early_late          <= '0;
    end else begin
      inject      <= 1'b0;
      prbs_errors <= prbs_errors_sum[15:0];
      early_late  <= early_late_sum[15:0];

      // outside manual mode the manual values follow the live ones
      if (!manual) begin
        manual_code    <= phase[13:8];
        manual_trim_d0 <= trim_d0;
        manual_trim_d1 <= trim_d1;
        manual_trim_e0 <= trim_e0;
        manual_trim_e1 <= trim_e1;
      end

      if (write)
        case (address)
          CONTROL: begin
            run              <= write_data[0];
            hold             <= write_data[1];
            manual           <= write_data[2];
            prbs_self_test   <= write_data[3];
            skip_calibration <= write_data[4];
            inject           <= write_data[5];
          end
          DATA_CODE:           if (manual) manual_code <= write_data[5:0];
          TRIM_D0:             if (manual) manual_trim_d0 <= write_data[5:0];
          TRIM_D1:             if (manual) manual_trim_d1 <= write_data[5:0];
          TRIM_E0:             if (manual) manual_trim_e0 <= write_data[5:0];
          TRIM_E1:             if (manual) manual_trim_e1 <= write_data[5:0];
          KP:                  kp <= write_data[8:0];
          KI:                  ki <= write_data;
          PRBS_ERRORS:         prbs_errors <= '0;
          EARLY_LATE:          early_late <= '0;
          CALIBRATION_DWELL:   calibration_dwell <= write_data;
          OFFSET_WAIT:         offset_wait <= write_data;
          SWEEP_DWELL:         sweep_dwell <= write_data;
          CDR_SETTLE:          cdr_settle <= write_data;
          PRBS_LOCK_RUN:       prbs_lock_run <= write_data;
          PRBS_CHECK_LENGTH:   prbs_check_length <= write_data;
          PRBS_ERROR_LIMIT:    prbs_error_limit <= write_data;
          TIMEOUT_CALIBRATION: timeout_calibration <= write_data;
          TIMEOUT_OFFSET_WAIT: timeout_offset_wait <= write_data;
          TIMEOUT_SWEEP:       timeout_sweep <= write_data;
          TIMEOUT_WALK:        timeout_walk <= write_data;
          TIMEOUT_ACQUIRE:     timeout_acquire <= write_data;
          TIMEOUT_PRBS:        timeout_prbs <= write_data;
          RETRY_LIMIT:         retry_limit <= write_data[3:0];
          TRACK_LIMIT:         track_limit <= write_data[9:0];
          SWEEP_SCORE:         sweep_score <= write_data[7:0];
          default: ;
        endcase
    end

  // reads
  always_comb
    case (address)
      CONTROL:             read_next = {11'b0, skip_calibration, prbs_self_test, manual, hold, run};
      STATUS:              read_next = {sweep_found, prbs_locked, failed, locked, range_flags, fail_reason, state};
      DATA_CODE:           read_next = {10'b0, phase[13:8]};
      PHASE:               read_next = {2'b0, phase};
      TRIM_D0:             read_next = {10'b0, trim_d0};
      TRIM_D1:             read_next = {10'b0, trim_d1};
      TRIM_E0:             read_next = {10'b0, trim_e0};
      TRIM_E1:             read_next = {10'b0, trim_e1};
      KP:                  read_next = {7'b0, kp};
      KI:                  read_next = ki;
      FREQUENCY:           read_next = frequency;
      PRBS_ERRORS:         read_next = prbs_errors;
      EARLY_LATE:          read_next = early_late;
      SWEEP_RESULT:        read_next = {10'b0, sweep_code};
      TRAINING:            read_next = {12'b0, retries};
      CALIBRATION_DWELL:   read_next = calibration_dwell;
      OFFSET_WAIT:         read_next = offset_wait;
      SWEEP_DWELL:         read_next = sweep_dwell;
      CDR_SETTLE:          read_next = cdr_settle;
      PRBS_LOCK_RUN:       read_next = prbs_lock_run;
      PRBS_CHECK_LENGTH:   read_next = prbs_check_length;
      PRBS_ERROR_LIMIT:    read_next = prbs_error_limit;
      TIMEOUT_CALIBRATION: read_next = timeout_calibration;
      TIMEOUT_OFFSET_WAIT: read_next = timeout_offset_wait;
      TIMEOUT_SWEEP:       read_next = timeout_sweep;
      TIMEOUT_WALK:        read_next = timeout_walk;
      TIMEOUT_ACQUIRE:     read_next = timeout_acquire;
      TIMEOUT_PRBS:        read_next = timeout_prbs;
      RETRY_LIMIT:         read_next = {12'b0, retry_limit};
      TRACK_LIMIT:         read_next = {6'b0, track_limit};
      SWEEP_SCORE:         read_next = {8'b0, sweep_score};
      default:             read_next = '0;
    endcase

  always_ff @(negedge clock)
    if (!reset_n)
      read_data <= '0;
    else
      read_data <= read_next;
endmodule
