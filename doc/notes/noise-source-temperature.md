# Noise benches: the source resistor was at 317 K

lna_noise held its 50 ohm source at 290 K with the resistor's own `temp=16.85`. In ngspice 45
that instance temperature does not set the resistor's noise temperature as written: the
resistor then has the noise of 16.85 plus TNOM in kelvin, 317 K, at every corner. A scratch
deck at 85 C gave these output noise densities across a lone 50 ohm:

| Resistor | Density | Temperature it matches |
|---|---|---|
| `temp=16.85` | 0.9356 nV/√Hz | 317.0 K |
| `dtemp=-68.15` at 85 C | 0.8949 nV/√Hz | 290.0 K |
| plain, at 85 C | 0.9945 nV/√Hz | 358.2 K |

The reference noise of the noise figure was therefore 9% too high, so every noise figure that
lna_noise printed was about 0.3 dB worse than with a true 290 K source. The rows were met all
the same.

## Fix

Both noise decks (lna_noise and the core's core_noise) now read the corner's temperature from
the source resistor after an operating point and set `dtemp = 16.85 - T` through a parameter,
so the source sits at 290.0 K at every corner. The figures in the README and the datasheet
come from runs after this change.
