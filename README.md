# enktune-lna

enktune-lna is a 2.44 GHz low-noise amplifier for a low-power 2.4 GHz receiver on IHP SG13G2.
It is an inductively degenerated cascode stage whose output tank tunes itself at start-up: after
reset release a search steps a 4-bit capacitor bank while a source-follower peak detector and a
StrongARM latch compare the tank amplitude of successive codes. The search walks the code in
strides of four, then sweeps nine codes around the best code of that walk, 4 and 3 codes apart
in turn, and keeps the code at which the sweep's comparisons place the peak. It then powers the
detector and latch down, so every part meets its gain and noise figure without factory trim.

```
          board and package (bench side)                 enktune_lna
 50 ohm -- 10 pF -- Lg 9.5 nH (Q 40) --+-- RFIN -- M1/M2 cascode -- tank -- Rout 8.7 ohm -- RFOUT -- mixer, 500 fF
                      pad + ESD 100 fF |    | RFSRC               |   Ltank 2 nH (Q 10) to VDDT
                                       |    Ls 1.0 nH (Q 15)      |   tune_bank, 4 bits; tank_decap 109 pF VDDT to VSS
                                            vbias <-- bias_gen    +-- peak_detector -- hold A/B -- strongarm -- CMP
 VDD -- 1 nH -- VDD -- 5 ohm -- VDDT; decap 59 pF VDD to VSS                ^ det_en, track/reset A/B, strobe
 CLK, RST_N --> tune_fsm (RTL) --> code[3:0], det_en, track_a/b, reset_a/b, strobe_en, done
```

## Results

The core (lna_core with its bank) is drawn and every bench simulates its extraction, with the
fingers of each transistor merged back into one multi-finger device (see the engineering note on
the extracted core's fingers). The bias generator, detector, latch and decoupling block are
schematics. Transistor rows run at the four corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ff_cold (1.32 V, -40 C) and ss_cold (1.08 V, -40 C). Every figure below comes from the whole
`signoff run signoff/enktune_lna.toml --release` of 2026-12-25 on a clean clone at 6b44db1
(bench and corners named in each row).

| Row | Limit | Worst (corner) | Range over corners | Run |
|---|---|---|---|---|
| gain at 2.44 GHz, worst code whose peak is within 60 MHz | ≥ 15 dB | 16.89 dB (ss_cold) | 16.89 to 18.61 dB | lna_ac, 4 corners |
| noise figure at 2.44 GHz, source at 290 K | ≤ 4.0 dB | 1.68 dB (ss_hot) | 1.24 to 1.68 dB | lna_noise, 4 corners |
| noise figure, typical (stretch) | ≤ 3.0 dB | 1.46 dB (tt) | | lna_noise@tt |
| S11, 2.40 to 2.48 GHz | ≤ -7 dB | -10.88 dB (ff_cold) | -12.26 to -10.88 dB | lna_ac, 4 corners |
| μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.087 (ff_cold) | 1.087 to 1.127 | lna_stability, 4 corners |
| tuning range past 2.44 GHz | ≥ 0 MHz | 59.4 MHz (ff_cold) | 59.4 to 144.3 MHz | lna_ac, 4 corners |
| calibrated peak from 2.44 GHz, start code 0 | ≤ 60 MHz | 16.8 MHz (ff_cold) | 13.5 to 16.8 MHz | calibration, 4 corners |
| clocks from reset release to done | ≤ 40 | 35 (ff_cold) | 31 to 35 | calibration, 4 corners |
| gain of the -25 dBm tone after calibration | ≥ 15 dB | 17.42 dB (ss_cold) | 17.42 to 19.29 dB | calibration, 4 corners |
| power after calibration | ≤ 6 mW | 3.99 mW (tt) | | calibration@tt |
| bias start-up, fast and 100 µs ramps | ≤ 2 µs | 0.71 µs (ss_cold) | 0 to 0.71 µs | bias_startup, 4 corners |
| latch offset σ, 30 samples | ≤ 3 mV | 1.22 mV (tt) | | comparator_offset@tt |
| logic testbench failures | 0 | 0 | | logic_bench |
| unknown outputs after reset | 0 | 0 | | logic_reset |
| logic flow: routing violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 1.768 ns, 0.124 ns | | logic_flow |
| model gain against the transistors at the calibrated code | ≤ 1 dB | 0.07 dB (tt) | 0.05 to 0.07 dB | model, 4 corners |
| calibrated peak, model, 16 start codes, 6 mismatch samples a corner | ≤ 60 MHz | 17.3 MHz (ff_cold, sample 2) | 13.2 to 17.3 MHz | model, 4 corners |
| clocks to done, model, 16 start codes, 6 samples a corner | ≤ 40 | 39 | 35 to 39 | model, 4 corners |
| IIP3 at the calibrated code (stretch) | ≥ -10 dBm | -7.0 dBm (ss_hot) | -7.0 to -4.4 dBm | model, 4 corners |

The model rows come from models/enktune_lna.sv, a real-number model whose parameters the bench
`model` fits from its own transistor runs at each corner and sample, with rtl/tune_fsm.sv in the
loop; the document "Real-number model" gives its equations and every run.

The project's own rows, from the same run:

| Row | Limit | Worst (corner) | Run |
|---|---|---|---|
| search error at a latch offset of ±8 mV, 16 start codes, peak anywhere in the bank | ≤ 60 MHz | 56.4 MHz (ff_cold) | search_offset, 4 corners |
| model calibration with the latch offset forced to ±8 mV, 16 start codes | ≤ 60 MHz | 38.3 MHz (ss_cold); 33.8 to 38.3 MHz | model, 4 corners |
| held-value spread over nine visits at one tank amplitude | ≤ 4 mV | 3.63 mV (ss_hot) | detector_visits, 4 corners |
| held difference for a 1% tank step at the top | ≥ 1.5 mV | 1.56 mV (tt) | detector_visits, 4 corners |
| latch offset σ, 30 samples, every corner | ≤ 2 mV | 1.25 mV (ss_hot) | comparator_offset, 4 corners |
| calibrated peak with mismatch, 4 samples | ≤ 60 MHz | 15.0 MHz; 14.6 to 15.0 MHz | calibration@tt |
| M1's gate drift over the search | ≤ 1 mV | 0.94 mV (ss_cold) | calibration, 4 corners |
| largest bank-switch Vds | ≤ 1.5 V | 0.81 V (ff_cold) | calibration, 4 corners |
| vbias at reset release from its final value | ≤ 4 mV | 2.35 mV (ss_hot) | calibration, 4 corners |

Planted faults, each a patch that signoff applies to a copy: the bias start-up device
disconnected (caught by row startup), a search that never reverses (logic_bench) and a missing
via in a bank switch (LVS of lna_core) run in every CI run; the bank's fixed MIM drawn 30% large
runs only in `signoff run --release`, because signoff reruns the model rows alone under it (24
model runs, 30 minutes). In the release run above it was caught by model_calibration_peak
(79.92 MHz at ss_hot, 12 of 24 runs above 60 MHz) and by model_forced_offset (324.89 MHz), and
the run ended SIGNOFF PASS with 4 of 4 faults caught.

The detector and latch decide held differences of 6.3 to 8.2 mV right in both orders at every
corner (detector_latch), and a held cap moves at most 0.013 mV across a strobe (latch kickback).
In the whole CI run at ff0f6c4 the whole-circuit transient on the extracted core took 5.7 to 7.5
minutes a corner on one thread (calibration, transient_s, on an 8-core machine shared with the
run's other benches) and the model bench 2.3 to 3.1 minutes a run; the model bench takes 2 minutes
45 seconds at tt alone. signoff prints these rows as met "on the schematic"; the lna_core in each
bench's netlist is still the extraction, as the first line of each run's cells.spice says, and the
other blocks are schematics.
signoff/lna_core.toml judges the drawn core itself: DRC and LVS clean, and the core alone on
Magic's resistance-and-capacitance extraction (rows core_gain, core_noise_figure, core_s11 and
core_stability, from the benches core_ac, core_noise and core_stability on one fixture,
benches/core_fixture.inc). These four rows came in after the release run above, which has no
figure of them.

![calibration at tt](doc/calibration_tt.png)

The plot (generated by `benches/plot_calibration.py` from `calibration@tt` of the same run)
shows the search from start code 0. The coarse walk climbs 0, 4, 8, 12 and 15, code 8 is the
highest, and the sweep then measures codes 4, 8, 5, 9, 6, 10, 7, 11 and 8, each against the one
before. Code 6 is kept, 14.6 MHz from 2.44 GHz, after 33 clocks.

## Using it

Two commands:

- `make` runs the main job: the whole circuit at the typical corner (netlists, RTL, the core's
  layout and its extraction, then the calibration bench through `signoff sim`).
- `.ci/run` installs what is missing, builds everything from source, runs its own measurement of
  the kit's rules LU.b and the wide-metal spacing on the drawn core (`make kit_rules`), then the
  project's tests (`make test`) beside `signoff run` on every configuration in `signoff/`, and
  prints each log, the wall time of each, and `signoff/pending`. On a clean clone with an empty
  HOME it took 27 minutes 3 seconds on 8 cores on 2026-12-25 at ff0f6c4 (enktune_lna 1559 s,
  lna_core 45 s and tests 63 s, side by side), and 24 minutes 30 seconds at 7d85e79. Two earlier
  whole runs, with the tests and the two configurations one after another, took 27 minutes 12 seconds (at 42d84e2) and 30 minutes 37
  seconds (at 03dbe6d). The sign-off of enktune_lna keeps all eight cores busy, and the same
  simulations took 14% more time in the second run than in the first.

`make plots` draws doc/frequency_response.png, doc/gain_vs_code.png and doc/model_calibration.png
from the folders of the last whole `signoff run`. Outside CI, `make bad_inputs` runs the whole
circuit at tt with no tone (document "Bad inputs").

Outside CI, `make crossings` runs each block's shortest bench at the crossing corners of
benches/crossings.toml (slow and cold at high supply, fast and hot at low supply, passives against
transistors); `make -j5 crossings` runs the five crossings side by side, about 10 minutes on
five cores. Its results are kept in the document "Crossing runs".

The project needs `signoff`, the sign-off command of this design flow. Only a last line of
`SIGNOFF PASS` from it is signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`. It also needs ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout, Icarus Verilog,
Yosys, OpenROAD-flow-scripts with the ihp-sg13g2 platform, the IHP SG13G2 kit under `PDK_ROOT`,
Netgen, and Python 3 with NumPy, pytest and the klayout module (matplotlib for the plots).

RST_N must stay low until at least 2 µs after VDD reaches 90% of its final value, so that the
bias has settled before the search starts.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | xschem leaf blocks and the hand-written SPICE above them (enktune_lna.spice, tank_inductor.spice, package.spice, tune_fsm_cosim.spice) |
| rtl/ | tune_fsm.sv, the search |
| models/ | enktune_lna.sv, the real-number model, and its testbench around the search RTL |
| layout/ | lna_core.tcl, the core's layout script; the GDS post-step, the finger merge of the extraction, the kit-rule measurement and the picture script |
| benches/ | ngspice decks, the calibration and review command benches, the logic benches and their measurement code |
| flow/ | the stock OpenROAD flow settings for tune_fsm |
| signoff/ | enktune_lna.toml, the locked enktune_lna.limits.toml, lna_core.toml (the drawn core) and pending |
| tests/ | tests of the measurement code and the logic; cases/ (written here), faults/ (planted-bug patches) |
| doc/ | datasheet, design review, notes on each design failure |
