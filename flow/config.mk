# The logic (rtl/, top module halswing_top) through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME) on asap7.
# Read by the stock Makefile as its DESIGN_CONFIG (scripts/flow.sh passes it); every line here is a setting of that
# flow, nothing replaces a step of it. Times are in ps and capacitances in fF, as the asap7 Liberty is.
# The reasons for each setting: the flow's notes (docs/notes-flow.md).

export HALSWING_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM         = asap7
export DESIGN_NAME      = halswing_top
export DESIGN_NICKNAME  = halswing

export VERILOG_FILES    = $(sort $(wildcard $(HALSWING_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(HALSWING_ROOT)/flow/halswing_top.sdc

# The kit's super-low-threshold cells (SLVT): with the regular ones (RVT) the placed logic missed the 1 GHz word clock
# by 600 ps at the slow corner (its longest paths run about 30 cells deep through the sequencer's window trackers).
export ASAP7_USE_VT     = SLVT

# Synthesis maps onto the slow Liberty (SS, 0.63 V, 100 C); the flow's own default is the fast one.
export CORNER           = WC
# Placement, the tree, repair and the final timing see both ends: slow (SS) and fast (FF, 0.77 V, 25 C).
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# Floorplan and placement: about 2,700 um2 of cells (18,753 after synthesis) in 35 % of the core (about 94 um a side),
# placed at a density of 0.45: detailed routing, the flow's costliest step, is mostly M2 end-of-line keep-outs and
# spacing between the cells' pin stubs; with the cells further apart its first pass left 12 to 25 % fewer violations
# at each tenth it reported, and went 12 % faster, than at 50 % and 0.60 (the flow's notes, "Halving the flow's
# cost"). At 65 % and 0.72 the global route step's setup repair ran 210 s without reaching its margin.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45
# Two sites of padding each side of every cell in global and detailed placement (one site took the global route
# step's pin access from 388 s to 9 s, CI's run of d24d7dc against a scratch run): the pin stubs of neighbouring cells
# further apart on M2, where most of detailed routing's violations lie; with the layer capacities below, its first pass
# left 5,002 violations in place of 6,391 at one site (the flow's notes, "Halving the flow's cost").
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# The tree's own repair is skipped: flow/post_cts.tcl reads the SDC again once the tree is built (its port budgets
# count from the clocks' mean arrival, which needs the tree) and then runs the same stock repair. The SDC's path
# under a name of this project's own: SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(HALSWING_ROOT)/flow/post_cts.tcl
export HALSWING_SDC     = $(HALSWING_ROOT)/flow/halswing_top.sdc

# Hold repaired with a margin of 20 ps at every corner loaded (slow and fast).
export HOLD_SLACK_MARGIN = 20
# Setup repaired with a margin of 30 ps, after the tree and at the global route step, for what routing and extraction
# add: with no margin the routed layout of CI's run of 525aa0f had -25.9 ps at the slow corner.
export SETUP_SLACK_MARGIN = 30

# Detailed routing reuses the pin access that the global route step computed and stored in the database (about 9
# minutes at 2 threads here, which it would otherwise compute again); the other arguments are the stock ones.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# The stock reports of each step (report_metrics: about 50 s of timing reports a step here) are skipped; the final
# step's per-corner timing reports that the bench reads are written at its end.
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(HALSWING_ROOT)/flow/corner_reports.tcl

# Before placement the netlist has no buffers on its high-fanout nets and no wires, so the flow's setup repair at the
# floorplan (sizing only) chases violations that buffering removes: take ABC's buffers out there instead and leave
# buffering and repair to placement, the tree and global routing.
export REMOVE_ABC_BUFFERS = 1

# Global routing's layer capacities (flow/fastroute.tcl, the stock FASTROUTE_TCL hook in place of the platform's
# fastroute.tcl, which derates M2 to M7 alike by 0.25): M2 by 0.70 and M3 by 0.60, so that global routing puts more of
# the wire on M4 and M5 (under 11 % of their capacity used with the platform's file) and detailed routing meets fewer
# wires on M2 and M3 (the flow's notes, "Halving the flow's cost": 0.55 and 0.45 before; 0.80 and 0.65 cost the same).
export FASTROUTE_TCL    = $(HALSWING_ROOT)/flow/fastroute.tcl
