# Timing repair after the clock tree

# Read the constraints again with the tree built, so that the port delays count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(SLICE_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
