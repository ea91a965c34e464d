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
  // edges from rst_n's rise, or from recal's, to the registers that it releases or clears: two
  // synchroniser stages, then the copy that drives each group
  localparam int SYNCHRONISER = 3;
  localparam int TIMEOUT = 150;
  localparam int HOLD = 12;
  localparam real TOLERANCE = 1e-3;

  localparam int EXACT = 0;
  localparam int NOISY = 1;
  localparam int BEYOND = 2;
  localparam int PATTERN = 3;

  localparam int CODES = 1 << N;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              recal = 1'b0;
  logic [N-1:0]      d = '0;
  logic              cal;
  logic              h;
  logic [N*BITS-1:0] code;
  logic              cal_done;
  logic [N-1:0]      saturated;
  logic [1:0]        symbol;
  logic              symbol_valid;
  logic              bubble;

  slicer_ctrl #(.N(N), .BITS(BITS), .VOTES(VOTES)) dut (
    .clk(clk), .rst_n(rst_n), .recal(recal), .d(d), .cal(cal), .h(h), .code(code),
    .cal_done(cal_done), .saturated(saturated), .symbol(symbol), .symbol_valid(symbol_valid),
    .bubble(bubble)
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
  int   symbols_checked = 0;
  int   seen [CODES];
  logic [N-1:0] decided_before = '0;
  logic [SYNCHRONISER:0] asked = '0;

  localparam int RESET_VALUES = 0;
  localparam int CODE_OUTSIDE_SEARCH = 1;
  localparam int H_FELL = 2;
  localparam int CAL_ROSE = 3;
  localparam int DONE_STATE = 4;
  localparam int DONE_FELL = 5;
  localparam int CHANGE_AFTER_DONE = 6;
  localparam int REQUEST_VALUES = 7;
  localparam int VALID_RULE = 8;
  localparam int WRONG_SYMBOL = 9;
  localparam int CHECKS = 10;

  function automatic string violation_name(int index);
    case (index)
      RESET_VALUES:        return "outputs not at their reset values while rst_n was low";
      CODE_OUTSIDE_SEARCH: return "a code changed with h high, cal low or cal_done high";
      H_FELL:              return "h fell without a reset";
      CAL_ROSE:            return "cal rose without a reset";
      DONE_STATE:          return "cal_done high with cal high or h low";
      DONE_FELL:           return "cal_done fell without a reset";
      CHANGE_AFTER_DONE:   return "an output changed after cal_done";
      REQUEST_VALUES:      return "outputs not at their reset values once a request has passed the synchroniser";
      VALID_RULE:          return "symbol_valid not high exactly while cal_done stayed high over an edge";
      WRONG_SYMBOL:        return "a symbol or bubble flag that does not match the decisions";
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

  // {bubble, symbol} for the decisions d[2:0], Gray coded; a bubble keeps the count of ones
  function automatic logic [2:0] expected_word(logic [N-1:0] decisions);
    case (decisions)
      3'b000:         return 3'b0_00;
      3'b001:         return 3'b0_01;
      3'b011:         return 3'b0_11;
      3'b111:         return 3'b0_10;
      3'b010, 3'b100: return 3'b1_01;
      3'b101, 3'b110: return 3'b1_11;
      default:        return 3'bxxx;
    endcase
  endfunction

  function automatic int unknown_bits(logic [N*BITS+N+6:0] outputs);
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  // a request restarts the search, so symbols may stay as they were
  function automatic logic at_restart_values();
    logic ok = cal === 1'b1 && h === 1'b0 && cal_done === 1'b0 && saturated === '0
               && symbol_valid === 1'b0 && bubble === 1'b0;
    for (int k = 0; k < N; k++)
      ok = ok && code[k*BITS +: BITS] === BITS'(MIDDLE);
    return ok;
  endfunction

  function automatic logic at_reset_values();
    logic ok = cal === 1'b1 && h === 1'b0 && cal_done === 1'b0 && saturated === '0
               && symbol === '0 && symbol_valid === 1'b0 && bubble === 1'b0;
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
    logic              restarting;
    logic [N-1:0]      earlier;
    logic [2:0]        word;
    logic [N-1:0]      decision;
    logic              in_flight;
    real               residual;

    // decided on the values present before the edge
    code_before = code;
    saturated_before = saturated;
    h_before = h;
    cal_before = cal;
    done_before = cal_done;
    earlier = decided_before;
    word = expected_word(earlier);
    decided_before = d;
    asked = {asked[SYNCHRONISER-1:0], recal === 1'b1};
    restarting = asked[SYNCHRONISER];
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
      if (edges_since_release <= SYNCHRONISER || in_flight) slot[k] = 0;
      else if (slot[k] < 15)                     slot[k]++;
      if (kind == PATTERN)  decision[k] = pattern[k][slot[k]];
      else if (in_flight)   decision[k] = ~decision[k];
    end

    // monitors
    if (reset_seen) unknown_outputs += unknown_bits({cal, h, code, cal_done, saturated, symbol, symbol_valid, bubble});
    if (rst_n !== 1'b1) begin
      if (!at_reset_values()) violations |= 1 << RESET_VALUES;
    end else if (restarting) begin
      if (!at_restart_values()) violations |= 1 << REQUEST_VALUES;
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

    // decoder: valid from the edge after cal_done rises, and each valid symbol is the one for the
    // decisions captured at the edge before
    if (rst_n === 1'b1 && reset_seen) begin
      if (symbol_valid !== (done_before === 1'b1 && cal_done === 1'b1)) violations |= 1 << VALID_RULE;
      if (symbol_valid === 1'b1) begin
        if ({bubble, symbol} !== word) violations |= 1 << WRONG_SYMBOL;
        seen[earlier]++;
        symbols_checked++;
      end else if (bubble !== 1'b0) begin
        violations |= 1 << WRONG_SYMBOL;
      end
    end

    #(D_VALID - CLOCK_TO_OUTPUT);
    d = decision;
  end

  always @(negedge clk)
    if (reset_seen) unknown_outputs += unknown_bits({cal, h, code, cal_done, saturated, symbol, symbol_valid, bubble});

  task automatic check_reset(input string name, input string when, inout int case_failures);
    unknown_outputs += unknown_bits({cal, h, code, cal_done, saturated, symbol, symbol_valid, bubble});
    if (!at_reset_values()) begin
      case_failures++;
      $display("%s: outputs not at reset values just after %s (no clock edge yet)", name, when);
    end
  endtask

  // a request between two edges, held for the given number of edges; it returns once the
  // synchronised request has gone, SYNCHRONISER edges after recal fell

  task automatic request(input int edges);
    #0.6;
    recal = 1'b1;
    repeat (edges) @(posedge clk);
    #0.35;
    recal = 1'b0;
    repeat (SYNCHRONISER) @(posedge clk);
    #(CLOCK_TO_OUTPUT);
  endtask

  // waits for cal_done, then checks the codes, the flags and the monitors
  task automatic finish(input string name, input int cycles, inout int case_failures);
    int   value;
    int   expected;
    real  residual;
    logic ok;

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
      $display("%s: cal_done rose %0d cycles after the release, over %0d", name, cycles, LIMIT);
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

    if (symbol_valid !== 1'b1) begin
      case_failures++;
      $display("%s: symbol_valid low %0d cycles after cal_done", name, HOLD);
    end

    for (int i = 0; i < CHECKS; i++)
      if (violations[i]) begin
        case_failures++;
        $display("%s: %s", name, violation_name(i));
      end
    failures += case_failures;
    if (kind == NOISY)
      $display("%s: noise turned %0d of %0d decisions taken while cal was high", name, flipped, decisions);
    $display("%s: cal_done %0d cycles after the release or the request's fall, %0d failed checks", name, cycles,
             case_failures);
  endtask

  // one calibration from a fresh reset; interrupt_after > 0 pulses the reset that many cycles in,
  // request_after > 0 raises recal that many cycles in, for request_edges edges
  task automatic calibrate(input string name, input int interrupt_after, input int request_after = 0,
                           input int request_edges = 1);
    int case_failures = 0;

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

    if (request_after > 0) begin
      repeat (request_after) @(posedge clk);
      request(request_edges);
      finish(name, SYNCHRONISER, case_failures);
    end else begin
      finish(name, 0, case_failures);
    end
  endtask

  // a request while the slicer decodes: symbols turn invalid, and the search runs again from
  // reset values against the offsets now set
  task automatic recalibrate(input string name, input int request_edges);
    int case_failures = 0;

    violations = 0;
    decisions = 0;
    flipped = 0;
    @(posedge clk);
    if (symbol_valid !== 1'b1 || cal_done !== 1'b1) begin
      case_failures++;
      $display("%s: not decoding before the request", name);
    end
    request(request_edges);
    finish(name, SYNCHRONISER, case_failures);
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
    for (int value = 0; value < CODES; value++)
      seen[value] = 0;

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

    // re-calibration requests in the search, one edge long and held
    set_offsets(-21.5, 6.3, 0.9);
    calibrate("request in search", 30, 30, 1);

    set_offsets(14.2, -2.6, -33.0);
    calibrate("held request late in search", 50, 60, 7);

    // requests around the last bit's update, the fall of cal and the rise of cal_done
    for (int cycle = 64; cycle <= 79; cycle++) begin
      set_offsets(-9.0 + cycle / 10.0, 18.4, -27.7);
      calibrate($sformatf("request at cycle %0d", cycle), 0, cycle, 1);
    end

    // requests while decoding, against new offsets
    set_offsets(33.3, -12.1, 7.7);
    recalibrate("request while decoding", 1);

    set_offsets(-0.7, 25.9, -38.9);
    recalibrate("held request while decoding", 20);

    kind = BEYOND;
    set_offsets(80.0, -80.0, 120.0);
    recalibrate("request while decoding, beyond", 2);

    kind = EXACT;
    set_offsets(2.2, -3.3, 4.4);
    recalibrate("request after saturation", 1);

    // every decision code, bubbles included, decoded at least once
    for (int value = 0; value < CODES; value++)
      if (seen[value] == 0) begin
        failures++;
        $display("decoder: decisions %03b never decoded", value);
      end
    $display("decoder: %0d symbols checked, %0d with a bubble", symbols_checked,
             seen[2] + seen[4] + seen[5] + seen[6]);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
