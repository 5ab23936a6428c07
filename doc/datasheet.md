# enktune-lna datasheet

enktune-lna amplifies a 2.44 GHz signal from a 50 ohm source into a mixer input of about 500 fF.
At start-up it tunes its output tank to the incoming tone by itself. Every figure below names
the run that made it. The core is drawn, and the performance table comes from its merged R+C
extraction with the bias generator, detector, latch and decoupling block as schematics.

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

The search logic (rtl/tune_fsm.sv) adds START_CODE[3:0], FORCE_EN and FORCE_CODE[3:0]. FORCE_EN is
read on the rising clock edges of the START and SEARCH states only, from the first edge after the
reset synchroniser lets go until the search ends, and it has no effect once done is high. On the
first of those edges with FORCE_EN high the logic takes FORCE_CODE, drops det_en and strobe_en and
goes to its finish step. The code follows FORCE_CODE on the next falling edge, and on the next
rising edge done rises, both hold caps are isolated and reset and the logic clock is gated, as at
the end of a search. With FORCE_EN high through reset release no search runs, and done rises on the
fourth rising edge after RST_N rises (two in the synchroniser, one in START and one in the
finish step).

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| calibration tone | 2.44 GHz, -25 dBm available from 50 ohm |
| mixer load | 500 fF from RFOUT to the board's ground, as every bench places it |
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
detector's measured transfer. With each sample's own latch offset it ends 8.2 to 19.1 MHz from
2.44 GHz at worst over all start codes, corners and six mismatch samples a corner (CI run at 2b32796).
With the offset forced to ±8 mV it ends 28.6 to 44.9 MHz off over the four corners
(doc/model_calibration.png); the bank's fixed capacitor (0.91 pF) puts 2.44 GHz about four codes
inside either end of the bank at ss_hot and ff_cold, so that an offset which drives the search
towards an end of the bank still ends near 2.44 GHz.

With no tone at all, with a tone outside the band, or with RST_N pulsed during the search,
calibration still ends within 40 clocks with DONE high and a defined code. With no tone the code
says nothing about the tank (code 2 at tt after 31 clocks in the whole circuit, `make
bad_inputs` of 2026-12-25 at 6b44db1, before the core was redrawn; not rerun since), and a tone beyond the bank's
range ends on the nearest end code, or one code inside it with a 4σ latch offset (RTL testbench).

![calibration error of the model against latch offset](model_calibration.png)

Model (`make plots`, doc/plot_model.py): the nominal model run of each corner from the
whole run at da09975 (block runs on the merged R+C netlist of the core), rerun with the latch offset set from
-12 to +12 mV; solid, the worst final error over the 16 start codes; dotted, from start code 0;
shaded, ±8 mV (4σ of 2 mV).

## Performance

From the clean-clone CI run at 2b32796 (signoff/enktune_lna.toml), on the merged R+C netlist of
the core; "typical" is tt
(1.2 V, 27 C), "worst" the worst of tt, ss_hot, ff_cold and ss_cold. The README gives the same
rows on Magic's per-finger netlist beside them, the bounding case of the finger model.

| Parameter | Typical | Worst | Limit | Run |
|---|---|---|---|---|
| voltage gain into 500 fF at 2.44 GHz after calibration | 18.1 dB | 16.6 dB (ss_cold) | ≥ 15 dB | calibration |
| small-signal gain, worst tuned code | 17.9 dB | 16.4 dB (ss_cold) | ≥ 15 dB | lna_ac |
| noise figure at 2.44 GHz | 1.26 dB | 1.52 dB (ss_hot) | ≤ 4.0 dB | lna_noise |
| hand values beside it: Rs,opt and Fmin of M1 | 172 ohm, 0.37 dB | | | lna_noise |
| S11, 2.40 to 2.48 GHz | -13.3 dB | -11.3 dB (ss_cold) | ≤ -7 dB | lna_ac |
| least μ, 0.5 to 10 GHz, every code | 1.121 | 1.103 (ff_cold) | ≥ 1.05 | lna_stability |
| tuning range past 2.44 GHz | 134 MHz | 56 MHz (ff_cold) | ≥ 0 MHz | lna_ac |
| gain peak of the calibrated code from 2.44 GHz | 15.6 MHz | 15.9 MHz (ss_cold) | ≤ 60 MHz | calibration |
| the same with mismatch, 4 samples | 2.2 to 16.4 MHz | | ≤ 60 MHz | calibration@tt |
| clocks from reset release to done | 33 | 35 (ff_cold) | ≤ 40 | calibration |
| supply power after calibration | 3.93 mW | | ≤ 6 mW at tt | calibration |
| bias start-up after VDD reaches 90% | 0.48 µs | 0.71 µs (ss_cold) | ≤ 2 µs | bias_startup |
| latch offset σ (30 samples) | 1.22 mV | 1.25 mV (ss_hot) | ≤ 3 mV | comparator_offset |
| IIP3 at the calibrated code (model fit to a transistor power sweep) | -5.5 dBm | -6.7 dBm (ss_hot) | ≥ -10 dBm (stretch) | model |
| model gain against a transistor transient at the calibrated code | 0.04 dB | 0.04 dB (ss_hot) | ≤ 1 dB | model |

With the load returned to the chip's VSS, as an on-chip mixer's input is, every code's gain peak
sits higher: the tuning range past 2.44 GHz is then smaller than given here, most at ff_cold, and
the calibration can keep another code.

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
whole run at da09975 on the merged R+C netlist of the core.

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
- Ccas (1.9 pF) holds M2's gates at RF ground. Its bottom plate returns to the vss plane through
  a Metal5 and TopMetal1 sheet with arrays of TopVia1, and M2's gate buses are fed from both ends
  through cut arrays, so the path from M2's gates through Ccas to the vss pin reads 0.91 ohm
  (note "Core layout: the cascode gates were not decoupled").
- Every via over an area is drawn as patches 0.3 um or more apart, because Magic reads an array
  at minimum spacing back from GDS as one contact at its centre.

doc/lna_core_layout.png is drawn from the GDS by doc/plot_layout.py (`make layout-plot`), with
the blocks, the pins, a scale bar and a legend of the layers shown.

![core layout](lna_core_layout.png)

Figures of the drawn core, from `signoff run signoff/lna_core.toml` in the clean-clone CI run at 2b32796:

| Item | Value |
|---|---|
| DRC, kit KLayout deck | no violation (antenna and density rules not run) |
| LVS | all 58 devices and 13 ports match |
| wiring of the merged netlist (pex) | 4,449 fF, 1,826 resistors |
| size | 296 um by 118 um |

Both configurations simulate one netlist of the core, build/extracted/lna_core_merged.spice:
Magic's R+C extraction with the fingers of each transistor merged back into one device with ng
fingers, as the kit's models, PCells and LVS deck describe a multi-finger transistor, each
device's strap corrected for the merge, the tank decap split into its schematic's ten rows, and
the nodes that join only wire resistors eliminated exactly (note "Extracted core: one merged R+C
netlist"). signoff/lna_core.toml judges the core alone on it, with the package, the tank
inductor, the 5 ohm tank supply feed, the 500 fF load and the IP's own bias generator around it
(benches core_ac, core_noise and core_stability on one fixture, benches/core_fixture.inc), at
every corner, by the whole IP's definitions:

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| core_gain: gain, worst code whose peak is within 60 MHz | ≥ 16 dB | 18.12 dB | 17.45 dB | 18.40 dB | 16.60 dB | core_ac |
| core_noise_figure: noise figure at 2.44 GHz | ≤ 2.5 dB | 1.24 dB | 1.50 dB | 0.99 dB | 1.11 dB | core_noise |
| core_s11: S11, 2.40 to 2.48 GHz | ≤ -9 dB | -12.89 dB | -11.85 dB | -13.16 dB | -10.90 dB | core_ac |
| core_stability: μ, 0.5 to 10 GHz, all 16 codes | ≥ 1.05 | 1.119 | 1.136 | 1.103 | 1.134 | core_stability |

The planted slip decap_single_cut (the decap's TopVia2 array drawn as one cut) is caught by
core_gain on the remade merged netlist, and bank_switch_via (the units' track landings left
out) by LVS.

The project's own measurement of two kit rules on the same GDS (`make kit_rules`,
layout/kit_rules.py, in the same run) finds no LU.b violation (the farthest N+ point lies
18.38 um from a substrate tie, in the tank decap) and no wide-metal spacing violation.

Against Magic's own netlists, in which every finger is a device of its own (`make merge_check`
and `make rc_truth` at 2b32796's layout, every run at the lowest priority beside other work):

| Figure | Corner | Merged C-only | Merged R+C (signed off) | Magic C-only | Magic R+C |
|---|---|---|---|---|---|
| gain, worst tuned code | tt | 18.56 dB | 17.90 dB | 17.32 dB | 16.65 dB |
| | ss_hot | 17.86 dB | 17.23 dB | 16.57 dB | 15.94 dB |
| | ff_cold | 18.81 dB | 18.17 dB | 17.54 dB | 16.88 dB |
| noise figure, worst tuned code | tt | 1.18 dB | 1.26 dB | 1.31 dB | 1.39 dB |
| | ss_hot | 1.43 dB | 1.52 dB | 1.62 dB | 1.71 dB |
| | ff_cold | 0.94 dB | 1.00 dB | 1.03 dB | 1.10 dB |

The wiring's resistance costs 0.63 to 0.67 dB of gain and adds 0.06 to 0.10 dB of noise figure,
alike on both pairs within 0.03 dB, and moves every bank peak alike within 1.4 MHz. Simulating
each finger as a device of its own costs 1.2 to 1.5 dB of gain on top (Magic's netlists against
the merged ones, ss_cold the most); on Magic's R+C
netlist the gain at ss_cold misses the specification (14.84 dB against 15 dB) and the project's
own forced ±8 mV model row reads 62.34 MHz at tt and 62.0 MHz at ss_hot against its 60 MHz, while
every other limit holds (README, signoff/pending).

### The other drawn blocks

The latch, the detector, the bias generator and the supply decap are drawn too, each by a short
Magic script with the kit's generators, each signed off alone on its own merged R+C netlist
(signoff/strongarm.toml, peak_detector.toml, bias_gen.toml and decap.toml, one row on the block
alone at the four corners) and each simulated on that netlist in every bench of the whole IP.

- **StrongARM latch** (layout/strongarm.tcl, 71.8 um by 26 um). The core is drawn once and
  repeated turned through half a circle about the input pair's centroid, so every node of one
  side has an exact image on the other. The input pair is one row in the order A B B A B A A B
  with a dummy at each end, M3 above it and M4 below it on the same axis, and the SR latch is
  split into images beside the two output inverters (note "StrongARM latch layout").
- **Peak detector** (layout/peak_detector.tcl, 130 um by 80 um). The coupling MIM sits on the
  tank edge over the follower, the follower and its two replicas stand in one row in isolated
  p-wells, and the hold caps sit side by side with a dummy on each outer side, their feed
  resistors and switches mirrored about one axis (note "Peak detector layout").
- **Bias generator** (layout/bias_gen.tcl, 133 um by 103 um). MP1 and MP2 interdigitated
  ABBAABBA between dummies with MP3 split above and below them, the K = 4 pair as
  D B B A B B D, one straight 96 um RISO, and CB and CISO on wide straps (note "bias_gen layout").
- **Supply decap** (layout/decap.tcl, 296 um by 180 um). Eight 70 um MIMs in a 4 by 2 array on
  a Metal5 vss sheet and a TopMetal1 vdd sheet, with a 20 um vss bus and a 12 um vdd bus (note
  "Supply decap layout").

![latch layout](strongarm_layout.png)

![detector layout](peak_detector_layout.png)

![bias generator layout](bias_gen_layout.png)

![decap layout](decap_layout.png)

Each block's own row on its merged R+C netlist, from the configurations' runs in the clean-clone
CI run at 09ceee8 (every one SIGNOFF PASS, with DRC clean and LVS matched):

| Block | Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| strongarm | systematic offset, no mismatch | within ±0.3 mV | -0.034 mV | -0.005 mV | 0.015 mV | -0.005 mV |
| peak_detector | held difference for a 1% tank step | ≥ 1.5 mV | 1.555 mV | 1.565 mV | 1.546 mV | 2.143 mV |
| bias_gen | start-up after a 100 ns supply ramp | ≤ 2 µs | 0.498 µs | 0.669 µs | 0.380 µs | 0.726 µs |
| decap | impedance VDD to VSS at 2.44 GHz | ≤ 1.5 ohm | 1.104 ohm | 1.005 ohm | 1.226 ohm | 1.005 ohm |

The latch's planted slip (outm's riser drawn with a hairpin, about 1.4 fF more than outp,
tests/faults/strongarm_outm_detour.patch) is caught by its systematic offset row on the remade
netlist. The latch's offset σ at tt over 30 samples reads 1.22 mV on the schematic and 1.56 mV
on its extraction. The two runs draw their mismatch onto the devices in a different order, so
they share no sample, and over 100 samples the schematic gives 1.33 mV and the extraction
1.30 mV (note "StrongARM latch layout"), so we read no added σ from the layout.
