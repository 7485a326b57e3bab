# Timing repair on the built tree

# Reload the constraints so that port budgets follow the tree
set ::clock_tree_built 1
source $::env(MDLL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
