// Self-checking testbench of tune_fsm around a behavioural tank, detector and latch.
`timescale 1ns/1ps

module tune_fsm_tb;

  // SETTINGS
  localparam real PERIOD     = 10.0;
  localparam real Q_LOADED   = 8.0;
  localparam real STEP_RATIO = 0.011;  // tank frequency step per code
  localparam real SETTLE_NS  = 10.0;   // tank settling before the end of tracking
  localparam int  MAX_CLOCKS = 40;
  localparam int  MAX_PRINTS = 30;

  real offset;       // latch offset, referred to inp - inn
  real swing;        // held peak at resonance, V
  real spread;       // largest visit-to-visit error of a held value, V
  int  seed;
  int  peak_step;    // peak sweep step, hundredths of a code
  int  peak_low, peak_high;   // peak sweep ends, hundredths of a code
  bit  ideal;

  // DUT AND CLOCK GATES
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [3:0] start_code = '0;
  logic       force_pin = 1'b0;
  logic [3:0] force_code = '0;
  logic       cmp = 1'bx;
  wire  [3:0] code;
  wire        det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en;

  // Both gates are the kit's latch-based clock gate: the logic clock gate
  // is transparent while clk is low, the strobe gate while clk is high.
  logic logic_enable, strobe_enable;
  wire  logic_clk = clk & logic_enable;
  wire  strobe = !clk & strobe_enable;

  always @* if (!clk) logic_enable = clock_en;
  always @* if (clk) strobe_enable = strobe_en;

  always #(PERIOD / 2) clk = !clk;

  tune_fsm dut (
    .clk(logic_clk), .rst_n(rst_n), .start_code(start_code), .force_en(force_pin),
    .force_code(force_code), .cmp(cmp), .code(code), .det_en(det_en), .track_a(track_a),
    .track_b(track_b), .reset_a(reset_a), .reset_b(reset_b), .strobe_en(strobe_en),
    .done(done), .clock_en(clock_en)
  );

  // FAILURE LOG
  int failures = 0;
  int runs = 0;
  string context_text = "";

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_PRINTS) $display("FAIL %s: %s (t = %0.1f ns)", context_text, what, $realtime);
  endtask

  // BAD INPUTS
  // With latch_noise the latch ignores the held values and decides at random (no tone, noise only),
  // from its own seed so that the visit errors of the other runs keep their sequence.
  bit  latch_noise = 0;
  int  noise_seed = 11;

  // TANK AND HOLD CAPS
  real peak_position = 7.0;
  real hold_a = 0.0, hold_b = 0.0;
  bit  filled_a = 0, filled_b = 0;
  real last_code_change = 0.0;
  int  strobes = 0;
  int  settle_errors = 0;

  function automatic real held_peak(input int c, input real p);
    real r;
    r = 1.0 + STEP_RATIO * (c - p);
    return swing / $sqrt(1.0 + (Q_LOADED * (r - 1.0 / r)) ** 2);
  endfunction

  // uniform in [-spread, spread]
  function automatic real visit_error();
    return spread * ($itor($dist_uniform(seed, -1000000, 1000000)) / 1.0e6);
  endfunction

  always @(code) begin
    if (rst_n && (track_a || track_b)) fail("code changed while a cap tracks");
    last_code_change = $realtime;
  end

  always @(posedge reset_a) begin hold_a = 0.0; filled_a = 0; end
  always @(posedge reset_b) begin hold_b = 0.0; filled_b = 0; end

  always @(negedge track_a) if (rst_n) begin
    if ($realtime - last_code_change < SETTLE_NS) fail("cap A isolated before the tank settled");
    hold_a = held_peak(code, peak_position) + visit_error();
    filled_a = 1;
  end

  always @(negedge track_b) if (rst_n) begin
    if ($realtime - last_code_change < SETTLE_NS) fail("cap B isolated before the tank settled");
    hold_b = held_peak(code, peak_position) + visit_error();
    filled_b = 1;
  end

  // LATCH
  always @(posedge strobe) begin
    strobes++;
    if (track_a || track_b || reset_a || reset_b) fail("strobe while a cap is not isolated");
    if (!filled_a || !filled_b) fail("strobe with an empty cap");
    #0.2 cmp = latch_noise ? $dist_uniform(noise_seed, 0, 1) == 1 : (hold_a - hold_b + offset) > 0.0;
  end

  // EDGE PLAN
  // Outputs are sampled in the middle of each clock phase, so every change
  // between two samples belongs to the one clock edge between them.
  typedef struct packed {
    logic [3:0] code;
    logic det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en, strobe, rst_n;
  } sample_t;

  sample_t previous, current;
  bit      have_previous = 0;
  bit      saw_track = 0, saw_strobe_en = 0;
  int      logic_rises_after_done = 0;

  always @(posedge logic_clk) if (done) logic_rises_after_done++;

  // A reset pulse that falls between two samples is no clock edge of the search.
  bit      reset_between = 0;
  always @(negedge rst_n) reset_between = 1;

  // a cap has tracked since rst_n last fell
  bit      tracked_since_reset = 0;
  always @(negedge rst_n) tracked_since_reset = 0;

  always @(clk) begin
    #(PERIOD / 4);
    current = '{code, det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en, strobe, rst_n};
    if (track_a || track_b) begin saw_track = 1; tracked_since_reset = 1; end
    if (strobe_en) saw_strobe_en = 1;
    if (rst_n) check_levels();
    if (have_previous && previous.rst_n && current.rst_n && !reset_between) check_edge(clk);
    reset_between = 0;
    previous = current;
    have_previous = 1;
  end

  task automatic check_levels();
    if (track_a && reset_a) fail("cap A tracks while reset");
    if (track_b && reset_b) fail("cap B tracks while reset");
    if (track_a && track_b) fail("both caps track");
    if (strobe && (track_a || track_b || reset_a || reset_b)) fail("strobe high while a cap is not isolated");
    if (!done && !force_pin && !det_en) fail("detector off before done");
    if (done && (det_en || clock_en)) fail("detector or logic clock on after done");
    // Icarus mishandles $isunknown on a concatenation; a reduction XOR is x
    // for any x or z bit.
    if ((^{code, det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en}) === 1'bx)
      fail($sformatf("unknown output %b %b%b%b%b%b%b%b%b", code, det_en, track_a, track_b,
                     reset_a, reset_b, strobe_en, done, clock_en));
  endtask

  task automatic check_edge(input logic rising);
    bit code_moved, isolate_a, isolate_b, start_a, start_b, set_a, set_b, clear_a, clear_b, enable_moved;
    code_moved   = current.code != previous.code;
    isolate_a    = previous.track_a && !current.track_a;
    isolate_b    = previous.track_b && !current.track_b;
    start_a      = !previous.track_a && current.track_a;
    start_b      = !previous.track_b && current.track_b;
    set_a        = !previous.reset_a && current.reset_a;
    set_b        = !previous.reset_b && current.reset_b;
    clear_a      = previous.reset_a && !current.reset_a;
    clear_b      = previous.reset_b && !current.reset_b;
    enable_moved = current.strobe_en != previous.strobe_en;

    if (rising) begin
      if (code_moved) fail("code changed on a rising edge");
      if (start_a || start_b) fail("tracking started on a rising edge");
      // The one release on a rising edge: both caps together, isolated,
      // when the synchroniser lets the logic go, before any visit.
      if ((clear_a || clear_b) &&
          !(clear_a && clear_b && !tracked_since_reset && !current.track_a && !current.track_b))
        fail("reset released on a rising edge");
      if ((isolate_a || isolate_b) && (set_a || set_b)) fail("isolation and reset on one edge");
    end else begin
      if (isolate_a || isolate_b) fail("isolation on a falling edge");
      if (set_a || set_b) fail("reset asserted on a falling edge");
      if (enable_moved) fail("strobe_en changed on a falling edge");
      if (clear_a != start_a || clear_b != start_b) fail("reset release and tracking apart");
      if (code_moved && (start_a || start_b)) fail("code change and tracking start on one edge");
    end
    if (previous.done && (code_moved || start_a || start_b || enable_moved)) fail("activity after done");
    if (previous.done && !current.done) fail("done fell");
  endtask

  // RESET STATE
  task automatic check_reset_state();
    if (code !== start_code) fail("code is not the start code in reset");
    if (det_en !== 1'b1) fail("det_en low in reset");
    if (clock_en !== 1'b1) fail("clock_en low in reset");
    if (reset_a !== 1'b1 || reset_b !== 1'b1) fail("caps not reset in reset");
    if (track_a !== 1'b0 || track_b !== 1'b0) fail("cap tracking in reset");
    if (strobe_en !== 1'b0) fail("strobe_en high in reset");
    if (done !== 1'b0) fail("done high in reset");
  endtask

  // release rst_n at several phases of the clock
  int release_count = 0;

  task automatic enter_reset(input int start);
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #0.1;
    start_code = start[3:0];
    cmp = 1'bx;
    #0.1;
    check_reset_state();
    repeat (2) @(posedge clk);
    #1;
    check_reset_state();
    hold_a = 0.0; hold_b = 0.0; filled_a = 0; filled_b = 0;
    saw_track = 0; saw_strobe_en = 0; logic_rises_after_done = 0;
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(0.3 + 2.4 * (release_count % 4));
    release_count++;
    rst_n = 1'b1;
  endtask

  task automatic count_to_done(output int clocks);
    clocks = 0;
    while (!done && clocks <= MAX_CLOCKS + 20) begin
      @(posedge clk);
      clocks++;
      #1;
    end
  endtask

  // SEARCH RUNS
  int  worst_clocks = 0;
  string worst_case = "";
  real worst_error = 0.0;
  string worst_error_case = "";

  task automatic search(input int start, input real peak);
    int  clocks, best;
    real best_value;
    runs++;
    peak_position = peak;
    $sformat(context_text, "start %0d peak %0.2f", start, peak);
    force_pin = 1'b0;
    enter_reset(start);
    release_reset();
    count_to_done(clocks);
    if (!done) begin
      fail("no done");
      return;
    end
    if (clocks > MAX_CLOCKS) fail($sformatf("%0d clocks to done", clocks));
    if (clocks > worst_clocks) begin
      worst_clocks = clocks;
      worst_case = context_text;
    end

    best = 0;
    best_value = held_peak(0, peak);
    for (int c = 1; c < 16; c++)
      if (held_peak(c, peak) > best_value) begin
        best = c;
        best_value = held_peak(c, peak);
      end
    if (ideal && held_peak(code, peak) < best_value - 1e-12)
      fail($sformatf("final code %0d, best %0d", code, best));
    if ($itor(code) - peak > worst_error || peak - $itor(code) > worst_error) begin
      worst_error = ($itor(code) > peak) ? $itor(code) - peak : peak - $itor(code);
      $sformat(worst_error_case, "%s final %0d", context_text, code);
    end

    repeat (3) @(posedge clk);
    #1;
    if (logic_rises_after_done != 0) fail("logic clock still running after done");
    if (!done || det_en || clock_en) fail("done state lost");
  endtask

  // FORCE RUNS
  task automatic forced(input int start, input int forced_code, input bit hold_during_reset);
    int clocks;
    runs++;
    $sformat(context_text, "force %0d start %0d", forced_code, start);
    force_pin = hold_during_reset;
    force_code = forced_code[3:0];
    enter_reset(start);
    force_pin = 1'b1;
    release_reset();
    count_to_done(clocks);
    if (!done) begin
      fail("no done in force mode");
      return;
    end
    if (clocks > 4) fail($sformatf("%0d clocks to done in force mode", clocks));
    repeat (3) @(posedge clk);
    #1;
    if (code !== forced_code[3:0]) fail($sformatf("code %0d in force mode", code));
    if (det_en || clock_en) fail("detector or clock on in force mode");
    if (saw_track || saw_strobe_en) fail("search activity in force mode");
    if (logic_rises_after_done != 0) fail("logic clock running after done in force mode");
  endtask

  // RESET DURING A SEARCH
  task automatic reset_midway(input int start);
    runs++;
    peak_position = 9.3;
    $sformat(context_text, "reset during search from %0d", start);
    force_pin = 1'b0;
    enter_reset(start);
    release_reset();
    repeat (9) @(posedge clk);
    #2.0;
    rst_n = 1'b0;
    #0.2;
    check_reset_state();
    #20;
    check_reset_state();
  endtask

  // BAD INPUTS
  // Each run must end with done high, a defined code and at most MAX_CLOCKS clocks; they count in
  // failures like every other check, and apart from the figures of the search runs above.
  int    bad_runs = 0;
  int    bad_worst_clocks = 0;
  string bad_worst_case = "";

  // worst distance from the end code nearest the tone, over the runs with the tone beyond an end
  int    bad_worst_end_error = 0;
  string bad_worst_end_case = "";

  // The end of a run from reset release; expect_code is the code an ideal latch must end on, or -1
  // where any defined code will do. As for the best-code check of the search runs, a latch offset
  // or visit errors turn the final-code check off (the end error is then printed as a figure), and
  // leave every other check on.
  task automatic finish_bad(input int expect_code, input bit beyond_end);
    int clocks, error;
    count_to_done(clocks);
    if (!done) begin
      fail("no done");
      return;
    end
    if (clocks > MAX_CLOCKS) fail($sformatf("%0d clocks to done", clocks));
    if (clocks > bad_worst_clocks) begin
      bad_worst_clocks = clocks;
      bad_worst_case = context_text;
    end
    if ((^code) === 1'bx) fail($sformatf("final code %b is not defined", code));
    else if (expect_code >= 0) begin
      error = (int'(code) > expect_code) ? int'(code) - expect_code : expect_code - int'(code);
      if (ideal && error != 0) fail($sformatf("final code %0d, the search must end on %0d", code, expect_code));
      if (beyond_end && error > bad_worst_end_error) begin
        bad_worst_end_error = error;
        $sformat(bad_worst_end_case, "%s final %0d", context_text, code);
      end
    end
    repeat (3) @(posedge clk);
    #1;
    if (logic_rises_after_done != 0) fail("logic clock still running after done");
    if (!done || det_en || clock_en) fail("done state lost");
  endtask

  task automatic bad_search(input string what, input int start, input real peak, input int expect_code);
    bad_runs++;
    peak_position = peak;
    $sformat(context_text, "%s, start %0d", what, start);
    force_pin = 1'b0;
    enter_reset(start);
    release_reset();
    finish_bad(expect_code, expect_code >= 0);
  endtask

  // No tone: every held value is the same (swing 0), so the latch decides on its offset and the
  // visit errors alone, or at random (noise).
  task automatic no_tone();
    real swing_kept, offset_kept;
    real offsets_mv[5] = '{0.0, 2.0, -2.0, 8.0, -8.0};
    swing_kept = swing;
    offset_kept = offset;
    swing = 0.0;
    foreach (offsets_mv[k]) begin
      offset = offset_kept + offsets_mv[k] * 1e-3;
      for (int start = 0; start < 16; start++)
        bad_search($sformatf("no tone, offset %+0.1f mV", offset * 1e3), start, 7.0, -1);
    end
    offset = offset_kept;
    latch_noise = 1;
    for (int draw = 0; draw < 8; draw++)
      for (int start = 0; start < 16; start++)
        bad_search($sformatf("no tone, latch on noise, draw %0d", draw), start, 7.0, -1);
    latch_noise = 0;
    swing = swing_kept;
  endtask

  // Tone beyond an end of the bank. Code 0 has the bank's highest peak frequency (lna_ac at tt:
  // 2.572 GHz, code 15 2.279 GHz). A 2.50 GHz tone lies at or beyond code 0 where a corner pulls
  // the bank down (ss_hot reaches 65 MHz past 2.44 GHz), a 2.38 GHz tone at or beyond code 15 where
  // it pushes the bank up; the held value is then monotonic over all codes, and the search must
  // end on the end code nearest the tone. Positions are in codes, as peak_position.
  task automatic tone_beyond_ends();
    real below[5] = '{0.0, -0.5, -1.0, -2.0, -4.0};
    real above[5] = '{15.0, 15.5, 16.0, 17.0, 19.0};
    foreach (below[k])
      for (int start = 0; start < 16; start++)
        bad_search($sformatf("tone 2.50 GHz at code %0.1f", below[k]), start, below[k], 0);
    foreach (above[k])
      for (int start = 0; start < 16; start++)
        bad_search($sformatf("tone 2.38 GHz at code %0.1f", above[k]), start, above[k], 15);
  endtask

  // Reset asserted during the search, at a clock and a phase of it, for a glitch of 0.5 ns or for
  // 25 ns, then released at once: the logic must be in its reset state while rst_n is low, and the
  // search must then run afresh to done. With an ideal latch it must end on the best code.
  task automatic reset_restart(input int start, input int hit_clock, input real phase, input real hold);
    int best;
    bad_runs++;
    peak_position = 9.3;
    $sformat(context_text, "reset at clock %0d + %0.1f ns for %0.1f ns, start %0d", hit_clock, phase, hold,
             start);
    force_pin = 1'b0;
    enter_reset(start);
    release_reset();
    repeat (hit_clock) @(posedge clk);
    #(phase);
    rst_n = 1'b0;
    #0.2;
    check_reset_state();
    #(hold - 0.2);
    check_reset_state();
    hold_a = 0.0; hold_b = 0.0; filled_a = 0; filled_b = 0;
    logic_rises_after_done = 0;
    rst_n = 1'b1;
    best = 0;
    for (int c = 1; c < 16; c++)
      if (held_peak(c, peak_position) > held_peak(best, peak_position)) best = c;
    finish_bad(best, 1'b0);
  endtask

  int  restart_starts[3] = '{0, 7, 15};
  int  restart_clocks[10] = '{1, 2, 3, 4, 6, 9, 14, 20, 27, 34};
  real restart_phases[2] = '{2.0, 7.0};   // clk high, clk low

  initial begin
    if (!$value$plusargs("offset_mv=%f", offset)) offset = 0.0;
    offset = offset * 1e-3;
    if (!$value$plusargs("peak_step=%d", peak_step)) peak_step = 5;
    if (!$value$plusargs("peak_low=%d", peak_low)) peak_low = 0;
    if (!$value$plusargs("peak_high=%d", peak_high)) peak_high = 1500;
    if (!$value$plusargs("swing_mv=%f", swing)) swing = 250.0;
    swing = swing * 1e-3;
    if (!$value$plusargs("spread_mv=%f", spread)) spread = 0.0;
    spread = spread * 1e-3;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    ideal = offset == 0.0 && spread == 0.0;

    for (int start = 0; start < 16; start++)
      for (int p = peak_low; p <= peak_high; p += peak_step)
        search(start, p / 100.0);

    for (int c = 0; c < 16; c++) begin
      forced(15 - c, c, 1'b1);
      forced(c, c ^ 5, 1'b0);
    end

    reset_midway(3);
    reset_midway(14);

    no_tone();
    tone_beyond_ends();
    foreach (restart_starts[i])
      foreach (restart_clocks[j])
        foreach (restart_phases[k]) begin
          reset_restart(restart_starts[i], restart_clocks[j], restart_phases[k], 0.5);
          reset_restart(restart_starts[i], restart_clocks[j], restart_phases[k], 25.0);
        end

    $display("runs = %0d", runs);
    $display("strobes = %0d", strobes);
    $display("worst_clocks = %0d", worst_clocks);
    $display("worst_clocks_case = %s", worst_case);
    $display("worst_code_error = %0.2f", worst_error);
    $display("worst_error_mhz = %0.1f", worst_error * STEP_RATIO * 2440.0);
    $display("worst_error_case = %s", worst_error_case);
    $display("bad_input_runs = %0d", bad_runs);
    $display("bad_input_worst_clocks = %0d", bad_worst_clocks);
    $display("bad_input_worst_clocks_case = %s", bad_worst_case);
    $display("bad_input_worst_end_error = %0d", bad_worst_end_error);
    $display("bad_input_worst_end_case = %s", bad_worst_end_case);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tune_fsm_tb: %0d failed checks", failures);
    $finish;
  end

endmodule
