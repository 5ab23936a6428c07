# enktune-lna datasheet

enktune-lna amplifies a 2.44 GHz signal from a 50 ohm source into a mixer input of about 500 fF.
At start-up it tunes its output tank to the incoming tone by itself. Every figure below names
the run that made it. The performance table comes from the schematic, run before the core was
drawn; the drawn core's figures are under Layout.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | gate of M1, through the board DC block and Lg |
| RFSRC | inout | source of M1, to ground through the Ls bondwire |
| RFOUT | output | tank output through 7 ohm, to the mixer |
| VDD, VSS | supply | 1.08 to 1.32 V |
| RST_N | input | active-low reset; also shorts the gate feed resistor while low |
| CLK | input | 100 MHz search clock |
| CLK_LOGIC | output | clock of the search logic, gated off after done |
| CLOCK_EN, CODE3 to CODE0, DET_EN, TRACK_A, TRACK_B, RESET_A, RESET_B, STROBE_EN | input | from the search logic (tune_fsm), each through a kit buffer |
| CMP | output | latch decision to the search logic |

The search logic (rtl/tune_fsm.sv) adds START_CODE[3:0], FORCE and FORCE_CODE[3:0]. With FORCE
high the code follows FORCE_CODE, no search runs and done rises at once.

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| calibration tone | 2.44 GHz, -25 dBm available from 50 ohm |
| search clock | 100 MHz |
| minimum reset | RST_N low until 2 µs after VDD reaches 90% |

## Start-up

The bias generator starts within about 0.7 µs of the supply (bias_startup). While RST_N is low
the detector is biased, both hold caps sit at their reset level and the code is the start code.
After release the search takes two clocks a step. It first steps the code by four, then by one,
and at most 29 clocks pass from release to done in the RTL testbench (logic_bench). It then drops
det_en, stops the latch clock and gates its own clock.

## Performance

Figures from the schematic; "typical" is tt (1.2 V, 27 C), "worst" the worst of tt, ss_hot,
ff_cold and ss_cold. The lna_ac, lna_noise, lna_stability and bias_startup rows are single
`signoff sim` runs at every corner after the replica cascode, the 5x replica mirror and the 7 ohm
Rout went in. The calibration rows were rerun at tt and ss_cold only, so their worst is taken
over those two corners. The other rows come from the whole `signoff run` of 2026-12-24.

| Parameter | Typical | Worst | Limit | Run |
|---|---|---|---|---|
| voltage gain into 500 fF at 2.44 GHz after calibration | 18.3 dB | 17.0 dB (ss_cold) | ≥ 15 dB | calibration |
| small-signal gain, worst tuned code | 18.4 dB | 16.8 dB (ss_cold) | ≥ 15 dB | lna_ac |
| noise figure at 2.44 GHz | 1.43 dB | 1.66 dB (ss_hot) | ≤ 4.0 dB | lna_noise |
| hand values beside it: Rs,opt and Fmin of M1 | 172 ohm, 0.37 dB | | | lna_noise |
| S11, 2.40 to 2.48 GHz | -13.9 dB | -12.1 dB (ss_cold) | ≤ -7 dB | lna_ac |
| least μ, 0.5 to 10 GHz, every code | 1.106 | 1.090 (ff_cold) | ≥ 1.05 | lna_stability |
| gain peak of the calibrated code from 2.44 GHz | 50.2 MHz | 50.2 MHz (tt) | ≤ 60 MHz | calibration |
| clocks from reset release to done | 23 | 23 (tt, ss_cold) | ≤ 40 | calibration |
| supply power after calibration | 3.98 mW | | ≤ 6 mW at tt | calibration |
| bias start-up after VDD reaches 90% | 0.48 µs | 0.71 µs (ss_cold) | ≤ 2 µs | bias_startup |
| latch offset σ (30 samples) | 1.82 mV | | ≤ 3 mV | comparator_offset |
| tuning range, code 0 to 15 | 2.613 to 2.275 GHz | | covers 2.44 GHz | lna_ac@tt |

The hand values use the equations of the "MOSFET LNA Design" lecture (A. M. Niknejad), section
"Minimum Noise for MOS Amp", with Rg = Rpoly + 1/(5gm) and γ/α = 2, and gm and Cgs read from a copy
of M1 at its operating point. Rs,opt lies well above 50 ohm, because the input is matched
for power and the series-resonant network sets the source impedance that M1 sees.

The noise figure comes from .noise with the detector off. ngspice has no periodic noise analysis,
so the noise of the clocked detector and latch during the search is not simulated.

## Layout

The core (lna_core with its bank tune_bank) is drawn by layout/lna_core.tcl with Magic's IHP
device generators and straight wires, and `make layout` writes build/layout/lna_core.gds. M1 and
M2 are 48 fingers of 2 um with gate contacts at both ends, Cex sits beside M1's gate and source,
and CCAS above M2. The bank is a 7 by 5 array of equal 6 um MIM units on a 9 um pitch: the 15
active units sit in the inner 5 by 3, each bit symmetric about the centre unit (bit 0), and the 20
units of the outer ring are dummies with both plates on VSS. CF stands beside the array, and the
tank crosses the dummy ring in TopMetal2. The switches MS0 to MS3 are below the array, and each
of RH0 to RH3 (190 um) and RD1, RD2 (100 um) is drawn as rppd pieces in series. Every transistor
has its own guard ring. doc/lna_core_layout.png is drawn from the GDS by layout/plot_layout.py
(`make layout-plot`).

Figures of the extracted layout, from `signoff run signoff/lna_core.toml`:

| Item | Value |
|---|---|
| DRC, kit KLayout deck | no violation (antenna and density rules not run) |
| LVS | 38 devices and 12 ports match |
| size | 189.3 um by 116.8 um, 22110 um2 |
| wiring capacitance, Magic, all nets | 744 fF |
| of which on rfin, rfsrc, cascode, tank | 48, 42, 76, 83 fF (couplings included) |
| core_gain: core alone at 2.44 GHz, best code, replica bias | 20.4 dB at tt, 19.3 dB at ss_hot (worst) |

lna_ac at tt on the extracted core against the schematic without its wire-load estimates, from
`signoff sim signoff/enktune_lna.toml lna_ac --corner tt` (with `--schematic` for the schematic):

| Figure | Schematic | Extracted layout | Limit |
|---|---|---|---|
| gain, worst tuned code | 17.80 dB | 17.19 dB | ≥ 15 dB |
| S11, 2.40 to 2.48 GHz | -11.82 dB | -10.24 dB | ≤ -7 dB |
| tuning range margin | 145.0 MHz | 91.6 MHz | ≥ 0 MHz |

The other corners and benches have not been run on the extracted core yet.
