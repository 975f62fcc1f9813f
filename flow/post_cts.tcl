# with the tree built, the sdc's port delays count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(GULSA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
