// successive approximation on a bench DAC code: a trial decided 0 (input below the threshold)
// keeps its bit. The trial codes run from 1 to 2^BITS - 1, so a search that never sees a 1 ends on
// the top code and one that never sees a 0 on code 1, the two edges of its window.
module search #(parameter int BITS = 8) (
  input  logic            clk,
  input  logic            start,
  input  logic            take,
  input  logic            decision,
  output logic [BITS-1:0] trial,
  output logic            finished
);
  logic [BITS-1:0] kept = '0;
  logic [BITS-1:0] probe = '0;

  always_ff @(posedge clk)
    if (start) begin
      kept  <= '0;
      probe <= BITS'(1) << (BITS - 1);
    end else if (take && probe != '0) begin
      if (!decision) kept <= kept | probe;
      probe <= probe >> 1;
    end

  assign trial = kept | probe;
  assign finished = probe == '0;
endmodule
