// Symbol decoder. Each falling edge of sym_clk takes four states from demux4
// (slot 0 in bits 2:0 arrived first) and gives the four symbols carried into
// them, the first from the last state of the group before. An illegal state, a
// repeated state or a flip gives a code error, as does the first symbol after a
// clear.
module symbol_decoder (
    input  logic        sym_clk,
    input  logic        clear_n,
    input  logic [11:0] sym,
    output logic [7:0]  symbols,
    output logic [3:0]  code_errors
);

  // {legal, plus, pair[1:0]}
  function automatic logic [3:0] classify(input logic [2:0] state);
    case (state)
      3'b001:  classify = 4'b1100;
      3'b010:  classify = 4'b1101;
      3'b100:  classify = 4'b1110;
      3'b110:  classify = 4'b1000;
      3'b101:  classify = 4'b1001;
      3'b011:  classify = 4'b1010;
      default: classify = 4'b0000;
    endcase
  endfunction

  // {code error, rotate, invert}
  function automatic logic [2:0] decode(input logic [2:0] previous, input logic [2:0] state);
    logic [3:0] earlier, later;
    logic [2:0] turn;
    earlier = classify(previous);
    later   = classify(state);
    turn    = {1'b0, later[1:0]} + 3'd3 - {1'b0, earlier[1:0]};
    if (turn >= 3'd3) turn = turn - 3'd3;
    if (!earlier[3] || !later[3] || turn == 3'd0)
      decode = 3'b100;
    else
      decode = {1'b0, turn == 3'd1, earlier[2] != later[2]};
  endfunction

  // {code error, symbol} for every pair of states, indexed by {previous, state}
  function automatic logic [191:0] decode_table();
    for (int k = 0; k < 64; k++) decode_table[3*k +: 3] = decode(3'(k >> 3), 3'(k));
  endfunction

  localparam logic [191:0] DECODE = decode_table();

  logic [2:0] last_state;
  logic [2:0] result [4];

  assign result[0] = DECODE[3 * {last_state, sym[2:0]} +: 3];
  for (genvar k = 1; k < 4; k++) begin : g_slot
    assign result[k] = DECODE[3 * {sym[3*k-3 +: 3], sym[3*k +: 3]} +: 3];
  end

  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) begin
      last_state  <= 3'b000;
      symbols     <= 8'd0;
      code_errors <= 4'd0;
    end else begin
      last_state <= sym[11:9];
      for (int k = 0; k < 4; k++) begin
        symbols[2*k +: 2] <= result[k][1:0];
        code_errors[k]    <= result[k][2];
      end
    end

endmodule
