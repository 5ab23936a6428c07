# Bad inputs

The calibration is judged with its intended input, a 2.44 GHz tone at -25 dBm from start code 0.
These runs check what the search does with inputs it was not designed for: no tone at all, a tone
whose peak lies at or beyond an end of the bank, and reset asserted during the search. In every
case the search must end with DONE high and a defined code (0 to 15, no unknown bit) within 40
clocks of reset release.

## Whole circuit, no tone

`python3 benches/calibration.py --no-tone` runs the calibration bench with the source's tone at
amplitude 0 during the search; everything else (reset phase, clock, start code 0, reset release,
AC run at the final code) is as in the bench `calibration`, whose deck, figures and rows are
unchanged. In place of the gain it prints:

- `done`: 1 if DONE rose after reset release and stayed above 80% of VDD to the end of the run;
- `clocks`: clock rises from reset release to DONE (to the end of the run if DONE never rose);
- `final_code`: the code read 200 ns after DONE;
- `code_unknown_bits`: code bits between 20% and 80% of VDD there, where the logic's output
  bridges put an unknown (X) bit;
- `final_peak_ghz`: the gain peak of the final code (AC run, detector off).

benches/bad_inputs.toml includes signoff/enktune_lna.toml and adds the bench
`calibration_no_tone` with three rows at tt (done at least 1, no unknown code bit, at most 40
clocks). It stays outside signoff/, so CI does not run it: the whole-circuit transient takes about
4 minutes on one core. `make bad_inputs` runs
`signoff sim benches/bad_inputs.toml calibration_no_tone --corner tt -j 1 --out build/bad_inputs`.

### Result

Run of 2026-12-25 by `make bad_inputs` at 6b44db1 (fixed MIM 0.98 pF), at tt (tt models, 1.2 V,
27 C), no mismatch.
The core in the benches' netlist is the extracted lna_core (Magic, fingers merged); bias_gen,
peak_detector, strongarm and decap are schematics; the search logic is rtl/tune_fsm.sv in
co-simulation.

| Figure | Value | Row |
|---|---|---|
| done | 1 | at least 1, met |
| final code | 2 (no unknown bit) | 0 unknown bits, met |
| clocks from release to done | 31 | at most 40, met |
| gain peak of code 2 | 2.544 GHz | not judged |
| transient time | 477 s (one core, beside a whole `signoff run` on the same 8 cores) | |

The search goes through its whole structure (coarse walk 0, 4, 8, 12, reversal, sweep of nine
around the coarse top) and stops after 31 clocks, as with a tone. With no tone the held values
differ by 0.12 to 0.37 mV at every strobe, and the latch decides on those differences and its own
offset; the final code carries no information about the tank, as expected.

An earlier run (2026-12-24, before both hold-cap resets were made to fall one clock before the
first step) held the first two values, codes 0 and 4, 18 mV above the later ones (0.744 against
0.725 V). That was the first-visit offset of the note "Calibration: the first visit of each hold
cap reads high"; in this run the first two values are 0.7245 and 0.7249 V and every later one lies
between 0.7244 and 0.7250 V.

## Search logic (RTL testbench)

tests/rtl/tune_fsm_tb.sv runs, after its search, forced and reset-during-search runs, 488
bad-input runs. Each must end with DONE high, a defined code and at most 40 clocks, keep the
done state for three more clocks with the logic clock off, and pass every level and edge check
of the testbench; a failure counts in `failures`, so in `logic_bench.failures` (row
logic_bench). Their figures are printed apart from the search runs' (`runs` and `worst_clocks`
are unchanged): `bad_input_runs`, `bad_input_worst_clocks`, `bad_input_worst_end_error`.

- **No tone** (208 runs): held value 0 at every code (swing 0), from all 16 start codes, at
  latch offsets 0, +2, -2, +8 and -8 mV on top of the run's own, with the run's visit errors;
  and 8 draws of a latch deciding at random on every strobe (noise only). Any defined code passes.
- **Tone at 2.50 GHz and 2.38 GHz beyond the bank** (160 runs): code 0 has the bank's highest
  peak (lna_ac at tt, `signoff run` at 6b44db1: code 0 2.596 GHz, code 15 2.296 GHz). At tt both
  tones lie inside the bank (2.50 GHz near code 3.8, 2.38 GHz near code 9.8), which the testbench's peak sweep from 0 to 15
  already covers. The runs here put the tank peak at the end code or beyond it, as when a corner
  moves the bank away from the tone (ss_hot's nearer end reaches only 89 MHz past 2.44 GHz): the
  2.50 GHz tone at codes 0, -0.5, -1, -2 and -4, the 2.38 GHz tone at codes 15, 15.5, 16, 17 and
  19, so the held value is monotonic over all codes. From all 16 start codes, with an ideal
  latch the search must end on the end code nearest the tone (0 and 15).
- **Reset during the search** (120 runs): from start codes 0, 7 and 15, tank peak at code 9.3,
  rst_n pulled low 1, 2, 3, 4, 6, 9, 14, 20, 27 or 34 clocks after release, 2 ns (clock high) or
  7 ns (clock low) after the rising edge, for 0.5 ns or 25 ns, then released at once. The outputs
  must be in their reset state while rst_n is low, and the search must then run afresh: done,
  a defined code, at most 40 clocks from the second release, and with an ideal latch the best
  code (9), as in a clean run.

As with the best-code check of the search runs, a latch offset or visit errors turn the
final-code checks off and leave every other check on; the distance from the end code is then
printed as `bad_input_worst_end_error`. The pytest cases test_bad_inputs_ideal_latch and
test_bad_inputs_with_latch_offset (+8 and -8 mV, 1.5 mV visit errors) hold the figures.

### Results

rtl/tune_fsm.sv unchanged.

| Run | Failures | Worst clocks | Final codes |
|---|---|---|---|
| logic_bench (ideal latch) | 0 | 39 | ends: 0 and 15 in every run; restarts: 9 in every run |
| +5 mV and -5 mV (pytest offset runs) | 0 | 39 | end error at most 1 code |
| +8 mV and -8 mV, 1.5 mV visit errors (pytest) | 0 | 39 | end error at most 1 code |
| search_offset at tt, ss_hot, ff_cold, ss_cold (±8 mV, the corner's held swing 156 to 193 mV and spread) | 0 | 39 | end error at most 1 code |

No run fails: the search ends with DONE high, a defined code and at most 39 clocks with no tone,
with the latch on noise alone, with the tone at or beyond either end, and after a reset at any of
the tried clocks, phases and lengths; with an ideal latch it ends on the end code nearest the
tone in every run, and on the best code after every restart.

With a latch offset the search does not always reach the end code. With the final-code check
forced on under an offset (a copy of the testbench, not committed), these runs end one code
inside the bank, never more:

- ±5 mV, swing 250 mV, no visit errors: the tone at the end code's own peak (code 0 or 15), 16
  of 32 runs for each sign; half a code or more beyond, none.
- ±8 mV, swing 250 mV, 1.5 mV visit errors: the tone at the end code or half a code beyond, and
  at -8 mV once at a whole code beyond (2.50 GHz at code -1, start 15, final 1).
- ±8 mV, swing 156 mV (the held swing of search_offset at tt and ff_cold), 1.75 mV visit errors:
  from the end code out to 4 codes beyond, for example +8 mV, 2.50 GHz at code -4, start 5:
  final 1; +8 mV, 2.38 GHz at code 17, start 9: final 14; -8 mV, 2.50 GHz at code -4, start 4:
  final 1. At 19 codes beyond, none.

Far beyond the bank the held values of neighbouring codes differ by little more than a 4 sigma
offset, so the sweep's last pairs can be decided by the offset. One code is about 27 MHz in the
testbench's tank, the same order as the search's error inside the bank at that offset (up to
2.1 codes in search_offset). This is a finding on the search, not a change: rtl/tune_fsm.sv is
kept as it is.

## Runs on the redrawn core

The whole-circuit run with no tone was made before the core was redrawn for its RF currents; it
has not been repeated on the redrawn core. The RTL testbench cases run in every CI run.
