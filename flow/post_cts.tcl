# port budgets again, now against the tree's mean arrival, then the repair that CTS skipped
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
# A load set after the parasitics is timed wrongly until they are estimated again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
