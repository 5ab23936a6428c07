# Real-number model

models/enktune_lna.sv models the LNA with its tank bank, the peak detector and the StrongARM
latch in SystemVerilog reals, and models/enktune_lna_tb.sv closes the loop with the unmodified
search logic rtl/tune_fsm.sv and the two clock gates of the top level. The model reads every
parameter from a file that the bench `model` writes from its own block runs, at the corner and
mismatch sample it is given. Nothing in the model is fitted by hand.

## Equations

| Part | Equation | Parameters |
|---|---|---|
| tank and core, small signal | G(f) = G0 / sqrt(1 + Q² (f/f0 − f0/f)²), for the selected code | f0, G0 and Q of each code |
| compression | out = lin (1 + 0.75 k3 lin²), lin = G(f) A, with A the source EMF | k3, referred to the RFOUT amplitude |
| IIP3 | A² = 4 / (3 abs(k3) G²), as available power from 50 ohm | k3 and G at 2.44 GHz |
| tank settling | the amplitude moves to each new code's value with time constant Q / (π f0) | f0 and Q |
| detector | held = h0 + h1 a + h2 a² + h3 a³ at the tank amplitude a when a cap is isolated, plus an error uniform over the visit spread | h0 to h3, spread |
| tracking window | a track pulse shorter than the detector benches' 5 ns is counted, and the bench fails on any | |
| latch | cmp = 1 when hold_a − hold_b exceeds the offset | offset |
| noise figure | NF of each code at 2.44 GHz, carried beside the gain | NF of each code |

The held peaks alternate between the latch's inputs, so the model applies the offset with the
sign of the input that each cap drives, as the circuit does.

## Block runs

The bench `model` (benches/model.py) lists the five cells it simulates and runs, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, at its own corner and sample:

| Block run | Deck | Gives |
|---|---|---|
| AC and noise of every code | lna_noise.sp | f0, G0, Q (from the −3 dB width) and NF of each code |
| power sweep at code 7, 2.44 GHz, −20, −17 and −14 dBm | lna_ac.sp's circuit with a sine source, transient | k3 from a least-squares fit of out = a1 A + 0.75 a3 A³ |
| detector transfer at tank amplitudes 0, 0.05, 0.15 and 0.3 V | detector_phase.sp up to its transfer runs | h0 to h3 |
| nine visits at one amplitude | detector_visits.sp | spread |
| latch offset of this sample | comparator_offset.sp | offset |
| −25 dBm tone at the calibrated code | as the power sweep | the transistor gain for gain_error_db |

It then runs the model from all 16 start codes with the sample's offset, and again with the
offset forced to +8 and −8 mV, and prints:

| Figure | Meaning | Row |
|---|---|---|
| gain_error_db | model gain against the transistor transient at the code calibrated from start code 0, 2.44 GHz, −25 dBm | model_agreement |
| peak_offset_mhz | worst distance of the final code's f0 from 2.44 GHz over the 16 start codes | model_calibration_peak |
| clocks | most clocks from reset release to done over the 16 start codes | model_calibration_clocks |
| forced_peak_offset_mhz | the same at +8 and −8 mV, the worse of the two | model_forced_offset |
| iip3_dbm | at the calibrated code | iip3 (stretch) |
| no_tone_code, tone_2380_code, tone_2500_code, reset_midway_code | final code with no tone, with a tone at 2.38 and at 2.50 GHz, and after a reset during the search | the bench fails unless each ends with done high, a defined code and at most 40 clocks |

The −25 dBm transistor point is not among the fitted inputs. The AC runs give the small-signal
gain and the power sweep at another code and higher powers gives the compression.

## Results

Whole `signoff run signoff/enktune_lna.toml --release` of 2026-12-25 on a clean clone at 6b44db1
(fixed MIM 0.98 pF). The transistor runs use the extracted core (fingers merged) and the other blocks as
schematics; signoff prints these rows as "on the schematic" because those blocks are not drawn.

| Corner | Calibrated code | Model gain | Transistor gain | gain_error_db | IIP3 | peak_offset_mhz | clocks | ±8 mV forced |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 18.85 dB | 18.92 dB | 0.07 | -6.0 dBm | 14.6 MHz | 37 | 33.8 MHz |
| ss_hot | 3 | 18.24 dB | 18.29 dB | 0.05 | -7.0 dBm | 13.5 MHz | 39 | 35.3 MHz |
| ff_cold | 10 | 19.24 dB | 19.29 dB | 0.06 | -4.4 dBm | 16.8 MHz | 35 | 36.9 MHz |
| ss_cold | 3 | 17.36 dB | 17.42 dB | 0.06 | -5.4 dBm | 16.5 MHz | 39 | 38.3 MHz |

Over the six mismatch samples of each corner (sample latch offsets -0.51 to 2.77 mV), the worst
peak_offset_mhz is 15.0 MHz at tt, 14.0 MHz at ss_hot, 17.3 MHz at ff_cold and 16.8 MHz at
ss_cold, and the most clocks 39.

The hold caps float while det_en is low; the model bench adds `.option rshunt=1e12` to its
small-signal, tone and detector decks, since without it the operating point of
lna_noise.sp failed at two ss_cold samples and the detector transfer deck at a third. The tone
runs use a 10 ps step, which changes the -25 dBm gain at tt by 0.003 dB against 5 ps, and the
detector decks a 10 ps step too: against 5 ps the held spread moved from 2.59 to 2.56 mV at tt
and from 3.63 to 3.44 mV at ss_hot, and every figure of the table stayed the same. The bench
passes these by .param to the plain decks (lna_tone.sp for the tones, detector_phase.sp with its
transfer runs alone, detector_visits.sp), and its copy of lna_noise skips the 101-point noise
spectrum that only the datasheet's plots read. The tone runs are trapezoidal: the tone deck cut
from lna_ac that the figures above came from asked for gear, but its reset restored the
trapezoidal rule (note "Options set in a control section are lost at reset"), and gear at 10 ps
takes 0.16 dB off the tone at tt.

The forced case holds at every corner. With the bank's fixed MIM at 1.0 pF it missed at ss_hot
(64.7 MHz): 2.44 GHz lay 2.5 codes from code 0, and with the offset forced to -8 mV the search
ended on code 0 from start codes 0, 4 and 14 (note "Search: forced ±8 mV offset near the end of
the bank"). The fixed MIM is now 0.98 pF, and 2.44 GHz lies 3.5 codes from code 0 at ss_hot and
3.9 codes from code 15 at ff_cold (note "Bank: the fixed MIM's slip left the calibration inside
its limit"). The search RTL testbench (bench search_offset) gives 48
to 56 MHz for the same ±8 mV, because its tank steps uniformly by 1.1% a code and its peak
lies anywhere in the bank. doc/model_calibration.png (`make plots`) shows the worst final error
over the 16 start codes against the latch offset at every corner.

The model has no term for the first visit of each hold cap after reset. In the whole circuit
that visit read 23 to 37 mV high until both hold-cap resets were made to fall one clock before the
first step (note "Calibration: the first visit of each hold cap reads high"); before that change
calibration@tt ended 35.0 MHz off from start code 0. In the run above it ends on code 6,
14.6 MHz off, and the model gives 14.6 MHz at tt from start code 0 as from its worst start code.

With no tone, with a tone at 2.38 or 2.50 GHz, and after a reset during the search, every run
ended with done high and a defined code within 40 clocks (codes 2, 9, 4 and 7 at tt). At
ss_hot and ss_cold the 2.50 GHz tone ends on code 1 (2.503 and 2.506 GHz). At ff_cold the 2.38
GHz tone lies at code 15 (2.381 GHz), and the search ends on code 14 (2.394 GHz), one code
inside.

One model run at tt alone on one thread (`signoff sim signoff/enktune_lna.toml model --corner tt
--samples 0 -j 1`, 2026-12-25) took 2 minutes 45 seconds from start to end, of which the
detector_visits deck took half (82 s). In the whole CI run at ff0f6c4, with eight runs side by
side on 8 cores, each of the 28 model runs took 136 to 185 s.

## Planted fault

tests/faults/bank_fixed_mim.patch draws the bank's fixed MIM CF 29.07 µm square instead of
25.5 µm, 30% more area, in the schematic and in the layout script together, so the extracted
core that every bench simulates changes with it. The model's own AC runs then see every code's
f0 about 169 MHz lower, and code 0's peak falls from 2.529 to 2.360 GHz at ss_hot, 80 MHz short
of 2.44 GHz. signoff's release run at 6b44db1 (`signoff run signoff/enktune_lna.toml
--release`, 2026-12-25) planted the patch in a copy and reran each entry's row alone:

| Entry | Row | Clean | Fault | Limit | Caught |
|---|---|---|---|---|---|
| bank_fixed_mim | model_calibration_peak, 6 samples at each of 4 corners | 13.2 to 17.3 MHz | 7.5 to 79.9 MHz; all 12 runs at ss_hot and ss_cold above 60 MHz | ≤ 60 MHz | yes, at ss_hot and ss_cold |
| bank_fixed_mim_forced | model_forced_offset, 4 corners | 33.8 to 38.3 MHz | 31.9 to 324.9 MHz, 79.6 at ss_hot and 76.9 at ss_cold without the forced offset | ≤ 60 MHz | yes, at ss_hot and ss_cold |

The slip moves the model's figures through its own block runs: at the slow corners the bank no
longer reaches 2.44 GHz and the search ends on code 0. Before the fixed MIM was redrawn at 0.98
pF the same 30% slip of a 0.94 pF MIM left code 0 only 54 MHz short and model_calibration_peak
did not catch it (note "Bank: the fixed MIM's slip left the calibration inside its limit").

Under a fault signoff reruns the row alone: 24 model runs for model_calibration_peak and 4 for
model_forced_offset, beside the other entries. CI's 30 minutes leave no room for either, so both
[[fault]] entries run with `signoff run --release` only; signoff/pending says so. In the release run at 04ce69f, made at the lowest priority beside other runs, the model
under the 30% slip ended 66.7 to 67.4 MHz from 2.44 GHz at ss_hot in all six samples that
finished, against 60 MHz, but signoff gave neither entry a verdict, because model runs passed
their time-out at that priority.

## Runs on the redrawn core

The runs recorded below were made on the core as it was drawn before it was redrawn for its RF
currents (release run at 6b44db1). On the redrawn core and its merged R+C netlist the model's
rows come from the clean-clone CI run at 2b32796 and stand in the README; the runs below were not repeated on it.
