# POST_CTS_TCL: with the tree built, read the SDC again (the clock is now propagated) and repair
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
