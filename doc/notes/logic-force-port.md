# Logic: the force port is a Verilog keyword

The port list names an input `force`, which is a reserved word in Verilog and SystemVerilog, so the module did not parse. `inside`, first used as a function name, is reserved in SystemVerilog too.

Fix: the port is written as the escaped identifier `\force ` (the trailing space ends the name). Its name stays exactly `force` for Icarus, VPI, Yosys and the flow's netlist, so the SDC and the co-simulation need nothing special. Instances must connect it by name as `.\force (net)`, with the space, or by position. The function was renamed `in_bounds` then. The search written since has no such function, and the coarse walk and sweep_code clip each code to the bank inline. Both Icarus (-g2012) and Yosys's read_slang accept the result.

Later fix: every instance had to spell the escaped name with its trailing space, which is easy to
get wrong and reads as a typo. The port is now `force_en` (FORCE_EN on the datasheet), an
ordinary identifier, and the co-simulation's subcircuit port follows it. The logic bench, the reset
test and the model runs print the same figures with the new name.
