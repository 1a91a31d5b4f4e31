# Timing repair after the clock tree

# Take the port budgets from the built tree
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
