# port budgets against the built tree
set ::clock_tree_built 1
source $::env(MBIST_SDC)

repair_timing_helper

# legalise the repair
detailed_placement
check_placement -verbose
