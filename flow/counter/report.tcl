source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
puts "setup_slack_ns = [format %.3f [worst_slack -corner slow -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -corner fast -min]]"
