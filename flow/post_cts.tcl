# ==============================================================================
# post_cts.tcl          Port budgets from the built tree, then repair
# ==============================================================================

set ::clock_tree_built 1
source $::env(ALDRA_SDC)

estimate_parasitics -placement
repair_timing_helper

# The first pass stops short of what sizing and buffering can still win on
# the slow corner's longest paths, so setup is repaired once more
repair_timing_helper -setup

detailed_placement
check_placement -verbose
