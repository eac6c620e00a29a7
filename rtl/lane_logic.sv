module lane_logic (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic [3:0]  d0q,
  input  logic [3:0]  d1q,
  input  logic [3:0]  e0q,
  input  logic [3:0]  e1q,
  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [31:0] seld,
  output logic [31:0] sele,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_e0,
  output logic [5:0]  trim_e1,
  output logic        cal_en,
  output logic        word_clk,
  output logic [31:0] word,
  output logic        locked,
  output logic        failed
);
  logic ck2_reset_n, word_reset_n;
  logic [31:0] data_ck2, edge_ck2, edge_word, prbs_word, checked_word;
  logic [5:0] offset_ck2;
  logic vote_up, vote_down;
  logic signed [6:0] vote;

  logic run, hold, manual, prbs_self_test, skip_calibration, inject;
  logic [5:0] manual_code, manual_trim_d0, manual_trim_d1, manual_trim_e0, manual_trim_e1;
  logic [8:0] kp;
  logic [15:0] ki;
  logic [15:0] calibration_dwell, offset_wait, sweep_dwell, cdr_settle;
  logic [15:0] prbs_lock_run, prbs_check_length, prbs_error_limit;
  logic [15:0] timeout_calibration, timeout_offset_wait, timeout_sweep;
  logic [15:0] timeout_walk, timeout_acquire, timeout_prbs;
  logic [3:0] retry_limit, retries;
  logic [9:0] track_limit;
  logic [7:0] sweep_score;
  logic tracking;

  logic [3:0] state /* verilator public_flat_rd */;
  logic [3:0] fail_reason, range_flags;
  logic calibration_enable, calibration_busy, calibration_done;
  logic [5:0] cal_trim_d0, cal_trim_d1, cal_trim_e0, cal_trim_e1;
  logic sweep_enable, sweep_active, sweep_walking, sweep_done, sweep_found;
  logic [5:0] sweep_code, lock_code;
  logic loop_run, loop_integrate, loop_hold, loop_load;
  logic [5:0] load_code;
  logic [13:0] phase;
  logic [15:0] frequency;
  logic frequency_limit;
  logic prbs_locked;
  logic [5:0] prbs_word_errors;

  // resets, released in order of the clocks
  reset_sync ck2_reset (
    .clock(ck2), .reset_n(rst_n), .release_n(1'b1), .synced_n(ck2_reset_n)
  );

  reset_sync word_reset (
    .clock(word_clk), .reset_n(ck2_reset_n), .release_n(1'b1), .synced_n(word_reset_n)
  );

  // last 1:4 and word clock
  word_capture capture (
    .ck2, .reset_n(ck2_reset_n), .d0q, .d1q, .e0q, .e1q,
    .word_clk, .data_word(data_ck2), .edge_word(edge_ck2),
    .offset_count(offset_ck2)
  );

  phase_detector detector (
    .clock(word_clk), .reset_n(word_reset_n), .data_in(data_ck2), .edge_in(edge_ck2),
    .offset_in(offset_ck2),
    .data_word(word), .edge_word, .up(vote_up), .down(vote_down), .vote
  );

  // clock recovery
  always_comb begin
    loop_load = manual || (sweep_enable && sweep_active);
    load_code = manual ? manual_code : sweep_code;
    loop_hold = !loop_run || hold;
  end

  cdr_loop loop (
    .clock(word_clk), .reset_n(word_reset_n), .up(vote_up), .down(vote_down),
    .hold(loop_hold), .integrate(loop_integrate), .load(loop_load),
    .load_code, .kp, .ki, .phase, .frequency_readback(frequency), .frequency_limit,
    .data_select(seld), .edge_select(sele)
  );

  // training
  offset_cal calibration (
    .clock(word_clk), .reset_n(word_reset_n), .enable(calibration_enable),
    .dwell(calibration_dwell), .data_word(word), .edge_word,
    .busy(calibration_busy), .done(calibration_done),
    .trim_d0(cal_trim_d0), .trim_d1(cal_trim_d1), .trim_e0(cal_trim_e0), .trim_e1(cal_trim_e1),
    .range_flags
  );

  phase_sweep sweep (
    .clock(word_clk), .reset_n(word_reset_n), .enable(sweep_enable), .dwell(sweep_dwell),
    .score_min(sweep_score), .vote, .start_code(phase[13:8]), .code(sweep_code), .active(sweep_active),
    .walking(sweep_walking), .done(sweep_done), .found(sweep_found), .lock_code
  );

  track_detector track (
    .clock(word_clk), .reset_n(word_reset_n), .enable(loop_run), .vote, .limit(track_limit), .tracking
  );

  prbs_generator generator (
    .clock(word_clk), .reset_n(word_reset_n), .inject, .word(prbs_word)
  );

  assign checked_word = prbs_self_test ? prbs_word : word;

  prbs_checker pattern_checker (
    .clock(word_clk), .reset_n(word_reset_n), .word(checked_word), .lock_run(prbs_lock_run),
    .locked(prbs_locked), .errors(prbs_word_errors)
  );

  lane_sequencer sequencer (
    .clock(word_clk), .reset_n(word_reset_n), .run, .manual, .skip_calibration,
    .calibration_done, .range_flags, .sweep_walking, .sweep_done, .sweep_found,
    .frequency_limit, .tracking, .prbs_locked, .prbs_word_errors,
    .offset_wait, .cdr_settle, .prbs_check_length, .prbs_error_limit,
    .timeout_calibration, .timeout_offset_wait, .timeout_sweep, .timeout_walk,
    .timeout_acquire, .timeout_prbs, .retry_limit,
    .state, .fail_reason, .retries, .calibration_enable, .sweep_enable, .loop_run, .loop_integrate, .locked, .failed
  );

  lane_registers registers (
    .clock(word_clk), .reset_n(word_reset_n), .write(reg_write), .address(reg_address),
    .write_data(reg_write_data), .read_data(reg_read_data),
    .state, .fail_reason, .range_flags, .locked, .failed, .prbs_locked, .prbs_word_errors,
    .vote, .phase, .frequency, .trim_d0, .trim_d1, .trim_e0, .trim_e1,
    .sweep_found, .sweep_code(lock_code), .retries,
    .run, .hold, .manual, .prbs_self_test, .skip_calibration, .inject,
    .manual_code, .manual_trim_d0, .manual_trim_d1, .manual_trim_e0, .manual_trim_e1,
    .kp, .ki, .calibration_dwell, .offset_wait, .sweep_dwell, .cdr_settle,
    .prbs_lock_run, .prbs_check_length, .prbs_error_limit,
    .timeout_calibration, .timeout_offset_wait, .timeout_sweep, .timeout_walk,
    .timeout_acquire, .timeout_prbs, .retry_limit, .track_limit, .sweep_score
  );

  // trims and cal_en leave from flops
  always_ff @(posedge word_clk or negedge word_reset_n)
    if (!word_reset_n) begin
      trim_d0 <= '0;
      trim_d1 <= '0;
      trim_e0 <= '0;
      trim_e1 <= '0;
      cal_en  <= 1'b0;
    end else begin
      trim_d0 <= manual ? manual_trim_d0 : cal_trim_d0;
      trim_d1 <= manual ? manual_trim_d1 : cal_trim_d1;
      trim_e0 <= manual ? manual_trim_e0 : cal_trim_e0;
      trim_e1 <= manual ? manual_trim_e1 : cal_trim_e1;
      cal_en  <= calibration_busy;
    end
endmodule
