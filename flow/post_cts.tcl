# port budgets move to the built tree's mean arrival, so timing is repaired here instead of in the stock CTS step
set ::clock_tree_built 1
source $::env(KLD_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
