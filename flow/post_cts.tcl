# Sourced by the stock flow's clock tree step once the tree is built and legalised (POST_CTS_TCL), in place of that
# step's own repair (SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the tree built, so that the port budgets
# count from the clocks' mean arrival (flow/halswing_top.sdc), then the stock setup and hold repair
# (repair_timing_helper, with the flow's margins) and the stock legalisation; last, the step's timing as it leaves
# it, one report a corner and a check (flow/corner_reports.tcl: REPORTS_DIR/4_cts_setup_CORNER.rpt, ..._hold_...),
# which bench flow's tree check reads (benches/flow.py tree).
set ::clock_tree_built 1
source $::env(HALSWING_SDC)
log_cmd estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
log_cmd estimate_parasitics -placement
set ::halswing_report_step 4_cts
source [file join [file dirname [info script]] corner_reports.tcl]
unset ::halswing_report_step
