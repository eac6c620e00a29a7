module cdr_loop (
  input  logic               clock,
  input  logic               reset_n,
  input  logic signed [6:0]  vote,
  input  logic               hold,
  input  logic               load,
  input  logic [5:0]         load_code,
  input  logic [8:0]         kp,
  input  logic [15:0]        ki,
  output logic [13:0]        phase,
  output logic [15:0]        frequency_readback,
  output logic               frequency_limit,
  output logic [31:0]        data_select,
  output logic [31:0]        edge_select
);
  localparam logic signed [18:0] FREQUENCY_MAX = 19'sd65535;
  localparam logic signed [10:0] STEP_MAX = 11'sd256;

  logic signed [17:0] frequency;
  logic signed [18:0] frequency_sum;
  logic signed [17:0] frequency_next;
  logic signed [10:0] step;
  logic [13:0] phase_next;
  logic [5:0]  code_next;
  logic [31:0] data_map, edge_map;

  // integral and proportional paths
  always_comb begin
    frequency_sum = {frequency[17], frequency};
    step = '0;
    if (vote > 0) begin
      frequency_sum = frequency_sum + $signed({3'b0, ki});
      step = $signed({2'b0, kp});
    end else if (vote < 0) begin
      frequency_sum = frequency_sum - $signed({3'b0, ki});
      step = -$signed({2'b0, kp});
    end

    if (frequency_sum > FREQUENCY_MAX)
      frequency_next = 18'(FREQUENCY_MAX);
    else if (frequency_sum < -FREQUENCY_MAX)
      frequency_next = 18'(-FREQUENCY_MAX);
    else
      frequency_next = frequency_sum[17:0];

    step = step + 11'(frequency_next >>> 8);
    if (step > STEP_MAX)
      step = STEP_MAX;
    else if (step < -STEP_MAX)
      step = -STEP_MAX;

    phase_next = phase + 14'(step);
  end

  always_comb
    if (load)
      code_next = load_code;
    else if (hold)
      code_next = phase[13:8];
    else
      code_next = phase_next[13:8];

  assign frequency_readback = frequency[17:2];
  assign frequency_limit = frequency == 18'(FREQUENCY_MAX) || frequency == 18'(-FREQUENCY_MAX);

  select_map data_map_cell (.code(code_next), .select(data_map));
  select_map edge_map_cell (.code(code_next + 6'd16), .select(edge_map));

  // code 0 puts every data cell on I and, at code 16, every edge cell on Q
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase       <= 14'h0080;
      frequency   <= '0;
      data_select <= 32'h0000_0000;
      edge_select <= 32'h5555_5555;
    end else begin
      data_select <= data_map;
      edge_select <= edge_map;
      if (load) begin
        phase     <= {load_code, 8'h80};
        frequency <= '0;
      end else if (!hold) begin
        phase     <= phase_next;
        frequency <= frequency_next;
      end
    end
endmodule
