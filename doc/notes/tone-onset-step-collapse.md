# Calibration at ff_cold: the tone's onset collapsed the step

In the clean-clone run of `.ci/run` at 02562d2 the calibration's search at ff_cold stopped 0.6 ns
after the tone came on: "Timestep too small" at 50.6 ns, the step down to 1e-23 s. The source
was a sine switched on at full amplitude at its start time, so the source's slope jumped from 0 to
its largest value in one step. The trapezoidal rule rings on such a corner in the core's R+C
network, and whether it recovers depends on small things, here the order of the nodes in Magic's
extraction. The same corner on the previous extraction had run through.

We tried two fixes on that run's own netlist and reset state:

| Search run at ff_cold | Clocks | Gain (dB) | Power (mW) | M1 gate drift (mV) |
|---|---|---|---|---|
| gear throughout | 33 | 18.461 | 3.982 | 0.137 |
| trapezoidal, tone envelope rising over 5 ns | 35 | 18.599 | 3.986 | 0.131 |
| earlier extraction, trapezoidal, tone switched on (run at 2b32796) | 35 | 18.599 | 3.986 | 0.095 |

Gear's damping at a 10 ps step lowers the tone's amplitude, so it costs 0.14 dB of gain and
changes two of the search's decisions. The rising envelope keeps the trapezoidal rule and gives
the figures of the earlier run. The fixture's tone (benches/lna_fixture.inc) therefore has a rise
time, 5 ns in the calibration, which ends 45 ns before reset release. Every other bench keeps a
tone that starts at once (1 fs).
