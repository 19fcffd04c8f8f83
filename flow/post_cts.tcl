# Timing repair on the built clock tree

# Read the constraints again, so port delays count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(NEVTIK_SDC)
source $::env(NEVTIK_ROOT)/flow/pad_ties.tcl

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
