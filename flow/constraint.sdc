current_design tune_fsm

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS AND OUTPUTS
# The straps are static, cmp settles within the strobe's half period and
# rst_n is synchronised inside, so 20% of the period covers the kit buffers.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
