# Timing repair after the clock tree

# Read the constraints again so that port delays count from the tree
set ::clock_tree_built 1
source $::env(CRISSA_SDC)

repair_timing_helper
detailed_placement
