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

The core (lna_core with its bank and its tank decap) is drawn for its RF currents and signed off
on Magic's resistance-and-capacitance extraction by signoff/lna_core.toml. The whole IP's rows
(signoff/enktune_lna.toml) simulate Magic's capacitance-only extraction of the core with the
fingers of each transistor merged back into one multi-finger device (see the engineering note on
the extracted core's fingers); the bias generator, detector, latch and decoupling block are
schematics. Transistor rows run at the four corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ff_cold (1.32 V, -40 C) and ss_cold (1.08 V, -40 C). The CI figures come from `.ci/run` on a
clean clone with an empty HOME at 6905f78 on 2026-12-25 (enktune_lna SIGNOFF PASS, lna_core
SIGNOFF OPEN with its S11 row open); the R+C figures from `make rc_truth` (Magic's R+C netlist of the core, every finger
separate, in the whole IP) at the same layout.

| Row | Limit | CI, merged C-only: worst (corner) | CI: range over corners | Magic R+C (rc_truth): tt, ss_hot, ff_cold | Run |
|---|---|---|---|---|---|
| gain at 2.44 GHz, worst code whose peak is within 60 MHz | ≥ 15 dB | 16.85 dB (ss_cold) | 16.85 to 18.93 dB | 17.11, 16.63, 17.61 dB | lna_ac |
| noise figure at 2.44 GHz, source at 290 K | ≤ 4.0 dB | 1.40 dB (ss_hot) | 0.93 to 1.40 dB | 1.46, 1.78, 1.15 dB | lna_noise |
| noise figure, typical (stretch) | ≤ 3.0 dB | 1.16 dB (tt) | | 1.46 dB | lna_noise@tt |
| S11, 2.40 to 2.48 GHz | ≤ -7 dB | -10.39 dB (ss_cold) | -11.34 to -10.39 dB | -8.90, -8.41, -9.20 dB | lna_ac |
| μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.081 (ff_cold) | 1.081 to 1.120 | 1.110, 1.126, 1.094 | lna_stability |
| tuning range past 2.44 GHz | ≥ 0 MHz | 44.8 MHz (ff_cold) | 44.8 to 124.5 MHz | 104.0, 48.3, 79.6 MHz | lna_ac |
| calibrated peak from 2.44 GHz, start code 0 | ≤ 60 MHz | 27.1 MHz (ss_hot) | 6.3 to 27.1 MHz | not run | calibration |
| clocks from reset release to done | ≤ 40 | 35 (ff_cold) | 31 to 35 | not run | calibration |
| gain of the -25 dBm tone after calibration | ≥ 15 dB | 17.36 dB (ss_cold) | 17.36 to 19.33 dB | not run | calibration |
| power after calibration | ≤ 6 mW | 4.00 mW (tt) | | not run | calibration@tt |
| bias start-up, fast and 100 µs ramps | ≤ 2 µs | 0.71 µs (ss_cold) | 0 to 0.71 µs | (no core) | bias_startup |
| latch offset σ, 30 samples | ≤ 3 mV | 1.22 mV (tt) | | (no core) | comparator_offset@tt |
| logic testbench failures | 0 | 0 | | | logic_bench |
| unknown outputs after reset | 0 | 0 | | | logic_reset |
| logic flow: routing violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 1.768 ns, 0.124 ns | | | logic_flow |
| model gain against the transistors at the calibrated code | ≤ 1 dB | 0.07 dB (tt) | 0.04 to 0.07 dB | not ended | model |
| calibrated peak, model, 16 start codes, 6 mismatch samples a corner | ≤ 60 MHz | 29.6 MHz (tt, sample 1) | 5.1 to 29.6 MHz | not ended | model |
| clocks to done, model, 16 start codes, 6 samples a corner | ≤ 40 | 39 (ss_hot, sample 1) | 35 to 39 | not ended | model |
| IIP3 at the calibrated code (stretch) | ≥ -10 dBm | -7.1 dBm (ss_hot) | -7.1 to -4.3 dBm | not ended | model |

The R+C column is the whole IP with Magic's own R+C netlist of the core in place (every finger
separate), from `make rc_truth` at 195df0a, whose core layout is the one above. At ss_cold its
lna_ac passed signoff's 30 minutes beside the CI run and has no figure, and the model bench passed
the same limit at tt, ss_hot and ff_cold and was stopped unfinished at ss_cold (signoff/pending);
make rc_truth now gives each run three hours. Rows marked "(no core)" come from benches that hold
no lna_core.
The whole-circuit transient is not run there.

The model rows come from models/enktune_lna.sv, a real-number model whose parameters the bench
`model` fits from its own transistor runs at each corner and sample, with rtl/tune_fsm.sv in the
loop; the document "Real-number model" gives its equations and every run.

The project's own rows, from the same CI run:

| Row | Limit | Worst (corner) | Range | Run |
|---|---|---|---|---|
| search error at a latch offset of ±8 mV, 16 start codes, peak anywhere in the bank | ≤ 60 MHz | 56.4 MHz (ff_cold) | 48.3 to 56.4 MHz | search_offset |
| model calibration with the latch offset forced to ±8 mV, 16 start codes | ≤ 60 MHz | 38.7 MHz (ff_cold) | 27.1 to 38.7 MHz | model |
| held-value spread over nine visits at one tank amplitude | ≤ 4 mV | 3.63 mV (ss_hot) | 2.59 to 3.63 mV | detector_visits |
| held difference for a 1% tank step at the top | ≥ 1.5 mV | 1.56 mV (tt) | 1.56 to 1.93 mV | detector_visits |
| latch offset σ, 30 samples, every corner | ≤ 2 mV | 1.25 mV (ss_hot) | 1.04 to 1.25 mV | comparator_offset |
| calibrated peak with mismatch, 4 samples | ≤ 60 MHz | 11.3 MHz (tt) | 10.5 to 11.3 MHz | calibration@tt |
| M1's gate drift over the search | ≤ 1 mV | 0.97 mV (ss_cold) | 0.10 to 0.97 mV | calibration |
| largest bank-switch Vds | ≤ 1.5 V | 0.81 V (ff_cold) | 0.71 to 0.81 V | calibration |
| vbias at reset release from its final value | ≤ 4 mV | 2.11 mV (ss_hot) | 0.26 to 2.11 mV | calibration |
| wrong detector and latch decisions, both orders | 0 | 0 | | detector_latch |
| largest change of a held cap across a strobe | ≤ 0.5 mV | 0.013 mV (tt) | 0.004 to 0.013 mV | detector_latch |
| held value against the tone's phase at isolation | ≤ 0.5 mV | 0.133 mV (ff_cold) | 0.017 to 0.133 mV | detector_phase |

The core alone on its R+C extraction (signoff/lna_core.toml, same CI run), by the whole IP's
definitions, with the package, the tank inductor, the 5 ohm tank feed, the 500 fF load and the
IP's bias generator around it:

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| core_gain: gain, worst code whose peak is within 60 MHz | ≥ 16 dB | 17.47 dB | 17.00 dB | 17.87 dB | 16.02 dB | core_ac |
| core_noise_figure: noise figure at 2.44 GHz | ≤ 2.5 dB | 1.44 dB | 1.74 dB | 1.14 dB | 1.32 dB | core_noise |
| core_s11: S11, 2.40 to 2.48 GHz (open) | ≤ -9 dB | -8.48 dB | -8.04 dB | -8.82 dB | -7.27 dB | core_ac |
| core_stability: μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.100 | 1.116 | 1.085 | 1.114 | core_stability |

The core's S11 row is the project's own and is open in signoff/pending: on the netlist with every
finger separate, M1's gate capacitance reads a third higher and the input's real part about 25
ohm (note "Core S11 on the R+C extraction with every finger separate"). Each RF path's resistance
on that extraction stands against its budget in the note "RF current paths of the core and their
resistance": CF 0.10 ohm, the tank loop's return through the decap 0.025 ohm, bit 3 0.70 ohm
(budget 0.5), M1's sources 0.55 ohm and its gate 1.38 ohm (budgets 0.5), together less than a
tenth of a dB of gain beyond the budgets.

Planted faults, each a patch that signoff applies to a copy: the bias start-up device
disconnected (caught by row startup), a search that never reverses (logic_bench), the bank units'
track landings left out (LVS of lna_core), and the tank decap's TopVia2 array drawn as one cut
(row core_gain of lna_core on the R+C extraction) run in every CI run. The bank's fixed MIM drawn
30% large runs only in `signoff run --release`, because signoff reruns the model rows alone under
it; it was caught at 6b44db1 and has not been rerun on the redrawn core (signoff/pending).

In the same CI run the whole-circuit transient on the extracted core took 14.8 to 16.2 minutes a
corner on one thread (calibration, transient_s) while the core's R+C sign-off shared the eight
cores, and 7.3 to 8.0 minutes for each of the four mismatch samples at tt, which ran after the
core's sign-off had ended; the plan's 10 minutes holds only on the less loaded machine
(signoff/pending). signoff prints the whole IP's rows
as met "on the schematic"; the lna_core in each bench's netlist is still the extraction, as the
first line of each run's cells.spice says, and the other blocks are schematics.

![calibration at tt](doc/calibration_tt.png)

The plot (generated by `benches/plot_calibration.py` from `calibration@tt` of the CI run at
1b5c1f1, whose every figure of signoff/enktune_lna.toml equals the run above)
shows the search from start code 0. The coarse walk steps 0, 4, 8, 12 and 15, and the sweep then
measures codes 4, 8, 5, 9, 6, 10, 7, 11 and 8, each against the one before. Code 7 is kept,
10.9 MHz from 2.44 GHz, after 33 clocks.

## Using it

Two commands:

- `make` runs the main job: the whole circuit at the typical corner (netlists, RTL, the core's
  layout and its extraction, then the calibration bench through `signoff sim`).
- `.ci/run` installs what is missing, builds everything from source, runs its own measurement of
  the kit's rules LU.b and the wide-metal spacing on the drawn core (`make kit_rules`), then the
  project's tests (`make test`) beside `signoff run` on every configuration in `signoff/`, and
  prints each log, the wall time of each, and `signoff/pending`. On a clean clone with an empty
  HOME it took 45 minutes 24 seconds on 8 cores at 6905f78 (enktune_lna 2485 s, lna_core 2685 s
  and tests 102 s, side by side); at 1b5c1f1 it failed after 46 minutes 22 seconds because three
  of the core's R+C runs passed signoff's 30 minutes, which they may now take 90 for. Before the core was redrawn it took 24 minutes 30 seconds
  (at 7d85e79): the core's own sign-off now simulates 12 runs of 16 codes on its R+C extraction
  (1,200 devices, 20,000 wire resistors) beside the whole IP's, so CI no longer meets its
  30-minute aim (signoff/pending).

`make plots` draws doc/frequency_response.png, doc/gain_vs_code.png and doc/model_calibration.png
from the folders of the last whole `signoff run`. Outside CI, `make bad_inputs` runs the whole
circuit at tt with no tone (document "Bad inputs").

Outside CI, `make rc_truth` runs the whole IP's small-signal benches and the model bench on
Magic's R+C netlist of the core at every corner, and `make wiring` lna_ac and lna_noise on its
capacitance-only netlist with separate fingers, for the wiring's effect (both from copies of the
configuration in build/rc/ written by layout/rc_configs.py). `python3 layout/path_resistance.py
NETLIST` prints each RF path's resistance on an R+C netlist of the core against its budget.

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
| layout/ | lna_core.tcl, the core's layout script, and tank_decap.tcl, which it sources; the GDS post-step, the finger merge of the extraction, the path resistances of the R+C extraction (path_resistance.py), the R+C configuration copies (rc_configs.py), the kit-rule measurement and the picture script |
| benches/ | ngspice decks, the calibration and review command benches, the logic benches and their measurement code |
| flow/ | the stock OpenROAD flow settings for tune_fsm |
| signoff/ | enktune_lna.toml, the locked enktune_lna.limits.toml, lna_core.toml (the drawn core) and pending |
| tests/ | tests of the measurement code and the logic; cases/ (written here), faults/ (planted-bug patches) |
| doc/ | datasheet, design review, notes on each design failure |
