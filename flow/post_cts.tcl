# Timing repair after the tree
# The SDC is read again now that the tree is built, so that its port budgets count from the mean
# clock arrival at the registers. SDC_FILE is unset at this stage, so the path comes as LOGIC_SDC.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
