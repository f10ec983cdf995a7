// Self-checking testbench of the band calibration logic around the oscillator model.

`timescale 1ns / 1ps

module cal_tb;

  import tank_model::*;

  localparam real CLK_PERIOD  = 40.0;         // ns, 25 MHz
  localparam real QUIET       = 13.0;         // ns after a clk_ref rise, for rst_n and en
  localparam real DONE_LIMIT  = 10_000.0;     // ns, reset release to done
  localparam real SLEEP       = 20.0;         // ns, shorter than a clk_ref period
  localparam real TIME_LIMIT  = 1_000_000.0;  // ns of simulated time for the whole bench

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b0;
  logic        en      = 1'b0;
  logic [11:0] target  = '0;
  logic        stuck   = 1'b0;
  real         scale   = 1.0;
  logic [3:0]  code;
  logic        hold;
  logic        done;
  logic        err;
  logic        out_of_band;
  logic        fdiv;

  dibtank_cal dut (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .en         (en),
      .fdiv       (fdiv),
      .target     (target),
      .code       (code),
      .hold       (hold),
      .done       (done),
      .err        (err),
      .out_of_band(out_of_band)
  );

  osc_model osc (
      .en   (en),
      .code (code),
      .stuck(stuck),
      .scale(scale),
      .fdiv (fdiv)
  );

  always #(CLK_PERIOD / 2) clk_ref = ~clk_ref;

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "cal_tb stopped at its limit of %0.0f us of simulated time", TIME_LIMIT / 1000.0);
  end

  // LOGIC'S OWN TIMING
  int  guard;
  int  reach_up;
  int  reach_down;
  real window_ns;
  real trial_ns;
  real case_ns;                            // long enough for a search with code 0's own trial

  // MONITORS
  logic    watching = 1'b0;
  logic    reset_clean;                    // outputs at reset values just after rst_n fell
  realtime release_time;
  realtime done_time;                      // first done rise, -1 until then
  realtime err_time;
  realtime flag_time;
  int      hold_faults;                    // samples with hold not the inverse of done
  int      unknowns;                       // samples with an unknown output
  logic    held;
  logic [3:0] held_code;
  int      code_changes;                   // code moves while done
  int      done_falls;
  int      fdiv_rises = 0;

  always @(negedge clk_ref)
    if (watching) begin
      // Icarus 13 reads $isunknown of a concatenation as unknown, so the XOR reduction is used
      if ((^{code, hold, done, err, out_of_band}) === 1'bx) unknowns++;
      if (hold !== ~done) hold_faults++;
      if (done === 1'b1) begin
        if (!held) begin
          held      = 1'b1;
          held_code = code;
        end else if (code !== held_code) begin
          code_changes++;
        end
      end else if (held && rst_n) begin
        done_falls++;
      end
    end

  always @(posedge done) if (watching && done_time < 0) done_time = $realtime;
  always @(posedge err) if (watching && err_time < 0) err_time = $realtime;
  always @(posedge out_of_band) if (watching && flag_time < 0) flag_time = $realtime;
  always @(posedge fdiv) fdiv_rises++;

  // STIMULUS
  task automatic quiet_time();
    @(posedge clk_ref);
    #(QUIET);
  endtask

  task automatic assert_reset();
    quiet_time();
    rst_n = 1'b0;
    #1;
    reset_clean = reset_clean && code === 4'd0 && hold === 1'b1 && done === 1'b0 && err === 1'b0 &&
                  out_of_band === 1'b0;
  endtask

  task automatic release_reset();
    quiet_time();
    rst_n        = 1'b1;
    release_time = $realtime;
  endtask

  task automatic start_case(input int case_target, input real case_scale, input logic case_stuck,
                            input logic case_en);
    reset_clean  = 1'b1;
    assert_reset();
    target       = 12'(case_target);
    scale        = case_scale;
    stuck        = case_stuck;
    en           = case_en;
    done_time    = -1;
    err_time     = -1;
    flag_time    = -1;
    hold_faults  = 0;
    unknowns     = 0;
    held         = 1'b0;
    code_changes = 0;
    done_falls   = 0;
    watching     = 1'b1;
    repeat (3) @(posedge clk_ref);
    release_reset();
  endtask

  // EXPECTED CODES
  // The window opens and closes on whole fdiv pulses, so a count that is not a whole number
  // reads as its floor or its ceiling. Both bounds are kept, and the tiny offset only absorbs
  // rounding in a count that the bench has placed on a whole number.
  function automatic int seen_count(input int trial_code, input real case_scale, input logic ceiling);
    real counts;
    counts = window_count(trial_code, case_scale, window_ns);
    return ceiling ? int'($ceil(counts - 1.0e-6)) : int'($floor(counts + 1.0e-6));
  endfunction

  function automatic int expected_code(input int case_target, input real case_scale, input logic ceiling);
    int chosen;
    chosen = 0;
    for (int trial_code = 0; trial_code < 16; trial_code++)
      if (seen_count(trial_code, case_scale, ceiling) >= case_target + guard) chosen = trial_code;
    return chosen;
  endfunction

  // The whole search with its flags, every count read as its floor or as its ceiling. A search
  // that ends on code 0 counts code 0 itself when code 1's count leaves the target out of reach.
  task automatic expected_outcome(input int case_target, input real case_scale, input logic ceiling,
                                  output int chosen, output logic flagged, output int trials);
    int kept;
    int trial_code;
    int counted;

    kept = 0;
    for (int trial = 1; trial <= 4; trial++) begin
      trial_code = kept | (16 >> trial);
      counted    = seen_count(trial_code, case_scale, ceiling);
      if (counted >= case_target + guard) kept = trial_code;
    end
    chosen  = kept;
    trials  = 4;
    flagged = 1'b0;
    if (kept == 15) begin
      flagged = counted > case_target + reach_down;
    end else if (kept == 0 && case_target > counted + reach_up) begin
      trials  = 5;
      flagged = case_target > seen_count(0, case_scale, ceiling) + reach_up;
    end
  endtask

  // The search as the model sees it, with lost counts taken from one trial (1 is the MSB)
  function automatic int disturbed_search(input int case_target, input int cut_trial, input real lost);
    int   kept;
    int   trial_code;
    real  counts;
    kept = 0;
    for (int trial = 1; trial <= 4; trial++) begin
      trial_code = kept | (16 >> trial);
      counts     = window_count(trial_code, 1.0, window_ns);
      if (trial == cut_trial) counts = counts - lost;
      if ($floor(counts) >= case_target + guard) kept = trial_code;
    end
    return kept;
  endfunction

  function automatic int target_of(input real f);
    return int'($floor(f * window_ns * 1.0e-9 / PRESCALE + 0.5));
  endfunction

  // JUDGEMENT
  int failures = 0;

  task automatic report(input string name, input string detail, input string problems);
    if (problems == "") begin
      $display("PASS %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s%s", name, detail, problems);
    end
  endtask

  task automatic check_common(inout string problems);
    if (!reset_clean) problems = {problems, ", outputs not at reset values after rst_n fell"};
    if (unknowns > 0) problems = {problems, $sformatf(", %0d samples with an unknown output", unknowns)};
    if (hold_faults > 0)
      problems = {problems, $sformatf(", hold not the inverse of done in %0d samples", hold_faults)};
    if (code_changes > 0) problems = {problems, $sformatf(", code moved %0d times after done", code_changes)};
    if (done_falls > 0) problems = {problems, ", done fell without a reset"};
  endtask

  // done must rise, or err and out_of_band together for a target out of reach, within DONE_LIMIT
  // of start and one more trial when code 0 is counted, and not before earliest
  task automatic judge_search(input string name, input int case_target, input real case_scale,
                              input realtime start, input string since, input realtime earliest,
                              input string extra);
    int      low;
    int      high;
    logic    low_flag;
    logic    high_flag;
    int      low_trials;
    int      high_trials;
    realtime limit;
    realtime end_time;
    string   expected;
    string   outcome;
    string   detail;
    string   problems;

    expected_outcome(case_target, case_scale, 1'b0, low, low_flag, low_trials);
    expected_outcome(case_target, case_scale, 1'b1, high, high_flag, high_trials);
    // Icarus pads a string chosen by ?: to the longer one, so the choice uses if
    if (low == high) expected = $sformatf("%0d", low);
    else             expected = $sformatf("%0d or %0d", low, high);
    if (low_flag) outcome = "out_of_band";
    else          outcome = "done";
    if (low_trials == 5 || high_trials == 5) limit = DONE_LIMIT + trial_ns;
    else                                     limit = DONE_LIMIT;
    if (low_flag) end_time = flag_time;
    else          end_time = done_time;
    problems = "";

    if (end_time < 0) begin
      detail   = $sformatf("code %0d, expected %s, target %0d, guard %0d%s", code, expected,
                           case_target, guard, extra);
      problems = {problems, $sformatf(", %s never rose", outcome)};
    end else begin
      detail = $sformatf("code %0d, expected %s, target %0d, guard %0d, %s %.2f us after %s%s",
                         code, expected, case_target, guard, outcome, (end_time - start) / 1000.0,
                         since, extra);
      if (end_time - start > limit) problems = {problems, $sformatf(", %s late", outcome)};
      if (end_time < earliest) problems = {problems, $sformatf(", %s rose before a whole search", outcome)};
    end
    if (code !== 4'(low) && code !== 4'(high)) problems = {problems, ", wrong code"};
    if (low_flag !== high_flag) begin
      problems = {problems, ", bench setup: the floor and the ceiling of the counts disagree on the flag"};
    end else if (low_flag) begin
      if (err_time != flag_time) problems = {problems, ", err did not rise with out_of_band"};
      if (done_time >= 0) problems = {problems, ", done rose"};
    end else begin
      if (err_time >= 0) problems = {problems, ", err rose"};
      if (flag_time >= 0) problems = {problems, ", out_of_band rose"};
    end
    check_common(problems);
    report(name, detail, problems);
  endtask

  // CASES
  task automatic target_case(input string name, input int case_target);
    start_case(case_target, 1.0, 1'b0, 1'b1);
    #(case_ns);
    judge_search(name, case_target, 1.0, release_time, "reset release", release_time, "");
  endtask

  // The model is scaled so that one window at trial_code spans a whole number of fdiv periods.
  // A window of N whole periods counts N at any phase, since it opens and closes on whole pulses.
  task automatic exact_case(input int trial_code, input logic reach);
    real   counts;
    int    exact;
    real   case_scale;
    int    case_target;
    int    wanted;
    string name;

    counts      = window_count(trial_code, 1.0, window_ns);
    exact       = int'($floor(counts + 0.5));
    case_scale  = exact / counts;
    case_target = reach ? exact - guard : exact - guard + 1;
    wanted      = reach ? trial_code : trial_code - 1;
    if (reach) name = $sformatf("count at code %0d exactly target plus guard", trial_code);
    else       name = $sformatf("count at code %0d one under target plus guard", trial_code);

    start_case(case_target, case_scale, 1'b0, 1'b1);
    #(DONE_LIMIT + 1000.0);
    if (expected_code(case_target, case_scale, 1'b0) != wanted ||
        expected_code(case_target, case_scale, 1'b1) != wanted)
      report(name, "bench setup", ", the model does not put the boundary on this code");
    else
      judge_search(name, case_target, case_scale, release_time, "reset release", release_time,
                   $sformatf(", code %0d counts %0d", trial_code, exact));
  endtask

  // The model is scaled as above, and the target sits offset counts from trial_code's count, on
  // one side of a flag or of code 0's own trial.
  task automatic edge_case(input string name, input int trial_code, input int offset,
                           input logic want_flag, input int want_trials);
    real  counts;
    int   exact;
    real  case_scale;
    int   case_target;
    int   chosen;
    logic flagged[2];
    int   trials[2];

    counts      = window_count(trial_code, 1.0, window_ns);
    exact       = int'($floor(counts + 0.5));
    case_scale  = exact / counts;
    case_target = exact + offset;

    start_case(case_target, case_scale, 1'b0, 1'b1);
    #(case_ns);
    expected_outcome(case_target, case_scale, 1'b0, chosen, flagged[0], trials[0]);
    expected_outcome(case_target, case_scale, 1'b1, chosen, flagged[1], trials[1]);
    if (flagged[0] !== want_flag || flagged[1] !== want_flag || trials[0] != want_trials ||
        trials[1] != want_trials)
      report(name, "bench setup", ", the model does not put the target on this side of the edge");
    else
      judge_search(name, case_target, case_scale, release_time, "reset release", release_time,
                   $sformatf(", code %0d counts %0d, %0d trials", trial_code, exact, want_trials));
  endtask

  // A 20 ns sleep that no clk_ref edge sees, inside the window of one trial. The target leaves
  // trial_code 4 counts of room, well under the 12 or so that the sleep takes out. When the
  // sleep falls on a trial that fails anyway, the case checks the restart alone.
  task automatic sleep_case(input int window_number, input int trial_code, input logic counts_matter);
    int      case_target;
    real     lost;
    int      disturbed;
    string   extra;
    realtime sleep_time;

    case_target = int'($floor(window_count(trial_code, 1.0, window_ns))) - guard - 4;
    lost        = window_count(trial_code, 1.0, SLEEP + osc.RESTART_NS);
    disturbed   = disturbed_search(case_target, window_number, lost);
    if (counts_matter) extra = $sformatf(", the disturbed window alone would give code %0d", disturbed);
    else               extra = ", on a trial that fails anyway";

    start_case(case_target, 1.0, 1'b0, 1'b1);
    repeat (window_number) @(posedge dut.window);
    #(10 * CLK_PERIOD + 10.0);
    en         = 1'b0;
    sleep_time = $realtime;
    #(SLEEP);
    en = 1'b1;

    #(DONE_LIMIT + 1000.0);
    if (counts_matter && disturbed == expected_code(case_target, 1.0, 1'b0))
      report($sformatf("20 ns sleep in window %0d", window_number), "bench setup",
             ", the lost counts would not change the code");
    else
      judge_search($sformatf("20 ns sleep in window %0d", window_number), case_target, 1.0,
                   sleep_time, "the sleep", sleep_time + 4 * trial_ns, extra);
  endtask

  task automatic dead_case();
    string problems;
    string detail;
    int    case_target;

    case_target = target_of(3.9e9);
    start_case(case_target, 1.0, 1'b1, 1'b1);
    #(DONE_LIMIT + 1000.0);

    problems = "";
    if (err_time < 0) begin
      detail   = "err never rose";
      problems = ", err low";
    end else begin
      detail = $sformatf("err %.2f us after reset release", (err_time - release_time) / 1000.0);
      if (err_time - release_time > DONE_LIMIT) problems = {problems, ", err late"};
    end
    if (done_time >= 0) problems = {problems, ", done rose"};
    if (flag_time >= 0) problems = {problems, ", out_of_band rose"};
    check_common(problems);
    report("dead fdiv", detail, problems);
  endtask

  task automatic reset_during_search();
    int case_target;

    case_target = target_of(3.9e9);
    start_case(case_target, 1.0, 1'b0, 1'b1);
    #5000.0;
    assert_reset();
    repeat (3) @(posedge clk_ref);
    release_reset();
    #(DONE_LIMIT + 1000.0);
    judge_search("reset in the middle of a search", case_target, 1.0, release_time, "reset release",
                 release_time, ", after a reset 5 us into the first search");
  endtask

  task automatic en_low_at_release();
    int      case_target;
    realtime wake_time;

    case_target = target_of(3.9e9);
    start_case(case_target, 1.0, 1'b0, 1'b0);
    #12_000.0;
    quiet_time();
    en        = 1'b1;
    wake_time = $realtime;
    #(DONE_LIMIT + 1000.0);
    judge_search("en low at reset release", case_target, 1.0, wake_time, "en rose",
                 wake_time + 4 * trial_ns, ", en raised 12 us after reset release");
  endtask

  task automatic sleep_after_done();
    int case_target;
    int rises;

    case_target = target_of(3.9e9);
    start_case(case_target, 1.0, 1'b0, 1'b1);
    #(DONE_LIMIT + 1000.0);
    quiet_time();
    en = 1'b0;
    repeat (10) @(posedge clk_ref);
    #(QUIET);
    en    = 1'b1;
    rises = fdiv_rises;
    #3000.0;
    if (fdiv_rises == rises)
      report("sleep after done", "bench setup", ", fdiv did not restart after the wake");
    else
      judge_search("sleep after done", case_target, 1.0, release_time, "reset release", release_time,
                   ", held through a 400 ns sleep");
  endtask

  // SEQUENCE
  initial begin
    guard      = dut.GUARD;
    reach_up   = dut.REACH_UP;
    reach_down = dut.REACH_DOWN;
    window_ns  = dut.WINDOW * CLK_PERIOD;
    trial_ns   = (dut.TRIAL_SETTLE + dut.WINDOW + dut.RIPPLE) * CLK_PERIOD;
    case_ns    = DONE_LIMIT + trial_ns + 1000.0;

    for (int step = 0; step <= 10; step++)
      target_case($sformatf("target %.2f GHz", 3.70 + step * 0.04), target_of(3.7e9 + step * 40.0e6));
    target_case("target 4.60 GHz, above the band", target_of(4.6e9));
    target_case("target 3.30 GHz, below the band", target_of(3.3e9));
    target_case("target that only code 0 reaches",
                int'($floor(window_count(0, 1.0, window_ns))) - guard - 2);

    exact_case(7, 1'b1);
    exact_case(7, 1'b0);
    exact_case(8, 1'b1);
    exact_case(8, 1'b0);

    edge_case("target at code 15's reach", 15, -reach_down, 1'b0, 4);
    edge_case("target one count below code 15's reach", 15, -reach_down - 1, 1'b1, 4);
    edge_case("target at code 1's count plus code 0's reach", 1, reach_up, 1'b0, 4);
    edge_case("target one count above that, code 0 counted", 1, reach_up + 1, 1'b0, 5);
    edge_case("target at code 0's reach", 0, reach_up, 1'b0, 5);
    edge_case("target one count above code 0's reach", 0, reach_up + 1, 1'b1, 5);

    sleep_case(1, 8, 1'b1);
    sleep_case(2, 8, 1'b0);
    sleep_case(4, 7, 1'b1);

    dead_case();
    reset_during_search();
    en_low_at_release();
    sleep_after_done();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
