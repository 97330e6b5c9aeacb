// One training run from reset on the pass table in slot 0, for tb/training.py.
// The comparators' trip codes come as +trip_ab=, +trip_bc= and +trip_ca=.
`timescale 1ps / 1ps

module train_tb;

  `include "bench_layout.svh"

  localparam int REFCLK_PS = 10000;
  localparam int LIMIT_CYCLES = 200000;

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
  int          trip_ab, trip_bc, trip_ca;
  logic        word_clk;
  logic [31:0] word;
  logic        word_valid, word_error, lock, cal_fail;
  logic        burst_busy;

  always #(REFCLK_PS / 2) refclk = ~refclk;

  rx_logic dut (.*);

  frontend_model #(.STATE_DEPTH(STATE_TOTAL)) model (
      .cdr_en, .hold_code, .eq, .cal, .trim_ab, .trim_bc, .trim_ca, .trip_ab, .trip_bc, .trip_ca,
      .sense_ab, .sense_bc, .sense_ca, .mode(2'd1), .table_select(4'd0), .burst_go(1'b0),
      .burst_first(32'd0), .burst_count(32'd0), .phase_go(1'b0), .demux_phase(2'd0),
      .burst_busy, .sym_clk, .sym
  );

  // every sweep result as the calibration records it
  always @(posedge refclk)
    if (dut.calibration.result_valid === 1'b1 && dut.calibration.result_final === 1'b0) begin
      if (dut.calibration.result_timeout)
        $display("result %0d %0d timeout", dut.calibration.sweep_eq, dut.calibration.sweep_code);
      else
        $display("result %0d %0d %0d", dut.calibration.sweep_eq, dut.calibration.sweep_code,
                 dut.calibration.result_errors);
    end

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

  initial begin
    logic [15:0] trained, window, window_eq, status, trim_ab_bc, trim_ca_read;
    int waited;

    if (!($value$plusargs("trip_ab=%d", trip_ab) && $value$plusargs("trip_bc=%d", trip_bc)
          && $value$plusargs("trip_ca=%d", trip_ca))) begin
      $display("trip codes missing");
      $finish;
    end

    // reset, addressed, run
    repeat (3) @(posedge refclk);
    @(negedge refclk);
    rst_n = 1'b1;
    write_reg(4'h0, 16'h2);
    write_reg(4'h0, 16'h3);

    waited = 0;
    while (!(lock === 1'b1 || cal_fail === 1'b1) && waited < LIMIT_CYCLES) begin
      @(posedge refclk);
      waited++;
    end
    if (waited == LIMIT_CYCLES) begin
      $display("unfinished after %0d refclk cycles", waited);
      $finish;
    end

    read_reg(4'h7, trained);
    read_reg(4'h8, window);
    read_reg(4'h9, window_eq);
    read_reg(4'h6, status);
    read_reg(4'hD, trim_ab_bc);
    read_reg(4'hE, trim_ca_read);
    $display("final hold_code=%0d eq=%0d lock=%0d cal_fail=%0d trained=%04h window=%04h window_eq=%04h status=%04h",
             hold_code, eq, lock, cal_fail, trained, window, window_eq, status);
    $display("trims ab=%0d bc=%0d ca=%0d registers=%04h %04h", trim_ab, trim_bc, trim_ca,
             trim_ab_bc, trim_ca_read);
    $finish;
  end

endmodule
