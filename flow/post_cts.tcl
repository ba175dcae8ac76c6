# port delays count from the built tree, so the constraints are read again
set ::clock_tree_built 1
source $::env(SAR_CONTROL_SDC)

repair_timing_helper
detailed_placement
