Inputs of tests/test_flowreport.py (halswing/flowreport.py, the reader of bench flow): short reports and logs in the
form that the kit's stock OpenROAD flow writes, typed in for the tests (no flow run made them). They came in with
the reader and its tests, in the commit that brought in the logic's flow (790fd9c), and have not changed since
(`git log --follow` on each file). No text of the project names a run as their source, and none of their figures
(the slacks, the violation counts, the wire length) appears in any commit but in these files and the tests that
read them (`git log -S` on each over the whole history: only the commit above, and for 111.47 and -3.26 a test of
bench flow that read these cases, added in b8f83aa and taken out in af24850). Their contents show that they were written, not cut from a run: each timing
path lists no cells between its start and its endpoint's D pin (the arrival jumps there on a line of 0.00 delay),
the nets of route_left_drc.rpt (`_12345_`, `_22222_`) and its boxes are placeholders, and both logs end on the same
wire length.

- setup_slow.rpt, hold_fast.rpt: as flow/corner_reports.tcl writes them (6_final_setup_slow.rpt,
  6_final_hold_fast.rpt): OpenSTA's report_units, then report_checks' worst path of each path group in its
  full_clock_expanded form. The ports and registers are the logic's (rtl/), named as the flow's synthesis names its
  flops (`$_SDFF_PP0_` and the like). The figures are chosen for the tests: setup_slow.rpt's three groups (path
  delay 422.92, clk 144.67, clk2 111.47 ps, the worst last), hold_fast.rpt's one violated path (-3.26 ps) beside a met one
  (11.62 ps), so that the sign of a miss is kept.
- route_clean.log, route_left.log: detailed routing's iteration lines (DRT-0195, DRT-0199) and its end, with the
  rest of such a log left out: route_clean.log clears its violations (1,520, 312, 0), route_left.log goes from its
  0th iteration to its 63rd and leaves 2.
- route_clean_drc.rpt (empty: a clean route's DRC report lists nothing) and route_left_drc.rpt (two "violation
  type:" entries, one a Short and one an EOL): the DRC reports that go with each log.
- power_synth_slow.rpt: cut from a flow run, not typed in: report_power (OpenROAD 26Q2, -digits 4) of the logic
  after the flow's synthesis (1_synth.odb of scripts/flow.sh on the tree of commit e1f8b55, the slow SLVT Liberty
  alone, the synthesis's SDC, no wires and no clock tree: its Clock row is zero) with the activity that
  flow/corner_reports.tcl sets; the table's lines only. Its Total is 1.1005e-02 W (7.9470e-03 internal, 6.7367e-04
  switching, 2.3841e-03 leakage).
- area.rpt: report_design_area's line as OpenROAD prints it, typed in with the synthesis's cell area (3112 um^2) and
  the routed core's utilisation of the release check's layout (56 %).
