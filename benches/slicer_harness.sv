`timescale 1ns/1ps

// ngspice's d_cosim takes one input and one output vector, each listed MSB first, and serves
// vectors of at most 32 bits
module slicer_harness (
  input  logic [4:0]  in,   // clk, rst_n, d[2:0]
  output logic [24:0] out   // cal, h, code[17:0], cal_done, saturated (any), stretch, symbol[1:0]
);
  localparam int CHECKED = 64;   // prbs symbols checked after cal_done (meas/pam4.py)
  localparam int STRETCH = 16;   // then levels 0 and 3 alternating, every comparator toggling

  logic cal, h, cal_done;
  logic [17:0] code;
  logic [2:0] saturated;
  logic [6:0] prbs = 7'h7f;
  logic [6:0] sent = '0;         // symbols sent since cal_done, held at the stretch's end
  logic stretch = 1'b0;
  logic top = 1'b0;

  slicer_ctrl #(.N(3)) ctrl (
    .clk(in[4]), .rst_n(in[3]), .recal(1'b0), .d(in[2:0]),
    .cal(cal), .h(h), .code(code), .cal_done(cal_done), .saturated(saturated)
  );

  // PRBS7 line data, two bits a symbol, from the first cycle on; it moves on the falling edge so
  // that every decision sees a settled level. cal_done rises on a rising edge, so the symbol set
  // at the falling edge after it is the first one checked; the stretch follows the checked
  // symbols, then the line goes back to the prbs
  always @(negedge in[4]) begin
    prbs <= {prbs[4:0], prbs[6] ^ prbs[5], prbs[5] ^ prbs[4]};
    if (cal_done && sent != 7'(CHECKED + STRETCH))
      sent <= sent + 7'd1;
    stretch <= cal_done && sent >= 7'(CHECKED) && sent < 7'(CHECKED + STRETCH);
    top <= !top;
  end

  assign out = {cal, h, code, cal_done, |saturated, stretch, stretch ? {top, top} : prbs[1:0]};
endmodule
