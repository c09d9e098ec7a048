# Towlo repair after the clock tree

# Read the constraints with propagated clocks
set ::clock_tree_built 1
source $::env(TOWLO_SDC)

# Repair setup and hold on the built tree
repair_timing_helper

# Legalise the inserted buffers
detailed_placement
