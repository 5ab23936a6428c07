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
detector's measured transfer. With each sample's own latch offset it ends 5.1 to 29.6 MHz from
2.44 GHz at worst over all start codes, corners and six mismatch samples a corner (CI run at
6905f78). With the offset forced to ±8 mV it ends 27.1 to 38.7 MHz off over the four corners
(doc/model_calibration.png); the bank's fixed capacitor (0.91 pF) puts 2.44 GHz about four codes
inside either end of the bank at ss_hot and ff_cold, so that an offset which drives the search
towards an end of the bank still ends near 2.44 GHz.

With no tone at all, with a tone outside the band, or with RST_N pulsed during the search,
calibration still ends within 40 clocks with DONE high and a defined code. With no tone the code
says nothing about the tank (code 2 at tt after 31 clocks in the whole circuit, `make
bad_inputs` of 2026-12-25 at 6b44db1, before the core was redrawn; not rerun since), and a tone beyond the bank's
range ends on the nearest end code, or one code inside it with a 4σ latch offset (RTL testbench).

![calibration error of the model against latch offset](model_calibration.png)

Model (`make plots`, benches/plot_model.py): the nominal model run of each corner from the CI
run at 1b5c1f1 (block runs on the extracted core), rerun with the latch offset set from
-12 to +12 mV; solid, the worst final error over the 16 start codes; dotted, from start code 0;
shaded, ±8 mV (4σ of 2 mV).

## Performance

`.ci/run` on a clean clone at 6905f78 on 2026-12-25 (signoff/enktune_lna.toml), Magic's
capacitance-only extraction of the core with the fingers merged; "typical" is tt (1.2 V, 27 C),
"worst" the worst of tt, ss_hot, ff_cold and ss_cold. The README gives the same rows on Magic's
R+C netlist of the core beside them.

| Parameter | Typical | Worst | Limit | Run |
|---|---|---|---|---|
| voltage gain into 500 fF at 2.44 GHz after calibration | 18.9 dB | 17.4 dB (ss_cold) | ≥ 15 dB | calibration |
| small-signal gain, worst tuned code | 18.4 dB | 16.9 dB (ss_cold) | ≥ 15 dB | lna_ac |
| noise figure at 2.44 GHz | 1.16 dB | 1.40 dB (ss_hot) | ≤ 4.0 dB | lna_noise |
| hand values beside it: Rs,opt and Fmin of M1 | 172 ohm, 0.37 dB | | | lna_noise |
| S11, 2.40 to 2.48 GHz | -11.3 dB | -10.4 dB (ss_cold) | ≤ -7 dB | lna_ac |
| least μ, 0.5 to 10 GHz, every code | 1.098 | 1.081 (ff_cold) | ≥ 1.05 | lna_stability |
| tuning range past 2.44 GHz | 124 MHz | 45 MHz (ff_cold) | ≥ 0 MHz | lna_ac |
| gain peak of the calibrated code from 2.44 GHz | 10.9 MHz | 27.1 MHz (ss_hot) | ≤ 60 MHz | calibration |
| the same with mismatch, 4 samples | 10.5 to 11.3 MHz | | ≤ 60 MHz | calibration@tt |
| clocks from reset release to done | 33 | 35 (ff_cold) | ≤ 40 | calibration |
| supply power after calibration | 4.00 mW | | ≤ 6 mW at tt | calibration |
| bias start-up after VDD reaches 90% | 0.48 µs | 0.71 µs (ss_cold) | ≤ 2 µs | bias_startup |
| latch offset σ (30 samples) | 1.22 mV | 1.25 mV (ss_hot) | ≤ 3 mV | comparator_offset |
| IIP3 at the calibrated code (model fit to a transistor power sweep) | -6.1 dBm | -7.1 dBm (ss_hot) | ≥ -10 dBm (stretch) | model |
| model gain against a transistor transient at the calibrated code | 0.07 dB | 0.07 dB (tt) | ≤ 1 dB | model |

The noise figures are about 0.3 dB lower than in earlier releases because the source resistor
now sits at 290 K (note "Noise benches: the source resistor was at 317 K").

The hand values use the equations of the "MOSFET LNA Design" lecture (A. M. Niknejad), section
"Minimum Noise for MOS Amp", with Rg = Rpoly + 1/(5gm) and γ/α = 2, and gm and Cgs read from a copy
of M1 at its operating point. Rs,opt lies well above 50 ohm, because the input is matched
for power and the series-resonant network sets the source impedance that M1 sees.

![frequency response at the calibrated code](frequency_response.png)

Gain into the 500 fF mixer load, noise figure (50 ohm source at 290 K) and S11 from 2.2 to
2.7 GHz at the code that the start-up calibration chose at each corner, with 2.40 to 2.48 GHz
shaded. The curves come from `lna_ac` and `lna_noise`, and the codes from `calibration`, of the
CI run at 1b5c1f1, whose figures equal those of the table above, on the extracted core.

![gain of every code](gain_vs_code.png)

The upper panel shows the gain of all 16 bank codes at tt, the lower one the gain-peak frequency
of every code at the four corners, with each corner's calibrated code circled and 2.44 GHz ±
60 MHz shaded (lna_ac and calibration of the same run).

The noise figure comes from .noise with the detector off. ngspice has no periodic noise analysis,
so the noise of the clocked detector and latch during the search is not simulated.

## Layout

The core (lna_core with its bank tune_bank and its tank decap tank_decap) is drawn by
layout/lna_core.tcl, which sources layout/tank_decap.tcl, with Magic's IHP device generators and
straight wires; `make layout` writes build/layout/lna_core.gds. It is drawn for the tank's
current (note "RF current paths of the core and their resistance"):

- M1 and M2 are 48 fingers of 2 um in two rows that share the cascode bus. Every strip reaches
  Metal3 through a column of Via2; M1's sources run into a Metal3 to Metal5 strap to the rfsrc
  pin at the left edge, where Ls lands, and its gate buses are fed from both ends, the far end
  through TopMetal1 over the rfsrc strap. Both guard rings are tied to vss by metal.
- The bank is a 7 by 5 array of equal 6 um MIM units on a 9 um by 10 um pitch: the 15 active
  units sit in the inner 5 by 3, each bit symmetric about the centre unit (bit 0), and the 20
  units of the outer ring are dummies with both plates on vss, joined around the ring. A
  TopMetal2 sheet lies over the units' TopMetal1 plates and CF (24.6 um, 0.91 pF) with arrays of
  TopVia2, and carries the tank pin at the core's top edge. Each unit's bottom plate goes down a
  Metal5 tab to its own Metal4 track through an array of Via4 kept 0.81 um from every MIM.
- MS3 sits under the array on its bit's tracks; MS1, MS2 and MS0 sit in a row below, fed from
  bit buses of Metal2 under Metal3. Their sources climb to a Metal5 and TopMetal1 vss plane that
  runs beside CF to the tank decap's vss strap, where the vss pin sits.
- The tank decap (109 pF, note "Tank decap") lies beside CF: ten rows of thin-oxide nMOS fingers
  with a MIM over each row, a TopMetal2 vddt plane with the vddt pin beside the tank pin, so the
  tank loop from the tank pin through the bank, vss and the decap to vddt is one layout.
- Every via over an area is drawn as patches 0.3 um or more apart, because Magic reads an array
  at minimum spacing back from GDS as one contact at its centre.

doc/lna_core_layout.png is drawn from the GDS by layout/plot_layout.py (`make layout-plot`).

![core layout](lna_core_layout.png)

Figures of the drawn core, from `signoff run signoff/lna_core.toml` in the CI run at 6905f78:

| Item | Value |
|---|---|
| DRC, kit KLayout deck | no violation (antenna and density rules not run) |
| LVS | all devices and 13 ports match |
| size | 296 um by 117 um |

signoff/lna_core.toml judges the core alone on Magic's resistance-and-capacitance extraction
(every finger separate), with the package, the tank inductor, the 5 ohm tank supply feed, the
500 fF load and the IP's own bias generator around it (benches core_ac, core_noise and
core_stability on one fixture, benches/core_fixture.inc), at every corner, by the whole IP's
definitions:

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| core_gain: gain, worst code whose peak is within 60 MHz | ≥ 16 dB | 17.47 dB | 17.00 dB | 17.87 dB | 16.02 dB | core_ac |
| core_noise_figure: noise figure at 2.44 GHz | ≤ 2.5 dB | 1.44 dB | 1.74 dB | 1.14 dB | 1.32 dB | core_noise |
| core_s11: S11, 2.40 to 2.48 GHz (open, signoff/pending) | ≤ -9 dB | -8.48 dB | -8.04 dB | -8.82 dB | -7.27 dB | core_ac |
| core_stability: μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.100 | 1.116 | 1.085 | 1.114 | core_stability |

The planted slip decap_single_cut (the decap's TopVia2 array drawn as one cut) is caught by
core_gain, and bank_switch_via (the units' track landings left out) by LVS.

The project's own measurement of two kit rules on the same GDS (`make kit_rules`,
layout/kit_rules.py, in the same CI run) finds no LU.b violation (the farthest N+ point lies
18.38 um from a substrate tie, in the tank decap) and no wide-metal spacing violation (the
tightest covered space sits exactly at its rule, 0.24 um on Metal4 and Metal5).

The whole IP's benches (signoff/enktune_lna.toml) simulate Magic's capacitance-only extraction
with the fingers merged back into multi-finger devices (engineering note on the extracted core's
fingers), as the kit's own LVS and models describe a multi-finger device. Against Magic's own
netlists, in which every finger is a device of its own, at every corner (`make wiring` and
`make rc_truth`, the CI run for the merged netlist):

| Figure | Corner | Merged C-only (CI) | Magic C-only | Magic R+C | R+C against Magic C-only |
|---|---|---|---|---|---|
| gain, worst tuned code | tt | 18.39 dB | 17.52 dB | 17.11 dB | -0.40 dB |
| | ss_hot | 17.71 dB | 17.04 dB | 16.63 dB | -0.41 dB |
| | ff_cold | 18.93 dB | 17.94 dB | 17.61 dB | -0.33 dB |
| | ss_cold | 16.85 dB | 16.03 dB | not ended | |
| noise figure, worst tuned code | tt | 1.16 dB | 1.25 dB | 1.46 dB | +0.21 dB |
| | ss_hot | 1.40 dB | 1.53 dB | 1.78 dB | +0.26 dB |
| | ff_cold | 0.93 dB | 0.98 dB | 1.15 dB | +0.17 dB |
| | ss_cold | 1.05 dB | 1.16 dB | not run | |
| S11, 2.40 to 2.48 GHz | tt | -11.29 dB | -10.91 dB | -8.90 dB | |
| | ss_hot | -11.34 dB | -10.26 dB | -8.41 dB | |
| | ff_cold | -10.79 dB | -11.49 dB | -9.20 dB | |
| | ss_cold | -10.39 dB | -9.17 dB | not ended | |
| bank peaks, every code | tt, ss_hot, ff_cold | | | | 7 to 25 MHz lower |

The wiring's resistance costs 0.33 to 0.41 dB of gain, inside the plan's 0.5 dB, but moves the
bank's peaks 7 to 25 MHz and adds 0.17 to 0.26 dB of noise figure, past its 10 MHz and 0.2 dB,
so by the plan the whole IP should move to a merged netlist that keeps the RF nets' resistance.
That netlist is not built yet, and the whole IP's rows stay on the merged capacitance-only
netlist (signoff/pending). Every specification row that these benches give holds on Magic's R+C
netlist at the corners that ended (README). Magic's netlists come from `make wiring` and
`make rc_truth` at 195df0a, with the core's layout of the CI run.
