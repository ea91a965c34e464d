`timescale 1ns/1ps
`include "search.sv"

// ngspice's d_cosim takes one input and one output vector, each listed MSB first, and serves
// vectors of at most 32 bits
module cal_harness (
  input  logic [10:0] in,   // clk, step, d, hold, common, held[5:0]
  output logic [25:0] out   // cal, h, code[5:0], ready, noise, line, far, high, dac[9:0], phase[2:0]
);
  localparam int DAC = 10;     // the bench dac's code, by lsb about its middle
  localparam int WIDE = 9;     // the untrimmed search, by two lsb over the dac's whole window
  localparam int NARROW = 6;   // the residual searches, by lsb about the middle
  localparam int COMMON_BITS = 7;  // the common-mode searches, by lsb about the middle
  localparam int UNTRIMMED = 2;
  localparam int RELEASE = UNTRIMMED + 2 * WIDE;

  // symbols: idle, the conditioning levels far below and far above, and the trials of five
  // searches: untrimmed after a 0, residual in use and offset on the common mode, each after a 0
  // and after a 1
  localparam logic [2:0] IDLE = 3'd0, UNTRIMMED0 = 3'd1, USE0 = 3'd2, USE1 = 3'd3, COMMON0 = 3'd4,
                         COMMON1 = 3'd5, LOW = 3'd6, HIGH = 3'd7;

  // stages
  localparam logic [2:0] OPEN = 3'd0, CALIBRATE = 3'd1, HELD = 3'd2, RESIDUAL = 3'd3, COMMON = 3'd4,
                         FINISHED = 3'd5;

  logic clk, step, d, hold, common;
  logic [5:0] held;
  assign {clk, step, d, hold, common, held} = in;

  logic       rst_n = 1'b0;
  logic       logic_cal, logic_h, cal_done;
  logic [5:0] logic_code;
  logic [0:0] saturated;

  slicer_ctrl #(.N(1)) ctrl (
    .clk(clk), .rst_n(rst_n), .recal(1'b0), .d(d),
    .cal(logic_cal), .h(logic_h), .code(logic_code), .cal_done(cal_done), .saturated(saturated)
  );

  int unsigned slot = 0;
  int unsigned count = 0;
  logic [2:0]  stage = OPEN;
  logic [2:0]  coming = IDLE;
  logic [2:0]  decided = IDLE;
  logic        begun = 1'b0;
  logic        far = 1'b1, high = 1'b0;
  logic [DAC-1:0]  dac = '0;
  logic [2:0]  phase = '0;

  logic [WIDE-1:0]        untrimmed;
  logic [COMMON_BITS-1:0] trial [4];
  logic [4:0]             finished;

  always_ff @(posedge clk)
    begun <= 1'b1;

  search #(.BITS(WIDE)) open_search (
    .clk(clk), .start(!begun), .take(decided == UNTRIMMED0), .decision(d),
    .trial(untrimmed), .finished(finished[0])
  );

  // the residual's two searches have NARROW bits, the common mode's COMMON_BITS, each held in the
  // low bits of its trial
  for (genvar k = 0; k < 4; k++) begin : searches
    localparam int BITS = k < 2 ? NARROW : COMMON_BITS;
    logic [BITS-1:0] found;
    search #(.BITS(BITS)) threshold (
      .clk(clk), .start(!begun), .take(decided == 3'(k + 2)), .decision(d),
      .trial(found), .finished(finished[k + 1])
    );
    assign trial[k] = COMMON_BITS'(found);
  end

  // symbols change on the bench's step clock, which falls 0.4 period after each rising edge: the
  // dac moves 200 ps later, once precharge has begun, and the line settles before the next edge
  // the stage and symbol for the coming edge. A trial after a 0 follows the level far below, one
  // after a 1 the level far above. A stage changes the gates or the code at the falling edge before
  // its first symbol, a conditioning one, whose own decision gives no history.
  always_ff @(negedge step) begin
    logic [2:0]  now, next;
    int unsigned position;
    now = stage;
    position = count;
    if (now == OPEN && slot == RELEASE) now = hold ? HELD : CALIBRATE;
    else if (now == HELD) now = RESIDUAL;
    else if (now == CALIBRATE && cal_done) now = RESIDUAL;
    else if (now == RESIDUAL && position == 4 * NARROW) now = common ? COMMON : FINISHED;
    else if (now == COMMON && position == 1 + 4 * COMMON_BITS) now = FINISHED;
    if (now != stage) position = 0;

    next = IDLE;
    case (now)
      OPEN: if (slot >= UNTRIMMED) next = (slot - UNTRIMMED) % 2 ? UNTRIMMED0 : LOW;
      HELD: next = LOW;
      RESIDUAL: next = position % 4 == 0 ? LOW : position % 4 == 1 ? USE0 : position % 4 == 2 ? HIGH : USE1;
      COMMON: if (position == 0) next = LOW;
              else next = (position - 1) % 4 == 0 ? LOW : (position - 1) % 4 == 1 ? COMMON0 :
                          (position - 1) % 4 == 2 ? HIGH : COMMON1;
      default: next = IDLE;
    endcase

    if (now == CALIBRATE) rst_n <= 1'b1;
    stage <= now;
    count <= position + 1;
    slot <= slot + 1;
    decided <= coming;
    coming <= next;
    far <= next == LOW || next == HIGH;
    high <= next == HIGH;
    case (next)
      UNTRIMMED0: dac <= {untrimmed, 1'b0};
      USE0, USE1: dac <= DAC'(1 << (DAC - 1)) - DAC'(1 << (NARROW - 1)) + DAC'(trial[next - 2]);
      COMMON0, COMMON1: dac <= DAC'(1 << (DAC - 1)) - DAC'(1 << (COMMON_BITS - 1)) + DAC'(trial[next - 2]);
      default: dac <= DAC'(1 << (DAC - 1));
    endcase
    phase <= next <= COMMON1 ? next : IDLE;
  end

  // the gates on the pins at code 32 with H = 0 for the untrimmed search; then the logic's outputs
  // as they come, or the held code with H = 1; CAL forced high on the common-mode search
  logic       cal, h, ready, noise, line;
  logic [5:0] code;
  assign cal = stage == OPEN ? 1'b0 : stage >= COMMON ? 1'b1 : hold ? 1'b0 : logic_cal;
  assign h = stage == OPEN ? 1'b0 : hold ? 1'b1 : logic_h;
  assign code = stage == OPEN ? 6'd32 : hold ? held : logic_code;
  assign ready = hold ? stage >= RESIDUAL : cal_done;
  assign noise = stage == CALIBRATE && logic_cal;
  assign line = stage < COMMON;

  assign out = {cal, h, code, ready, noise, line, far, high, dac, phase};
endmodule
