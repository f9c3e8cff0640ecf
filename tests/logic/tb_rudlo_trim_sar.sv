`timescale 1ns/1ps

// Self-checking testbench of rudlo_trim_sar against behavioural models of the tester and the analog side.
module tb_rudlo_trim_sar;

  localparam real PERIOD    = 250.0;  // 4 MHz tester clock
  localparam real SETTLE    = 20.0;   // comparator output delay after release
  localparam int  EDGES     = 22;     // edges watched in one sequence
  localparam int  DECISIONS = 14;     // 5 + 2 in each phase
  localparam int  DONE_EDGE = 21;

  // PART KINDS
  localparam int NORMAL        = 0;
  localparam int STUCK_LOW     = 1;  // comparator output stuck at 0
  localparam int STUCK_HIGH    = 2;
  localparam int GAIN_HIGH     = 3;  // cmp at the gain balance code 1 in the search, 0 at the checks
  localparam int GAIN_LOW      = 4;  // the reverse
  localparam int CUTOFF_HIGH   = 5;
  localparam int CUTOFF_LOW    = 6;

  logic       clk = 1'b0;
  logic       rst_n;                // unknown until the reset edge at 1 ns
  logic       test_en = 1'b0;
  logic       cmp;
  logic [4:0] fuse_code = 5'b10101;
  logic [4:0] fuse_gcode = 5'b01011;
  wire  [4:0] code, gcode, result, gresult;
  wire        test, gain_phase, ghalf, cmp_reset, tone_hi, done, valid, code_edge;

  rudlo_trim_sar dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp),
    .fuse_code(fuse_code), .fuse_gcode(fuse_gcode),
    .code(code), .gcode(gcode), .test(test), .gain_phase(gain_phase), .ghalf(ghalf),
    .cmp_reset(cmp_reset), .tone_hi(tone_hi), .result(result), .gresult(gresult),
    .done(done), .valid(valid), .code_edge(code_edge)
  );

  wire [27:0] outputs = {code_edge, valid, done, gresult, result, tone_hi, cmp_reset, ghalf,
                         gain_phase, test, gcode, code};

  always #(PERIOD / 2) clk = ~clk;

  // TESTER
  // The tester plays the passband tone while tone_hi is 0 and the 264 MHz tone while it
  // is 1, each change tone_delay after tone_hi. tone_start delays the first tone after
  // test_en, and tone_present 0 leaves the pads quiet.
  bit  tone_present = 1;
  real tone_delay = 50.0;
  real tone_start = 0.0;
  bit  tone_high = 0;

  always @(tone_hi) tone_high <= #(tone_delay) tone_hi;

  // COMPARATOR MODEL
  int   part = NORMAL;
  int   gain_balance = 15;
  int   cutoff_balance = 15;
  logic cmp_state = 1'b0;

  // The 0 dB tap balances the passband tone at the gain balance code, and leaves the
  // 264 MHz tone 3 dB short. The -3.01 dB tap balances 264 MHz at the cutoff balance code,
  // and leaves the passband tone 3 dB over.
  function automatic logic decide(input bit tone_on, input bit high, input bit gain_tap,
                                  input int at_gcode, input int at_code, input int decision);
    bit checking;
    checking = decision == 5 || decision == 6 || decision >= 12;
    if (!tone_on)
      decide = 1'b0;
    else if (gain_tap) begin
      if (high)                                          decide = 1'b0;
      else if (part == GAIN_HIGH && at_gcode == gain_balance) decide = !checking;
      else if (part == GAIN_LOW && at_gcode == gain_balance)  decide = checking;
      else if (part == GAIN_HIGH || part == GAIN_LOW)    decide = at_gcode < gain_balance;
      else                                               decide = at_gcode <= gain_balance;
    end else begin
      if (!high)                                         decide = 1'b1;
      else if (part == CUTOFF_HIGH && at_code == cutoff_balance) decide = !checking;
      else if (part == CUTOFF_LOW && at_code == cutoff_balance)  decide = checking;
      else if (part == CUTOFF_HIGH || part == CUTOFF_LOW) decide = at_code < cutoff_balance;
      else                                               decide = at_code <= cutoff_balance;
    end
  endfunction

  assign cmp = part == STUCK_LOW  ? 1'b0 :
               part == STUCK_HIGH ? 1'b1 : cmp_state;

  // SEQUENCE MONITOR
  bit          tracking = 0;
  bit          pending = 0;
  int          edges, decisions;
  int          bad_pulses, bad_samples, moved_codes;
  logic [63:0] pulse_edges;                // bit n set when cmp_reset rose at edge n
  logic [63:0] test_seen, gain_phase_seen, ghalf_seen, tone_hi_seen, done_seen;
  realtime     start_time, done_time, last_rise, pulse_start;
  int          tried_code [0:DECISIONS-1];
  int          tried_gcode [0:DECISIONS-1];
  logic        tried_gain_phase [0:DECISIONS-1];
  logic        tried_ghalf [0:DECISIONS-1];
  logic        answer [0:DECISIONS-1];
  int          settle_code, settle_gcode, settle_decision;
  bit          settle_gain_tap, settle_tone_on, settle_high;

  task automatic start_monitor;
    tracking        = 1;
    pending         = 0;
    edges           = 0;
    decisions       = 0;
    bad_pulses      = 0;
    bad_samples     = 0;
    moved_codes     = 0;
    pulse_edges     = '0;
    test_seen       = '0;
    gain_phase_seen = '0;
    ghalf_seen      = '0;
    tone_hi_seen    = '0;
    done_seen       = '0;
    start_time      = $realtime;
    done_time       = 0;
  endtask

  always @(posedge clk) begin
    last_rise = $realtime;
    if (tracking) begin
      if (cmp_reset !== 1'b0) bad_samples++;
      if (pending && decisions < DECISIONS) begin
        if (code !== tried_code[decisions] || gcode !== tried_gcode[decisions]) moved_codes++;
        answer[decisions] = cmp;
        decisions++;
        pending = 0;
      end
      edges++;
      #1;
      if (edges < 64) begin
        test_seen[edges]       = test;
        gain_phase_seen[edges] = gain_phase;
        ghalf_seen[edges]      = ghalf;
        tone_hi_seen[edges]    = tone_hi;
        done_seen[edges]       = done;
      end
      if (done === 1'b1 && done_time == 0) done_time = last_rise;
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

  // The model answers SETTLE after release, from the codes and tone seen at release.
  always @(negedge cmp_reset) begin
    if (tracking && rst_n === 1'b1) begin
      if ($realtime - pulse_start != PERIOD / 2) bad_pulses++;
      settle_code     = code;
      settle_gcode    = gcode;
      settle_gain_tap = gain_phase;
      settle_tone_on  = tone_present && $realtime - start_time >= tone_start;
      settle_high     = tone_high;
      settle_decision = decisions;
      if (decisions < DECISIONS) begin
        tried_code[decisions]       = code;
        tried_gcode[decisions]      = gcode;
        tried_gain_phase[decisions] = gain_phase;
        tried_ghalf[decisions]      = ghalf;
      end
      pending = 1;
      #(SETTLE);
      if (cmp_reset === 1'b0)
        cmp_state = decide(settle_tone_on, settle_high, settle_gain_tap, settle_gcode, settle_code,
                           settle_decision);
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
    part = NORMAL;
    tone_present = 1;
    tone_delay = 50.0;
    tone_start = 0.0;
  endtask

  task automatic end_case;
    $display("case %s: %s", case_name, case_failed == 0 ? "passed" : "failed");
  endtask

  function automatic logic [63:0] edge_range(input int first, input int last);
    edge_range = '0;
    for (int n = first; n <= last; n++) edge_range[n] = 1'b1;
  endfunction

  function automatic int count_unknowns;
    count_unknowns = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count_unknowns++;
  endfunction

  task automatic check_mission_pins;
    check(test === 1'b0 && gain_phase === 1'b0 && tone_hi === 1'b0 && done === 1'b0,
          "test, gain_phase, tone_hi or done not 0 in mission mode");
    check(ghalf === 1'b1, "ghalf not 1 in mission mode");
    check(code === fuse_code && gcode === fuse_gcode, "codes not the fused codes in mission mode");
  endtask

  task automatic check_reset_state;
    check_mission_pins;
    check(cmp_reset === 1'b0, "cmp_reset not 0 in reset");
    check(result === 5'd0 && gresult === 5'd0, "result or gresult not 0 in reset");
    check(valid === 1'b0 && code_edge === 1'b0, "valid or code_edge not 0 in reset");
  endtask

  // One decision of the reference search: the code tried and what it leaves.
  function automatic int trial_of(input int found, input int index);
    trial_of = found | (16 >> index);
  endfunction

  // Timing of one whole sequence, and its outcome against a reference search built from
  // the codes and cmp samples the monitor saw.
  task automatic check_sequence;
    int gain_found, cutoff_found, expected;
    bit gain_passed, cutoff_passed;
    logic [63:0] window;
    window = edge_range(1, EDGES);

    check(test_seen == edge_range(3, EDGES), $sformatf("test after edges %b", test_seen[EDGES:1]));
    check(gain_phase_seen == edge_range(3, 11),
          $sformatf("gain_phase after edges %b", gain_phase_seen[EDGES:1]));
    check(ghalf_seen == (window & ~edge_range(3, 11)),
          $sformatf("ghalf after edges %b", ghalf_seen[EDGES:1]));
    check(tone_hi_seen == edge_range(12, EDGES),
          $sformatf("tone_hi after edges %b", tone_hi_seen[EDGES:1]));
    check(done_seen == edge_range(DONE_EDGE, EDGES), $sformatf("done after edges %b", done_seen[EDGES:1]));
    check(done_time - start_time <= DONE_EDGE * PERIOD,
          $sformatf("done %0.1f ns after test_en", done_time - start_time));
    check(pulse_edges == (edge_range(5, 11) | edge_range(14, 20)),
          $sformatf("cmp_reset pulses at edges %b", pulse_edges[EDGES:1]));
    check(bad_pulses == 0, $sformatf("%0d cmp_reset pulses off the clock halves", bad_pulses));
    check(bad_samples == 0, $sformatf("%0d edges with cmp_reset high", bad_samples));
    check(moved_codes == 0, $sformatf("%0d codes moved within a decision", moved_codes));
    check(decisions == DECISIONS, $sformatf("%0d decisions, not %0d", decisions, DECISIONS));
    if (decisions != DECISIONS) return;

    // phase G
    gain_found = 0;
    for (int i = 0; i < 5; i++) begin
      expected = trial_of(gain_found, i);
      check(tried_gcode[i] == expected,
            $sformatf("gain trial %0d at gcode %0d, not %0d", i, tried_gcode[i], expected));
      if (answer[i] === 1'b1) gain_found = expected;
    end
    expected = gain_found == 0 ? 0 : gain_found - 1;
    check(tried_gcode[5] == expected, $sformatf("gain low check at %0d, not %0d", tried_gcode[5], expected));
    expected = gain_found >= 30 ? 31 : gain_found + 2;
    check(tried_gcode[6] == expected, $sformatf("gain high check at %0d, not %0d", tried_gcode[6], expected));
    for (int i = 0; i < 7; i++) begin
      check(tried_code[i] == 0, $sformatf("code %0d in gain decision %0d", tried_code[i], i));
      check(tried_gain_phase[i] === 1'b1 && tried_ghalf[i] === 1'b0,
            $sformatf("gain_phase %b ghalf %b in gain decision %0d", tried_gain_phase[i], tried_ghalf[i], i));
    end
    gain_passed = answer[5] === 1'b1 && answer[6] === 1'b0 && gain_found != 0 && gain_found != 31;

    // phase F
    cutoff_found = 0;
    for (int i = 0; i < 5; i++) begin
      expected = trial_of(cutoff_found, i);
      check(tried_code[7 + i] == expected,
            $sformatf("cutoff trial %0d at code %0d, not %0d", i, tried_code[7 + i], expected));
      if (answer[7 + i] === 1'b1) cutoff_found = expected;
    end
    expected = cutoff_found == 0 ? 0 : cutoff_found - 1;
    check(tried_code[12] == expected, $sformatf("cutoff low check at %0d, not %0d", tried_code[12], expected));
    expected = cutoff_found >= 30 ? 31 : cutoff_found + 2;
    check(tried_code[13] == expected, $sformatf("cutoff high check at %0d, not %0d", tried_code[13], expected));
    for (int i = 7; i < DECISIONS; i++) begin
      check(tried_gcode[i] == gain_found,
            $sformatf("gcode %0d in cutoff decision %0d, G is %0d", tried_gcode[i], i - 7, gain_found));
      check(tried_gain_phase[i] === 1'b0 && tried_ghalf[i] === 1'b1,
            $sformatf("gain_phase %b ghalf %b in cutoff decision %0d", tried_gain_phase[i], tried_ghalf[i], i - 7));
    end
    cutoff_passed = (cutoff_found == 0 || answer[12] === 1'b1) && (cutoff_found >= 30 || answer[13] === 1'b0);

    // outcome
    check(gresult === gain_found[4:0], $sformatf("gresult %0d, search gave %0d", gresult, gain_found));
    check(result === cutoff_found[4:0], $sformatf("result %0d, search gave %0d", result, cutoff_found));
    check(valid === (gain_passed && cutoff_passed),
          $sformatf("valid %b against gain checks %b %b at G %0d and cutoff checks %b %b at N %0d", valid,
                    answer[5], answer[6], gain_found, answer[12], answer[13], cutoff_found));
    check(code_edge === (cutoff_found == 0 || cutoff_found == 31),
          $sformatf("code_edge %b at N %0d", code_edge, cutoff_found));
    check(code === result && gcode === gresult,
          $sformatf("code %0d and gcode %0d held after done, results %0d and %0d", code, gcode, result, gresult));
  endtask

  task automatic start_search(input real offset);
    @(posedge clk);
    #(offset);
    test_en = 1'b1;
    start_monitor;
  endtask

  task automatic run_search(input real offset);
    start_search(offset);
    repeat (EDGES) @(posedge clk);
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
    check_mission_pins;
    @(negedge clk);
    check(cmp_reset === 1'b0, "cmp_reset high in idle");
    // let a late tester return to the passband tone
    repeat (4) @(posedge clk);
  endtask

  task automatic expect_outcome(input int want_gain, input int want_cutoff, input bit want_valid);
    check(gresult === want_gain[4:0], $sformatf("gresult %0d, expected %0d", gresult, want_gain));
    check(result === want_cutoff[4:0], $sformatf("result %0d, expected %0d", result, want_cutoff));
    check(valid === want_valid, $sformatf("valid %b, expected %b", valid, want_valid));
    check(code_edge === (want_cutoff == 0 || want_cutoff == 31),
          $sformatf("code_edge %b at result %0d", code_edge, want_cutoff));
  endtask

  task automatic set_part(input int kind, input int gain_at, input int cutoff_at);
    part = kind;
    gain_balance = gain_at;
    cutoff_balance = cutoff_at;
  endtask

  task automatic search_case(input string name, input int kind, input int gain_at, input int cutoff_at,
                             input int want_gain, input int want_cutoff, input bit want_valid);
    begin_case(name);
    set_part(kind, gain_at, cutoff_at);
    run_search(60.0);
    expect_outcome(want_gain, want_cutoff, want_valid);
    if (valid === 1'b1)
      check(int'(result) >= cutoff_at - 1 && int'(result) <= cutoff_at + 1 &&
            int'(gresult) >= gain_at - 1 && int'(gresult) <= gain_at + 1,
            $sformatf("valid codes %0d, %0d more than one code from %0d, %0d", gresult, result,
                      gain_at, cutoff_at));
    stop_search;
    end_case;
  endtask

  // CASES
  int gain_balance_list [7]   = '{0, 1, 2, 5, 16, 30, 31};
  int cutoff_balance_list [7] = '{0, 1, 5, 16, 29, 30, 31};

  initial begin
    // OUTPUTS AFTER RESET
    // A variable initialised to 0 gives no negedge, so reset is driven as an
    // edge from the unknown power-up state.
    #1;
    rst_n = 1'b0;
    #1;
    $display("reset unknowns: %0d", count_unknowns());
    check(count_unknowns() == 0, $sformatf("%0d output bits unknown after reset", count_unknowns()));
    check_reset_state;
    #198;
    rst_n = 1'b1;
    #1;
    check(count_unknowns() == 0, $sformatf("%0d output bits unknown after reset release", count_unknowns()));
    end_case;

    // FUSED CODES IN MISSION MODE
    begin_case("mission_mode");
    repeat (2) @(posedge clk);
    for (int value = 0; value < 32; value++) begin
      fuse_code = value;
      fuse_gcode = 31 - value;
      #1;
      check_mission_pins;
      @(posedge clk);
      #1;
      check(code === fuse_code && gcode === fuse_gcode,
            $sformatf("codes %0d, %0d after an edge, fused %0d, %0d", code, gcode, value, 31 - value));
    end
    fuse_code = 5'b10101;
    fuse_gcode = 5'b01011;
    #1;
    check_mission_pins;
    end_case;

    // EVERY GAIN AND CUTOFF BALANCE
    // Phase G is strict, so a gain balance at 0 or 31 gives valid 0. Phase F accepts its ends.
    for (int g = 0; g < 32; g++) begin
      begin_case($sformatf("grid_g%02d", g));
      for (int n = 0; n < 32; n++) begin
        set_part(NORMAL, g, n);
        run_search(60.0);
        expect_outcome(g, n, g > 0 && g < 31);
        stop_search;
      end
      end_case;
    end

    // PARTS AT THE ENDS OF THE CUTOFF RANGE
    search_case("cutoff_end_n00", NORMAL, 12, 0, 12, 0, 1);
    search_case("cutoff_end_n31", NORMAL, 19, 31, 19, 31, 1);

    // MISSING TONE AND STUCK COMPARATOR
    begin_case("missing_tone");
    set_part(NORMAL, 15, 15);
    tone_present = 0;
    run_search(60.0);
    expect_outcome(0, 0, 0);
    stop_search;
    end_case;
    search_case("stuck_low", STUCK_LOW, 15, 15, 0, 0, 0);
    search_case("stuck_high", STUCK_HIGH, 15, 15, 31, 31, 0);

    // LATE TONE CHANGE
    // The first cutoff decision is released 625 ns after tone_hi rises, so a tester
    // that changes tone within that time costs nothing. Later, the MSB decision reads
    // the passband tone through the -3.01 dB tap, keeps bit 4, and only a part whose
    // balance lies above 16 passes its low check.
    for (int delay = 450; delay <= 600; delay += 150) begin
      foreach (cutoff_balance_list[i]) begin
        begin_case($sformatf("late_tone_%0dns_n%02d", delay, cutoff_balance_list[i]));
        set_part(NORMAL, 14, cutoff_balance_list[i]);
        tone_delay = delay;
        run_search(60.0);
        expect_outcome(14, cutoff_balance_list[i], 1);
        stop_search;
        end_case;
      end
    end
    begin_case("tone_after_wait_n09");
    set_part(NORMAL, 14, 9);
    tone_delay = 700.0;
    run_search(60.0);
    expect_outcome(14, 16, 0);
    stop_search;
    end_case;
    begin_case("tone_after_wait_n20");
    set_part(NORMAL, 14, 20);
    tone_delay = 700.0;
    run_search(60.0);
    expect_outcome(14, 20, 1);
    stop_search;
    end_case;
    // The passband tone starts after the gain MSB decision, so G is at most 15.
    begin_case("gain_tone_late_g09");
    set_part(NORMAL, 9, 15);
    tone_start = 1500.0;
    run_search(60.0);
    expect_outcome(9, 15, 1);
    stop_search;
    end_case;
    begin_case("gain_tone_late_g20");
    set_part(NORMAL, 20, 15);
    tone_start = 1500.0;
    run_search(60.0);
    expect_outcome(15, 15, 0);
    stop_search;
    end_case;

    // THRESHOLD READ DIFFERENTLY IN THE SEARCH AND AT THE CHECKS
    // Neither check revisits the balance code, so the hysteresis moves the result by one code
    // at most and valid stays 1, except for a gain code that lands at 0.
    foreach (gain_balance_list[i]) begin
      search_case($sformatf("hysteresis_gain_high_g%02d", gain_balance_list[i]), GAIN_HIGH,
                  gain_balance_list[i], 10, gain_balance_list[i], 10,
                  gain_balance_list[i] > 0 && gain_balance_list[i] < 31);
      search_case($sformatf("hysteresis_gain_low_g%02d", gain_balance_list[i]), GAIN_LOW,
                  gain_balance_list[i], 10, gain_balance_list[i] == 0 ? 0 : gain_balance_list[i] - 1,
                  10, gain_balance_list[i] > 1 && gain_balance_list[i] < 31);
    end
    foreach (cutoff_balance_list[i]) begin
      search_case($sformatf("hysteresis_cutoff_high_n%02d", cutoff_balance_list[i]), CUTOFF_HIGH,
                  17, cutoff_balance_list[i], 17, cutoff_balance_list[i], 1);
      search_case($sformatf("hysteresis_cutoff_low_n%02d", cutoff_balance_list[i]), CUTOFF_LOW,
                  17, cutoff_balance_list[i], 17,
                  cutoff_balance_list[i] == 0 ? 0 : cutoff_balance_list[i] - 1, 1);
    end

    // DONE BY EDGE COUNT
    begin_case("done_edge_count_early");
    set_part(NORMAL, 13, 11);
    run_search(1.0);
    expect_outcome(13, 11, 1);
    stop_search;
    end_case;

    begin_case("done_edge_count_late");
    set_part(NORMAL, 13, 11);
    run_search(PERIOD - 1.0);
    expect_outcome(13, 11, 1);
    stop_search;
    end_case;

    // RESET IN THE MIDDLE OF A SEQUENCE
    begin_case("reset_mid_sequence");
    set_part(NORMAL, 8, 12);
    start_search(60.0);
    repeat (13) @(posedge clk);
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
    repeat (EDGES) @(posedge clk);
    #2;
    check_sequence;
    expect_outcome(8, 12, 1);
    stop_search;
    end_case;

    // RETURN TO IDLE AND RESTART
    begin_case("return_to_idle");
    set_part(NORMAL, 21, 7);
    run_search(60.0);
    stop_search;
    expect_outcome(21, 7, 1);
    set_part(NORMAL, 4, 22);
    start_search(60.0);
    repeat (3) @(posedge clk);
    #2;
    check(test === 1'b1 && result === 5'd0 && gresult === 5'd0 && valid === 1'b0 && code_edge === 1'b0,
          "results not cleared at restart");
    repeat (EDGES - 3) @(posedge clk);
    #2;
    check_sequence;
    expect_outcome(4, 22, 1);
    stop_search;
    end_case;

    // TEST_EN DROPPED DURING EACH PHASE
    for (int stop_edge = 8; stop_edge <= 17; stop_edge += 9) begin
      begin_case($sformatf("abort_at_edge_%0d", stop_edge));
      set_part(NORMAL, 12, 12);
      start_search(60.0);
      repeat (stop_edge) @(posedge clk);
      #60;
      test_en = 1'b0;
      repeat (3) @(posedge clk);
      #2;
      check_mission_pins;
      repeat (EDGES) @(posedge clk);
      #2;
      check(done === 1'b0 && done_seen == '0, "done rose after test_en fell");
      check(valid === 1'b0, "valid set by an aborted search");
      tracking = 0;
      repeat (4) @(posedge clk);
      run_search(60.0);
      expect_outcome(12, 12, 1);
      stop_search;
      end_case;
    end

    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
