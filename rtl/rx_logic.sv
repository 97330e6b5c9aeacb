// Receiver logic: registers, sequencer and calibration on refclk; decoder,
// aligner, word divider and PRBS7 checker on the falling edge of sym_clk. The
// recovered-clock side is held in asynchronous clear whenever cdr_en is low.
// The comparators' sense outputs are synchronised on refclk for the offset trim.
module rx_logic (
    input  logic        refclk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic        sym_clk,
    input  logic [11:0] sym,

    output logic        bias_en,
    output logic        term_en,
    output logic        cdr_en,
    output logic [5:0]  hold_code,
    output logic [1:0]  eq,

    output logic        cal,
    output logic [5:0]  trim_ab,
    output logic [5:0]  trim_bc,
    output logic [5:0]  trim_ca,
    input  logic        sense_ab,
    input  logic        sense_bc,
    input  logic        sense_ca,

    output logic        word_clk,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        word_error,
    output logic        lock,
    output logic        cal_fail
);

  // registers
  logic        run, addressed, retrain;
  logic [15:0] bias_wait, settle_wait, words_per_code, check_words, word_timeout, sync_timeout;
  logic [2:0]  power_state;
  logic        sync_missing;

  // calibration
  logic        cal_start, cal_abort, cal_busy, cal_drive, cal_live, cal_passed, cal_failed;
  logic        cal_trim_drive, cal_shorted;
  logic [2:0]  sense;
  logic [2:0][5:0] search_trim, trained_trim, trim;
  logic [2:0]  trim_ends;
  logic        check_start, check_done, check_done_ref;
  logic [15:0] check_errors;
  logic [5:0]  sweep_code, trained_code, window_first, window_last;
  logic [1:0]  sweep_eq, trained_eq, window_eq;
  logic        trained, window_found, any_timeout;
  logic        result_valid, result_final, result_timeout;
  logic [15:0] result_errors;

  // word path
  logic        word_clear_n;
  logic        check_start_word, deliver_word;
  logic [7:0]  symbols;
  logic [3:0]  code_errors;
  logic        boundary;
  logic        sync_found, sync_seen;
  logic [31:0] raw_word;
  logic [15:0] raw_errors;

  registers registers (
      .refclk         (refclk),
      .rst_n          (rst_n),
      .reg_addr       (reg_addr),
      .reg_wdata      (reg_wdata),
      .reg_we         (reg_we),
      .reg_rdata      (reg_rdata),
      .run            (run),
      .addressed      (addressed),
      .retrain        (retrain),
      .bias_wait      (bias_wait),
      .settle_wait    (settle_wait),
      .words_per_code (words_per_code),
      .check_words    (check_words),
      .word_timeout   (word_timeout),
      .sync_timeout   (sync_timeout),
      .power_state    (power_state),
      .lock           (lock),
      .cal_fail       (cal_fail),
      .cal_busy       (cal_busy),
      .trained        (trained),
      .trained_code   (trained_code),
      .trained_eq     (trained_eq),
      .trained_trim   (trained_trim),
      .trim_ends      (trim_ends),
      .sync_seen      (sync_seen),
      .sync_missing   (sync_missing),
      .any_timeout    (any_timeout),
      .window_found   (window_found),
      .window_first   (window_first),
      .window_last    (window_last),
      .window_eq      (window_eq),
      .sweep_code     (sweep_code),
      .sweep_eq       (sweep_eq),
      .cal_start      (cal_start),
      .result_valid   (result_valid),
      .result_final   (result_final),
      .last_errors    (result_errors),
      .last_timeout   (result_timeout)
  );

  sequencer sequencer (
      .refclk       (refclk),
      .rst_n        (rst_n),
      .run          (run),
      .addressed    (addressed),
      .retrain      (retrain),
      .bias_wait    (bias_wait),
      .sync_timeout (sync_timeout),
      .sync_seen    (sync_seen),
      .cal_busy     (cal_busy),
      .cal_drive    (cal_drive),
      .cal_trim_drive (cal_trim_drive),
      .cal_shorted  (cal_shorted),
      .cal_live     (cal_live),
      .cal_passed   (cal_passed),
      .cal_failed   (cal_failed),
      .trained      (trained),
      .sweep_code   (sweep_code),
      .sweep_eq     (sweep_eq),
      .trained_code (trained_code),
      .trained_eq   (trained_eq),
      .search_trim  (search_trim),
      .trained_trim (trained_trim),
      .cal_start    (cal_start),
      .cal_abort    (cal_abort),
      .bias_en      (bias_en),
      .term_en      (term_en),
      .cdr_en       (cdr_en),
      .word_clear_n (word_clear_n),
      .hold_code    (hold_code),
      .eq           (eq),
      .cal          (cal),
      .trim         (trim),
      .lock         (lock),
      .cal_fail     (cal_fail),
      .sync_missing (sync_missing),
      .power_state  (power_state)
  );

  calibration calibration (
      .refclk         (refclk),
      .rst_n          (rst_n),
      .start          (cal_start),
      .abort          (cal_abort),
      .settle_wait    (settle_wait),
      .word_timeout   (word_timeout),
      .check_done     (check_done_ref),
      .check_errors   (check_errors),
      .sense          (sense),
      .busy           (cal_busy),
      .drive          (cal_drive),
      .trim_drive     (cal_trim_drive),
      .shorted        (cal_shorted),
      .live           (cal_live),
      .check_start    (check_start),
      .sweep_code     (sweep_code),
      .sweep_eq       (sweep_eq),
      .search_trim    (search_trim),
      .passed         (cal_passed),
      .failed         (cal_failed),
      .trained        (trained),
      .trained_code   (trained_code),
      .trained_eq     (trained_eq),
      .trained_trim   (trained_trim),
      .trim_ends      (trim_ends),
      .window_found   (window_found),
      .window_first   (window_first),
      .window_last    (window_last),
      .window_eq      (window_eq),
      .any_timeout    (any_timeout),
      .result_valid   (result_valid),
      .result_final   (result_final),
      .result_errors  (result_errors),
      .result_timeout (result_timeout)
  );

  assign trim_ab = trim[0];
  assign trim_bc = trim[1];
  assign trim_ca = trim[2];

  // comparator sense to refclk
  sync_bit sense_ab_sync (.clk (refclk), .clear_n (rst_n), .d (sense_ab), .q (sense[0]));
  sync_bit sense_bc_sync (.clk (refclk), .clear_n (rst_n), .d (sense_bc), .q (sense[1]));
  sync_bit sense_ca_sync (.clk (refclk), .clear_n (rst_n), .d (sense_ca), .q (sense[2]));

  // refclk to the word path
  sync_bit #(.FALLING(1'b1)) check_start_sync (
      .clk (sym_clk), .clear_n (word_clear_n), .d (check_start), .q (check_start_word)
  );
  sync_bit #(.FALLING(1'b1)) deliver_sync (
      .clk (sym_clk), .clear_n (word_clear_n), .d (lock), .q (deliver_word)
  );

  // word path to refclk; check_errors is read only once done has crossed,
  // and the checker holds it from done until the next clear
  sync_bit check_done_sync (
      .clk (refclk), .clear_n (rst_n), .d (check_done), .q (check_done_ref)
  );
  sync_bit sync_found_sync (
      .clk (refclk), .clear_n (rst_n), .d (sync_found), .q (sync_seen)
  );

  word_divider word_divider (
      .sym_clk  (sym_clk),
      .clear_n  (word_clear_n),
      .word_clk (word_clk),
      .boundary (boundary)
  );

  symbol_decoder symbol_decoder (
      .sym_clk     (sym_clk),
      .clear_n     (word_clear_n),
      .sym         (sym),
      .symbols     (symbols),
      .code_errors (code_errors)
  );

  word_aligner word_aligner (
      .sym_clk     (sym_clk),
      .clear_n     (word_clear_n),
      .symbols     (symbols),
      .code_errors (code_errors),
      .boundary    (boundary),
      .deliver     (deliver_word),
      .word        (word),
      .word_valid  (word_valid),
      .word_error  (word_error),
      .sync_found  (sync_found),
      .raw_word    (raw_word),
      .raw_errors  (raw_errors)
  );

  prbs7_checker prbs7_checker (
      .sym_clk        (sym_clk),
      .clear_n        (word_clear_n),
      .start          (check_start_word),
      .boundary       (boundary),
      .raw_word       (raw_word),
      .raw_errors     (raw_errors),
      .words_per_code (check_words),
      .done           (check_done),
      .errors         (check_errors)
  );

endmodule
