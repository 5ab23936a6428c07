# Logic testbench: $isunknown on a concatenation

The first run of tests/rtl/tune_fsm_tb.sv reported an unknown output at every sample after reset release, while every printed bit was 0 or 1.

Cause: Icarus 13 returns 1 from `$isunknown({a, b})` for known operands (a single vector works). The testbench now tests `(^{...}) === 1'bx`, since a reduction XOR is x for any x or z bit, and the reset bench tests each bit with `!==`.
