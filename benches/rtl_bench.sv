`timescale 1ns/1ps

module rtl_bench;

  localparam int N = 3;
  localparam int BITS = 6;
  localparam int VOTES = 8;
  localparam int TOP = (1 << BITS) - 1;
  localparam int MIDDLE = 1 << (BITS - 1);
  localparam real CENTRE = TOP / 2.0;
  localparam real PERIOD = 1.0;
  localparam real CLOCK_TO_OUTPUT = 0.2;
  localparam real D_VALID = 0.45;
  localparam int LIMIT = 100;
  localparam int TIMEOUT = 150;
  localparam int HOLD = 12;
  localparam real TOLERANCE = 1e-3;

  localparam int EXACT = 0;
  localparam int NOISY = 1;
  localparam int BEYOND = 2;
  localparam int PATTERN = 3;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic [N-1:0]      d = '0;
  logic              cal;
  logic              h;
  logic [N*BITS-1:0] code;
  logic              cal_done;
  logic [N-1:0]      saturated;

  slicer_ctrl #(.N(N), .BITS(BITS), .VOTES(VOTES)) dut (
    .clk(clk), .rst_n(rst_n), .d(d), .cal(cal), .h(h), .code(code),
    .cal_done(cal_done), .saturated(saturated)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator model
  real         offset [N];
  real         step = 1.2;
  real         sigma = 0.0;
  int          kind = EXACT;
  logic [15:0] pattern [N];
  int          slot [N];
  integer      noise_seed = 1;
  integer      line_seed = 7;
  int          edges_since_release = 0;

  // results
  int   failures = 0;
  int   unknown_outputs = 0;
  logic reset_seen = 1'b0;
  int   violations = 0;
  int   decisions = 0;
  int   flipped = 0;

  localparam int RESET_VALUES = 0;
  localparam int CODE_OUTSIDE_SEARCH = 1;
  localparam int H_FELL = 2;
  localparam int CAL_ROSE = 3;
  localparam int DONE_STATE = 4;
  localparam int DONE_FELL = 5;
  localparam int CHANGE_AFTER_DONE = 6;
  localparam int CHECKS = 7;

  function automatic string violation_name(int index);
    case (index)
      RESET_VALUES:        return "outputs not at their reset values while rst_n was low";
      CODE_OUTSIDE_SEARCH: return "a code changed with h high, cal low or cal_done high";
      H_FELL:              return "h fell without a reset";
      CAL_ROSE:            return "cal rose without a reset";
      DONE_STATE:          return "cal_done high with cal high or h low";
      DONE_FELL:           return "cal_done fell without a reset";
      CHANGE_AFTER_DONE:   return "an output changed after cal_done";
      default:             return "unknown check";
    endcase
  endfunction

  function automatic real threshold(real offset_mv, real step_mv, int value, logic half);
    return offset_mv + step_mv * (value + (half ? 0.5 : 0.0) - CENTRE);
  endfunction

  // the code a successive-approximation search without errors settles on
  function automatic int ideal_code(real offset_mv, real step_mv);
    int below = 0;
    for (int value = 0; value <= TOP; value++)
      if (threshold(offset_mv, step_mv, value, 1'b0) < 0.0) below++;
    return below > 0 ? below - 1 : 0;
  endfunction

  function automatic int unknown_bits(logic [N*BITS+N+2:0] outputs);
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  function automatic logic at_reset_values();
    logic ok = cal === 1'b1 && h === 1'b0 && cal_done === 1'b0 && saturated === '0;
    for (int k = 0; k < N; k++)
      ok = ok && code[k*BITS +: BITS] === BITS'(MIDDLE);
    return ok;
  endfunction

  function automatic int value_of(int k);
    return code[k*BITS +: BITS];
  endfunction

  // decisions and monitors, once a cycle
  always @(posedge clk) begin : comparators
    logic [N*BITS-1:0] code_before;
    logic [N-1:0]      saturated_before;
    logic              h_before;
    logic              cal_before;
    logic              done_before;
    logic [N-1:0]      decision;
    logic              in_flight;
    real               residual;

    // decided on the values present before the edge
    code_before = code;
    saturated_before = saturated;
    h_before = h;
    cal_before = cal;
    done_before = cal_done;
    if (rst_n) edges_since_release++;
    else       edges_since_release = 0;
    for (int k = 0; k < N; k++) begin
      if (cal_before === 1'b0)
        decision[k] = $random(line_seed);
      // $isunknown on a concatenation is unreliable in Icarus 13
      else if (^{code_before, h_before, cal_before} === 1'bx)
        decision[k] = 1'b0;
      else begin
        residual = threshold(offset[k], step, code_before[k*BITS +: BITS], h_before);
        decision[k] = 0.0 > residual + sigma * $dist_normal(noise_seed, 0, 1000) / 1000.0;
        decisions++;
        if (decision[k] != 0.0 > residual) flipped++;
      end
    end

    // a decision taken while the trim, h or cal changes is corrupted
    #(CLOCK_TO_OUTPUT);
    for (int k = 0; k < N; k++) begin
      in_flight = code[k*BITS +: BITS] !== code_before[k*BITS +: BITS] || h !== h_before
                  || cal !== cal_before;
      // vote slots count from the last code change, the first window from the second edge
      if (edges_since_release <= 2 || in_flight) slot[k] = 0;
      else if (slot[k] < 15)                     slot[k]++;
      if (kind == PATTERN)  decision[k] = pattern[k][slot[k]];
      else if (in_flight)   decision[k] = ~decision[k];
    end

    // monitors
    if (reset_seen) unknown_outputs += unknown_bits({cal, h, code, cal_done, saturated});
    if (rst_n !== 1'b1) begin
      if (!at_reset_values()) violations |= 1 << RESET_VALUES;
    end else begin
      if (code !== code_before && (h_before !== 1'b0 || cal_before !== 1'b1 || done_before !== 1'b0))
        violations |= 1 << CODE_OUTSIDE_SEARCH;
      if (h_before === 1'b1 && h !== 1'b1) violations |= 1 << H_FELL;
      if (cal_before === 1'b0 && cal !== 1'b0) violations |= 1 << CAL_ROSE;
      if (cal_done === 1'b1 && (cal !== 1'b0 || h !== 1'b1)) violations |= 1 << DONE_STATE;
      if (done_before === 1'b1 && cal_done !== 1'b1) violations |= 1 << DONE_FELL;
      if (done_before === 1'b1 && {code, h, cal, saturated} !== {code_before, h_before, cal_before, saturated_before})
        violations |= 1 << CHANGE_AFTER_DONE;
    end

    #(D_VALID - CLOCK_TO_OUTPUT);
    d = decision;
  end

  always @(negedge clk)
    if (reset_seen) unknown_outputs += unknown_bits({cal, h, code, cal_done, saturated});

  task automatic check_reset(input string name, input string when, inout int case_failures);
    unknown_outputs += unknown_bits({cal, h, code, cal_done, saturated});
    if (!at_reset_values()) begin
      case_failures++;
      $display("%s: outputs not at reset values just after %s (no clock edge yet)", name, when);
    end
  endtask

  // one calibration from a fresh reset; interrupt_after > 0 pulses the reset that many cycles in
  task automatic calibrate(input string name, input int interrupt_after);
    int   cycles = 0;
    int   case_failures = 0;
    int   value;
    int   expected;
    real  residual;
    logic ok;

    violations = 0;
    decisions = 0;
    flipped = 0;
    @(negedge clk);
    #0.13;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.05;
    check_reset(name, "rst_n fell", case_failures);
    repeat (3) @(posedge clk);
    @(negedge clk);
    #0.21;
    rst_n = 1'b1;

    // a reset pulse between two edges, in the middle of the search
    if (interrupt_after > 0) begin
      repeat (interrupt_after) @(posedge clk);
      #0.6;
      rst_n = 1'b0;
      #0.05;
      check_reset(name, "rst_n fell in the search", case_failures);
      #0.2;
      rst_n = 1'b1;
    end

    while (cal_done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge clk);
      #(CLOCK_TO_OUTPUT);
      cycles++;
    end
    if (cal_done !== 1'b1) begin
      case_failures++;
      $display("%s: cal_done did not rise within %0d cycles", name, TIMEOUT);
    end else if (cycles > LIMIT) begin
      case_failures++;
      $display("%s: cal_done rose %0d cycles after the reset release, over %0d", name, cycles, LIMIT);
    end
    repeat (HOLD) @(posedge clk);
    #(CLOCK_TO_OUTPUT);

    for (int k = 0; k < N; k++) begin
      value = value_of(k);
      residual = threshold(offset[k], step, value, h);
      ok = saturated[k] === (value == 0 || value == TOP);
      case (kind)
        EXACT: begin
          expected = ideal_code(offset[k], step);
          ok = ok && value == expected && (residual < 0 ? -residual : residual) <= (0.5 + TOLERANCE) * step;
        end
        NOISY: begin
          expected = ideal_code(offset[k], step);
          ok = ok && (residual < 0 ? -residual : residual) <= (1.0 + TOLERANCE) * step;
        end
        BEYOND: begin
          expected = offset[k] > 0.0 ? 0 : TOP;
          ok = ok && value == expected && saturated[k] === 1'b1;
        end
        default: begin
          // counted in a loop, since $countones inside a comparison miscounts in Icarus 13
          expected = 0;
          for (int slot_index = 1; slot_index <= VOTES; slot_index++)
            expected += pattern[k][slot_index];
          expected = expected > VOTES / 2 ? TOP : 0;
          ok = ok && value == expected;
        end
      endcase
      if (kind == PATTERN)
        $display("%s comparator %0d: pattern %b, code %0d (expected %0d), saturated %b, %s",
                 name, k, pattern[k][10:0], value, expected, saturated[k], ok ? "ok" : "FAILED");
      else
        $display("%s comparator %0d: offset %+8.3f mV, code %2d (ideal %2d), residual %+7.3f mV (%+5.2f step), saturated %b, %s",
                 name, k, offset[k], value, expected, residual, residual / step, saturated[k], ok ? "ok" : "FAILED");
      if (!ok) case_failures++;
    end

    for (int i = 0; i < CHECKS; i++)
      if (violations[i]) begin
        case_failures++;
        $display("%s: %s", name, violation_name(i));
      end
    failures += case_failures;
    if (kind == NOISY)
      $display("%s: noise turned %0d of %0d decisions taken while cal was high", name, flipped, decisions);
    $display("%s: cal_done %0d cycles after the reset release, %0d failed checks", name, cycles, case_failures);
  endtask

  task automatic set_offsets(input real first, input real second, input real third);
    offset[0] = first;
    offset[1] = second;
    offset[2] = third;
  endtask

  initial begin
    for (int k = 0; k < N; k++) begin
      pattern[k] = '0;
      slot[k] = 0;
    end

    // outputs are unknown until the first reset
    repeat (3) @(posedge clk);

    // offsets inside the range, both signs
    kind = EXACT;
    step = 1.2;
    sigma = 0.0;
    set_offsets(5.0, -17.3, 22.1);
    calibrate("inside", 0);

    set_offsets(0.0, 0.02, -0.02);
    calibrate("near zero", 0);

    // on and beside the points where one code hands over to the next
    set_offsets(0.6, 13.801, -24.599);
    calibrate("boundary", 0);

    step = 0.9;
    set_offsets(-7.648, 17.548, -1.352);
    calibrate("boundary, 0.9 mV step", 0);

    step = 1.2;
    set_offsets(36.0, -37.2, 30.7);
    calibrate("far inside", 0);

    // the last offsets the trim can null: code 0 or 63, flagged
    set_offsets(37.8, -39.0, -0.3);
    calibrate("range ends", 0);

    kind = BEYOND;
    set_offsets(45.0, -60.0, -250.0);
    calibrate("beyond", 0);

    set_offsets(250.0, -40.0, 39.2);
    calibrate("beyond, near the ends", 0);

    // input noise of 0.3 step during the search
    kind = NOISY;
    sigma = 0.36;
    noise_seed = 11;
    set_offsets(3.7, -9.1, 0.25);
    calibrate("noisy", 0);

    noise_seed = 23;
    set_offsets(0.6, -13.2, 20.4);
    calibrate("noisy, boundary", 0);

    noise_seed = 37;
    set_offsets(-0.05, 31.0, -36.5);
    calibrate("noisy, wide", 0);

    // fixed vote patterns in the slots after a code change, slot 0 being the decision in flight;
    // they catch a vote window one cycle early, one cycle late, and the tie rule
    kind = PATTERN;
    sigma = 0.0;
    pattern[0] = 16'b0000_0001_1111_0000;
    pattern[1] = 16'b0000_0000_0011_1110;
    pattern[2] = 16'b0000_0110_1010_1011;
    calibrate("vote window", 0);

    // reset pulse in the middle of the search, then a full calibration
    kind = EXACT;
    set_offsets(-4.4, 11.0, 29.9);
    calibrate("reset in search", 30);

    set_offsets(-4.4, 11.0, 29.9);
    calibrate("reset late in search", 67);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
