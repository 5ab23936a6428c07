# Logic: the search written as its state diagram

The search's states (START, SEARCH, FINISH, IDLE) and walks (COARSE, COARSE_BACK, SWEEP) are
enumerated types, and the two visits in flight (the code just applied and the one before it,
whose decision arrives next) are one packed struct each, holding the code and how its comparison
counts. The sweep's ninth code, the centre again, is written out rather than left to the
function's default, and the force input is `force_en`.

The logic bench and the model runs print the same figures as before, and the reset test still
finds no unknown output. The stock flow (`benches/logic_flow.sh`, two cores) gives:

| | Before (clean-clone run at 02562d2) | After (run at 542ed77) |
|---|---|---|
| cells after synthesis | 747 | 766 |
| area (um2) | 10,078 | 10,133 |
| setup slack, slow corner (ns) | 1.768 | 1.648 |
| hold slack, fast corner (ns) | 0.124 | 0.124 |
| routing and antenna violations | 0 | 0 |

Yosys maps the struct's fields to a slightly different netlist, 19 cells more. Both meet the
100 MHz clock with more than 1.6 ns of setup slack.
