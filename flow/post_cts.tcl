# ============================================================================
# post_cts.tcl    Port budgets and timing repair after the tree
# ============================================================================
# The SDC's port delays count from the tree's mean arrival, which exists
# only now, so it is read again before the repair that the flow skipped.
set ::clock_tree_built 1
read_sdc $::env(GW_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
