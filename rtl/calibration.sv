// Calibration loop. It first shorts the comparator inputs and finds the three
// offset trims by successive approximation, then steps its own register over all
// 64 hold codes for each of the four eq settings. At every setting it pulses
// cdr_en, waits to settle and has the PRBS7 checker count errors over a fixed
// number of words, and a refclk time-out fails a setting whose words stop. The
// centre (rounded down) of the longest error-free run, ties to the lower eq, is
// checked once more, and only a clean check writes the trims, code, eq and the
// trained flag to the trained register.
module calibration (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] settle_wait,
    input  logic [15:0] word_timeout,
    input  logic        check_done,
    input  logic [15:0] check_errors,
    input  logic [2:0]  sense,
    output logic        busy,
    output logic        drive,
    output logic        trim_drive,
    output logic        shorted,
    output logic        live,
    output logic        check_start,
    output logic [5:0]  sweep_code,
    output logic [1:0]  sweep_eq,
    output logic [2:0][5:0] search_trim,
    output logic        passed,
    output logic        failed,
    output logic        trained,
    output logic [5:0]  trained_code,
    output logic [1:0]  trained_eq,
    output logic [2:0][5:0] trained_trim,
    output logic [2:0]  trim_ends,
    output logic        window_found,
    output logic [5:0]  window_first,
    output logic [5:0]  window_last,
    output logic [1:0]  window_eq,
    output logic        any_timeout,
    output logic        result_valid,
    output logic        result_final,
    output logic [15:0] result_errors,
    output logic        result_timeout
);

  typedef enum logic [3:0] {IDLE, STEP, SETTLE, CHECK, RECORD, CHOOSE, TRIM_START, TRIM_BIT,
                            TRIM_RELEASE} cal_state_t;

  // Each trim decision is taken 8 cycles after its trial code is set. Behind the
  // output flop and the synchroniser that leaves the comparator 5 cycles (50 ns)
  // to settle, where it needs a few ns.
  localparam logic [15:0] TRIM_WAIT    = 16'd8;
  localparam logic [15:0] RELEASE_WAIT = 16'd8;
  localparam logic [5:0]  TRIM_DEFAULT = 6'd32;

  // One bit wider than the wait registers, so that a settling wait of 0xFFFE or
  // 0xFFFF still ends.
  cal_state_t  state;
  logic [16:0] timer;
  logic [5:0]  target_code;
  logic [1:0]  target_eq;
  logic        final_check;
  logic [5:0]  run_first;
  logic [6:0]  run_length;
  logic [5:0]  best_first;
  logic [6:0]  best_length;
  logic [1:0]  best_eq;
  logic [5:0]  trim_mask;

  logic        trimming;
  logic        clean;
  logic [6:0]  grown;
  logic [5:0]  grown_first;
  logic [5:0]  best_last;
  logic [5:0]  centre;

  assign busy        = state != IDLE;
  assign trimming    = state == TRIM_START || state == TRIM_BIT || state == TRIM_RELEASE;
  assign live        = state != STEP && !trimming;
  assign check_start = state == CHECK;

  assign clean       = !result_timeout && result_errors == 16'd0;
  assign grown       = run_length + 7'd1;
  assign grown_first = run_length == 7'd0 ? sweep_code : run_first;
  assign best_last   = 6'(7'(best_first) + best_length - 7'd1);
  assign centre      = 6'((7'(best_first) + 7'(best_last)) >> 1);

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      drive          <= 1'b0;
      trim_drive     <= 1'b0;
      shorted        <= 1'b0;
      timer          <= 17'd0;
      trim_mask      <= 6'd0;
      search_trim    <= {3{TRIM_DEFAULT}};
      trained_trim   <= {3{TRIM_DEFAULT}};
      trim_ends      <= 3'd0;
      target_code    <= 6'd0;
      target_eq      <= 2'd0;
      final_check    <= 1'b0;
      sweep_code     <= 6'd0;
      sweep_eq       <= 2'd0;
      run_first      <= 6'd0;
      run_length     <= 7'd0;
      best_first     <= 6'd0;
      best_length    <= 7'd0;
      best_eq        <= 2'd0;
      passed         <= 1'b0;
      failed         <= 1'b0;
      trained        <= 1'b0;
      trained_code   <= 6'd0;
      trained_eq     <= 2'd0;
      window_found   <= 1'b0;
      window_first   <= 6'd0;
      window_last    <= 6'd0;
      window_eq      <= 2'd0;
      any_timeout    <= 1'b0;
      result_valid   <= 1'b0;
      result_final   <= 1'b0;
      result_errors  <= 16'd0;
      result_timeout <= 1'b0;
    end else begin
      passed       <= 1'b0;
      failed       <= 1'b0;
      result_valid <= 1'b0;

      if (abort) begin
        state      <= IDLE;
        drive      <= 1'b0;
        trim_drive <= 1'b0;
        shorted    <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              state        <= TRIM_START;
              trim_ends    <= 3'd0;
              target_code  <= 6'd0;
              target_eq    <= 2'd0;
              final_check  <= 1'b0;
              run_length   <= 7'd0;
              best_first   <= 6'd0;
              best_length  <= 7'd0;
              best_eq      <= 2'd0;
              window_found <= 1'b0;
              window_first <= 6'd0;
              window_last  <= 6'd0;
              window_eq    <= 2'd0;
              any_timeout  <= 1'b0;
            end

          // Inputs shorted and the first trial (the MSB) set one cycle after
          // cdr_en falls.
          TRIM_START: begin
            state       <= TRIM_BIT;
            trim_drive  <= 1'b1;
            shorted     <= 1'b1;
            trim_mask   <= 6'b100000;
            search_trim <= {3{6'b100000}};
            timer       <= 17'd0;
          end

          // successive approximation, three comparators at once
          TRIM_BIT: begin
            timer <= timer + 17'd1;
            if (timer + 17'd1 >= 17'(TRIM_WAIT)) begin
              timer     <= 17'd0;
              trim_mask <= trim_mask >> 1;
              for (int k = 0; k < 3; k++)
                search_trim[k] <= (sense[k] ? search_trim[k] & ~trim_mask : search_trim[k]) | (trim_mask >> 1);
              if (trim_mask == 6'b000001) begin
                state   <= TRIM_RELEASE;
                shorted <= 1'b0;
              end
            end
          end

          // A trim at either end of its range is flagged and training goes on,
          // because the sweep will still show whether a window is left.
          TRIM_RELEASE: begin
            timer <= timer + 17'd1;
            if (timer + 17'd1 >= 17'(RELEASE_WAIT)) begin
              state <= STEP;
              for (int k = 0; k < 3; k++)
                trim_ends[k] <= search_trim[k] == 6'd0 || search_trim[k] == 6'd63;
            end
          end

          // The code changes one cycle after cdr_en falls and one before it rises.
          STEP: begin
            state      <= SETTLE;
            drive      <= 1'b1;
            sweep_code <= target_code;
            sweep_eq   <= target_eq;
            timer      <= 17'd0;
          end

          SETTLE: begin
            timer <= timer + 17'd1;
            if (timer >= 17'(settle_wait) + 17'd2) begin
              state <= CHECK;
              timer <= 17'd0;
            end
          end

          CHECK: begin
            timer <= timer + 17'd1;
            if (check_done) begin
              state          <= RECORD;
              result_valid   <= 1'b1;
              result_final   <= final_check;
              result_errors  <= check_errors;
              result_timeout <= 1'b0;
            end else if (timer >= 17'(word_timeout)) begin
              state          <= RECORD;
              result_valid   <= 1'b1;
              result_final   <= final_check;
              result_errors  <= 16'd0;
              result_timeout <= 1'b1;
            end
          end

          RECORD: begin
            if (result_timeout) any_timeout <= 1'b1;

            if (final_check) begin
              state      <= IDLE;
              drive      <= 1'b0;
              trim_drive <= 1'b0;
              if (clean) begin
                passed       <= 1'b1;
                trained      <= 1'b1;
                trained_code <= sweep_code;
                trained_eq   <= sweep_eq;
                trained_trim <= search_trim;
              end else begin
                failed <= 1'b1;
              end
            end else begin
              // runs of error-free codes, the first longest kept
              if (clean) begin
                run_first  <= grown_first;
                run_length <= grown;
                if (grown > best_length) begin
                  best_first  <= grown_first;
                  best_length <= grown;
                  best_eq     <= sweep_eq;
                end
              end else begin
                run_length <= 7'd0;
              end

              state <= STEP;
              if (sweep_code != 6'd63) begin
                target_code <= sweep_code + 6'd1;
              end else if (sweep_eq != 2'd3) begin
                target_code <= 6'd0;
                target_eq   <= sweep_eq + 2'd1;
                run_length  <= 7'd0;
              end else begin
                state <= CHOOSE;
              end
            end
          end

          // WINDOW and WINDOW_EQ stay at 0 after a sweep with no window
          CHOOSE: begin
            if (best_length == 7'd0) begin
              state      <= IDLE;
              drive      <= 1'b0;
              trim_drive <= 1'b0;
              failed     <= 1'b1;
            end else begin
              state        <= STEP;
              window_found <= 1'b1;
              window_first <= best_first;
              window_last  <= best_last;
              window_eq    <= best_eq;
              target_code  <= centre;
              target_eq    <= best_eq;
              final_check  <= 1'b1;
            end
          end

          default: begin
            state      <= IDLE;
            drive      <= 1'b0;
            trim_drive <= 1'b0;
            shorted    <= 1'b0;
          end
        endcase
      end
    end

endmodule
