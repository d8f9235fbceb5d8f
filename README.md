# halswing

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit between two chiplets on a passive silicon
interposer, pre-layout on the ASAP7 FinFET models at 0.7 V: one data bit and its forwarded 4 GHz clock in transistors (a
pulsed driver with trim legs and a keeper; an inverter receiver whose current iref sets, StrongARM flops on both clock edges), the
16-bit bus in SystemVerilog logic and a Python model, on which the logic trains the link. Datasheet: docs/datasheet.md.
Its sign-off is **signoff** (`signoff run signoff/halswing.toml`, below): only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that all that failed is on signoff/pending. The release check (`signoff run --release`,
below) on f848e37 ended `SIGNOFF PASS`; so did the CI form of .ci/run on 9ddefb4, with the layout fault's whole flow
in it (2,079 s: within 60 minutes, over the 30 that CI aims at; Design failures, "CI time").

```
 TX chiplet                                                                  RX chiplet
 core words (1 GHz) -> rtl: serialiser 8:4, PRBS7, framing          rtl: deserialiser 4:8, word alignment, PRBS7 check -> core words
 txd0..3 (2 GHz), ph0..3 -> tx_mux4 -> tx_pulse -> tx_drive -+-> bump = 2 mm channel = bump -> rx_amp -> rx_restore -> rx_databuf -+-> rx_saff(ck)  -> rx_demux2 -> rxd0 rxd2
                      tx_keeper + tx_rstring (vhi vmid vlo) -+   (2 driven neighbours)         ^ drc0..11               (matched) +-> rx_saff(ckb) -> rx_demux2 -> rxd1 rxd3
                                     ^ dtc0..11, enref                                                                    ck, ckb ^ ck2, ck2q ^  rxck2
 txclk (4 GHz, quadrature) -> replica tx_mux4 -> tx_driver -> bump = channel = bump -> replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2
                                                 ^ ctc0..11                             ^ crc0..11
 rtl: registers and the training sequencer drive dtc/drc/ctc/crc and enref; the bus is two groups of eight bits, each with its clock
```
## Results
Run: the CI form of .ci/run on a clean clone of 30c0df0 (2026-12-22, SIGNOFF PASS in 2,302 s) (`scripts/results_table.py` on its spec/values.csv; wires x2: every wire load doubled).

| row | limit | unit | tt | ss | ff | tt wires x2 | ss wires x2 | ff wires x2 | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | bits | 0 | - | - | - | - | - | transistors |
| prbs_corners | <= 0 | bits | 0 | 0 | 0 | - | - | - | transistors |
| prbs_bits | >= 383 | bits | 383 | 383 | 383 | - | - | - | transistors |
| rx_swing | 80 to 170 | mV | 106.7 | 90.04 | 159 | - | - | - | transistors |
| eye_width | >= 0.5 | UI | 0.8988 | 0.807 | 0.9327 | - | - | - | transistors |
| energy | <= 0.5 | pJ/bit | 0.02845 | - | - | - | - | - | transistors |
| energy_stretch (stretch) | <= 0.3 | pJ/bit | 0.02845 | - | - | - | - | - | transistors |
| full_swing_energy (stretch) | printed | pJ/bit | 0.06718 | - | - | - | - | - | transistors |
| model_height_agree | <= 20 | % | 6.007 | 0.156 | 1.397 | - | - | - | model against transistors |
| model_width_agree | <= 20 | % | 5.148 | 16.54 | 2.136 | - | - | - | model against transistors |
| prbs_wire2x | <= 0 | bits | - | - | - | 0 | 0 | 0 | transistors |
| prbs_bits_wire2x | >= 383 | bits | - | - | - | 383 | 383 | 383 | transistors |
| rx_swing_wire2x | 80 to 170 | mV | - | - | - | 102.5 | 97.17 | 159.9 | transistors |
| eye_width_wire2x | >= 0.5 | UI | - | - | - | 0.9213 | 0.55 | 0.8918 | transistors |
| energy_wire2x | <= 0.5 | pJ/bit | - | - | - | 0.03579 | - | - | transistors |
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
| stat_eye_width | >= 0.3 | UI | 0.7121 | 0.5372 | 0.7854 | - | - | - | model |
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
beside it) on a clean clone of commit 9ddefb4 with shared/ beside it, an empty HOME, CI=true and no standard input,
on this project's 8-core machine with nothing else running, started on 2026-12-22 at 12:31 UTC (scripts/datasheet.py
made the table, docs/datasheet.md and the plots from that run's folder). Nothing is stored between benches or runs.
Its last line was `SIGNOFF PASS`: the spec check met 33 of its 33 items in 1,179 s and the faults were caught, 5 of 5, in 867 s (among them the hold-margin slip flow_hold_margin_sign, the whole flow on its copy: flow_hold_fast -9.2 ps there);
the whole of CI took 2,079 s, 35 minutes (Design failures, "CI time": within the 60 minutes that CI's form was to keep,
over the 30 it aims at). Its values.csv equals, to the last digit, that of the CI-form run of 167cc27, whose every row's
figure but the flow's equals the CI-form run of 754b931 (the datasheet and this table made from both differ in the
flow's lines alone), whose figures equal, to the last digit of values.csv, the
CI-form run of e1f8b55 and the release check of f848e37 (the same circuits, benches and seeds): the prose figures
below that name the release check of f848e37 are therefore this run's too.

The logic's flow (bench flow: the kit's stock OpenROAD flow on the logic, 8 threads, routed; docs/layout.png, drawn
by scripts/layout_png.py from this run's routed GDS): worst setup slack +48.2 ps at the slow corner and +124.2 ps at
the fast, worst hold slack +17.1 ps and +14.5 ps, 0 violations left by detailed routing; bench flow took 1,178 s
wall and 3,930 CPU-s at 8 threads beside the transistor benches, and 854 s and 3,982 CPU-s alone, 0.68 and 0.59 of
e1f8b55's flow run just before it on the same machine (the flow's notes, "Halving the flow's cost": the half is not
reached). The logic's power at 1 GHz (the routed layout's report_power, vectorless, random data on tx_word and rxd):
19.8 mW at the slow corner and 24.0 mW at the fast, 0.154 and 0.187 pJ a bit of the 16-bit bus at 8 Gb/s a bit,
beside the slice's 0.0318 pJ/bit at tt (transistors); its cells 3,369 um2.

"transistors" is ngspice 45 on the schematic netlists with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and
the floorplan's wire loads (no layout of the slice exists); "model" is halswing/model.py on block figures that the
same bench simulated at that corner; "logic" is the RTL in Icarus; the flow's rows are the kit's stock OpenROAD flow
on the logic, routed. The lane (bench lane): the 383 checked bits (255 PRBS7, 64 ones, 64 zeros) at 8 Gb/s in one
run a corner and wire scale, after a 16-bit preamble, both neighbours driven with their own PRBS7, every line
started at the settled level that the block simulations measured at its code, at the codes that the logic found on
the model for bit 0 and its clock (tx / rx, clock tx / rx: tt 8 / 6, 8 / 6; ss 8 / 4, 9 / 6; ff 7 / 5, 7 / 6; with
doubled wires tt 8 / 7, 7 / 5; ss 7 / 2, 8 / 6; ff 7 / 7, 6 / 6). A short run proves no low error rate: the lane
checks 383 bits a corner; the model's long runs sent 10^5 bits of PRBS7 through each of the 16 bits at every corner
(1.6e6 bits, 0 errors at tt, ss and ff: an estimate with the noise and jitter below).

Where the flops sample (bench lane, transistors; ck's high time mean over 250 ps, then
each flop's least time from the data's last crossing to its sampling edge / from it to the next crossing):

| place | ck high (ps) | ck flop (ps) | ckb flop (ps) |
|---|---|---|---|
| tt | 130.4 | 48.6 / 58.2 | 55.0 / 52.5 |
| ss | 134.4 | 41.3 / 51.7 | 52.4 / 43.2 |
| ff | 128.2 | 52.8 / 60.3 | 56.1 / 55.5 |
| tt, wires x2 | 125.3 | 41.3 / 49.1 | 41.2 / 49.5 |
| ss, wires x2 | 120.9 | 49.9 / 36.9 | 41.4 / 46.6 |
| ff, wires x2 | 127.1 | 51.9 / 57.9 | 52.7 / 54.8 |

(This table: the same run; the CI-form run of d24d7dc gave the same figures.) The clock centring keeps ck high
within 125 +- 10 ps at all six places and the ckb flop's two margins within 10 ps of each other everywhere; the ck
flop's lie 10.3 and 13.1 ps apart at ss and at ss with doubled wires (Design failures, "The lane's sampling margins").

Further figures of the same run (transistors unless said): latency from the first checked bit's window to its rxd
sample 675 / 781 / 612 ps (tt / ss / ff); energy at tt 0.0318 pJ/bit = data 0.0221 + clock / 8 0.0097 (0.0410 with
doubled wires), against 0.0672 pJ/bit for a full-swing inverter on the same 0.820 pF line at the pattern's
transition density (from the channel's capacitance), 2.11x; over the pattern's 255 PRBS7 bits alone 0.0399 pJ/bit
against 0.1009 for the full-swing inverter at their 0.25 rising edges a bit, 2.53x (docs/datasheet.md, the energy by
block on both); bump eye at the receiver's threshold 0.936 UI / 53.9 mV at tt;
the model's noise 0.182 / 0.237 / 0.241 mV rms (input-referred, from .noise) and clock jitter 0.069 / 0.268 / 0.049
ps rms, the flop's aperture 5.9 / 7.6 / 4.4 ps (tt / ss / ff, block simulations).

Every row is met in that run (signoff/pending is empty). With rx_amp biased from iref, the flop-input eye at ss with
every wire load doubled is 0.706 UI (bench lane, transistors) and the model's width agreement at ss 10.2 % (model
against transistors); the model's eye at ss with doubled wires is still 26.8 % wider than the transistors' (not a
row; aimed at 20 %). The stretch rows, same run: energy is met (0.032 against 0.3 pJ/bit, transistors), the
transmitter window is 1 to 3 codes against 3 (model).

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
| rx_swing | tt | 106.7 | 103.9 | -2.838 |
| rx_swing | ss | 90.02 | 97.17 | +7.151 |
| rx_swing | ff | 159.1 | 159.8 | +0.779 |
| eye_width | tt | 0.8928 | 0.7484 | -0.1444 |
| eye_width | ss | 0.7928 | 0.7056 | -0.08714 |
| eye_width | ff | 0.92 | 0.8862 | -0.03376 |
| energy | tt | 0.03181 | 0.04104 | +0.009228 |
| energy_stretch | tt | 0.03181 | 0.04104 | +0.009228 |
| full_swing_energy | tt | 0.06718 | 0.06718 | +0 |
| model_height_agree | tt | 6.165 | 1.84 | -4.325 |
| model_height_agree | ss | 0.3754 | 3.929 | +3.554 |
| model_height_agree | ff | 2.017 | 4.565 | +2.548 |
| model_width_agree | tt | 5.331 | 7.623 | +2.292 |
| model_width_agree | ss | 10.16 | 26.82 | +16.66 |
| model_width_agree | ff | 3.272 | 2.789 | -0.483 |
| stat_eye_width | tt | 0.7086 | - | - |
| stat_eye_width | ss | 0.3378 | - | - |
| stat_eye_width | ff | 0.7904 | - | - |
| training_time | tt | 7.46 | 7.168 | -0.292 |
| training_time | ss | 6.654 | 6.571 | -0.083 |
| training_time | ff | 7.186 | 7.537 | +0.351 |
| tx_window | tt | 3 | - | - |
| tx_window | ss | 2 | - | - |
| tx_window | ff | 1 | - | - |

| block (energy a bit at tt, fJ) | wires as estimated | wires doubled | change |
|---|---|---|---|
| rx_buf | 5.06 | 7.72 | +2.66 |
| rxc_buf | 2.86 | 4.73 | +1.87 |
| rxc_div | 2.37 | 4.21 | +1.84 |
| tx_drv_drive | 7.12 | 7.86 | +0.745 |
| tx_drv_pulse | 2.5 | 2.94 | +0.439 |
| tx_mux | 0.677 | 0.951 | +0.274 |
| txc_drv_drive | 2.64 | 2.87 | +0.225 |
| rx_dmb | 0.331 | 0.538 | +0.207 |
| rx_dma | 0.32 | 0.52 | +0.199 |
| rx_sb | 0.353 | 0.537 | +0.184 |
| rx_sa | 0.351 | 0.533 | +0.183 |
| txc_drv_pulse | 0.923 | 1.08 | +0.162 |
| rx_res | 0.199 | 0.303 | +0.105 |
| txc_mux | 0.145 | 0.213 | +0.0678 |
| rxc_res | 0.073 | 0.111 | +0.0384 |
| rxc_amp | 0.551 | 0.573 | +0.0217 |
| rx_amp | 4.15 | 4.15 | +0.00606 |
| txc_str | 0.132 | 0.133 | +0.000425 |
| txc_drv_keep | -1.22e-06 | -1.15e-06 | +6.58e-08 |
| tx_drv_keep | 1.2e-05 | 1.05e-05 | -1.48e-06 |
| load | -1.51e-06 | -6.88e-05 | -6.73e-05 |
| tx_str | 1.06 | 1.06 | -0.00163 |

Why the large moves, read from the same run's figures (bench lane's printed figures at each node, transistors
unless said):
- Energy at tt, 0.0318 to 0.0410 pJ/bit: the receive side's buffers pay for the wires. The data's matched buffer
  drives its replica of the clock spine (+2.7 fJ a bit), the clock buffer and the divider drive the six spine nets
  (+1.9 and +1.8 fJ, an eighth each to a bit); the data's tx_drive and tx_pulse add 1.2 fJ (the pad and pulse-gate
  wires), its mux 0.3 (the data and phase wires), the clock's transmitter 0.5, the flops and demuxes 0.8 (their
  local wires). rx_amp, the strings and the keepers do not move.
- ss, doubled wires: the eye at the receiver bump narrows from 0.83 to 0.80 UI, the amplifier's output from 0.78 to
  0.77, the restore's from 0.77 to 0.73 and the flop input's from 0.79 to 0.71 UI. Every bit comes through (0 of
  383 wrong) at the codes trained on the model (bit 0 tx 7 / rx 2, its clock tx 8 / rx 6): the clock centring puts
  ck high at 120.9 ps (104.2 to 138.5) and the ck flop 49.9 ps after the data's last crossing and 36.9 ps before the
  next. The model keeps a flop-input eye of 0.89 UI there (its width 26.8 % above the lane's; no row reads the model
  at doubled wires).
- tt and ff, doubled wires: every bit comes through; the flop-input eye moves by -0.144 UI at tt (0.893 to 0.748)
  and -0.034 UI at ff, and the model agrees with the lane within 8 % (eye width) and 5 % (bump height).
- rx_swing: the swing at the bump moves by at most 7.2 mV (ss: 90.0 to 97.2 mV); it stays within 80 to 170 mV at
  every corner with either wire scale (ff 159.8 mV).

![eye at the flop input at each corner (transistors, bench lane of that run)](docs/eye_flop.png)

The eye at the flop input: drawn by scripts/datasheet.py (halswing/plots.py) from bench lane's waveforms at tt, ss
and ff in the CI-form run of 9ddefb4 (transistors).

![margin scans: statistical eye width against threshold offset (model, bench model of that run)](docs/margin_scan.png)

The margin scans: bench model's margin_scan.png at tt, ss and ff (drawn by benches/link.py), set side by side by
scripts/datasheet.py, from the CI-form run of 9ddefb4 (model).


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
about 100 mV at tt (rx_swing 106.7 mV; 90.0 at ss, 159.1 at ff: bench lane in the release check of f848e37,
transistors). The 16-bit bus, two groups of eight bits each with its forwarded clock, is SystemVerilog logic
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
  ae643b9: that folder's README.md says which).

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
  | rx_clkbuf | blocks/rx_clkbuf/rx_clkbuf.sch | rx_clkbuf_tb_clock.sp (block_rx_clkbuf; its post in rx_saff_tb_sample.py) | blocks/rx_clkbuf/README.md |
  | rx_databuf | blocks/rx_databuf/rx_databuf.sch | rx_databuf_tb_delay.sp (block_rx_databuf) | blocks/rx_databuf/README.md |
- Levels above (SPICE written as text): `spice/` — tx_driver, tx_slice, tx_clock, rx_slice, rx_clock, halswing_slice,
  each net between leaves with its wire load from the floorplan: its length and metal layer, times the kit's
  capacitance per micrometre of that layer (the OpenROAD flow's asap7 platform, setRC.tcl).
- Floorplan: `docs/floorplan.md` and `docs/floorplan.png` (drawn by `scripts/floorplan.py` from
  `halswing/floorplan.py` on ea83ec9): bumps on a 40 um pitch in two staggered rows, lanes on 20 um, eight lanes and their
  clock a group with the clock's column in the middle and its 160 um spine on M6; the energy by block.
- Logic (SystemVerilog, one module a file): `rtl/` — halswing_top and its modules; docs/notes-logic.md.
- Model (Python): `halswing/model.py` (its equations in its opening text), its parameters from the block
  simulations of `halswing/blocks.py` at the corner; the logic's training on it: `halswing/training.py` (cocotb on
  Icarus).
- Channel (bench side): `halswing/channel.py` (the scikit-rf RLGC model) and `scripts/make_channel.py` (its fitted
  ladder, generated at build); `benches/lib/bump.sp` (150 fF of pad and ESD).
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
