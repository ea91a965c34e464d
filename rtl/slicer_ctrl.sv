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
  localparam int COUNT_BITS = $clog2(VOTES);
  localparam int SETTLE = 9;
  localparam int LEVEL_BITS = $clog2(N + 1);
  localparam logic [BITS-1:0] MIDDLE = BITS'(1) << (BITS - 1);

  // reset release synchroniser
  logic [1:0] sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // re-calibration request synchroniser; while the request is high every register of the search
  // is held at its reset value, and the search starts again when it falls. Its second stage is
  // repeated for each group of registers that it clears (the slot ring, the search, the strobes,
  // each comparator), since one register driving them all leaves too little of the cycle at the
  // slow corner; keep stops synthesis from merging the copies.
  logic request;
  logic restart;
  logic restart_ring;
  logic restart_strobes;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) request <= 1'b0;
    else          request <= recal;

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart <= 1'b0;
    else          restart <= request;

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart_ring <= 1'b0;
    else          restart_ring <= request;

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart_strobes <= 1'b0;
    else          restart_strobes <= request;

  // sequence: a one-hot slot ring through the VOTES + 3 cycles of a bit. The slot, the vote window
  // and the update are registers, since 1 ns leaves about two gates at the slow Liberty corner.
  logic [LAST:0]   slot;
  logic [BITS-1:0] trial;
  logic            running;
  logic            stopped;
  logic            arming;
  logic            update;
  logic            deciding;
  logic [BITS-1:0] taking;
  logic [BITS-1:0] setting;

  assign deciding = slot[VOTES + 1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          slot <= (LAST + 1)'(1);
    else if (restart_ring) slot <= (LAST + 1)'(1);
    else if (!stopped)     slot <= {slot[LAST-1:0], slot[LAST]};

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

  // at an update the trial bit takes the majority and the bit below it becomes the next trial;
  // both strobes (taking, setting) are registered a cycle ahead
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      arming   <= 1'b0;
      update   <= 1'b0;
      taking   <= '0;
      setting  <= '0;
    end else begin
      arming   <= !restart_ring && running && slot[LAST-2];
      update   <= !restart_ring && arming;
      taking   <= !restart_strobes && arming ? trial : '0;
      setting  <= !restart_strobes && arming ? trial >> 1 : '0;
    end

  // the ring stops with cal_done; stopped is a copy of it for the ring alone
  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)      stopped <= 1'b0;
    else if (restart)  stopped <= 1'b0;
    else if (!running) stopped <= stopped || slot[SETTLE];

  // the search runs with h low and truncates, leaving each threshold up to a step below zero;
  // h then lifts it by half a step
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal      <= 1'b1;
      h        <= 1'b0;
      cal_done <= 1'b0;
    end else if (restart) begin
      cal      <= 1'b1;
      h        <= 1'b0;
      cal_done <= 1'b0;
    end else if (!running) begin
      cal      <= 1'b0;
      h        <= 1'b1;
      cal_done <= cal_done || slot[SETTLE];
    end

  // decisions, registered one cycle after they are taken: once for the search and once for the
  // decoder, to halve the load on each register
  logic [N-1:0] captured;
  logic [N-1:0] sampled;

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) captured <= '0;
    else          captured <= d;

  (* keep *) always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sampled <= '0;
    else          sampled <= d;

  // per comparator: votes, majority, code
  for (genvar k = 0; k < N; k++) begin : comparator
    logic                  restart_here;
    logic                  counting;
    logic [COUNT_BITS-1:0] ones;
    logic                  majority;
    logic [BITS-1:0]       value;
    logic                  all_kept;
    logic                  all_cleared;

    (* keep *) always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) restart_here <= 1'b0;
      else          restart_here <= request;

    // the vote window, slots 2 to VOTES, one register for each comparator; the decision in flight
    // at a code change (slot 1) is never counted
    (* keep *) always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) counting <= 1'b0;
      else          counting <= !restart_ring && (slot[1] || counting && !slot[VOTES]);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)      ones <= '0;
      else if (counting) ones <= ones + captured[k];
      else               ones <= '0;

    // the last vote comes straight from the capture register, which saves a cycle;
    // a tie (VOTES/2 ones) clears the bit
    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)      majority <= 1'b0;
      else if (deciding) majority <= ({1'b0, ones} + captured[k]) > (COUNT_BITS + 1)'(VOTES / 2);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)          value <= MIDDLE;
      else if (restart_here) value <= MIDDLE;
      else                   value <= (value & ~taking) | (majority ? taking : '0) | setting;

    // the code ends at 0 or at the top exactly when every majority was 0, or every one was 1
    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        all_kept    <= 1'b1;
        all_cleared <= 1'b1;
      end else if (restart_here) begin
        all_kept    <= 1'b1;
        all_cleared <= 1'b1;
      end else if (update) begin
        all_kept    <= all_kept && majority;
        all_cleared <= all_cleared && !majority;
      end

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)          saturated[k] <= 1'b0;
      else if (restart_here) saturated[k] <= 1'b0;
      else if (!running)     saturated[k] <= all_kept || all_cleared;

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
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      symbol       <= '0;
      symbol_valid <= 1'b0;
      bubble       <= 1'b0;
    end else begin
      symbol       <= level ^ (level >> 1);
      symbol_valid <= cal_done && !restart;
      bubble       <= cal_done && !restart && !thermometer;
    end

endmodule
