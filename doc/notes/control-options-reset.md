# Options set in a control section are lost at reset

A deck that sets an option with the control command `option` and then runs `reset` (as every
`alterparam` needs) simulates on with the netlist's options: `reset` builds the circuit again
from its `.option` lines. We found this while moving the model's tone runs onto a plain deck.
The tone deck that the model bench used to cut from lna_ac set `option method=gear klu` and then
`alterparam code` and `reset`, so its runs were trapezoidal on the default solver. The plain deck
that set gear without a reset took 0.16 dB off the tone at tt (-17 dBm, 10 ps step), and the
model's agreement row moved from 0.037 to 0.138 dB.

- The tone deck (benches/lna_tone.sp) now sets no option, so it runs exactly as the model's
  figures were recorded: trapezoidal, default solver.
- lna_ac, lna_stability and core_stability set `option klu` ahead of their `reset`, and no run of
  theirs used KLU (their logs hold no "Using KLU"). The lines are gone and the figures stand as
  recorded. core_ac and core_noise step the code by `alter`, with no reset, and do use KLU.
- comparator_offset, detector_phase and detector_latch set `option method=gear reltol=1e-4` in
  their control section and then `alterparam` and `reset` ahead of every run, so none of their
  runs is gear at that tolerance. detector_visits and the calibration decks run once, or set their options as
  `.option`, and are unaffected. Moving those three decks' options into `.option` lines will
  change their figures; it stands in signoff/pending until those runs are repeated at every corner.

The detector and latch decks (detector_visits, detector_phase, detector_latch, comparator_offset)
and the model's tone deck now set KLU by `.option klu`, which holds through every reset. On the
detector's extraction it took detector_visits at tt from 129 to 88 s with the same figures.
