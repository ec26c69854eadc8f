# Timing repair after the tree

# Time the ports against the built tree
set ::clock_tree_built 1
source $::env(REGISTER_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
