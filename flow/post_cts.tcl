# Sourced by the stock flow's clock tree step once the tree is built and legalised (POST_CTS_TCL), in place of that
# step's own repair (SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the tree built, so that the port budgets
# count from the clocks' mean arrival (flow/halswing_top.sdc), then the stock setup and hold repair
# (repair_timing_helper, with the flow's margins) and the stock legalisation.
set ::clock_tree_built 1
source $::env(HALSWING_SDC)
log_cmd estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
