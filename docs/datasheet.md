# halswing: datasheet

Made by `scripts/datasheet.py` from the folder of one run: **signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json**. Every figure below is from that run
unless it says otherwise, and each names its source: transistors, model, logic (Icarus) or the logic's flow.
A "-" is a figure that the run does not hold; the last section lists each one.

## 1. What it is

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit, between two chiplets on a passive
silicon interposer (a 2 mm trace, a micro-bump with 150 fF of pad and ESD at each end), on the ASAP7 FinFET models.
One data bit and its forwarded 4 GHz clock are transistors (halswing_slice: tx_mux4, tx_pulse, tx_drive, tx_keeper,
tx_rstring on the transmit side; rx_amp, rx_restore, rx_clkbuf, two rx_saff, rx_div2, two rx_demux2 on the receive
side; the clock through replicas of the same driver and amplifier). The 16-bit bus, two groups of eight bits each
with its forwarded clock, is SystemVerilog logic (rtl/: serialisers, deserialisers with word alignment, PRBS7,
registers, the training sequencer) and a Python model built from block simulations at each corner
(halswing/model.py). The line rests near mid-supply and swings by about a hundred millivolts (row rx_swing in
section 2 holds this run's figure at every corner). No layout exists: every transistor figure is from the schematic
netlists with estimated wire loads.

Supply: one supply, 0.7 V +-5 %, metered as two sources, vddd for the data bit's blocks and vddc for the clock
path's, so that energy a bit = (E(vddd) + E(vddc) / 8) / bits; no second supply or external reference (iref is the
bench's reference current). Temperature 0 to 100 C. The corners of every bench (the specification's, from the
locked limits file; res_scale and cap_scale multiply every resistor and capacitor, wire_scale every estimated wire
load, and the rows "*_wire2x" run at wire_scale 2):

| corner | process | vdd (V) | temperature (C) | res_scale | cap_scale | wire_scale |
|---|---|---|---|---|---|---|
| tt | tt | 0.7 | 25 | 1 | 1 | 1 |
| ss | ss | 0.665 | 100 | 1.15 | 1.15 | 1 |
| ff | ff | 0.735 | 0 | 0.85 | 0.85 | 1 |

### Pins (halswing_slice, in its port order)

| pin | side | direction | what |
|---|---|---|---|
| txd0..txd3 | TX | in | the four 2 GHz quarter-rate bits of the data line from the logic's 8:4 serialiser (halswing_top's txd), to tx_mux4 |
| ph0..ph3 | TX | in | the four 2 GHz quarter-rate phases, 0/90/180/270 degrees (from the bench) |
| txclk | TX | in | the 4 GHz half-rate clock in quadrature to the data (from the bench), into the clock's replica driver |
| dtc0..dtc11 | TX | in | the data transmitter's trim code c0..c11 (thermometer, tx_drive), halswing_top's dtc |
| ctc0..ctc11 | TX | in | the clock transmitter's trim code c0..c11, halswing_top's ctc |
| enref | TX | in | reference mode: 1 holds both pads at vmid through tx_keeper (the data and the clock transmitter; the logic drives enref_d and enref_c per group) |
| txpad | TX | out | the data line's transmit bump |
| txcpad | TX | out | the forwarded clock's transmit bump |
| rxpad | RX | in | the data line's receive bump |
| rxcpad | RX | in | the forwarded clock's receive bump |
| drc0..drc11 | RX | in | the data receiver's threshold trim code c0..c11 (thermometer, rx_amp), halswing_top's drc |
| crc0..crc11 | RX | in | the clock receiver's threshold trim code c0..c11, halswing_top's crc |
| rxd0..rxd3 | RX | out | the four 2 GHz bits from the two rx_demux2 to the logic's 4:8 deserialiser (halswing_top's rxd) |
| rxck2 | RX | out | the received clock divided by two (rx_div2, 2 GHz), for the deserialiser |
| iref | RX | in | the bench's reference current (10 uA in the lane's bench, halswing/lane.py), biasing the data and the clock rx_amp |
| vddd | both | supply | the data bit's blocks on both chiplets, 0.7 V +-5 % |
| vddc | both | supply | the clock path's blocks on both chiplets, the same supply as vddd, metered apart |
| vss | both | ground | ground |

### Modes, registers and training

Modes: mission, reference and idle (register CTRL). The register block (rtl/hs_regs.sv) is one 16-bit word an 8-bit
address on the 1 GHz word clock, read one word clock after the address; L is a line, 0..15 the data bits, 16 and 17
the clocks of groups 0 and 1. The reset values are as read after reset (tests/test_datasheet.py reads every address
in Icarus).

| address | register | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CTRL | R/W | write: bit 0 = 1 starts training (ignored while training), bits 5:4 mode (0 mission, 1 reference, 2 idle, 3 as idle); read: the mode in bits 5:4 | 0x0000 |
| 0x01 | STATUS | R | bit 0 busy, 1 done, 2 fail, 3 timed out; bits 7:4 the present step, 11:8 the step that timed out (1 CRX, 2 DRX, 3 DTX1, 4 CTX, 5 DTX2, 6 RXC, 7 ALIGN, 8 done); fail is set by any bit of RXFAIL, TXFAIL, CKFAIL or RCFAIL | 0x0000 |
| 0x02 | RXFAIL | R | bit L: data line L's receiver sweep never turned | 0x0000 |
| 0x03 | TXFAIL | R | bit L: data line L had no passing transmitter code | 0x0000 |
| 0x04 | CKFAIL | R | bits 1:0 the clocks whose receiver sweep never turned, bits 3:2 the clocks with no passing code | 0x0000 |
| 0x05 | TOMASK | R | bit L: data line L's word alignment timed out | 0x0000 |
| 0x06 | CYCLES | R | word clocks from the start of training to done (saturating at 0xFFFF) | 0x0000 |
| 0x07 | ALIGNED | R | bit L: data line L is aligned | 0x0000 |
| 0x08 | CKTRY | R | the first data transmitter sweep (DTX1) per group: bits 3:0 group 0's clock transmitter code in its last try, 7:4 that try (0 = the start code); bits 11:8, 15:12 group 1's | 0x0808 |
| 0x09 | RCFAIL | R | bit L: data line L had no error-free receiver code in the receiver centring (RXC) | 0x0000 |
| 0x40 + 4L | CODES | R | line L = 0..17 (16, 17 the clocks): bits 3:0 tx code, 7:4 rx code, 11:8 the window's low edge, 15:12 its high edge, as trained | 0x0068 |
| 0x41 + 4L | ERR | R | bits 12:0 the error register (bit k = code k had errors), bits 15:13 the bit slip (data lines) | 0x0000 |
| 0x42 + 4L | FORCE | R/W | bit 15 force, bits 3:0 the forced tx code, 7:4 the forced rx code (written above 12: 12); while force is set the line's codes are the forced ones, training or not | 0x0068 |
| 0x43 + 4L | MARGIN | R | data lines (the clocks' read 0): bits 1:0 the margin level of the window DTX2 kept the code from (3 error-free also at rx-2 and rx+2, 2 at rx-1 and rx+1, 1 at rx only, 0 none), 7:4 that window's low edge, 11:8 its high edge | 0x0000 |
| 0x90 + L | RXWIN | R | data lines L = 0..15, the receiver centring (RXC): bits 3:0 the low edge, 7:4 the high edge of the widest run of error-free receiver codes, bit 8 = 1 a run was found, bits 15:12 the receiver code before RXC | 0x6000 |
| other | - | R | read 0 | 0x0000 |

The sequencer (rtl/hs_sequencer.sv) trains all 16 data lines and both clocks, every line of a step in lockstep on
one shared code, each step with its own time-out (a step that outlasts it sets timed out and ends training; a step
whose sweep finds no code sets its lines' fail bits and the fail flag):
1. CRX: the clock receivers' thermometer sweep against vmid (the clock transmitters in reference mode), read through
   ck_mon, from code 12 down to the first code whose output is 1.
2. DRX: the data receivers' sweep against vmid (the data transmitters in reference mode, the forwarded clock
   running), read through the flops, each code the majority of seven words.
3. DTX1: the data transmitters' sweep, codes 0 to 12, a settle wait of 64 words and a PRBS7 check per code; the kept
   code is the middle of the widest error-free run. A group with no passing bit tries again with its clock's
   transmitter at the next code of 8, 7, 9, 6, 10.
4. CTX: the clocks' transmitter sweep, each code checked by the PRBS7 of its group's bits (256 words a code).
5. DTX2: the data transmitters' sweep again at the clocks' trained codes, each code checked at the trained receiver
   code and, for the lines that pass, at rx-1, rx+1, rx-2, rx+2; the kept code is the middle of the widest window at
   the highest margin level found (register MARGIN).
6. RXC: the data receivers' centring: every line at its trained transmitter code, one shared receiver code swept 0 to
   12 under PRBS7; each line keeps the middle of its widest error-free run of receiver codes (register RXWIN), a line
   with none keeps its code and sets its RCFAIL bit.
7. ALIGN: the framing word 0x0F; each line's bit-slip search (four matching words in a row).
Then done (STATUS bit 1), with fail (bit 2) if any fail bit is set. The transmitters start at code 8, the receivers
at code 6 (the reset values of CODES). Modes (CTRL bits 5:4): mission (the core's words at the trained codes),
reference (the data transmitters' enref set, the data held still, the clocks running), idle (the data held still,
the trained codes and word boundaries kept: mission resumes without training again).

Its time to trained codes at each corner (row training_time, and the codes of bit 0 and its clock that the lane
then ran at):

| corner | training time (us), row training_time | trained codes of bit 0 tx / rx | its clock's tx / rx | training | source |
|---|---|---|---|---|---|
| tt | 5.987 | 8 / 7 | 7 / 5 | trained | logic on the model (bench model) |
| ss | - | - / - | - / - | - | logic on the model (bench model) |
| ff | - | - / - | - / - | - | logic on the model (bench model) |

## 2. Every row of the specification

Every row at every corner, with wire loads as estimated and with every one of them doubled (wires x2), as
`scripts/results_table.py` makes it from the run's spec/values.csv (signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json); the limits are the
specification's (the locked limits file). A "-" is a place where the row does not run or the run gave no value
(section 7 lists the run's misses).

| row | limit | unit | tt | ss | ff | tt wires x2 | ss wires x2 | ff wires x2 | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | bits | - | - | - | - | - | - | transistors |
| prbs_corners | <= 0 | bits | - | - | - | - | - | - | transistors |
| prbs_bits | >= 383 | bits | - | - | - | - | - | - | transistors |
| rx_swing | 80 to 170 | mV | - | - | - | - | - | - | transistors |
| eye_width | >= 0.5 | UI | - | - | - | - | - | - | transistors |
| energy | <= 0.5 | pJ/bit | - | - | - | - | - | - | transistors |
| energy_stretch (stretch) | <= 0.3 | pJ/bit | - | - | - | - | - | - | transistors |
| full_swing_energy (stretch) | printed | pJ/bit | - | - | - | - | - | - | transistors |
| model_height_agree | <= 20 | % | - | - | - | - | - | - | model against transistors |
| model_width_agree | <= 20 | % | - | - | - | - | - | - | model against transistors |
| prbs_wire2x | <= 0 | bits | - | - | - | - | - | - | transistors |
| prbs_bits_wire2x | >= 383 | bits | - | - | - | - | - | - | transistors |
| rx_swing_wire2x | 80 to 170 | mV | - | - | - | - | - | - | transistors |
| eye_width_wire2x | >= 0.5 | UI | - | - | - | - | - | - | transistors |
| energy_wire2x | <= 0.5 | pJ/bit | - | - | - | - | - | - | transistors |
| rx_trim_offset | -15 to 15 | mV | - | - | - | - | - | - | transistors |
| rx_trim_seeds | >= 30 | seeds | - | - | - | - | - | - | transistors |
| rx_pretrim_offset (stretch) | printed | mV | - | - | - | - | - | - | transistors |
| tx_trim_up | >= 150 | mV | - | - | - | - | - | - | transistors |
| tx_trim_down | >= 150 | mV | - | - | - | - | - | - | transistors |
| channel_loss | 1.9 to 2.1 | dB | - | - | - | - | - | - | channel ladder in ngspice |
| channel_fit | <= 0.25 | dB | - | - | - | - | - | - | channel ladder in ngspice |
| channel_pulse | <= 5 | % | - | - | - | - | - | - | channel ladder in ngspice |
| channel_cap_ground | 0.36 to 0.44 | pF | - | - | - | - | - | - | channel ladder in ngspice |
| channel_cap_neighbour | 0.054 to 0.066 | pF | - | - | - | - | - | - | channel ladder in ngspice |
| stat_eye_width | >= 0.3 | UI | 0.7549 | - | - | - | - | - | model |
| training_time | <= 10 | us | 5.987 | - | - | - | - | - | model |
| tx_window (stretch) | >= 3 | codes | 2 | - | - | - | - | - | model |
| logic_bench | <= 0 | checks | - | - | - | - | - | - | logic (Icarus) |
| logic_cases | >= 5 | cases | - | - | - | - | - | - | logic (Icarus) |
| logic_reset | <= 0 | bits | - | - | - | - | - | - | logic (Icarus) |
| logic_reset_outputs | >= 128 | bits | - | - | - | - | - | - | logic (Icarus) |
| flow_setup_slow | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_hold_slow | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_setup_fast | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_hold_fast | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_route | <= 0 | violations | - | - | - | - | - | - | the logic's flow (not built) |

Sources: "transistors" is ngspice on the schematic netlists of the leaves (xschem) and the levels above (hand-written SPICE) with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and the floorplan's wire loads (no layout exists, so nothing is extracted); "model" is halswing/model.py on block figures that the same bench simulated in transistors at that corner; "logic" is the RTL in Icarus (cocotb); "the logic's flow" is the kit's OpenROAD flow; "channel ladder" is the fitted RC ladder of the channel's scikit-rf model, in ngspice.

## 3. Sampling margins (transistors, bench lane)

Where each flop takes its bit in the transistor lane, at vdd/2 on every node (the flop's own offset not counted),
over the checked bits of every segment of bench lane at each corner and wire scale (signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json): the high time of
the sampling clock and the least time from the data's last crossing to a sampling edge (after) and from the edge
to the data's next crossing (before), for the flop on ck and the flop on ckb.

| figure (ps unless a count) | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| ck_high_mean_ps: ck's high time, mean over the checked windows | - | - | - | - | - | - |
| ck_high_min_ps: ck's high time, least | - | - | - | - | - | - |
| ck_high_max_ps: ck's high time, greatest | - | - | - | - | - | - |
| ck_flop_after_ps: ck flop: least time from the data's last crossing to a sampling edge | - | - | - | - | - | - |
| ck_flop_before_ps: ck flop: least time from a sampling edge to the data's next crossing | - | - | - | - | - | - |
| ckb_flop_after_ps: ckb flop: least time from the data's last crossing to a sampling edge | - | - | - | - | - | - |
| ckb_flop_before_ps: ckb flop: least time from a sampling edge to the data's next crossing | - | - | - | - | - | - |
| ckb_high_mean_ps: ckb's high time, mean | - | - | - | - | - | - |
| ckb_high_min_ps: ckb's high time, least | - | - | - | - | - | - |
| ckb_high_max_ps: ckb's high time, greatest | - | - | - | - | - | - |
| ck_flop_edges: ck's sampling edges counted | - | - | - | - | - | - |
| ckb_flop_edges: ckb's sampling edges counted | - | - | - | - | - | - |
| ck_missing_pulses: ck pulses missing in the windows | - | - | - | - | - | - |
| ckb_missing_pulses: ckb pulses missing in the windows | - | - | - | - | - | - |

## 4. Energy a bit (transistors, bench lane at tt)

Each block's share of the energy a bit, from a meter in its supply (the clock path's blocks counted an eighth, as
in the row energy), over the checked bits, as `scripts/wire_moves.py` splits it (signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json):

The energy by block: - (bench lane's energy_*_fj at tt are missing from the run).

| at tt, wires as estimated | pJ/bit |
|---|---|
| the lane: one data bit plus an eighth of the clock path (row energy) | - |
| of which the data bit (vddd) | - |
| of which an eighth of the clock path (vddc / 8) | - |
| a full-swing inverter on the same channel (row full_swing_energy) | - |
| the lane against it | - |

The full-swing figure is computed, not simulated (halswing/lane.py, measure_segments): C_line x vdd^2 x N_rise / N_bits, where C_line is the data line's whole capacitance, the trace's capacitance to ground and to both neighbours (read from the generated channel netlist) and the two 150 fF bumps, times cap_scale (- in this run), vdd the corner's supply (0.7 V at tt), and N_rise the rising transitions among the N_bits checked bits of the lane's pattern (each a charge of C_line from 0 to vdd, drawn from the supply as C vdd^2).

## 5. What the model assumes; aperture and latency

The model (halswing/model.py) adds a Gaussian noise at the receiver's input at each decision and a Gaussian jitter
on each decision instant; the statistical eye counts both at 1e-12, and the long runs draw them from fixed seeds
(signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| receiver's input-referred noise, rms (mV; Gaussian, from .noise of rx_amp) | 0.1904 | - | - | block simulations (transistors) at the corner, as the model takes them (bench model) |
| clock path's random jitter, rms (ps; that noise over the clock line's slope) | 0.06905 | - | - | block simulations (transistors) at the corner, as the model takes them (bench model) |
| the flop's aperture (ps): the larger direction's setup + hold | 5.973 | - | - | block simulations (transistors) at the corner, as the model takes them (bench model) |
| the flop's setup (ps) | 7.687 | - | - | block simulations (transistors) at the corner, as the model takes them (bench model) |
| the flop's hold (ps) | 7.687 | - | - | block simulations (transistors) at the corner, as the model takes them (bench model) |
| latency from the first checked bit's mux window to its rxd sample (ps) | - | - | - | transistors (bench lane) |
| the model's long run: errors in bits (PRBS7 through each of the 16 bits) | 0 in 1.6e+06 | - in - | - in - | model (an estimate, with the noise and jitter above) |

A short transistor run proves no low error rate: the lane checks 383 bits a corner; a rate from the model is an
estimate with the noise and jitter above.

## 6. Plots

![channel loss](channel_loss.png)

The channel's loss, |S21| of the scikit-rf model and of its fitted ladder, DC to 16 GHz: made by `scripts/make_channel.py --plot docs/channel_loss.png` from halswing/channel.py (the channel model, not this run; the ladder's figures of this run are the channel rows of section 2).

- eye at the receiver bump: - (not in this run; listed below)

- eye at the flop input: - (not in this run; listed below)

![bathtub of bit 0 (model)](bathtub.png)

The bathtub of bit 0: the statistical eye's bit error rate against the instant at the receiver bump, the larger of the two flops' (dotted: their decision instants), at the codes the logic trained it to, from halswing.model on the run's params.json of bench model at each corner (model; signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json); the eye width printed is less the flop's aperture and the front end's delay spread.

![margin scans (model)](margin_scan.png)

Bench model's margin scans (its margin_scan.png at each corner): the statistical eye width at 1e-12 of bit 0 and of the worst bit against an offset of the receiver's threshold (model; signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json).

![training trace (logic on the model)](training_trace.png)

The training's trace: the code each of bit 0's and its group's clock's transmitter and receiver left, against the time of the logic's run, and the error words that a code's PRBS7 check counted (the transmitter sweeps DTX1, CTX, DTX2 and the receiver centring RXC; a clock's count is its group's sum), from halswing.training's trace in bench model's training/training.json at each corner (logic on the model; signoff sim of bench model at tt alone (--out build/signoff/d_model) on commit 45f5215, 2026-12-19: no other bench or corner, no report.json).

- the logic's layout: - (docs/layout.png is absent)

## 7. What was not run, and what is missed

This folder is a `signoff sim` run's: it has no report.json, so no verdict and no check's items are shown here (--no-report).

Benches that a row reads and that left no folder in this run (not run): channel, flow, lane, logic, rx_trim, tx_trim. Not run by the sign-off at all: the block benches (`make blocks`, the figures in the leaves' texts) and the longer sweeps of the make targets.

Open items (signoff/pending, as the tree holds it):

- `halswing:spec:model_width_agree`: at ss the model's flop-input eye is 22.8 % wider than the transistor lane's (CI's run of 5f2fd64, bench lane at ss: lane 0.699 UI) at the codes trained on the model (tx 8 / rx 3). Tried: the finite-speed front end (80.7 % -> 60.4 % with the receiver centring), the flop's per-direction flips, the level copies' bias from a whole PRBS7 period (60.4 % -> 27.6 %), rx_amp's main inverter at 10 n / 14 p (27.9 % on the floorplan's loads -> 22.8 %, the lane's eye 0.580 -> 0.699 UI). Analysis: the transistors' threshold crossings spread wider than the model's on the same bits; the model's edge responses are isolated edges over 1 ns, so a driver whose pulses depend on the edges before them, and any settling beyond 1 ns, are not in it. Next: edge responses fitted in context (from a PRBS run) and over a longer window
- `halswing:spec:prbs_wire2x`: at ss with every wire load doubled none of the 383 bits comes through: the logic's training on the model ended with its fail flag (no error-free transmitter code on lines 0, 3, 6 and 7, bit 0 among them), and at the codes it ended with (tx 8 / rx 4, clock 6 / 3) the clock line sits at 308.4 mV against its receiver's 328.5 mV, too far below it for the clock's crossings to stay near 50 % duty (its line swings about 90 mV) (CI's run of 5f2fd64; the training at 7 n / 10 p did not fail). Best figure 0 errors with the clock receiver set to code 2 by hand (not the logic's code; scratch rerun of the run's decks at 7 n / 10 p), else 4 (CI run of 28e59e4). Three attempts this step: the floorplan's loads (13 errors, flop-input eye 0.478 UI), rx_clkbuf's last pull-ups at 80 fins (6 errors), rx_amp's main inverter at 10 n / 14 p (the data's eye, see eye_width_wire2x; the clock trained one code lower and failed). Analysis: the forwarded clock's duty cycle follows its receiver's offset from the clock line's level (at 7 n / 10 p: code 4, 11 mV off, ck high 83.5 ps for 125, the ck flop sampling 29 ps after the data eye's middle); the logic trims the clock receiver against vmid and picks the clock's transmitter code on the model, whose clock stays balanced where the transistors' is not. Next: a centring step for the clocks' receivers in the sequencer, on a model whose clock duty follows the level and the code. tt and ff pass
- `halswing:spec:prbs_bits_wire2x`: at ss with every wire load doubled no bit is compared (0 of 383): the outputs carry no alignment of the bits when the clock fails (see prbs_wire2x), so the bench counts them as errors and none as checked
- `halswing:spec:eye_width_wire2x`: at ss with every wire load doubled the flop-input eye is 0.190 UI with the failing clock (see prbs_wire2x); the data path alone: 0.478 UI at 7 n / 10 p (bump 0.731, amplifier output 0.608, restore output 0.519 UI), and block_rx_sizes puts the flop input at 0.604 UI for 10 n / 14 p against 0.320 for 7 n / 10 p on its heavier line. tt and ff pass
- `halswing:spec:flow_setup_slow`: the logic's OpenROAD flow is not written yet
- `halswing:spec:flow_hold_slow`: the logic's OpenROAD flow is not written yet
- `halswing:spec:flow_setup_fast`: the logic's OpenROAD flow is not written yet
- `halswing:spec:flow_hold_fast`: the logic's OpenROAD flow is not written yet
- `halswing:spec:flow_route`: the logic's OpenROAD flow is not written yet
- `flow`: the logic's stock OpenROAD flow script is not written yet
- `fault_layout`: the layout fault (in the logic's routed layout) is not planted yet

Figures this datasheet asked the run for and did not find (each printed "-" above; RUN is the run's folder):

- bench lane's log at tt: RUN/spec/lane/tt/command.log is absent
- bench lane's log at ss: RUN/spec/lane/ss/command.log is absent
- bench lane's log at ff: RUN/spec/lane/ff/command.log is absent
- eye at the bump at tt: RUN/spec/lane/tt holds no segment folder
- eye at the bump at ss: RUN/spec/lane/ss holds no segment folder
- eye at the bump at ff: RUN/spec/lane/ff holds no segment folder
- plot eye_bump.png: no lane waveform in the run
- eye at the flop at tt: RUN/spec/lane/tt holds no segment folder
- eye at the flop at ss: RUN/spec/lane/ss holds no segment folder
- eye at the flop at ff: RUN/spec/lane/ff holds no segment folder
- plot eye_flop.png: no lane waveform in the run
- the bathtub of bit 0 at ss: RUN/spec/model/ss/params.json or RUN/spec/model/ss/training.json is absent
- bench model's margin_scan.png at ss: absent
- the bathtub of bit 0 at ff: RUN/spec/model/ff/params.json or RUN/spec/model/ff/training.json is absent
- bench model's margin_scan.png at ff: absent
- the training's trace at ss: RUN/spec/model/ss/training/training.json is absent
- the training's trace at ff: RUN/spec/model/ff/training/training.json is absent
- row training_time at ss: no figure in values.csv
- bench model's log at ss: RUN/spec/model/ss/command.log is absent
- row training_time at ff: no figure in values.csv
- bench model's log at ff: RUN/spec/model/ff/command.log is absent
- bench lane's log at tt, wires x2: RUN/spec/lane/tt_wire_scale_2.0/command.log is absent
- bench lane's log at ss, wires x2: RUN/spec/lane/ss_wire_scale_2.0/command.log is absent
- bench lane's log at ff, wires x2: RUN/spec/lane/ff_wire_scale_2.0/command.log is absent
- the energy by block at tt: RUN/spec/lane/tt/command.log is missing
- the logic's layout: docs/layout.png is absent
