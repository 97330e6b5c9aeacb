// Two-flop synchroniser with asynchronous clear
module sync_bit #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic clear_n,
    input  logic d,
    output logic q
);

  logic meta;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge clear_n)
      if (!clear_n) {q, meta} <= 2'b00;
      else          {q, meta} <= {meta, d};
  end else begin : g_rising
    always_ff @(posedge clk or negedge clear_n)
      if (!clear_n) {q, meta} <= 2'b00;
      else          {q, meta} <= {meta, d};
  end

endmodule
