// Divide the symbol clock by 4 into the word clock
module word_divider (
    input  logic sym_clk,
    input  logic clear_n,
    output logic word_clk,
    output logic boundary
);

  logic [1:0] count;

  // word_clk falls as count wraps, so data changed on `boundary` is stable
  // for half a word either side of its rising edge
  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) count <= 2'd0;
    else          count <= count + 2'd1;

  assign word_clk = count[1];
  assign boundary = count == 2'd3;

endmodule
