# Extracted core: fingers simulated one by one

Magic extracts each finger of a multi-finger transistor as a transistor of its own, with the
junction areas and perimeters of its two diffusions. The drawn core then holds 290 transistors
where the schematic has 10 (M1 and M2 with 48 fingers each, the four bank switches with 12 to 96).

## What we saw

- The first whole-circuit run on that netlist (calibration@tt) took 14.5 minutes on one thread,
  4.3 for the reset phase and 10.2 for the search, against 7 minutes on the schematic.
- The kit's PSP model gives a single finger more capacitance than the same finger inside a
  multi-finger device. For a copy of M1 at its bias (0.55 V gate, 1.0 V drain, tt, scratch AC
  run at 1 GHz), 48 separate 2 um fingers gave 146 fF of gate and 67 fF of drain capacitance,
  and one device with w = 96 um, ng = 48 and the same summed junction areas gave 109 fF and
  48 fF. The drain current was the same to five digits.

The kit's models and its own LVS deck take a multi-finger transistor as one device with ng
fingers, so we simulate the extraction that way.

## What is done

layout/merge_fingers.py reads Magic's extraction (`signoff extract`), merges the fingers that
share gate, bulk, both diffusion nets, length and width into one device with ng fingers and the
summed width, and gives each diffusion net the sum of its fingers' areas and perimeters. Every
parasitic capacitor is kept. `make extracted` writes build/extracted/lna_core_merged.spice, and
signoff/enktune_lna.toml names it as lna_core's extracted netlist, so every bench of that
configuration simulates it. signoff/lna_core.toml keeps Magic's netlist as it is for its own row.

The whole-circuit run at tt then takes 7.2 minutes. lna_ac on both netlists, same layout and
schematics, with Rout at 7 ohm (`signoff sim`, all four corners):

| Figure | Corner | Fingers one by one | Fingers merged |
|---|---|---|---|
| gain, worst tuned code | tt | 17.93 dB | 18.83 dB |
| | ss_hot | 17.47 dB | 18.02 dB |
| | ff_cold | 18.19 dB | 19.08 dB |
| | ss_cold | 16.52 dB | 17.16 dB |
| S11, 2.40 to 2.48 GHz | tt | -11.55 dB | -11.39 dB |
| | ss_hot | -10.63 dB | -12.12 dB |
| | ff_cold | -12.18 dB | -10.81 dB |
| | ss_cold | -9.47 dB | -11.01 dB |
| tuning range past 2.44 GHz | tt | 90.9 MHz | 130.5 MHz |
| | ss_hot | 27.1 MHz | 63.5 MHz |
| | ff_cold | 98.7 MHz | 77.6 MHz |
| | ss_cold | 30.4 MHz | 66.5 MHz |

Both netlists meet every limit of the specification there. The range margin is where they
differ most: the extra drain capacitance of separate fingers moves the bank about 40 MHz down,
which leaves only about one code of range at ss_hot.
