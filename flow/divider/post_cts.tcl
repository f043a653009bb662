# read the constraints again on the built tree, then repair setup and hold
set ::clock_tree_built 1
source $::env(DIVIDER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
