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
    .clk(logic_clk), .rst_n(rst_n), .start_code(start_code), .\force (force_pin),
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
    #0.2 cmp = (hold_a - hold_b + offset) > 0.0;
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

  always @(clk) begin
    #(PERIOD / 4);
    current = '{code, det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en, strobe, rst_n};
    if (track_a || track_b) saw_track = 1;
    if (strobe_en) saw_strobe_en = 1;
    if (rst_n) check_levels();
    if (have_previous && previous.rst_n && current.rst_n) check_edge(clk);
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
      if (clear_a || clear_b) fail("reset released on a rising edge");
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

    $display("runs = %0d", runs);
    $display("strobes = %0d", strobes);
    $display("worst_clocks = %0d", worst_clocks);
    $display("worst_clocks_case = %s", worst_case);
    $display("worst_code_error = %0.2f", worst_error);
    $display("worst_error_mhz = %0.1f", worst_error * STEP_RATIO * 2440.0);
    $display("worst_error_case = %s", worst_error_case);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tune_fsm_tb: %0d failed checks", failures);
    $finish;
  end

endmodule
