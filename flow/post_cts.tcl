# After the clock tree: the constraints again (port budgets now count from the tree's
# mean arrival), then the flow's own set-up and hold repair and legalisation
set ::clock_tree_built 1
source $::env(BLAMS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
