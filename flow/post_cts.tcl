# ullint_ctrl: repair after the clock tree
# Read the constraints again, now against the built tree's mean arrival
set ::clock_tree_built 1
source $::env(ULLINT_SDC)
# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
