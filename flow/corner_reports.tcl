# One timing report a corner and a check, each headed by OpenSTA's units: at each corner of CORNERS, the worst setup
# and the worst hold path of each path group (REPORTS_DIR/STEP_setup_CORNER.rpt, STEP_hold_CORNER.rpt).
# Sourced by the stock flow at the end of its final report step (POST_FINAL_REPORT_TCL; STEP 6_final), with the
# routed design, its extracted parasitics and the SDC loaded and the clocks propagated; and by flow/post_cts.tcl at
# the end of the clock tree step (STEP 4_cts, ::halswing_report_step set), with the tree built, repaired and
# legalised and the placement's estimated parasitics.
set step [expr {[info exists ::halswing_report_step] ? $::halswing_report_step : "6_final"}]
with_output_to_variable units { report_units }
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path $::env(REPORTS_DIR)/${step}_${check}_${corner}.rpt
    set f [open $path w]
    puts -nonewline $f $units
    close $f
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $path
  }
}
