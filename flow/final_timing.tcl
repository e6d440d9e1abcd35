# Worst slack of the routed encoder at one corner, with the flow's own parasitics

set key "[string toupper $::env(TIMING_CORNER)]_LIB_FILES"
if { ![info exists ::env($key)] || $::env($key) eq "" } {
  puts "final_timing: no $key for corner $::env(TIMING_CORNER)"
  exit 1
}
foreach lib $::env($key) {
  read_liberty $lib
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $::env(TIMING_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
