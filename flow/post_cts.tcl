# ----------------------------------------------------------------------
# post_cts.tcl   ORFS POST_CTS_TCL: port budgets from the built tree, then repair
# ----------------------------------------------------------------------
# The stock CTS step repairs with the budgets of the ideal clock; this one
# (SKIP_CTS_REPAIR_TIMING = 1) reads the SDC again now that the tree is there.
set ::clock_tree_built 1
source $::env(TTD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
