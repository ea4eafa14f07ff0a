# The port delays count from the mean clock arrival, which is known only once the tree is built
set ::clock_tree_built 1
source $::env(BRACE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
