# ----------------------------------------------------------------------------
# post_cts.tcl         Timing repair of aaf_ctrl on the built tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
