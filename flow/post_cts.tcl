# Timing repair after clock tree synthesis, against the SDC read with the tree built
set ::clock_tree_built 1
source $::env(LANE_SDC)

repair_timing_helper
detailed_placement
