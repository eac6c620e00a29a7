`timescale 1ps / 1ps

module reset_tb;
  localparam int OUTPUT_BITS = 140;
  localparam int RESET_CYCLES = 4;

  logic        ck2;
  logic        rst_n;
  logic [3:0]  d0q, d1q, e0q, e1q;
  logic        reg_write;
  logic [4:0]  reg_address;
  logic [15:0] reg_write_data;
  logic [15:0] reg_read_data;
  logic [31:0] seld, sele;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        cal_en, word_clk;
  logic [31:0] word;
  logic        locked, failed;

  logic        running;
  bit          ck2_level, ck2_running;
  int          checked, unknown;

  lane_logic dut (.*);

  wire [OUTPUT_BITS-1:0] outputs = {reg_read_data, seld, sele, trim_d0, trim_d1, trim_e0,
                                    trim_e1, cal_en, word_clk, word, locked, failed};

  // 2 GHz once running, otherwise held at the chosen level
  initial
    forever begin
      #250;
      ck2 = running ? ~ck2 : ck2_level;
    end

  always @(negedge ck2)
    if (running) begin
      d0q <= $urandom;
      d1q <= $urandom;
      e0q <= $urandom;
      e1q <= $urandom;
    end

  task automatic check_outputs(input string label);
    int bad;
    bad = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        bad++;
    checked += OUTPUT_BITS;
    unknown += bad;
    $display("%s: %0d of %0d output bits unknown", label, bad, OUTPUT_BITS);
  endtask

  initial begin
    if (!$value$plusargs("ck2_level=%d", ck2_level))
      ck2_level = 1'b0;
    ck2_running = $test$plusargs("ck2_running");
    ck2 = ck2_level;
    checked = 0;
    unknown = 0;
    running = ck2_running;
    rst_n = 1'b0;
    {d0q, d1q, e0q, e1q} = 'x;
    reg_write = 1'bx;
    reg_address = 'x;
    reg_write_data = 'x;

    if (ck2_running) begin
      // reset held for the fewest ck2 cycles, bus unknown
      repeat (RESET_CYCLES) @(posedge ck2);
      #100;
      check_outputs($sformatf("reset, ck2 running for %0d cycles", RESET_CYCLES));
      reg_write = 1'b0;
      reg_address = 5'h01;
      reg_write_data = '0;
    end else begin
      // reset held, clock stopped, every input unknown
      #2000;
      check_outputs($sformatf("reset, ck2 at %0d", ck2_level));
      #100000;
      check_outputs($sformatf("reset after 100 ns, ck2 at %0d", ck2_level));

      // known inputs, clock running, reset released
      reg_write = 1'b0;
      reg_address = 5'h01;
      reg_write_data = '0;
      {d0q, d1q, e0q, e1q} = '0;
      running = 1'b1;
      #10000;
    end
    rst_n = 1'b1;
    #(64 * 2000);
    check_outputs("released, 64 words");

    $display("reset_tb checked = %0d", checked);
    $display("reset_tb unknown = %0d", unknown);
    $display("reset_tb finished");
    $finish;
  end
endmodule
