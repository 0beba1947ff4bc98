# Routed timing at both corners

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Read the extracted wires
# A missing SPEF would fall back to unwired timing, so it stops the run.
set spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $spef] } {
  error "no extraction at $spef"
}
read_spef $spef
set_propagated_clock [all_clocks]

# Apply the derate again in case the written SDC dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Print the worst paths of each corner for the log
foreach corner $::env(CORNERS) {
  puts "corner $corner"
  report_checks -corner $corner -path_delay max -format end
  report_checks -corner $corner -path_delay min -format end
}

# Print the worst slack over both corners
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
