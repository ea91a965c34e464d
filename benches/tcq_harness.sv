`timescale 1ns/1ps
`include "search.sv"

// ngspice's d_cosim takes one input and one output vector, each listed MSB first
module tcq_harness (
  input  logic [2:0]  in,   // clk, step, d
  output logic [23:0] out   // far, high, trial of search 1 [9:0], trial of search 2 [9:0], phase[1:0]
);
  localparam int BITS = 10;
  localparam int START = 2;
  localparam int BLOCK = 2 * BITS;

  logic clk, step, d;
  assign {clk, step, d} = in;

  // symbols: 0 a conditioning level (far below, or far above for search 2), k = 1, 2 a trial of
  // search k; search 1 finds the threshold after a 0, search 2 the threshold after a 1
  int unsigned     slot = 0;
  logic            begun = 1'b0;
  logic [1:0]      coming = '0;
  logic [1:0]      decided = '0;
  logic            high = 1'b0;
  logic [BITS-1:0] trial [2];
  logic [1:0]      finished;

  for (genvar k = 0; k < 2; k++) begin : searches
    search #(.BITS(BITS)) after (
      .clk(clk), .start(!begun), .take(decided == 2'(k + 1)), .decision(d),
      .trial(trial[k]), .finished(finished[k])
    );
  end

  always_ff @(posedge clk)
    begun <= 1'b1;

  // symbols change on the step clock, 0.4 period after each rising edge; each trial follows a
  // conditioning symbol. Once both searches end, the trials hold the codes just below the two
  // thresholds, and the deck takes over the input for the timed decisions
  always_ff @(negedge step) begin
    int unsigned block, position;
    logic [1:0] next;
    block = (slot - START) / BLOCK;
    position = (slot - START) % BLOCK;
    next = '0;
    if (slot >= START && block < 2 && position % 2 == 1) next = 2'(block + 1);
    decided <= coming;
    coming <= next;
    high <= slot >= START + BLOCK && slot < START + 2 * BLOCK;
    slot <= slot + 1;
  end

  assign out = {coming == 0, high, trial[0], trial[1], coming};
endmodule
