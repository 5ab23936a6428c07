# Logic: search latency against the clock budget

The latch decision of a step is sampled at its second rising edge, after the next code has already been applied at the falling edge before it. Every code is therefore chosen knowing the comparison of the code applied two steps earlier, not the last one.

The first planner continued each walk by one code past every decision and re-measured the walk origin after each reversal. A step-level model of it ended at the best code for every start code and peak position, but needed 15 steps in the worst case (start code 8, peak at 5.5), which is 33 clocks in tune_fsm. The aim is 30.

Three changes brought the worst case to 13 steps:

- at a range or window bound, the step in flight is followed by the previous code rather than a repeat, because that code is the best one if the last step falls and is then already measured;
- the first fine step is followed by a return to the origin when the reverse direction exists, so a reversal starts at once from a fresh measurement;
- a walk that cannot leave its origin ends without a measurement.

The testbench (tests/rtl/tune_fsm_tb.sv, all 16 start codes, peaks 0 to 15 in steps of 0.05 code) now reports 29 clocks from reset release to done in the worst case (start code 5, peak at 2.5), and the co-simulation deck 27 clocks from start code 0.
