`timescale 1ps / 1ps

module lane_smoke_tb;
  logic        ck2 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  d0q = '0, d1q = '0, e0q = '0, e1q = '0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic [31:0] seld, sele;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        cal_en, word_clk;
  logic [31:0] word;
  logic        locked, failed;

  lane_logic dut (.*);

  real    clock_offset_ui, jitter_rms_ui, ppm, sj_amplitude_ui, sj_frequency;
  real    slicer_offset [4];
  real    drift_ui;
  int     words_to_lock, jitter_words, failures;
  bit     prbs_table [127];
  logic [31:0] select_table [64];
  int     data_code, previous_code, last_code, unwrapped_code;
  longint cycle;
  bit     jitter_on, measuring, dead;
  real    peak_error_ui;

  initial forever #250 ck2 = ~ck2;

  function automatic real gaussian();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 12; i++)
      sum += $urandom % 1000000 / 1000000.0;
    return sum - 6.0;
  endfunction

  function automatic real trim_value(input logic [5:0] trim);
    return trim[5] ? -real'(trim[4:0]) : real'(trim[4:0]);
  endfunction

  // slicer s sampling serial bit index at time t (in UI)
  function automatic bit sample(input int s, input real t);
    real   delay, shifted, level;
    longint index;
    delay = drift_ui;
    if (jitter_on)
      delay += sj_amplitude_ui * $sin(2.0 * 3.14159265358979 * sj_frequency * real'(cycle) * 500e-12);
    shifted = t - delay + jitter_rms_ui * gaussian();
    index = longint'($floor(shifted));
    level = prbs_table[int'(((index % 127) + 127) % 127)] ? 20.0 : -20.0;
    if (dead)
      level = -20.0;
    if (cal_en)
      level = gaussian();
    case (s)
      0: return level > slicer_offset[0] + trim_value(trim_d0);
      1: return level > slicer_offset[1] + trim_value(trim_d1);
      2: return level > slicer_offset[2] + trim_value(trim_e0);
      default: return level > slicer_offset[3] + trim_value(trim_e1);
    endcase
  endfunction

  function automatic int code_of(input logic [31:0] select);
    for (int n = 0; n < 64; n++)
      if (select_table[n] == select)
        return n;
    return -1;
  endfunction

  // outputs change on ck2 fall, one ck2 cycle carries eight serial bits
  always @(negedge ck2) begin
    int  edge_code;
    real phase_ui, t;
    data_code = code_of(seld);
    edge_code = code_of(sele);
    if (data_code < 0 || edge_code != (data_code + 16) % 64) begin
      $display("FAIL: select pattern not a valid code pair (%0d, %0d)", data_code, edge_code);
      failures++;
      data_code = 0;
    end
    // the clocks slip whole periods as the code wraps, so the phase is unwrapped
    unwrapped_code += (data_code - last_code + 96) % 64 - 32;
    last_code = data_code;
    phase_ui = clock_offset_ui + real'(unwrapped_code) / 32.0;

    // distance of the data sampling instant from the bit centre
    if (measuring) begin
      real position, error;
      position = phase_ui - drift_ui;
      if (jitter_on)
        position -= sj_amplitude_ui * $sin(2.0 * 3.14159265358979 * sj_frequency * real'(cycle) * 500e-12);
      error = position - $floor(position) - 0.5;
      if (error < 0) error = -error;
      if (error > peak_error_ui) peak_error_ui = error;
    end
    for (int j = 0; j < 4; j++) begin
      t = real'(8 * cycle + 2 * j) + phase_ui;
      d0q[j] <= sample(0, t);
      d1q[j] <= sample(1, t + 1.0);
      e0q[j] <= sample(2, t + 0.5);
      e1q[j] <= sample(3, t + 1.5);
    end
    cycle++;
    drift_ui += ppm * 1e-6 * 8.0;
  end

  // the code moves at most one step a word outside manual mode
  always @(posedge word_clk) begin
    int step;
    #1;
    step = (code_of(seld) - previous_code + 64) % 64;
    if (rst_n && !dut.manual && step != 0 && step != 1 && step != 63) begin
      $display("FAIL: code jumped from %0d to %0d", previous_code, code_of(seld));
      failures++;
    end
    previous_code = code_of(seld);
  end

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge word_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(negedge word_clk);
    reg_address = address;
    @(posedge word_clk);
    @(negedge word_clk);
    data = reg_read_data;
  endtask

  task automatic report(input string label);
    logic [15:0] status, code, errors, early_late, frequency, sweep;
    read_register(5'h01, status);
    read_register(5'h02, code);
    read_register(5'h0b, errors);
    read_register(5'h0c, early_late);
    read_register(5'h0a, frequency);
    read_register(5'h0d, sweep);
    $display("%s: state %0d reason %0d flags %b locked %0d prbs_locked %0d code %0d sweep_code %0d errors %0d early_late %0d frequency %0d trims %0d %0d %0d %0d",
             label, status[3:0], status[7:4], status[11:8], status[12], status[14], code,
             sweep[5:0], errors, $signed(early_late), $signed(frequency),
             trim_value(trim_d0), trim_value(trim_d1), trim_value(trim_e0), trim_value(trim_e1));
  endtask

  initial begin
    logic [6:0] state;
    logic [15:0] status;
    int expect_fail;
    real d0_offset;
    logic [63:0] hold_select;

    if (!$value$plusargs("offset=%f", clock_offset_ui)) clock_offset_ui = 0.3;
    if (!$value$plusargs("jitter=%f", jitter_rms_ui)) jitter_rms_ui = 0.03;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 100.0;
    if (!$value$plusargs("sj=%f", sj_amplitude_ui)) sj_amplitude_ui = 0.2;
    if (!$value$plusargs("sj_frequency=%f", sj_frequency)) sj_frequency = 4e6;
    if (!$value$plusargs("jitter_words=%d", jitter_words)) jitter_words = 3000;
    if (!$value$plusargs("d0_offset=%f", d0_offset)) d0_offset = 5.3;
    slicer_offset[0] = d0_offset;
    if (!$value$plusargs("expect_fail=%d", expect_fail)) expect_fail = 0;
    dead = $test$plusargs("dead");
    slicer_offset[1] = -12.7;
    slicer_offset[2] = 0.4;
    slicer_offset[3] = 20.2;
    drift_ui = 0.0;
    jitter_on = 1'b0;
    measuring = 1'b0;
    failures = 0;
    cycle = 0;
    previous_code = 0;
    last_code = 0;
    unwrapped_code = 0;

    state = 7'h7f;
    for (int i = 0; i < 127; i++) begin
      prbs_table[i] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int n = 0; n < 64; n++)
      for (int k = 0; k < 16; k++) begin
        int p;
        p = ((n + 15 - k) / 16) % 4;
        select_table[n][2*k+1] = p[1];
        select_table[n][2*k] = p[1] ^ p[0];
      end

    #3000 rst_n = 1'b1;

    words_to_lock = 0;
    while (!locked && !failed && words_to_lock < 20000) begin
      @(posedge word_clk);
      words_to_lock++;
    end
    report("training");
    if (expect_fail != 0) begin
      read_register(5'h01, status);
      if (!failed || status[7:4] != 4'(expect_fail)) begin
        $display("FAIL: expected failure reason %0d", expect_fail);
        failures++;
      end
    end else if (!locked) begin
      $display("FAIL: no lock after %0d words", words_to_lock);
      failures++;
    end else begin
      $display("locked after %0d words (%0.2f us)", words_to_lock, words_to_lock * 2e-3);
      write_register(5'h0b, 16'd0);
      jitter_on = 1'b1;
      repeat (500) @(posedge word_clk);
      peak_error_ui = 0.0;
      measuring = 1'b1;
      repeat (jitter_words) @(posedge word_clk);
      measuring = 1'b0;
      report("tracking");
      $display("peak sampling error while tracking: %0.3f UI", peak_error_ui);
      read_register(5'h0b, status);
      if (status != 16'd0 || !locked) begin
        $display("FAIL: %0d errors while tracking", status);
        failures++;
      end

      // hold keeps both codes
      write_register(5'h00, 16'h0003);
      @(posedge word_clk);
      #1 hold_select = {seld, sele};
      repeat (64) @(posedge word_clk);
      #1;
      if ({seld, sele} != hold_select) begin
        $display("FAIL: codes moved in hold");
        failures++;
      end
      write_register(5'h00, 16'h0001);

      // self-test of the checker with one injected error
      write_register(5'h00, 16'h0009);
      repeat (64) @(posedge word_clk);
      write_register(5'h0b, 16'd0);
      write_register(5'h00, 16'h0029);
      repeat (8) @(posedge word_clk);
      read_register(5'h0b, status);
      $display("self-test errors after one injected error: %0d", status);
      if (status != 16'd1) failures++;

      // manual mode: code and trims from the bus, loop held, cal_en low
      write_register(5'h00, 16'h0005);
      write_register(5'h02, 16'd20);
      write_register(5'h04, 16'h0023);
      write_register(5'h07, 16'h0007);
      write_register(5'h0c, 16'd0);
      repeat (4) @(posedge word_clk);
      #1;
      if (seld != select_table[20] || sele != select_table[36] || trim_d0 != 6'h23
          || trim_e1 != 6'h07 || cal_en) begin
        $display("FAIL: manual mode outputs");
        failures++;
      end
      repeat (64) @(posedge word_clk);
      report("manual");
      if (code_of(seld) != 20) failures++;
    end

    $display("lane_smoke failures = %0d", failures);
    $finish;
  end
endmodule
