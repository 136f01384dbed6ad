# Timing repair after the clock tree

# Read the constraints again so that the port budgets count from the built tree, then repair.
set ::clock_tree_built 1
source $::env(BIST_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
