# TIMING REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
repair_timing_helper

source $::env(ROOT)/flow/pad_conb.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
