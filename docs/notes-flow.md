# Notes: the logic's flow (the kit's stock OpenROAD flow on asap7)

The logic (rtl/, top module halswing_top; docs/notes-logic.md) goes through the stock OpenROAD flow (ORFS, under
`$FLOW_HOME`) by one short script, `scripts/flow.sh`, which runs the stock Makefile to its last step (6_final: the
routed database, its GDS and the final reports) with `flow/config.mk` as its design configuration:

    make flow                          # scripts/flow.sh build/flow, FLOW_THREADS (default 2) as NUM_CORES
    signoff sim signoff/halswing.toml flow --out build/signoff/flow     # bench flow: the flow in its own folder
    make layout-png                    # docs/layout.png from make flow's GDS (KLayout through $PYTHON_EXE)

No step of the flow is the project's own. Three short Tcl files hook into stock steps through the flow's own
variables: `flow/post_cts.tcl` (POST_CTS_TCL: the SDC read again once the tree is built, then the stock repair and
legalisation), `flow/corner_reports.tcl` (POST_FINAL_REPORT_TCL: one timing report a corner and a check at the end
of the final step) and the SDC, `flow/halswing_top.sdc`. Outputs stay in build/ and are never committed.

## Every run from synthesis
Bench flow runs the stock Makefile from synthesis to its end in the run's own folder every time: no stage of an
earlier run is taken over and nothing is stored for a later one (a clean work folder, scripts/flow.sh with the
folder under $SIGNOFF_DIR). Up to commit a2814f1 the bench stored each finished stage under build/flow-stages and
put back, on a later run, the stages whose inputs were unchanged (halswing/flowstages.py, taken out with its tests),
so that the layout fault's copy started at detailed routing from the rows' stages; the sign-off lets no bench, run
or fault read what another run left.

## The layout fault
Two layout faults run in CI (signoff/halswing.toml), each a slip that a designer could make in flow/config.mk:

- flow_hold_margin_sign (tests/faults/flow_hold_margin_sign.patch): the hold repair's margin typed with the wrong sign,
  HOLD_SLACK_MARGIN = -20 for 20 (ps). The flow takes it without complaint and ends with hold paths up to 20 ps short
  of zero: the row flow_hold_fast fails on the patched copy. It is the fault of the routed layout: signoff runs
  bench flow whole, from synthesis, on the patched copy (nothing taken over from the rows' run), after the rows. Up
  to e1f8b55 it ran with --release only, its whole flow being about as long as the rows' (2,167 s at 8 threads in
  the release check on f848e37); CI planted only flow_core_utilization below, which no row of the routed layout
  catches. Runs that showed it caught, each the whole flow on a patched copy: the release check on f848e37 (core at
  50 %; the project's failures, "The release check"): hold slack -19.8 ps fast and -20.8 ps slow, setup +43.6 / +122.0
  ps, 0 violations; the CI forms of b3858ca and d8814bc: flow_hold_fast -18.0 and -14.9 ps; on the setting kept
  (below), the CI form of .ci/run on a clean clone of 754b931: hold slack -18.8 ps fast and -19.5 ps slow, setup
  +48.3 / +121.5 ps, 0 violations, its whole flow 1,926 s wall and 8,672 CPU-s at 8 threads after the rows; with the
  inputs' least delay of 21 ps (below), the CI form of .ci/run on a clean clone of 167cc27: hold slack -9.2 ps fast
  and -8.5 ps slow, setup +57.4 / +132.0 ps, 0 violations, its whole flow 920 s wall at 8 threads (the tree's hold
  repair inserted 75 buffers there, 1,415 on the clean copy). The least input delay gives the ports' paths the 21 ps
  that the wrong margin takes, so the worst path left is about 9 ps short, not 19: still caught.
- flow_core_utilization (tests/faults/flow_core_utilization.patch): the core's utilization typed with a zero too many
  (CORE_UTILIZATION = 350 for 35 %). The stock floorplan accepts it and makes a core smaller than the cells; the
  flow's first global placement (the step 3_1_place_gp_skip_io) refuses it with "[ERROR GPL-0301] Utilization ...
  exceeds 100%" (467.250 % in `make flow-setup` on a patched copy of 1fd5a86, 2 threads; 562.118 % for the same
  slip, 500 for 50, on e1f8b55's core). Its check is `make flow-setup`: the
  stock steps from synthesis to that placement (scripts/flow.sh WORK place_gp_skip_io) in build/flow-setup, emptied
  first. signoff runs the command on a clean copy (it must pass and must not print GPL-0301) and on the patched one
  (it must fail and print it). Scratch runs on e1f8b55's tree at 2 threads: clean 156 s wall (synthesis, floorplan
  and the placement ended), patched 147 s (stopped at that placement). Why a command and not a flow row: the flow
  stops, so bench flow exits non-zero with no figure, and signoff counts a bench that gives no value as an error of
  its rows, not as a fail; a fault must turn a passing item into a failing one.

Other slips tried in scratch runs: detailed routing's end iteration left at 0 (flow_route_end_iter, caught by
flow_route with 6,307 and 1,100 violations left; up to a2814f1 it ran in CI on stages that the rows' run had stored,
which the sign-off no longer allows, and it is taken out); PLACE_DENSITY = 60 for 0.60 (global placement ran at a
target density of 60) and CORE_UTILIZATION = 70 with PLACE_DENSITY 0.60 (global placement raised its density to
0.78 by itself): both taken by the flow without complaint and no row fails.

## Settings and why

| setting | value | why |
|---|---|---|
| CORNER | WC | synthesis maps onto the slow Liberty (SS, 0.63 V, 100 C); the flow's default is the fast one |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | placement, repair and the final timing see both ends (FF: 0.77 V, 25 C) |
| ASAP7_USE_VT | SLVT | with RVT the placed logic missed 1 GHz by 601 ps at the slow corner (below) |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.45 | about 2,700 um2 of cells, placed further apart than at the platform's density (0.60): detailed routing's first pass, mostly M2 end-of-line keep-outs, left 12 to 25 % fewer violations at each tenth it reported and went 12 % faster than at 50 % / 0.60 (below, "Halving the flow's cost"); at 65 % / 0.72 the global route step's setup repair ran 210 s at its 30 ps margin without reaching it, at 50 % / 0.60 48 s (scratch, the logic before the window walk) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 2, 2 | padding each side of every cell: one site took the global route step's pin access from 388 s to 9 s (below, "The padded placement"); two, with FASTROUTE_TCL, left 5,002 violations after detailed routing's first pass in place of 6,391 (below, "The setting kept") |
| FASTROUTE_TCL | flow/fastroute.tcl | global routing's capacity of M2 derated by 0.55 and of M3 by 0.45 (the platform's 0.25 on M4 to M7): more wire on M4 and M5, fewer wires for detailed routing on M2 and M3 (below, "The setting kept") |
| REMOVE_ABC_BUFFERS | 1 | the floorplan step's sizing-only repair ran 9 minutes on unbuffered nets without moving the worst slack |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets count from the clocks' mean arrival, which needs the tree: the SDC is read again after it, then the same stock repair runs |
| HOLD_SLACK_MARGIN | 20 (ps) | hold repaired 20 ps beyond zero at both corners, for what routing and extraction add |
| SETUP_SLACK_MARGIN | 30 (ps) | setup repaired 30 ps beyond zero after the tree and at the global route step: with no margin the routed layout of CI's run of 525aa0f had -25.9 ps at the slow corner |
| DETAILED_ROUTE_ARGS | the stock arguments and -no_pin_access | detailed routing takes the access points that the global route step stored instead of computing them again (about 9 minutes at 2 threads) |
| SKIP_REPORT_METRICS | 1 | the stock reports of each step cost about 50 s of timing a step; the bench reads only the final step's per-corner reports |
| POST_FINAL_REPORT_TCL | flow/corner_reports.tcl | report_checks at each corner of CORNERS (the stock final report gives the worst over both corners only); report_power at each corner with the activity set and stated there, and report_design_area (below, "The logic's power and area") |

Everything else is the platform's default: the PDN (M1, M2, M5, M6), routing on M2 to M7, timing- and
routability-driven global placement, the flow's antenna repair and fill.

## The SDC (ps, fF)
- clk 1000 ps and clk2 500 ps, both from their ports, edges at 0; clk2's rising edges fall on both of clk's, so
  the two are one family and every crossing is timed (clk2 to clk: 500 ps).
- Clock uncertainty 20 ps setup, 10 ps hold (jitter, and the skew between the two clock ports' sources).
- The specification's 5 % derate: `set_timing_derate -late 1.05` and `-early 0.95`, cells and nets, clock and data.
- Ports: inputs driven by BUFx4 (SLVT), 5 fF on every output; 20 % of the port's clock period outside at most,
  and at least 21 ps on the inputs (a register's clock-to-output: the kit's fastest flop at the FF Liberty with the
  early derate; the receive slice's demultiplexer is slower; the SDC's text gives the figures) and none on the
  outputs, counted from the clock's mean arrival at the registers (`source /opt/signoff/sdc.tcl`,
  `at_mean_arrival`: `-clock CLK` before the tree, `-reference_pin` of the register nearest the mean after it).
  rxd and txd are on clk2, the rest on clk.
- ck_mon (the received clock level, asynchronous): `set_max_delay 500 -ignore_clock_latency` to the synchroniser's
  first flop and no hold check.

## Cell count
- Yosys on rtl/ (read_slang, synth -top halswing_top, generic cells, Yosys 0.69): 17,765 cells, 3,372 flops;
  hs_sequencer alone 10,440. Before the sequencer's window walk (docs/notes-logic.md, "The window walk"): 23,638
  cells, 3,769 flops, hs_sequencer 16,360; hs_regs 2,801 (181 flops, most of the rest its read multiplexer), the
  sixteen hs_lane 236 each (3,776), the 36 hs_therm 19 each (684), in an earlier count of 21,465 cells.
- The flow's synthesis (SLVT, slow Liberty): 18,753 cells, 2,694 um2 (24,157 cells, 3,333 um2 before the walk).
  After the tree's hold repair about 20,500 instances (1,714 hold buffers at the tree step, 93 more at the global
  route step, in the scratch run of the walk below).
- Where the logic was large for what it does: the sequencer kept for each of its 18 lines, in parallel, three
  window trackers (the plain window and DTX2's two margin levels, each a compare of two 4-bit differences, a
  select, a midpoint adder and the kept code) and RXC's receiver window, all updated in the same word clock
  although the lines step in lockstep on one shared code and a code's check lasts tens of words. The window walk
  shares one tracker a kind over the lines (a line a word clock), and those trackers were also the longest
  full-word-clock paths (about 30 cells, 1,571 ps on RVT at the slow corner).

## Runs, slacks and violations
All figures are the logic's flow (OpenROAD 26Q2, Yosys 0.69, ORFS as installed), the design and constraints of
the run's commit unless a line says scratch. A "stopped" run was ended before its last step, when its repair no
longer moved the worst slack.

- Scratch, the logic before its pipeline stages (docs/notes-logic.md, "Pipeline"), RVT cells: the placed logic
  missed the word clock by about 600 ps at the slow corner (the sequencer's window trackers, about 30 cells deep).
- Scratch, the same logic on SLVT cells, 2 threads: after the tree the repair held the worst setup slack at -16 to
  -28 ps on about 1,200 endpoints (u_seq); with the deserialiser's lvl registered, the global route step's repair
  ran 27 minutes (1,642 CPU-s) and still ended at -12 ps on 384 endpoints. Stopped in detailed routing.
- Scratch, the pipelined logic (with the serialisers' rst_w, taken out since), 4 threads: no setup violation
  before the global route step's repair; hold at 107 endpoints repaired with 155 buffers to +20.0 ps. Stopped in
  detailed routing (the machine was needed for CI).
- CI's run of 525aa0f (the pipelined logic, 65 % / 0.72, no setup margin, 6 threads beside the simulators): the
  routed layout missed setup at the slow corner by 25.9 ps (flow_setup_slow); the run ended at CI's time limit
  before its fault phase (docs/failures.md, "CI time").
- Scratch, two runs at once at 4 threads each, the logic before the window walk with SETUP_SLACK_MARGIN = 30: at
  65 % / 0.72 the global route step's setup repair ran 210 s and ended at +25.9 ps, short of its margin; at 50 % /
  0.60 48 s, +31.8 ps. Detailed routing (50 %): first pass 12.5 minutes, 6,633 violations; second 13.7 minutes,
  1,097 left. Both stopped there for the run below.
- Scratch, the window walk (commit 19c9114's RTL, with flow/config.mk of 22f3594 given on the command line), 4
  threads beside one other flow: after the tree 35 setup endpoints repaired to +34.4 ps and 694 hold endpoints
  with 1,714 buffers to +20.0 ps; at the global route step +43.3 ps (setup) and 93 hold buffers more. Detailed
  routing: 5,638 violations after its first pass (M2 end-of-line keep-outs most of them), 858, 672, 14, 0 after
  the fifth; 38.8 minutes, 2 h 21 min of CPU. From its final reports (benches/flow.py's reading): setup slack
  +0.0615 ns slow, +0.1378 ns fast; hold slack +0.0430 ns slow, +0.0159 ns fast; 0 route violations. The whole
  flow 54 minutes wall, 10,453 CPU-s, of which detailed routing 8,622.
- Scratch, two tries from that run's tree (4_cts.odb), at 4 threads each, to make detailed routing's first pass
  leave fewer violations: the global route's M2 capacity cut to 40 % (a FASTROUTE_TCL with M2's adjustment 0.6 in
  place of the platform's 0.25), and detailed routing computing its own pin access (no -no_pin_access). Both gave
  the same counts as the run above at 30 %, 60 % and 70 % of the first pass (1,231, 2,369): no gain, and the second
  costs the pin access again. Stopped there.
- Scratch, the window walk with a site of padding on each side of every cell in placement
  (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, on the command line), 4 threads
  beside its own layout-fault copy: the tree step's hold repair took 1,451 buffers (1,714 without), the global
  route step's pin access 8 s (241 s without) and the step 3:54 (5:38); detailed routing's first pass left 5,497
  violations in 11:15 and 43 CPU-minutes (5,638 in 10:27 and 40.5 without). Stopped there: about two minutes a flow
  saved, and the same detailed routing.
- Scratch, the same with the layout fault's HOLD_SLACK_MARGIN = -20 given on the command line: the repair after the
  tree stopped at -19.9 ps (93 hold buffers in place of 1,714), the global route step's at -19.9 ps. Stopped in
  detailed routing: the fault phase of CI runs it to its end.
- The CI form of .ci/run on a clean clone of b3858ca here (shared/ beside it, an empty HOME, 8 cores; the
  datasheet's and the README's run), bench flow at 8 threads beside the simulators: setup slack +0.0508 ns slow,
  +0.1413 ns fast; hold slack +0.0415 ns slow, +0.0157 ns fast; 0 route violations (all five rows met), 2,757 s
  wall, 11,312 CPU-s. Its layout fault (flow_hold_margin_sign, the whole flow on the patched copy, 2,200 s wall
  with the other faults ended early): hold slack -0.0180 ns fast, -0.0195 ns slow, setup +0.0427 / +0.1150 ns,
  0 violations: flow_hold_fast fails there, so the fault is caught. The run: 5,031 s in all, SIGNOFF OPEN.
- The CI form of .ci/run on a clean clone of d8814bc here (the logic with its clock centring step; the datasheet's
  and the README's run, started 15:00 UTC 2026-12-20), bench flow at 8 threads beside the simulators: setup slack
  +0.0430 ns slow, +0.1176 ns fast; hold slack +0.0301 ns slow, +0.0149 ns fast; 0 route violations (all five rows
  met), 2,941 s wall, 13,298 CPU-s (detailed routing 1,968 s wall, 11,496 CPU-s). Its layout fault: 2,028 s wall,
  hold slack -0.0149 ns fast, -0.0100 ns slow, setup +0.0376 / +0.1126 ns, 0 violations: caught. The run: 5,043 s
  in all, SIGNOFF OPEN.

- Scratch, two tries at a detailed route that starts with fewer violations, from the CI-form run of d8814bc's
  databases (its RTL and settings), 4 threads each side by side: signal routing from M3 up (set_routing_layers
  -signal M3-M7 before the global route step: no M2 in the guides) ended detailed routing at once with "Maze Route
  cannot find path" on pins in every corner of the core (19 GB of memory); a core at 35 % and a placement density
  of 0.45 (from the floorplan on) took 2,183 hold buffers at the tree step (1,714 at 50 %) and left 5,602
  violations after detailed routing's first pass in 49.9 CPU-minutes, against 6,307 in 52.4 at 50 %: about 5 %,
  not kept, and that run was stopped there.
- Scratch, a tree check (tried for the layout fault, not kept: docs/failures.md, "CI time"): the flow to the end of
  its clock tree step with that step's timing reports at each corner, on a clean worktree and on one with
  flow_hold_margin_sign's patch, side by side at 2 threads: 491 s wall and about 560 CPU-s each; clean: setup
  +31.6 ps slow, +106.9 ps fast, hold +30.5 ps slow, +20.0 ps fast; patched: hold -19.8 ps slow, -19.3 ps fast.
- The CI form of .ci/run on a clean clone of af24850 (started 21:02 UTC 2026-12-20; the datasheet's and the
  README's run): bench flow's figures as in the d8814bc run (setup +0.0430 / +0.1176 ns, hold +0.0301 / +0.0149
  ns, 0 violations; a stray 8-thread detailed route of an earlier, stopped run beside it for 36 minutes). Its layout
  fault flow_route_end_iter: 1,706 s wall at 8 threads, 1,100 route violations: caught.
- Scratch, the layout fault flow_route_end_iter (-droute_end_iter 1) from the tree-step database of CI's form of
  d8814bc, 2 threads beside a CI-form run: detailed routing ran iterations 0 and 1 (6,307 and 1,100 violations
  after them) in 48.9 minutes and 5,635 CPU-s, and the flow ran to its end; bench flow's reading of that folder:
  route_violations = 1100, setup slack +0.0420 ns slow, +0.1169 ns fast, hold slack +0.0307 ns slow, +0.0163 ns
  fast. So flow_route fails there and the fault is caught.

- The CI form of .ci/run on a clean clone of 36111f6 (started 01:54 UTC 2026-12-21, no other run beside it; the
  datasheet's and the README's run): bench flow with no stage taken over (a clean clone), 3,333 s wall and 13,978
  CPU-s at 8 threads beside the simulators; global routing ended 21 minutes in; detailed routing 31.6 minutes and
  11,204 CPU-s (6,307 violations after its first pass, 1,100 after its second, none after its sixth); figures as in
  the d8814bc run (setup +0.0430 / +0.1176 ns, hold +0.0301 / +0.0149 ns, 0 violations). Its layout fault
  flow_route_end_iter (end iteration 0): synthesis to global routing taken over from the rows' stages in the copy's
  build/, detailed routing's first pass and the final step 837 s wall and 3,581 CPU-s beside the other faults, 6,307
  violations: caught.

- The padded placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 in
  flow/config.mk): scripts/flow.sh on a worktree of 9eade5d with the two settings, 8 threads, with `make fits` (5
  ngspice runs) beside it, 2026-12-21 20:29 to 21:28 UTC: 59 minutes wall and 14,567 CPU-s for the whole flow (CI's
  run of d24d7dc, unpadded, beside the benches: 63.6 minutes and about 15,300). The global route step 2:24 and 301
  CPU-s (12:27 and 2,074): its pin access 9 s (388 s), its setup repair 63 s (257 s), and it reached its 30 ps margin
  (unpadded: 'Unable to repair all setup violations'); the tree's hold repair 1,700 buffers (1,649), the cells' area
  2,992 um2 before routing as before. Detailed routing: 7,538 violations after its first pass (7,497), none after the
  iteration that its log calls the 6th, 44 minutes wall and 13,166 CPU-s beside the fits (34.5 minutes and 12,062
  beside the benches). bench flow's reading of that folder (benches/flow.py's figures()): setup slack +0.0370 ns slow,
  +0.1201 ns fast; hold slack +0.0321 ns slow, +0.0128 ns fast; 0 route violations: all five rows met (unpadded:
  +0.0320 / +0.1106, +0.0355 / +0.0139, 0). Kept: the step that the flow's chain waits on before detailed routing is
  about 10 minutes shorter and 1,773 CPU-s lighter; the whole flow was 733 CPU-s lighter in this run, as its detailed
  routing took about 1,100 CPU-s more beside the fits than beside the benches.

## Halving the flow's cost
Where bench flow's time goes, and the tries at halving it. Every run of this section shared the machine (8 cores)
with a CI-form run of e1f8b55 (bench flow at 8 threads beside the simulators) and three other runs' work: the load
average stood at 12 to 23 throughout, so a step's CPU-s are up to twice what the same step took on a quieter machine
(detailed routing's first pass: 59 CPU-minutes here at 2 threads and 61 in that CI-form run at 8, against 29 in the
release check on f848e37), and only runs side by side compare.

### Measured on e1f8b55's tree (scratch, 2 threads, build/scratch/base)
The stock steps of flow/config.mk of e1f8b55 (core 50 %, density 0.60), each step's wall and CPU from its log:
synthesis 147 s wall / 146 CPU-s (1_1, 1_2, 1_synth; one thread), the floorplan 40 s / 41, global placement
(3_1 to 3_3) 200 s / 247, resizing and detailed placement 65 s / 63, the tree and its repair (4_1) 184 s / 258, global
routing with its pin access and repair (5_1) 244 s / 280: 879 s wall and 1,036 CPU-s up to detailed routing.
Detailed routing's first pass (iteration 0) then took 36:57 wall and 59:07 of CPU and left 7,538 violations on
139.8 mm of wire (M2 44.0 mm, M3 62.3 mm, M4 23.0 mm, M5 9.7 mm, M6 and M7 0.7 mm) with 263,298 vias (81,183 from M1
to M2, the pins' access, and 153,833 from M2 to M3). The run was stopped in the second pass to free the machine.

| violations after the first pass | M1 | M2 | V2 | M3 | V3 | M4 | V4 | M5 |
|---|---|---|---|---|---|---|---|---|
| eolKeepOut | 0 | 3,321 | 0 | 254 | 0 | 90 | 0 | 3 |
| Recheck | 0 | 1,054 | 0 | 466 | 0 | 52 | 0 | 6 |
| EOL | 0 | 625 | 0 | 81 | 0 | 20 | 0 | 0 |
| Short | 11 | 544 | 12 | 97 | 5 | 22 | 5 | 21 |
| Metal Spacing | 264 | 160 | 0 | 358 | 0 | 12 | 0 | 2 |
| CutSpcTbl | 0 | 0 | 0 | 0 | 35 | 0 | 18 | 0 |

Three quarters of them (5,704) are on M2, most of them end-of-line keep-outs: the M2 stubs by which the router
reaches the cells' M1 pins, and the short M2 jogs between M3 wires, too close to each other's ends. The global
route's report agrees: M2 and M3 carry 47 % and 43 % of their capacity, M4 15 %, M5 9 %, M6 and M7 under 1 %.
Where they sit: detailed routing writes its DRC report only from its second pass on (-drc_report_iter_step 1 wrote
none after the first), so no map of the first pass's violations was made; the placement (3_5_place_dp.odb) is even,
45 to 54 % of every 10 um bin inside the core with flops spread over it (20 to 82 a bin), u_seq in the middle and
the lanes at the left and lower edges, and the port buffers along the edges.

The tree's hold repair (4_cts.odb): 1,700 BUFx2 buffers, of which 769 on paths from the ports (277 from rxd, 171 from
tx_word, 8 from reg_wdata directly and 313 behind the flow's input buffers), 279 on the deserialisers' shift registers
(u_des.sr, flop to flop on clk2), 136 on the serialisers' (u_ser.w and u_ser.t), and about 120 elsewhere. The
ports' share follows from their budgets (none at least, counted from the clock's mean arrival: a minimum input delay
of 0), the shift registers' from the tree's skew between neighbouring flops; the margin is 20 ps at both corners.
No budget or margin was changed.

### The core at 35 % and a density of 0.45 (scratch, 2 threads, beside the run above, build/scratch/u35)
CORE_UTILIZATION = 35, PLACE_DENSITY = 0.45 on the command line, e1f8b55's tree otherwise: core 8,854 um2 (6,194 at
50 %); the tree's hold repair 1,986 buffers (1,700), the global route step's 176 (167) and its setup repair 175 s (98 s)
with its 30 ps margin reached; global routing 194 mm (175 mm), M2 39 % and M3 36 % of their capacity (47, 43). Detailed
routing's first pass, reported each tenth: 1,335 violations at 30 % (1,790 at 50 %), 2,893 at 60 % (3,306), reached
18:35 after its start (21:11). The run was stopped there (the machine's memory: each detailed route held 6 to 7 GB).
Kept: flow/config.mk's CORE_UTILIZATION 35 and PLACE_DENSITY 0.45 (commit 8cb72a8).

### The CI-form run of e1f8b55 (the baseline; 8 threads, beside CI's benches)
The CI form of .ci/run on a clean clone of e1f8b55, started 04:06 UTC 2026-12-22, its bench flow at 8 threads beside
the simulators and the runs of this section: the flow 5,936 s wall (bench flow's own timing) and 14,305 CPU-s (its
steps together: 5,863 s wall), of which detailed routing 3,815 s and 12,887 CPU-s (its passes: 7,538, 1,187, 899, 43,
7, 7 and 0 violations; the first 27.6 minutes and 61 CPU-minutes, the second 13.9 and 72, the third 10.9 and 47),
global placement (3_1 to 3_3) 573 s, the tree 358 s, global routing 466 s, synthesis 255 s. Its figures equal the
release check's on f848e37: setup +0.0370 / +0.1201 ns, hold +0.0321 / +0.0128 ns (slow / fast), 0 violations. An
earlier CI-form run of e1f8b55 on a quiet machine (the whole of CI 2,190 s) gave bench flow 1,847 s wall and 7,103
CPU-s; this load made the same flow three times as long in wall and twice in CPU, so a cost is judged against a run
beside it, not against that figure. That CI run ended SIGNOFF FAIL after 7,056 s, not on the flow's rows (all five
met) but on bench model, which ran past its 60 minutes at tt under the same load, and on two faults that followed
from it; bench flow's 5,936 s there came within 64 s of its own time-out (minutes = 100 in signoff/halswing.toml).

### The core at 35 % and a density of 0.45, whole (bench flow, 4 threads, build/final)
`signoff sim signoff/halswing.toml flow --out build/final` on commit 4e6271b, FLOW_THREADS 4, 05:14 to 06:20 UTC 2026-12-22, beside
the CI-form run of e1f8b55 above (its detailed routing until about 05:44, then its faults) and three other runs'
work (load average 11 to 14). Every flow row met:

| row | figure | the CI-form run of e1f8b55 beside it |
|---|---|---|
| flow_setup_slow | +0.0422 ns | +0.0370 ns |
| flow_hold_slow | +0.0293 ns | +0.0321 ns |
| flow_setup_fast | +0.1216 ns | +0.1201 ns |
| flow_hold_fast | +0.0122 ns | +0.0128 ns |
| flow_route | 0 violations | 0 |

Its cost (bench flow's flow_wall_s and flow_cpu_s): 3,757 s wall and 11,680 CPU-s at 4 threads, against 5,936 s and
14,305 CPU-s for e1f8b55's setting at 8 threads beside it: 0.63 of the wall and 0.82 of the CPU, not the half that
was aimed at, and the two ran at different thread counts under a load that moved. Steps (wall / CPU-s): synthesis
142 / 144, the floorplan 47 / 50, global placement 172 / 273, resizing and detailed placement 55 / 63, the tree 100
/ 165 (1,986 hold buffers), global routing 175 / 346 (176 more), detailed routing 2,865 / 10,464, fill and the final
reports 162 / 176. Detailed routing, pass by pass (violations left, CPU-minutes, minutes), against e1f8b55's beside
it at 8 threads: 6,391, 54.7, 15.5 (7,538, 61.1, 27.6); 1,042, 65.2, 17.6 (1,187, 72.1, 13.9); 689, 37.1, 9.7 (899,
47.0, 10.9); 7, 13.9, 3.7 (43, 18.0, 4.9); 0 after the fifth pass (0 after the seventh): 171 CPU-minutes in all
against 212, on 155.6 mm of wire (139.8). The cells' area 3,405 um2, 38 % of the core.

What the try shows: spreading the cells takes about a fifth off detailed routing's CPU and two passes off its
end, and costs more hold buffers (+286) and wire (+11 %); it is no lever for a half. The violations are M2's and
M3's in every pass, where three quarters of the wire lie, and a denser or sparser placement moves them little; the levers left
untried here are the ones that change what is routed: the global route's layer use (M4 to M7 carry 17 % of the wire
at 35 %), the ports' hold budgets (769 of the 1,700 buffers at 50 %) and the logic's size (u_seq is about 10,400 of
the 17,765 cells before mapping).

### The setting kept: two sites of padding and M2 / M3 derated for global routing (scratch, 4 threads)
On top of the 35 % core above: CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2 (1) and
flow/fastroute.tcl as the stock FASTROUTE_TCL, which derates M2's global-routing capacity by 0.55 and M3's by 0.45 (the
platform's file: 0.25 on M2 to M7 alike) so that more of the wire goes to M4 and M5. One whole run of scripts/flow.sh
(the stock Makefile from synthesis to the end, not through signoff), FLOW_THREADS 4, on the tree of d522101 with these
two changes, 06:15 to 07:05 UTC 2026-12-22, on a lighter machine than the runs above (load average 3 to 5: the CI-form
run had ended and no other flow ran). Every flow row met, read from its final reports by bench flow's own reader:
setup +31.3 ps slow and +112.4 ps fast, hold +28.7 ps and +10.9 ps, 0 violations; power 20.12 mW slow and 24.47 mW
fast; 3,406 um2 of cells. Global routing's demand on M2 / M3 / M4 / M5: 71,193 / 102,600 / 55,602 / 36,763 (at one
site and the platform's capacities, the run above: 100,652 / 119,770 / 27,040 / 16,819). Detailed routing's passes left
5,002, 494, 219, 6 and 0 violations (the run above: 6,391, 1,042, 689, 7, 0); its wire 157.1 mm (M2 40.8, M3 60.7, M4
33.0, M5 20.7, M6 1.6, M7 0.3) and 239,689 vias (263,298 at 50 %). The tree's hold repair: 1,920 buffers. Cost, the
steps' own times: 2,939 s wall and 9,349 CPU-s, of which detailed routing 2,170 s and 8,197 CPU-s (the run above:
3,757 s and 11,680 CPU-s, detailed routing 2,865 and 10,464, under a load of 11 to 14). The two runs did not share
the machine's load, so their CPU-s do not compare closely; the violations left after each pass do (no thread or
load enters them), and each pass left 22 to 68 % fewer. The earlier try of an M2 derate (above, "Runs, slacks and
violations": no gain) started from a stored 4_cts.odb, after the floorplan step, which is the only stock step that
sources FASTROUTE_TCL, so that try's setting was probably never read. Kept (flow/config.mk, flow/fastroute.tcl). Its cost in CI's
form (8 threads beside the benches) is in the design failures, "CI time", from the CI-form run of this tree.

### The setting kept, in CI's form (bench flow, 8 threads, beside the transistor benches)
The CI form of .ci/run on a clean clone of 754b931, started 07:05 UTC 2026-12-22, nothing else on the machine: bench
flow in the rows 2,927 s wall and 10,112 CPU-s (its flow_wall_s and flow_cpu_s), detailed routing 1,783 s and 8,732
CPU-s (the same five passes, 5,002 to 0 violations), global placement 170 s, the tree 133 s, global routing 272 s,
synthesis 167 s; the transistor benches beside it ended 38 minutes in, and the flow ran its last 11.3 minutes alone.
Its figures: setup +31.3 / +112.4 ps, hold +28.7 / +10.9 ps, 0 violations, the same as the scratch run's. Against
e1f8b55's setting in the CI-form run before it (5,936 s and 14,305 CPU-s, under a load of other runs that tripled its
wall): 0.49 of the wall and 0.71 of the CPU; against the quiet CI-form run of e1f8b55 (1,847 s and 7,103 CPU-s) it is
1.6 times the wall and 1.4 times the CPU. Runs of the same flow on this machine spread by 2 to 3 times with the load,
and no pair of whole flows was run one after the other on an otherwise idle machine: the half is not shown.

### The ports' least input delay and M2 / M3 derated further (two scratch runs side by side, 4 threads each)
On 754b931's setting: the inputs' least delay 21 ps in place of none (a register's clock-to-output: the kit's fastest
flop, DFFHQNx1, at the FF Liberty with the 5 % early derate; the SDC gives the figures and why), and global routing's
M2 and M3 derated by 0.70 and 0.60 (run X) or 0.80 and 0.65 (run Y) in place of 0.55 and 0.45. Two whole runs of
scripts/flow.sh, FLOW_THREADS 4 each, side by side on an otherwise idle machine, 09:04 to 09:24 UTC 2026-12-22
(build/ of each run outside the tree, /work/runs/X and /work/runs/Y; not committed). Both met every flow row:

| | X (0.70 / 0.60) | Y (0.80 / 0.65) |
|---|---|---|
| setup slow / fast (ps) | +48.2 / +124.2 | +38.2 / +114.4 |
| hold slow / fast (ps) | +17.1 / +14.5 | +16.6 / +10.5 |
| violations left by each pass of detailed routing | 4,251, 431, 183, 0 | 4,187, 424, 126, 4, 0 |
| the tree's hold buffers; global routing's | 1,415; 185 | 1,415; 185 |
| the steps' wall / CPU-s | 1,163 / 3,643 | 1,160 / 3,630 |
| detailed routing's wall / CPU-s | 831 / 3,123 | 831 / 3,124 |

The least input delay took the tree's hold buffers from 1,920 to 1,415 (the same in both runs: the layer capacities
enter only global routing); global routing's demand on M2 fell to 35,476 in Y (71,193 at 0.55), M3 to 77,414
(102,600), and M4 rose to 82,843 (55,602). The two derates cost the same; X, with the better slacks, is kept.

### The kept setting against e1f8b55's, one after the other, alone (bench flow, 8 threads each)
`signoff sim signoff/halswing.toml flow --corner tt` under `/usr/bin/time`, FLOW_THREADS 8, nothing else on the
machine, first on e1f8b55's tree (09:27 to 09:48 UTC 2026-12-22), then at once on this setting (X, 09:48 to 10:02):

| | e1f8b55 | the kept setting | ratio |
|---|---|---|---|
| wall, the steps' own (s) | 1,233 | 831 | 0.67 |
| CPU, the steps' own (s) | 6,765 | 3,982 | 0.59 |
| wall and CPU-s under /usr/bin/time (bench flow whole) | 1,257 and 6,792 | 854 and 4,009 | 0.68, 0.59 |
| detailed routing, wall / CPU-s | 875 / 6,070 | 474 / 3,311 | 0.54, 0.55 |
| its passes' violations | 7,538, 1,187, 899, 43, 7, 7, 0 | 4,251, 431, 183, 0 | |
| its first two passes, CPU-minutes | 28.7, 34.8 | 19.6, 23.9 | |
| global placement, the tree, global routing, final reports (wall s) | 51, 54, 54, 52 | 53, 39, 62, 67 | |
| setup slow / fast, hold slow / fast (ps); violations | +37.0 / +120.1, +32.1 / +12.8; 0 | +48.2 / +124.2, +17.1 / +14.5; 0 | |

e1f8b55's figures equal its release check's and CI-form runs' to the last digit. Bench flow's own flow_wall_s and
flow_cpu_s for the kept setting: 854 s and 3,982 CPU-s. So on this machine the flow costs 0.67 of e1f8b55's wall and
0.59 of its CPU: not the half (at most 617 s and 3,383 CPU-s). Where the rest goes: detailed routing is 57 % of the
wall and 83 % of the CPU, and its first two passes are three quarters of it: the second took more CPU than the
first in both trees, although it started from 4,251 violations here against 7,538 there, so the passes' cost follows
the nets and pins routed more than the violations left. The steps before and after it take 357 s of wall at 8 threads, more than half the wall that a half
allows, synthesis (53 s, one thread) and the final reports (67 s, with the stock flow's images) among them. A half
needs the routed logic smaller by about a third (an estimate from the passes' cost, not a run): the cells after
synthesis are 22,228 (the run's synth_stat), of which 3,621 flops and 1,845 buffers that the flow takes out before
placement, and 1,600 hold buffers are added. In Yosys's generic synthesis 3,161 of the flops have a synchronous reset
and 1,266 an enable; the kit's flops have neither, so each costs gates in front of its flop (the mapped logic holds
2,221 AND2, 2,326 AO21 and 1,601 OA211 cells; how many of them serve the resets and enables was not counted). Not tried here: registers without a reset where nothing reads them before they are loaded (the
reset test in Icarus holds every output known after the reset), the sequencer's per-line results in fewer flops.

### The kept setting in CI's form (bench flow, 8 threads, beside the transistor benches)
The CI form of .ci/run on a clean clone of 167cc27, started 10:14 UTC 2026-12-22, nothing else on the machine: bench
flow in the rows 1,267 s wall and 4,258 CPU-s (flow_wall_s, flow_cpu_s), detailed routing 713 s and 3,306 CPU-s (the
same four passes, 4,251 to 0 violations), global placement 119 s, the tree 55 s, global routing 93 s, synthesis 73 s;
the transistor benches beside it had ended about 17.5 minutes in. Its figures: setup +48.2 / +124.2 ps, hold +17.1 /
+14.5 ps, 0 violations, the same as the scratch runs' and the pair's. The whole CI took 2,226 s (the project's
failures, "CI time").

### The logic's power and area (the CI-form run of 754b931; then 167cc27's)
The final step's report_power (flow/corner_reports.tcl), the routed layout with its extracted wires: 19.92 mW at the
slow corner (internal 14.65, switching 2.69, leakage 2.58; the registers 8.04, the logic 4.66, the clock tree 7.22)
and 24.28 mW at the fast (leakage 0.27). The activity it assumes is set there, not OpenSTA's default of 0.1 on every
input: tx_word and rxd carry random data (a change in half of their clock's cycles, clk's for tx_word and clk2's for
rxd), rst, the register port and ck_mon are held, the clocks toggle as the SDC defines them, and OpenSTA carries that
through the logic without vectors. A bit of the bus (16 bits at 8 Gb/s): 0.156 pJ/bit slow, 0.190 fast, five to six
times the slice's 0.0318 pJ/bit at tt (transistors, the release check on f848e37). The cells' area 3,405 um2 (38 % of
the 8,854 um2 core). scripts/datasheet.py gives these from a run's bench flow output (its section on energy). In the
CI-form run of 167cc27 (the inputs' least delay, 505 fewer hold buffers), bench flow's power_slow_mw and
power_fast_mw: 19.76 and 23.99 mW (leakage 2.56 and 0.265), 0.154 and 0.187 pJ a bit of the bus; the cells 3,369 um2.

## Times
Wall times of the flow's steps (their logs' "Elapsed time"), the scratch run of the pipelined logic at 4 threads
while other work ran on the machine: synthesis 2:04 (one thread), floorplan 0:44, placement 3:48 (global
placement 2:05), the tree 1:35, global routing 9:14 (of which the pin access that detailed routing then reuses
7:12, at about 3.6 cores), detailed routing not finished (stopped). That run never reached its end. The
scratch run of the window walk above, at 4 threads beside another flow: synthesis 1:25, floorplan 0:30, placement
2:50, the tree 1:06, global routing 5:38 (pin access 4:01), detailed routing 39:57, fill and the final reports
2:00; 54 minutes in all, 2.9 CPU-hours, four fifths of them detailed routing. Up to d8814bc CI ran the whole flow
twice (the rows, then the layout fault on a patched copy), so the flow alone was more than the 30 minutes CI aims
at: in the CI-form run of b3858ca above, 46 minutes in the rows (8 threads beside the simulators, which had all
ended 31 minutes in) and 37 minutes in the fault phase, 84 minutes for the whole of CI. From 5a8df59 to a2814f1
the layout fault took the rows' stored stages over up to global routing (837 s in the CI-form run of 36111f6). Now
CI runs the flow twice again, each from synthesis: in the rows, and on the copy that flow_hold_margin_sign patches,
after the rows (above, "The layout fault"); flow_core_utilization runs the flow's set-up alone twice, on a clean and on
a patched copy.

## Not run
- The sign-off tool's own timing, layout or LVS checks: the configuration is of kind models, and the flow's rows
  are read from the flow's own reports. The flow's `make lvs` fails as installed (not run).
- The flow alone on an idle machine at 8 threads: timed once a tree, e1f8b55's and the kept setting's, one after the
  other (above, "The kept setting against e1f8b55's"); no repeat of either.
- The layout fault flow_hold_margin_sign outside CI on the setting kept: its one whole run on it is the CI-form run
  of 167cc27 (above, "The layout fault").
- A whole run of e1f8b55's setting at 4 threads beside the final setting's: not made (its scratch run at 2 threads
  was stopped in detailed routing's second pass); the final setting is compared with the CI-form run of e1f8b55 that
  ran beside it at 8 threads, and pass by pass with that run's detailed routing.
- A map of where detailed routing's first-pass violations sit: the router writes no DRC report of its first pass
  (above); only their layers and kinds are known.
