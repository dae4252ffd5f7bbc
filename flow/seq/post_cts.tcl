# The flow has unset SDC_FILE by now, so the path comes as SEQ_SDC.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
