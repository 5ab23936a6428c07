// Reset test of tune_fsm: counts output bits that are x or z in reset and after its release.
`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD       = 10.0;
  localparam int  TRIALS       = 8;
  localparam int  CLOCKS_AFTER = 12;
  localparam int  OUTPUT_BITS  = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [3:0] start_code = 'x;
  logic       force_pin = 1'bx;
  logic [3:0] force_code = 'x;
  logic       cmp = 1'bx;
  wire  [3:0] code;
  wire        det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en;

  // logic clock through the latch-based gate, as on the chip
  logic logic_enable;
  wire  logic_clk = clk & logic_enable;
  always @* if (!clk) logic_enable = clock_en;
  always #(PERIOD / 2) clk = !clk;

  tune_fsm dut (
    .clk(logic_clk), .rst_n(rst_n), .start_code(start_code), .force_en(force_pin),
    .force_code(force_code), .cmp(cmp), .code(code), .det_en(det_en), .track_a(track_a),
    .track_b(track_b), .reset_a(reset_a), .reset_b(reset_b), .strobe_en(strobe_en),
    .done(done), .clock_en(clock_en)
  );

  // SAMPLING
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;
  int seed = 20260101;

  task automatic sample();
    logic [OUTPUT_BITS-1:0] bits;
    bits = {code, det_en, track_a, track_b, reset_a, reset_b, strobe_en, done, clock_en};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  // the latch answers only after its first strobe
  bit strobed = 0;
  always @(posedge clk) if (strobe_en) strobed = 1;
  always @(negedge clk) if (strobed) cmp = $random(seed);

  initial begin
    for (int trial = 0; trial < TRIALS; trial++) begin
      // reset with the straps unknown except the start code
      #(PERIOD * (0.13 + 0.21 * trial));
      rst_n = 1'b0;
      start_code = $random(seed);
      force_pin = 1'bx;
      force_code = 'x;
      cmp = 1'bx;
      strobed = 0;
      #0.5 sample();
      repeat (6) begin
        #(PERIOD / 2) sample();
      end

      // release with random straps
      force_pin = trial % 4 == 3;
      force_code = $random(seed);
      #(PERIOD * (0.1 + 0.17 * trial));
      rst_n = 1'b1;
      repeat (2 * CLOCKS_AFTER) begin
        #(PERIOD / 2) sample();
      end
    end

    $display("reset test: %0d trials, %0d samples", TRIALS, samples);
    $display("unknown bits: %b (code[3:0] det_en track_a track_b reset_a reset_b strobe_en done clock_en)", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
