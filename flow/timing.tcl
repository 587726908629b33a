# Routed curkey_ctrl at one Liberty corner, for benches/flow.py

foreach library $::env(CURKEY_LIBERTY) {
    read_liberty $library
}
read_db $::env(CURKEY_RESULTS)/6_final.odb

# The SDC propagates OPEN once the tree is built. Its loads come before the
# parasitics, because a load set after read_spef is timed wrongly.
set ::clock_tree_built 1
read_sdc $::env(CURKEY_SDC)
read_spef $::env(CURKEY_RESULTS)/6_final.spef

# Derates again here, so that the figures carry them whatever the SDC holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Reports
sta::redirect_file_begin $::env(CURKEY_REPORT)
puts "=== check_setup"
check_setup -verbose
puts "=== setup"
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4
puts "=== hold"
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 4
puts "=== worst"
puts [format "worst_setup = %.4f" [sta::worst_slack -max]]
puts [format "worst_hold = %.4f" [sta::worst_slack -min]]
puts "=== end"
sta::redirect_file_end
