`timescale 1ns/1ps
`include "search.sv"

// ngspice's d_cosim takes one input and one output vector, each listed MSB first
module model_harness (
  input  logic [4:0] in,   // clk, step, d[2:0]
  output logic [7:0] out   // dac[4:0], symbol[2:0]
);
  localparam int BITS = 5;
  localparam int START = 4;
  localparam int BLOCK = 12;

  // symbols: idle, the trials of six searches (comparator 2, 1 and 0, each after a 0 and after a 1),
  // and a conditioning level far below (dac code 0) or far above (the top code)
  localparam logic [2:0] IDLE = 3'd0, UPPER0 = 3'd1, UPPER1 = 3'd2, MIDDLE0 = 3'd3, MIDDLE1 = 3'd4,
                         LOWER0 = 3'd5, LOWER1 = 3'd6, FAR = 3'd7;

  logic clk, step;
  logic [2:0] d;
  assign {clk, step, d} = in;

  int unsigned     slot = 0;
  logic            begun = 1'b0;
  logic [2:0]      coming = IDLE;
  logic [2:0]      decided = IDLE;
  logic [BITS-1:0] dac = BITS'(1) << (BITS - 1);
  logic [2:0]      phase = IDLE;

  logic [BITS-1:0] trial [6];
  logic [5:0]      finished;
  logic [5:0]      outcome;

  assign outcome = {d[0], d[0], d[1], d[1], d[2], d[2]};

  for (genvar k = 0; k < 6; k++) begin : searches
    search #(.BITS(BITS)) threshold (
      .clk(clk), .start(!begun), .take(decided == 3'(k + 1)), .decision(outcome[k]),
      .trial(trial[k]), .finished(finished[k])
    );
  end

  always_ff @(posedge clk)
    begun <= 1'b1;

  // symbols change on the bench's step clock, 0.4 period after each rising edge. In each block of
  // twelve, every trial after a 1 follows far above and every trial after a 0 far below, so that the
  // history holds even where a threshold lies far from the model's
  always_ff @(negedge step) begin
    logic [2:0] next;
    logic [BITS-1:0] level;
    next = IDLE;
    level = BITS'(1) << (BITS - 1);
    if (slot >= START && slot < START + BLOCK * BITS) begin
      case ((slot - START) % BLOCK)
        1: next = UPPER1;
        3: next = MIDDLE1;
        5: next = LOWER1;
        7: next = LOWER0;
        9: next = MIDDLE0;
        11: next = UPPER0;
        default: begin next = FAR; level = (slot - START) % BLOCK < 6 ? '1 : '0; end
      endcase
      if (next != FAR) level = trial[next - 1];
    end
    slot <= slot + 1;
    decided <= coming;
    coming <= next;
    dac <= level;
    phase <= next;
  end

  assign out = {dac, phase};
endmodule
