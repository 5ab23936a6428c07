# Logic: co-simulation without the compiled RTL

Running tests/cases/fsm_cosim.sp in a folder without tune_fsm.vvp printed "Unable to open input file". The first such run finished with failed measures and exit code 0. The three runs after it, on the same deck, hung in d_cosim with both of ngspice's threads asleep until they were killed.

ngspice gives no error status in either case, so a bench must check that its lower-case link to build/rtl/tune_fsm.vvp exists before it starts ngspice, and must time out. The deck measures the code at the rise of done, so no figure is printed when the search did not finish. The pytest runs the deck with a 30 s time-out and requires that no figure appears.
