module reset_sync (
  input  logic clock,
  input  logic reset_n,
  input  logic release_n,
  output logic synced_n
);
  logic first_n;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first_n  <= 1'b0;
      synced_n <= 1'b0;
    end else begin
      first_n  <= release_n;
      synced_n <= first_n;
    end
endmodule
