# timing repair after the tree, against the project's constraints and the tree's latency
set ::clock_tree_built 1
source $::env(SAPTCA_ROOT)/flow/constraints.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
