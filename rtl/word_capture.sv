module word_capture (
  input  logic        ck2,
  input  logic        ck2_n,
  input  logic        reset_n,
  input  logic        rst_n,
  input  logic [3:0]  d0q,
  input  logic [3:0]  d1q,
  input  logic [3:0]  e0q,
  input  logic [3:0]  e1q,
  output logic        word_clk,
  output logic [31:0] data_word,
  output logic [31:0] edge_word,
  output logic [5:0]  offset_count
);
  logic [1:0]  slot;
  logic [7:0]  data_cycle, edge_cycle;
  logic [31:0] data_shift, edge_shift;
  logic [7:0]  previous, between, transition, early_mask, late_mask;
  logic [1:0][2:0] early_half, level_half;
  logic [3:0]  early_group, level_group;
  logic [4:0]  group, first;
  logic        load_word, load_count, fall_reset_n;
  logic [5:0]  pair, total;

  // The word clock toggles on its own flop, because synthesis merges a flop
  // of the same next state as slot[1] into it, and the divider would then
  // drive the slot logic. rst_n holds the word clock low ahead of its buffer,
  // so that the port is defined while ck2 is stopped in reset.
  (* keep *) logic word_divider;

  // interleave one ck2 cycle, earliest bit first
  always_comb
    for (int j = 0; j < 4; j++) begin
      data_cycle[2*j]   = d0q[j];
      data_cycle[2*j+1] = d1q[j];
      edge_cycle[2*j]   = e0q[j];
      edge_cycle[2*j+1] = e1q[j];
    end

  // transitions of the incoming ck2 group, its first bit paired with the
  // last bit of the group before
  always_comb begin
    previous   = {data_cycle[6:0], data_shift[31]};
    between    = {edge_cycle[6:0], edge_shift[31]};
    transition = previous ^ data_cycle;
  end

  // The shift registers hold the last four ck2 groups, so that after the
  // slot 3 rise they hold the word.
  always_ff @(negedge ck2_n)
    if (!reset_n) begin
      slot         <= 2'd0;
      word_divider <= 1'b1;
      data_shift   <= '0;
      edge_shift   <= '0;
    end else begin
      slot         <= slot + 2'd1;
      word_divider <= word_divider ^ slot[0];
      data_shift   <= {data_cycle, data_shift[31:8]};
      edge_shift   <= {edge_cycle, edge_shift[31:8]};
    end

  // The registers that cross into the word clock load on the fall of ck2:
  // the word on the fall after the slot 3 rise, one and a half ck2 cycles
  // before word_clk rises, and the count on the fall before it. Each is
  // held for four ck2 cycles. Launched on a fall, their hold check at the
  // word clock's edge lies half a ck2 cycle after that edge, which covers
  // the word clock's later tree. Their load enables are registered on the
  // fall before, so that the enables' fanout has a whole ck2 cycle.
  // The reset comes the same way, through a flop on the fall.
  always_ff @(negedge ck2)
    fall_reset_n <= reset_n;

  always_ff @(negedge ck2)
    if (!fall_reset_n) begin
      load_word    <= 1'b0;
      load_count   <= 1'b0;
      data_word    <= '0;
      edge_word    <= '0;
      offset_count <= 6'd24;
    end else begin
      load_word  <= slot == 2'd3;
      load_count <= slot == 2'd2;
      if (load_word) begin
        data_word <= data_shift;
        edge_word <= edge_shift;
      end
      if (load_count)
        offset_count <= total;
    end

  // early minus late transitions of each ck2 group, plus 8
  // Each group is counted as its early transitions and the bits that are
  // not late ones, so the counts only add. The first three groups of a word
  // are summed by the next slot 3 and cross with the word after it, and the
  // last group is counted from the word. The sums run every cycle and are
  // only right at slots 1 and 2, which keeps a load enable out of the adders'
  // paths.
  always_ff @(negedge ck2_n)
    if (!reset_n) begin
      early_mask   <= '0;
      late_mask    <= '0;
      early_half   <= '0;
      level_half   <= {3'd4, 3'd4};
      early_group  <= '0;
      level_group  <= 4'd8;
      group        <= 5'd8;
      first        <= 5'd8;
      pair         <= 6'd16;
      total        <= 6'd24;
    end else begin
      early_mask  <= transition & ~(between ^ previous);
      late_mask   <= transition & (between ^ previous);
      early_half  <= {3'($countones(early_mask[7:4])), 3'($countones(early_mask[3:0]))};
      level_half  <= {3'($countones(~late_mask[7:4])), 3'($countones(~late_mask[3:0]))};
      early_group <= 4'(early_half[0]) + 4'(early_half[1]);
      level_group <= 4'(level_half[0]) + 4'(level_half[1]);
      group       <= 5'(early_group) + 5'(level_group);

      if (slot == 2'd0)
        first <= group;
      pair  <= 6'(first) + 6'(group);
      total <= pair + 6'(group);
    end

  clock_buffer word_buffer (.in(~word_divider & rst_n), .out(word_clk));
endmodule
