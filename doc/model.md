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

Whole CI run of 2026-12-25 (`.ci/run` on a clean clone, `signoff run signoff/enktune_lna.toml`),
at ff0f6c4. The transistor runs use the extracted core (fingers merged) and the other blocks as
schematics; signoff prints these rows as "on the schematic" because those blocks are not drawn.

| Corner | Calibrated code | Model gain | Transistor gain | gain_error_db | IIP3 | peak_offset_mhz | clocks | ±8 mV forced |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 18.82 dB | 18.87 dB | 0.04 | -6.0 dBm | 16.1 MHz | 37 | 35.0 MHz |
| ss_hot | 4 | 18.19 dB | 18.23 dB | 0.05 | -7.0 dBm | 7.6 MHz | 39 | 36.0 MHz |
| ff_cold | 12 | 19.24 dB | 19.27 dB | 0.03 | -3.9 dBm | 19.8 MHz | 35 | 42.7 MHz |
| ss_cold | 4 | 17.32 dB | 17.37 dB | 0.05 | -5.4 dBm | 12.6 MHz | 39 | 38.9 MHz |

Over the six mismatch samples of each corner (sample latch offsets -0.51 to 2.77 mV), the worst
peak_offset_mhz is 16.6 MHz at tt, 36.0 MHz at ss_hot, 20.5 MHz at ff_cold and 12.9 MHz at
ss_cold, and the most clocks 39. At ss_hot the 36.0 MHz comes from one start code of the sample
with a 2.5 mV offset, which ends one code from the best; from start code 0 that sample ends
7.7 MHz off. The hold caps float while det_en is low; the model bench adds `.option rshunt=1e12`
to its small-signal, tone and detector decks, since without it the operating point of
lna_noise.sp failed at two ss_cold samples and the detector transfer deck at a third. The tone
runs use a 10 ps step, which changes the -25 dBm gain at tt by 0.003 dB against 5 ps, and the
detector decks a 10 ps step too: against 5 ps the held spread moved from 2.59 to 2.56 mV at tt
and from 3.63 to 3.44 mV at ss_hot, and every figure of the table stayed the same.

The forced case holds at every corner. With the bank's fixed MIM at 1.0 pF it missed at ss_hot
(64.7 MHz): 2.44 GHz lay 2.5 codes from code 0, and with the offset forced to -8 mV the search
ended on code 0 from start codes 0, 4 and 14. The fixed MIM is now 0.94 pF, and 2.44 GHz lies
4.3 codes from code 0 at ss_hot and 2.8 codes from code 15 at ff_cold (note "Search: forced
±8 mV offset near the end of the bank"). The search RTL testbench (bench search_offset) gives 48
to 56 MHz for the same ±8 mV, because its tank steps uniformly by 1.1% a code and its peak
lies anywhere in the bank. doc/model_calibration.png (`make plots`) shows the worst final error
over the 16 start codes against the latch offset at every corner.

The model has no term for the first visit of each hold cap after reset. In the whole circuit
that visit read 23 to 37 mV high until both hold-cap resets were made to fall one clock before the
first step (note "Calibration: the first visit of each hold cap reads high"); before that change
calibration@tt ended 35.0 MHz off from start code 0. In the run above it ends on code 7,
16.1 MHz off, and the model gives 16.1 MHz at worst at tt.

With no tone, with a tone at 2.38 or 2.50 GHz, and after a reset during the search, every run
ended with done high and a defined code within 40 clocks (codes 3, 10, 5 and 7 at tt). At
ss_hot and ss_cold the 2.50 GHz tone ends on code 2 (2.50 GHz). At ff_cold the 2.38 GHz tone
lies beyond code 15 (2.397 GHz), and the search ends on code 15.

One model run at tt alone on one thread (`signoff sim signoff/enktune_lna.toml model --corner tt
--samples 0 -j 1`, 2026-12-25) took 2 minutes 45 seconds from start to end, of which the
detector_visits deck took half (82 s). In the whole CI run above, with eight runs side by side on 8
cores, each of the 28 model runs took 136 to 185 s.

## Planted fault

tests/faults/bank_fixed_mim.patch draws the bank's fixed MIM CF 28.5 µm square instead of 25 µm,
30% more area, in the schematic and in the layout script together, so the extracted core that
every bench simulates changes with it. The model's own AC runs then see every code's f0 about
167 MHz lower, and code 0's peak falls from 2.554 to about 2.387 GHz at ss_hot. One `signoff sim`
of the bench `model` at ss_hot on a patched copy, with 2 mismatch samples, gave:

| Row | Clean | Fault | Limit |
|---|---|---|---|
| model_calibration_peak, nominal and the same 2 samples | 7.6, 36.0 and 15.1 MHz | 53.6, 53.2 and 53.0 MHz | ≤ 60 MHz |
| model_forced_offset | 36.0 MHz | 75.8 MHz | ≤ 60 MHz |

The slip moves the model's figures through its own block runs, but model_calibration_peak no
longer catches it: the bank, centred on 2.44 GHz for the forced-offset row, still reaches within
54 MHz of 2.44 GHz. The fixed MIM was not moved back to catch the slip; signoff/pending lists the
miss. The forced-offset row catches it: signoff's own fault run of that row, in the whole CI run
at f6bddee, gave 75.79 MHz at ss_hot.

Under a fault signoff reruns the row alone at two jobs: 24 model runs for
model_calibration_peak, about half an hour, and 4 for model_forced_offset, which took 7 minutes in
that run. CI's 30 minutes leave no room for either, so both [[fault]] entries run with `signoff
run --release` only; signoff/pending says so.
