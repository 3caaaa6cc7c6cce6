set ::clock_tree_built 1
source $::env(TILECLK_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
