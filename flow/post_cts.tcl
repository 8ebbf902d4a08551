# reread the constraints on the built tree, then repair as the stock step would
set ::clock_tree_built 1
source $::env(SINC3_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
