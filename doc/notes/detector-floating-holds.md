# Peak detector: operating point with both hold caps floating

detector_latch at ss_cold stopped at its operating point (gmin and source stepping failed, then "timestep too small") with the final 5/0.25 um follower. At t = 0 the bench had every track and reset switch open, so hold_a and hold_b were held only by junction leakage. With both caps reset for the first 5 ns the same deck converges at ss_cold.

The bench now starts with both resets asserted. A top-level run that starts with det_en low and the resets low meets the same two floating nodes, so it must either start with the resets asserted or the detector needs a park switch on each hold cap driven by en_n. The park switch is not in this cut.
