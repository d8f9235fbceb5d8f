# Sourced by the stock flow at the end of its final report step (POST_FINAL_REPORT_TCL), with the routed design,
# its extracted parasitics and the SDC loaded and the clocks propagated: at each corner of CORNERS, the worst setup
# and the worst hold path of each path group, one report a corner and a check
# (REPORTS_DIR/6_final_setup_CORNER.rpt, 6_final_hold_CORNER.rpt), each headed by OpenSTA's units.
with_output_to_variable units { report_units }
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path $::env(REPORTS_DIR)/6_final_${check}_${corner}.rpt
    set f [open $path w]
    puts -nonewline $f $units
    close $f
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $path
  }
}
