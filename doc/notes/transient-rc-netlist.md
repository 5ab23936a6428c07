# Whole-circuit transient on the R+C netlist

The first calibration run on the merged R+C netlist (every wire resistor kept as Magic wrote
it, 17,588 of them) took 17.9 minutes at tt on one thread, against about 7.5 minutes on the
merged capacitance-only netlist. Its reset phase alone took 5.5 minutes against 1.6.

## Cause

ngspice's accounting of the reset phase (`rusage all`, same deck, same timepoints) showed where
the time went:

| Netlist, solver | Equations | Non-zeros with fill | Load | Factor | Total |
|---|---|---|---|---|---|
| merged C-only, default | 958 | 7,174 | 86 s | 9 s | 102 s |
| merged R+C, default | 1,922 | not read | not read | not read | 328 s |
| merged R+C, KLU | 1,922 | 36,726 | 141 s | 65 s | 224 s |
| merged R+C, wire-only nodes eliminated, default | 1,253 | 18,194 | 99 s | 83 s | 196 s |
| merged R+C, wire-only nodes eliminated, KLU | 1,253 | 20,539 | 86 s | 35 s | 133 s |

Magic's R+C netlist meshes each plate and strap: 675 of its nodes join nothing but wire
resistors, and 11,098 of its resistors lie in parallel with another between the same two nodes.
Every one is loaded at every Newton iteration, and the mesh fills the matrix.

## Fix

- layout/merge_fingers.py eliminates the wire-only nodes exactly (note "Extracted core: one
  merged R+C netlist"), which leaves the network the same at every node that holds a
  capacitor, a device, a pin or a net's name.
- The whole-IP decks and the calibration transients take KLU (`option klu`), and the noise
  sweeps keep the default solver, which KLU breaks.

calibration@tt then gave the same figures as the first run (33 clocks, code 6, 23.49 MHz from
2.44 GHz, 18.43 dB, M1's gate drift 0.153 mV) in 7.3 minutes, 7.0 of them transient.

## Reset phase stopped at ss_cold

In the clean-clone CI run at b4da4ff the calibration's reset phase stopped at ss_cold with
"timestep too small" at 0.73 µs, during the bias start-up on the supply ramp, although the same
deck had run through on the netlist built in the work tree. Magic numbers the R+C netlist's nodes
differently from one extraction to the next, so the merged netlist, equal in its network, comes
out in another order, and KLU with the trapezoidal rule then took another path through the stiff
start-up. On that run's own netlist the reset deck stops again as it was, and runs through with
`method=gear` (KLU kept). The reset phase only prepares the state from which the search starts,
so it now runs on Gear; the search keeps the trapezoidal rule.

## KLU and the noise bench's operating point

With KLU in lna_noise, the model bench's copy of that deck failed one mismatch sample at ss_cold
(sample 5): after the spectrum sweep of one code, the next code's operating point needed source
stepping, which KLU did not finish, and the transient fallback stopped. The default solver
converges there, and lna_noise is back on it; lna_ac, lna_stability and the model's tone runs
keep KLU.
