# The stock repair after the tree is skipped. The constraints are read again
# here with the tree built, so that the repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(BAMCHANMUX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
