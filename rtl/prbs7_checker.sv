// PRBS7 checker. After start it seeds its generator from the last seven bits
// of the first whole word, then compares the next words_per_code words with the
// generator, counting wrong bits and code errors, and raises done. The generator
// runs from its own state after the seed, so one wrong symbol counts once. It
// works one word behind the stream, so that the count has a whole word to settle.
module prbs7_checker (
    input  logic        sym_clk,
    input  logic        clear_n,
    input  logic        start,
    input  logic        boundary,
    input  logic [31:0] raw_word,
    input  logic [15:0] raw_errors,
    input  logic [15:0] words_per_code,
    output logic        done,
    output logic [15:0] errors
);

  typedef enum logic [1:0] {WAIT, COUNT, FINISHED} check_state_t;

  check_state_t state;
  logic [6:0]   register;
  logic [15:0]  words;
  logic [31:0]  expected;
  logic [6:0]   advanced;
  logic [31:0]  taken;
  logic [15:0]  taken_errors;
  logic         taken_start;

  prbs7_generator generator (
      .state      (register),
      .bits       (expected),
      .next_state (advanced)
  );

  // each symbol carries its earlier bit in the upper position
  function automatic logic [31:0] arrival_order(input logic [31:0] raw);
    for (int i = 0; i < 16; i++) begin
      arrival_order[2*i]     = raw[2*i + 1];
      arrival_order[2*i + 1] = raw[2*i];
    end
  endfunction

  // A word is taken at one boundary and checked at the next. Every register
  // here loads only on boundary, and the flow's constraints give the paths
  // among them four sym_clk periods.
  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) begin
      taken        <= 32'd0;
      taken_errors <= 16'd0;
      taken_start  <= 1'b0;
    end else if (boundary) begin
      taken        <= arrival_order(raw_word);
      taken_errors <= raw_errors;
      taken_start  <= start;
    end

  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) begin
      state    <= WAIT;
      register <= 7'd0;
      words    <= 16'd0;
      errors   <= 16'd0;
      done     <= 1'b0;
    end else if (boundary) begin
      logic [16:0] total;

      total = {1'b0, errors} + 17'($countones(taken ^ expected)) + 17'($countones(taken_errors));

      case (state)
        WAIT:
          if (taken_start) begin
            state    <= COUNT;
            register <= {taken[25], taken[26], taken[27], taken[28],
                         taken[29], taken[30], taken[31]};
            errors   <= 16'($countones(taken_errors));
          end
        COUNT: begin
          register <= advanced;
          errors   <= total[16] ? 16'hFFFF : total[15:0];
          words    <= words + 16'd1;
          if (words + 16'd1 >= words_per_code) begin
            state <= FINISHED;
            done  <= 1'b1;
          end
        end
        default: ;
      endcase
    end

endmodule
