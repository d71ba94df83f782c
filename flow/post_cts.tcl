# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair of lrc_cal after the clock tree
# ----------------------------------------------------------------------------

# The SDC is read again with the tree built, so that the repair sees the
# propagated clock and the constraints as written.
set ::clock_tree_built 1
source $::env(LRC_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
