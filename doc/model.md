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

Whole `signoff run signoff/enktune_lna.toml` of 2026-12-24 on the model branch, before the
1 Tohm shunt of the small-signal decks and the 10 ps step of the tone runs were added (see below).
The transistor runs use the extracted core (fingers merged) and the other blocks as schematics.

| Corner | Calibrated code | Model gain | Transistor gain | gain_error_db | IIP3 | peak_offset_mhz | clocks | ±8 mV forced |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 18.87 dB | 18.94 dB | 0.07 | -5.9 dBm | 13.1 MHz | 37 | 34.4 MHz |
| ss_hot | 2 | 18.27 dB | 18.33 dB | 0.06 | -7.1 dBm | 12.5 MHz | 39 | 64.7 MHz |
| ff_cold | 10 | 19.24 dB | 19.29 dB | 0.05 | -4.6 dBm | 18.2 MHz | 35 | 35.7 MHz |
| ss_cold | 2 | 17.38 dB | 17.45 dB | 0.06 | -5.5 dBm | 15.4 MHz | 39 | 41.9 MHz |

Over the six mismatch samples of each corner (sample latch offsets -0.5 to 2.8 mV), the worst
peak_offset_mhz is 13.6 MHz at tt, 12.7 MHz at ss_hot, 18.9 MHz at ff_cold and 15.8 MHz at
ss_cold, and the most clocks 39. Two ss_cold samples gave no value in that run: the operating
point of lna_noise.sp failed (gmin and source stepping, then the transient operating point).
The hold caps float while det_en is low; the model bench now adds `.option rshunt=1e12` to its
small-signal and tone decks, and with it the same deck at the same sample converges with no
stepping at all. The tone runs use a 10 ps step, which changes the -25 dBm gain at tt by
0.003 dB against 5 ps.

The forced case misses at ss_hot. With the offset forced to -8 mV the search ends on code 0
from start codes 0, 4 and 14: at ss_hot 2.44 GHz lies between codes 2 and 3, 2.5 codes from
that end of the bank, where the sweep's pairs are clipped. At ±5 mV, 4σ of the 1.25 mV latch
σ measured at ss_hot, the worst is 39.0 MHz. The search RTL testbench (bench search_offset)
gives 48.3 MHz at ss_hot for the same ±8 mV, because its tank steps uniformly by 1.1% a code and
its held value is linear in the tank amplitude; the model uses the bank's own code spacing and
the detector's measured transfer, which is closer to square law at low amplitude. The row stays
in signoff/pending with its figure. doc/model_calibration.png (`make plots`) shows the worst
final error over the 16 start codes against the latch offset at every corner.

With no tone, with a tone at 2.38 or 2.50 GHz, and after a reset during the search, every run
ended with done high and a defined code within 40 clocks (codes 1, 8, 3 and 6 at tt). At ss_hot
and ss_cold the 2.50 GHz tone lies beyond code 0 (2.505 GHz) and the search ends on code 0.

Each model run, block runs included, took 163 to 177 s on one thread during that run.

## Planted fault

tests/faults/bank_fixed_mim.patch draws the bank's fixed MIM CF 29.6 µm square instead of 26 µm,
30% more area, in the schematic and in the layout script together, so the extracted core that
every bench simulates changes with it. The model's own AC runs then see every code's f0 lower.
Code 0's peak falls from 2.572 to 2.405 GHz at tt and from 2.505 to 2.336 GHz at ss_hot.
At tt 2.44 GHz still lies inside the bank, and the model's calibration ends 34.6 MHz off (a single
`signoff sim` of the bench `model` at tt with the patch applied, no mismatch). At ss_hot it lies
beyond code 0: the search ends on code 0, 103.6 MHz off, against the 60 MHz of the row
model_calibration_peak (the same single run at ss_hot). In the whole run above, where the fault
entry was still part of every run, signoff's own fault run of the row gave 33.8 to 35.2 MHz at
the six tt samples and 102.9 to 104.1 MHz at the six ss_hot samples; it was stopped there, before
ff_cold and ss_cold, to free the machine's cores.

Under a fault signoff simulates the row alone, which here means 24 model runs at two jobs, about
half an hour. The [[fault]] entry therefore runs with `signoff run --release` only, and CI does not
run it; signoff/pending says so.
