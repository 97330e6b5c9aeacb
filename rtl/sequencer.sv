// Power-state sequencer on refclk. From off it raises bias_en, waits the bias
// wait, raises term_en if addressed, then either reuses the trained setting
// (trained flag set) or runs the calibration. Dropping run returns to off from
// any state and abandons a sweep. The word path's clear is released one refclk
// cycle before cdr_en rises, while the one-shot is still held precharged, so no
// recovered clock edge can come near the release. On the way to off cdr_en and
// the clear fall first, and bias_en and term_en a cycle later.
module sequencer (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        addressed,
    input  logic        retrain,
    input  logic [15:0] bias_wait,
    input  logic [15:0] sync_timeout,
    input  logic        sync_seen,
    input  logic        cal_busy,
    input  logic        cal_drive,
    input  logic        cal_trim_drive,
    input  logic        cal_shorted,
    input  logic        cal_live,
    input  logic        cal_passed,
    input  logic        cal_failed,
    input  logic        trained,
    input  logic [5:0]  sweep_code,
    input  logic [1:0]  sweep_eq,
    input  logic [5:0]  trained_code,
    input  logic [1:0]  trained_eq,
    input  logic [2:0][5:0] search_trim,
    input  logic [2:0][5:0] trained_trim,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        bias_en,
    output logic        term_en,
    output logic        cdr_en,
    output logic        word_clear_n,
    output logic [5:0]  hold_code,
    output logic [1:0]  eq,
    output logic        cal,
    output logic [2:0][5:0] trim,
    output logic        lock,
    output logic        cal_fail,
    output logic        sync_missing,
    output logic [2:0]  power_state
);

  typedef enum logic [2:0] {OFF = 3'd0, BIAS = 3'd1, TRAIN = 3'd2, ACTIVE = 3'd3, FAILED = 3'd4} power_state_t;

  power_state_t state, next;
  logic [15:0]  timer;
  logic         live, live_before;
  logic         sweep_owned, sweep_held;
  logic         trim_owned, trim_held;
  logic         ended, starting;

  assign power_state = state;
  assign cal_abort   = !run;
  // Between a retrain request and the first setting cdr_en keeps its level, so
  // the first code's pulse is two cycles like every other.
  assign live        = run && (state == ACTIVE
                               || (state == TRAIN && (cal_busy ? cal_live : cal_start && live_before)));

  // A retrain request is held until a training starts. One that comes during a
  // training starts another as soon as it ends, with no pass through active.
  assign ended       = state == TRAIN && (cal_passed || cal_failed);
  assign starting    = next == TRAIN && (state != TRAIN || ended);

  // Once the sweep has driven hold_code and eq it keeps them until cdr_en is
  // low, so the trained setting comes back a cycle after the clock path stops.
  assign sweep_held  = cal_drive || (sweep_owned && cdr_en);
  assign trim_held   = cal_trim_drive || (trim_owned && cdr_en);

  always_comb begin
    next = state;
    case (state)
      OFF:     if (run) next = BIAS;
      BIAS:    if (timer + 16'd1 >= bias_wait) begin
                 if (trained && !retrain) next = ACTIVE;
                 else                     next = TRAIN;
               end
      TRAIN:   if (ended && retrain) next = TRAIN;
               else if (cal_passed) next = ACTIVE;
               else if (cal_failed) next = FAILED;
      ACTIVE:  if (retrain) next = TRAIN;
      FAILED:  if (retrain) next = TRAIN;
      default: next = OFF;
    endcase
    if (!run) next = OFF;
  end

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= 16'd0;
      cal_start    <= 1'b0;
      bias_en      <= 1'b0;
      term_en      <= 1'b0;
      word_clear_n <= 1'b0;
      live_before  <= 1'b0;
      cdr_en       <= 1'b0;
      sweep_owned  <= 1'b0;
      hold_code    <= 6'd0;
      eq           <= 2'd0;
      cal          <= 1'b0;
      trim_owned   <= 1'b0;
      trim         <= {3{6'd32}};
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      sync_missing <= 1'b0;
    end else begin
      state     <= next;
      timer     <= next != state ? 16'd0 : timer + 16'd1;
      cal_start <= starting;

      // bias and termination stay up for the cycle in which cdr_en falls
      bias_en <= next != OFF || state != OFF;
      term_en <= (addressed && next != OFF && next != BIAS) || (term_en && next == OFF && state != OFF);
      lock    <= next == ACTIVE && live && live_before;

      // clear released a cycle before cdr_en rises, both fall together
      word_clear_n <= live;
      live_before  <= live;
      cdr_en       <= live && live_before;

      // The sweep register drives the analog only while a sweep runs, so an
      // abandoned or failed sweep and every wake restore code and eq together.
      sweep_owned <= sweep_held;
      hold_code   <= sweep_held ? sweep_code : trained_code;
      eq          <= sweep_held ? sweep_eq : trained_eq;

      // Trims follow the search from the trim phase to the end of the sweep, so
      // the sweep trains the hold code on the new trims.
      cal        <= cal_shorted && next == TRAIN;
      trim_owned <= trim_held;
      trim       <= trim_held ? search_trim : trained_trim;

      if (starting)                        cal_fail <= 1'b0;
      else if (next == ACTIVE)             cal_fail <= 1'b0;
      else if (state == TRAIN && cal_failed) cal_fail <= 1'b1;

      if (next == ACTIVE && state != ACTIVE) sync_missing <= 1'b0;
      else if (state == ACTIVE && !sync_seen && timer >= sync_timeout) sync_missing <= 1'b1;
    end

endmodule
