# Crossing runs

The four signoff corners pair slow transistors with a low supply and slow passives, and fast
transistors with a high supply and fast passives. Before the corners count as closed, each
block's shortest bench also runs at the crossings that the specification's ranges allow. These
runs stay outside CI. benches/crossings.toml includes the signoff configuration and adds the
crossing corners, and `make crossings` runs every bench below at every crossing, one core at a
time, and collects the figures in build/crossings/figures.txt.

| Crossing | MOS | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold (a signoff corner, repeated) | ss | 1.08 V | -40 C | wcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_fast_passives | ss | 1.08 V | 85 C | bcs |
| ff_cold_slow_passives | ff | 1.32 V | -40 C | wcs |

The passives are crossed against the transistors at the worst supply and temperature of each
transistor corner, that is, as ss_hot and ff_cold with their resistor and capacitor corners
exchanged.

| Block | Bench |
|---|---|
| lna_core with tune_bank | lna_ac, and lna_stability for μ |
| bias_gen | bias_startup |
| peak_detector with strongarm | detector_latch, detector_phase |
| peak_detector with strongarm, and the search | detector_visits, search_offset |
| strongarm | comparator_offset, 30 mismatch samples |

## Results

Every figure is from `make crossings` of 2026-12-24 after the latch resize of the note on the
offset at fast, hot and 1.08 V, except the lna_ac and μ columns. Those two benches are the only
ones of the crossings that hold the core, and the bank's fixed MIM has since been redrawn twice
(1.0 to 0.94 pF, note on the forced offset near the end of the bank; then 0.98 pF, note on the
fixed MIM's slip), so lna_ac and lna_stability were run again at the five crossings with the
0.98 pF MIM: `signoff sim benches/crossings.toml lna_ac lna_stability --corner CROSSING -j 1`,
2026-12-25, at 6b44db1. `make crossings` runs `signoff sim benches/crossings.toml BENCH --corner
CROSSING` for each bench, with the core extracted (fingers merged) and the other blocks as
schematics; `make -j5 crossings` runs the five crossings side by side.

| Crossing | lna_ac: gain, S11, range | μ | start-up, bias branch, M1 current | detector_latch: wrong, kickback |
|---|---|---|---|---|
| ss_cold | 16.89 dB, -11.13 dB, 92.3 MHz | 1.127 | 0.71 µs, 115 µA, 2.57 mA | 0, 0.006 mV |
| ss_cold_high | 17.28 dB, -11.36 dB, 92.3 MHz | 1.125 | 0.59 µs, 119 µA, 2.57 mA | 0, 0.008 mV |
| ff_hot_low | 19.15 dB, -11.21 dB, 62.6 MHz | 1.083 | 0.55 µs, 286 µA, 5.95 mA | 0, 0.023 mV |
| ss_hot_fast_passives | 18.50 dB, -10.40 dB, 59.0 MHz | 1.082 | 0.55 µs, 282 µA, 6.04 mA | 0, 0.009 mV |
| ff_cold_slow_passives | 17.46 dB, -11.87 dB, 91.2 MHz | 1.127 | 0.50 µs, 125 µA, 2.74 mA | 0, 0.008 mV |

| Crossing | detector_phase: error, held zero, swing at 0.3 V | detector_visits: spread, 1% step | search_offset at ±8 mV | latch σ, 30 samples |
|---|---|---|---|---|
| ss_cold | 0.017 mV, 0.640 V, 141 mV | 3.53 mV, 1.93 mV | 52.3 MHz, 39 clocks | 1.04 mV |
| ss_cold_high | 0.064 mV, 0.760 V, 148 mV | 2.35 mV, 1.63 mV | 52.3 MHz, 39 clocks | 1.01 mV |
| ff_hot_low | 0.081 mV, 0.731 V, 127 mV | 2.94 mV, 1.51 mV | 56.4 MHz, 39 clocks | 1.61 mV |
| ss_hot_fast_passives | 0.044 mV, 0.713 V, 125 mV | 2.48 mV, 1.69 mV | 51.0 MHz, 39 clocks | 1.26 mV |
| ff_cold_slow_passives | 0.090 mV, 0.678 V, 150 mV | 2.41 mV, 1.58 mV | 52.3 MHz, 39 clocks | 1.19 mV |

Every figure meets the specification's limit: gain ≥ 15 dB, S11 ≤ -7 dB, range ≥ 0 MHz,
μ ≥ 1.05, start-up ≤ 2 µs and latch σ ≤ 3 mV. The project's own rows hold as well: no wrong
decision, kickback ≤ 0.5 mV, phase error ≤ 0.5 mV, spread ≤ 4 mV, step ≥ 1.5 mV, search error
≤ 60 MHz, and latch σ ≤ 2 mV, the σ that the ±8 mV search case assumes.

What broke and was mended: before the resize the latch σ at ff_hot_low was 2.69 mV over the
same 30 samples (1.50, 1.34, 1.99 and 1.68 mV at the other crossings in the order above), and
at 4σ of it (10.8 mV) the search testbench, fed with ff_hot_low's held step and spread, ended
61.7 and 63.1 MHz off. The cause, the variants tried and the fix are in the note on the latch
offset at fast, hot and 1.08 V. The comparator_offset_corners row holds the σ at the four
signoff corners.

Notes on these runs:

- The range column is the margin at the end of the bank nearer 2.44 GHz. With 1.0 pF it was
  67.7, 67.8, 79.1, 75.5 and 66.7 MHz and μ 1.132, 1.130, 1.087, 1.086 and 1.132 in the order
  of the table, and with 0.94 pF 117.1, 117.2, 46.0, 42.4 and 116.1 MHz with μ 1.123, 1.121,
  1.080, 1.079 and 1.123. The 0.98 pF now drawn lies between them: its least margin, 59.0 MHz,
  and least μ, 1.082, are at ss_hot_fast_passives.
- At the two hot crossings with fast passives the bias branch draws about 285 µA and M1 about
  6 mA, twice its current at tt, because the beta multiplier holds gm at the low rppd of the bcs
  corner. The specification bounds power at tt only.
- The calibration bench and lna_noise were not run at the crossings.

## Runs on the redrawn core

These crossing runs were made before the core was redrawn for its RF currents and its tank decap
moved inside it; they have not been repeated on the redrawn core.
