# ---------------------------------------------------------------------------
# post_cts.tcl         timing repair once the clock tree is built
# ---------------------------------------------------------------------------
# ORFS runs this after clock_tree_synthesis (POST_CTS_TCL) with
# SKIP_CTS_REPAIR_TIMING = 1: the SDC is read again with the tree built, so
# that it propagates the clocks, and setup and hold are then repaired at both
# corners (CORNERS = slow fast) before the cells are legalised again.

set ::clock_tree_built 1
source $::env(KINPHASE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
