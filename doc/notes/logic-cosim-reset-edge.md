# Logic: no reset edge at time zero in co-simulation

The first run of the co-simulation deck (tests/cases/fsm_cosim.sp, behavioural tank, no corner) never reached done. Every output of tune_fsm stayed at 0 V through reset and after its release, clock_en included.

Cause: ngspice's Icarus shim sets every RTL input to 0 before the Verilog processes wait on their events, so rst_n starts low without a falling edge, and the flops with an asynchronous reset stay unknown. They would clear on the first clock edge, but the logic clock passes the kit's clock gate only while clock_en is high, and clock_en was itself one of the unknown flops. The clock never ran.

Fix: clock_en is driven as `!rst_n || clock_on`, so it is high as soon as rst_n is low, whatever the flops hold. The first clock edge in reset then clears the synchroniser and every flop follows. On silicon the asynchronous reset alone would do, and the extra gate changes nothing there. After the fix the deck ends at code 10 for a peak at 10.3 in 27 clocks, as the Icarus testbench predicts.

Any bench that holds rst_n low from time zero relies on this. A bench that starts with rst_n high and pulls it low needs nothing.
