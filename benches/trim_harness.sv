`timescale 1ns/1ps
`include "search.sv"

// ngspice's d_cosim takes one input and one output vector, each listed MSB first, and serves
// vectors of at most 32 bits
module trim_harness (
  input  logic [2:0]  in,   // clk, step, d
  output logic [19:0] out   // code[5:0], low, dac[10:0], phase[1:0]
);
  localparam int BITS = 11;
  localparam int START = 2;
  localparam int BLOCK = 2 * BITS;

  logic clk, step, d;
  assign {clk, step, d} = in;

  // symbols: 0 the conditioning level far below, k = 1..3 a trial of search k (codes 0, 32 and 63).
  // Code 32 comes first, so that a run cut short after one block gives the untrimmed offset alone
  int unsigned     slot = 0;
  logic            begun = 1'b0;
  logic [1:0]      coming = '0;
  logic [1:0]      decided = '0;
  logic [5:0]      code = '0;
  logic [BITS-1:0] dac = '0;
  logic [1:0]      phase = '0;

  logic [BITS-1:0] trial [3];
  logic [2:0]      finished;

  for (genvar k = 0; k < 3; k++) begin : searches
    search #(.BITS(BITS)) at_code (
      .clk(clk), .start(!begun), .take(decided == 2'(k + 1)), .decision(d),
      .trial(trial[k]), .finished(finished[k])
    );
  end

  always_ff @(posedge clk)
    begun <= 1'b1;

  // symbols change on the bench's step clock, which falls 0.4 period after each rising edge: the
  // dac moves 200 ps later, once precharge has begun, and the line settles before the next edge
  // each code: set with a conditioning symbol, then BITS trials, each after a symbol far below
  always_ff @(negedge step) begin
    int unsigned block, position;
    logic [1:0] next;
    block = (slot - START) / BLOCK;
    position = (slot - START) % BLOCK;
    next = '0;
    if (slot >= START && block < 3) begin
      if (position == 0) code <= block == 0 ? 6'd32 : block == 1 ? 6'd0 : 6'd63;
      if (position % 2 == 1) next = block == 0 ? 2'd2 : block == 1 ? 2'd1 : 2'd3;
    end
    decided <= coming;
    coming <= next;
    phase <= next;
    dac <= next == 0 ? '0 : trial[next - 1];
    slot <= slot + 1;
  end

  assign out = {code, coming == 0, dac, phase};
endmodule
