// Register file on refclk
module registers (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        run,
    output logic        addressed,
    output logic        retrain,
    output logic [15:0] bias_wait,
    output logic [15:0] settle_wait,
    output logic [15:0] words_per_code,
    output logic [15:0] check_words,
    output logic [15:0] word_timeout,
    output logic [15:0] sync_timeout,

    input  logic [2:0]  power_state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        cal_busy,
    input  logic        trained,
    input  logic [5:0]  trained_code,
    input  logic [1:0]  trained_eq,
    input  logic [2:0][5:0] trained_trim,
    input  logic [2:0]  trim_ends,
    input  logic        sync_seen,
    input  logic        sync_missing,
    input  logic        any_timeout,
    input  logic        window_found,
    input  logic [5:0]  window_first,
    input  logic [5:0]  window_last,
    input  logic [1:0]  window_eq,
    input  logic [5:0]  sweep_code,
    input  logic [1:0]  sweep_eq,
    input  logic        cal_start,
    input  logic        result_valid,
    input  logic        result_final,
    input  logic [15:0] last_errors,
    input  logic        last_timeout
);

  // map
  localparam logic [3:0] CONTROL        = 4'h0;
  localparam logic [3:0] BIAS_WAIT      = 4'h1;
  localparam logic [3:0] SETTLE_WAIT    = 4'h2;
  localparam logic [3:0] WORDS_PER_CODE = 4'h3;
  localparam logic [3:0] WORD_TIMEOUT   = 4'h4;
  localparam logic [3:0] SYNC_TIMEOUT   = 4'h5;
  localparam logic [3:0] STATUS         = 4'h6;
  localparam logic [3:0] TRAINED        = 4'h7;
  localparam logic [3:0] WINDOW         = 4'h8;
  localparam logic [3:0] WINDOW_EQ      = 4'h9;
  localparam logic [3:0] ERRORS         = 4'hA;
  localparam logic [3:0] SWEEP          = 4'hB;
  localparam logic [3:0] CHECKS         = 4'hC;
  localparam logic [3:0] TRIM_AB_BC     = 4'hD;
  localparam logic [3:0] TRIM_CA        = 4'hE;

  logic [15:0] checks;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      run            <= 1'b0;
      addressed      <= 1'b0;
      retrain        <= 1'b0;
      bias_wait      <= 16'd2;
      settle_wait    <= 16'd4;
      words_per_code <= 16'd16;
      check_words    <= 16'd16;
      word_timeout   <= 16'd64;
      sync_timeout   <= 16'd200;
      reg_rdata      <= 16'd0;
      checks         <= 16'd0;
    end else begin
      if (cal_start)         checks <= 16'd0;
      else if (result_valid) checks <= checks + 16'd1;

      // The request is held until a training starts, whatever the state it
      // was written in.
      if (reg_we && reg_addr == CONTROL && reg_wdata[2]) retrain <= 1'b1;
      else if (cal_start)                               retrain <= 1'b0;

      // The checker counts on the word clock, so it reads a copy that changes
      // only when a training starts and never while it counts.
      if (cal_start) check_words <= words_per_code;

      if (reg_we)
        case (reg_addr)
          CONTROL: begin
            run       <= reg_wdata[0];
            addressed <= reg_wdata[1];
          end
          BIAS_WAIT:      bias_wait      <= reg_wdata;
          SETTLE_WAIT:    settle_wait    <= reg_wdata;
          WORDS_PER_CODE: words_per_code <= reg_wdata;
          WORD_TIMEOUT:   word_timeout   <= reg_wdata;
          SYNC_TIMEOUT:   sync_timeout   <= reg_wdata;
          default: ;
        endcase

      case (reg_addr)
        CONTROL:        reg_rdata <= {13'd0, retrain, addressed, run};
        BIAS_WAIT:      reg_rdata <= bias_wait;
        SETTLE_WAIT:    reg_rdata <= settle_wait;
        WORDS_PER_CODE: reg_rdata <= words_per_code;
        WORD_TIMEOUT:   reg_rdata <= word_timeout;
        SYNC_TIMEOUT:   reg_rdata <= sync_timeout;
        STATUS:         reg_rdata <= {2'd0, trim_ends, result_final, cal_busy, any_timeout, sync_missing,
                                      sync_seen, trained, cal_fail, lock, power_state};
        TRAINED:        reg_rdata <= {trained, 5'd0, trained_eq, 2'd0, trained_code};
        WINDOW:         reg_rdata <= {2'd0, window_last, 2'd0, window_first};
        WINDOW_EQ:      reg_rdata <= {window_found, 13'd0, window_eq};
        ERRORS:         reg_rdata <= last_errors;
        SWEEP:          reg_rdata <= {last_timeout, 5'd0, sweep_eq, 2'd0, sweep_code};
        CHECKS:         reg_rdata <= checks;
        TRIM_AB_BC:     reg_rdata <= {2'd0, trained_trim[1], 2'd0, trained_trim[0]};
        TRIM_CA:        reg_rdata <= {10'd0, trained_trim[2]};
        default:        reg_rdata <= 16'd0;
      endcase
    end

endmodule
