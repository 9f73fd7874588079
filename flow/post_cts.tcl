# ==============================================================================
# post_cts.tcl    port budgets on the built tree, then repair
# ==============================================================================

# The SDC is read again with the tree in place, so that its input and output
# delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(RICQ_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
