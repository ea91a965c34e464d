`timescale 1ns/1ps

module slicer_ctrl #(parameter int N = 3, parameter int BITS = 6, parameter int VOTES = 8) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   recal,
  input  logic [N-1:0]           d,
  output logic                   cal,
  output logic                   h,
  output logic [N*BITS-1:0]      code,
  output logic                   cal_done,
  output logic [N-1:0]           saturated,
  output logic [$clog2(N+1)-1:0] symbol,
  output logic                   symbol_valid,
  output logic                   bubble
);

  // one bit takes VOTES + 3 cycles: the decision in flight, VOTES counted, the majority, the update
  localparam int LAST = VOTES + 2;
  localparam int MAJORITY = VOTES / 2 + 1;
  localparam int SETTLE = 9;
  localparam int LEVEL_BITS = $clog2(N + 1);
  localparam logic [BITS-1:0] MIDDLE = BITS'(1) << (BITS - 1);

  // reset release synchroniser. Its output (settled) drives only a third stage, repeated for each
  // group of registers that it resets (the search, its strobes, the slot ring and the flags, each
  // comparator, the decoder), since one register driving every reset pin leaves too little of the
  // cycle for the recovery time at the slow corner. The copies sample a settled second stage, so
  // they leave reset on the same edge.
  logic [1:0] sync;
  logic       settled;
  logic       reset_n;
  logic       reset_ring_n;
  logic       reset_strobes_n;
  logic       reset_decoder_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign settled = sync[1];

  (* keep *) always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_n <= 1'b0;
    else        reset_n <= settled;

  (* keep *) always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_ring_n <= 1'b0;
    else        reset_ring_n <= settled;

  (* keep *) always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_strobes_n <= 1'b0;
    else        reset_strobes_n <= settled;

  (* keep *) always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_decoder_n <= 1'b0;
    else        reset_decoder_n <= settled;

  // re-calibration request synchroniser (request, then held); while the request is high every
  // register of the search is held at its reset value, and the search starts again when it falls.
  // A third stage is repeated for each group of registers that it clears (the search, the end of
  // the search and the decoder's flags, the slot ring, the strobes, each comparator), since one
  // register driving them all leaves too little of the cycle at the slow corner; keep stops
  // synthesis from merging the copies. The copies sample the settled second stage, never the
  // first, so they cannot part on a metastable request.
  logic request;
  logic held;
  logic restart;
  logic restart_end;
  logic restart_ring;
  logic restart_strobes;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request <= 1'b0;
      held    <= 1'b0;
    end else begin
      request <= recal;
      held    <= request;
    end

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart <= 1'b0;
    else          restart <= held;

  (* keep *) always_ff @(posedge clk or negedge reset_ring_n)
    if (!reset_ring_n) restart_end <= 1'b0;
    else               restart_end <= held;

  (* keep *) always_ff @(posedge clk or negedge reset_ring_n)
    if (!reset_ring_n) restart_ring <= 1'b0;
    else               restart_ring <= held;

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart_strobes <= 1'b0;
    else          restart_strobes <= held;

  // sequence: a one-hot slot ring through the VOTES + 3 cycles of a bit. The slot, the vote window
  // and the update are registers, since 1 ns leaves about two gates at the slow Liberty corner.
  // The ring runs on after the search, while stopped holds the vote counters at zero; nothing that
  // reaches a port reads a slot once the search is over.
  logic [LAST:0]   slot;
  logic [BITS-1:0] trial;
  logic            running;
  logic            searching;
  logic            stopped;
  logic            arming;
  logic            arming_taking;
  logic            arming_setting;
  logic            update;
  logic            deciding;
  logic [BITS-1:0] taking;
  logic [BITS-1:0] setting;

  assign deciding = slot[VOTES + 1];

  always_ff @(posedge clk or negedge reset_ring_n)
    if (!reset_ring_n)     slot <= (LAST + 1)'(1);
    else if (restart_ring) slot <= (LAST + 1)'(1);
    else                   slot <= {slot[LAST-1:0], slot[LAST]};

  // the first trial bit is set by reset, so the first window starts at the release
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trial   <= MIDDLE;
      running <= 1'b1;
    end else if (restart) begin
      trial   <= MIDDLE;
      running <= 1'b1;
    end else if (update) begin
      trial   <= trial >> 1;
      running <= !trial[0];
    end

  // searching is a copy of running for the registers that end the search (cal, h, cal_done,
  // stopped), and comparator[k].searching_here another for each saturated flag, so that no copy
  // drives more than a few gates
  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     searching <= 1'b1;
    else if (restart) searching <= 1'b1;
    else if (update)  searching <= !trial[0];

  // at an update the trial bit takes the majority and the bit below it becomes the next trial;
  // both strobes (taking, setting) are registered a cycle ahead. Each strobe has its own copy of
  // arming, and each comparator its own copy of update (comparator[k].update_here), so that no
  // register of the search drives more than a few gates.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      arming <= 1'b0;
      update <= 1'b0;
    end else begin
      arming <= !restart_ring && running && slot[LAST-2];
      update <= !restart_ring && arming;
    end

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) arming_taking <= 1'b0;
    else          arming_taking <= !restart_ring && running && slot[LAST-2];

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) arming_setting <= 1'b0;
    else          arming_setting <= !restart_ring && running && slot[LAST-2];

  always_ff @(posedge clk or negedge reset_strobes_n)
    if (!reset_strobes_n) begin
      taking  <= '0;
      setting <= '0;
    end else begin
      taking  <= !restart_strobes && arming_taking ? trial : '0;
      setting <= !restart_strobes && arming_setting ? trial >> 1 : '0;
    end

  // stopped rises with cal_done and stops the vote counters
  always_ff @(posedge clk or negedge reset_ring_n)
    if (!reset_ring_n)    stopped <= 1'b0;
    else if (restart_end) stopped <= 1'b0;
    else if (!searching)  stopped <= stopped || slot[SETTLE];

  // the search runs with h low and truncates, leaving each threshold up to a step below zero;
  // h then lifts it by half a step
  always_ff @(posedge clk or negedge reset_ring_n)
    if (!reset_ring_n) begin
      cal      <= 1'b1;
      h        <= 1'b0;
      cal_done <= 1'b0;
    end else if (restart_end) begin
      cal      <= 1'b1;
      h        <= 1'b0;
      cal_done <= 1'b0;
    end else if (!searching) begin
      cal      <= 1'b0;
      h        <= 1'b1;
      cal_done <= cal_done || slot[SETTLE];
    end

  // decisions, registered one cycle after they are taken: once for the search and once for the
  // decoder, to halve the load on each register
  logic [N-1:0] captured;
  logic [N-1:0] sampled;

  (* keep *) always_ff @(posedge clk or negedge reset_decoder_n)
    if (!reset_decoder_n) captured <= '0;
    else                  captured <= d;

  (* keep *) always_ff @(posedge clk or negedge reset_decoder_n)
    if (!reset_decoder_n) sampled <= '0;
    else                  sampled <= d;

  // per comparator: votes, majority, code, each with its own copies of the reset and the request
  for (genvar k = 0; k < N; k++) begin : comparator
    logic                  reset_here_n;
    logic                  restart_here;
    logic                  update_here;
    logic                  searching_here;
    logic                  counting;
    logic [MAJORITY-1:0]   ones;
    logic                  kept;
    logic [BITS-1:0]       value;
    logic                  all_kept;
    logic                  all_cleared;

    (* keep *) always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) reset_here_n <= 1'b0;
      else        reset_here_n <= settled;

    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) restart_here <= 1'b0;
      else               restart_here <= held;

    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) update_here <= 1'b0;
      else               update_here <= !restart_ring && arming;

    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n)     searching_here <= 1'b1;
      else if (restart_here) searching_here <= 1'b1;
      else if (update_here)  searching_here <= !trial[0];

    // the vote window, slots 2 to VOTES, one register for each comparator; the decision in flight
    // at a code change (slot 1) is never counted
    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) counting <= 1'b0;
      else               counting <= !restart_ring && !stopped && (slot[1] || counting && !slot[VOTES]);

    // the votes counted so far as a thermometer code that stops at a majority (ones[i]: more than
    // i ones), so that each bit's next value is one gate deep; a binary counter's carry was not
    // ready within the cycle at the slow corner
    always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) ones <= '0;
      else               ones <= counting ? ones | {ones[MAJORITY-2:0], captured[k]} & {MAJORITY{captured[k]}} : '0;

    // the last vote comes straight from the capture register, which saves a cycle;
    // a tie (VOTES/2 ones) clears the bit. The majority is held three times: for the upper and
    // the lower half of the code, and for the saturation flags (kept).
    logic majority_upper;
    logic majority_lower;
    logic decided_one;

    assign decided_one = ones[MAJORITY-1] || ones[MAJORITY-2] && captured[k];

    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) majority_upper <= 1'b0;
      else if (deciding) majority_upper <= decided_one;

    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) majority_lower <= 1'b0;
      else if (deciding) majority_lower <= decided_one;

    (* keep *) always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) kept <= 1'b0;
      else if (deciding) kept <= decided_one;

    always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n)     value <= MIDDLE;
      else if (restart_here) value <= MIDDLE;
      else                   value <= value & ~taking | {{BITS - BITS / 2{majority_upper}}, {BITS / 2{majority_lower}}} & taking | setting;

    // the code ends at 0 or at the top exactly when every majority was 0, or every one was 1
    always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n) begin
        all_kept    <= 1'b1;
        all_cleared <= 1'b1;
      end else if (restart_here) begin
        all_kept    <= 1'b1;
        all_cleared <= 1'b1;
      end else if (update_here) begin
        all_kept    <= all_kept && kept;
        all_cleared <= all_cleared && !kept;
      end

    always_ff @(posedge clk or negedge reset_here_n)
      if (!reset_here_n)     saturated[k] <= 1'b0;
      else if (restart_here) saturated[k] <= 1'b0;
      else if (!searching_here) saturated[k] <= all_kept || all_cleared;

    assign code[k*BITS +: BITS] = value;
  end

  // decoder: the number of comparators that decided 1 is the level, sent in Gray code (levels 0 to 3
  // of PAM4 as 00, 01, 11, 10), so that a slip to the next level costs one bit. Any code other than
  // a thermometer code raises bubble; its symbol is still the count of ones, so one wrong comparator
  // moves it by one level.
  logic [LEVEL_BITS-1:0] level;
  logic                  thermometer;

  always_comb begin
    level = '0;
    for (int k = 0; k < N; k++)
      level = level + LEVEL_BITS'(sampled[k]);
    thermometer = sampled == N'({N{1'b1}} >> (N - level));
  end

  // symbols are valid from the cycle after cal_done rises and drop with a request
  always_ff @(posedge clk or negedge reset_decoder_n)
    if (!reset_decoder_n) begin
      symbol       <= '0;
      symbol_valid <= 1'b0;
      bubble       <= 1'b0;
    end else begin
      symbol       <= level ^ (level >> 1);
      symbol_valid <= cal_done && !restart_end;
      bubble       <= cal_done && !restart_end && !thermometer;
    end

endmodule
