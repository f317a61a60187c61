# ---------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then timing repair
# ---------------------------------------------------------------------------
# The SDC is read again so that its port delays count from the tree's mean
# arrival, which is known only now.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
