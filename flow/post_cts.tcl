# Oxwake repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(OXWAKE_SDC)
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
