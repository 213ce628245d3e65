# Timing repair once the tree is built, with the constraints read again
# so that they see the propagated clock
set ::clock_tree_built 1
source $::env(GROVE_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
