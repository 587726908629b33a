# Repair with the tree built

# The SDC propagates OPEN once the tree exists. SDC_FILE is unset by this step,
# so the flow passes the path as CURKEY_SDC.
set ::clock_tree_built 1
source $::env(CURKEY_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
