// Real-number model of the LNA, its tank bank, peak detector and StrongARM latch.
`timescale 1ns/1ps

module enktune_lna #(
  parameter string PARAMS = "model_params.txt"
) (
  input  real        tone_hz,        // 0 for no tone
  input  real        tone_dbm,       // available power from 50 ohm
  input  logic [3:0] code,
  input  logic       det_en,
  input  logic       track_a,
  input  logic       track_b,
  input  logic       reset_a,
  input  logic       reset_b,
  input  logic       strobe,
  output logic       cmp,
  output real        hold_a,
  output real        hold_b
);

  localparam real PI = 3.14159265358979;
  localparam real SOURCE_OHM = 50.0;

  // PARAMETERS FROM THE BLOCK RUNS
  real centre_hz [16];      // gain peak of each code
  real peak_gain [16];      // RFOUT over source EMF at the peak, V/V
  real q_loaded [16];       // from the -3 dB width
  real nf_db [16];          // at 2.44 GHz
  real k3;                  // compression of the core, 1/V^2 of RFOUT amplitude
  real held [4];            // held level = held[0] + held[1] A + held[2] A^2 + held[3] A^3
  real spread;              // full visit-to-visit range of a held value, V
  real offset;              // latch input offset, inp - inn, V
  real track_window;        // tracking time of the detector bench, ns
  int  seed;

  task automatic read_parameters();
    int    file, status, index;
    string name;
    real   value;
    int    seen;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "enktune_lna: cannot open %s", PARAMS);
    seen = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%s %d %f\n", name, index, value);
      if (status != 3) $fatal(1, "enktune_lna: unreadable line in %s", PARAMS);
      seen++;
      if (name == "centre_hz") centre_hz[index] = value;
      else if (name == "peak_gain") peak_gain[index] = value;
      else if (name == "q_loaded") q_loaded[index] = value;
      else if (name == "nf_db") nf_db[index] = value;
      else if (name == "held") held[index] = value;
      else if (name == "k3") k3 = value;
      else if (name == "spread") spread = value;
      else if (name == "offset") offset = value;
      else if (name == "track_window") track_window = value;
      else if (name == "seed") seed = int'(value);
      else $fatal(1, "enktune_lna: unknown parameter %s", name);
    end
    $fclose(file);
    if (seen != 4 * 16 + 4 + 5) $fatal(1, "enktune_lna: %0d parameters in %s, expected %0d", seen, PARAMS, 4 * 16 + 4 + 5);
  endtask

  bit loaded = 0;

  initial begin
    read_parameters();
    loaded = 1;
  end

  // TANK
  // Second-order resonance of the selected code, and third-order compression of the core
  function automatic real small_signal_gain(input int c, input real f);
    real x;
    if (f <= 0.0) return 0.0;
    x = q_loaded[c] * (f / centre_hz[c] - centre_hz[c] / f);
    return peak_gain[c] / $sqrt(1.0 + x * x);
  endfunction

  function automatic real source_amplitude(input real dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  // The core compresses with its output swing: out = lin (1 + 0.75 k3 lin^2), lin = gain A.
  function automatic real output_amplitude(input int c, input real f, input real dbm);
    real linear;
    if (f <= 0.0 || c < 0) return 0.0;
    linear = small_signal_gain(c, f) * source_amplitude(dbm);
    return linear * (1.0 + 0.75 * k3 * linear * linear);
  endfunction

  function automatic real gain_db(input int c, input real f, input real dbm);
    return 20.0 * $log10(output_amplitude(c, f, dbm) / source_amplitude(dbm));
  endfunction

  // Referred to the source, a3 / a1 = k3 gain^2.
  function automatic real iip3_dbm(input int c, input real f);
    real gain, a_squared;
    gain = small_signal_gain(c, f);
    a_squared = 4.0 / (3.0 * (k3 < 0.0 ? -k3 : k3) * gain * gain);
    return 10.0 * $log10(a_squared / (8.0 * SOURCE_OHM) / 1e-3);
  endfunction

  // The tank amplitude moves to each new code's value with the ring-down time constant Q / (pi f0).
  real amplitude = 0.0, amplitude_from = 0.0, amplitude_to = 0.0;
  real code_time = 0.0;

  always @(code or tone_hz or tone_dbm or loaded) if (loaded) begin
    amplitude_from = tank_amplitude();
    amplitude_to = (^code) === 1'bx ? 0.0 : output_amplitude(code, tone_hz, tone_dbm);
    code_time = $realtime;
  end

  function automatic real tank_amplitude();
    real tau_ns;
    if ((^code) === 1'bx) return 0.0;
    tau_ns = q_loaded[code] / (PI * centre_hz[code]) * 1e9;
    return amplitude_to + (amplitude_from - amplitude_to) * $exp(-($realtime - code_time) / tau_ns);
  endfunction

  // DETECTOR
  // A cap holds the detector's transfer at the tank amplitude seen when it is isolated, plus a
  // visit error uniform over the measured spread.
  function automatic real held_level(input real a);
    return held[0] + a * (held[1] + a * (held[2] + a * held[3]));
  endfunction

  function automatic real visit_error();
    return 0.5 * spread * ($itor($dist_uniform(seed, -1000000, 1000000)) / 1.0e6);
  endfunction

  real track_start_a = 0.0, track_start_b = 0.0;
  int  short_tracks = 0;

  always @(posedge track_a) track_start_a = $realtime;
  always @(posedge track_b) track_start_b = $realtime;

  always @(posedge reset_a or negedge det_en) hold_a = held[0];
  always @(posedge reset_b or negedge det_en) hold_b = held[0];

  always @(negedge track_a) if (det_en) begin
    if ($realtime - track_start_a < track_window - 0.01) short_tracks++;
    hold_a = held_level(tank_amplitude()) + visit_error();
  end

  always @(negedge track_b) if (det_en) begin
    if ($realtime - track_start_b < track_window - 0.01) short_tracks++;
    hold_b = held_level(tank_amplitude()) + visit_error();
  end

  // LATCH
  initial cmp = 1'b0;
  always @(posedge strobe) if (det_en) #0.2 cmp = (hold_a - hold_b) > offset;

endmodule
