# Timing repair on the built tree

# Read the constraints again so that repair sees the tree's latency
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

repair_timing_helper

# Legalise the repaired placement, conb_1 padding still set
detailed_placement
check_placement -verbose
estimate_parasitics -placement
