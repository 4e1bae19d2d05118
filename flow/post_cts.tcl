# Timing repair after the tree, with port budgets from the built tree

set ::clock_tree_built 1
source $::env(BUCBAL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
