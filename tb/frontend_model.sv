// Bench model of the front end: host, channel, comparators, samplers and demux4
// as seen by the logic. The host sends the PRBS7 training states or framed bursts,
// both computed by the signalling model and read from memory files. The receiver
// side takes states only while cdr_en is high and the pass table does not stall
// the current hold code and eq, and loads four at a time as demux4 does. With
// cal high each comparator's sense is high when its trim code is above its trip
// code.
`timescale 1ps / 1ps

module frontend_model #(
    parameter string STATE_FILE    = "states.mem",
    parameter string TRAINING_FILE = "training.mem",
    parameter string TABLE_FILE    = "tables.mem",
    parameter int    STATE_DEPTH   = 65536,
    parameter int    TRAINING_LENGTH = 762,
    parameter int    TABLE_COUNT   = 16,
    parameter int    SEED          = 16'hACE1,
    parameter int    SENSE_DELAY_PS = 45000
) (
    input  logic        cdr_en,
    input  logic [5:0]  hold_code,
    input  logic [1:0]  eq,
    input  logic        cal,
    input  logic [5:0]  trim_ab,
    input  logic [5:0]  trim_bc,
    input  logic [5:0]  trim_ca,
    input  int          trip_ab,
    input  int          trip_bc,
    input  int          trip_ca,
    output logic        sense_ab,
    output logic        sense_bc,
    output logic        sense_ca,
    input  logic [1:0]  mode,           // 0 line held, 1 training, 2 bursts, 3 asleep
    input  logic [3:0]  table_select,
    input  logic        burst_go,       // each change sends one burst
    input  logic [31:0] burst_first,
    input  logic [31:0] burst_count,
    input  logic        phase_go,       // each change sets the demux ring
    input  logic [1:0]  demux_phase,
    output logic        burst_busy,
    output logic        sym_clk,
    output logic [11:0] sym
);

  localparam int UI_PS = 125;
  localparam int PASS = 0, FAIL = 1, STALL = 2, PASS_ONCE = 3;

  // Memories are read a group at a time, so each is padded by three states
  // (the training stream by its own first three). Six PRBS7 periods always
  // bring the training states back to their start.
  logic [2:0] states   [STATE_DEPTH + 3];
  logic [2:0] training [TRAINING_LENGTH + 3];
  logic [1:0] settings [TABLE_COUNT * 256];
  logic [2:0] corrupt  [8];
  int         visits   [256];

  initial begin
    $readmemh(STATE_FILE, states);
    $readmemh(TRAINING_FILE, training);
    $readmemh(TABLE_FILE, settings);
    for (int k = 0; k < 256; k++) visits[k] = 0;

    // a wrong legal state in place of the right one
    corrupt[1] = 3'b011;
    corrupt[2] = 3'b110;
    corrupt[4] = 3'b101;
    corrupt[6] = 3'b010;
    corrupt[5] = 3'b100;
    corrupt[3] = 3'b001;
    corrupt[0] = 3'b000;
    corrupt[7] = 3'b111;
  end

  int         training_index = 0;
  int         burst_index = 0;
  int         burst_end = 0;
  logic [1:0] ring = 2'd0;
  logic       cdr_seen = 1'b0;
  logic [3:0] table_seen = 4'd0;
  logic [15:0] lfsr = 16'(SEED);
  logic [11:0] shift = 12'o1111;
  logic [11:0] group;
  int         count;
  int         setting;
  logic [2:0] line_state = 3'd0;
  event       load;

  initial begin
    sym_clk    = 1'b0;
    sym        = 12'd0;
    burst_busy = 1'b0;
  end

  // commands from the bench
  always @(burst_go) begin
    burst_index = int'(burst_first);
    burst_end   = int'(burst_first + burst_count);
    burst_busy  = burst_count != 32'd0;
  end

  always @(phase_go) ring = demux_phase;

  always begin
    // Asleep the line is held as in mode 0, but the loop stops until the mode
    // changes, so that the long register waits cost the simulators almost
    // nothing. The load times after it are shifted.
    if (mode == 2'd3) wait (mode != 2'd3);

    // symbols to the next demux load
    count = 4 - int'(ring);
    #(UI_PS * count);

    // a visit of a setting starts when cdr_en rises, counted afresh for each table
    if (table_select != table_seen) begin
      table_seen = table_select;
      for (int k = 0; k < 256; k++) visits[k] = 0;
    end
    if (cdr_en && !cdr_seen) visits[{eq, hold_code}]++;
    cdr_seen = cdr_en;

    // the host sends whether or not the receiver listens
    if (mode == 2'd1) begin
      group = {training[training_index + 3], training[training_index + 2],
               training[training_index + 1], training[training_index]};
      training_index = (training_index + count) % TRAINING_LENGTH;
    end else if (mode == 2'd2 && burst_index < burst_end) begin
      if (burst_end - burst_index < count) count = burst_end - burst_index;
      group = {states[burst_index + 3], states[burst_index + 2],
               states[burst_index + 1], states[burst_index]};
      burst_index = burst_index + count;
      if (burst_index == burst_end) burst_busy = 1'b0;
    end else begin
      count = 0;
    end

    if (count > 0) line_state = group[2:0];

    setting = int'(settings[{table_select, eq, hold_code}]);
    if (setting == PASS_ONCE) setting = visits[{eq, hold_code}] <= 1 ? PASS : FAIL;

    if (count > 0 && cdr_en && setting != STALL) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      if (setting == FAIL && lfsr[0]) group[2:0] = corrupt[group[2:0]];

      // demux4: the oldest of the last four states in bits 2:0
      shift = count == 4 ? group : (shift >> (3 * count)) | (group << (3 * (4 - count)));
      ring  = ring + 2'(count);
      if (ring == 2'd0) begin
        sym = shift;
        -> load;
      end
    end
  end

  // Sense follows a trim change 45 ns late, nearly all of the 50 ns that the
  // logic allows, so a trim wait one cycle shorter gives wrong codes.
  logic [2:0] tripped, tripped_late;

  assign tripped = {int'(trim_ca) > trip_ca, int'(trim_bc) > trip_bc, int'(trim_ab) > trip_ab};
  assign #(SENSE_DELAY_PS) tripped_late = tripped;
  assign {sense_ca, sense_bc, sense_ab} = cal ? tripped_late : line_state;

  // sym changes about 11 ps before sym_clk rises, which is high for two symbols
  always @(load) begin
    #11 sym_clk = 1'b1;
    #(2 * UI_PS) sym_clk = 1'b0;
  end

endmodule
