`timescale 1ns/1ps
`include "search.sv"

// ngspice's d_cosim takes one input and one output vector, each listed MSB first, and serves
// vectors of at most 32 bits
module residuals_harness (
  input  logic [4:0]  in,   // clk, step, d[2:0]
  output logic [30:0] out   // cal, h, code[17:0], cal_done, dac[6:0], symbol[2:0]
);
  localparam int BITS = 7;
  localparam int RELEASE = 3;
  localparam int BLOCK = 4 * BITS;

  // symbols: idle, the trials of six searches (comparator 2, 1 and 0, each after a 0 and after a 1),
  // and a conditioning level far below (dac code 0) or far above (the top code)
  localparam logic [2:0] IDLE = 3'd0, FAR = 3'd7;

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
  logic [BITS-1:0] dac = BITS'(1) << (BITS - 1);
  logic [2:0]      phase = IDLE;

  logic [BITS-1:0] trial [6];
  logic [5:0]      finished;
  logic [5:0]      outcome;

  // searches 1 and 2 read comparator 2, 3 and 4 comparator 1, 5 and 6 comparator 0
  assign outcome = {d[0], d[0], d[1], d[1], d[2], d[2]};

  for (genvar k = 0; k < 6; k++) begin : searches
    search #(.BITS(BITS)) threshold (
      .clk(clk), .start(!begun), .take(decided == 3'(k + 1)), .decision(outcome[k]),
      .trial(trial[k]), .finished(finished[k])
    );
  end

  always_ff @(posedge clk)
    begun <= 1'b1;

  // symbols change on the bench's step clock, which falls 0.4 period after each rising edge: the
  // dac moves 200 ps later, once precharge has begun, and the line settles before the next edge
  // from cal_done on, one comparator after another: blocks of four symbols, far below, a trial
  // after a 0, far above, a trial after a 1
  always_ff @(negedge step) begin
    logic [2:0] next;
    logic [BITS-1:0] level;
    next = IDLE;
    level = BITS'(1) << (BITS - 1);
    if (cal_done && count < 3 * BLOCK) begin
      case (count % 4)
        0: begin next = FAR; level = '0; end
        1: next = 3'(2 * (count / BLOCK) + 1);
        2: begin next = FAR; level = '1; end
        default: next = 3'(2 * (count / BLOCK) + 2);
      endcase
      if (next != FAR) level = trial[next - 1];
      count <= count + 1;
    end
    rst_n <= slot >= RELEASE;
    slot <= slot + 1;
    decided <= coming;
    coming <= next;
    dac <= level;
    phase <= next;
  end

  // the logic's outputs are unknown until its reset meets a clock edge, so the harness gives their
  // reset values until it releases the reset
  assign out = rst_n ? {cal, h, code, cal_done, dac, phase} : {2'b10, {3{6'd32}}, 1'b0, dac, phase};
endmodule
