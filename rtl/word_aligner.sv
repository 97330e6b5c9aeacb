// Word aligner and word register. Decoded symbols enter a 19-symbol history at
// every falling edge of sym_clk, and while hunting we look for the sync word at
// each of the four symbol offsets of the newest group. The word 16 symbols after
// it at the same offset is the length word, and that many payload words are then
// handed to the word register. The count alone ends the payload, never a match of
// the end word, so a payload word equal to the end word passes like any other.
module word_aligner (
    input  logic        sym_clk,
    input  logic        clear_n,
    input  logic [7:0]  symbols,
    input  logic [3:0]  code_errors,
    input  logic        boundary,
    input  logic        deliver,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        word_error,
    output logic        sync_found,
    output logic [31:0] raw_word,
    output logic [15:0] raw_errors
);

  localparam logic [31:0] SYNC_WORD = 32'h8493EC5C;
  typedef enum logic [1:0] {HUNT, LENGTH, PAYLOAD} align_state_t;

  // History of 19 symbols, oldest in bits 1:0, so that every 16-symbol window
  // is a plain slice in word order. Error flags run alongside, one a symbol.
  logic [37:0] history;
  logic [18:0] history_error;

  align_state_t state;
  logic [1:0]  offset;
  logic [1:0]  group_count;
  logic [15:0] remaining;
  logic [31:0] pending;
  logic        pending_full;
  logic        pending_error;

  // the checker reads the newest whole window
  assign raw_word   = history[37:6];
  assign raw_errors = history_error[18:3];

  // history
  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) begin
      history       <= 38'd0;
      history_error <= '1;
    end else begin
      history       <= {symbols, history[37:8]};
      history_error <= {code_errors, history_error[18:4]};
    end

  // framing; window j ends j symbols before the newest
  always_ff @(negedge sym_clk or negedge clear_n)
    if (!clear_n) begin
      state         <= HUNT;
      offset        <= 2'd0;
      group_count   <= 2'd0;
      remaining     <= 16'd0;
      sync_found    <= 1'b0;
      pending       <= 32'd0;
      pending_full  <= 1'b0;
      pending_error <= 1'b0;
      word          <= 32'd0;
      word_valid    <= 1'b0;
      word_error    <= 1'b0;
    end else begin
      logic [31:0] chosen;
      logic        chosen_clean;
      logic        word_done;

      chosen       = history[37 - 2*int'(offset) -: 32];
      chosen_clean = ~|history_error[18 - int'(offset) -: 16];
      word_done    = state != HUNT && group_count == 2'd3;

      if (state != HUNT) group_count <= group_count + 2'd1;

      case (state)
        HUNT:
          for (int j = 3; j >= 0; j--)
            if (~|history_error[18 - j -: 16] && history[37 - 2*j -: 32] == SYNC_WORD) begin
              state       <= LENGTH;
              offset      <= 2'(j);
              group_count <= 2'd0;
              sync_found  <= 1'b1;
            end
        LENGTH:
          if (word_done) begin
            if (chosen_clean && chosen[31:16] == ~chosen[15:0] && chosen[15:0] != 16'd0) begin
              state     <= PAYLOAD;
              remaining <= chosen[15:0];
            end else begin
              state <= HUNT;
            end
          end
        PAYLOAD:
          if (word_done) begin
            remaining <= remaining - 16'd1;
            if (remaining == 16'd1) state <= HUNT;
          end
        default:
          state <= HUNT;
      endcase

      // A word completes once every four groups and the register takes one on
      // every boundary, so pending never holds two words.
      if (boundary) begin
        word       <= pending;
        word_valid <= pending_full && deliver;
        word_error <= pending_full && deliver && pending_error;
      end
      if (state == PAYLOAD && word_done) begin
        pending       <= chosen;
        pending_full  <= 1'b1;
        pending_error <= !chosen_clean;
      end else if (boundary) begin
        pending_full <= 1'b0;
      end
    end

endmodule
