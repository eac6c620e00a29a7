module reset_sync #(
  parameter int STAGES = 2
) (
  input  logic clock,
  input  logic reset_n,
  input  logic release_n,
  output logic synced_n
);
  logic [STAGES-1:0] stages;

  always_ff @(negedge clock)
    if (!reset_n)
      stages <= '0;
    else
      stages <= {stages[STAGES-2:0], release_n};

  assign synced_n = stages[STAGES-1];
endmodule
