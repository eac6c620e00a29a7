module word_capture (
  input  logic        ck2,
  input  logic        reset_n,
  input  logic [3:0]  d0q,
  input  logic [3:0]  d1q,
  input  logic [3:0]  e0q,
  input  logic [3:0]  e1q,
  output logic        word_clk,
  output logic [31:0] data_word,
  output logic [31:0] edge_word
);
  logic [1:0]  slot;
  logic [7:0]  data_cycle, edge_cycle;
  logic [23:0] data_shift, edge_shift;

  // interleave one ck2 cycle, earliest bit first
  always_comb
    for (int j = 0; j < 4; j++) begin
      data_cycle[2*j]   = d0q[j];
      data_cycle[2*j+1] = d1q[j];
      edge_cycle[2*j]   = e0q[j];
      edge_cycle[2*j+1] = e1q[j];
    end

  // the word is loaded two ck2 cycles before word_clk rises and held for four,
  // so the word_clk domain sees it with two ck2 cycles of setup and of hold
  always_ff @(posedge ck2 or negedge reset_n)
    if (!reset_n) begin
      slot       <= 2'd0;
      word_clk   <= 1'b0;
      data_shift <= '0;
      edge_shift <= '0;
      data_word  <= '0;
      edge_word  <= '0;
    end else begin
      slot       <= slot + 2'd1;
      word_clk   <= slot == 2'd1 || slot == 2'd2;
      data_shift <= {data_cycle, data_shift[23:8]};
      edge_shift <= {edge_cycle, edge_shift[23:8]};
      if (slot == 2'd3) begin
        data_word <= {data_cycle, data_shift};
        edge_word <= {edge_cycle, edge_shift};
      end
    end
endmodule
