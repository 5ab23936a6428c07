# enktune-lna datasheet

enktune-lna amplifies a 2.44 GHz signal from a 50 ohm source into a mixer input of about 500 fF.
At start-up it tunes its output tank to the incoming tone by itself. Every figure below names
the run that made it. The core is drawn, and the performance table comes from its extraction
with the bias generator, detector, latch and decoupling block as schematics.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | gate of M1, through the board DC block and Lg |
| RFSRC | inout | source of M1, to ground through the Ls bondwire |
| RFOUT | output | tank output through 8.7 ohm, to the mixer |
| VDD, VSS | supply | 1.08 to 1.32 V |
| RST_N | input | active-low reset; while low it also places a transmission gate (MRB, MRBP) in series with 5 kohm (RBS) across the 10 kohm gate feed resistor RB |
| CLK | input | 100 MHz search clock |
| CLK_LOGIC | output | clock of the search logic, gated off after done |
| CLOCK_EN, CODE3 to CODE0, DET_EN, TRACK_A, TRACK_B, RESET_A, RESET_B, STROBE_EN | input | from the search logic (tune_fsm), each through a kit buffer |
| CMP | output | latch decision to the search logic |

The search logic (rtl/tune_fsm.sv) adds START_CODE[3:0], FORCE and FORCE_CODE[3:0]. FORCE is
read on the rising clock edges of the START and SEARCH states only, from the first edge after the
reset synchroniser lets go until the search ends, and it has no effect once done is high. On the
first of those edges with FORCE high the logic takes FORCE_CODE, drops det_en and strobe_en and
goes to its finish step. The code follows FORCE_CODE on the next falling edge, and on the next
rising edge done rises, both hold caps are isolated and reset and the logic clock is gated, as at
the end of a search. With FORCE high through reset release no search runs, and done rises on the
fourth rising edge after RST_N rises (two in the synchroniser, one in START and one in the
finish step).

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| calibration tone | 2.44 GHz, -25 dBm available from 50 ohm |
| search clock | 100 MHz |
| minimum reset | RST_N low until 2 µs after VDD reaches 90% |

## Tank inductor

The tank inductor sits inside the IP, on chip, but outside the drawn core, as do the pads. It is
not drawn yet. The kit has no inductor model, so the inductor is a lumped model of the project's
own (circuits/tank_inductor.spice), an ideal inductor with a series resistor for Q 10 at
2.44 GHz, with no self-resonance and no substrate loss. A drawn spiral with its own model will
replace it. Every figure of this datasheet assumes 2 nH with Q 10 at 2.44 GHz, with one end on
the core's tank pin and the other on its vddt pin, which sit side by side at the core's top edge.

## Start-up

The bias generator starts within about 0.7 µs of the supply (bias_startup). While RST_N is low
the detector is biased, both hold caps sit at their reset level and the code is the start code.
Two clocks after RST_N rises the logic's reset synchroniser lets go, and on that edge both hold
caps leave reset, so that the detector's source bleed runs for a clock before the first visit of
each cap as before every later one. The search then takes two clocks a step. It first walks the
code in strides of four from the start code, then sweeps nine codes around the best of that walk,
4 and 3 codes apart in turn, and takes the final code from the side of each pair's midpoint on
which the peak was found. At most 39 clocks pass from release to done in the RTL testbench
(logic_bench), and 31 to 35 in the whole circuit from start code 0 (calibration). It then drops
det_en, stops the latch clock and gates its own clock.

The search holds its 60 MHz with a latch offset of 4σ (8 mV): run `search_offset` drives the
search RTL with the held step and the visit-to-visit spread of the detector at its own corner,
from all 16 start codes and with the tank peak anywhere in the bank. Its worst error is 48 to
56 MHz over the four corners (detector and latch schematic).

The real-number model (bench `model`) runs the same search on the bank's own code spacing and the
detector's measured transfer. With each sample's own latch offset it ends 13.2 to 17.3 MHz from
2.44 GHz at worst over all start codes, corners and six mismatch samples a corner. With the offset
forced to ±8 mV it ends 33.8 to 38.3 MHz off over the four corners (doc/model_calibration.png);
the bank's fixed capacitor puts 2.44 GHz 3.5 codes from code 0 at ss_hot and 3.9 codes from
code 15 at ff_cold, so that an offset which drives the search towards an end of the bank still
ends near 2.44 GHz.

With no tone at all, with a tone outside the band, or with RST_N pulsed during the search,
calibration still ends within 40 clocks with DONE high and a defined code. With no tone the code
says nothing about the tank (code 2 at tt after 31 clocks in the whole circuit, `make
bad_inputs` of 2026-12-25 at 6b44db1), and a tone beyond the bank's
range ends on the nearest end code, or one code inside it with a 4σ latch offset (RTL testbench).

![calibration error of the model against latch offset](model_calibration.png)

Model (`make plots`, benches/plot_model.py): the nominal model run of each corner from signoff's
release run at 6b44db1 (block runs on the extracted core), rerun with the latch offset set from
-12 to +12 mV; solid, the worst final error over the 16 start codes; dotted, from start code 0;
shaded, ±8 mV (4σ of 2 mV).

## Performance

Whole `signoff run signoff/enktune_lna.toml --release` of 2026-12-25 at 6b44db1, extracted
core; "typical" is tt (1.2 V, 27 C), "worst" the worst of tt, ss_hot, ff_cold and ss_cold.

| Parameter | Typical | Worst | Limit | Run |
|---|---|---|---|---|
| voltage gain into 500 fF at 2.44 GHz after calibration | 18.9 dB | 17.4 dB (ss_cold) | ≥ 15 dB | calibration |
| small-signal gain, worst tuned code | 18.6 dB | 16.9 dB (ss_cold) | ≥ 15 dB | lna_ac |
| noise figure at 2.44 GHz | 1.46 dB | 1.68 dB (ss_hot) | ≤ 4.0 dB | lna_noise |
| hand values beside it: Rs,opt and Fmin of M1 | 172 ohm, 0.37 dB | | | lna_noise |
| S11, 2.40 to 2.48 GHz | -11.5 dB | -10.9 dB (ff_cold) | ≤ -7 dB | lna_ac |
| least μ, 0.5 to 10 GHz, every code | 1.105 | 1.087 (ff_cold) | ≥ 1.05 | lna_stability |
| tuning range past 2.44 GHz | 144 MHz | 59 MHz (ff_cold) | ≥ 0 MHz | lna_ac |
| gain peak of the calibrated code from 2.44 GHz | 14.6 MHz | 16.8 MHz (ff_cold) | ≤ 60 MHz | calibration |
| the same with mismatch, 4 samples | 14.6 to 15.0 MHz | | ≤ 60 MHz | calibration@tt |
| clocks from reset release to done | 33 | 35 (ff_cold) | ≤ 40 | calibration |
| supply power after calibration | 3.99 mW | | ≤ 6 mW at tt | calibration |
| bias start-up after VDD reaches 90% | 0.48 µs | 0.71 µs (ss_cold) | ≤ 2 µs | bias_startup |
| latch offset σ (30 samples) | 1.22 mV | 1.25 mV (ss_hot) | ≤ 3 mV | comparator_offset |
| IIP3 at the calibrated code (model fit to a transistor power sweep) | -6.0 dBm | -7.0 dBm (ss_hot) | ≥ -10 dBm (stretch) | model |
| model gain against a transistor transient at the calibrated code | 0.07 dB | 0.07 dB (tt) | ≤ 1 dB | model |

The hand values use the equations of the "MOSFET LNA Design" lecture (A. M. Niknejad), section
"Minimum Noise for MOS Amp", with Rg = Rpoly + 1/(5gm) and γ/α = 2, and gm and Cgs read from a copy
of M1 at its operating point. Rs,opt lies well above 50 ohm, because the input is matched
for power and the series-resonant network sets the source impedance that M1 sees.

![frequency response at the calibrated code](frequency_response.png)

Gain into the 500 fF mixer load, noise figure (50 ohm source at 290 K) and S11 from 2.2 to
2.7 GHz at the code that the start-up calibration chose at each corner, with 2.40 to 2.48 GHz
shaded. The curves come from `lna_ac` and `lna_noise`, and the codes from `calibration`, of the
same whole run, on the extracted core.

![gain of every code](gain_vs_code.png)

The upper panel shows the gain of all 16 bank codes at tt, the lower one the gain-peak frequency
of every code at the four corners, with each corner's calibrated code circled and 2.44 GHz ±
60 MHz shaded (lna_ac and calibration of the same run).

The noise figure comes from .noise with the detector off. ngspice has no periodic noise analysis,
so the noise of the clocked detector and latch during the search is not simulated.

## Layout

The core (lna_core with its bank tune_bank) is drawn by layout/lna_core.tcl with Magic's IHP
device generators and straight wires, and `make layout` writes build/layout/lna_core.gds. M1 and
M2 are 48 fingers of 2 um with gate contacts at both ends, Cex sits beside M1's gate and source,
and CCAS above M2. The bank is a 7 by 5 array of equal 6 um MIM units on a 9 um pitch: the 15
active units sit in the inner 5 by 3, each bit symmetric about the centre unit (bit 0), and the
20 units of the outer ring are dummies with both plates on VSS. CF (25.5 um square, 0.98 pF) stands
beside the array, and the tank crosses the dummy ring in TopMetal2. The switches MS0 to MS3 are
below the array, and each of RH0 to RH3 (190 um) and RD1, RD2 (100 um) is drawn as rppd pieces in
series. Every transistor has its own guard ring. doc/lna_core_layout.png is drawn from the GDS by
layout/plot_layout.py (`make layout-plot`).

Figures of the extracted layout, from `signoff run signoff/lna_core.toml` of 2026-12-25 at
6b44db1:

| Item | Value |
|---|---|
| DRC, kit KLayout deck | no violation (antenna and density rules not run) |
| LVS | 38 devices and 12 ports match |
| size | 189.05 um by 116.8 um, 22081 um2 |
| wiring capacitance, Magic, all nets (sum of the extracted netlist's capacitors) | 738 fF |

signoff/lna_core.toml also judges the core alone on Magic's resistance-and-capacitance
extraction, with the package, the tank inductor, the 5 ohm tank supply feed, the 500 fF load and a
replica bias around it (benches core_ac, core_noise and core_stability on one fixture,
benches/core_fixture.inc), at every corner. These rows came in after the run at 6b44db1, so the
table above has no figure of them.

| Row | Bench | Figure | Limit |
|---|---|---|---|
| core_gain | core_ac | gain at 2.44 GHz of the worst code whose peak lies within 60 MHz of it | ≥ 16 dB |
| core_noise_figure | core_noise | noise figure at 2.44 GHz, worst tuned code | ≤ 2.5 dB |
| core_s11 | core_ac | S11 from 2.40 to 2.48 GHz, worst tuned code | ≤ -9 dB |
| core_stability | core_stability | least μ from 0.5 to 10 GHz, all 16 codes | ≥ 1.05 |

The project's own measurement of two kit rules on the same GDS (`make kit_rules`,
layout/kit_rules.py) finds no LU.b violation (the farthest N+ point lies 1.44 um from a
substrate tie) and no wide-metal spacing violation (the tightest covered space is 0.06 um above
its rule).

Magic extracts each finger as a transistor of its own; the benches of signoff/enktune_lna.toml
simulate the extraction with the fingers merged back into multi-finger devices, every parasitic
capacitor kept (engineering note on the extracted core's fingers). lna_ac at tt on 2026-12-25 at
6b44db1, from `signoff sim signoff/enktune_lna.toml lna_ac --corner tt`, with `--schematic` for the
schematic and with the fingers one by one from a copy of the configuration whose extracted netlist
is Magic's own:

| Figure | Schematic | Extracted, fingers merged | Extracted, fingers one by one | Limit |
|---|---|---|---|---|
| gain, worst tuned code | 18.16 dB | 18.57 dB | 17.64 dB | ≥ 15 dB |
| S11, 2.40 to 2.48 GHz | -13.55 dB | -11.54 dB | -11.66 dB | ≤ -7 dB |
| tuning range margin | 128.4 MHz | 144.3 MHz | 114.6 MHz | ≥ 0 MHz |
| codes whose gain peak lies within 60 MHz of 2.44 GHz | 5 | 6 | 6 | |
