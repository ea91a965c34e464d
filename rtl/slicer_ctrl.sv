`timescale 1ns/1ps

module slicer_ctrl #(parameter int N = 3, parameter int BITS = 6, parameter int VOTES = 8) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [N-1:0]    d,
  output logic            cal,
  output logic            h,
  output logic [N*BITS-1:0] code,
  output logic            cal_done,
  output logic [N-1:0]    saturated
);

  // one bit takes VOTES + 3 cycles: the decision in flight, VOTES counted, the majority, the update
  localparam int LAST = VOTES + 2;
  localparam int PHASE_BITS = $clog2(LAST + 1);
  localparam int COUNT_BITS = $clog2(VOTES);
  localparam int SETTLE = 9;

  // reset release synchroniser
  logic [1:0] sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // sequence
  logic [PHASE_BITS-1:0] phase;
  logic [BITS-1:0]       trial;
  logic                  searching;
  logic                  update;
  logic                  counting;
  logic                  deciding;

  assign searching = |trial;
  assign update    = searching && phase == PHASE_BITS'(LAST);
  assign counting  = phase >= PHASE_BITS'(2) && phase <= PHASE_BITS'(VOTES);
  assign deciding  = phase == PHASE_BITS'(VOTES + 1);

  // the first trial bit is set by reset, so the first window starts at the release
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= '0;
      trial <= BITS'(1) << (BITS - 1);
    end else if (update) begin
      phase <= '0;
      trial <= trial >> 1;
    end else if (!cal_done) begin
      phase <= phase + 1'b1;
    end

  // the search runs with h low and truncates, leaving each threshold up to a step below zero;
  // h then lifts it by half a step
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal      <= 1'b1;
      h        <= 1'b0;
      cal_done <= 1'b0;
    end else if (!searching) begin
      cal      <= 1'b0;
      h        <= 1'b1;
      cal_done <= cal_done || phase == PHASE_BITS'(SETTLE);
    end

  // per comparator: capture, votes, majority, code
  for (genvar k = 0; k < N; k++) begin : comparator
    logic                  captured;
    logic [COUNT_BITS-1:0] ones;
    logic                  majority;
    logic [BITS-1:0]       value;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) captured <= 1'b0;
      else          captured <= d[k];

    // the decision in flight at a code change (phase 1) is never counted
    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)      ones <= '0;
      else if (counting) ones <= ones + captured;
      else               ones <= '0;

    // the last vote comes straight from the capture register, which saves a cycle;
    // a tie (VOTES/2 ones) clears the bit
    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)      majority <= 1'b0;
      else if (deciding) majority <= ({1'b0, ones} + captured) > (COUNT_BITS + 1)'(VOTES / 2);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)    value <= BITS'(1) << (BITS - 1);
      else if (update) value <= (value & ~trial) | (majority ? trial : '0) | (trial >> 1);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)        saturated[k] <= 1'b0;
      else if (!searching) saturated[k] <= value == '0 || value == '1;

    assign code[k*BITS +: BITS] = value;
  end

endmodule
