`timescale 1ns/1ps

// Self-checking testbench of rudlo_trim_sar against a threshold model of the analog side.
module tb_rudlo_trim_sar;

  localparam real PERIOD = 250.0;  // 4 MHz tester clock
  localparam real SETTLE = 20.0;   // comparator output delay after release

  // MODEL KINDS
  localparam int THRESHOLD     = 0;  // cmp is 1 up to the balance code
  localparam int STUCK_LOW     = 1;
  localparam int STUCK_HIGH    = 2;
  localparam int LATE          = 3;  // cmp 0 at the MSB decision, then the threshold
  localparam int AFTER_SEARCH  = 4;  // cmp 0 for all five bits, then the threshold
  localparam int MARGINAL_HIGH = 5;  // cmp at the balance code 1 in the search, 0 at the checks
  localparam int MARGINAL_LOW  = 6;  // cmp at the balance code 0 in the search, 1 at the checks

  logic       clk = 1'b0;
  logic       rst_n;                // unknown until the reset edge at 1 ns
  logic       test_en = 1'b0;
  logic       cmp;
  logic [4:0] fuse_code = 5'b10101;
  wire  [4:0] code, result;
  wire        test, cmp_reset, done, valid;

  rudlo_trim_sar dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp), .fuse_code(fuse_code),
    .code(code), .test(test), .cmp_reset(cmp_reset), .result(result), .done(done), .valid(valid)
  );

  wire [13:0] outputs = {valid, done, result, cmp_reset, test, code};

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  int   part = THRESHOLD;
  int   balance = 0;
  logic cmp_state = 1'b0;

  function automatic logic decide(input int at_code, input int decision);
    case (part)
      LATE:          decide = decision == 0 ? 1'b0 : at_code <= balance;
      AFTER_SEARCH:  decide = decision < 5 ? 1'b0 : at_code <= balance;
      MARGINAL_HIGH: decide = at_code == balance ? decision < 5 : at_code < balance;
      MARGINAL_LOW:  decide = at_code == balance ? decision >= 5 : at_code < balance;
      default:       decide = at_code <= balance;
    endcase
  endfunction

  assign cmp = part == STUCK_LOW  ? 1'b0 :
               part == STUCK_HIGH ? 1'b1 : cmp_state;

  // SEQUENCE MONITOR
  bit          tracking = 0;
  bit          pending = 0;
  int          edges, test_edge, done_edge, decisions;
  int          bad_pulses, bad_samples, moved_codes;
  logic [63:0] pulse_edges;           // bit n set when cmp_reset rose at edge n
  realtime     start_time, done_time, last_rise, pulse_start;
  int          tried [0:7];
  logic        answer [0:7];
  int          settle_code, settle_decision;

  task automatic start_monitor;
    tracking    = 1;
    pending     = 0;
    edges       = 0;
    test_edge   = 0;
    done_edge   = 0;
    decisions   = 0;
    bad_pulses  = 0;
    bad_samples = 0;
    moved_codes = 0;
    pulse_edges = '0;
    start_time  = $realtime;
    done_time   = 0;
  endtask

  always @(posedge clk) begin
    last_rise = $realtime;
    if (tracking) begin
      if (cmp_reset !== 1'b0) bad_samples++;
      if (pending && decisions < 8) begin
        if (code !== tried[decisions]) moved_codes++;
        answer[decisions] = cmp;
        decisions++;
        pending = 0;
      end
      edges++;
      #1;
      if (test === 1'b1 && test_edge == 0) test_edge = edges;
      if (done === 1'b1 && done_edge == 0) begin
        done_edge = edges;
        done_time = last_rise;
      end
    end
  end

  always @(posedge cmp_reset) begin
    cmp_state = 1'b0;
    if (tracking) begin
      pulse_start = $realtime;
      if ($realtime != last_rise) bad_pulses++;
      if (edges < 64) pulse_edges[edges] = 1'b1;
    end
  end

  // The model answers SETTLE after release, from the code seen at release.
  always @(negedge cmp_reset) begin
    if (tracking && rst_n === 1'b1) begin
      if ($realtime - pulse_start != PERIOD / 2) bad_pulses++;
      settle_code = code;
      settle_decision = decisions;
      if (decisions < 8) tried[decisions] = code;
      pending = 1;
      #(SETTLE);
      if (cmp_reset === 1'b0) cmp_state = decide(settle_code, settle_decision);
    end
  end

  // CHECKS
  int    passed = 0, failed = 0, case_failed = 0;
  string case_name = "reset_unknowns";

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      case_failed++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = 0;
  endtask

  task automatic end_case;
    $display("case %s: %s", case_name, case_failed == 0 ? "passed" : "failed");
  endtask

  task automatic check_reset_state;
    check(test === 1'b0, "test not 0 in reset");
    check(code === fuse_code, "code not fuse_code in reset");
    check(cmp_reset === 1'b0, "cmp_reset not 0 in reset");
    check(result === 5'd0, "result not 0 in reset");
    check(done === 1'b0, "done not 0 in reset");
    check(valid === 1'b0, "valid not 0 in reset");
  endtask

  // Timing of one whole sequence, and its outcome against a reference search
  // built from the codes and cmp samples the monitor saw.
  task automatic check_sequence;
    int found;
    int expected;
    found = 0;
    check(test_edge == 3, $sformatf("test rose at edge %0d, not 3", test_edge));
    check(done_edge == 12, $sformatf("done rose at edge %0d, not 12", done_edge));
    check(done_time - start_time <= 3000.0,
          $sformatf("done %0.1f ns after test_en", done_time - start_time));
    check(pulse_edges == 64'h0fe0, $sformatf("cmp_reset pulses at edges %b", pulse_edges[15:0]));
    check(bad_pulses == 0, $sformatf("%0d cmp_reset pulses off the clock halves", bad_pulses));
    check(bad_samples == 0, $sformatf("%0d edges with cmp_reset high", bad_samples));
    check(moved_codes == 0, $sformatf("%0d codes moved within a decision", moved_codes));
    check(decisions == 7, $sformatf("%0d decisions, not 7", decisions));
    for (int i = 0; i < 5; i++) begin
      expected = found | (16 >> i);
      check(tried[i] == expected, $sformatf("trial %0d at code %0d, not %0d", i, tried[i], expected));
      if (answer[i] === 1'b1) found = expected;
    end
    expected = found == 0 ? 0 : found - 1;
    check(tried[5] == expected, $sformatf("low check at code %0d, not %0d", tried[5], expected));
    expected = found >= 30 ? 31 : found + 2;
    check(tried[6] == expected, $sformatf("high check at code %0d, not %0d", tried[6], expected));
    check(result === found[4:0], $sformatf("result %0d, search gave %0d", result, found));
    check(valid === (answer[5] === 1'b1 && answer[6] === 1'b0 && found != 31),
          $sformatf("valid %b against checks %b %b at result %0d", valid, answer[5], answer[6], found));
    check(done === 1'b1 && test === 1'b1, "done or test low after the sequence");
    check(code === result, $sformatf("code %0d held after done, result %0d", code, result));
  endtask

  task automatic start_search(input real offset);
    @(posedge clk);
    #(offset);
    test_en = 1'b1;
    start_monitor;
  endtask

  task automatic run_search(input real offset);
    start_search(offset);
    repeat (13) @(posedge clk);
    #2;
    check_sequence;
  endtask

  task automatic stop_search;
    @(posedge clk);
    #60;
    test_en = 1'b0;
    tracking = 0;
    repeat (2) @(posedge clk);
    #2;
    check(test === 1'b1, "test fell before the third edge after test_en fell");
    @(posedge clk);
    #2;
    check(test === 1'b0, "test still 1 three edges after test_en fell");
    check(done === 1'b0, "done still 1 in idle");
    check(code === fuse_code, "code not fuse_code in idle");
    @(negedge clk);
    check(cmp_reset === 1'b0, "cmp_reset high in idle");
  endtask

  task automatic expect_outcome(input int want_result, input bit want_valid);
    check(result === want_result[4:0], $sformatf("result %0d, expected %0d", result, want_result));
    check(valid === want_valid, $sformatf("valid %b, expected %b", valid, want_valid));
  endtask

  task automatic search_case(input string name, input int kind, input int code_at_balance,
                             input int want_result, input bit want_valid);
    begin_case(name);
    part = kind;
    balance = code_at_balance;
    run_search(60.0);
    expect_outcome(want_result, want_valid);
    if (valid === 1'b1)
      check(int'(result) >= balance - 1 && int'(result) <= balance + 1,
            $sformatf("valid result %0d more than one code from %0d", result, balance));
    stop_search;
    end_case;
  endtask

  // CASES
  int unknowns;

  initial begin
    // OUTPUTS AFTER RESET
    // A variable initialised to 0 gives no negedge, so reset is driven as an
    // edge from the unknown power-up state.
    #1;
    rst_n = 1'b0;
    #1;
    unknowns = 0;
    for (int i = 0; i < 14; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    $display("reset unknowns: %0d", unknowns);
    check(unknowns == 0, $sformatf("%0d output bits unknown after reset", unknowns));
    check_reset_state;
    #198;
    rst_n = 1'b1;
    #1;
    unknowns = 0;
    for (int i = 0; i < 14; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    check(unknowns == 0, $sformatf("%0d output bits unknown after reset release", unknowns));
    end_case;

    // FUSE CODE IN MISSION MODE
    begin_case("fuse_code_passthrough");
    repeat (2) @(posedge clk);
    for (int value = 0; value < 32; value++) begin
      fuse_code = value;
      #1;
      check(code === fuse_code && test === 1'b0, $sformatf("code %0d with fuse_code %0d", code, value));
      @(posedge clk);
      #1;
      check(code === fuse_code, $sformatf("code %0d after an edge, fuse_code %0d", code, value));
    end
    fuse_code = 5'b10101;
    end_case;

    // EVERY BALANCE CODE
    for (int k = 0; k < 32; k++)
      search_case($sformatf("threshold_k%02d", k), THRESHOLD, k, k, k < 31);

    // MISSING TONE
    search_case("stuck_low", STUCK_LOW, 0, 0, 0);
    search_case("stuck_high", STUCK_HIGH, 0, 31, 0);

    // LATE TONE
    search_case("late_tone_k09", LATE, 9, 9, 1);
    search_case("late_tone_k16", LATE, 16, 15, 1);
    search_case("late_tone_k20", LATE, 20, 15, 0);
    search_case("late_tone_k31", LATE, 31, 15, 0);
    search_case("tone_after_search_k01", AFTER_SEARCH, 1, 0, 1);
    search_case("tone_after_search_k20", AFTER_SEARCH, 20, 0, 0);

    // PART AT THE COMPARATOR THRESHOLD
    search_case("marginal_high_k01", MARGINAL_HIGH, 1, 1, 1);
    search_case("marginal_low_k01", MARGINAL_LOW, 1, 0, 1);
    search_case("marginal_high_k05", MARGINAL_HIGH, 5, 5, 1);
    search_case("marginal_low_k05", MARGINAL_LOW, 5, 4, 1);
    search_case("marginal_high_k16", MARGINAL_HIGH, 16, 16, 1);
    search_case("marginal_low_k16", MARGINAL_LOW, 16, 15, 1);
    search_case("marginal_high_k30", MARGINAL_HIGH, 30, 30, 1);
    search_case("marginal_low_k30", MARGINAL_LOW, 30, 29, 1);
    search_case("marginal_low_k00", MARGINAL_LOW, 0, 0, 1);
    // Both checks pass at code 31, and only the range rule rejects it.
    search_case("marginal_high_k31", MARGINAL_HIGH, 31, 31, 0);
    // The search never samples code 0, so only the check sees it; cmp 0 there
    // puts the balance below the trim range.
    search_case("marginal_high_k00", MARGINAL_HIGH, 0, 0, 0);

    // DONE BY EDGE COUNT
    begin_case("done_edge_count_early");
    part = THRESHOLD;
    balance = 11;
    run_search(1.0);
    expect_outcome(11, 1);
    stop_search;
    end_case;

    begin_case("done_edge_count_late");
    run_search(PERIOD - 1.0);
    expect_outcome(11, 1);
    stop_search;
    end_case;

    // RESET IN THE MIDDLE OF A SEQUENCE
    begin_case("reset_mid_sequence");
    part = THRESHOLD;
    balance = 12;
    start_search(60.0);
    repeat (7) @(posedge clk);
    #60;
    rst_n = 1'b0;
    tracking = 0;
    #1;
    check_reset_state;
    repeat (2) @(posedge clk);
    #1;
    check_reset_state;
    #60;
    rst_n = 1'b1;
    start_monitor;
    repeat (13) @(posedge clk);
    #2;
    check_sequence;
    expect_outcome(12, 1);
    stop_search;
    end_case;

    // RETURN TO IDLE AND RESTART
    begin_case("return_to_idle");
    balance = 7;
    run_search(60.0);
    stop_search;
    expect_outcome(7, 1);
    repeat (5) @(posedge clk);
    #1;
    expect_outcome(7, 1);
    balance = 22;
    start_search(60.0);
    repeat (3) @(posedge clk);
    #2;
    check(test === 1'b1 && result === 5'd0 && valid === 1'b0, "result or valid not cleared at restart");
    repeat (10) @(posedge clk);
    #2;
    check_sequence;
    expect_outcome(22, 1);
    stop_search;
    end_case;

    // TEST_EN DROPPED DURING THE SEARCH
    begin_case("abort_mid_search");
    balance = 12;
    start_search(60.0);
    repeat (8) @(posedge clk);
    #60;
    test_en = 1'b0;
    repeat (3) @(posedge clk);
    #2;
    check(test === 1'b0 && code === fuse_code, "test or code not back to idle");
    repeat (10) @(posedge clk);
    #2;
    check(done_edge == 0 && done === 1'b0, "done rose after test_en fell");
    check(valid === 1'b0, "valid set by an aborted search");
    tracking = 0;
    run_search(60.0);
    expect_outcome(12, 1);
    stop_search;
    end_case;

    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
