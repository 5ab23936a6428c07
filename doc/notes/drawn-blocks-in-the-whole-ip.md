# Drawn blocks in the whole IP: operating point at ss_cold and the start-up fault

The first clean-clone run with every block's merged R+C netlist in place (at 09ceee8) failed in
three ways besides the held spread (note "Held spread on the drawn peak detector").

- lna_ac, lna_noise and lna_stability at ss_cold ran out of time. From code 3 on, the operating
  point failed gmin and source stepping and ngspice fell back to a transient operating point
  that did not end. The detector's hold caps and the latch's inputs sit on nodes that only
  capacitors and off switches reach, and the extractions add many such nodes. The small-signal
  decks now set `.option rshunt=1e12`, as the model bench's copies already did: at ss_cold
  lna_ac then gave 16.31 dB and -11.30 dB of S11, lna_noise 1.13 dB and lna_stability 1.140.
- The model bench at ss_cold sample 6 passed its 6-minute time-out. On the drawn detector and
  latch a model run takes about 4 minutes at tt beside other runs, so its time-out is now 8.
- The planted start-up fault, a schematic patch of bias_gen, left the simulated netlist as it
  was: the whole IP simulates the bias generator's extraction, which then no longer matched the
  patched schematic, so signoff gave an error rather than a failed row. The patch now takes
  MST's drain off vp in the layout too, and its build remakes the extractions. With no start-up
  at all, bias_startup found no 20 uA crossing and printed nothing, so the bench now keeps the
  end of its run as the settling time of a bias that never starts (11.01 us at tt under the
  fault, 0.498 us without it). merge_fingers also refused the faulted netlist, whose MST drain
  sits alone on its net; a terminal alone on its net now joins without a strap correction.
