`timescale 1ns/1ps

// ngspice's d_cosim takes one input and one output vector, each listed MSB first
module slicer_harness (
  input  logic [4:0]  in,   // clk, rst_n, d[2:0]
  output logic [23:0] out   // cal, h, code[17:0], cal_done, saturated (any), symbol[1:0]
);
  logic cal, h, cal_done;
  logic [17:0] code;
  logic [2:0] saturated;
  logic [6:0] prbs = 7'h7f;

  slicer_ctrl #(.N(3)) ctrl (
    .clk(in[4]), .rst_n(in[3]), .recal(1'b0), .d(in[2:0]),
    .cal(cal), .h(h), .code(code), .cal_done(cal_done), .saturated(saturated)
  );

  // PRBS7 line data, two bits a symbol, from the first cycle on; it moves on the falling edge so
  // that every decision sees a settled level
  always @(negedge in[4])
    prbs <= {prbs[4:0], prbs[6] ^ prbs[5], prbs[5] ^ prbs[4]};

  assign out = {cal, h, code, cal_done, |saturated, prbs[1:0]};
endmodule
