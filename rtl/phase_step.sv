module phase_step (
  input  logic [13:0]        phase,
  input  logic signed [10:0] step,
  output logic [13:0]        phase_next,
  output logic [31:0]        data_select,
  output logic [31:0]        edge_select
);
  logic [8:0]  fraction;
  logic [5:0]  code, code_carried;
  logic [31:0] data_plain, data_carried, edge_plain, edge_carried;

  // The code and its maps are formed for either carry out of the fraction,
  // and the carry only selects, to keep the map off the end of the adder.
  // The sum is put together from the same parts, so synthesis finds no
  // adder of its own to share with the other signs of the vote.
  always_comb begin
    fraction     = 9'(phase[7:0]) + 9'(step[7:0]);
    code         = phase[13:8] + 6'(step >>> 8);
    code_carried = phase[13:8] + 6'(step >>> 8) + 6'd1;
    phase_next   = {fraction[8] ? code_carried : code, fraction[7:0]};
  end

  select_map data_plain_map (.code(code), .select(data_plain));
  select_map data_carried_map (.code(code_carried), .select(data_carried));
  select_map edge_plain_map (.code(code + 6'd16), .select(edge_plain));
  select_map edge_carried_map (.code(code_carried + 6'd16), .select(edge_carried));

  assign data_select = fraction[8] ? data_carried : data_plain;
  assign edge_select = fraction[8] ? edge_carried : edge_plain;
endmodule
