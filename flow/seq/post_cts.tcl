# Timing repair after the tree, on propagated clocks
# SDC_FILE is unset at this step, so the flow passes the path as SEQ_SDC.

set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
