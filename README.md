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
 50 ohm -- 10 pF -- Lg 10.2 nH (Q 40) -+-- RFIN -- M1/M2 cascode -- tank -- Rout 8.7 ohm -- RFOUT -- mixer, 500 fF
                      pad + ESD 100 fF |    | RFSRC               |   Ltank 2 nH (Q 10) to VDDT
                                       |    Ls 1.0 nH (Q 15)      |   tune_bank, 4 bits; tank_decap 109 pF VDDT to VSS
                                            vbias <-- bias_gen    +-- peak_detector -- hold A/B -- strongarm -- CMP
 VDD -- 1 nH -- VDD -- 5 ohm -- VDDT; decap 59 pF VDD to VSS                ^ det_en, track/reset A/B, strobe
 CLK, RST_N --> tune_fsm (RTL) --> code[3:0], det_en, track_a/b, reset_a/b, strobe_en, done
```

## Results

Every analog block is drawn: the core (lna_core with its bank and its tank decap) for its RF
currents, and the latch, the detector, the bias generator and the supply decap. Each is signed
off alone in its own configuration and simulated in the whole IP on one netlist of its own:
Magic's resistance-and-capacitance extraction with each multi-finger transistor merged back into
one device with ng fingers, as the kit's models take it, each device's strap corrected for the
merge and every wire kept (note "Extracted core: one merged R+C netlist"). Transistor rows run at the four corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ff_cold (1.32 V, -40 C) and ss_cold (1.08 V, -40 C). The signed-off figures come from
the clean-clone run of `.ci/run` at d92a291 on 2026-12-26, every block on its merged R+C netlist
(lna_core and each drawn block SIGNOFF PASS, enktune_lna SIGNOFF OPEN on the held spread alone),
with the mixer load of 500 fF from RFOUT to the board's ground, as every bench places it.
Magic's own per-finger R+C netlist is the bounding case of the finger model
(`make rc_truth`, outside CI): every limit of the specification must hold there too.

| Row | Limit | Signed off: worst (corner) | Range over corners | Magic per-finger R+C: tt, ss_hot, ff_cold, ss_cold | Run |
|---|---|---|---|---|---|
| gain at 2.44 GHz, worst code whose peak is within 60 MHz | ≥ 15 dB | 16.31 dB (ss_cold) | 16.31 to 18.12 dB | 16.65, 15.94, 16.88, **14.84 dB** (missed at ss_cold) | lna_ac |
| noise figure at 2.44 GHz, source at 290 K | ≤ 4.0 dB | 1.52 dB (ss_hot) | 1.00 to 1.52 dB | 1.39, 1.71, 1.10, 1.31 dB | lna_noise |
| noise figure, typical (stretch) | ≤ 3.0 dB | 1.26 dB (tt) | | 1.39 dB | lna_noise@tt |
| S11, 2.40 to 2.48 GHz | ≤ -7 dB | -11.30 dB (ss_cold) | -13.52 to -11.30 dB | -8.80, -8.05, -9.13, -7.31 dB | lna_ac |
| μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.104 (ff_cold) | 1.104 to 1.140 | 1.143, 1.159, 1.125, 1.158 | lna_stability |
| tuning range past 2.44 GHz | ≥ 0 MHz | 59.0 MHz (ff_cold) | 59.0 to 136.7 MHz | 109.5, 51.7, 81.1, 55.6 MHz | lna_ac |
| calibrated peak from 2.44 GHz, start code 0 | ≤ 60 MHz | 13.3 MHz (ss_cold) | 5.5 to 13.3 MHz | not run | calibration |
| clocks from reset release to done | ≤ 40 | 33 (tt) | 31 to 33 | not run | calibration |
| gain of the -25 dBm tone after calibration | ≥ 15 dB | 16.59 dB (ss_cold) | 16.59 to 18.59 dB | not run | calibration |
| power after calibration | ≤ 6 mW | 3.92 mW (tt) | | not run | calibration@tt |
| bias start-up, fast and 100 µs ramps | ≤ 2 µs | 0.73 µs (ss_cold) | 0 to 0.73 µs | (no core) | bias_startup |
| latch offset σ, 30 samples | ≤ 3 mV | 1.56 mV (tt) | | (no core) | comparator_offset@tt |
| logic testbench failures | 0 | 0 | | | logic_bench |
| unknown outputs after reset | 0 | 0 | | | logic_reset |
| logic flow: routing violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 1.647 ns, 0.124 ns | | | logic_flow |
| model gain against the transistors at the calibrated code | ≤ 1 dB | 0.04 dB (ss_cold) | 0.03 to 0.04 dB | 0.003, 0.010, 0.011, 0.009 dB | model |
| calibrated peak, model, 16 start codes, 6 mismatch samples a corner | ≤ 60 MHz | 21.9 MHz (ff_cold, sample 6) | 7.2 to 21.9 MHz | no samples; nominal 15.84, 19.87, 19.86, 16.26 MHz | model |
| clocks to done, model, 16 start codes, 6 samples a corner | ≤ 40 | 39 (ss_hot) | 35 to 39 | no samples; nominal 37, 39, 35, 39 | model |
| IIP3 at the calibrated code (stretch) | ≥ -10 dBm | -6.7 dBm (ss_hot) | -6.7 to -3.9 dBm | -4.02, -5.51, -2.75, -3.43 dBm | model |

With the load returned to the chip's VSS, as an on-chip mixer's input is, every code's gain peak
sits higher: the tuning range past 2.44 GHz is then smaller than given here, most at ff_cold, and
the calibration can keep another code.

The per-finger column comes from `make rc_truth` on the core's layout of 2b32796 (the runs at tt
and ss_hot of the model and at ss_cold of lna_noise on 542ed77's benches, 27 to 75 minutes a run,
the others at the lowest priority beside other work); its model runs take no mismatch samples.
On that netlist the gain at ss_cold misses the specification: 14.84 dB against 15 dB (lna_ac;
S11 -7.31 dB), where the signed-off merged netlist gives 16.35 dB, and the project's own forced
±8 mV model row reads 62.34 MHz at tt and 62.0 MHz at ss_hot against its 60 MHz (58.4 and
58.6 MHz at ff_cold and ss_cold); both stand in signoff/pending. Rows marked "(no core)" come
from benches that hold no lna_core, and the whole-circuit transient is not run on the per-finger
netlist.

The model rows come from models/enktune_lna.sv, a real-number model whose parameters the bench
`model` fits from its own transistor runs at each corner and sample, with rtl/tune_fsm.sv in the
loop; the document "Real-number model" gives its equations and every run.

The project's own rows, from the same run:

| Row | Limit | Worst (corner) | Range | Run |
|---|---|---|---|---|
| search error at a latch offset of ±8 mV, 16 start codes, peak anywhere in the bank | ≤ 60 MHz | 56.4 MHz (ff_cold) | 47.0 to 56.4 MHz | search_offset |
| model calibration with the latch offset forced to ±8 mV, 16 start codes | ≤ 60 MHz | 47.6 MHz (ff_cold) | 31.1 to 47.6 MHz | model |
| held-value spread over nine visits at one tank amplitude | ≤ 4 mV | **4.48 mV (ff_cold), missed** | 3.38 to 4.48 mV | detector_visits |
| held difference for a 1% tank step at the top | ≥ 1.5 mV | 1.63 mV (tt) | 1.63 to 2.01 mV | detector_visits |
| latch offset σ, 30 samples, every corner | ≤ 2 mV | 1.62 mV (ss_hot) | 1.52 to 1.62 mV | comparator_offset |
| calibrated peak with mismatch, 4 samples | ≤ 60 MHz | 13.5 MHz (tt) | 12.3 to 13.5 MHz | calibration@tt |
| M1's gate drift over the search | ≤ 1 mV | 0.80 mV (ss_cold) | 0.08 to 0.80 mV | calibration |
| largest bank-switch Vds | ≤ 1.5 V | 0.80 V (ff_cold) | 0.70 to 0.80 V | calibration |
| vbias at reset release from its final value | ≤ 4 mV | 3.04 mV (ss_hot) | 0.92 to 3.04 mV | calibration |
| wrong detector and latch decisions, both orders | 0 | 0 | | detector_latch |
| largest change of a held cap across a strobe | ≤ 0.5 mV | 0.164 mV (tt) | 0.141 to 0.164 mV | detector_latch |
| held value against the tone's phase at isolation | ≤ 0.5 mV | 0.167 mV (ss_hot) | 0.001 to 0.167 mV | detector_phase |

The core alone (signoff/lna_core.toml, same run, the merged R+C netlist), by the whole IP's
definitions, with the package, the tank inductor, the 5 ohm tank feed, the 500 fF load and the
IP's bias generator around it. DRC is clean, LVS matches (58 devices, 13 ports) and the merged
netlist holds 4,449 fF of wiring capacitance and 1,826 resistors (pex).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| core_gain: gain, worst code whose peak is within 60 MHz | ≥ 16 dB | 18.12 dB | 17.45 dB | 18.40 dB | 16.60 dB | core_ac |
| core_noise_figure: noise figure at 2.44 GHz | ≤ 2.5 dB | 1.24 dB | 1.50 dB | 0.99 dB | 1.11 dB | core_noise |
| core_s11: S11, 2.40 to 2.48 GHz | ≤ -9 dB | -12.89 dB | -11.85 dB | -13.16 dB | -10.90 dB | core_ac |
| core_stability: μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.119 | 1.136 | 1.103 | 1.134 | core_stability |

On Magic's per-finger netlist the core's own rows are looser (core_ac@ss_cold: 15.59 dB against
the project's 16 dB and -8.71 dB against -9 dB, before Lg was centred); the specification's
limits hold there for the whole IP (table above). Each RF path's resistance on the extraction
stands against its budget in the note "RF current paths of the core and their resistance": CF
0.10 ohm, the tank loop's return 0.069 ohm with the decap's channel, the cascode gates' ground
through Ccas 0.91 ohm (budget 3, 94 ohm before it was redrawn), bit 3 0.71 ohm (budget 0.5),
M1's sources 0.56 ohm and its gate 1.38 ohm (budgets 0.5), the misses together less than a
tenth of a dB of gain.

The merge against Magic's own netlists (`make merge_check`, every corner): each RF path's
resistance with equal finger shares agrees within 0.2% on the two netlists (CF 0.1015 ohm on both,
the Ccas path 0.9065 against 0.9062 ohm, the tank return 0.0404 against 0.0403 ohm before the
decap's channel). The wiring's effect on the whole IP, R+C against capacitance only, is -0.67,
-0.63 and -0.67 dB of gain at tt, ss_hot and ff_cold on Magic's netlists against -0.66, -0.63
and -0.64 dB on the merged ones, +0.08, +0.10 and +0.07 dB of noise figure against +0.07, +0.09
and +0.06 dB, and every code's peak moves alike within 1.4 MHz: each inside the bounds of
0.05 dB, 0.05 dB and 2 MHz. At ss_cold the gain's effect is -0.62 dB on Magic's
netlists against -0.63 dB merged; the noise runs there found no operating point on Magic's
netlists, so the noise figure and the peaks at ss_cold are not compared (signoff/pending).

Planted faults, each a patch that signoff applies to a copy: the bias start-up device
disconnected (caught by row startup), a search that never reverses (logic_bench), the bank units'
track landings left out (LVS of lna_core; `signoff extract` refuses that layout, so its build
draws the GDS alone), and the tank decap's TopVia2 array drawn as one cut (row core_gain of
lna_core, its build remaking the merged netlist) run in every CI run. The bank's fixed MIM drawn
30% large runs only in `signoff run --release`, because signoff reruns the model rows alone under
it: in the release run at 04ce69f, made at the lowest priority beside other
runs, under the 30% slip the model ended 66.7 to 67.4 MHz from 2.44 GHz at ss_hot in all six
samples that finished (limit 60 MHz), but signoff gave neither entry a verdict, because model
runs passed their time-out at that priority (signoff/pending).

In the clean-clone run the whole-circuit transient took 8.1 to 11.9 minutes a run on one thread
(calibration, transient_s) while eight runs shared the machine, against 7.0 minutes for
calibration@tt alone (note "Whole-circuit transient on the R+C netlist"). signoff prints the whole IP's rows as met "on the schematic"; the lna_core in each
bench's netlist is the merged R+C extraction, as the first line of each run's cells.spice says,
and the other blocks are schematics.

![calibration at tt](doc/calibration_tt.png)

The plot (generated by `doc/plot_calibration.py` from `calibration@tt` of the run at
da09975) shows the search from start code 0. The coarse walk steps 0, 4, 8, 12 and 15, and the
sweep then measures codes 4, 8, 5, 9, 6, 10, 7, 11 and 8, each against the one before. Code 6 is
kept, 15.6 MHz from 2.44 GHz, after 33 clocks.

## Using it

Two commands:

- `make` runs the main job: the whole circuit at the typical corner (netlists, RTL, the core's
  layout and its extraction, then the calibration bench through `signoff sim`).
- `.ci/run` installs what is missing (Python packages from Debian's packages where the system's
  python3 refuses pip), builds everything from source with the drawn blocks side by side, runs
  its own measurement of the kit's rules LU.b and the wide-metal spacing on every drawn block
  (`make kit_rules`), then the project's tests (`make test`) beside `signoff run` on every
  configuration in `signoff/`, the whole IP with all eight cores and each block with one, and
  prints each log, the wall time of the build and of each, and `signoff/pending`. On a clean
  clone with an empty HOME it passed at d92a291 in 39 minutes 14 seconds on 8 cores: the build
  and the kit-rule measurement 307 s, then enktune_lna 2044 s (SIGNOFF OPEN on the held spread
  alone), lna_core 327 s, peak_detector 246 s, strongarm 128 s, bias_gen 16 s, decap 17 s and the
  tests 50 s side by side. That misses the 30-minute aim (signoff/pending). The whole-circuit
  transient took 7.0 to 8.2 minutes a run there while eight runs shared the machine. A clean clone run with /usr/bin first on PATH took Debian's
  python3, installed python3-pytest and python3-matplotlib from Debian's packages where pip
  refused, built everything and signed the core off; its RTL tests failed only because /usr/bin
  also holds an older iverilog than the one on the machine's PATH, and with Debian's python3
  alone put first the 180 tests pass.

`make plots` draws doc/frequency_response.png, doc/gain_vs_code.png and doc/model_calibration.png
from the folders of the last whole `signoff run`, and `make layout-plot` draws each drawn block's
picture doc/BLOCK_layout.png from its GDS. Outside CI, `make bad_inputs` runs the whole
circuit at tt with no tone (document "Bad inputs").

Outside CI, `make rc_truth` runs the whole IP's small-signal benches and the model bench on
Magic's own per-finger R+C netlist of the core at every corner, the bounding case of the finger
model, and `make merge_check` compares the merged netlist with Magic's: each RF path's
resistance with equal finger shares, and the wiring's effect (R+C against capacitance only) on
both at every corner. Both run from copies of the configuration in build/rc/ written by
layout/rc_configs.py, leave a log with its wall time for each run, and pick up where they
stopped (`make -j4`). `python3 layout/path_resistance.py NETLIST` prints each RF path's
resistance on an R+C netlist of the core against its budget.

Outside CI, `make crossings` runs each block's shortest bench at the crossing corners of
benches/crossings.toml (slow and cold at high supply, fast and hot at low supply, passives against
transistors); `make -j5 crossings` runs the five crossings side by side, about 10 minutes on
five cores. Its results, from before the core was redrawn, are kept in the document "Crossing
runs"; they have not been repeated on the redrawn core.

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
| layout/ | a layout script for each drawn block (lna_core.tcl with tank_decap.tcl, strongarm.tcl, peak_detector.tcl, bias_gen.tcl, decap.tcl) and the drawing procedures they share (drawing.tcl); the GDS post-step, the merge of the R+C extraction (merge_fingers.py) and its check against Magic's netlists (merge_check.py), the path resistances of an R+C netlist (path_resistance.py), the configuration copies for those runs (rc_configs.py) and the kit-rule measurement |
| benches/ | ngspice decks on one whole-IP fixture (lna_fixture.inc) and the core's (core_fixture.inc), the calibration, model and review command benches, the logic benches and their measurement code |
| flow/ | the stock OpenROAD flow settings for tune_fsm |
| signoff/ | enktune_lna.toml, the locked enktune_lna.limits.toml, a configuration for each drawn block (lna_core, strongarm, peak_detector, bias_gen, decap) and pending |
| tests/ | tests of the measurement code and the logic; cases/ (written here), faults/ (planted-bug patches) |
| doc/ | datasheet, design review, notes on each design failure, the PNG pictures and the scripts that draw them |
