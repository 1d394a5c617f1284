# Repair after the clock tree

# Read the constraints again so the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(SELFTEST_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise what the repair moved
detailed_placement
check_placement -verbose
