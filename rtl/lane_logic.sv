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
  logic ck2_n, word_clk_n;
  logic ck2_reset_n, word_release_n, word_reset_n, outputs_held;
  logic [31:0] data_word, data_select, edge_select;
  logic [15:0] read_data;
  logic [5:0] trim_word_d0, trim_word_d1, trim_word_e0, trim_word_e1;
  logic calibration_out, lane_locked, lane_failed;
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

  // clock roots
  // Every register is one of the kit's falling-edge flops, because its
  // rising-edge flops and its only flop with a reset carry V1 pairs that the
  // KLayout deck marks. Each clock is inverted at its root so that the logic
  // still captures on the rise of ck2 and of word_clk, and the resets are
  // synchronous.
  clock_inverter ck2_inverter (.in(ck2), .out(ck2_n));
  clock_inverter word_inverter (.in(word_clk), .out(word_clk_n));

  // resets, released in order of the clocks
  reset_sync ck2_reset (
    .clock(ck2_n), .reset_n(1'b1), .release_n(rst_n), .synced_n(ck2_reset_n)
  );

  // The word clock stands still while the divider is in reset, so the word
  // logic's reset is held past the divider's release for eight ck2 cycles,
  // which with the synchroniser gives two word clock rises in reset.
  reset_sync #(.STAGES(8)) word_hold (
    .clock(ck2_n), .reset_n(ck2_reset_n), .release_n(1'b1), .synced_n(word_release_n)
  );

  reset_sync word_reset (
    .clock(word_clk_n), .reset_n(1'b1), .release_n(word_release_n), .synced_n(word_reset_n)
  );

  // last 1:4 and word clock
  word_capture capture (
    .ck2, .ck2_n, .reset_n(ck2_reset_n), .rst_n, .d0q, .d1q, .e0q, .e1q,
    .word_clk, .data_word(data_ck2), .edge_word(edge_ck2),
    .offset_count(offset_ck2)
  );

  phase_detector detector (
    .clock(word_clk_n), .reset_n(word_reset_n), .data_in(data_ck2), .edge_in(edge_ck2),
    .offset_in(offset_ck2),
    .data_word, .edge_word, .up(vote_up), .down(vote_down), .vote
  );

  // clock recovery
  always_comb begin
    loop_load = manual || (sweep_enable && sweep_active);
    load_code = manual ? manual_code : sweep_code;
    loop_hold = !loop_run || hold;
  end

  cdr_loop loop (
    .clock(word_clk_n), .reset_n(word_reset_n), .up(vote_up), .down(vote_down),
    .hold(loop_hold), .integrate(loop_integrate), .load(loop_load),
    .load_code, .kp, .ki, .phase, .frequency_readback(frequency), .frequency_limit,
    .data_select, .edge_select
  );

  // training
  offset_cal calibration (
    .clock(word_clk_n), .reset_n(word_reset_n), .enable(calibration_enable),
    .dwell(calibration_dwell), .data_word(word), .edge_word,
    .busy(calibration_busy), .done(calibration_done),
    .trim_d0(cal_trim_d0), .trim_d1(cal_trim_d1), .trim_e0(cal_trim_e0), .trim_e1(cal_trim_e1),
    .range_flags
  );

  phase_sweep sweep (
    .clock(word_clk_n), .reset_n(word_reset_n), .enable(sweep_enable), .dwell(sweep_dwell),
    .score_min(sweep_score), .vote, .start_code(phase[13:8]), .code(sweep_code), .active(sweep_active),
    .walking(sweep_walking), .done(sweep_done), .found(sweep_found), .lock_code
  );

  track_detector track (
    .clock(word_clk_n), .reset_n(word_reset_n), .enable(loop_run), .vote, .limit(track_limit), .tracking
  );

  prbs_generator generator (
    .clock(word_clk_n), .reset_n(word_reset_n), .inject, .word(prbs_word)
  );

  assign checked_word = prbs_self_test ? prbs_word : word;

  prbs_checker pattern_checker (
    .clock(word_clk_n), .reset_n(word_reset_n), .word(checked_word), .lock_run(prbs_lock_run),
    .locked(prbs_locked), .errors(prbs_word_errors)
  );

  lane_sequencer sequencer (
    .clock(word_clk_n), .reset_n(word_reset_n), .run, .manual, .skip_calibration,
    .calibration_done, .range_flags, .sweep_walking, .sweep_done, .sweep_found,
    .frequency_limit, .tracking, .prbs_locked, .prbs_word_errors,
    .offset_wait, .cdr_settle, .prbs_check_length, .prbs_error_limit,
    .timeout_calibration, .timeout_offset_wait, .timeout_sweep, .timeout_walk,
    .timeout_acquire, .timeout_prbs, .retry_limit,
    .state, .fail_reason, .retries, .calibration_enable, .sweep_enable, .loop_run, .loop_integrate,
    .locked(lane_locked), .failed(lane_failed)
  );

  lane_registers registers (
    .clock(word_clk_n), .reset_n(word_reset_n), .write(reg_write), .address(reg_address),
    .write_data(reg_write_data), .read_data,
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
  always_ff @(negedge word_clk_n)
    if (!word_reset_n) begin
      trim_word_d0    <= '0;
      trim_word_d1    <= '0;
      trim_word_e0    <= '0;
      trim_word_e1    <= '0;
      calibration_out <= 1'b0;
    end else begin
      trim_word_d0    <= manual ? manual_trim_d0 : cal_trim_d0;
      trim_word_d1    <= manual ? manual_trim_d1 : cal_trim_d1;
      trim_word_e0    <= manual ? manual_trim_e0 : cal_trim_e0;
      trim_word_e1    <= manual ? manual_trim_e1 : cal_trim_e1;
      calibration_out <= calibration_busy;
    end

  // The outputs take their reset values through gates while rst_n is low,
  // with the clocks stopped or not, and until the word logic has been reset.
  // The interpolator's selects must be right for ck2 to start at all.
  assign outputs_held = !(rst_n && word_release_n && word_reset_n);

  always_comb begin
    seld          = outputs_held ? 32'h0000_0000 : data_select;
    sele          = outputs_held ? 32'h5555_5555 : edge_select;
    word          = outputs_held ? '0 : data_word;
    reg_read_data = outputs_held ? '0 : read_data;
    trim_d0       = outputs_held ? '0 : trim_word_d0;
    trim_d1       = outputs_held ? '0 : trim_word_d1;
    trim_e0       = outputs_held ? '0 : trim_word_e0;
    trim_e1       = outputs_held ? '0 : trim_word_e1;
    cal_en        = !outputs_held && calibration_out;
    locked        = !outputs_held && lane_locked;
    failed        = !outputs_held && lane_failed;
  end
endmodule
