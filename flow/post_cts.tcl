# ----------------------------------------------------------------------
# post_cts.tcl    Timing repair after the clock tree, both corners
# ----------------------------------------------------------------------

# the flow's own repair is skipped: the constraints are read again with the tree built
set ::clock_tree_built 1
source $::env(SELRA_SDC)

repair_timing_helper
detailed_placement
