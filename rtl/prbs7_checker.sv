// PRBS7 checker. After start it seeds its generator from the last seven bits
// of the first whole word, then compares the next words_per_code words with the
// generator, counting wrong bits and code errors, and raises done. The generator
// runs from its own state after the seed, so one wrong symbol counts once.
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

  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) begin
      state    <= WAIT;
      register <= 7'd0;
      words    <= 16'd0;
      errors   <= 16'd0;
      done     <= 1'b0;
    end else if (boundary) begin
      logic [31:0] arrival;
      logic [16:0] total;

      arrival = arrival_order(raw_word);
      total   = {1'b0, errors} + 17'($countones(arrival ^ expected)) + 17'($countones(raw_errors));

      case (state)
        WAIT:
          if (start) begin
            state    <= COUNT;
            register <= {arrival[25], arrival[26], arrival[27], arrival[28],
                         arrival[29], arrival[30], arrival[31]};
            errors   <= 16'($countones(raw_errors));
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
