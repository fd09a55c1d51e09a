# Repair after the clock tree, with ports timed against the propagated clock
set ::clock_tree_built 1
source $::env(KITAD_SDC)
repair_timing_helper
detailed_placement
