// Calibration of the real-number model by the unmodified search RTL, from every start code.
`timescale 1ns/1ps

module enktune_lna_tb;

  // SETTINGS
  localparam real PERIOD     = 10.0;   // 100 MHz search clock
  localparam real CENTRE_HZ  = 2.44e9;
  localparam real TONE_DBM   = -25.0;
  localparam int  MAX_CLOCKS = 40;

  // DUT, MODEL AND CLOCK GATES
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] start_code = '0;
  logic       cmp;
  wire  [3:0] code;
  wire        det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en;
  real        tone_hz = CENTRE_HZ;
  real        hold_a, hold_b;

  // Both gates are the kit's latch-based clock gate, as at the top level.
  logic logic_enable, strobe_enable;
  wire  logic_clk = clk & logic_enable;
  wire  strobe = !clk & strobe_enable;

  always @* if (!clk) logic_enable = clock_en;
  always @* if (clk) strobe_enable = strobe_en;

  always #(PERIOD / 2) clk = !clk;

  tune_fsm search_logic (
    .clk(logic_clk), .rst_n(rst_n), .start_code(start_code), .force_en(1'b0), .force_code(4'd0),
    .cmp(cmp), .code(code), .det_en(det_en), .track_a(track_a), .track_b(track_b),
    .reset_a(reset_a), .reset_b(reset_b), .strobe_en(strobe_en), .done(done), .clock_en(clock_en)
  );

  enktune_lna analog (
    .tone_hz(tone_hz), .tone_dbm(TONE_DBM), .code(code), .det_en(det_en), .track_a(track_a),
    .track_b(track_b), .reset_a(reset_a), .reset_b(reset_b), .strobe(strobe), .cmp(cmp),
    .hold_a(hold_a), .hold_b(hold_b)
  );

  // ONE SEARCH
  int failures = 0;

  task automatic calibrate(input int start, input string name, output int final_code, output int clocks);
    rst_n = 1'b0;
    start_code = start[3:0];
    repeat (3) @(posedge clk);
    #3.3 rst_n = 1'b1;
    clocks = 0;
    while (!done && clocks <= MAX_CLOCKS + 20) begin
      @(posedge clk);
      clocks++;
      #1;
    end
    final_code = code;
    if (!done) begin
      failures++;
      $display("FAIL %s from start code %0d: no done after %0d clocks", name, start, clocks);
    end else if (clocks > MAX_CLOCKS) begin
      failures++;
      $display("FAIL %s from start code %0d: %0d clocks", name, start, clocks);
    end
    if ((^code) === 1'bx) begin
      failures++;
      $display("FAIL %s from start code %0d: code undefined", name, start);
    end
  endtask

  function automatic real peak_error_mhz(input int c);
    real difference;
    difference = analog.centre_hz[c] - CENTRE_HZ;
    return (difference < 0.0 ? -difference : difference) / 1e6;
  endfunction

  // RESET DURING A SEARCH
  task automatic reset_midway(input int start, output int final_code, output int clocks);
    rst_n = 1'b0;
    start_code = start[3:0];
    repeat (3) @(posedge clk);
    #3.3 rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #2.0 rst_n = 1'b0;
    #0.2;
    if (done || code !== start[3:0]) begin
      failures++;
      $display("FAIL reset during the search: done %b, code %0d in reset", done, code);
    end
    calibrate(start, "search after a reset during the search", final_code, clocks);
  endtask

  // RUNS
  real forced_mv;
  int  final_code, clocks, worst_clocks, start0_code;
  real worst_error, error;
  int  no_tone_code, low_tone_code, high_tone_code, restarted_code;

  initial begin
    #0.1;
    if ($value$plusargs("offset_mv=%f", forced_mv)) analog.offset = forced_mv * 1e-3;

    // every start code at 2.44 GHz
    worst_clocks = 0;
    worst_error = 0.0;
    for (int start = 0; start < 16; start++) begin
      calibrate(start, "search", final_code, clocks);
      if (start == 0) start0_code = final_code;
      if ($test$plusargs("verbose")) $display("start %0d final %0d clocks %0d", start, final_code, clocks);
      error = peak_error_mhz(final_code);
      if (error > worst_error) worst_error = error;
      if (clocks > worst_clocks) worst_clocks = clocks;
    end

    // bad inputs
    tone_hz = 0.0;
    calibrate(0, "no tone", no_tone_code, clocks);
    tone_hz = 2.38e9;
    calibrate(15, "tone at 2.38 GHz", low_tone_code, clocks);
    tone_hz = 2.50e9;
    calibrate(0, "tone at 2.50 GHz", high_tone_code, clocks);
    tone_hz = CENTRE_HZ;
    reset_midway(3, restarted_code, clocks);

    $display("offset_mv = %0.3f", analog.offset * 1e3);
    $display("peak_offset_mhz = %0.2f", worst_error);
    $display("clocks = %0d", worst_clocks);
    $display("start0_code = %0d", start0_code);
    $display("start0_peak_offset_mhz = %0.2f", peak_error_mhz(start0_code));
    $display("model_gain_db = %0.3f", analog.gain_db(start0_code, CENTRE_HZ, TONE_DBM));
    $display("model_nf_db = %0.3f", analog.nf_db[start0_code]);
    $display("iip3_dbm = %0.2f", analog.iip3_dbm(start0_code, CENTRE_HZ));
    $display("no_tone_code = %0d", no_tone_code);
    $display("tone_2380_code = %0d", low_tone_code);
    $display("tone_2500_code = %0d", high_tone_code);
    $display("reset_midway_code = %0d", restarted_code);
    $display("short_tracks = %0d", analog.short_tracks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
