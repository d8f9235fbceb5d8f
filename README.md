# halswing

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit between two chiplets on a passive silicon
interposer, pre-layout on the ASAP7 FinFET models at 0.7 V: one data bit and its forwarded 4 GHz clock in transistors (a
pulsed driver with trim legs and a keeper; an inverter receiver whose current iref sets, StrongARM flops on both clock edges), the
16-bit bus in SystemVerilog logic and a Python model, on which the logic trains the link. Datasheet: docs/datasheet.md.
Its sign-off is **signoff** (`signoff run signoff/halswing.toml`, below): only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that all that failed is on signoff/pending. The CI form of .ci/run on a clean clone of 64c907c ended
`SIGNOFF PASS` in 2,322 s (below, "The run"); signoff/pending lists what is not met or not built.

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
```
## Results
Run: the CI form of .ci/run on a clean clone of 64c907c (2026-12-23, started 08:52 UTC; SIGNOFF PASS in 2,322 s) (`scripts/results_table.py` on its spec/values.csv; wires x2: every wire load doubled).

| row | limit | unit | tt | ss | ff | tt wires x2 | ss wires x2 | ff wires x2 | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | bits | 0 | - | - | - | - | - | transistors |
| prbs_corners | <= 0 | bits | 0 | 0 | 0 | - | - | - | transistors |
| prbs_bits | >= 383 | bits | 383 | 383 | 383 | - | - | - | transistors |
| rx_swing | 80 to 170 | mV | 106.7 | 90.04 | 159 | - | - | - | transistors |
| eye_width | >= 0.5 | UI | 0.8988 | 0.807 | 0.9327 | - | - | - | transistors |
| energy | <= 0.5 | pJ/bit | 0.02977 | - | - | - | - | - | transistors |
| energy_stretch (stretch) | <= 0.3 | pJ/bit | 0.02977 | - | - | - | - | - | transistors |
| full_swing_energy (stretch) | printed | pJ/bit | 0.06718 | - | - | - | - | - | transistors |
| model_height_agree | <= 20 | % | 6.017 | 0.1555 | 1.395 | - | - | - | model against transistors |
| model_width_agree | <= 20 | % | 5.148 | 16.54 | 2.136 | - | - | - | model against transistors |
| prbs_wire2x | <= 0 | bits | - | - | - | 0 | 0 | 0 | transistors |
| prbs_bits_wire2x | >= 383 | bits | - | - | - | 383 | 383 | 383 | transistors |
| rx_swing_wire2x | 80 to 170 | mV | - | - | - | 102.5 | 97.17 | 159.9 | transistors |
| eye_width_wire2x | >= 0.5 | UI | - | - | - | 0.9213 | 0.55 | 0.8918 | transistors |
| energy_wire2x | <= 0.5 | pJ/bit | - | - | - | 0.03711 | - | - | transistors |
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
| stat_eye_width | >= 0.3 | UI | 0.7121 | 0.5371 | 0.7854 | - | - | - | model |
| training_time | <= 10 | us | 7.855 | 7.135 | 7.951 | - | - | - | model |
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
beside it) on a clean clone of commit 64c907c with shared/ beside it, an empty HOME, CI=true and no standard input,
on this project's 8-core machine with nothing else running, started on 2026-12-23 at 08:52 UTC (scripts/datasheet.py
made the table, docs/datasheet.md and the plots from that run's folder, scripts/wire_moves.py the two tables below,
scripts/layout_png.py docs/layout.png from its routed GDS). Nothing is stored between benches or runs. Its last line
was `SIGNOFF PASS`: the spec check met 33 of its 33 items in 1,366 s and the faults were caught, 5 of 5, in 923 s
(rx_trim_offset -16.7 mV at tt for the trim leg's gate; logic_bench 366 checks for the uncleared count; stat_eye_width
0 UI at tt for the clock buffer's fins; flow_hold_fast -11.7 ps for the hold margin's sign, the whole flow on its copy;
the flow's set-up stopping on GPL-0301 for the core's utilization); make test passed 773 tests; the whole of CI took
2,322 s, 39 minutes (Design failures, "CI time": within the 60 minutes that CI's form is to keep, over the 30 it
aims at). signoff/pending, printed at its end, lists what is not met or not built: rx_reference, stat_eye_budget,
two_chiplets, range_ends, training_shortfall, tx_window, energy_aim, rx_current_half, rx_bias_iref, rx_databuf_margins
and flow_cost. The tree handed in after it differs from 64c907c in docs, the figures' runs named in signoff/pending
and a comment of block_rx_bias's script (a bench that no row reads; make test in a new user's clean clone of the
handed-in tree passed its 773 tests).

Against the table of the run before (the CI-form run of 93e44e6, which the README held before), no row moved: the
circuits are the same. Between the two, rx_amp's fourth and fifth cuts with loops on the forwarded reference were
drawn or simulated and not kept (rx_amp's notes, "The forwarded reference": the fifth, its schematic at b1c9304, met
the threshold's DC aim against its own supply at every corner, but at its trained codes bench lane at ff found no bit
alignment and at ss with doubled wires its flop-input eye was 0.502 UI; pending row rx_reference), and block_rx_bias
now checks its start-up against an operating point behind the same 10 ohm as the start-up's supply.

The logic's flow (bench flow: the kit's stock OpenROAD flow on the logic, 8 threads, routed; docs/layout.png): worst
setup slack +60.2 ps at the slow corner and +136.9 ps at the fast, worst hold slack +39.8 ps and +16.5 ps, 0
violations left by detailed routing; bench flow took 1,366 s wall and 3,961 CPU-s at 8 threads beside the transistor
benches (the flow's notes, "Halving the flow's cost": the half is not reached). The logic's power at 1 GHz (the routed
layout's report_power, vectorless, random data on tx_word and rxd): 19.85 mW at the slow corner and 23.97 mW at the
fast, 0.155 and 0.187 pJ a bit of the 16-bit bus at 8 Gb/s a bit, beside the slice's 0.0298 pJ/bit at tt
(transistors); its cells 3,386 um2 at 39 % utilization.

"transistors" is ngspice 45 on the schematic netlists with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and
the floorplan's wire loads (no layout of the slice exists); "model" is halswing/model.py on block figures that the
same bench simulated at that corner; "logic" is the RTL in Icarus; the flow's rows are the kit's stock OpenROAD flow
on the logic, routed. The lane (bench lane): the 383 checked bits (255 PRBS7, 64 ones, 64 zeros) at 8 Gb/s in one
run a corner and wire scale, after a 16-bit preamble, both neighbours driven with their own PRBS7, every line
started at the settled level that the block simulations measured at its code, at the codes that the logic found on
the model for bit 0 and its clock (tx / rx, clock tx / rx: tt 8 / 6, 8 / 6; ss 8 / 3, 9 / 6; ff 7 / 6, 7 / 6; with
doubled wires tt 7 / 5, 7 / 5; ss 7 / 1, 8 / 6; ff 7 / 7, 6 / 6). A short run proves no low error rate: the lane
checks 383 bits a corner; the model's long runs sent 10^5 bits of PRBS7 through each of the 16 bits at every corner
(1.6e6 bits, 0 errors at tt, ss and ff: an estimate with the noise and jitter of docs/datasheet.md, section 5).

Where the flops sample (bench lane, transistors, the same run; ck's high time mean over the checked windows, then each
flop's least time from the data's last crossing to its sampling edge / from it to the next crossing; the datasheet,
section 3, has every figure):

| place | ck high (ps) | ck flop (ps) | ckb flop (ps) |
|---|---|---|---|
| tt | 130.5 | 49.0 / 58.7 | 55.3 / 52.9 |
| ss | 134.4 | 43.5 / 54.3 | 52.1 / 46.1 |
| ff | 128.2 | 53.4 / 61.3 | 56.7 / 56.5 |
| tt, wires x2 | 125.3 | 53.4 / 56.7 | 52.8 / 56.4 |
| ss, wires x2 | 120.9 | 41.7 / 25.1 | 33.7 / 35.1 |
| ff, wires x2 | 127.2 | 52.2 / 58.3 | 53.0 / 55.1 |

At ss with doubled wires the ck flop keeps 25.1 ps before the data's next crossing, the least of the six places;
there the model's eye width is 44.1 % off the lane's (bench lane's model_width_err_pct, no row reads that place) and
the flop-input eye is 0.550 UI, the same as in the run before.

Further figures of the same run (transistors unless said): latency from the first checked bit's window to its rxd
sample 675 / 781 / 612 ps (tt / ss / ff); energy at tt 0.0298 pJ/bit = data 0.0176 + clock / 8 0.0122 (0.0371 with
doubled wires), against 0.0672 pJ/bit for a full-swing inverter on the same 0.820 pF line at the pattern's transition
density (from the channel's capacitance), 2.26x; over the pattern's 255 PRBS7 bits alone 0.0362 pJ/bit against
0.1009, 2.79x (docs/datasheet.md, the energy by block on both). The budget between two chiplets (bench model, the
model on block simulations of the transistors): under a ripple of 14 mV peak on each chiplet's supply the eye closes
at every corner (stat_eye_budget_width 0 / 0 / 0 UI; 0.664 / 0.501 / 0.737 UI without the ripple), the receivers'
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
| rx_swing | tt | 106.7 | 102.5 | -4.176 |
| rx_swing | ss | 90.04 | 97.17 | +7.134 |
| rx_swing | ff | 159 | 159.9 | +0.932 |
| eye_width | tt | 0.8988 | 0.9213 | +0.02245 |
| eye_width | ss | 0.807 | 0.55 | -0.257 |
| eye_width | ff | 0.9327 | 0.8918 | -0.0409 |
| energy | tt | 0.02977 | 0.03711 | +0.007344 |
| energy_stretch | tt | 0.02977 | 0.03711 | +0.007344 |
| full_swing_energy | tt | 0.06718 | 0.06718 | +0 |
| model_height_agree | tt | 6.017 | 0.1136 | -5.903 |
| model_height_agree | ss | 0.1555 | 4.391 | +4.235 |
| model_height_agree | ff | 1.395 | 5.067 | +3.672 |
| model_width_agree | tt | 5.148 | 2.608 | -2.54 |
| model_width_agree | ss | 16.54 | 44.07 | +27.53 |
| model_width_agree | ff | 2.136 | 2.76 | +0.6238 |
| stat_eye_width | tt | 0.7121 | - | - |
| stat_eye_width | ss | 0.5371 | - | - |
| stat_eye_width | ff | 0.7854 | - | - |
| training_time | tt | 7.855 | 7.615 | -0.24 |
| training_time | ss | 7.135 | 7.886 | +0.751 |
| training_time | ff | 7.951 | 7.774 | -0.177 |
| tx_window | tt | 2 | - | - |
| tx_window | ss | 2 | - | - |
| tx_window | ff | 1 | - | - |

| block (energy a bit at tt, fJ) | wires as estimated | wires doubled | change |
|---|---|---|---|
| rxc_buf | 2.86 | 4.73 | +1.87 |
| rxc_div | 2.37 | 4.21 | +1.84 |
| rx_buf | 1.57 | 2.44 | +0.866 |
| tx_drv_drive | 7.12 | 7.73 | +0.612 |
| tx_drv_pulse | 2.5 | 2.94 | +0.439 |
| tx_mux | 0.677 | 0.951 | +0.274 |
| txc_drv_drive | 2.64 | 2.87 | +0.225 |
| rx_dmb | 0.331 | 0.538 | +0.207 |
| rx_dma | 0.32 | 0.52 | +0.199 |
| rx_sb | 0.353 | 0.536 | +0.183 |
| rx_sa | 0.351 | 0.533 | +0.182 |
| txc_drv_pulse | 0.923 | 1.08 | +0.162 |
| rx_res | 0.187 | 0.291 | +0.104 |
| txc_mux | 0.145 | 0.213 | +0.0678 |
| rx_amp | 4.15 | 4.19 | +0.0457 |
| rxc_res | 0.073 | 0.111 | +0.0384 |
| rxc_amp | 0.551 | 0.573 | +0.0217 |
| taps_str | 2.64 | 2.65 | +0.00333 |
| txc_drv_keep | -1.28e-06 | -1.22e-06 | +6.41e-08 |
| tx_drv_keep | 1.22e-05 | 1.06e-05 | -1.59e-06 |
| load | -1.66e-06 | -6.96e-05 | -6.8e-05 |

Why the large moves, read from the same run's figures (bench lane's printed figures at each node, transistors
unless said):
- Energy at tt, 0.0298 to 0.0371 pJ/bit: the receive side's buffers pay for the wires. The clock buffer and the
  divider drive the six spine nets (+1.9 and +1.8 fJ, an eighth each to a bit), the data's matched buffer its own
  wire (+0.9 fJ); the data's tx_drive and tx_pulse add 1.1 fJ (the pad and pulse-gate wires), its mux 0.3 (the data
  and phase wires), the clock's transmitter 0.5, the flops and demuxes 0.8 (their local wires). rx_amp, the string
  and the keepers do not move.
- ss, doubled wires: the flop-input eye narrows from 0.807 to 0.550 UI, every bit still through (0 of 383 wrong) at
  the codes trained on the model (bit 0 tx 7 / rx 1, its clock tx 8 / rx 6): the clock centring puts ck high at
  120.9 ps (104.2 to 138.5) and the ck flop 41.7 ps after the data's last crossing and 25.1 ps before the next. The
  model's width there is 44.1 % off the lane's (no row reads the model at doubled wires; pending row
  training_shortfall).
- tt and ff, doubled wires: every bit comes through; the flop-input eye moves by +0.022 UI at tt and -0.041 UI at
  ff, and the model agrees with the lane within 3 % (eye width) and 6 % (bump height).
- rx_swing: the swing at the bump moves by at most 7.1 mV (ss: 90.0 to 97.2 mV); it stays within 80 to 170 mV at
  every corner with either wire scale (ff 159.9 mV).

![eye at the flop input at each corner (transistors, bench lane of that run)](docs/eye_flop.png)

The eye at the flop input: drawn by scripts/datasheet.py (halswing/plots.py) from bench lane's waveforms at tt, ss
and ff in the CI-form run of 64c907c (transistors).

![margin scans: statistical eye width against threshold offset (model, bench model of that run)](docs/margin_scan.png)

The margin scans: bench model's margin_scan.png at tt, ss and ff (drawn by benches/link.py), set side by side by
scripts/datasheet.py, from the CI-form run of 64c907c (model).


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
about 100 mV at tt (rx_swing 106.7 mV; 90.0 at ss, 159.0 at ff: bench lane in the CI-form run of 64c907c,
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
  point with no finished run as such). Not part of CI: four lane runs (some 10 minutes of wall each at ss and ff);
  its page, "The range's other ends", says which points ran.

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
