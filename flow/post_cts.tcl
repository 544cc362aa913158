# Timing repair after the tree, in place of the flow's own, with the clock propagated
set ::clock_tree_built 1
read_sdc $::env(DESER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
