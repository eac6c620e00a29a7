module phase_detector (
  input  logic               clock,
  input  logic               reset_n,
  input  logic [31:0]        data_in,
  input  logic [31:0]        edge_in,
  output logic [31:0]        data_word,
  output logic [31:0]        edge_word,
  output logic signed [6:0]  vote
);
  logic [31:0] previous, between;
  logic signed [6:0] net;

  // bit 0 pairs with the last data and edge bits of the word before
  assign previous = {data_in[30:0], data_word[31]};
  assign between  = {edge_in[30:0], edge_word[31]};

  // early votes up, late votes down
  always_comb begin
    net = '0;
    for (int i = 0; i < 32; i++)
      if (previous[i] != data_in[i])
        net = between[i] == previous[i] ? net + 7'sd1 : net - 7'sd1;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      data_word <= '0;
      edge_word <= '0;
      vote      <= '0;
    end else begin
      data_word <= data_in;
      edge_word <= edge_in;
      vote      <= net;
    end
endmodule
