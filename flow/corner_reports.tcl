# Sourced by the stock flow at the end of its final report step (POST_FINAL_REPORT_TCL), with the routed design,
# its extracted parasitics and the SDC loaded and the clocks propagated: at each corner of CORNERS, the worst setup
# and the worst hold path of each path group, one report a corner and a check
# (REPORTS_DIR/6_final_setup_CORNER.rpt, 6_final_hold_CORNER.rpt), each headed by OpenSTA's units; the power of the
# routed design at each corner (6_final_power_CORNER.rpt) and its cell area (6_final_area.rpt).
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

# The activity that report_power assumes, set here in full rather than left to OpenSTA's default (0.1 on every
# input): the logic in mission mode, moving the bus's data. tx_word (the core's words) and rxd (the received bits)
# carry random data, which changes a bit's value in half of its clock cycles: activity 0.5 a cycle of the port's
# own clock (clk for tx_word, clk2 for rxd), high half the time. rst, the register port (reg_addr, reg_wdata,
# reg_we: written during set-up, not while data moves) and ck_mon (the received clock's level, which settles once)
# are held: activity 0. The clocks toggle as the SDC defines them (two transitions a period). OpenSTA carries these
# activities through the logic and its registers (vectorless propagation); the sequencer's own counters and the
# PRBS7 generators and checkers get what that propagation gives them.
set_power_activity -input -activity 0 -duty 0.5
set_power_activity -input_ports [get_ports {tx_word[*]}] -activity 0.5 -duty 0.5 -clock clk
set_power_activity -input_ports [get_ports {rxd[*]}] -activity 0.5 -duty 0.5 -clock clk2
foreach corner $::env(CORNERS) {
  report_power -scene $corner -digits 4 > $::env(REPORTS_DIR)/6_final_power_${corner}.rpt
}
# report_design_area prints through OpenROAD's logger, which a '>' does not redirect: its line is caught and written.
with_output_to_variable area { report_design_area }
set f [open $::env(REPORTS_DIR)/6_final_area.rpt w]
puts -nonewline $f $area
close $f
