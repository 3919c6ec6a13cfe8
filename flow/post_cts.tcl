# Timing repair after the clock tree

# read the port budgets again, now against the built tree
set ::clock_tree_built 1
source $::env(SAR_FLOW_SDC)
estimate_parasitics -placement

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
