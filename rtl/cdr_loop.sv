module cdr_loop (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               up,
  input  logic               down,
  input  logic               hold,
  input  logic               integrate,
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

  logic signed [17:0] frequency, frequency_up, frequency_down;
  logic signed [10:0] integral, step_up, step_down;
  logic signed [10:0] integral_next, step_up_next, step_down_next;
  logic [13:0] phase_up, phase_down, phase_level;
  logic [5:0]  code_fixed;
  logic [31:0] data_up, data_down, data_level, data_fixed;
  logic [31:0] edge_up, edge_down, edge_level, edge_fixed;

  function automatic logic signed [17:0] saturate(input logic signed [18:0] sum);
    if (sum > FREQUENCY_MAX)
      return 18'(FREQUENCY_MAX);
    else if (sum < -FREQUENCY_MAX)
      return 18'(-FREQUENCY_MAX);
    else
      return sum[17:0];
  endfunction

  // Every register of the loop is computed for each sign of the vote from
  // registers alone, and the sign, which arrives late from the crossing,
  // only selects. The steps are registered from the registered integral, so
  // the integral's share of a vote moves the phase two words after its
  // proportional share.
  always_comb begin
    frequency_up   = saturate({frequency[17], frequency} + $signed({3'b0, ki}));
    frequency_down = saturate({frequency[17], frequency} - $signed({3'b0, ki}));
    code_fixed     = load ? load_code : phase[13:8];
  end

  // the integral lies within the step's limits, so each sum can pass only
  // the limit on its own side
  always_comb begin
    integral_next  = 11'(frequency >>> 8);
    step_up_next   = integral_next + $signed({2'b0, kp});
    step_down_next = integral_next - $signed({2'b0, kp});
    if (step_up_next > STEP_MAX)
      step_up_next = STEP_MAX;
    if (step_down_next < -STEP_MAX)
      step_down_next = -STEP_MAX;
  end

  assign frequency_readback = frequency[17:2];
  assign frequency_limit = frequency == 18'(FREQUENCY_MAX) || frequency == 18'(-FREQUENCY_MAX);

  phase_step up_step (
    .phase, .step(step_up), .phase_next(phase_up), .data_select(data_up), .edge_select(edge_up)
  );

  phase_step down_step (
    .phase, .step(step_down), .phase_next(phase_down), .data_select(data_down),
    .edge_select(edge_down)
  );

  phase_step level_step (
    .phase, .step(integral), .phase_next(phase_level), .data_select(data_level),
    .edge_select(edge_level)
  );

  select_map data_fixed_map (.code(code_fixed), .select(data_fixed));
  select_map edge_fixed_map (.code(code_fixed + 6'd16), .select(edge_fixed));

  // code 0 puts every data cell on I and, at code 16, every edge cell on Q
  always_ff @(negedge clock)
    if (!reset_n) begin
      phase       <= 14'h0080;
      frequency   <= '0;
      integral    <= '0;
      step_up     <= '0;
      step_down   <= '0;
      data_select <= 32'h0000_0000;
      edge_select <= 32'h5555_5555;
    end else begin
      integral  <= integral_next;
      step_up   <= step_up_next;
      step_down <= step_down_next;
      if (load) begin
        phase       <= {load_code, 8'h80};
        frequency   <= '0;
        data_select <= data_fixed;
        edge_select <= edge_fixed;
      end else if (hold || (!up && !down)) begin
        if (!hold)
          phase <= phase_level;
        data_select <= hold ? data_fixed : data_level;
        edge_select <= hold ? edge_fixed : edge_level;
      end else if (up) begin
        phase       <= phase_up;
        frequency   <= integrate ? frequency_up : frequency;
        data_select <= data_up;
        edge_select <= edge_up;
      end else begin
        phase       <= phase_down;
        frequency   <= integrate ? frequency_down : frequency;
        data_select <= data_down;
        edge_select <= edge_down;
      end
    end
endmodule
