# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again with the tree built, so its
# clocks are propagated, then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(ILLSTORE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
