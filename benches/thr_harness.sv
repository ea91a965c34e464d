`timescale 1ns/1ps
`include "search.sv"

// ngspice's d_cosim takes one input and one output vector, each listed MSB first, and serves
// vectors of at most 32 bits
module thr_harness (
  input  logic [4:0]  in,   // clk, step, d[2:0]
  output logic [31:0] out   // cal, h, code[17:0], cal_done, dac[7:0], symbol[2:0]
);
  localparam int DAC = 8;      // the bench dac's code, by lsb about its middle
  localparam int BITS = 7;     // each search, by two lsb of the dac
  localparam int RELEASE = 3;

  // symbols: an idle level, the conditioning levels above and below both thresholds, and the
  // trials of four searches: upper after a 0 and after a 1, lower after a 0 and after a 1
  localparam logic [2:0] IDLE = 3'd0, UPPER0 = 3'd1, UPPER1 = 3'd2, LOWER0 = 3'd3, LOWER1 = 3'd4,
                         HIGH = 3'd5, LOW = 3'd6;

  logic clk, step;
  logic [2:0] d;
  assign {clk, step, d} = in;

  logic        rst_n = 1'b0;
  logic        cal, h, cal_done;
  logic [17:0] code;
  logic [2:0]  saturated;

  slicer_ctrl #(.N(3)) ctrl (
    .clk(clk), .rst_n(rst_n), .recal(1'b0), .d(d),
    .cal(cal), .h(h), .code(code), .cal_done(cal_done), .saturated(saturated)
  );

  int unsigned     slot = 0;
  int unsigned     count = 0;
  logic            begun = 1'b0;
  logic [2:0]      coming = IDLE;
  logic [2:0]      decided = IDLE;
  logic [DAC-1:0]  dac = '0;
  logic [2:0]      phase = '0;

  logic [BITS-1:0] trial [4];
  logic [3:0]      finished;
  logic [3:0]      outcome;

  // searches 1 and 2 read the upper comparator, 3 and 4 the lower
  assign outcome = {d[0], d[0], d[2], d[2]};

  for (genvar k = 0; k < 4; k++) begin : searches
    search #(.BITS(BITS)) threshold (
      .clk(clk), .start(!begun), .take(decided == 3'(k + 1)), .decision(outcome[k]),
      .trial(trial[k]), .finished(finished[k])
    );
  end

  always_ff @(posedge clk)
    begun <= 1'b1;

  // symbols change on the bench's step clock, which falls 0.4 period after each rising edge: the
  // dac moves 200 ps later, once precharge has begun, and the line settles before the next edge
  // from cal_done on, blocks of six symbols give each search one trial. A trial of the lower
  // threshold leaves the upper comparator at 0, and one of the upper leaves the lower at 1, so
  // those histories need no symbol of their own.
  always_ff @(negedge step) begin
    logic [2:0] next;
    next = IDLE;
    if (cal_done && count < 6 * BITS) begin
      case (count % 6)
        0: next = HIGH;
        1: next = UPPER1;
        2: next = LOWER1;
        3: next = LOW;
        4: next = LOWER0;
        default: next = UPPER0;
      endcase
      count <= count + 1;
    end
    rst_n <= slot >= RELEASE;
    slot <= slot + 1;
    decided <= coming;
    coming <= next;
    dac <= next >= UPPER0 && next <= LOWER1 ? {trial[next - 1], 1'b0} : '0;
    phase <= next;
  end

  // the logic's outputs are unknown until its reset meets a clock edge, so the harness gives their
  // reset values until it releases the reset. The symbol tells the bench's dac its level, and the
  // record which search a trial belongs to.
  assign out = rst_n ? {cal, h, code, cal_done, dac, phase} : {2'b10, {3{6'd32}}, 1'b0, dac, phase};
endmodule
