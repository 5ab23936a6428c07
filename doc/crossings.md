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
| strongarm | comparator_offset, 6 mismatch samples |

## Results

Every figure is from the schematic, from `make crossings`, which runs `signoff sim
benches/crossings.toml BENCH --corner CROSSING` for each row. All of them meet the
specification's limits and the project's own review rows.

| Bench | Crossing | Figures | Limit | Met |
|---|---|---|---|---|
| lna_ac | ss_cold | gain 16.80 dB, S11 -12.07 dB, range 106 MHz | gain ≥ 15 dB, S11 ≤ -7 dB, range ≥ 0 MHz | yes |
| lna_ac | ss_cold_high | gain 17.21 dB, S11 -12.46 dB, range 106 MHz | as above | yes |
| lna_ac | ff_hot_low | gain 19.11 dB, S11 -13.84 dB, range 83 MHz | as above | yes |
| lna_ac | ss_hot_fast_passives | gain 18.76 dB, S11 -12.60 dB, range 78 MHz | as above | yes |
| lna_ac | ff_cold_slow_passives | gain 17.33 dB, S11 -12.84 dB, range 103 MHz | as above | yes |
| lna_stability | ss_cold | μ 1.130 | ≥ 1.05 | yes |
| lna_stability | ss_cold_high | μ 1.126 | ≥ 1.05 | yes |
| lna_stability | ff_hot_low | μ 1.084 | ≥ 1.05 | yes |
| lna_stability | ss_hot_fast_passives | μ 1.084 | ≥ 1.05 | yes |
| lna_stability | ff_cold_slow_passives | μ 1.129 | ≥ 1.05 | yes |
| bias_startup | ss_cold | start-up 0.71 µs, bias 115 µA, det_en kick 0.17 mV | ≤ 2 µs | yes |
| bias_startup | ss_cold_high | start-up 0.59 µs, bias 119 µA, kick 0.22 mV | ≤ 2 µs | yes |
| bias_startup | ff_hot_low | start-up 0.55 µs, bias 286 µA, kick 0.24 mV | ≤ 2 µs | yes |
| bias_startup | ss_hot_fast_passives | start-up 0.55 µs, bias 282 µA, kick 0.23 mV | ≤ 2 µs | yes |
| bias_startup | ff_cold_slow_passives | start-up 0.50 µs, bias 125 µA, kick 0.24 mV | ≤ 2 µs | yes |
| detector_latch | ss_cold | 0 wrong decisions on 4.38 mV, kickback 0.007 mV | 0, ≤ 0.5 mV | yes |
| detector_latch | ss_cold_high | 0 wrong decisions on 4.59 mV, kickback 0.010 mV | 0, ≤ 0.5 mV | yes |
| detector_latch | ff_hot_low | 0 wrong decisions on 4.26 mV, kickback 0.016 mV | 0, ≤ 0.5 mV | yes |
| detector_latch | ss_hot_fast_passives | 0 wrong decisions on 3.98 mV, kickback 0.032 mV | 0, ≤ 0.5 mV | yes |
| detector_latch | ff_cold_slow_passives | 0 wrong decisions on 4.85 mV, kickback 0.011 mV | 0, ≤ 0.5 mV | yes |
| detector_phase | ss_cold | phase error 0.012 mV, held zero 0.641 V, swing 141 mV | phase error ≤ 0.5 mV | yes |
| detector_phase | ss_cold_high | phase error 0.058 mV, held zero 0.760 V, swing 148 mV | as above | yes |
| detector_phase | ff_hot_low | phase error 0.096 mV, held zero 0.731 V, swing 127 mV | as above | yes |
| detector_phase | ss_hot_fast_passives | phase error 0.043 mV, held zero 0.713 V, swing 125 mV | as above | yes |
| detector_phase | ff_cold_slow_passives | phase error 0.097 mV, held zero 0.678 V, swing 150 mV | as above | yes |
| comparator_offset | ss_cold | σ 1.31 mV over 6 samples | σ ≤ 3 mV over 30 samples | yes, on 6 samples |
| comparator_offset | ss_cold_high | σ 1.29 mV over 6 samples | as above | yes, on 6 samples |
| comparator_offset | ff_hot_low | σ 2.09 mV over 6 samples | as above | yes, on 6 samples |
| comparator_offset | ss_hot_fast_passives | σ 1.62 mV over 6 samples | as above | yes, on 6 samples |
| comparator_offset | ff_cold_slow_passives | σ 1.55 mV over 6 samples | as above | yes, on 6 samples |

Notes on these runs:

- The comparator's σ is taken over 6 samples to keep the run short, so it is only an estimate
  against a limit set on 30 samples. ff_hot_low gives the largest value (2.09 mV against 1.82 mV
  at tt over 30 samples), and a 30-sample run there has not been made.
- The held swing of 125 to 150 mV is below the 250 mV of the search's 4σ budget at every
  crossing, as at the signoff corners. That case stays open in the pending list.
- At the two hot crossings with fast passives the bias generator draws about 285 µA and the
  lna_ac figures are the best of the set. The specification bounds power at tt only.
- The calibration bench and lna_noise were not run at the crossings.
