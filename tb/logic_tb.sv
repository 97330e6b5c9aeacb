// Self-checking bench of the receiver logic around the front-end model
`timescale 1ps / 1ps

module logic_tb;

  `include "bench_layout.svh"

  localparam int REFCLK_PS = 10000;

  // register map
  localparam logic [3:0] CONTROL = 4'h0, BIAS_WAIT = 4'h1, SETTLE_WAIT = 4'h2,
                         WORDS_PER_CODE = 4'h3, WORD_TIMEOUT = 4'h4, SYNC_TIMEOUT = 4'h5,
                         STATUS = 4'h6, TRAINED = 4'h7, WINDOW = 4'h8, WINDOW_EQ = 4'h9,
                         TRIM_AB_BC = 4'hD, TRIM_CA = 4'hE;
  localparam logic [15:0] RUN = 16'h1, ADDRESSED = 16'h2, RETRAIN = 16'h4;

  // state indices of the sequencer and the calibration
  localparam logic [2:0] POWER_OFF = 3'd0, POWER_BIAS = 3'd1, POWER_TRAIN = 3'd2, POWER_ACTIVE = 3'd3,
                         POWER_FAILED = 3'd4;
  localparam logic [3:0] CAL_IDLE = 4'd0, CAL_STEP = 4'd1, CAL_SETTLE = 4'd2, CAL_CHECK = 4'd3,
                         CAL_RECORD = 4'd4, CAL_CHOOSE = 4'd5, CAL_TRIM_START = 4'd6, CAL_TRIM_BIT = 4'd7,
                         CAL_TRIM_RELEASE = 4'd8;

  // cycle counts: cal high for six decisions of 8 cycles, and a retrain's first
  // cdr_en gap grows by the whole trim phase
  localparam int CAL_CYCLES = 48;
  localparam int TRIM_PHASE_CYCLES = 57;
  localparam int LONGEST_WAIT = 65535;
  localparam int LONG_RUN_CYCLES = 200000;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        sym_clk;
  logic [11:0] sym;
  logic        bias_en, term_en, cdr_en;
  logic [5:0]  hold_code;
  logic [1:0]  eq;
  logic        cal;
  logic [5:0]  trim_ab, trim_bc, trim_ca;
  logic        sense_ab, sense_bc, sense_ca;
  logic        word_clk;
  logic [31:0] word;
  logic        word_valid, word_error, lock, cal_fail;

  logic [1:0]  mode = 2'd0;
  logic [3:0]  table_select = 4'd0;
  logic        burst_go = 1'b0;
  logic [31:0] burst_first = 32'd0;
  logic [31:0] burst_count = 32'd0;
  logic        phase_go = 1'b0;
  logic [1:0]  demux_phase = 2'd0;
  logic        burst_busy;
  int          trip_ab = 24, trip_bc = 40, trip_ca = 31;

  always #(REFCLK_PS / 2) refclk = ~refclk;

  int cycle_count = 0;

  always @(posedge refclk) cycle_count++;

  rx_logic dut (.*);

  frontend_model #(.STATE_DEPTH(STATE_TOTAL)) model (
      .cdr_en, .hold_code, .eq, .cal, .trim_ab, .trim_bc, .trim_ca, .trip_ab, .trip_bc, .trip_ca,
      .sense_ab, .sense_bc, .sense_ca, .mode, .table_select, .burst_go, .burst_first,
      .burst_count, .phase_go, .demux_phase, .burst_busy, .sym_clk, .sym
  );

  // stimulus and answers
  logic [31:0] bursts   [BURST_TOTAL * 4];
  logic [31:0] words    [WORD_TOTAL];
  logic [31:0] expected [16 * 5];
  logic [1:0]  settings [16 * 256];

  initial begin
    $readmemh("bursts.mem", bursts);
    $readmemh("words.mem", words);
    $readmemh("expected.mem", expected);
    $readmemh("tables.mem", settings);
  end

  // bookkeeping
  string case_name = "none";
  bit    receiver_ready = 1'b0;
  int    checks = 0;
  int    failures = 0;
  int    cases = 0;
  int    reset_unknown = 0;

  // control timing, watched between refclk edges in every case
  int   timing_faults = 0;
  logic [8:0] fault_kinds = 9'd0;
  int   low_cycles = 0;
  int   clear_cycles = 0;
  int   cal_cycles = 0;
  int   cal_rises = 0;
  bit   low_in_sweep = 1'b0;
  bit   cal_in_gap = 1'b0;
  logic last_cdr = 1'b0;
  logic last_cal = 1'b0;
  logic [5:0] last_code = 6'd0;
  logic [1:0] last_eq = 2'd0;
  logic [17:0] last_trims = 18'd0;

  always @(negedge refclk)
    if (rst_n === 1'b1) begin
      // the code moves only while the clock path is held
      if (cdr_en && last_cdr && (hold_code != last_code || eq != last_eq)) begin timing_faults++; fault_kinds[0] = 1'b1; end
      if (cdr_en && last_cdr && {trim_ca, trim_bc, trim_ab} != last_trims) begin timing_faults++; fault_kinds[6] = 1'b1; end

      // cal only with the clock path held, and for the whole trim phase unless abandoned
      if (cal !== 1'b0 && cdr_en !== 1'b0) begin timing_faults++; fault_kinds[7] = 1'b1; end
      if (cal && !last_cal) begin
        cal_rises++;
        cal_cycles = 0;
      end
      if (cal) begin
        cal_cycles++;
        cal_in_gap = 1'b1;
      end
      if (!cal && last_cal && dut.run && cal_cycles != CAL_CYCLES) begin timing_faults++; fault_kinds[8] = 1'b1; end

      // cdr_en falls with the clear, and inside a sweep stays low two cycles,
      // or two and the trim phase for the first setting of a retrain
      if (!cdr_en && last_cdr) begin
        if (dut.word_clear_n !== 1'b0) begin timing_faults++; fault_kinds[1] = 1'b1; end
        low_in_sweep = dut.cal_busy === 1'b1;
        low_cycles = 0;
        cal_in_gap = 1'b0;
      end
      if (!cdr_en) low_cycles++;
      if (!bias_en) low_in_sweep = 1'b0;

      // the clear is released one cycle before cdr_en rises
      if (dut.word_clear_n === 1'b1 && !cdr_en) clear_cycles++;
      if (cdr_en && !last_cdr) begin
        if (clear_cycles != 1) begin timing_faults++; fault_kinds[2] = 1'b1; end
        if (low_in_sweep && dut.cal_busy === 1'b1 && low_cycles != (cal_in_gap ? 2 + TRIM_PHASE_CYCLES : 2)) begin
          timing_faults++;
          fault_kinds[3] = 1'b1;
        end
      end
      if (dut.word_clear_n !== 1'b1) clear_cycles = 0;

      if (lock && !cdr_en) begin timing_faults++; fault_kinds[4] = 1'b1; end
      if (word_valid === 1'b1 && lock !== 1'b1) begin timing_faults++; fault_kinds[5] = 1'b1; end

      last_cdr   = cdr_en;
      last_cal   = cal;
      last_code  = hold_code;
      last_eq    = eq;
      last_trims = {trim_ca, trim_bc, trim_ab};
    end else begin
      last_cdr = 1'b0;
      last_cal = 1'b0;
      clear_cycles = 0;
      low_in_sweep = 1'b0;
      cal_in_gap = 1'b0;
      low_cycles = 0;
    end

  task automatic end_case();
    if (cases > 0)
      check("control_timing", timing_faults == 0, $sformatf("faults=%0d kinds=%b", timing_faults, fault_kinds));
    timing_faults = 0;
    fault_kinds = 9'd0;
  endtask

  task automatic begin_case(input string name);
    end_case();
    case_name = name;
    cases++;
    $display("case %s at %0d ns", name, $time / 1000);
  endtask

  task automatic check(input string what, input bit ok, input string detail = "");
    checks++;
    if (!ok) failures++;
    $display("check %s.%s %s %s", case_name, what, ok ? "pass" : "fail", detail);
  endtask

  // outputs the reset test looks at, 83 bits
  function automatic int unknown_bits();
    logic [82:0] outputs;
    outputs = {reg_rdata, bias_en, term_en, cdr_en, hold_code, eq, cal, trim_ab, trim_bc, trim_ca,
               word_clk, word, word_valid, word_error, lock, cal_fail};
    unknown_bits = 0;
    for (int k = 0; k < 83; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_bits++;
  endfunction

  // words out
  logic [31:0] captured [4096];
  bit          captured_error [4096];
  int          captured_count = 0;
  int          valid_count = 0;
  int          error_count = 0;

  always @(posedge word_clk) begin
    if (word_error === 1'b1) error_count++;
    if (word_valid === 1'b1) begin
      if (captured_count < 4096) begin
        captured[captured_count] = word;
        captured_error[captured_count] = word_error === 1'b1;
      end
      captured_count++;
      valid_count++;
    end
  end

  // per-setting results of the sweep, read from the calibration
  int results_errors  [256];
  bit results_timeout [256];
  bit results_seen    [256];
  int results_count = 0;
  int final_checks = 0;
  int result_index;

  always @(posedge refclk)
    if (dut.calibration.result_valid === 1'b1) begin
      if (dut.calibration.result_final) begin
        final_checks++;
      end else begin
        result_index = int'(dut.calibration.sweep_eq) * 64 + int'(dut.calibration.sweep_code);
        results_errors[result_index]  = int'(dut.calibration.result_errors);
        results_timeout[result_index] = dut.calibration.result_timeout;
        results_seen[result_index]    = 1'b1;
        results_count++;
      end
    end

  // words the checker counted at each setting, as it raises done
  int done_words_min = 0;
  int done_words_max = 0;

  always @(posedge dut.check_done) begin
    if (done_words_max == 0 || int'(dut.prbs7_checker.words_per_code) < done_words_min)
      done_words_min = int'(dut.prbs7_checker.words_per_code);
    if (int'(dut.prbs7_checker.words_per_code) > done_words_max)
      done_words_max = int'(dut.prbs7_checker.words_per_code);
  end

  task automatic clear_results();
    done_words_min = 0;
    done_words_max = 0;
    for (int k = 0; k < 256; k++) begin
      results_errors[k] = 0;
      results_timeout[k] = 1'b0;
      results_seen[k] = 1'b0;
    end
    results_count = 0;
    final_checks = 0;
  endtask

  // register port
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge refclk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge refclk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge refclk);
    reg_addr = address;
    @(negedge refclk);
    @(negedge refclk);
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge refclk);
  endtask

  // quick settings for the bench; the corner cases keep the reset defaults
  task automatic configure_fast();
    write_reg(SETTLE_WAIT, 16'd0);
    write_reg(WORDS_PER_CODE, 16'd4);
    write_reg(WORD_TIMEOUT, 16'd16);
    write_reg(SYNC_TIMEOUT, 16'd100);
  endtask

  task automatic reset_dut(input bit fast = 1'b1);
    receiver_ready = 1'b0;
    mode = 2'd0;
    @(negedge refclk);
    rst_n = 1'b0;
    #1000;
    reset_unknown += unknown_bits();
    check("reset_known", unknown_bits() == 0, $sformatf("unknown=%0d", unknown_bits()));
    cycles(3);
    @(negedge refclk);
    rst_n = 1'b1;
    if (fast) configure_fast();
  endtask

  task automatic select_table(input int index);
    table_select = 4'(index);
  endtask

  // sweep, check and final state
  task automatic train(input int index, output bit finished);
    int waited;
    clear_results();
    select_table(index);
    mode = 2'd1;
    write_reg(CONTROL, RUN | ADDRESSED);
    waited = 0;
    cycles(4);
    while (!(lock === 1'b1 || cal_fail === 1'b1) && waited < 40000) begin
      @(posedge refclk);
      waited++;
    end
    finished = lock === 1'b1 || cal_fail === 1'b1;
  endtask

  task automatic retrain(input int index, output bit finished);
    int waited;
    clear_results();
    select_table(index);
    mode = 2'd1;
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    waited = 0;
    cycles(4);
    while (!(lock === 1'b1 || cal_fail === 1'b1) && waited < 40000) begin
      @(posedge refclk);
      waited++;
    end
    finished = lock === 1'b1 || cal_fail === 1'b1;
  endtask

  function automatic int expected_of(input int index, input int field);
    expected_of = int'(expected[index * 5 + field]);
  endfunction

  // every setting as the table says: clean, errored or timed out
  task automatic check_sweep(input int index);
    int wrong, timeouts, stalls, entry;
    wrong = 0;
    timeouts = 0;
    stalls = 0;
    for (int k = 0; k < 256; k++) begin
      entry = int'(settings[index * 256 + k]);
      if (!results_seen[k]) wrong++;
      else if (entry == 2) begin
        stalls++;
        if (!results_timeout[k]) wrong++;
      end else if (results_timeout[k]) wrong++;
      else if ((entry == 1) != (results_errors[k] != 0)) wrong++;
      if (results_timeout[k]) timeouts++;
    end
    check("sweep_matches_table", wrong == 0 && results_count == 256,
          $sformatf("wrong=%0d settings=%0d", wrong, results_count));
    check("stalls_timed_out", timeouts == stalls, $sformatf("timeouts=%0d stalls=%0d", timeouts, stalls));
  endtask

  task automatic check_trained(input int index);
    logic [15:0] trained, window, window_eq;
    read_reg(TRAINED, trained);
    read_reg(WINDOW, window);
    read_reg(WINDOW_EQ, window_eq);
    check("lock", lock === 1'b1 && cal_fail === 1'b0);
    check("trained_register",
          trained == {1'b1, 5'd0, 2'(expected_of(index, 3)), 2'd0, 6'(expected_of(index, 4))},
          $sformatf("read=%04h code=%0d eq=%0d", trained, expected_of(index, 4), expected_of(index, 3)));
    check("window_edges",
          window == {2'd0, 6'(expected_of(index, 2)), 2'd0, 6'(expected_of(index, 1))}
          && window_eq == {1'b1, 13'd0, 2'(expected_of(index, 3))},
          $sformatf("read=%04h %04h", window, window_eq));
    check("outputs_follow", hold_code == 6'(expected_of(index, 4)) && eq == 2'(expected_of(index, 3)),
          $sformatf("hold_code=%0d eq=%0d", hold_code, eq));
    expect_trained_trims("trained_trims", trim_of(trip_ab), trim_of(trip_bc), trim_of(trip_ca));
  endtask

  // offset trims
  function automatic int trim_of(input int trip);
    trim_of = trip < 0 ? 0 : trip > 63 ? 63 : trip;
  endfunction

  function automatic bit at_end(input int trip);
    at_end = trim_of(trip) == 0 || trim_of(trip) == 63;
  endfunction

  task automatic set_trips(input int ab, input int bc, input int ca);
    trip_ab = ab;
    trip_bc = bc;
    trip_ca = ca;
  endtask

  task automatic expect_trims(input string what, input int ab, input int bc, input int ca);
    check(what, trim_ab === 6'(ab) && trim_bc === 6'(bc) && trim_ca === 6'(ca) && cal === 1'b0,
          $sformatf("trims=%0d,%0d,%0d expected %0d,%0d,%0d cal=%b", trim_ab, trim_bc, trim_ca, ab, bc, ca, cal));
  endtask

  // register and outputs once the training has ended
  task automatic expect_trained_trims(input string what, input int ab, input int bc, input int ca);
    logic [15:0] ab_bc, ca_read;
    read_reg(TRIM_AB_BC, ab_bc);
    read_reg(TRIM_CA, ca_read);
    check({what, "_registers"}, ab_bc == {2'd0, 6'(bc), 2'd0, 6'(ab)} && ca_read == {10'd0, 6'(ca)},
          $sformatf("read=%04h %04h expected %0d,%0d,%0d", ab_bc, ca_read, ab, bc, ca));
    expect_trims({what, "_outputs"}, ab, bc, ca);
  endtask

  task automatic expect_trim_ends(input string what, input bit ab, input bit bc, input bit ca);
    logic [15:0] status;
    read_reg(STATUS, status);
    check(what, status[13:11] == {ca, bc, ab}, $sformatf("status=%04h expected ends %b%b%b", status, ca, bc, ab));
  endtask

  // from the start of training to the sweep's first step
  task automatic wait_trim_phase(output bit found);
    int waited;
    waited = 0;
    while (cal !== 1'b1 && waited < 1000) begin
      @(posedge refclk);
      waited++;
    end
    while (cal === 1'b1 && waited < 1000) begin
      @(posedge refclk);
      waited++;
    end
    while (dut.calibration.state == CAL_TRIM_RELEASE && waited < 1000) begin
      @(posedge refclk);
      waited++;
    end
    @(negedge refclk);
    found = waited < 1000;
  endtask

  task automatic expect_outputs(input string what, input int code_value, input int eq_value);
    check(what, hold_code == 6'(code_value) && eq == 2'(eq_value),
          $sformatf("hold_code=%0d eq=%0d expected %0d %0d", hold_code, eq, code_value, eq_value));
  endtask

  task automatic wait_sweep_at(input int code_value, input int eq_value, output bit found);
    int waited;
    waited = 0;
    while (!(dut.cal_busy === 1'b1 && cdr_en === 1'b1 && hold_code == 6'(code_value)
             && eq == 2'(eq_value)) && waited < 40000) begin
      @(posedge refclk);
      waited++;
    end
    found = waited < 40000;
  endtask

  task automatic go_idle();
    write_reg(CONTROL, ADDRESSED);
    cycles(5);
    @(negedge refclk);
  endtask

  task automatic wake();
    write_reg(CONTROL, RUN | ADDRESSED);
  endtask

  task automatic wait_lock(output bit locked);
    int waited;
    waited = 0;
    while (lock !== 1'b1 && waited < 40000) begin
      @(posedge refclk);
      waited++;
    end
    locked = lock === 1'b1;
  endtask

  task automatic wait_cdr();
    int waited;
    waited = 0;
    while (cdr_en !== 1'b1 && waited < 1000) begin
      @(posedge refclk);
      waited++;
    end
  endtask

  // one burst, and its words against the payload
  task automatic send_burst(input int index, input string what, input bit compare = 1'b1);
    int start, word_first, word_count, waited, wrong;
    start      = captured_count;
    word_first = int'(bursts[index * 4 + 2]);
    word_count = int'(bursts[index * 4 + 3]);
    mode = 2'd2;
    burst_first = bursts[index * 4];
    burst_count = bursts[index * 4 + 1];
    burst_go = ~burst_go;
    waited = 0;
    while (burst_busy !== 1'b1 && waited < 100) begin
      #(125);
      waited++;
    end
    waited = 0;
    while (burst_busy === 1'b1 && waited < 200000) begin
      #(125);
      waited++;
    end
    #(20000);
    if (!compare) return;
    wrong = 0;
    if (captured_count - start != word_count) wrong = -1;
    else
      for (int k = 0; k < word_count; k++)
        if (captured[start + k] !== words[word_first + k]) wrong++;
    check(what, wrong == 0, $sformatf("words=%0d expected=%0d wrong=%0d",
                                      captured_count - start, word_count, wrong));
  endtask

  task automatic set_demux_phase(input int phase);
    demux_phase = 2'(phase);
    phase_go = ~phase_go;
    #(500);
  endtask

  // cases

  task automatic case_reset_outputs();
    logic [15:0] status, trained;
    begin_case("reset_outputs");
    #(3000);
    reset_dut(1'b0);
    read_reg(STATUS, status);
    read_reg(TRAINED, trained);
    check("idle_after_reset", status == 16'd0 && trained == 16'd0 && bias_en === 1'b0
          && cdr_en === 1'b0 && term_en === 1'b0 && lock === 1'b0 && word_valid === 1'b0,
          $sformatf("status=%04h trained=%04h", status, trained));
    expect_trained_trims("mid_trims", 32, 32, 32);
  endtask

  task automatic case_corner(input string name, input int index);
    bit finished;
    begin_case({"train_", name});
    reset_dut();
    train(index, finished);
    check("finished", finished);
    check_sweep(index);
    check_trained(index);
    check("one_final_check", final_checks == 1, $sformatf("final_checks=%0d", final_checks));
  endtask

  task automatic case_no_window();
    bit finished;
    logic [15:0] trained, status;
    begin_case("no_window");
    reset_dut();
    valid_count = 0;
    train(TABLE_NO_WINDOW, finished);
    cycles(4);
    read_reg(TRAINED, trained);
    check("untrained_fails", finished && cal_fail === 1'b1 && lock === 1'b0 && trained == 16'd0,
          $sformatf("trained=%04h", trained));
    check("no_final_check", final_checks == 0);

    // cal_fail, idle and wake: nothing stored, so it trains again
    go_idle();
    wake();
    cycles(6);
    read_reg(STATUS, status);
    check("wake_trains_again", status[9] === 1'b1 && cal_fail === 1'b0, $sformatf("status=%04h", status));
    go_idle();

    // a good table, then one with no window
    train(TABLE_HOME, finished);
    check_trained(TABLE_HOME);
    receiver_ready = 1'b1;
    retrain(TABLE_NO_WINDOW, finished);
    cycles(4);
    read_reg(TRAINED, trained);
    check("retrain_fails", finished && cal_fail === 1'b1 && lock === 1'b0);
    check("trained_unchanged", trained == {1'b1, 5'd0, 2'(expected_of(TABLE_HOME, 3)), 2'd0,
          6'(expected_of(TABLE_HOME, 4))}, $sformatf("trained=%04h", trained));
    begin
      logic [15:0] window, window_eq;
      read_reg(WINDOW, window);
      read_reg(WINDOW_EQ, window_eq);
      check("no_stale_window", window == 16'd0 && window_eq == 16'd0,
            $sformatf("window=%04h window_eq=%04h", window, window_eq));
    end
    expect_outputs("outputs_restored", expected_of(TABLE_HOME, 4), expected_of(TABLE_HOME, 3));
    check("cdr_off_after_fail", cdr_en === 1'b0);

    // a burst now gives no word
    send_burst(END_WORD_BURST, "", 1'b0);
    check("no_word_valid", valid_count == 0, $sformatf("valid=%0d", valid_count));

    // cal_fail, idle and wake with a stored setting: it is reused
    go_idle();
    wake();
    begin
      bit locked;
      wait_lock(locked);
      check("wake_reuses_stored", locked && cal_fail === 1'b0 && dut.cal_busy === 1'b0);
    end
    expect_outputs("stored_outputs", expected_of(TABLE_HOME, 4), expected_of(TABLE_HOME, 3));
  endtask

  task automatic idle_at(input string what, input int code_value, input int eq_value,
                         input int restore_code, input int restore_eq, input bit trained_before);
    bit found, locked;
    logic [15:0] status;
    wait_sweep_at(code_value, eq_value, found);
    check({what, "_reached"}, found);
    go_idle();
    check({what, "_off"}, bias_en === 1'b0 && term_en === 1'b0 && cdr_en === 1'b0 && lock === 1'b0);
    expect_outputs({what, "_restored"}, restore_code, restore_eq);
    cycles(5);
    wake();
    cycles(8);
    read_reg(STATUS, status);
    if (trained_before) begin
      wait_lock(locked);
      check({what, "_wake_reuses"}, locked && dut.cal_busy === 1'b0, $sformatf("status=%04h", status));
      expect_outputs({what, "_wake_outputs"}, restore_code, restore_eq);
    end else begin
      check({what, "_wake_retrains"}, status[9] === 1'b1, $sformatf("status=%04h", status));
    end
  endtask

  task automatic case_idle_in_sweep();
    bit finished, locked;
    int code_tt, eq_tt;
    begin_case("idle_in_sweep");
    reset_dut();
    code_tt = expected_of(TABLE_HOME, 4);
    eq_tt = expected_of(TABLE_HOME, 3);

    // untrained: idle at code 20, wake trains again and finishes
    select_table(TABLE_HOME);
    mode = 2'd1;
    write_reg(CONTROL, RUN | ADDRESSED);
    idle_at("untrained_code_20", 20, 0, 0, 0, 1'b0);
    wait_lock(locked);
    check_trained(TABLE_HOME);
    receiver_ready = 1'b1;

    // trained on eq 1: idle during retraining at codes 0, 20 and 63 of eq 0
    select_table(TABLE_RETRAIN);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    idle_at("code_0", 0, 0, code_tt, eq_tt, 1'b1);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    idle_at("code_20", 20, 0, code_tt, eq_tt, 1'b1);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    idle_at("code_63", 63, 0, code_tt, eq_tt, 1'b1);

    // idle in the settling wait, lengthened so that the idle lands inside it
    write_reg(SETTLE_WAIT, 16'd40);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    begin
      bit found;
      wait_sweep_at(5, 0, found);
      cycles(5);
      check("settle_reached", found && dut.calibration.state == CAL_SETTLE);
    end
    go_idle();
    expect_outputs("settle_restored", code_tt, eq_tt);
    wake();
    wait_lock(locked);
    check("settle_wake_reuses", locked && dut.cal_busy === 1'b0);
    expect_outputs("settle_wake_outputs", code_tt, eq_tt);
    write_reg(SETTLE_WAIT, 16'd0);
  endtask

  task automatic case_stall_timeout();
    bit finished;
    logic [15:0] status;
    begin_case("stall_timeout");
    reset_dut();
    train(TABLE_STALL_INSIDE, finished);
    check("finished", finished);
    check_sweep(TABLE_STALL_INSIDE);
    check("inside_stall_timed_out", results_timeout[2 * 64 + 20] && !results_timeout[2 * 64 + 19]
          && !results_timeout[2 * 64 + 21]);
    read_reg(STATUS, status);
    check("word_timeout_status", status[8] === 1'b1, $sformatf("status=%04h", status));
    check_trained(TABLE_STALL_INSIDE);
  endtask

  task automatic case_check_fails();
    bit finished;
    logic [15:0] trained, window;
    begin_case("check_fails");
    reset_dut();

    // untrained: the chance pass is never written
    train(TABLE_CHANCE, finished);
    read_reg(TRAINED, trained);
    read_reg(WINDOW, window);
    check("sweep_saw_window", window == 16'h1e14, $sformatf("window=%04h", window));
    check("untrained_fails", finished && cal_fail === 1'b1 && lock === 1'b0 && trained == 16'd0
          && final_checks == 1, $sformatf("trained=%04h", trained));
    expect_outputs("untrained_outputs", 0, 0);
    go_idle();

    // trained, then the chance table
    train(TABLE_HOME, finished);
    check_trained(TABLE_HOME);
    receiver_ready = 1'b1;
    retrain(TABLE_CHANCE, finished);
    read_reg(TRAINED, trained);
    check("retrain_fails", finished && cal_fail === 1'b1 && lock === 1'b0 && final_checks == 1);
    check("trained_unchanged", trained == {1'b1, 5'd0, 2'(expected_of(TABLE_HOME, 3)), 2'd0,
          6'(expected_of(TABLE_HOME, 4))}, $sformatf("trained=%04h", trained));
    expect_outputs("outputs_restored", expected_of(TABLE_HOME, 4), expected_of(TABLE_HOME, 3));
  endtask

  task automatic case_abandon_restores_both();
    bit found;
    int code_home, eq_home;
    begin_case("abandon_restores_both");
    trained_receiver();
    code_home = expected_of(TABLE_HOME, 4);
    eq_home = expected_of(TABLE_HOME, 3);
    expect_outputs("trained_outputs", code_home, eq_home);

    // the sweep at another eq and code when idle comes
    select_table(TABLE_RETRAIN);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_sweep_at(25, 2, found);
    check("sweep_elsewhere", found && hold_code != 6'(code_home) && eq != 2'(eq_home));
    go_idle();
    expect_outputs("both_restored", code_home, eq_home);
    wake();
    begin
      bit locked;
      wait_lock(locked);
      check("wake_reuses", locked);
    end
    expect_outputs("both_after_wake", code_home, eq_home);
    select_table(TABLE_HOME);
  endtask

  // The SAR from several trip sets, each phase then abandoned in the sweep, which
  // restores the reset trims as nothing is trained; the last set trains.
  task automatic case_trim_search();
    int trips [5][3] = '{'{-1, 0, 31}, '{62, 63, 5}, '{63, -1, 62}, '{17, 44, 0}, '{31, 9, 50}};
    bit found, locked;
    begin_case("trim_search");
    reset_dut();
    select_table(TABLE_HOME);
    mode = 2'd1;

    // idle while cal is high, with nothing trained
    begin
      int waited;
      set_trips(5, 50, 20);
      write_reg(CONTROL, RUN | ADDRESSED);
      waited = 0;
      while (!(cal === 1'b1 && dut.calibration.trim_mask == 6'b010000) && waited < 1000) begin
        @(posedge refclk);
        waited++;
      end
      cycles(2);
      check("idle_in_phase_reached", waited < 1000 && cal === 1'b1 && trim_ab == 6'd16 && trim_bc == 6'd48
            && trim_ca == 6'd16, $sformatf("trims=%0d,%0d,%0d", trim_ab, trim_bc, trim_ca));
      go_idle();
      expect_trims("idle_in_phase_restores_mid", 32, 32, 32);
    end

    for (int k = 0; k < 5; k++) begin
      string name;
      name = $sformatf("set_%0d", k);
      set_trips(trips[k][0], trips[k][1], trips[k][2]);
      write_reg(CONTROL, RUN | ADDRESSED);
      wait_trim_phase(found);
      check({name, "_phase"}, found);
      expect_trims({name, "_found"}, trim_of(trips[k][0]), trim_of(trips[k][1]), trim_of(trips[k][2]));
      expect_trim_ends({name, "_ends"}, at_end(trips[k][0]), at_end(trips[k][1]), at_end(trips[k][2]));
      if (k < 4) begin
        cycles(20 + 10 * k);
        check({name, "_in_sweep"}, dut.cal_busy === 1'b1 && dut.calibration.drive === 1'b1);
        go_idle();
        expect_trims({name, "_idle_restores_mid"}, 32, 32, 32);
      end
    end

    wait_lock(locked);
    check("trained", locked);
    check_trained(TABLE_HOME);
  endtask

  // Trained trims survive idle in every part of a retraining and come back on wake
  // without another trim phase; a completed retrain replaces them.
  task automatic case_trim_restore();
    bit finished, found, locked;
    int rises;
    begin_case("trim_restore");
    reset_dut();
    set_trips(12, 50, 33);
    train(TABLE_HOME, finished);
    check("trained", finished && lock === 1'b1);
    check_trained(TABLE_HOME);
    set_trips(40, 3, 58);

    // idle after three decisions, in the release wait and in the sweep
    for (int part = 0; part < 3; part++) begin
      string name;
      int waited;
      name = part == 0 ? "trim_phase" : part == 1 ? "release_wait" : "sweep";
      write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
      waited = 0;
      while (!(part == 0 ? cal === 1'b1 && dut.calibration.trim_mask == 6'b000100
               : part == 1 ? dut.calibration.state == CAL_TRIM_RELEASE
               : dut.cal_busy === 1'b1 && cdr_en === 1'b1 && hold_code == 6'd20 && eq == 2'd0)
             && waited < 20000) begin
        @(posedge refclk);
        waited++;
      end
      check({name, "_reached"}, waited < 20000 && trim_ab != 6'd12);
      go_idle();
      expect_trims({name, "_idle_restores"}, 12, 50, 33);
      rises = cal_rises;
      wake();
      wait_lock(locked);
      cycles(4);
      check({name, "_wake_reuses"}, locked && dut.cal_busy === 1'b0 && cal_rises == rises,
            $sformatf("cal rises=%0d", cal_rises - rises));
      expect_trained_trims({name, "_wake"}, 12, 50, 33);
    end

    // a retrain that finishes takes the new trims, and a wake keeps them
    retrain(TABLE_HOME, finished);
    check("retrained", finished && lock === 1'b1);
    check_trained(TABLE_HOME);
    set_trips(1, 2, 3);
    go_idle();
    rises = cal_rises;
    wake();
    wait_lock(locked);
    cycles(4);
    check("wake_keeps_retrained", locked && cal_rises == rises, $sformatf("cal rises=%0d", cal_rises - rises));
    expect_trained_trims("after_wake", 40, 3, 58);

    // a failed retrain keeps them too
    set_trips(63, 61, -1);
    retrain(TABLE_NO_WINDOW, finished);
    cycles(4);
    check("retrain_fails", finished && cal_fail === 1'b1);
    expect_trained_trims("after_fail", 40, 3, 58);
    expect_trim_ends("ends_of_failed_phase", 1'b1, 1'b0, 1'b1);
    set_trips(24, 40, 31);
  endtask

  task automatic case_tie();
    bit finished;
    begin_case("tie_lower_eq");
    reset_dut();
    train(TABLE_TIE, finished);
    check("finished", finished);
    check_trained(TABLE_TIE);
  endtask

  // a locked receiver trained on the home table, kept from case to case
  task automatic trained_receiver();
    bit finished, locked;
    logic [15:0] trained;
    select_table(TABLE_HOME);
    if (receiver_ready) begin
      read_reg(TRAINED, trained);
      if (trained == {1'b1, 5'd0, 2'(expected_of(TABLE_HOME, 3)), 2'd0, 6'(expected_of(TABLE_HOME, 4))}) begin
        if (lock !== 1'b1) begin
          go_idle();
          wake();
          wait_lock(locked);
        end
        wait_cdr();
        if (lock === 1'b1) return;
      end
    end
    reset_dut();
    train(TABLE_HOME, finished);
    wait_cdr();
    check("trained", finished && lock === 1'b1);
    receiver_ready = 1'b1;
  endtask

  task automatic case_burst_offsets();
    begin_case("burst_offsets");
    trained_receiver();
    for (int phase = 0; phase < 4; phase++) begin
      go_idle();
      set_demux_phase(phase);
      wake();
      wait_cdr();
      for (int offset = 0; offset < 16; offset++)
        send_burst(OFFSET_BURSTS + phase * 16 + offset, $sformatf("phase_%0d_offset_%0d", phase, offset));
    end
  endtask

  task automatic case_wake_phases();
    logic [15:0] status;
    begin_case("wake_phases");
    trained_receiver();
    for (int extra = 0; extra < 16; extra++) begin
      send_burst(WAKE_BURSTS + 2 * extra, $sformatf("before_idle_%0d", extra));
      go_idle();
      cycles(10);
      wake();
      wait_cdr();
      send_burst(WAKE_BURSTS + 2 * extra + 1, $sformatf("after_wake_%0d", extra));
    end
    read_reg(STATUS, status);
    check("no_sync_timeout", status[7] === 1'b0, $sformatf("status=%04h", status));
  endtask

  task automatic case_sync_missing();
    logic [15:0] status;
    begin_case("sync_missing");
    trained_receiver();
    go_idle();
    wake();
    wait_cdr();
    valid_count = 0;
    send_burst(NO_SYNC_BURST, "", 1'b0);
    cycles(120);
    read_reg(STATUS, status);
    check("timeout_status", status[7] === 1'b1 && status[6] === 1'b0, $sformatf("status=%04h", status));
    check("no_word_valid", valid_count == 0, $sformatf("valid=%0d", valid_count));
    go_idle();
    wake();
    wait_cdr();
    send_burst(END_WORD_BURST, "next_wake_delivers");
    read_reg(STATUS, status);
    check("timeout_cleared", status[7] === 1'b0 && status[6] === 1'b1, $sformatf("status=%04h", status));
  endtask

  task automatic case_end_word_payload();
    begin_case("end_word_payload");
    trained_receiver();
    send_burst(END_WORD_BURST, "words_out_equal_words_in");
    send_burst(END_WORD_BURST, "again_without_idle");
  endtask

  // rst_n in every power state and calibration step
  task automatic reset_now(input string what);
    logic [15:0] status, trained;
    receiver_ready = 1'b0;
    @(negedge refclk);
    rst_n = 1'b0;
    #1000;
    reset_unknown += unknown_bits();
    check({what, "_known"}, unknown_bits() == 0, $sformatf("unknown=%0d", unknown_bits()));
    check({what, "_values"}, bias_en === 1'b0 && term_en === 1'b0 && cdr_en === 1'b0 && hold_code === 6'd0
          && eq === 2'd0 && word_clk === 1'b0 && word_valid === 1'b0 && lock === 1'b0
          && cal_fail === 1'b0 && word === 32'd0 && word_error === 1'b0 && cal === 1'b0 && trim_ab === 6'd32
          && trim_bc === 6'd32 && trim_ca === 6'd32);
    cycles(2);
    @(negedge refclk);
    rst_n = 1'b1;
    mode = 2'd0;
    read_reg(STATUS, status);
    read_reg(TRAINED, trained);
    check({what, "_registers"}, status == 16'd0 && trained == 16'd0,
          $sformatf("status=%04h trained=%04h", status, trained));
    expect_trained_trims({what, "_trims"}, 32, 32, 32);
    configure_fast();
  endtask

  task automatic case_reset_every_state();
    bit finished;
    begin_case("reset_every_state");

    // active, in the middle of a burst
    trained_receiver();
    check("active_reached", lock === 1'b1);
    fork
      send_burst(LONG_BURST, "", 1'b0);
      begin
        int waited;
        waited = 0;
        while (word_valid !== 1'b1 && waited < 2000) begin
          @(posedge refclk);
          waited++;
        end
        check("mid_burst_reached", word_valid === 1'b1);
        reset_now("active_mid_burst");
      end
    join

    reset_now("off");

    write_reg(BIAS_WAIT, 16'd50);
    write_reg(CONTROL, RUN | ADDRESSED);
    cycles(10);
    check("bias_reached", dut.sequencer.state == POWER_BIAS);
    reset_now("bias");

    // every calibration step, the last at the end of a sweep with no window
    for (logic [3:0] step = CAL_STEP; step <= CAL_CHOOSE; step++) begin
      int waited;
      select_table(step == CAL_CHOOSE ? TABLE_NO_WINDOW : TABLE_HOME);
      mode = 2'd1;
      write_reg(CONTROL, RUN | ADDRESSED);
      waited = 0;
      while (!(dut.calibration.state == step && (hold_code == 6'd3 || step == CAL_CHOOSE)) && waited < 20000) begin
        @(posedge refclk);
        waited++;
      end
      check($sformatf("calibration_step_%0d_reached", step), waited < 20000);
      reset_now($sformatf("calibration_step_%0d", step));
    end

    // the trim phase after two decisions, and its release wait
    set_trips(20, 45, 7);
    for (logic [3:0] step = CAL_TRIM_BIT; step <= CAL_TRIM_RELEASE; step++) begin
      int waited;
      select_table(TABLE_HOME);
      mode = 2'd1;
      write_reg(CONTROL, RUN | ADDRESSED);
      waited = 0;
      while (!(dut.calibration.state == step && (step == CAL_TRIM_RELEASE || dut.calibration.trim_mask == 6'b001000))
             && waited < 2000) begin
        @(posedge refclk);
        waited++;
      end
      check($sformatf("trim_step_%0d_reached", step), waited < 2000 && (step == CAL_TRIM_RELEASE || cal === 1'b1));
      reset_now($sformatf("trim_step_%0d", step));
    end
    set_trips(24, 40, 31);

    train(TABLE_NO_WINDOW, finished);
    check("failed_reached", cal_fail === 1'b1 && dut.sequencer.state == POWER_FAILED);
    reset_now("failed");
  endtask

  // Every wait register at 0xFFFF through one wake from reset. A sleeping model
  // gives no sym_clk, so the first setting of the sweep settles, times out and
  // the next one settles.
  task automatic case_longest_waits();
    int waited, locked_at;
    bit locked;
    begin_case("longest_waits");
    reset_dut();
    select_table(TABLE_HOME);
    write_reg(BIAS_WAIT, 16'hFFFF);
    write_reg(SETTLE_WAIT, 16'hFFFF);
    write_reg(WORD_TIMEOUT, 16'hFFFF);
    write_reg(SYNC_TIMEOUT, 16'hFFFF);
    clear_results();
    mode = 2'd3;
    write_reg(CONTROL, RUN | ADDRESSED);
    waited = 0;
    while (term_en !== 1'b1 && waited < 2 * LONGEST_WAIT) begin
      @(posedge refclk);
      waited++;
    end
    check("bias_wait_ends", term_en === 1'b1 && waited >= LONGEST_WAIT - 1 && waited <= LONGEST_WAIT + 2,
          $sformatf("cycles=%0d", waited));
    cycles(LONG_RUN_CYCLES - waited);
    check("settle_and_timeout_end", results_count == 1 && results_timeout[0] && dut.calibration.state == CAL_SETTLE
          && hold_code == 6'd1, $sformatf("settings=%0d state=%0d code=%0d", results_count,
          dut.calibration.state, hold_code));

    // short waits again, so the training can end
    write_reg(SETTLE_WAIT, 16'd0);
    write_reg(WORD_TIMEOUT, 16'd16);
    mode = 2'd1;
    wait_lock(locked);
    locked_at = cycle_count;
    check("training_ends", locked && cal_fail === 1'b0);
    check_trained(TABLE_HOME);

    // the training stream holds no sync word
    mode = 2'd3;
    waited = 0;
    while (dut.sync_missing !== 1'b1 && waited < 2 * LONGEST_WAIT) begin
      @(posedge refclk);
      waited++;
    end
    check("sync_timeout_ends", dut.sync_missing === 1'b1 && cycle_count - locked_at >= LONGEST_WAIT - 2
          && cycle_count - locked_at <= LONGEST_WAIT + 2, $sformatf("cycles=%0d", cycle_count - locked_at));
    mode = 2'd0;
  endtask

  // Symbols out equal symbols in, or word_error says they don't
  task automatic case_word_error();
    int start, word_first, wrong, flagged;
    begin_case("word_error");
    trained_receiver();
    send_burst(END_WORD_BURST, "clean_burst");
    check("clean_burst_no_error", error_count == 0, $sformatf("errors=%0d", error_count));

    start = captured_count;
    word_first = int'(bursts[ERROR_BURST * 4 + 2]);
    send_burst(ERROR_BURST, "", 1'b0);
    wrong = 0;
    flagged = 0;
    for (int k = 0; k < captured_count - start; k++) begin
      if (captured_error[start + k]) flagged++;
      if (captured_error[start + k] != (k == ERROR_WORD)) wrong++;
      if (k != ERROR_WORD && captured[start + k] !== words[word_first + k]) wrong++;
    end
    check("only_errored_word_flagged", captured_count - start == int'(bursts[ERROR_BURST * 4 + 3])
          && wrong == 0 && flagged == 1, $sformatf("words=%0d wrong=%0d flagged=%0d",
          captured_count - start, wrong, flagged));
    check("error_only_with_valid", error_count == 1, $sformatf("errors=%0d", error_count));
  endtask

  // until a training has started and ended
  task automatic wait_training_end();
    int waited;
    waited = 0;
    while (dut.cal_busy !== 1'b1 && waited < 200) begin
      @(posedge refclk);
      waited++;
    end
    while (!(dut.cal_busy === 1'b0 && (cal_fail === 1'b1 || lock === 1'b1)) && waited < 40000) begin
      @(posedge refclk);
      waited++;
    end
  endtask

  // WORDS_PER_CODE written during a sweep counts from the next training on. The
  // table has no window, which keeps both retrains short.
  task automatic case_words_frozen();
    bit found;
    logic [15:0] value;
    begin_case("words_frozen");
    trained_receiver();
    clear_results();
    select_table(TABLE_NO_WINDOW);
    mode = 2'd1;
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_sweep_at(5, 0, found);
    write_reg(WORDS_PER_CODE, 16'd8);
    read_reg(WORDS_PER_CODE, value);
    check("write_taken", found && value == 16'd8, $sformatf("read=%04h", value));
    wait_training_end();
    check_sweep(TABLE_NO_WINDOW);
    check("sweep_unchanged", cal_fail === 1'b1 && done_words_min == 4 && done_words_max == 4,
          $sformatf("words=%0d..%0d", done_words_min, done_words_max));

    // the next training, abandoned after its first ten settings
    clear_results();
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_sweep_at(10, 0, found);
    check("next_training_counts_new", found && done_words_min == 8 && done_words_max == 8,
          $sformatf("words=%0d..%0d", done_words_min, done_words_max));
    go_idle();
    write_reg(WORDS_PER_CODE, 16'd4);
    select_table(TABLE_HOME);
  endtask

  // A retrain request written with run from off, during the bias wait and
  // during a training each leads to a training, trained flag set. The first two
  // are abandoned once their trim phase starts, and the training that takes the
  // third request runs on the table with no window to keep it short.
  task automatic wait_trim_start(output bit started);
    int waited;
    waited = 0;
    while (cal !== 1'b1 && waited < 200) begin
      @(posedge refclk);
      waited++;
    end
    started = cal === 1'b1;
  endtask

  task automatic case_retrain_held();
    int rises;
    bit locked, found, started;
    logic [15:0] control;
    begin_case("retrain_held");
    trained_receiver();
    select_table(TABLE_NO_WINDOW);
    mode = 2'd1;

    go_idle();
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_trim_start(started);
    check("from_off_trains", started && lock === 1'b0);
    go_idle();

    write_reg(BIAS_WAIT, 16'd50);
    wake();
    cycles(10);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    read_reg(CONTROL, control);
    check("in_bias_pending", dut.sequencer.state == POWER_BIAS && control[2] === 1'b1,
          $sformatf("control=%04h", control));
    cycles(40);
    wait_trim_start(started);
    check("in_bias_trains", started && lock === 1'b0);
    write_reg(BIAS_WAIT, 16'd2);
    go_idle();

    wake();
    wait_lock(locked);
    rises = cal_rises;
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_sweep_at(5, 0, found);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    while (dut.cal_busy === 1'b1) @(posedge refclk);
    wait_trim_start(started);
    read_reg(CONTROL, control);
    check("in_training_trains_again", found && started && cal_rises == rises + 2 && lock === 1'b0
          && control[2] === 1'b0, $sformatf("trim phases=%0d control=%04h", cal_rises - rises, control));

    // the stored setting is still there
    select_table(TABLE_HOME);
    go_idle();
    wake();
    wait_lock(locked);
    check("wake_reuses", locked && dut.cal_busy === 1'b0);
    expect_outputs("stored_outputs", expected_of(TABLE_HOME, 4), expected_of(TABLE_HOME, 3));
  endtask

  // Going idle drops cdr_en and the clear first and bias_en and term_en one
  // cycle later, whatever the state.
  task automatic idle_order(input string what);
    int bias_fall, term_fall, cdr_fall, clear_fall;
    bit cdr_before, term_before, ok;
    @(negedge refclk);
    cdr_before = cdr_en;
    term_before = term_en;
    bias_fall = 0;
    term_fall = 0;
    cdr_fall = 0;
    clear_fall = 0;
    reg_addr = CONTROL;
    reg_wdata = ADDRESSED;
    reg_we = 1'b1;
    @(negedge refclk);
    reg_we = 1'b0;
    for (int k = 1; k <= 4; k++) begin
      @(negedge refclk);
      if (bias_fall == 0 && bias_en === 1'b0) bias_fall = k;
      if (term_fall == 0 && term_en === 1'b0) term_fall = k;
      if (cdr_fall == 0 && cdr_en === 1'b0) cdr_fall = k;
      if (clear_fall == 0 && dut.word_clear_n === 1'b0) clear_fall = k;
    end
    ok = bias_fall == 2 && term_fall == (term_before ? 2 : 1) && clear_fall == 1 && cdr_fall == 1;
    check({what, "_order"}, ok && bias_en === 1'b0 && term_en === 1'b0 && cdr_en === 1'b0
          && lock === 1'b0 && cal === 1'b0,
          $sformatf("cdr_en was %b, falls bias=%0d term=%0d cdr=%0d clear=%0d", cdr_before, bias_fall,
                    term_fall, cdr_fall, clear_fall));
    cycles(3);
  endtask

  task automatic case_idle_order();
    bit found, locked, finished;
    begin_case("idle_order");
    trained_receiver();
    idle_order("active");

    write_reg(BIAS_WAIT, 16'd50);
    wake();
    cycles(10);
    check("bias_reached", dut.sequencer.state == POWER_BIAS);
    idle_order("bias");
    write_reg(BIAS_WAIT, 16'd2);
    wake();
    wait_lock(locked);

    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    begin
      int waited;
      waited = 0;
      while (cal !== 1'b1 && waited < 1000) begin
        @(posedge refclk);
        waited++;
      end
      check("trim_phase_reached", cal === 1'b1);
    end
    idle_order("trim_phase");
    wake();
    wait_lock(locked);

    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_sweep_at(3, 0, found);
    check("sweep_reached", found);
    idle_order("sweep");
    wake();
    wait_lock(locked);

    write_reg(SETTLE_WAIT, 16'd40);
    write_reg(CONTROL, RUN | ADDRESSED | RETRAIN);
    wait_sweep_at(3, 0, found);
    cycles(5);
    check("settle_reached", found && dut.calibration.state == CAL_SETTLE);
    idle_order("settle");
    write_reg(SETTLE_WAIT, 16'd0);
    wake();
    wait_lock(locked);

    retrain(TABLE_NO_WINDOW, finished);
    check("failed_reached", finished && dut.sequencer.state == POWER_FAILED);
    idle_order("failed");
    select_table(TABLE_HOME);
    wake();
    wait_lock(locked);
    check("wake_reuses", locked);
  endtask

  string only = "";

  function automatic bit wanted(input string name);
    wanted = only == "" || only == name;
  endfunction

  initial begin
    if (!$value$plusargs("only=%s", only)) only = "";
    case_reset_outputs();
    if (wanted("tt")) case_corner("tt", TABLE_TT);
    if (wanted("ss_hot")) case_corner("ss_hot", TABLE_SS_HOT);
    if (wanted("ss_cold")) case_corner("ss_cold", TABLE_SS_COLD);
    if (wanted("ff_cold")) case_corner("ff_cold", TABLE_FF_COLD);
    if (wanted("tie")) case_tie();
    if (wanted("trim_search")) case_trim_search();
    if (wanted("trim_restore")) case_trim_restore();
    if (wanted("stall_timeout")) case_stall_timeout();
    if (wanted("check_fails")) case_check_fails();
    if (wanted("no_window")) case_no_window();
    if (wanted("idle_in_sweep")) case_idle_in_sweep();
    if (wanted("abandon_restores_both")) case_abandon_restores_both();
    if (wanted("burst_offsets")) case_burst_offsets();
    if (wanted("wake_phases")) case_wake_phases();
    if (wanted("sync_missing")) case_sync_missing();
    if (wanted("end_word_payload")) case_end_word_payload();
    if (wanted("word_error")) case_word_error();
    if (wanted("words_frozen")) case_words_frozen();
    if (wanted("retrain_held")) case_retrain_held();
    if (wanted("idle_order")) case_idle_order();
    if (wanted("longest_waits")) case_longest_waits();
    if (wanted("reset_every_state")) case_reset_every_state();
    end_case();
    $display("summary checks=%0d failures=%0d cases=%0d reset_unknown_outputs=%0d",
             checks, failures, cases, reset_unknown);
    $finish;
  end

endmodule
