# halswing: datasheet

Made by `scripts/datasheet.py` from the folder of one run: **the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)**. Every figure below is from that run
unless it says otherwise, and each names its source: transistors, model, logic (Icarus) or the logic's flow.
A "-" is a figure that the run does not hold; the last section lists each one.

## 1. What it is

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit, between two chiplets on a passive
silicon interposer (a 2 mm trace, a micro-bump with 150 fF of pad and ESD at each end), on the ASAP7 FinFET models.
One data bit and its forwarded 4 GHz clock are transistors (halswing_slice: tx_mux4, tx_pulse, tx_drive, tx_keeper,
tx_rstring on the transmit side; rx_amp, rx_restore, rx_databuf, rx_clkbuf, two rx_saff, rx_div2, two rx_demux2 on the receive
side; the clock through replicas of the same driver and amplifier). The 16-bit bus, two groups of eight bits each
with its forwarded clock, is SystemVerilog logic (rtl/: serialisers, deserialisers with word alignment, PRBS7,
registers, the training sequencer) and a Python model built from block simulations at each corner
(halswing/model.py). The line rests near mid-supply and swings by about a hundred millivolts (row rx_swing in
section 2 holds this run's figure at every corner). No layout exists: every transistor figure is from the schematic
netlists with estimated wire loads.

Supplies: each chiplet has its own, 0.7 V +-5 %, reached through a network of its own (section 3), each split in two
rails, vddd_t / vddd_r for the data bit's blocks and vddc_t / vddc_r for the clock path's, so that energy a bit =
(E(vddd_t + vddd_r) + E(vddc_t + vddc_r) / 8) / bits, each metered at the slice's port (the network's own loss is
not the slice's); the receivers' reference is forwarded from the transmitter's string (iref is the receive
chiplet's reference current). Temperature 0 to 100 C. The corners of every bench (the specification's, from the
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
| txd0..txd3 | TX | in | the four 2 GHz quarter-rate bits of the data line from the logic's 8:4 serialiser (halswing_top's txd), to tx_mux4; the four change together (hs_serialiser's one register on clk2), and the change must reach tx_mux4 at ph0's rising edge, where cell 0's window opens: inside a window it cuts that window's bit, and at another window's opening the bits leave out of order. Bench lane drives each txd_i 1.5 UI before its own window instead; the tolerance about ph0's edge is not measured |
| ph0..ph3 | TX | in | the four 2 GHz quarter-rate phases, 0/90/180/270 degrees (from the bench) |
| txclk | TX | in | the 4 GHz half-rate clock in quadrature to the data (from the bench), into the clock's replica driver |
| dtc0..dtc11 | TX | in | the data transmitter's trim code c0..c11 (thermometer, tx_drive), halswing_top's dtc |
| ctc0..ctc11 | TX | in | the clock transmitter's trim code c0..c11, halswing_top's ctc |
| enref | TX | in | reference mode: 1 holds both pads at vmid through tx_keeper (the data and the clock transmitter; the logic drives enref_d and enref_c per group) |
| txpad | TX | out | the data line's transmit bump |
| txcpad | TX | out | the forwarded clock's transmit bump |
| txrpad | TX | out | the forwarded reference's transmit bump: the group string's vmid (no current at DC) |
| rxpad | RX | in | the data line's receive bump |
| rxcpad | RX | in | the forwarded clock's receive bump |
| rxrpad | RX | in | the forwarded reference's receive bump, into rx_vref's low pass (vref for the group's nine receivers) |
| drc0..drc11 | RX | in | the data receiver's threshold trim code c0..c11 (thermometer, rx_amp), halswing_top's drc |
| crc0..crc11 | RX | in | the clock receiver's threshold trim code c0..c11, halswing_top's crc |
| rxd0..rxd3 | RX | out | the four 2 GHz bits from the two rx_demux2 to the logic's 4:8 deserialiser (halswing_top's rxd); they change at four instants a UI apart, rxd0 first after rxck2's rising edge and rxd3 last, and hold one frame together only around rxck2's rising edge. How far the deserialiser's edge may sit from it is not measured; with every wire load doubled at ss, rxck2's own edge falls among their changes |
| rxck2 | RX | out | the received clock divided by two (rx_div2, 2 GHz), the clock of hs_deserialiser's 2 GHz flops: they take rxd0..3 on its rising edge (the logic's one-top model runs them on clk2) |
| sh1..sh3, sh5..sh8 | TX | out | the group's string's vhi on the taps' spine at the group's other columns (column K: shK; the data bit is column 0, the clock column 4), for those lines' keepers |
| sm1..sm3, sm5..sm8 | TX | out | the same for vmid |
| sl1..sl3, sl5..sl8 | TX | out | the same for vlo |
| iref | RX | in | the bench's reference current (10 uA in the lane's bench, benches/lib/iref.sp), half of it into each of the data and the clock rx_amp, whose bias generator sets its current from it |
| vddd_t | TX | supply | the data bit's blocks on the transmit chiplet, 0.7 V +-5 % at the die |
| vddc_t | TX | supply | the clock path's blocks and the group's string on the transmit chiplet, the same supply as vddd_t, metered apart |
| vss_t | TX | ground | the transmit chiplet's ground |
| vddd_r | RX | supply | the data bit's blocks on the receive chiplet, 0.7 V +-5 % at the die |
| vddc_r | RX | supply | the clock path's blocks on the receive chiplet, the same supply as vddd_r, metered apart |
| vss_r | RX | ground | the receive chiplet's ground |

### Modes, registers and training

Modes: mission, reference and idle (register CTRL). The register block (rtl/hs_regs.sv) is one 16-bit word an 8-bit
address on the 1 GHz word clock, read one word clock after the address; L is a line, 0..15 the data bits, 16 and 17
the clocks of groups 0 and 1. The reset values are as read after reset (tests/test_datasheet.py reads every address
in Icarus).

| address | register | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CTRL | R/W | write: bit 0 = 1 starts training (ignored while training), bits 5:4 mode (0 mission, 1 reference, 2 idle, 3 as idle); read: the mode in bits 5:4 | 0x0000 |
| 0x01 | STATUS | R | bit 0 busy, 1 done, 2 fail, 3 timed out; bits 7:4 the present step, 11:8 the step that timed out (1 CRX, 2 DRX, 3 DTX1, 4 CTX, 9 CKC, 5 DTX2, 6 RXC, 7 ALIGN, 8 done, in that order); fail is set by any bit of RXFAIL, TXFAIL, CKFAIL or RCFAIL | 0x0000 |
| 0x02 | RXFAIL | R | bit L: data line L's receiver sweep never turned | 0x0000 |
| 0x03 | TXFAIL | R | bit L: data line L had no passing transmitter code | 0x0000 |
| 0x04 | CKFAIL | R | bits 1:0 the clocks whose receiver sweep never turned, bits 3:2 the clocks with no passing code, bits 5:4 the clocks with no error-free receiver code in the clock centring (CKC) | 0x0000 |
| 0x05 | TOMASK | R | bit L: data line L's word alignment timed out | 0x0000 |
| 0x06 | CYCLES | R | word clocks from the start of training to done (saturating at 0xFFFF) | 0x0000 |
| 0x07 | ALIGNED | R | bit L: data line L is aligned | 0x0000 |
| 0x08 | CKTRY | R | the first data transmitter sweep (DTX1) per group: bits 3:0 group 0's clock transmitter code in its last try, 7:4 that try (0 = the start code); bits 11:8, 15:12 group 1's | 0x0808 |
| 0x09 | RCFAIL | R | bit L: data line L had no error-free receiver code in the receiver centring (RXC) | 0x0000 |
| 0x0A + G | CKWIN | R | groups G = 0, 1 (clock line 16 + G), the clock centring (CKC), its first sweep (the clock transmitter at CTX's code): bits 3:0 the low edge, 7:4 the high edge of the widest run of clock receiver codes at which the group's bits were error-free, bit 8 = 1 a run was found; bit 9 = 1 the second sweep ran (the run reached one end of the codes), bit 10 = 1 it ran one clock transmitter code above CTX's (0: below), bit 11 = 1 its run was kept; bits 15:12 the clock receiver's code before CKC (CRX's) | 0x6000 |
| 0x0C + G | CKWIN2 | R | groups G = 0, 1, CKC's second sweep: bits 3:0 the low edge, 7:4 the high edge of its widest run, bit 8 = 1 a run was found (0 where it did not run); bits 15:12 the clock transmitter code CTX kept | 0x8000 |
| 0x40 + 4L | CODES | R | line L = 0..17 (16, 17 the clocks): bits 3:0 tx code, 7:4 rx code, 11:8 the window's low edge, 15:12 its high edge, as trained | 0x0068 |
| 0x41 + 4L | ERR | R | bits 12:0 the error register (bit k = code k had errors), bits 15:13 the bit slip (data lines) | 0x0000 |
| 0x42 + 4L | FORCE | R/W | bit 15 force, bits 3:0 the forced tx code, 7:4 the forced rx code (written above 12: 12); while force is set the line's codes are the forced ones, training or not | 0x0068 |
| 0x43 + 4L | MARGIN | R | data lines (the clocks' read 0): bits 1:0 the margin level of the window DTX2 kept the code from (3 error-free also at rx-2 and rx+2, 2 at rx-1 and rx+1, 1 at rx only, 0 none), 7:4 that window's low edge, 11:8 its high edge | 0x0000 |
| 0x90 + L | RXWIN | R | data lines L = 0..15, the receiver centring (RXC): bits 3:0 the low edge, 7:4 the high edge of the widest run of error-free receiver codes, bit 8 = 1 a run was found, bits 15:12 the receiver code before RXC | 0x6000 |
| 0xA0 + L | RXSTR | R | data lines L = 0..15, RXC's stress checks: bits 3:0 the low edge, 7:4 the high edge of the widest run of passing receiver codes at the least stress count (the error words of the code's two checks with the group's clock receiver one code below and one above its kept CKC window; the rx code is the run's middle), bit 8 as RXWIN's; bits 15:9 that least count | 0x0000 |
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
5. CKC: the clocks' centring: each clock receiver's code swept 0 to 12 under PRBS7 on its group's bits (32 words a
   code), the run of codes at which the whole group is error-free (register CKWIN); a group whose run reaches one
   end of the codes sweeps again with its clock transmitter one code inwards (register CKWIN2) and keeps that run
   and code where its middle has more passing codes on its poorer side. Each clock keeps the middle of its kept run
   (of two middle codes the lower, the upper where the run reaches code 12); a clock with none keeps its code of
   CRX and sets its CKFAIL bit (4 + G).
6. DTX2: the data transmitters' sweep again at the clocks' trained codes, each code checked at the trained receiver
   code and, for the lines that pass, at rx-1, rx+1, rx-2, rx+2; the kept code is the middle of the widest window at
   the highest margin level found (register MARGIN).
7. RXC: the data receivers' centring: every line at its trained transmitter code, one shared receiver code swept 0 to
   12 under PRBS7, each line's widest error-free run of receiver codes (register RXWIN); each code that some line
   passes is checked twice more, each group's clock receiver one code below and then one above its kept CKC window
   (the sampling instants pushed towards the bits' eye edges), and the error words of both checks are the code's
   stress count; each line keeps the middle of its widest run of passing codes at its least count (register RXSTR;
   the lower of two middle codes, the upper where the run reaches code 12); a line with no run keeps its code and
   sets its RCFAIL bit.
8. ALIGN: the framing word 0x0F; each line's bit-slip search (four matching words in a row).
Then done (STATUS bit 1), with fail (bit 2) if any fail bit is set. The transmitters start at code 8, the receivers
at code 6 (the reset values of CODES). Modes (CTRL bits 5:4): mission (the core's words at the trained codes),
reference (the data transmitters' enref set, the data held still, the clocks running), idle (the data held still,
the trained codes and word boundaries kept: mission resumes without training again).

Its time to trained codes at each corner (row training_time, and the codes of bit 0 and its clock that the lane
then ran at):

| corner | training time (us), row training_time | trained codes of bit 0 tx / rx | its clock's tx / rx | training | source |
|---|---|---|---|---|---|
| tt | 7.925 | 8 / 7 | 8 / 6 | trained | logic on the model (bench model) |
| ss | 7.099 | 8 / 3 | 9 / 7 | trained | logic on the model (bench model) |
| ff | 7.111 | 7 / 5 | 8 / 4 | trained | logic on the model (bench model) |
| tt, wires x2 | 7.584 | 7 / 5 | 7 / 5 | trained | logic on the model (bench lane's training) |
| ss, wires x2 | 7.597 | 7 / 1 | 8 / 6 | trained | logic on the model (bench lane's training) |
| ff, wires x2 | 7.871 | 6 / 5 | 6 / 6 | trained | logic on the model (bench lane's training) |

## 2. Every row of the specification

Every row at every corner, with wire loads as estimated and with every one of them doubled (wires x2), as
`scripts/results_table.py` makes it from the run's spec/values.csv (the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)); the limits are the
specification's (the locked limits file). A "-" is a place where the row does not run or the run gave no value
(section 7 lists the run's misses).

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

What bench lane's figures at ss with every wire load doubled stand for: section 3, after the sampling margins.

Sources: "transistors" is ngspice on the schematic netlists of the leaves (xschem) and the levels above (SPICE written as text) with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and the floorplan's wire loads (no layout exists, so nothing is extracted); "model" is halswing/model.py on block figures that the same bench simulated in transistors at that corner; "logic" is the RTL in Icarus (cocotb); "the logic's flow" is the kit's OpenROAD flow; "channel ladder" is the fitted RC ladder of the channel's scikit-rf model, in ngspice.

## 3. Sampling margins (transistors, bench lane)

Where each flop takes its bit in the transistor lane, at vdd/2 on every node (the flop's own offset not counted),
over the checked bits of every segment of bench lane at each corner and wire scale (the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)): the high time of
the sampling clock and the least time from the data's last crossing to a sampling edge (after) and from the edge
to the data's next crossing (before), for the flop on ck and the flop on ckb.

| figure (ps unless a count) | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| ck_high_mean_ps: ck's high time, mean over the checked windows | 130.6 | 129.3 | 139.8 | 124.2 | 119.4 | 126.4 |
| ck_high_min_ps: ck's high time, least | 125 | 116.1 | 135.2 | 116.5 | 100.8 | 122.7 |
| ck_high_max_ps: ck's high time, greatest | 136.9 | 142.3 | 145.2 | 131.7 | 137.2 | 130.4 |
| ck_flop_after_ps: ck flop: least time from the data's last crossing to a sampling edge | 50.56 | 45.08 | 48.31 | 59.52 | 43.39 | 61.52 |
| ck_flop_before_ps: ck flop: least time from a sampling edge to the data's next crossing | 59.28 | 53.45 | 65.58 | 50.99 | 21.48 | 53.55 |
| ckb_flop_after_ps: ckb flop: least time from the data's last crossing to a sampling edge | 57.08 | 49.34 | 63.52 | 57.64 | 36.7 | 61.63 |
| ckb_flop_before_ps: ckb flop: least time from a sampling edge to the data's next crossing | 53.61 | 50.11 | 48.64 | 49.84 | 32.2 | 50.79 |
| least_margin_ps: the least of the four flop margins above | 50.56 | 45.08 | 48.31 | 49.84 | 21.48 | 50.79 |
| ckb_high_mean_ps: ckb's high time, mean | 118.5 | 118.7 | 109.7 | 123.9 | 125.4 | 122.8 |
| ckb_high_min_ps: ckb's high time, least | 112.3 | 104.7 | 105.4 | 116.1 | 106 | 118.6 |
| ckb_high_max_ps: ckb's high time, greatest | 124.2 | 131.4 | 114.3 | 131.1 | 143.5 | 127.2 |
| ck_flop_edges: ck's sampling edges counted | 192 | 192 | 192 | 192 | 192 | 192 |
| ckb_flop_edges: ckb's sampling edges counted | 191 | 191 | 191 | 191 | 191 | 191 |
| ck_missing_pulses: ck pulses missing in the windows | 0 | 0 | 0 | 0 | 0 | 0 |
| ckb_missing_pulses: ckb pulses missing in the windows | 0 | 0 | 0 | 0 | 0 | 0 |

At ss with every wire load doubled, at the codes this run trained there (data 7 / 1, clock 8 / 6), the lane sits at the edge of error: runs of the whole slice at those codes from a supply ramp (transistors, not among the project's benches) left a flop-input eye under 0.5 UI with every transmit stimulus tried, the serialiser's four bits loaded at once among them, and with bench lane's neighbour edges and phases took bits wrong; the 0 of 383 bits wrong, the flop-input eye of 0.5496 UI and the least sampling margin of 21.48 ps are bench lane's stimulus alone.

The model against the lane at every place, on the same bits, codes and neighbour patterns (bench lane; the model's
figure from block simulations on the transistors, the lane's from the transistors):

| figure | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| the model's flop-input eye width against the lane's (%) | 1.646 | 3.965 | 1.73 | 6.464 | 10.54 | 2.139 |
| the lane's flop-input eye (UI) | 0.9167 | 0.8099 | 0.9255 | 0.9093 | 0.5496 | 0.9271 |
| the data receiver's trained code | 7 | 3 | 5 | 5 | 1 | 5 |

### The group's clock spine

The six clock nets run from the clock's column (4) along the group on M6 to the eight data columns, an RC ladder of
20 um segments with each bit's clock pins at its tap (spice/halswing_slice.sp, rx_spine); the lane's data bit sits
at the far column 0. Each column's rising edge after the clock edge that the model's clock front end gives (the
group's load lumped at the root), from the block simulation that bench lane runs at each place (transistors, ps);
the model gives each data line its column's instant:

| column | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| ck, column 0 | 4.669 | 5.133 | 4.259 | 18.48 | 18.89 | 16.94 |
| ck, column 1 | 4.12 | 4.528 | 3.758 | 16.43 | 16.6 | 15.12 |
| ck, column 2 | 2.564 | 2.804 | 2.369 | 10.24 | 9.693 | 9.696 |
| ck, column 3 | -0.026 | -0.1095 | 0.0965 | -0.0365 | -1.909 | 0.817 |
| ck, column 4 (the root) | -2.989 | -3.889 | -2.207 | -7.688 | -12.13 | -5.095 |
| ck, column 5 | -0.0248 | -0.108 | 0.0974 | -0.0322 | -1.898 | 0.8188 |
| ck, column 6 | 2.569 | 2.808 | 2.373 | 10.25 | 9.715 | 9.703 |
| ck, column 7 | 4.124 | 4.527 | 3.763 | 16.44 | 16.62 | 15.12 |
| ck, column 8 | 4.661 | 5.121 | 4.249 | 18.46 | 18.89 | 16.9 |
| ck: skew across the eight data columns | 4.695 | 5.242 | 4.163 | 18.52 | 20.8 | 16.12 |
| ckb, column 0 | 4.682 | 5.161 | 4.267 | 18.71 | 19.9 | 16.98 |
| ckb, column 1 | 4.133 | 4.555 | 3.765 | 16.65 | 17.6 | 15.17 |
| ckb, column 2 | 2.581 | 2.833 | 2.377 | 10.46 | 10.68 | 9.743 |
| ckb, column 3 | 0.0119 | -0.0631 | 0.1287 | 0.1531 | -1.074 | 0.8745 |
| ckb, column 4 (the root) | -2.921 | -3.788 | -2.165 | -7.592 | -11.71 | -5.057 |
| ckb, column 5 | 0.0131 | -0.0615 | 0.1297 | 0.1562 | -1.068 | 0.8761 |
| ckb, column 6 | 2.586 | 2.836 | 2.382 | 10.47 | 10.7 | 9.75 |
| ckb, column 7 | 4.136 | 4.555 | 3.77 | 16.66 | 17.61 | 15.16 |
| ckb, column 8 | 4.673 | 5.147 | 4.256 | 18.68 | 19.88 | 16.94 |
| ckb: skew across the eight data columns | 4.67 | 5.224 | 4.138 | 18.56 | 20.97 | 16.11 |

### Each chiplet on its own supply network

Each chiplet's data and clock supplies and its ground reach the die from the bench through the package and
interposer, the group's supply micro-bumps and the on-die decoupling (benches/lib/supply.sp; its values and what each
rests on in its header and in docs/notes-supply.md). The rows' lane runs so at every place; its on-die supplies over
the checked bits:

| figure | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| transmit die's data supply, mean (mV) | 699.6 | 664.7 | 734.6 | 699.6 | 664.6 | 734.6 |
| transmit die's data supply, least (mV) | 695.8 | 661.6 | 730.6 | 695.5 | 661.3 | 730.4 |
| transmit die's data supply, greatest (mV) | 703.4 | 667.7 | 738.7 | 703.8 | 667.9 | 738.8 |
| transmit die's data supply, IR drop (mV) | 0.3516 | 0.3387 | 0.3662 | 0.3937 | 0.3855 | 0.4039 |
| transmit die's clock supply, mean (mV) | 699.7 | 664.7 | 734.7 | 699.7 | 664.7 | 734.7 |
| transmit die's clock supply, least (mV) | 695.8 | 661.3 | 730.4 | 695.4 | 660.8 | 729.9 |
| transmit die's clock supply, greatest (mV) | 702.9 | 667.6 | 738.5 | 703 | 667.9 | 738.7 |
| transmit die's clock supply, IR drop (mV) | 0.2757 | 0.2612 | 0.2946 | 0.3056 | 0.2936 | 0.3202 |
| receive die's data supply, mean (mV) | 699.9 | 664.8 | 734.9 | 699.8 | 664.8 | 734.8 |
| receive die's data supply, least (mV) | 697 | 661.7 | 730.9 | 694.9 | 659.3 | 728.3 |
| receive die's data supply, greatest (mV) | 702.5 | 667.7 | 737.9 | 704.4 | 670 | 739.5 |
| receive die's data supply, IR drop (mV) | 0.1458 | 0.1562 | 0.1499 | 0.2053 | 0.2294 | 0.2048 |
| receive die's clock supply, mean (mV) | 699.9 | 664.9 | 734.9 | 699.8 | 664.8 | 734.8 |
| receive die's clock supply, least (mV) | 699.1 | 664.2 | 734 | 698.7 | 663.8 | 733.5 |
| receive die's clock supply, greatest (mV) | 700.7 | 665.5 | 735.9 | 701 | 665.8 | 736.2 |
| receive die's clock supply, IR drop (mV) | 0.1321 | 0.1367 | 0.1327 | 0.2086 | 0.2132 | 0.2026 |

### The ripple lane (a figure, not a row)

Beside the rows' lane, bench lane runs the same deck with a sine of 14 mV peak on each chiplet's bench supply at the
band's worst frequency for the model's budget eye, the two chiplets in opposite phase, and 0.5 ps rms of random
jitter on every bench edge from a fixed seed (transistors; the model's budget eye beside it is the model's). No row
reads these figures; where they miss, signoff/pending says so:

| figure | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| bits wrong | 0 | 1 | 0 | 0 | 34 | not run (RIPPLE_PLACES) |
| bits checked | 383 | 383 | 383 | 383 | 383 | not run (RIPPLE_PLACES) |
| flop-input eye (UI) | 0.8325 | 0.5557 | 0.9089 | 0.7232 | 0.6074 | not run (RIPPLE_PLACES) |
| least sampling margin (ps) | 41.89 | 9.556 | 47.19 | 24.6 | 0.9214 | not run (RIPPLE_PLACES) |
| receiver bump swing (mV) | 114.3 | 91.81 | 166 | 110.2 | 98.89 | not run (RIPPLE_PLACES) |
| the sine on the transmit die's data supply, peak (mV) | 14.03 | 14.03 | 14.03 | 14.03 | 14.03 | not run (RIPPLE_PLACES) |
| the sine on the receive die's data supply, peak (mV) | 13.97 | 13.96 | 13.97 | 13.95 | 13.94 | not run (RIPPLE_PLACES) |
| the model's budget eye at that place, worst bit (UI) | 0 | 0 | 0 | 0 | 0 | not run (RIPPLE_PLACES) |
| the model's budget eye at that place, bit 0 (UI) | 0.3359 | 0 | 0.01165 | 0 | 0 | not run (RIPPLE_PLACES) |
| its transient's CPU (s) | 702.4 | 745.2 | 807.9 | 529.2 | 530.4 | not run (RIPPLE_PLACES) |

The range's other ends (the two chiplets' supplies at opposite ends of +-5 % at tt, the die at ss with the
interposer's R and C at -15 % and at ff at +15 %) are not part of this run: `make range-ends` runs them, and its last
run is recorded in its own page, "The range's other ends" (docs/range_ends.md).

The transistor lane's cost: its transient's CPU over its checked bits at each place, against the same figure before
the lane carried the group's one resistor string with nine keepers (the three more tx_driver copies on a third copy
of the channel cost most of the difference):

| CPU-s a checked bit (bench lane) | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| this run: cpu_lane_s_per_bit | 1.315 | 1.641 | 2.826 | 1.394 | 1.113 | 1.474 |
| before the group's one string (a string in each slice; CI form of e898443) | 0.9625 | 0.8691 | 1.079 | 0.9411 | 0.7873 | 1.051 |

## 4. Energy a bit (transistors, bench lane at tt)

Each block's share of the energy a bit, from a meter in its supply (the clock path's blocks counted an eighth, as
in the row energy), over the checked bits, as `scripts/wire_moves.py` splits it, and over their PRBS7 bits alone,
both from the same run (the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)); then the lane against a full-swing link on the same channel, for each:

| block (its meter's instance path) | leaf (supply side) | energy a bit at tt (fJ), wires as estimated | share of the lane's | wires doubled | over the PRBS7 bits alone (fJ) | share of the lane's there |
|---|---|---|---|---|---|---|
| tx_drv_drive | tx_drive (data) | 7.12 | 23.4 % | 7.72 | 10.7 | 28.8 % |
| rx_amp | rx_amp (data) | 4.21 | 13.8 % | 4.19 | 4.27 | 11.5 % |
| rxc_buf | rx_clkbuf (clock) | 2.86 | 9.4 % | 4.59 | 2.86 | 7.7 % |
| taps_str | tx_rstring (clock) | 2.64 | 8.7 % | 2.65 | 2.64 | 7.1 % |
| txc_drv_drive | tx_drive (clock) | 2.64 | 8.7 % | 2.86 | 2.64 | 7.1 % |
| tx_drv_pulse | tx_pulse (data) | 2.5 | 8.2 % | 2.94 | 3.73 | 10.1 % |
| rxc_div | rx_div2 (clock) | 2.37 | 7.8 % | 4.17 | 2.37 | 6.4 % |
| rx_buf | rx_databuf (data) | 2.19 | 7.2 % | 3.66 | 3.27 | 8.8 % |
| txc_drv_pulse | tx_pulse (clock) | 0.923 | 3.0 % | 1.08 | 0.923 | 2.5 % |
| tx_mux | tx_mux4 (data) | 0.676 | 2.2 % | 0.951 | 0.876 | 2.4 % |
| rxc_amp | rx_amp (clock) | 0.551 | 1.8 % | 0.573 | 0.551 | 1.5 % |
| rx_sb | rx_saff (data) | 0.353 | 1.2 % | 0.544 | 0.42 | 1.1 % |
| rx_sa | rx_saff (data) | 0.35 | 1.2 % | 0.54 | 0.42 | 1.1 % |
| rx_dmb | rx_demux2 (data) | 0.331 | 1.1 % | 0.537 | 0.475 | 1.3 % |
| rx_dma | rx_demux2 (data) | 0.32 | 1.1 % | 0.519 | 0.474 | 1.3 % |
| rx_res | rx_restore (data) | 0.187 | 0.6 % | 0.291 | 0.281 | 0.8 % |
| txc_mux | tx_mux4 (clock) | 0.145 | 0.5 % | 0.212 | 0.145 | 0.4 % |
| rxc_res | rx_restore (clock) | 0.0729 | 0.2 % | 0.111 | 0.073 | 0.2 % |
| tx_drv_keep | tx_keeper (data) | 1.12e-05 | 0.0 % | 9.49e-06 | -1.32e-06 | 0.0 % |
| txc_drv_keep | tx_keeper (clock) | -1.39e-06 | 0.0 % | -1.34e-06 | -2.1e-06 | 0.0 % |
| sum of the blocks | | 30.42 | 100.0 % | 38.13 | 37.11 | 100.0 % |

| at tt, wires as estimated | the whole pattern | its PRBS7 bits alone |
|---|---|---|
| the lane: one data bit plus an eighth of the clock path, pJ/bit (row energy: the whole pattern's) | 0.03042 | 0.03711 |
| of which the data bit (vddd), pJ/bit | 0.01823 | 0.02491 |
| of which an eighth of the clock path (vddc / 8), pJ/bit | 0.01219 | 0.0122 |
| rising edges a bit | 0.167 (64 in 383) | 0.251 (64 in 255) |
| a full-swing inverter on the same channel at that density, pJ/bit (row full_swing_energy: the whole pattern's) | 0.06718 | 0.1009 |
| the lane against it (low swing / full swing) | 0.453 | 0.368 |
| the gain (full swing / low swing) | 2.21x the efficiency of a full-swing link | 2.72x the efficiency of a full-swing link |

The gain is counted as in "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems" (Section 6): the energy a bit of a full-swing link on the same interconnect over that of the low-swing one, at the same transition density. Both columns come from the same run of bench lane: the whole pattern is the checked bits (255 bits of PRBS7, then 64 ones and 64 zeros, whose runs hold few transitions), the second column the windows of its PRBS7 bits alone, the paper's DATA mode (a pseudo-random bit sequence). What the lane draws whatever the bits (the resistor string, the receiver amplifier's bias, the clock path) is the same a bit in both columns, while the full-swing inverter's energy follows the transitions alone: so the gain is the higher where the bits change more.

The full-swing figure is computed, not simulated (halswing/lane.py, energy_figures): C_line x vdd^2 x N_rise / N_bits, where C_line is the data line's whole capacitance, the trace's capacitance to ground and to both neighbours (read from the generated channel netlist) and the two 150 fF bumps, times cap_scale (0.8204 pF in this run at tt), vdd the corner's supply (0.7 V at tt), and N_rise the rising transitions among the N_bits bits of each column (each a charge of C_line from 0 to vdd, drawn from the supply as C vdd^2); the whole pattern: 0.167 rising edges a bit; its PRBS7 bits alone: 0.251 rising edges a bit.

### The logic's power and area at 1 GHz (the logic's flow)

| the logic at 1 GHz (bench flow: the routed layout's report_power) | slow corner (SS, 0.63 V, 100 C) | fast corner (FF, 0.77 V, 25 C) |
|---|---|---|
| power (mW) | 19.85 | 23.97 |
| of which leakage (mW) | 2.588 | 0.2676 |
| a bit of the bus: power / (16 bits x 8 Gb/s) (pJ/bit) | 0.1551 | 0.1873 |
| the slice's energy a bit at tt (row energy, transistors; pJ/bit) | 0.03042 | 0.03042 |
| the two together (pJ/bit) | 0.1855 | 0.2177 |

The logic's cells: 3386 um2, 39 % of its core (the routed layout's report_design_area). The power is OpenSTA's vectorless estimate on the routed layout with its extracted wires, at the SDC's clocks (clk 1 GHz, clk2 2 GHz): tx_word and rxd change in half of their clock's cycles (random data), the register port, rst and ck_mon are held, and OpenSTA carries that activity through the logic (flow/corner_reports.tcl states it); the slice's figure is a transistor simulation at tt, so the two stand side by side, not as one corner.

The logic's flow in this run: 1689 s wall, 4019 CPU-s (bench flow's flow_wall_s and flow_cpu_s).

## 5. What the model assumes; aperture and latency

The model (halswing/model.py) adds a Gaussian noise at the receiver's input at each decision and a Gaussian jitter
on each decision instant; the statistical eye counts both at 1e-12, and the long runs draw them from fixed seeds
(the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| receiver's input-referred noise, rms (mV; Gaussian, from .noise of rx_amp) | 0.182 | 0.2366 | 0.2407 | block simulations (transistors) at the corner, as the model takes them (bench model) |
| clock path's random jitter, rms (ps; that noise over the clock line's slope) | 0.06676 | 0.228 | 0.04931 | block simulations (transistors) at the corner, as the model takes them (bench model) |
| the flop's aperture (ps): the larger data-edge direction's setup + hold, each about that direction's own flip; the statistical eye loses this | 7.536 | 10.54 | 6.129 | block simulations (transistors) at the corner, as the model takes them (bench model) |
| the half-window the model keeps before the sampling instant (ps): half the flop's window over both data-edge directions, from the window's start to its middle (flop_setup_ps; not a setup time) | 7.862 | 11.58 | 5.525 | block simulations (transistors) at the corner, as the model takes them (bench model) |
| the half-window the model keeps after the sampling instant (ps): the window's other half, equal to the row above by construction (flop_hold_ps; not a hold time); wider than half the aperture, as the window spans both directions, whose flips differ | 7.862 | 11.58 | 5.525 | block simulations (transistors) at the corner, as the model takes them (bench model) |
| latency from the first checked bit's mux window to its rxd sample (ps) | 678.1 | 783.1 | 621.5 | transistors (bench lane) |
| the data receiver's threshold a mV of its own chiplet's supply, the reference held, DC (mV/mV; aim at most 0.1) | 0.5227 | 0.4747 | 0.4999 | block simulations (transistors) and the model's clock edge (bench model) |
| the same as rms over 10 MHz to 1 GHz (mV/mV; aim at most 0.1) | 0.3806 | 0.3873 | 0.3422 | block simulations (transistors) and the model's clock edge (bench model) |
| the clock receiver's threshold a mV of its own chiplet's supply, DC (mV/mV) | 0.5227 | 0.4747 | 0.4999 | block simulations (transistors) and the model's clock edge (bench model) |
| the threshold a mV of the forwarded reference, DC (mV/mV; 0 while rx_amp's bias takes none of it) | 5.4e-08 | 6.25e-08 | -2.1e-08 | block simulations (transistors) and the model's clock edge (bench model) |
| the reference path's time constant, the string's vmid to vref (ns) | 3.732 | 4.806 | 2.793 | block simulations (transistors) and the model's clock edge (bench model) |
| the line's level less the threshold a mV of the transmit chiplet's supply, DC (mV/mV; aim at most 0.1) | 0.6346 | 0.5535 | 0.6633 | block simulations (transistors) and the model's clock edge (bench model) |
| the clock's sampling edge a mV of the receive chiplet's supply (ps/mV; the worse of ck and ckb; aim at ss at most 0.2) | -0.3487 | -0.852 | -0.2455 | block simulations (transistors) and the model's clock edge (bench model) |
| the clock's sampling edge a mV of the transmit chiplet's supply (ps/mV; aim at ss at most 0.2) | 0.3577 | 1.075 | -0.2624 | block simulations (transistors) and the model's clock edge (bench model) |
| the budget: supply ripple on the transmitter chiplet, a sine's peak (mV) | 14 | 14 | 14 | model (bench model) |
| the budget: supply ripple on the receiver chiplet, a sine's peak (mV) | 14 | 14 | 14 | model (bench model) |
| the budget: the ripple's band swept, from (Hz) | 1e+07 | 1e+07 | 1e+07 | model (bench model) |
| the budget: the ripple's band swept, to (Hz) | 1e+09 | 1e+09 | 1e+09 | model (bench model) |
| the budget: the bench clock source's random jitter, rms (ps; Gaussian) | 0.5 | 0.5 | 0.5 | model (bench model) |
| the receiver threshold's move a mV of its own supply, DC (block simulation) | 0.5227 | 0.4747 | 0.4999 | model (bench model) |
| the line's settled level's move a mV of the transmitter's supply, DC (block simulation) | 0.6346 | 0.5535 | 0.6633 | model (bench model) |
| the transmitter's vmid (the forwarded reference) a mV of its supply, DC (block simulation) | 0.5 | 0.5 | 0.5 | model (bench model) |
| the forwarded reference's time constant, the transmitter's vmid to the receivers' vref (ns; block simulation) | 3.732 | 4.806 | 2.793 | model (bench model) |
| the receiver threshold's move a mV of the forwarded reference (mV/mV; block simulation) | 5.4e-08 | 6.25e-08 | -2.1e-08 | model (bench model) |
| the data path's delay (rising) a mV of the receiver's supply (ps/mV; block simulation) | -0.07511 | -0.1098 | -0.03722 | model (bench model) |
| the clock path's delay to ck a mV of the receiver's supply (ps/mV; block simulation) | -0.068 | -0.102 | -0.03478 | model (bench model) |
| the ripple's worst frequency in the band (Hz) | 1e+07 | 1e+07 | 1e+07 | model (bench model) |
| the ripple's offset of the decision there, peak (mV) | 16.18 | 14.57 | 16.22 | model (bench model) |
| of which the receiver's threshold on its own supply (mV) | 7.38 | 6.926 | 6.992 | model (bench model) |
| of which the line's level against the forwarded reference (mV) | 8.797 | 7.645 | 9.228 | model (bench model) |
| the ripple's move of the decision instant there, peak (ps; the worse group) | 9.218 | 28.55 | 6.564 | model (bench model) |
| the budget's Gaussian noise at the decision: the receiver's own, rms (mV) | 0.182 | 0.2366 | 0.2407 | model (bench model) |
| the budget's Gaussian jitter at the flop: the clock path's own and the source's, rms (ps) | 0.7103 | 0.743 | 0.7088 | model (bench model) |
| statistical eye at 1e-12 under the budget without its ripple, worst bit (UI) | 0.6529 | 0.292 | 0.6943 | model (bench model) |
| stat_eye_budget_width: statistical eye at 1e-12 under the whole budget (the ripple bounded), worst bit at its trained codes (UI; aim 0.5, no row of the locked limits yet) | 0 | 0 | 0 | model (bench model) |
| its margin over the 0.3 UI a row of it would ask (UI) | -0.3 | -0.3 | -0.3 | model (bench model) |
| the largest ripple on both chiplets that keeps that eye at 0.3 UI (mV peak) | 12.81 | 0 | 2.031 | model (bench model) |
| the budget's Gaussian form: supply noise on the transmitter chiplet, rms over the band (mV) | 10 | 10 | 10 | model (bench model) |
| the budget's Gaussian form: supply noise on the receiver chiplet, rms over the band (mV) | 10 | 10 | 10 | model (bench model) |
| the Gaussian form's noise at the decision, all terms, rms (mV; the worse group) | 4.294 | 4.191 | 4.147 | model (bench model) |
| the Gaussian form's jitter at the flop, all terms, rms (ps; the worse group) | 2.568 | 8.293 | 1.876 | model (bench model) |
| stat_eye_budget_gauss_width: statistical eye at 1e-12 under the Gaussian form, worst bit at its trained codes (UI) | 0 | 0 | 0.05432 | model (bench model) |
| its margin over 0.3 UI (UI) | -0.3 | -0.3 | -0.2457 | model (bench model) |
| the largest Gaussian supply noise on both chiplets that keeps that eye at 0.3 UI (mV rms) | 6.25 | 0 | 2.063 | model (bench model) |
| the training's shortfall: the largest of the 16 bits' widest eye over every code pair less its eye at the trained codes (UI; aim 0.02) | 0.01622 | 0.09869 | 0.01042 | model (bench model) |
| the bit of that shortfall | 2 | 12 | 4 | model (bench model) |
| the model's long run: errors in bits (PRBS7 through each of the 16 bits) | 0 in 1.6e+06 | 0 in 1.6e+06 | 0 in 1.6e+06 | model (an estimate, with the noise and jitter above) |

A short transistor run proves no low error rate: the lane checks 383 bits a corner; a rate from the model is an
estimate with the noise and jitter above.

## 6. Plots

![channel loss](channel_loss.png)

The channel's loss, |S21| of the scikit-rf model and of its fitted ladder, DC to 16 GHz: drawn by `scripts/make_channel.py --plot docs/channel_loss.png` from halswing/channel.py on the tree of d935f92 (the channel model in Python, no simulation; neither file has changed since; not this run: the ladder's figures of this run are the channel rows of section 2).

![eye at the receiver bump](eye_bump.png)

The eye at the receiver bump v(rxpad) at each corner with wire loads as estimated, the 383 checked bits of every segment of bench lane pooled, drawn by scripts/datasheet.py (halswing/plots.py) from that bench's waveforms (transistors; the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)).

![eye at the flop input](eye_flop.png)

The eye at the flop input v(xdut.xrx.d) at each corner with wire loads as estimated, the 383 checked bits of every segment of bench lane pooled, drawn by scripts/datasheet.py (halswing/plots.py) from that bench's waveforms (transistors; the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)).

![bathtub of bit 0 (model)](bathtub.png)

The bathtub of bit 0: the statistical eye's bit error rate against the instant at the receiver bump, the larger of the two flops' (dotted: their decision instants), at the codes the logic trained it to, drawn by scripts/datasheet.py (halswing/plots.py) from halswing.model on the run's params.json of bench model at each corner (model; the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)); the eye width printed is less the flop's aperture and the front end's delay spread.

![margin scans (model)](margin_scan.png)

Bench model's margin scans (its margin_scan.png at each corner, drawn by benches/link.py, set side by side by scripts/datasheet.py): the statistical eye width at 1e-12 of bit 0 and of the worst bit against an offset of the receiver's threshold (model; the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)).

![training trace (logic on the model)](training_trace.png)

The training's trace: the code each of bit 0's and its group's clock's transmitter and receiver left, against the time of the logic's run, and the error words that a code's PRBS7 check counted (the transmitter sweeps DTX1, CTX, DTX2 and the receiver centring RXC; a clock's count is its group's sum), drawn by scripts/datasheet.py (halswing/plots.py) from halswing.training's trace in bench model's training/training.json at each corner (logic on the model; the CI form of .ci/run on a clean clone of a669027 (2026-12-23, started 14:22 UTC; SIGNOFF PASS in 3,283 s)).

![the logic's layout](layout.png)

The logic's layout (docs/layout.png, drawn by scripts/layout_png.py from the routed GDS of the run that its title names: not made by this script).

## 7. What was not run, and what is missed

Verdict of the run: SIGNOFF PASS.

| check | status | item | what signoff wrote | open item (signoff/pending) |
|---|---|---|---|---|
| logic | note | - | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog die-to-die slice; its benches and its model are judged by the [[spec]] rows, not by Liberty | - |
| liberty | note | - | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog die-to-die slice; its benches and its model are judged by the [[spec]] rows, not by Liberty | - |
| arcs | note | - | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog die-to-die slice; its benches and its model are judged by the [[spec]] rows, not by Liberty | - |
| reference | note | - | no Liberty is given, and [[spec]] rows judge the model: the IP is an analog die-to-die slice; its benches and its model are judged by the [[spec]] rows, not by Liberty | - |
| spec | note | - | prbs_tt: the lane is first signed off at the typical corner alone; prbs_corners holds the same figure at every corner | - |
| spec | note | - | tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring and 7 more: simulated from the SPICE netlist, with no layout extracted | - |
| spec | note | - | energy: the specification sets energy per bit at the typical corner | - |
| spec | note | - | stretch row energy_stretch, met on the schematic: 0.0304213 pJ/bit (at most 0.3) at tt | - |
| spec | note | - | stretch row full_swing_energy, measured on the schematic: 0.0671761 pJ/bit (no limit) at tt | - |
| spec | note | - | energy_wire2x: the specification sets energy per bit at the typical corner | - |
| spec | note | - | rx_amp, rx_restore, tx_rstring: simulated from the SPICE netlist, with no layout extracted | - |
| spec | note | - | stretch row rx_pretrim_offset, measured on the schematic: -2.18495 mV (no limit) at tt; 90 values from -14.342 to 13.59 | - |
| spec | note | - | channel_loss: the specification gives the loss at nominal; the corners then spread every resistor and capacitor by 15 percent | - |
| spec | note | - | channel_fit: the fit is made once, at nominal values, and the corners scale it | - |
| spec | note | - | channel_pulse: the fit is made once, at nominal values, and the corners scale it | - |
| spec | note | - | channel_cap_ground: the specification gives the capacitance at nominal; the corners then spread it by 15 percent | - |
| spec | note | - | channel_cap_neighbour: the specification gives the capacitance at nominal; the corners then spread it by 15 percent | - |
| spec | note | - | stretch row tx_window, missed on the schematic: 1 codes (at least 3) at ff; 3 values from 1 to 2, 3 outside | - |
| spec | note | - | logic_bench: the logic's self-checking bench is digital and runs once; its loops close around the model | - |
| spec | note | - | logic_cases: the logic's self-checking bench is digital and runs once | - |
| spec | note | - | logic_reset: the reset test is digital and runs once, in Icarus | - |
| spec | note | - | logic_reset_outputs: the reset test is digital and runs once, in Icarus | - |
| spec | note | - | flow_setup_slow: the flow runs once and times its own slow and fast Liberty corners | - |
| spec | note | - | flow_hold_slow: the flow runs once and times its own slow and fast Liberty corners | - |
| spec | note | - | flow_setup_fast: the flow runs once and times its own slow and fast Liberty corners | - |
| spec | note | - | flow_hold_fast: the flow runs once and times its own slow and fast Liberty corners | - |
| spec | note | - | flow_route: the flow runs once; routing does not depend on the transistor corner | - |
| spec | note | - | not run, as no row uses them: block_tx_mux4, block_tx_mux4_replica, block_tx_rstring, block_tx_rstring_shared, block_tx_pulse, block_tx_drive, block_tx_keeper, block_rx_amp and 12 more | - |
| spec | note | - | commands that simulate no corner: channel (the fit is made once at nominal values; the rows read it at the typical corner), logic (the logic is digital: its bench and its reset test run once, their loops closed around the model), flow (the flow times its own slow and fast Liberty corners; no transistor corner bears on the logic's layout) | - |
| spec | note | - | the project's own commands, whose figures are taken as printed: lane, rx_trim, tx_trim, channel, model, logic, flow | - |
| rebuilt | note | - | no [[rebuilt]] view is listed | - |
| goals | note | - | no [[goal]] has a bound | - |
| - | - | - | every item passed | - |

Benches that a row reads and that left no folder in this run (not run): none. Not run by the sign-off at all: the block benches (`make blocks`, the figures in the leaves' texts) and the longer sweeps of the make targets.

Open items (signoff/pending, as the tree holds it):

- `rx_reference`: the receivers do not decide against the forwarded reference: the reference's path is built (the group string's vmid on a divider of its own with 1 pF, its own bump, a shielded trace and rx_vref's low pass to the port vref of every rx_amp of the group, in the levels and the lane; its time constant 3.7 / 4.8 / 2.8 ns at tt / ss / ff; from a supply ramp of 20 ns vref stays within 1 % of its end, 348.5 mV, from 28.5 ns on at tt: block_rx_bias, transistors, run /work/runs/main/bias_tt on this tree's leaf), but rx_amp's port vref carries 0.15 fF and no device: its threshold moves 0.52 / 0.47 / 0.50 mV a mV of its own supply at DC and 0.38 / 0.39 / 0.34 rms over 10 MHz to 1 GHz (aims at most 0.1 each), the line's level against it 0.63 / 0.55 / 0.66 mV a mV of the transmitter's supply (aim 0.1), the clock's sampling edge -0.35 / -0.85 / -0.25 ps a mV of the receive chiplet's supply and +0.36 / +1.08 / -0.26 of the transmit chiplet's (aim at ss 0.2) (bench model in the CI-form run of a669027; transistors for the block simulations, the clock's edge through the model). Five cuts whose loops took vref were drawn and simulated (rx_amp's notes, "The forwarded reference", and the design failures): (1) a copy for each rail: the threshold's spread over 30 seeds 18.4 mV sigma at tt; (2) a replica of the code-6 inverter on the rails driving the footer: every supply aim met (own supply -0.001 / +0.004 / -0.000 mV/mV at DC, 0.065 / 0.074 / 0.045 rms; 0.957 / 0.919 / 0.958 of vref) and rx_trim met at tt, ss and ff (sigma 5.6 mV), but the main inverter at 34 of 48 uA slowed the front end and bench lane at ss stopped on the model's front-end fits (6.61 and 15.72 ps rms, over 6) and, with doubled wires, on a clock path that did not follow; (3) that replica with more current (64 to 82 uA at code 6), a slowed loop, other rails, 2 pF on the footer's gate, or a replica on rails of its own whose footer gate the amplifier's copies: the fits at ss still 8.1 to 32.6 ps rms and the supply aims lost with the current (0.12 to 0.21 rms, 0.55 to 0.67 of vref at ss); (4) a replica of the whole code-6 cell at 1/3 on rails of its own driving both footers: 0.38 mV/mV at ss (0.12 / 0.025 at tt / ff), and with the main p side at 12 fins 0.16 at ss but the front end's eye at d at ss with doubled wires 0.441 UI against 0.618; (5) an analog leg pair of the inverter whose series devices a 1/3 replica of the code-6 cell on rails of its own sets (its schematic at commit b1c9304): the best figures of any cut that kept every fit and rx_trim, own supply 0.076 / 0.084 / 0.066 mV/mV at DC (the aim met), 0.21 / 0.26 / 0.16 rms over the band, 0.86 / 0.81 / 0.87 of vref, the line's level against it 0.21 / 0.15 / 0.23, the clock's sampling edge -0.10 / -0.24 / -0.10 ps a mV of the receive supply and -0.13 / +0.28 / -0.15 of the transmit supply, the bounded budget's eye 0.581 / 0.184 / 0.181 UI (bench model, runs in /work/runs/ref4; transistors for the block simulations, the eye on the model), but bench lane at ff found no bit alignment at its trained codes (the training put group 0's clock at tx code 9, its window one code wide, 33 mV above its receiver's threshold) and at ss with doubled wires its flop-input eye was 0.502 UI (0.550 before), the cell's current nearly doubled (115.4 uA at tt, 61.5 before) and spread 58.9 to 151.9 uA over 30 mismatch seeds at tt. Analysis: the second and third cuts' fits failed mostly on the edge run's first two edges, before those cuts' slower rails reached their operating state (4.75 / 5.56 and 1.94 / 2.21 ps rms without them); a loop on the rails has no headroom at ss, where the header and footer sit fully on (the fourth cut); off the rails (the fifth) the circuit meets the DC aim and stops at the training, whose model is 50 % wide of the lane at ss with doubled wires (44 % already before the loop) and whose clock window at ff shrank to one code: the loop needs a model true there and a training that does not pick such codes first. The band's rms needs a loop faster than the local rails' pole, and the line's level moves 0.55 to 0.66 mV a mV of the transmitter's supply against vmid's 0.5, so a threshold that followed vref whole would still leave 0.05 to 0.16 of that aim's 0.1.
- `stat_eye_budget`: the statistical eye under the budget between two chiplets misses its aim of 0.5 UI, and the 0.3 UI a row of it would ask: stat_eye_budget_width (the bounded form: a sine of 14 mV peak on each chiplet's supply at the band's worst frequency, 10 MHz to 1 GHz swept, the chiplets at their worst relative phase; 0.5 ps rms on the bench's clock source and the receiver's own noise Gaussian) is 0 / 0 / 0 UI at tt / ss / ff, its worst frequency 10 MHz at each, its offset of the decision 16.2 / 14.6 / 16.2 mV peak (the receiver's threshold on its own supply 7.4 / 6.9 / 7.0, the line's level against the threshold 8.8 / 7.6 / 9.2) and its move of the instant 8.8 / 25.9 / 6.6 ps peak; without the ripple 0.653 / 0.292 / 0.694 UI; the largest ripple on both chiplets that keeps 0.3 UI 12.8 / 0 / 2.0 mV peak; the Gaussian form beside it (10 mV rms each) 0 / 0 / 0.054 UI (bench model in the CI-form run of a669027, sensitivities from block simulations on the transistors, the eye on the model). In the transistor lane the same bounded ripple (the ripple lane, pending row ripple_lane) received every bit at tt and ff and 1 and 34 of 383 wrong at ss and at ss with doubled wires. No row of the locked limits holds the figure yet. The fifth cut of rx_amp's loop on vref (rx_reference; not kept) gave 0.581 / 0.184 / 0.181 UI on the model (bench model, runs in /work/runs/ref4). Analysis: both terms are the receivers' not following the forwarded reference (rx_reference): the threshold moves 0.52 / 0.47 / 0.50 mV a mV of its own supply (0.38 / 0.39 / 0.34 rms over the band), and the line's level against it 0.63 / 0.55 / 0.66 mV a mV of the transmitter's; with a threshold at the reference (k_ref 1) the second term falls to what the level moves above vmid's 0.5 (0.13 / 0.05 / 0.16), through the two paths' time constants (the reference's 3.7 / 4.8 / 2.8 ns against the level's 2.2 / 2.6 / 1.8).
- `ripple_lane`: the ripple lane misses at ss: every row of bench lane is met with each chiplet on its own supply network (benches/lib/supply.sp: the package and interposer's 0.1 ohm and 100 pH, the group's supply micro-bumps, 58.4 pF of on-die decoupling on each supply from the kit's DECAPx10 on the floorplan's area for it; the notes "Each chiplet on its own supply, and the ripple lane"), but the ripple lane beside it (the same deck with a sine of 14 mV peak at the budget's worst frequency, 10 MHz, on each chiplet's bench supply, the two in opposite phase, the checked bits sweeping the chiplets' difference from -28 to +28 mV, and 0.5 ps rms of random jitter on every bench edge; a figure, no row) received 0 / 1 / 0 of 383 bits wrong at tt / ss / ff, 0 at tt with doubled wires and 34 at ss with doubled wires, its flop-input eye 0.833 / 0.556 / 0.909 / 0.723 / 0.607 UI and its least sampling margin 41.9 / 9.6 / 47.2 / 24.6 / 0.9 ps (bench lane in the CI-form run of a669027, transistors), the model's budget eye at those places 0 UI (bit 0: 0.336 / 0 / 0.012 / 0 / 0 UI); at ff with doubled wires it is not run (RIPPLE_PLACES: its deck ran over its 55 minutes on a branch of this tree, so it would hold CI's longest chain by that much). Analysis: the line's level against the receiver's threshold and the data's delay against the clock's both follow the chiplets' difference, since the threshold follows the receive chiplet's own supply (0.47 mV a mV at ss) and the line's level the transmit chiplet's (0.55), not the forwarded reference (rx_reference); the training does not know the ripple. Not tried: a ripple lane with the two phases swapped in CI (a scratch rerun of the ss deck with doubled wires on a branch of this tree: 10 of 383 wrong, eye 0.123 UI, least margin 2.1 ps).
- `range_ends`: the range's other ends are recorded (make range-ends on 7e9b5ee, its circuits and benches a669027's, started 15:19 UTC; its page "The range's other ends"; transistors): every lane row holds at all four points, 0 of 383 bits wrong, flop-input eye 0.862 / 0.856 UI with the transmitter chiplet at 0.735 V and the receiver at 0.665 V and the reverse, 0.782 UI at ss with the interposer's R and C at -15 % and 0.940 UI at ff with them at +15 % (least sampling margin 42.8 / 40.7 / 36.0 / 54.4 ps; the ripple lane beside them 0 / 0 / 7 / 0 wrong); but the training does not null the two supplies' offset: at both supply ends the logic's training on the model ended without trained codes (rx_fail on all 18 lines, training_fail 1), and the lane ran at the codes it left (data 6 / 8, clock 6 / 6; data 10 / 10, clock 10 / 7). Analysis: the model takes each chiplet's DC offset through the block simulations' supply sensitivities (a linearisation, model.at_chiplet_supplies), which put vmid 35.8 mV from the receiver's threshold at tt (the threshold follows its own supply, 0.52 mV a mV, not the forwarded reference: rx_reference), beyond the receiver code range's about 20 mV each way, so the first data sweep passes no receiver code; the transistor lane at the left codes received every bit, so at those codes the model is more pessimistic than the lane. Not tried: a first sweep that retries at other transmitter codes (as the clock's does), or block simulations at each chiplet's own supply. Not run: the ends with doubled wires, the supply ends at ss and ff, the temperatures' ends.
- `training_shortfall`: the trained codes' statistical eye is not within 0.02 UI of each line's best on the model at every corner: bench model's stat_eye_shortfall_ui is 0.016 / 0.099 / 0.010 UI at tt / ss / ff (bits 2 / 12 / 4; the largest of the 16 bits' widest eye over every tx, rx code pair less its eye at the trained codes; bench model in the CI-form run of a669027, block simulations on the transistors, the eye on the model); the worst of 16 at ss is 0.324 UI, over the specification's 0.3 UI (row stat_eye_width). Attempts recorded (the logic's notes, "The receiver's widest eye", and the design failures): (1) two stress checks beyond both ends of the clock's window (the counts were the clock's errors), (2) a pass-fail rule at the highest stress level and (3) the window's own ends as stress codes (both read on the model's sends: no gain at ss), the transmitter code by the stress count (mixed). Analysis: what is left at ss is the transmitter code (bit 0's best tx 9 / rx 8, 0.591 UI, against 0.538 at its trained tx 8: the logic's notes), whose steps are coarse and whose second sweep would cost about 1.2 us of a training already at 9.50 us in bench logic's case; at tt the clock receiver's code range moves the sampling instants about 12 ps each way against 48 to 50 ps of margin, so the stress check finds no error. Since the model took the serialiser's ramps (the model's notes, "The model at ss with doubled wires") the shortfall at ss rose from 0.053 to 0.099 UI and the worst eye there fell from 0.537 to 0.324 UI: the model's eye is narrower where the lane's is (pending row wire2x_eye_aim).
- `wire2x_eye_aim`: the flop-input eye at ss with doubled wires is not back to the aim of 0.7 UI: 0.550 UI at the trained codes (data 7 / 1, clock 8 / 6), 0 of 383 bits wrong, least sampling margin 21.5 ps (bench lane in the CI-form run of a669027, transistors; the row eye_width_wire2x asks 0.5), where the model's width is now 10.5 % of the lane's (44.1 % before; at the other five places 1.6 to 6.5 %, every place within the 20 % aim). At these codes the lane sits at the edge of error: runs of the whole slice at them from a supply ramp (transistors, not among the project's benches) left a flop-input eye under 0.5 UI with every transmit stimulus tried, the serialiser's four bits loaded at once among them, and with bench lane's neighbour edges and phases took bits wrong; the 0 errors, the 0.550 UI and the 21.5 ps are bench lane's stimulus alone. Attempts recorded (the model's notes, "The model at ss with doubled wires", and the design failures): (1) the serialiser's ramps on the data line's edges alone (fit_tx_mux): the training chose rx 2 and the lane gave 0.707 UI, but bench model at ss then missed stat_eye_width (0.256 UI under 0.3) and the model's clock bump came 9 ps late; (2) with the clock line's shift as well (kept): the clock's bump within 1.4 ps of the lane's, the training back at rx 1, 0.550 UI; (3) a front end with memory (its output an integrator between its rails), offline on the lane's waveforms: the model 19.9 % narrow, not kept; (4) scratch trainings on the model with the lane's clock path (4.7 / 2.2 ps longer from the clock bump to ck / ckb than the model's) kept rx 1, and with the lane's faster data front end as well kept rx 2 (no lane run at those codes). (5) the flop's vernier with its clock through rx_clock's buffers and the spine's ladder to column 0, as the lane's flop sees it (its ck's 10-90 % rise 117 ps against 48 ps on the lumped load; a scratch branch, not merged): the flop's flips moved about 1 ps (2.76 / 24.78 to 3.85 / 25.49 ps at ss with doubled wires), the training kept rx 1 and the lane gave 0.550 UI again, every row met (bench lane at ss with doubled wires and at tt on that branch, transistors). Analysis (the waveforms of bench lane at ss with doubled wires on the merge of the spine, before the chiplets' networks, at the same codes, 0.537 UI, against the model on its parameters): the receiver centring re-checks each code with the group's clock receiver a code below its window and keeps the least errors (line 0: 12 / 5 / 10 / 21 at rx 0 / 1 / 2 / 3), and what decides them is the flop's own flip, which takes a falling d about 22 ps later than a rising one (2.76 against 24.78 ps, the vernier, transistors): with both flips set to their mean a scratch training keeps rx 2, while moving the model's clock path (+5.4 / +1.6 ps to the lane's) or its data front end (-4.1 / -2.0 ps) keeps rx 1. Counted at the flop (each edge less its direction's flip) rx 1 holds 17.8 to 20.2 ps and rx 2 (the earlier lane's 0.707 UI) 20.1 ps: the two codes are within 2 ps where the bit is decided, and the eye at vdd/2 on d, which the aim reads, leaves the flip out and so prefers rx 2, whose rising and falling edges are balanced. Open: a flop whose flips are even (its db inverter), or an aim read at the flop's decision.
- `tx_window`: the stretch row tx_window (at least 3 codes) is missed: the narrowest of the 16 bits' error-free transmitter windows at their trained receiver codes is 2 / 2 / 1 codes at tt / ss / ff (bench model in the CI-form run of a669027, the model); a stretch row gates nothing and is printed. Not attempted: the transmitter's swing, whose window at ss is narrower and at ff wider than its level's steps need (no swing trim exists).
- `energy_aim`: the lane's energy misses the aim of 25 fJ a bit on the specification's pattern at tt and a gain of 2.7x against full swing: 30.42 fJ and 2.21x (bench lane at tt in the CI-form run of a669027, transistors, each chiplet on its own network, the slice metered at its four supply ports; 29.77 fJ and 2.26x on one ideal supply before the group's clock spine was drawn as its ladder and rx_databuf took two of its segments; 28.45 fJ and 2.36x before the group's string gave vmid a divider of its own, 31.8 fJ and 2.11x before rx_databuf). The group's string costs 2.64 fJ a data bit now (its keepers' string at the tenth and vmid's own divider of 2.9 kohm a side, 241.4 uA at tt: tx_rstring's text), against 1.32 for the one string and 1.19 for a string in each slice: vmid, the receivers' forwarded reference, must not move with the keepers' current (tx_rstring's text, "Why these values"). What remains: the receiver's current (rx_current_half), the transmitter's drive (tx_drive 7.1 fJ) and vmid's divider, which could be weaker at the cost of the reference's time constant (not tried).
- `rx_current_half`: the data receiver is not at half of its 61.5 uA (block_rx_amp, tt, code 6): the margin scan against the receiver's current (make scan-iref on 2304c95, its page "The margin scan against the receiver's current", transistors) found iref x1 the lowest scale at which every lane row held and the flop-input eye at ss with doubled wires stayed at least 0.6 UI (0.706 UI at x1 then; 0.550 / 0.595 / 0.565 / 0.559 UI at x0.75 / x0.5 / x0.35 / x0.25, where the logic trained the data line at other codes). Since the training's stress check that eye is 0.550 UI at x1 itself (bench lane in the CI-form run of a669027, transistors: data rx 1, clock 8 / 6 there), under the scan's own 0.6, so no lower scale can be kept by that rule either; iref_bench stays at 10 uA. The present bias also stops following iref below x0.5 (27.0 to 28.4 uA mean at tt, the scan's run). Not rerun in this tree: make scan-iref.
- `rx_bias_iref`: rx_amp's current does not follow iref within +-10 %: after three recorded attempts (rx_amp's text, "The current against iref" and "Third attempt: a replica of the amplifier in the loop") the leaf keeps its present generator, whose code-6 current at iref x1 spans 44.8 to 71.6 uA over tt, ss, ff, ss 0 C and ff 100 C (block_rx_bias, transistors), 60.1 uA at ss at twice iref against 127.5, 3 sigma 55 % at tt. Best figures, the third attempt (a scratch netlist, not kept): k x iref within 0.99 to 1.03 at tt, ss, ff and ff 100 C, 0.89 at ss 0 C, -14 to -27 % at twice iref at tt, ss and ss 0 C, but the threshold's sigma over 30 seeds 21 to 25 mV (rx_trim at tt: +19.1 mV against +-15) and operating points missing at ff. Analysis: at ss 0 C the inverter alone carries at most 37.9 uA with its rails at the supply, so a current that follows iref to twice must be at most about 17 uA at x1; the inverter's own mismatch is 3 sigma 12 to 18 %; a replica's and its amplifiers' offsets reach the threshold one for one.
- `rx_databuf_margins`: the data's matched buffer at its smallest size does not keep every sampling margin as before it: rx_databuf at half of rx_clkbuf's chain A leaves the four flop margins 0.20 to 0.30 ps below the former buffer's at ss and the two "after" margins 0.13 and 0.01 ps below at ss with doubled wires, every row met (bench lane on the merge of rx_databuf, transistors; at ss, ff and both with doubled wires the training gave the codes of the tree before it, so those figures are the buffer's alone; at tt and at tt with doubled wires it gave codes of their own, and replays at the former codes there gave +0.30 and +0.23 ps: rx_databuf's text). Three sizings recorded (rx_databuf's text and the design failures): the quarter with N4 at 13 / 16 (0.3 to 0.8 ps below at ss), the quarter at 12 / 17 (0.75 to 0.86 ps below at ss with doubled wires), the half (kept: 28.4 fJ a bit at tt against 31.8). Analysis: each of d's edges must sit where the former buffer put it at every corner and wire load, and no sizing replayed moved ss and ss with doubled wires apart. Since the group's clock spine is drawn as its RC ladder (the lane's data bit at the far column 0), rx_databuf drives d through two of the spine's 20 um segments (40 um of M6), so that the far and the near column's least margins at ss with doubled wires come out equal (rx_databuf's text; the notes on the receiver's clock, the spine's section); its block bench block_rx_databuf is not rerun on that leaf.
- `flow_cost`: the logic's flow is not at half of e1f8b55's cost: bench flow alone at 8 threads took 854 s wall and 3,982 CPU-s against e1f8b55's 1,257 s and 6,765 CPU-s, run one after the other on this machine on 2026-12-22 (0.68 and 0.59; the flow's notes, "Halving the flow's cost"); every flow row met. Three attempts recorded there: (1) the core at 35 % and a placement density of 0.45; (2) two sites of padding and global routing's M2 and M3 derated by 0.55 and 0.45; (3) the inputs' least delay 21 ps and M2 / M3 derated by 0.70 and 0.60 (kept: detailed routing 474 s and 3,311 CPU-s against 875 and 6,070). Analysis: detailed routing's first two passes are three quarters of its cost and follow the nets and pins routed, not the violations left; the other steps take 357 s of wall, more than half of the 617 s a half allows; a half needs the routed logic smaller by about a third (22,228 cells after synthesis, 3,621 flops, 1,600 hold buffers). Next: registers without a reset where nothing reads them before they are loaded, the sequencer's per-line results in fewer flops.

Figures this datasheet asked the run for and did not find (each printed "-" above; RUN is the run's folder):

- none
