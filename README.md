# halswing

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit between two chiplets on a passive silicon
interposer, pre-layout on the ASAP7 FinFET models at 0.7 V: one data bit and its forwarded 4 GHz clock in transistors (a
pulsed driver with trim legs and a keeper; an inverter receiver whose current iref sets, StrongARM flops on both clock edges), the
16-bit bus in SystemVerilog logic and a Python model, on which the logic trains the link. Datasheet: docs/datasheet.md.
Its sign-off is **signoff** (`signoff run signoff/halswing.toml`, below): only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that all that failed is on signoff/pending. The CI form of .ci/run on a clean clone of a669027 ended
`SIGNOFF PASS` in 3,283 s (below, "The run"); signoff/pending lists what is not met or not built.

```
 TX chiplet                                                                  RX chiplet
 core words (1 GHz) -> rtl: serialiser 8:4, PRBS7, framing          rtl: deserialiser 4:8, word alignment, PRBS7 check -> core words
 txd0..3 (2 GHz), ph0..3 -> tx_mux4 -> tx_pulse -> tx_drive -+-> bump = 2 mm channel = bump -> rx_amp -> rx_restore -> rx_databuf -+-> rx_saff(ck)  -> rx_demux2 -> rxd0 rxd2
                      tx_keeper + tx_rstring (vhi vmid vlo) -+   (2 driven neighbours)         ^ drc0..11               (matched) +-> rx_saff(ckb) -> rx_demux2 -> rxd1 rxd3
                                     ^ dtc0..11, enref                                                                    ck, ckb ^ ck2, ck2q ^  rxck2
 txclk (4 GHz, quadrature) -> replica tx_mux4 -> tx_driver -> bump = channel = bump -> replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2
                                                 ^ ctc0..11                             ^ crc0..11
 tx_rstring's vmid (its own divider) -> reference bump = shielded trace = bump -> rx_vref (1k, 0.2 pF) -> vref: the port of every rx_amp
                                                                 of the group (it carries no device yet: rx_amp's notes)
 rtl: registers and the training sequencer drive dtc/drc/ctc/crc and enref; the bus is two groups of eight bits, each with its clock
 each chiplet on its own supply network (package and interposer, supply micro-bumps, on-die decoupling); on the RX chiplet the clock
 buffers drive the group's spine, an RC ladder from the clock's column to the eight data columns (the simulated bit at the far one)
```
## Results
Run: the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s) (`scripts/results_table.py` on its spec/values.csv; wires x2: every wire load doubled).

| row | limit | unit | tt | ss | ff | tt wires x2 | ss wires x2 | ff wires x2 | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | bits | 0 | - | - | - | - | - | transistors |
| prbs_corners | <= 0 | bits | 0 | 0 | 0 | - | - | - | transistors |
| prbs_bits | >= 383 | bits | 383 | 383 | 383 | - | - | - | transistors |
| rx_swing | 80 to 170 | mV | 106.9 | 89.6 | 160.2 | - | - | - | transistors |
| eye_width | >= 0.5 | UI | 0.9167 | 0.8099 | 0.9255 | - | - | - | transistors |
| energy | <= 0.5 | pJ/bit | 0.03042 | - | - | - | - | - | transistors |
| energy_stretch (stretch) | <= 0.3 | pJ/bit | 0.03042 | - | - | - | - | - | transistors |
| full_swing_energy (stretch) | printed | pJ/bit | 0.06718 | - | - | - | - | - | transistors |
| model_height_agree | <= 20 | % | 4.321 | 5.361 | 7.083 | - | - | - | model against transistors |
| model_width_agree | <= 20 | % | 1.646 | 3.965 | 1.73 | - | - | - | model against transistors |
| prbs_wire2x | <= 0 | bits | - | - | - | 0 | 0 | 0 | transistors |
| prbs_bits_wire2x | >= 383 | bits | - | - | - | 383 | 383 | 383 | transistors |
| rx_swing_wire2x | 80 to 170 | mV | - | - | - | 103.4 | 96.89 | 158.4 | transistors |
| eye_width_wire2x | >= 0.5 | UI | - | - | - | 0.9093 | 0.5496 | 0.9271 | transistors |
| energy_wire2x | <= 0.5 | pJ/bit | - | - | - | 0.03813 | - | - | transistors |
| rx_trim_offset | -15 to 15 | mV | -4.301 to -0.002682 (30) | -6.221 to 0.4153 (30) | -3.934 to 0.1983 (30) | - | - | - | transistors |
| rx_trim_seeds | >= 30 | seeds | 30 | 30 | 30 | - | - | - | transistors |
| rx_pretrim_offset (stretch) | printed | mV | -5.398 to 8.351 (30) | 5.097 to 13.59 (30) | -14.34 to 6.438 (30) | - | - | - | transistors |
| tx_trim_up | >= 150 | mV | 184.1 | 174.9 | 188.7 | - | - | - | transistors |
| tx_trim_down | >= 150 | mV | 205.9 | 199.6 | 198.3 | - | - | - | transistors |
| channel_loss | 1.9 to 2.1 | dB | 1.958 | - | - | - | - | - | channel ladder in ngspice |
| channel_fit | <= 0.25 | dB | 0.08 | - | - | - | - | - | channel ladder in ngspice |
| channel_pulse | <= 5 | % | 1.777 | - | - | - | - | - | channel ladder in ngspice |
| channel_cap_ground | 0.36 to 0.44 | pF | 0.4004 | - | - | - | - | - | channel ladder in ngspice |
| channel_cap_neighbour | 0.054 to 0.066 | pF | 0.06 | - | - | - | - | - | channel ladder in ngspice |
| stat_eye_width | >= 0.3 | UI | 0.7021 | 0.324 | 0.7423 | - | - | - | model |
| training_time | <= 10 | us | 7.925 | 7.099 | 7.111 | - | - | - | model |
| tx_window (stretch) | >= 3 | codes | 2 | 2 | 1 | - | - | - | model |
| logic_bench | <= 0 | checks | 0 | - | - | - | - | - | logic (Icarus) |
| logic_cases | >= 5 | cases | 8 | - | - | - | - | - | logic (Icarus) |
| logic_reset | <= 0 | bits | 0 | - | - | - | - | - | logic (Icarus) |
| logic_reset_outputs | >= 128 | bits | 644 | - | - | - | - | - | logic (Icarus) |
| flow_setup_slow | >= 0 | ns | 0.0602 | - | - | - | - | - | the logic's routed layout (OpenROAD flow) |
| flow_hold_slow | >= 0 | ns | 0.0398 | - | - | - | - | - | the logic's routed layout (OpenROAD flow) |
| flow_setup_fast | >= 0 | ns | 0.1369 | - | - | - | - | - | the logic's routed layout (OpenROAD flow) |
| flow_hold_fast | >= 0 | ns | 0.0165 | - | - | - | - | - | the logic's routed layout (OpenROAD flow) |
| flow_route | <= 0 | violations | 0 | - | - | - | - | - | the logic's routed layout (OpenROAD flow) |

### The run
The table above comes from one run: the CI form of .ci/run (`signoff run -j 32 signoff/halswing.toml` and make test
beside it) on a clean clone of commit a669027 with shared/ beside it, an empty HOME, CI=true and no standard input,
on this project's 8-core machine, started on 2026-12-23 at 14:22 UTC (scripts/datasheet.py made the table,
docs/datasheet.md and the plots from that run's folder, scripts/wire_moves.py the two tables below,
scripts/layout_png.py docs/layout.png from its routed GDS). Nothing is stored between benches or runs. Its last line
was `SIGNOFF PASS`: the spec check met 33 of its 33 items in 2,382 s and the faults were caught, 5 of 5, in
870 s; make test passed 889 tests; the whole of CI took 3,283 s (54 minutes: within the 60 minutes
that CI's form is to keep, over the 30 it aims at; the design failures, "CI time"). A run of the same form on
57c0b28 before it met every row but missed one fault: with rx_clkbuf's last pull-up at 4 fins of 64 the spine's
block simulation stopped bench model at ss and ff where it should have found a stuck clock, so the fault's row had no
figure there (a669027 makes that a stuck path, stuck_clock_spine, and the row then fails on it: the design
failures, "Faults"); its rows' figures are the same as a669027's. signoff/pending, printed at the end, lists what is
not met or not built: rx_reference, stat_eye_budget, ripple_lane, range_ends, training_shortfall, wire2x_eye_aim,
tx_window, energy_aim, rx_current_half, rx_bias_iref, rx_databuf_margins and flow_cost. The tree handed in after it
differs from a669027 in docs, signoff/pending, the datasheet's script (a table of the ripple lane, a pointer to the
range's page, the pins' timing of txd and rxd, a note on the lane at ss with doubled wires), the range's and the
margin scan's scripts (the limits read in one place), the text of the clock buffer's fault, make range-ends' page,
tx_mux4's text and hs_deserialiser's header; no circuit, bench, logic or limit. The CI form of .ci/run on a clean
clone of 26d8539, the handed-in tree but for this sentence, started on 2026-12-24 at 03:09 UTC, ended `SIGNOFF PASS`
in 3,080 s (the spec check 33 of 33 in 2,111 s, the faults 5 of 5 in 940 s) and make test passed its 894 tests;
its rows' figures are a669027's, and docs/datasheet.md made from its folder differs from the one above only in the
run's name, its CPU and wall times and the plots' paths.

What this run carries that the README's run before (the CI-form run of 64c907c) did not, each in the datasheet's
section 3 with its figures:
- each chiplet on its own supply network (benches/lib/supply.sp: the package and interposer's 0.1 ohm and 100 pH,
  the group's supply micro-bumps, 58.4 pF of on-die decoupling on each supply from the kit's DECAPx10 on the
  floorplan's area for it; docs/notes-supply.md), the slice metered at its four supply ports: every row met at every
  place; the on-die supplies within 0.4 mV of the bench's level on average;
- beside the rows' lane, the ripple lane (a sine of 14 mV peak at 10 MHz on each chiplet's bench supply, the two in
  opposite phase, 0.5 ps rms of jitter on every bench edge): bits wrong 0 / 1 / 0 at tt / ss / ff, 0 at tt with
  doubled wires, 34 at ss with doubled wires (not run at ff with doubled wires); the model's budget eye at those
  places 0 UI (pending rows ripple_lane, stat_eye_budget);
- the group's clock spine as its RC ladder to the eight data columns, the lane's data bit at the far column 0: the
  far column's clock 4.7 / 5.1 / 4.3 ps after the lumped clock's at tt / ss / ff and 18.5 / 18.9 / 16.9 ps with
  doubled wires, the skew across the group 21 ps at ss with doubled wires (ck's columns 0 and 8 against 3 and 5;
  block simulations, transistors), which the model gives each data line of the bus; rx_databuf now drives d through
  two of the spine's segments (40 um of M6);
- the model with the serialiser's ramps (the model's notes, "The model at ss with doubled wires"): its flop-input
  width within 1.6 to 10.5 % of the lane's at all six places (44.1 % at ss with doubled wires before), bench lane's
  least sampling margin one figure (least_margin_ps);
- the line's R and C apart from the die's (line_res_scale, line_cap_scale) and `make range-ends` (below).

The logic's flow (bench flow: the kit's stock OpenROAD flow on the logic, 8 threads, routed; docs/layout.png): worst
setup slack +60.2 ps at the slow corner and +136.9 ps at the fast, worst hold slack +39.8 ps and +16.5 ps, 0
violations left by detailed routing (the same as in the run before: the logic is unchanged); bench flow took 1,689 s
wall and 4,019 CPU-s at 8 threads beside the transistor benches (the flow's notes, "Halving the flow's cost": the half
is not reached). The logic's power at 1 GHz (the routed layout's report_power, vectorless, random data on tx_word and
rxd): 19.85 mW at the slow corner and 23.97 mW at the fast, 0.155 and 0.187 pJ a bit of the 16-bit bus at 8 Gb/s a
bit, beside the slice's 0.0304 pJ/bit at tt (transistors); its cells 3,386 um2 at 39 % utilization.

"transistors" is ngspice 45 on the schematic netlists with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and
the floorplan's wire loads (no layout of the slice exists); "model" is halswing/model.py on block figures that the
same bench simulated at that corner; "logic" is the RTL in Icarus; the flow's rows are the kit's stock OpenROAD flow
on the logic, routed. The lane (bench lane): the 383 checked bits (255 PRBS7, 64 ones, 64 zeros) at 8 Gb/s in one
run a corner and wire scale, after a 16-bit preamble, both neighbours driven with their own PRBS7, every line
started at the settled level that the block simulations measured at its code, at the codes that the logic found on
the model for bit 0 and its clock (tx / rx, clock tx / rx: tt 8 / 7, 8 / 6; ss 8 / 3, 9 / 7; ff 7 / 5, 8 / 4; with
doubled wires tt 7 / 5, 7 / 5; ss 7 / 1, 8 / 6; ff 6 / 5, 6 / 6). A short run proves no low error rate: the lane
checks 383 bits a corner; the model's long runs sent 10^5 bits of PRBS7 through each of the 16 bits at every corner
(an estimate with the noise and jitter of docs/datasheet.md, section 5).

Where the flops sample (bench lane, transistors, the same run; ck's high time mean over the checked windows, then each
flop's least time from the data's last crossing to its sampling edge / from it to the next crossing, and the least of
the four; the datasheet, section 3, has every figure):

| place | ck high (ps) | ck flop (ps) | ckb flop (ps) | least (ps) |
|---|---|---|---|---|
| tt | 130.6 | 50.6 / 59.3 | 57.1 / 53.6 | 50.6 |
| ss | 129.3 | 45.1 / 53.5 | 49.3 / 50.1 | 45.1 |
| ff | 139.8 | 48.3 / 65.6 | 63.5 / 48.6 | 48.3 |
| tt, wires x2 | 124.2 | 59.5 / 51.0 | 57.6 / 49.8 | 49.8 |
| ss, wires x2 | 119.4 | 43.4 / 21.5 | 36.7 / 32.2 | 21.5 |
| ff, wires x2 | 126.4 | 61.5 / 53.5 | 61.6 / 50.8 | 50.8 |

At ss with doubled wires the ck flop keeps 21.5 ps before the data's next crossing, the least of the six places
(25.1 in the run before, with the spine lumped at its root); the flop-input eye there is 0.550 UI, the model 10.5 %
of it, against the aim of 0.7 UI (pending row wire2x_eye_aim: the training keeps data rx 1, where the flop's own
flips, a falling d taken about 22 ps later than a rising one, make rx 1 and rx 2 equal within 2 ps at the decision).

Further figures of the same run (transistors unless said): latency from the first checked bit's window to its rxd
sample 678 / 783 / 622 ps (tt / ss / ff); energy at tt 0.0304 pJ/bit = data 0.0182 + clock / 8 0.0122 (0.0381 with
doubled wires), against 0.0672 pJ/bit for a full-swing inverter on the same 0.820 pF line at the pattern's transition
density (from the channel's capacitance), 2.21x; over the pattern's 255 PRBS7 bits alone 0.0371 pJ/bit against
0.1009, 2.72x (docs/datasheet.md, the energy by block on both). The budget between two chiplets (bench model, the
model on block simulations of the transistors): under a ripple of 14 mV peak on each chiplet's supply the eye closes
at every corner (stat_eye_budget_width 0 / 0 / 0 UI; 0.653 / 0.292 / 0.694 UI without the ripple), the receivers'
threshold still following their own supply (0.52 / 0.47 / 0.50 mV a mV) and the line's level against it 0.63 / 0.55
/ 0.66 mV a mV of the transmitter's (pending rows stat_eye_budget and rx_reference).

### How the rows move with every wire load doubled

`scripts/wire_moves.py` made these two tables from the run that the table of results names (its spec/values.csv,
and bench lane's printed figures at wire_scale 2 for the model rows, which have no row of their own there; bench
lane does not make the statistical eye or the transmitter window, so those print "-").

| row | corner | wires as estimated | wires doubled | change |
|---|---|---|---|---|
| prbs_tt | tt | 0 | 0 | +0 |
| prbs_corners | tt | 0 | 0 | +0 |
| prbs_corners | ss | 0 | 0 | +0 |
| prbs_corners | ff | 0 | 0 | +0 |
| prbs_bits | tt | 383 | 383 | +0 |
| prbs_bits | ss | 383 | 383 | +0 |
| prbs_bits | ff | 383 | 383 | +0 |
| rx_swing | tt | 106.9 | 103.4 | -3.492 |
| rx_swing | ss | 89.6 | 96.89 | +7.287 |
| rx_swing | ff | 160.2 | 158.4 | -1.738 |
| eye_width | tt | 0.9167 | 0.9093 | -0.007389 |
| eye_width | ss | 0.8099 | 0.5496 | -0.2603 |
| eye_width | ff | 0.9255 | 0.9271 | +0.001619 |
| energy | tt | 0.03042 | 0.03813 | +0.00771 |
| energy_stretch | tt | 0.03042 | 0.03813 | +0.00771 |
| full_swing_energy | tt | 0.06718 | 0.06718 | +0 |
| model_height_agree | tt | 4.321 | 1.671 | -2.65 |
| model_height_agree | ss | 5.361 | 8.213 | +2.851 |
| model_height_agree | ff | 7.083 | 1.829 | -5.254 |
| model_width_agree | tt | 1.646 | 6.464 | +4.818 |
| model_width_agree | ss | 3.965 | 10.54 | +6.577 |
| model_width_agree | ff | 1.73 | 2.139 | +0.4092 |
| stat_eye_width | tt | 0.7021 | - | - |
| stat_eye_width | ss | 0.324 | - | - |
| stat_eye_width | ff | 0.7423 | - | - |
| training_time | tt | 7.925 | 7.584 | -0.341 |
| training_time | ss | 7.099 | 7.597 | +0.498 |
| training_time | ff | 7.111 | 7.871 | +0.76 |
| tx_window | tt | 2 | - | - |
| tx_window | ss | 2 | - | - |
| tx_window | ff | 1 | - | - |

| block (energy a bit at tt, fJ) | wires as estimated | wires doubled | change |
|---|---|---|---|
| rxc_div | 2.37 | 4.17 | +1.8 |
| rxc_buf | 2.86 | 4.59 | +1.73 |
| rx_buf | 2.19 | 3.66 | +1.47 |
| tx_drv_drive | 7.12 | 7.72 | +0.6 |
| tx_drv_pulse | 2.5 | 2.94 | +0.439 |
| tx_mux | 0.676 | 0.951 | +0.275 |
| txc_drv_drive | 2.64 | 2.86 | +0.225 |
| rx_dmb | 0.331 | 0.537 | +0.206 |
| rx_dma | 0.32 | 0.519 | +0.198 |
| rx_sb | 0.353 | 0.544 | +0.191 |
| rx_sa | 0.35 | 0.54 | +0.19 |
| txc_drv_pulse | 0.923 | 1.08 | +0.161 |
| rx_res | 0.187 | 0.291 | +0.104 |
| txc_mux | 0.145 | 0.212 | +0.0676 |
| rxc_res | 0.0729 | 0.111 | +0.0384 |
| rxc_amp | 0.551 | 0.573 | +0.0214 |
| taps_str | 2.64 | 2.65 | +0.00325 |
| txc_drv_keep | -1.39e-06 | -1.34e-06 | +5.01e-08 |
| tx_drv_keep | 1.12e-05 | 9.49e-06 | -1.72e-06 |
| rx_amp | 4.21 | 4.19 | -0.0148 |

Why the large moves, read from the same run's figures (bench lane's printed figures at each node, transistors
unless said):
- Energy at tt, 0.0304 to 0.0381 pJ/bit: the receive side's buffers pay for the wires. The clock divider and the
  clock buffer drive the six spine nets (+1.8 and +1.7 fJ, an eighth each to a bit), the data's matched buffer its own
  wire and its two spine segments (+1.5 fJ); the data's tx_drive and tx_pulse add 1.0 fJ (the pad and pulse-gate
  wires), its mux 0.3 (the data and phase wires), the clock's transmitter 0.5, the flops and demuxes 0.8 (their local
  wires). rx_amp, the string and the keepers do not move.
- ss, doubled wires: the flop-input eye narrows from 0.810 to 0.550 UI, every bit still through (0 of 383 wrong) at
  the codes trained on the model (bit 0 tx 7 / rx 1, its clock tx 8 / rx 6): ck is high 119.4 ps on average and the
  ck flop samples 43.4 ps after the data's last crossing and 21.5 ps before the next, the far column's clock 18.9 ps
  after the lumped clock's. The model's width there is 10.5 % of the lane's (44.1 % in the run before; no row reads
  the model at doubled wires; pending row wire2x_eye_aim).
- tt and ff, doubled wires: every bit comes through; the flop-input eye moves by -0.007 UI at tt and +0.002 UI at
  ff, and the model agrees with the lane within 6.5 % (eye width) and 2 % (bump height).
- rx_swing: the swing at the bump moves by at most 7.3 mV (ss: 89.6 to 96.9 mV); it stays within 80 to 170 mV at
  every corner with either wire scale (ff 160.2 mV).

![eye at the flop input at each corner (transistors, bench lane of that run)](docs/eye_flop.png)

The eye at the flop input: drawn by scripts/datasheet.py (halswing/plots.py) from bench lane's waveforms at tt, ss
and ff in the CI-form run of a669027 (transistors).

![margin scans: statistical eye width against threshold offset (model, bench model of that run)](docs/margin_scan.png)

The margin scans: bench model's margin_scan.png at tt, ss and ff (drawn by benches/link.py), set side by side by
scripts/datasheet.py, from the CI-form run of a669027 (model).


The datasheet, docs/datasheet.md (made by `scripts/datasheet.py` from one run's folder: `make datasheet
RUN=build/signoff/halswing RUNNAME="..."`), holds the pins, supplies, modes, register map and training sequence,
this table, the sampling margins, the energy by block against a full-swing inverter, the model's noise and
jitter, the plots and what each run did not run or missed.

## What is in it

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit, between two compute chiplets on a
passive silicon interposer, designed pre-layout on the ASAP7 FinFET models at 0.7 V. One data bit and its forwarded
4 GHz clock are transistors: a quarter-rate 4:1 mux and a dynamic pulsed driver (its pulse timed by a replica of its
own output devices, so that the charge it puts on the line follows the corner) with switched trim legs and a weak
keeper on the transmit side; across a micro-bump, the 2 mm trace and a micro-bump, an inverter amplifier with
switched threshold-trim legs on local rails whose header and footer a bias generator sets from iref, a restoring
inverter, a buffer matched to the clock's, two StrongARM flops on both clock edges, a divide-by-two and two 1:2
demultiplexers on the receive side. The line rests near mid-supply and swings
about 100 mV at tt (rx_swing 106.9 mV; 89.6 at ss, 160.2 at ff: bench lane in the CI-form run of a669027,
transistors). The group's resistor string holds the keepers' taps (1 pF on each) and gives vmid from a divider of
its own, which the transmit chiplet forwards on a bump of its own over a shielded trace to the receive chiplet's
rx_vref; the receivers' port vref takes it, but their bias does not use it yet: five cuts whose loops took it are
recorded and none is kept (the receiver notes, "The forwarded reference"; pending row rx_reference). The model states a budget between two chiplets on supplies of their own (a
bounded ripple on each, the bench clock's jitter, the receiver's noise) and gives its eye (docs/notes-model.md). The 16-bit bus, two groups of eight bits each with its forwarded clock, is SystemVerilog logic
(serialisers, deserialisers with word alignment, PRBS7, registers and the training sequencer, in rtl/) and a Python
model built from block simulations at each corner (halswing/model.py); the logic trains the link on the model, and
the transistor lane runs at the codes it found.

The project needs **signoff**, its sign-off tool (`signoff help`): `signoff run signoff/halswing.toml` judges every
row of the specification, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on the list of open items, signoff/pending.

- Leaves (xschem, one a folder): `blocks/<cell>/` holds each leaf's home: `<cell>.sch`, a schematic drawn in xschem
  (devices by function, wires, ports at the edges) whose text gives its topology, the reasons for its sizes and its
  block benches' figures; its block benches, `<cell>_tb_<what>.sp` (or .py), named after it; and its README.md,
  its notes: ports and devices, what each bench runs, its figures' history, its design failures, what was not run
  and what is open. The benches include their stimulus from `benches/stim/` and `benches/lib/` (the bumps, the
  neighbours at rest, iref's value). tests/test_schematics.py holds each leaf's netlist to its case in
  tests/cases/netlists/ (for ten leaves the first cut before it was redrawn, for rx_amp its redrawn self as of
  ae643b9 with the port vref, for tx_rstring its own as of 3e5fb43: that folder's README.md says which).

  | leaf | schematic | block benches (signoff/halswing.toml) | its notes |
  |---|---|---|---|
  | tx_mux4 | blocks/tx_mux4/tx_mux4.sch | tx_mux4_tb_delay.sp (block_tx_mux4), tx_mux4_tb_replica.sp (block_tx_mux4_replica) | blocks/tx_mux4/README.md |
  | tx_pulse | blocks/tx_pulse/tx_pulse.sch | tx_pulse_tb_pulses.sp (block_tx_pulse) | blocks/tx_pulse/README.md |
  | tx_drive | blocks/tx_drive/tx_drive.sch | tx_drive_tb_codes.sp (block_tx_drive) | blocks/tx_drive/README.md |
  | tx_keeper | blocks/tx_keeper/tx_keeper.sch | tx_keeper_tb_hold.sp (block_tx_keeper) | blocks/tx_keeper/README.md |
  | tx_rstring | blocks/tx_rstring/tx_rstring.sch | tx_rstring_tb_taps.sp (block_tx_rstring) | blocks/tx_rstring/README.md |
  | rx_amp | blocks/rx_amp/rx_amp.sch | rx_amp_tb_dc.sp (block_rx_amp), rx_amp_tb_frontend.sp (block_rx_frontend), rx_amp_tb_sizes.sp (block_rx_sizes) | blocks/rx_amp/README.md |
  | rx_restore | blocks/rx_restore/rx_restore.sch | rx_restore_tb_edges.sp (block_rx_restore); and rx_amp's block_rx_frontend, block_rx_sizes | blocks/rx_restore/README.md |
  | rx_saff | blocks/rx_saff/rx_saff.sch | rx_saff_tb_sample.py (block_rx_saff) | blocks/rx_saff/README.md |
  | rx_div2 | blocks/rx_div2/rx_div2.sch | rx_div2_tb_divide.sp (block_rx_div2) | blocks/rx_div2/README.md |
  | rx_demux2 | blocks/rx_demux2/rx_demux2.sch | rx_demux2_tb_margins.sp (block_rx_demux2) | blocks/rx_demux2/README.md |
  | rx_clkbuf | blocks/rx_clkbuf/rx_clkbuf.sch | rx_clkbuf_tb_clock.sp (block_rx_clkbuf; its post in rx_saff_tb_sample.py), rx_clkbuf_tb_spine.py (block_rx_spine: the group's clock spine, each column's delay and the skew) | blocks/rx_clkbuf/README.md |
  | rx_databuf | blocks/rx_databuf/rx_databuf.sch | rx_databuf_tb_delay.sp (block_rx_databuf) | blocks/rx_databuf/README.md |
- Levels above (SPICE written as text): `spice/` — tx_driver, tx_slice, tx_clock, tx_taps, rx_slice, rx_clock,
  rx_vref (the forwarded reference's receive-side low pass), halswing_slice (each chiplet's supplies and ground its
  own ports; the group's clock spine, rx_spine, an RC ladder of 20 um M6 segments from the clock's column to the
  eight data columns with each bit's clock pins at its tap, the lane's data bit at the far column 0),
  each net between leaves with its wire load from the floorplan: its length and metal layer, times the kit's
  capacitance per micrometre of that layer (the OpenROAD flow's asap7 platform, setRC.tcl).
- Floorplan: `docs/floorplan.md` and `docs/floorplan.png` (drawn by `scripts/floorplan.py` from
  `halswing/floorplan.py` on 36da5b5): bumps on a 40 um pitch in two staggered rows, lanes on 20 um, eight lanes and their
  clock a group with the clock's column in the middle and its 160 um spine on M6, the group's reference bump in the
  third row under the clock's column; the energy by block.
- Logic (SystemVerilog, one module a file): `rtl/` — halswing_top and its modules; docs/notes-logic.md.
- Model (Python): `halswing/model.py` (its equations in its opening text), its parameters from the block
  simulations of `halswing/blocks.py` at the corner; the logic's training on it: `halswing/training.py` (cocotb on
  Icarus).
- Channel (bench side): `halswing/channel.py` (the scikit-rf RLGC model) and `scripts/make_channel.py` (its fitted
  ladder, generated at build); `benches/lib/bump.sp` (150 fF of pad and ESD); `benches/lib/refline.sp` (the forwarded
  reference's shielded trace, and bench_vref, the reference as the receive blocks' decks get it); the line's R and C
  apart from the die's (line_res_scale, line_cap_scale; `benches/lib/line_scales.sp` for the plain block decks).
- Each chiplet's supply network (bench side): `benches/lib/supply.sp` (hs_chiplet_supply: the package and
  interposer's R and L, the group's supply micro-bumps, the on-die decoupling from the kit's DECAPx10 on the
  floorplan's area for it, `scripts/decap.py`), which the lane puts under each chiplet (docs/notes-supply.md); the
  ripple lane beside the rows' lane in bench lane (a bounded sine on each chiplet's supply, the two in opposite
  phase, and random jitter on every bench edge; figures, no row).
- Benches of the sign-off: `benches/link.py` (benches `model` and `lane`: block simulations, model, the logic's
  training, then for `lane` the whole transistor lane and the model against it), `benches/logic.py` (the logic's
  self-checking bench and reset test), `benches/rx_trim.py`, `benches/tx_trim.py`, `benches/channel.py`.
- Block benches: in the leaves' folders (the table above), one `[[bench]]` named `block_*` each in
  signoff/halswing.toml, run through `signoff sim` at the corner given (`make blocks CORNER=c` runs them all). No
  row reads them, so `signoff run` leaves them out; they make the figures in the leaves' texts.
- Measurements: `halswing/measure.py`, `halswing/sim/waves.py`, `halswing/trim.py`, with tests in `tests/`. Faults:
  `tests/faults/` (each a patch whose first lines say it is a deliberate test bug).
- The logic's layout: `flow/` (config.mk, the SDC and two hooks of the kit's stock OpenROAD flow for asap7),
  `scripts/flow.sh` (the stock Makefile with that configuration, routed to its end), bench `flow` (`benches/flow.py`,
  its figures read from the flow's own final reports by `halswing/flowreport.py`), `make flow`, `make layout-png`
  (`scripts/layout_png.py`, KLayout through $PYTHON_EXE); docs/notes-flow.md.
- Bench `starts` (`benches/starts.py`, `make starts`): every operating point that a bench starts from, at each
  corner's process at both ends of the supply and of 0 to 100 C, with wire loads as estimated and doubled
  (docs/notes-starts.md). No row reads it.
- Bench `fits` (`benches/link.py fits`, `make fits`): the block simulations alone at the same 24 places, every fit
  that the model takes from them checked and printed with whether it held (`scripts/fits_summary.py` tabulates the
  places); a fit that does not hold stops benches model and lane (the model's notes, "The fits over the range").
  No row reads it.
- CI's process pool: `halswing/sim/slots.py` (every simulator run of the benches takes a slot first, so that the benches
  that signoff runs side by side never run more processes than the cores).
- The decks' toolkit: `halswing/deck.py` (codes, PWL sources, includes, meters, initial states, and iref's value,
  read from `benches/lib/iref.sp`), which the lane, the block simulations and the benches write their decks with;
  the simulator runners apart from the design's modules: `halswing/sim/` (ngspice, Icarus, the kit's cells, the
  pool, the reader of ngspice's tables).
- The datasheet: docs/datasheet.md, made by `scripts/datasheet.py` (plots by `halswing/plots.py`) from one run's folder.
- The margin scan against the receiver's current: `make scan-iref` runs bench lane at tt and at ss with doubled wires
  at five scales of the bench's reference current (`signoff sim ... --at iref_scale=S`, which `halswing/deck.py`'s
  IREF takes from $SIGNOFF_IREF_SCALE for the lane, its block simulations and the model alike; the block decks that
  read {iref_bench} themselves are not scanned), then `scripts/scan_iref.py` makes its table and plot from those runs
  (`make scan-iref-model SCAN_MODEL_SCALE=S`: bench model at ss beside them). Not part of CI (neither .ci/run nor
  `signoff run` runs it): a longer sweep, about an hour of wall on a shared machine, whose results are recorded in
  their own page, "The margin scan against the receiver's current".
- The range's other ends: `make range-ends` runs bench lane at four points, wire loads as estimated, RANGE_JOBS (2)
  at once, each into `build/range/<point>/` with its log, exit status, start and end times and commit beside it: tt
  with the transmitter chiplet's supply at 0.735 V and the receiver's at 0.665 V, and the reverse (`--at vdd_tx=V
  --at vdd_rx=V`; the model, so the training on it, takes each chiplet's DC offset through the block simulations'
  supply sensitivities, `model.at_chiplet_supplies`), and the die at ss with the interposer's R and C (the channel,
  the bumps, the forwarded reference's trace) at -15 % and at ff at +15 % (`--at line_res_scale=S --at
  line_cap_scale=S`, read from the corner's header by `halswing/deck.py`'s line_scales; unset, the corner's own
  res_scale and cap_scale, so that every other run is as it was). `make range-ends-table` then makes
  docs/range_ends.md by `scripts/range_ends.py` from the runs' own folders (RANGE_FLAGS=--allow-not-run lists a
  point with no finished run as such). Not part of CI: four lane runs (about 15 minutes of wall, four at once, each
  with its ripple lane); its page, "The range's other ends", holds the last run (7e9b5ee: every lane row held at the
  four points, but at both supply ends the training on the model ended without trained codes: pending row
  range_ends).

## Set-up and the two commands

Needs ngspice 45 (with the kit's BSIM-CMG OSDI model), xschem, Icarus Verilog, Yosys (with its slang front end,
read_slang, which flow/config.mk selects) and OpenROAD, Python 3 (3.11 here) with its venv module, the ASAP7 kit under
`$PDK_ROOT`, the kit's OpenROAD flow scripts under `$FLOW_HOME` (their `flow` folder: the stock Makefile and
`platforms/asap7`), and signoff (above). `make test` reads the floorplan's wire capacitance per micrometre back from
`$FLOW_HOME/platforms/asap7/setRC.tcl` (tests/test_floorplan.py fails without it); bench flow, `make flow` and
`make flow-setup` run the stock Makefile under `$FLOW_HOME`, which runs the Yosys and OpenROAD that its YOSYS_EXE and
OPENROAD_EXE name (by default those in `tools/install` beside that folder). `.ci/run` stops at its start when yosys
or openroad is not on PATH or `$FLOW_HOME` has no `platforms/asap7/setRC.tcl`. The Python packages of
requirements.txt (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb) need no step of their own: the first `make`
makes a virtual environment in `.venv` and installs them there, and every target runs with that Python first on PATH
(the benches' `python3` too).

    make lane      # makes .venv, the netlists, the channel and the kit cells, then runs bench lane at tt
    make test      # makes the same, then runs the project's tests (pytest)

`make help` lists the rest (`make model` runs bench model at tt; `make signoff` runs the whole sign-off, as CI does
in `.ci/run`; `make release` runs its release check, `signoff run --release`, under which nothing may stand open in
signoff/pending but a row that the locked limits mark out of reach). After a whole sign-off run,

    make datasheet RUN=build/signoff/halswing RUNNAME="CI's .ci/run on a clean clone of COMMIT, DATE"

remakes docs/datasheet.md and its plots from that run's folder and this README's table of results (and its "Run:"
line) with `scripts/datasheet.py`; the run's details under the table are not remade.

## Open items

signoff/pending is the one list of what is not met or not built yet; CI prints it. docs/failures.md holds each
design failure met, with its cause and fix; docs/conventions.md the design conventions; each leaf's README
(blocks/<cell>/) its notes and its block benches, docs/notes-tx.md, notes-rx.md and notes-ck.md what the leaves
share, notes-ch.md the channel's (each leaf's text holds its present figures, made by its block benches),
docs/floorplan.md the floorplan, its wire loads and the energy by block,
docs/notes-ms.md the measurements' conventions, docs/notes-logic.md the logic, docs/notes-model.md the model and
its block simulations. docs/channel_loss.png is the channel's loss (model and ladder), drawn by
`scripts/make_channel.py --plot docs/channel_loss.png` on the tree of d935f92 (the channel model, no simulation;
neither file has changed since).
