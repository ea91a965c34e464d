`timescale 1ns/1ps

// ngspice's d_cosim takes one input and one output vector, each listed MSB first
module cal_harness (
  input  logic [3:0] in,   // clk, rst_n, hold_mid, d
  output logic [8:0] out   // cal, h, code[5:0], cal_done
);
  logic cal, h, cal_done;
  logic [5:0] code;
  logic [0:0] saturated;

  slicer_ctrl #(.N(1)) ctrl (
    .clk(in[3]), .rst_n(in[2]), .d(in[0:0]),
    .cal(cal), .h(h), .code(code), .cal_done(cal_done), .saturated(saturated)
  );

  // the untrimmed measurement holds the slice at mid code with its gates on the pins
  assign out = in[1] ? {1'b0, 1'b0, 6'd32, 1'b0} : {cal, h, code, cal_done};
endmodule
