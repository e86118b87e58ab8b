# Timing is repaired here on the built tree, with propagated clocks from the SDC.
set ::clock_tree_built 1
source $::env(VIELOCK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
