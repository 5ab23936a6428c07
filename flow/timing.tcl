# DESIGN AND CORNERS
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# The final SDC holds the derate of flow/constraint.sdc; set it again so the
# figures never depend on what the flow chose to write out.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -corner $corner -max]
  lappend hold [sta::worst_slack -corner $corner -min]
  report_checks -scenes $corner -path_delay max -format full_clock_expanded
  report_checks -scenes $corner -path_delay min -format full_clock_expanded
}

# ANTENNAS
set antennas [check_antennas]

puts "setup by corner (slow fast): $setup"
puts "hold by corner (slow fast): $hold"
puts "antenna violations: $antennas"
puts [format "TIMING setup %.4f hold %.4f" [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
