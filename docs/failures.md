# Design failures

Each failure met while designing the slice and its benches: what failed, its cause, its fix. Figures are from
transistor runs of the schematic netlists (0.15 fF on every leaf net, estimated wire loads) unless a line says
model or Python. "Scratch" marks a run whose deck is not committed. Where no record names the commit that a run
was made on, the entry (or its section, for every entry in it) says which commit first wrote its figures into the
tree ("first written in COMMIT", found with git log -S on the figures): the run was made before that commit, on a
tree that no record names.

## Transmitter (tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring)
Figures first written in 8a9ccf0 (the leaves' first cut, with their design benches) unless an entry names another.
- Pulse too short. Three lvt inverters in the delay line gave a pulse of about 25 ps and only 53 mV of far-end swing
  with 72/90-fin output devices. Cause: an ASAP7 inverter stage is 5 to 8 ps. Fix: five rvt stages (44.6 ps at tt,
  tx_drive bench).
- Swing 170 to 185 mV with 96/126-fin output devices once the pulse was 45 ps. Cause: the devices were sized for a
  longer pulse; part of it is the neighbours' coupling following the line and relaxing. Fix: output devices 60/76
  fins (117 mV at tt on the lumped line of the tx_drive bench).
- The mux first used p(i+2) and p(i+3) as the complements of p(i) and p(i+1). Cause: that relies on 50 % duty and on
  all four phases running; with the clock replica's tie-offs the pull-down stack of cell 0 never opens. Fix: four
  local phase inverters in tx_mux4.
- Those inverters opened the pull-up one inverter delay after the pull-down: y fell 6 ps later than it rose. Fix:
  output inverter skewed N7/P4 (rise and fall within 0.5 ps).
- Keeper of pass devices alone: its current grew with the pad's distance from the tap (the pass device's gate-source
  voltage grows with it), about 9 uA at 200 mV at tt; a 64-ones run at code 0 rose 59 mV. Longer channels cut it by
  only 2 to 3 times. Fix: 150 kohm in series from the switch node to the pad.
- Equal trim legs gave steps from 64 mV (first leg) down to 13 mV (last). Cause: the level moves about as the log of
  the added strength. Fix: graded legs, smallest nearest code 6 (steps 25 to 39 mV at tt, tx_trim bench).
- Clock replica tie-off: spice/tx_clock.sp first tied the replica mux's phase p3 low. With the mux of that time
  (cell 0's pull-down gated by p0 and p3, its pull-up by the complements p1 and p2) cell 0 never pulled down, so the
  clock line sat at its keeper level and the lane's receiver saw no clock. Fix: p0 = p3 = vdd, p1 = p2 = vss; the
  present mux (local phase inverters) passes txclk through cell 0 with p3 at either level.

- Swing 225 mV peak-to-peak at the receiver bump in the transistor lane at tt (the row: 80 to 170 mV), with the
  sizes that gave 117 mV on the lumped line of the tx_drive bench. Cause: the trace is an RLC line between
  high-impedance ends; its far end overshoots a lumped line's step. Fix: every device of tx_drive scaled by 0.45,
  which keeps the up/down strength ratios that set the DC level (scratch on the channel: 116 mV at code 6, levels
  -172 / +180 mV at codes 0 / 12). First written in 88d2057 (the 225 mV and the scaling) and 9579b89 (the levels).

- The swing at the receiver bump spread 2.2 times over the corners (about 74 mV at ss, 175 mV at ff with doubled wire
  loads; the row is 80 to 170 mV). Cause, found in scratch channel runs: most of the bump's peak-to-peak was ringing
  (a mode of about 16 GHz between the two bumps and the trace) set off by the abrupt end of the current pulse, and the
  pulse width tracked the drive only partly. Fix: tx_pulse's delay starts with a replica of the output devices
  charging a capacitor that scales with cap_scale (the charge per edge then follows the line's capacitance, not the
  device current), and the pulse ends softly (3-fin end drivers). Scratch, code near mid-supply: 85 to 88 mV at ss,
  102 to 105 at tt, 154 to 160 at ff, doubled wires 91 to 93 (ss) and 154 to 156 (ff). First written in baca356.
- Replica delay with sharp pulse ends: on a lumped line the spread fell from 1.9 to about 1.35, on the channel it was
  still 1.77. Cause: the ringing above. Fix: the soft pulse end. End drivers of 5 / 4 fins gave 167 mV at ff (the end
  still too fast at ff); 3 / 3 fins are kept. First written in baca356.
- The replica's ramp fed straight into the NOR and NAND put code 6 57 to 83 mV below vdd/2. Cause: the gates' own
  thresholds and a ramp that did not finish within a UI. Fix: a sense inverter and a driver after the replica node.
  First written in f7141ea.
- Not kept (scratch): an sram-Vt replica (a 110 ps pulse at ss, a lower ss eye), an R-C damper at the pad (the ringing
  went, the step with it: tt eye 21.6 mV), a latch on the replica node (no gain). First written in f7141ea.
- Trim steps of 32 to 38 mV near the middle left at most one code inside the bump's eye. Fix: fine legs of 1 to 2
  fins nearest code 6, the last legs 0.7 of a main device for the range (steps 10 to 18 mV over codes 3 to 9; range
  at least -199 / +175 mV at every corner, bench tx_trim). First written in f7141ea (the range in baca356).
- Scratch benches of the driver: two variants run at once wrote the same cells file (fix: one file a process); a
  `uic` start turned the PMOS on at t = 0 and knocked the line off its level (fix: an operating-point start with the
  line held by `.ic`); a one-UI eye search missed the far end's delay (fix: three UI).
- One tx_rstring shared by a group's nine keepers (bench block_tx_rstring_shared, the first cut's 24k / 5k / 5k /
  24k, run on the tree of f860f35): at code 0 the taps moved down by up to 92.7 / 97.5 / 87.6 mV at tt / ss / ff with
  every line in a run of ones (vhi; 94.5 / 99.1 / 89.6 at the taps' spine's far ends). With every line toggling they
  moved 82.9 / 89.3 / 79.5 mV, and at code 12 up to 77.8 / 64.4 / 78.1 mV (vlo). Cause: each keeper's 150 kohm sees
  the string's 14 kohm times nine. The keepers' current also has a mean (6.2 uA of the runs' 6.7 at tt), which no
  tap capacitor holds. Fix: every resistor of the string divided by 16 (1.5k / 312.5 / 312.5 / 1.5k, 193 uA at tt).
  The worst move is then 9.2 / 9.4 / 9.1 mV at the string and 12.3 / 11.8 / 12.6 mV at the far ends (the same bench
  on the tree of 905c970).
- The string at a sixteenth, while each lane still had a string of its own, would have cost each lane 16 times its
  string's energy (16.9 fJ a bit), and shared by the group it cost 2.11 fJ a data bit against the 1.19 of a string
  in each lane. Cause: the division was chosen for the move alone. Fix: the slices take the taps as ports, one string
  a group sits in the clock's column with the taps' spine (spice/tx_taps.sp in halswing_slice, on the clock supply,
  an eighth of it a data bit), and the string is divided by 10 (2.4k / 500 / 500 / 2.4k, 120.7 uA, 1.32 fJ a data
  bit), the least division that kept the far ends within one keeper's move on the first cut (18.7 mV): worst move
  14.3 / 17.0, 14.4 / 16.8 and 13.9 / 17.2 mV at tt / ss / ff (bench block_tx_rstring_shared, string / far ends).
- Tap capacitors (a scratch run: the string at an eighth with 4 pF on each tap, bench block_tx_rstring_shared at tt,
  code 0) read 12.4 / 14.9 mV, less than the tenth without them, but the string's mean current rose only 2.5 uA of
  the 5 or so that an eighth's mean move needs. Cause: the three taps move together, and their common mode charges
  12 pF through 1.5 kohm, about 18 ns, against the bench's 32 ns of pattern, so the bench showed the move before it
  settled. Fix: not kept; a capacitor cannot hold the keepers' mean current (blocks/tx_rstring/README.md).
- Bench lane at ff with the group's one string (the string at a tenth, the slices taking its taps as ports, nine
  keepers on it in the lane; first run on the tree before rx_databuf, 2026-12-22): all 383 bits in error. Cause:
  the training on the model at ff left group 0's clock untrained (tx_fail [16]: CTX read errors at every clock
  code with the group's data at their DTX1 codes, line 0 at tx 6 of a window 6 to 7, where the run of 9ddefb4 kept
  tx 7 of a window 7 to 7), and CKC moved the clock to code 9, 33 mV above its level at code 7; there the ck flop
  sampled 1.1 ps before the data's next crossing. The model's fits at ff had moved by fractions of a millivolt (the
  block simulations' line copies carry the stiffer string): scratch trainings with 9ddefb4's crosstalk responses
  (at most 0.018 mV apart of 8.2 to 8.7 mV) in that run's parameters passed with 9ddefb4's codes, and at those codes
  the same tree's transistor lane at ff had 0 errors of 383 (eye width 0.920 UI). Fix: none in the training. On the
  tree with rx_databuf (686206c) the training at ff passes and bench lane meets every row at all six places
  (blocks/tx_rstring/README.md, "Figures: the lane with the group's one string"); the training's knife edge at ff
  (transmitter windows one or two codes wide) stays open. A scratch change of DTX1's rule (the upper of two middle
  codes for the data lines; the logic on the model, halswing.training.train, seed 1) moved codes at 23 of 32
  parameter sets of earlier runs, passed the one above, and failed on another (ss with doubled wires of an earlier
  rx_databuf sizing): not kept.

## Receiver front end (rx_amp, rx_restore)
Figures first written in 8a9ccf0 (the leaves' first cut) unless an entry names another.
- A mirrored NMOS footer of iref under rx_amp's n devices killed the n-side trim (steps 0.2 to 1.5 mV, code 0 still
  56 to 72 mV above vdd/2) and moved the threshold 7 to 26 mV per doubling of iref (scratch). Cause: a saturated
  tail fixes the n current, so the n legs stop mattering. Fix: ib is a diode that only draws iref; the amplifier's
  current is the inverter's own.
- A footer under the main nmos only gave a 15 to 53 mV step between codes 5 and 6 (scratch). Cause: the first n leg
  adds unlimited current beside a current-limited device. Fix: as above.
- Threshold from a DC sweep with a `meas when` crossing read one code 116 mV off in one mismatch seed (scratch).
  Cause: ngspice fell into gmin stepping in the middle of the sweep. Fix: the block bench reads each code's threshold
  as the operating point of an amplifier with its input tied to its output.
- First cut (main 3 n / 4 p fins): 0.73 UI at ss at the restore output. Cause: a coarse trim left -3.8 mV of offset
  (about 3 ps of duty-cycle distortion per mV at ss) and the amplifier was slow. Fix: a larger main inverter (7 n /
  10 p) with graded legs; 0.815 UI at ss (the rx_frontend_tran bench of that cut, since replaced by block_rx_frontend).
- 5 n / 7 p fins: 0.61 UI at ss with the wire loads doubled. Cause: the 0.6 fF wire at the amplifier's output is as
  large as the node's own capacitance. Fix: 7 n / 10 p and a 6/4-fin restore (0.73 UI doubled).
- A 2 p / 1 n restore gave 0.66 UI at ss. Cause: too weak for two flop inputs and the wire. Fix: 6/4 fins.

- rx_amp's current set by iref, first forms (scratch operating points of copies of each form, input tied to
  output, at tt / ss / ff; mismatch from 30 copies a code with 15 mV/sqrt(nfin) on every transistor; transistors;
  first written in cef9d93, rx_amp's text, as are the two entries after this one):
  - A header alone, its gate set by a copy of the p half (the footer a plain nmos fully on): the code-6 threshold
    went -4.8 / +5.6 / -21.2 mV about vdd/2. Cause: throttling one side moves the threshold by about half the
    drop. Fix: a footer too, its gate following the header's.
  - Header and footer transistors alone (42 / 30 fins), the footer's gate from the header's through a complement
    pair: nominal figures right (currents within -3 / +2 % of tt), but over the mismatch seeds the code-6
    threshold's spread was 14.0 mV at tt and 28.8 mV at ff, seeds up to +107 mV, 10 of 30 out of the trim's reach
    at ff (the complement's devices alone: 19 mV, the copy's: 11.5 mV). Cause: to halve the current at ff the
    footer sits near its threshold (vgn 0.27 V), where its drop follows a gate error almost 1:1 and grows without
    bound. Fix: 1.7 kohm in parallel with each, which carry most of the current at ff (the transistors nearly
    off): spread 4.0 / 3.2 / 5.0 mV, every seed in reach.
  - An OTA holding the main rails' midpoint at vdd/2 in place of the complement (n pair 4 slvt fins x 4 in
    series, rvt loads): spread 9.8 mV at ss, 15 mV at ff. Cause: the OTA's offset (and its 5 mV systematic offset
    from its finite gain) moves the midpoint, and so the threshold, one for one. Not kept.
  - Only resistors (ideal, each rail 0.3 to 1 kohm, no loop): the current's spread over the corners went from
    -24 / +53 % to -17 / +40 % at 1 kohm. Cause: too little degeneration at these overdrives, and res_scale moves
    the wrong way (1.15 at ss, 0.85 at ff). Not kept alone.
  - The copy's input device gated by vdd/2 from a divider: the current at the code-6 threshold was 13 % lower at
    ss than at tt (49.8 against 57.5 uA, 10 n / 14 p). Cause: that threshold sits 10 mV above vdd/2 at ss, and the
    p half's current there is lower by its transconductance times that. Fix: the copy's gate on a replica inverter's threshold (its corner drift within
    1.6 mV of the main inverter's).
  - The copy's current from a plain mirror: 3.30 / 3.03 / 3.55 uA for 3.33. Cause: the mirror's drain is the
    header's gate, 0.14 to 0.39 V over the corners. Fix: both mirror devices cascoded by the replica's output.
  - The main inverter split into a fixed part and a part behind analog switches (the switches' gates from the
    loop, the legs on the rails): steps up to 10.3 mV at ss. Cause: with the switched part nearly off the legs
    are strong beside what is left. Not kept.
  - At 10 n / 14 p with the header and footer the current at ss saturated at 40 uA in the p half (45.6 uA for the
    earlier self-biased inverter). Fix: 12 n / 17 p, the legs scaled with it.
- rx_amp's bias under uic (scratch transient of rx_amp at its threshold, ss): (1) the header gate's decoupling to
  vdd started charged by vdd's step at t = 0 (vgp 815 mV for 153); fix: the capacitor to vss. (2) The operating
  point that gives the .ic values had no source on chi, the code bits' high level: every code bit floated; fix:
  vchi in lane.receive_states. (3) Without the .ic lines the current and the footer's gate were still settling
  6 ns in. With them the current is within 1 % of its operating point from 0.5 ns on; the header's gate starts 20
  mV off (the devices' internal nodes, which take no .ic, start at 0 V) and comes back with a time constant of
  about 10 ns, moving the amplifier's threshold by under 0.3 mV.
- rx_amp's local rails at 200 fF each: the restore output's eye at ss was 0.682 UI (0.700 for the earlier
  self-biased inverter; block_rx_frontend at ss), at 1 pF 0.694 UI (a scratch run of the same deck). Cause: the
  rails follow the data's current through the header and footer. Fix: 1 pF each.

- rx_amp's current against iref (bench block_rx_bias, transistors, 2026-12-22): the present bias generator misses
  k x iref within +-10 %: at code 6 and iref x1 44.8 to 71.6 uA over tt, ss, ff, ss 0 C and ff 100 C; at twice iref
  60.1 uA at ss and 45.3 at ss 0 C for 127.5 aimed at; the mismatch spread 55 % (3 sigma) at tt. Cause: 1-fin copy,
  replica and complement devices set the current of a 29-fin inverter, and at twice iref the loop runs out of range
  at the supply (on ideal rails the inverter alone carries at most 37.9 uA at ss 0 C). Fix: none found yet.
- Two loops holding the trip point at a vdd/2 divider with quarter-size copies (a scratch try, not kept): the code-6
  threshold moved to -28.5 mV at ff 100 C, outside the trim range. Cause: each copy's drain sits at its loop node
  (vgp 0.25 to 0.56 V, vgn 0.2 to 0.4 V), not at the trip point; a cascode on a divider tap did not help. The same
  copies held at vdd/2 by one-stage amplifiers: no operating point at ff, -47 mV at ff 100 C (the amplifiers' low
  gain). rx_amp's text, "The current against iref (block_rx_bias)", has the figures.
- Less reference current for less receiver current (the margin scan against the receiver's current: make scan-iref
  on 2304c95, 2026-12-22, bench lane at tt and at ss with doubled wires, transistors): below iref x1 the flop-input
  eye at ss with doubled wires falls under the 0.6 UI that the scan asks (0.550 UI at x0.75, 0.595 at x0.5, 0.565 at
  x0.35, 0.559 at x0.25; 0.706 at x1), though every lane row holds at every scale at both places. Cause, read from
  the runs' figures: there the logic trains the data line on the model at transmitter code 8 and receiver code 5
  (7 and 2 at x1), at which the bump's eye is 0.71 to 0.75 UI (0.80 at x1) and the model's flop-input eye is 46 to
  53 % wider than the lane's (27 % at x1); and below x0.5 rx_amp's current stops following iref (27.0 to 28.4 uA
  at tt from x0.5 down to x0.25; rx_amp's text, "The current against iref"). Fix: none; iref_bench stays at 10 uA.
  The page "The margin scan against the receiver's current" has every figure and run.
- A third try, a quarter-size replica of the amplifier in the loop (scratch netlist, block_rx_bias's decks, not
  kept): the replica (4 p / 3 n fins, at code 6, input tied to output) fed 4.2 uA by a pmos whose drain a loop holds
  at the same voltage as its reference copy's, its trip point held at a vdd/2 divider by the footer's gate, the main
  vdda held at the replica's rail by the header's gate, one-stage amplifiers. The code-6 current met k x iref (k =
  3.0) within 0.99 to 1.03 at tt, ss, ff and ff 100 C (0.89 at ss 0 C) and the code-6 threshold stayed within 3.8 mV
  of vdd/2, but over 30 seeds the threshold spread 21 to 25 mV (sigma), outside the trim's -18 / +13 mV; codes 0
  and 12 drew 16 to 24 % more than code 6; and some operating points were not found (6 of 19 points of the dc deck
  at ff, 4 of 30 seeds at tt). Cause: the one-stage amplifiers' offsets (8-fin pairs, 1- and 2-fin loads) and the
  replica's own reach the amplifier's threshold one for one; the replica at code 6 cannot hold the current over the
  codes without undoing the trim; two-stage amplifiers, accurate, found no operating point at ff more often. rx_trim
  at tt on it: 8 of 30 seeds found no operating point, 3 of the other 22 no code, the worst kept threshold +19.1 mV
  from vmid (row rx_trim_offset +-15). With a half-size replica and 32-fin pairs and 16-fin loads the threshold's
  sigma fell to 8.8 mV at tt, and operating points were still missing at ff and ss 0 C. Fix not found: rx_amp's
  text, "Third attempt: a replica of the amplifier in the loop", has the figures.

## Receiver clock and flops (rx_saff, rx_div2, rx_demux2, rx_clkbuf, rx_databuf)
Figures first written in 8a9ccf0 (the leaves' first cut).
- Dynamic C2MOS latches in rx_div2 and rx_demux2: held nodes of the demux drooped by up to 114.5 mV at ss, 100 C,
  within their 250 ps (the rx_clock_tran bench of that cut, since replaced by block_rx_clkbuf and block_rx_saff; no bit error), and their floating nodes made the DC operating point of
  any deck holding them singular or nearly so. Fix: a clocked feedback inverter on every latch (1-fin stacks, on
  only while the latch is opaque), so every node is driven at DC.
- The operating point of the rx_clock bench did not converge (gmin and source stepping failed; the transient op
  ran for over 10 minutes). Cause: the dynamic latches above, and rx_saff's cross-coupled pair. Fix: that bench
  starts from zero (uic).
- ngspice control language: a vector named `ne` is read as the operator "not equal". Fix: renamed.
- The data's matched buffer at a quarter with a capacitor as its load (scratch runs of block_rx_databuf's circuit,
  transistors, commit 7451acb's leaves): rx_clkbuf's chain A at 1/4 (1/1, 1/1, 4/4, 13/16 fins) with 3.7 to 4.0 fF
  on d matched the clock buffer at tt (the clock's delay less the data's -0.2 to -0.4 ps, against 0.23 with the
  rx_clkbuf of that time) but not over corners: -1.3 to -1.6 ps at ss, +0.4 to +0.5 ps at ff, and -3.5 ps at tt with
  every wire doubled. Cause: its inner nets are mostly the fixed 0.15 fF of each net and its load a capacitor, all
  scaling with cap_scale and wire_scale, where the clock buffer's nets are mostly gates. A first stage of 1 / 1 fins
  also made the data's restore 1.1 to 1.6 ps faster than the clock's (2 fins of load for 14). Fix (rx_databuf):
  the load as gate-only devices, 24 / 24 fins on d and no capacitor, and 6 / 6 fins on its input so that each
  restore drives 14 fins: 0.36 / 0.37 / 0.33 ps at tt / ss / ff and 0.02 ps at tt with doubled wires (bench
  block_rx_databuf; scratch for the doubled wires).
- rx_databuf with N4 at 13 n / 16 p: d's falling edge led the clock's by 0.98 ps at ss and its rising edge lagged by
  0.24 ps (block_rx_databuf on 83c2dff), a 1.2 ps spread between d's edges; bench lane at ss (bfea421) lost 0.3 to
  0.8 ps of every margin and 0.008 UI of the flop-input eye against main. Cause: the chain's pull-up / pull-down
  balance differs from chain A's (its first two stages at 1 / 1 fins); not traced further. Fix: N4 at 12 / 17 (both edges within 0.4 ps of the clock's at tt,
  ss, ff; a4d24f9).

- The data's matched buffer at a quarter (rx_databuf: rx_clkbuf's chain A at 1/1, 1/1, 4/4, 12 n / 17 p fins, its
  loads as gate-only devices in place of the 28.2 fF spine replica; a scratch branch of this tree, 2026-12-22, bench
  lane through signoff sim, transistors): the delay stayed matched (the clock's less the data's 0.28 / 0.26 / 0.27 ps
  at tt / ss / ff against 0.23 / 0.22 / 0.25), the energy at tt 27.5 fJ a bit against 31.8 (the buffer 0.73 fJ
  against 5.06), every lane row met at the six places run, but the flops' margins before the next crossing 0.1 to
  0.2 ps below today's at tt and ss and the tt eye 0.002 UI narrower; with N4 at 13 / 16 every ss margin was 0.3 to
  0.8 ps below (d's falling edge 1.2 ps ahead of its rising one). Its first cut failed the model's flop-aperture fit
  ("2 clean fall captures"): the flop vernier's d had lost its 30 fF load, and the fit was kept at the old load.
  Not kept: the final sizing was not run at ff nor with doubled wires, its margins are short of today's by those
  tenths of a ps, and the vernier's d load no longer matches the lane's. Next: the vernier on the new buffer's
  edges, and the buffer's last stage sized for the margins, then the lane at every place.
- The quarter (rx_databuf at 1/1, 1/1, 4/4, 12 n / 17 p, gates alone on d) at ss with every wire doubled (bench
  lane, transistors, 2026-12-22, the same codes as main's): the ck and ckb flops' margins after the last crossing 0.86
  and 0.75 ps below main's, the flop-input eye 0.7004 against 0.7056 UI. Cause: d's falling edge 1.16 ps later than the
  buffer before's there (scratch replays of main's lane records at main's codes: within 0.35 ps at the other five
  places); the quarter's one-fin first stages drive nets that are mostly the fixed 0.15 fF, which doubles with
  wire_scale, through pull-ups weaker than their pull-downs, and a second fin moves the edge by 3 to 6 ps. Fix:
  rx_databuf at a half of chain A (1/1, 3/3, 7/8, 27 n / 34 p) with 7.5 fF (cap_scale x wire_scale) and 13 / 13 gate
  fins on d: each of d's edges within 0.45 ps of the buffer before's at all six places in the replays (the worst
  margin -0.35 ps at ss with doubled wires, -0.13 at ss, +0.23 to +0.40 elsewhere, at main's codes). With gates alone
  the half followed wire_scale too little, with a capacitor alone twice as much.
- rx_databuf at the half (bench lane at the six places, transistors, 2026-12-22): at ss, at main's codes, every flop
  margin 0.20 to 0.30 ps below main's and the flop-input eye 0.0037 UI narrower (the other places as main's or better,
  ss with doubled wires 0.13 ps below on one margin). Cause: at ss d's rising edge is 0.21 ps later and its falling
  edge 0.30 ps earlier than the buffer before's, and at ss those two edges bound the margins; the N4 ratio that puts
  them back costs ss with doubled wires as much. Fix: none found; a capacitor on a2 or a weaker N2 pull-up moved the
  two places apart in replays, not sized (rx_databuf's README).

## The group's clock spine (rx_spine, the data bit at the far column)
- What failed: bench lane at ss with doubled wires, with the spine drawn as its RC ladder and the data bit at the
  far column 0 (rx_databuf as it was): 1 bit error in 383; the ck flop's margin before the data's next crossing 5.55
  ps (25.05 with the spine lumped at the root, the CI-form run of main), the ckb flop's 15.45 (35.05) (run
  /work/runs/spine/lane_ss2_a). Cause: the far column's clock comes 18.9 ps (ck) and 19.9 ps (ckb) after the clock with
  the group's load lumped at the root, which the data's matched buffer was made to follow (bench block_rx_spine at ss
  with doubled wires, /work/runs/spine/b_ss2): the spine's RC, 237 ohm and 3.5 fF a 20 um segment, four times with
  doubled wires, and the pins beyond each segment. Fix: the spine's delay in the data's matched path: two of the
  spine's own 20 um segments (40 um of M6) from rx_databuf's output stage to its port d, which add 3.4 to 6.2 ps
  (9.8 to 16.5 with doubled wires), so that at ss with doubled wires the far and the near column's least margins come
  out equal (scratch runs, /work/runs/spine/rep; "Receiver clock and flop leaves: notes", section "The group's clock
  spine and its skew").
- What failed: with 30 um in place of the 40 (the spine's mean over the columns), bench lane at ss with doubled
  wires (run /work/runs/spine/lane_ss2_b): the training on the model took data receiver code 0 for bit 0, where the
  lane's eye at the flop input was 0.344 UI (the row asks 0.5), and 1 bit error. Cause: the receiver code the training
  takes there turns on a small move of the model's window (its stress window [0, 1] against main's [1, 1]), and the
  lane at code 0 is 0.2 UI narrower than at code 1 (the model's width 82 % wide of the lane's; 44 % on main); the
  circuit itself ran clean at code 1 (0 errors, 0.562 UI: a scratch rerun of the lane's transistor part at that run's
  block figures, /work/runs/spine/forced). The 40 um (for the margins' sake above) did not change the training's
  code: bench lane at ss with doubled wires on it (run /work/runs/spine/lane_ss2) took code 0 again, 0 errors but the
  eye 0.321 UI (rows eye_width and eye_width_wire2x missed), where the same run's transistor part at code 1 gives 0
  errors and 0.557 UI (/work/runs/spine/forced2). Not fixed: the code is the training's on the model, whose width at
  ss with doubled wires is 42 to 96 % wide of the lane's (44 % on main; pending row rx_reference names it).
- What failed: bench block_rx_spine's first run at tt stopped: ck never rose at the root. Cause: the deck's kit
  inverters took their nets in the order VSS VDD A Y, where the kit's cells are A VDD VSS Y (their .SUBCKT lines), so
  the clock's source inverter had its input on ground. Fix: the kit's order in the deck.
- What failed: the model's per-column delays were first read from the ladder's root, while the model's clock front
  end is fitted on clock copies with the group's load lumped at the root: the ladder's root comes earlier than the
  lumped clock (3.0 ps at tt, 12.1 ps at ss with doubled wires; scratch runs of the deck with the load lumped,
  /work/runs/spine/scratch), so the model would have put the far column 3 to 12 ps later than the transistors do.
  Fix: the spine's deck carries a second copy of the clock path with the load lumped as the clock copies take it,
  and the model's delays are each tap's after that copy's edge (Params.spine_ck_ps, spine_ckb_ps; the root's own at
  column 4).

## Channel (bench side)
Figures first written in 8a9ccf0 (the channel's notes; the channel's code is d935f92's, unchanged since).
- An RC ladder with the trace's own capacitance and no inductance was 3.3 dB off the scikit-rf model at 16 GHz
  (Python). Cause: at 4 GHz the trace's wL (11 ohm/mm) is as large as its R: an RLC line between 50 ohm ports. Fix:
  inductance in every section of the ladder.
- Fitting the T line's delay on complex S21 gave about 0 ps and a 125 ps pulse error of 5 to 9 % (Python). Cause:
  lumped LC sections ring at the pulse's 10 ps edges. Fix: the T line holds a share of the trace's L and C, fitted
  on the pulse response (1.78 % in ngspice, bench channel at tt).
- Batched numpy solves ran for minutes. Cause: OpenBLAS started a thread per core on a shared machine. Fix: one BLAS
  thread unless the caller sets one.
- pytest.approx's default absolute tolerance (1e-12) swallowed picofarads: a doubled ground capacitance passed.
  Fix: abs=0 on every comparison of such values.

## Lane bench and measurements
Figures first written in 8a9ccf0 (the measurements' notes).
- The code sweeps' rails were tied to a node named vss that the deck never defined: ngspice stopped on a singular
  matrix. Fix: the code nets tie to the bench's supply net or to ground (node 0).
- `read_wrdata` refused the table of a DC sweep (its scale is not time). Fix: the receiver sweep is a quasi-static
  transient ramp (0.1 vdd to 0.9 vdd in 40 ns through 1 kohm).
- The analog delay picked the first of many equally good shifts, at the early edge of the eye. Fix: the middle of the
  widest run of best-agreeing shifts.
- `wrdata f v(a) -i(vdd)` wrote one column named `v(a) -i(vdd)`. Cause: ngspice read it as one expression. Fix: the
  reader refuses a header whose length differs from the rows'; currents are negated in Python.
- A test expected `align` to fail on a stream one frame late; it did not (the 64-ones and 64-zeros runs still match,
  29 errors in 383). Fix: the test expects the errors; the skewed case is found without errors only with
  max_skew = 1.
- measure_segments took its runs in the order given: the first of the list stood for the first segment, and a
  rising edge into a segment's first checked bit was counted by its place in the list (k > 0). A test giving the
  three segments of the pattern in reverse order (the first of them then the one without PRBS7 bits) stopped in the
  level's drift ("no eye centre"), and the edge count could take the preamble's last bit for a checked one (Python,
  tests/test_lane.py on synthetic waveforms; bench lane gives its segments in order, so no bench figure moved).
  Fix: the runs are sorted by their first checked bit (`first`, required when there are several) and the edge into
  a segment is counted where first > 0.

## Benches: ngspice control language
Figures first written in 8a9ccf0.
- After `reset` and a second analysis, vectors made by `let` in the earlier plot were not found. Fix: print each run's
  figures right away, or `setplot const` before making results that must last.
- `let m = x > 0` does not compare; `gt` does. `vector(n)` holds 0 .. n-1, not zeros. `$&name` takes no index.
- Run levels first sampled at bit start + 70 ps, mid-transition at tt. Fix: sample at bit start + 130 ps.

## The transistor lane
Figures first written in 9579b89 (the first list of design failures, with the matched data buffer) unless an entry
names another.
- No operating point of the whole lane: gmin stepping, source stepping and the transient op all failed (7 to 8
  minutes each time). Causes found by cutting the deck down: the dynamic latches (above); the bench's phases all
  high before their first edge, which left every branch of tx_mux4 off and its output floating; and, with both
  fixed, the whole deck found none within 10 minutes (the transmit and the receive half alone converged). 1 Gohm from every node to ground
  (`.option rshunt=1e9`) did not help; 100 Mohm did, but would pull the line's DC level about 15 mV (some 25
  nodes a line against the keeper's 150 kohm), so it was not kept. Fix: the phases run from t = 0 with exactly one
  branch open, the latches are static, and the lane starts from initial conditions (uic): every node of every line,
  bump and pad at the level its keeper holds for the first bit sent, every other node at 0 V, settling in the bits
  before the preamble.
- The seven load bits of the clock path as whole rx_saff and rx_demux2 cells made the lane three times slower
  (5.4 against 15 ps of simulated time a second, tt, first nanoseconds), and added those bits' own switching to
  vddc. Fix: rx_clkload, the clocked devices of one bit with their other terminals on the rails (a test checks
  its fins against the netlists).
- A largest time step of 0.5 ps made the lane run about 60 minutes. Fix: 2 ps (ngspice's error control at
  reltol 1e-3 still takes smaller steps at the edges), about 2.5 times faster on the same deck.

- 6 bit errors in 383 at tt with every wire load doubled (bench lane), with an eye of 0.84 UI at the flop input.
  Cause: the clock reached the flops through rx_clkbuf and the data did not, so the clock, sent in quadrature,
  sampled 88 ps after the data's crossings at tt (25 ps past the eye's middle) and later still with the doubled
  spine. Fix: the data takes an rx_clkbuf of its own in rx_slice, loaded like the clock spine (32 fF on each
  output), so its delay tracks the clock buffer's.
- CI ran the six lane runs one after another (six runs of about 35 minutes each, stopped after the first). Cause: `.ci/run` sets OMP_NUM_THREADS=1 for
  numpy, and GNU `nproc` obeys it, so `signoff run -j "$(nproc)"` got -j 1. Fix: the core count is read with
  `getconf _NPROCESSORS_ONLN` before the thread variables are set. First written in b71c261 and ea38c87; no record
  names the CI run's commit.
- The level of the first checked bits had not settled: at ss, code 6, the eye centre read 370 mV over bits 0-39,
  333 over 40-79 and 301-302 mV from bit 120 on, and the code sweep averaged bits 40 to 72. Causes (scratch lanes):
  the channel's T lines started discharged under `uic` (the receiver pad fell from 361 to 96 mV in 10 ps and took
  about 100 bits to recover), and the transmitters powered up from 0 V (tx_pulse's pg at 0 V turned the pull-up on,
  and both pads jumped about 50 mV). Fix: the T lines carry `ic=` at the start level, an operating point of the
  transmit half alone (pads held at their start levels through 1 kohm in that deck only) gives the transmitters'
  initial conditions, and every line starts at the settled level the block simulations measured at its code;
  the level then holds within 1.5 mV over the checked bits. First written in baca356.
- A largest time step of 4 ps aborted the lane ("Timestep too small" at 4.26 ns); 2 ps is kept. First written in
  baca356.
- Bench lane stopped before its first bit at a process and temperature inside the specification's range that the
  three corners do not visit: the operating point of the transmit half's start deck (tx_start.sp) failed in gmin
  stepping, source stepping and the transient op ("timestep too small"), with wire loads as estimated and doubled;
  with `.option rshunt=1e12` in that deck alone source stepping converged with the estimated loads and still failed
  with them doubled (scratch). Reproduced by bench starts at ss, 0 C, 0.665 V, wire_scale 2 (transmitters at codes
  0, 6 and 12, lines started at vmid): the first segment's start failed at every code (each about 100 s), the second
  converged by gmin stepping (these failing runs first written in 4c2354d). Cause, by cutting the deck down
  (scratch, that place): the data transmitter alone converged by source stepping, the clock transmitter and the
  neighbours alone by gmin stepping; in one deck source stepping steps every part together and failed. The data
  transmitter's gmin stepping failed in each of the 8 input states of txd0..3 at t = 0 with txd0 = 0 (the first
  segment's) and in 2 of the 8 with txd0 = 1, with tx_mux4 driving tx_pulse: each alone, or tx_pulse from a source,
  a resistor or a kit inverter, converged by gmin stepping, and a shunt of 1e8 ohm on every node did not make it
  converge either, so it is not a node that only leakage holds. The wire loads do not enter an operating point
  (capacitors are open at DC): with them doubled the lane's codes and start levels differ, which is where the two
  scratch runs parted. Fix: halswing/lane.py's
  transmit_start solves the transmit half as its independent parts (the data transmitter, the clock transmitter,
  the neighbours with their shared string; they share only ideal sources, so the operating point is the same), one
  deck each, each trying no shunt, then 1e12 and 1e10 ohm in turn. Met: bench starts (`make starts`, commit 64ad46a)
  at all 24 places (tt, ss and ff with their own res_scale and cap_scale, 0 and 100 C, 0.665 and 0.735 V, wire_scale
  1 and 2): every one of 1032 operating points converged (the first segment's data transmitter by source stepping
  at every place, every other start by gmin stepping, none needing a shunt); the lane's own start at the codes the
  logic trained on the model at ss, 0 C, 0.665 V converged with both wire scales (scratch), and the parts' start at tt
  lies within 0.06 mV of the one deck's (the bench starts' notes have both).
- rx_trim's DC sweeps leave the rails at 1e12 ohm for some seeds at places the corners do not visit, as seed 28's
  does at ff (0 C, 0.735 V, again here): seed 18 at tt, 100 C, 0.665 V and seed 22 at ss, 100 C, 0.735 V (bench
  starts, `make starts` on 64ad46a, both wire scales). The bench's own ladder of shunts took each to 1e9 ohm,
  inside the rails; every seed converged at all 24 places.

## Trim benches (rx_trim, tx_trim)
Figures first written in 8f84e80 (the trim benches) unless an entry names another.
- Every mismatch seed drew the same offsets. Cause: ngspice takes the first `.option seed` of a deck, and the
  corner's header carries seed=1; a seed line after the header's include was ignored (ngspice only warns "Multiple
  'option seed' found"). Fix: the seed line goes ahead of the header, and the bench fails if two seeds draw the same
  offset on one device.
- An `op` after `alter` started from the previous sweep's last point and returned about 1e15 V with no error line
  (rx_amp with the planted fault, tt, seed 13). Fix: the decision is read from a DC sweep, and a swept node outside the
  rails by more than 50 mV fails the bench.
- tx_trim at ss, code 12, still drifted 2.84 mV per 100 bits after 64 settling bits. Fix: a second run from the
  first run's level; the bench fails if that one still drifts. First written in baca356.

## Logic (rtl/) and its bench
Figures first written in 8f84e80 (the logic and its bench; the model's error rates: model).
- A sweep's last reading was dropped, because the step change took priority over it: data codes came out 12 and
  the clock sweep found nothing. Fix: the result and the step's entry in separate branches.
- Icarus 13 could not elaborate `a[i][k]` or `a[i][4:1]` on packed 2-D arrays inside loops. Fix: those expressions
  rewritten.
- A clock window of (5, 6) kept code 5, where the model's statistical eye gives error rates of 1e-4 to 1e-6 for the
  group, which a 256-bit check passes. Fix: a longer clock check that ends early on failure, and ties resolved toward
  the middle of the range.
- The bench's mission check right after a forced code was released saw one wrong word while the line re-settled.
  Fix: the bench waits 100 words.

## Block simulations and the model (halswing/blocks.py, halswing/model.py)
Figures of the entries up to the first fault's replacement first written in baca356 unless an entry names another;
the entries after them name their runs.
- Lines started at their level sank at once. Cause: under `uic` the channel's T lines (about 0.6 of the trace's
  capacitance) start discharged; ngspice's T line ignores `.ic` on its nodes. Fix: the T lines carry `ic=` at the start
  levels (the lane's decks too).
- A level fitted over 20 to 32 bits of PRBS7 picked up about 1.1 mV/ns of drift from the pattern itself (code 6 read
  339.4 mV against 344.7 mV from a long run). Fix: the fit sits on PRBS7 bits 114 to 133, which read 0.01 mV/ns on two
  settled long runs.
- Levels from one start were up to 25 mV off (ss code 7: 308.8 against 332 mV). Fix: two starts bracketing the level
  at the codes near the middle, the level where the drift is zero.
- A current source named `oim...` was read as a lossy line; a repeated code gave duplicate instance names. Fixes:
  renamed; codes de-duplicated.
- `onoise_total` is V rms, not V^2: the input noise first read 2.65 mV in place of 0.19 mV. Fix: read as V rms.
- At ss the edge run's receiver sat 18 mV below the line and saw no falling edge; clock-path delays read with the
  clock line 30 mV off its threshold came out 68 / 92 ps. Fix: each receiver (and the clock's neighbour) at the code
  nearest its own line's level.
- Every ff level copy stopped on "Timestep too small" at a 5 ps largest step. Fix: retried at 2 ps.
- The flop's vernier rule "clean old capture" never held on a toggling pattern. Fix: a capture is clean when its
  clock-to-q is within 10 % of the nominal.
- The level decks named each line's rx_restore output r<line><tag>, which for the two neighbours is their own far
  bump node: every neighbour was driven by its own receiver's inverter and ran off to about 95 or 620 mV, and the
  victim's level followed the neighbours' start (397.4 against 406.5 mV at code 10). Fix: the output is q<line><tag>;
  a test fails on the old naming. (The same slip had explained a 29 mV level drop under an earlier model fault.)
  First written in 719b0ed.
- Neighbours started far from their level (to save decks, the end codes put on the neighbour lines) drift, and the
  drift read into the victims 1.3 to 6 mV low. Not kept.
- The flop's vernier placed its data edges against the clock's input edge, not against ck: with a slow rx_clkbuf
  (the model fault) ck came 87 ps late and the block failed. Fix: a three-cycle pre-run with the data held reads
  ck's delay, and the vernier follows it. First written in 719b0ed.
- The flop's vernier with each probe's d driven by rx_databuf, as rx_slice drives it (in place of a kit INVx8 into
  30 fF), failed its fit at tt (the block simulations' flop vernier, a scratch run at tt in /work/runs/buffer2/vernier,
  transistors; rx_databuf's text, "The flop vernier on rx_databuf's edges"; the fix in commit ccb8875): 2 clean fall
  captures of the new bit, fewer than 3. Cause: a capture was clean when q
  moved within 10 % of one clock-to-q, the median of the captures far ahead of the clock, and rx_saff's q falls slower
  than it rises (38.5 against 31.4 ps at tt): the way that had more captures ahead of -20 ps set the median, and every
  capture of the other way was unclean. Fix: each capture against the clock-to-q of the way q moved (a test holds a
  flop whose q falls 25 % slower, which the old rule fails).
- The first circuit fault aimed at the model (rx_restore's pmos at 1 fin) no longer moved stat_eye_width with the
  redesigned transmitter (0.576 UI): the clock path carries the same rx_restore and slows with it. Replaced by a slip
  in rx_clkbuf's ck pull-up, which the block simulations read. First written in 719b0ed.
- A fit that failed fell back on another form and nothing said so: clock_front_end_fields zeroed the clock's three
  charges when any of its fits failed (fewer than 4 edges, one threshold, a negative fixed delay), and the model then
  took the edge run's constant delays for ck and ckb; the data front end's fit fell back the same way to the constant
  fe_delay_*; the flop-input edge time to one direction's or to 250 ps. Fix: every fit the model takes is checked
  (halswing/blocks.py, FitChecks: enough edges at two thresholds or more, a positive charge inside its grid, the
  residual, the values in range; the level copies, pairs, settling, the long copy's bias, the responses, the flop's
  vernier, noise and jitter), printed with its figures, and one that does not hold stops benches model and lane
  ('# ERROR'); a path that does not follow its input at all is printed as stuck and the model then decides nothing.
  Bench fits and `make fits` run the checks over the specification's range (the model's notes, "The fits over the
  range").
- The data front end's falling fit at ff was wrong and nothing said so (bench model and bench lane at ff, CI-form run
  of 72895b0, block simulations: transistors, their stored waveforms fitted again by this tree's code, scratch): in
  the edge run the victim's bump came back above the threshold of the front end at rx-2 for 6 ps (7108 to 7114 ps),
  and that dip's falling crossing was paired with the next real falling edge of that front end's output, 230 ps on;
  the fit put its charge at the top of its grid (1.07 V*ps, fixed delay 17.4 ps) with a residual of 22.8 ps rms, and
  the model at ff ran on it. Cause: the data's pairing took the first output edge within PATH_SPAN after any crossing,
  without the guard of the clock's pairing. Fix: both pair by clean_pairs (no crossing is paired whose neighbour the
  same way lies within a UI or before its output edge). On the same waveforms the falling fit reads 0.255 V*ps,
  28.3 ps, 0.34 ps rms over 13 edges; the worst bit's statistical eye at that run's trained codes went from 0.821 to
  0.807 UI (model, on those block figures).
- At ss, 0 C, 0.665 V with doubled wire loads (bench fits, `signoff sim --at`, transistors) the clock front end's fit
  had one threshold (10 and 11 edges): the clock line's one copy sat at code 7, 23 mV below the clock threshold at
  the receiver's turn code 5 (331.7 mV), because code 8's first estimate (the data pairs' straight line from code 7
  to 10) lay above that threshold while its level lay 4 mV below it; under bump peaks of 349.4 mV the receivers at
  codes 5 and 7 (14 to 18 mV of overdrive at the peaks) never switched, and only the one at code 3 did. The model
  then took the constant delays silently (above). Fix: two clock copies, the code below the threshold by its
  estimate and the one above (clock_copy_codes), the clock fit over both. There every fit then held (40 to 44 clock
  edges at 3 thresholds, 1.3 to 3.5 ps rms).
- Open (a design finding, not fixed): at ss, 100 C, 0.735 V with doubled wire loads (bench fits, `signoff sim --at`,
  commit 8bbdfc8, transistors) two fits do not hold, and the place fails `make fits`. The data front end's rising fit
  reads 7.11 ps rms (over 6 ps): the receiver at rx-2 (code 2, 353.4 mV) answers a single low bit whose bump dips
  15 mV below its threshold for 70 ps with a runt (its output down to 0.33 V of 0.735 V and back), and the next
  rising edge comes 56.5 ps after its crossing against 73 to 83 ps for the same receiver's other edges. The clock's
  ck falling fit reads 6.12 ps rms (7.94 with one copy): on the copy at code 6 (349.7 mV) the receiver at c+2 (code
  6, 374.3 mV, 18 mV under the bump's peaks) gives runt ck pulses (0.28 to 0.68 V), and its ck falls 54 to 80 ps
  after the crossings against 90 to 100 ps at the other receivers. Cause: a receiver's output that has not finished
  its swing when the bump turns back; the model's front end (an overdrive integral and a fixed delay) has no memory
  of an unfinished swing, so it puts such an edge up to 34 ps late. Where the logic trains a receiver that near the
  bump's peaks (or a data level that near its threshold), the model's eye at this place is not the circuit's. Not
  fixed: the check stands at 6 ps; a front-end form with the output's state, or receivers placed nearer their
  lines' levels in the edge run and the clock copies, are the options.
- With rx_amp biased from iref, at ss with doubled wire loads (the sign-off's place; a scratch run of bench lane,
  `signoff sim --at wire_scale=2`, transistors) the bench stopped: the data front end's rising fit read 6.94 ps rms
  and the clock's ck rising fit 6.52 ps rms (the self-biased rx_amp: 3.54 and 4.50 ps rms, bench fits at that
  place). Cause, read from that run's waveforms: runts as above, at the sign-off's own place. The receiver at rx-2
  (316.2 mV) answered a low bit 69 ps long with a fall to 240 mV that turned back, and its next rise came 67.9 ps
  after the bump's crossing against 89 to 93 ps for its other rises (23 ps early against the fit); the clock
  receiver at code 0 on the copy at tx 8 gave two ck rises 59.6 and 62.9 ps after their crossings against 92 to 107
  (24 and 26 ps early). The fit's form starts every edge from a settled output; these edges start part-way. Fix:
  clean_pairs leaves out an output edge that comes less than half a UI after the output's last crossing the other
  way, and each fit prints how many it left out (runt_edges); the check stays at 6 ps. On the same waveforms the
  rising fit reads 2.28 ps rms (one edge left out) and ck rising 4.44 ps rms. The model's front end still has no
  memory of an unfinished swing: at such an edge it and the circuit differ, which model_width_agree reads.
- `make fits` (FITS_JOBS=8) on a clean clone of 9eade5d, with rx_amp biased from iref and the runt rule above,
  2026-12-21 20:29 to 21:19 UTC: every fit held at all 24 places, none stuck; the place that failed above (ss,
  100 C, 0.735 V, doubled wires) read 1.32 ps rms on the data's rising fit and 1.43 on the clock's ck falling fit
  (the model's notes, "The last run"; block simulations, transistors).
- With rx_amp's bias generator the thresholds deck (blocks.thresholds: 13 data and 13 clock copies, input tied to
  output, each with its rx_restore) found no operating point at tt and ff (gmin and source stepping failed, singular
  matrix at nodes of the clock copies' ib cascode; the transient op ran past 5 minutes), and where it converged (the
  same deck without the restores) the clock copy gave 333.9 mV at code 0 against the data copy's 330.7 mV at tt, and
  322.1 against 316.2 mV at ss with doubled wires. A copy of the deck stops the same way at tt (the same singular
  nodes, past 120 s; scratch run). Cause: the deck named the clock copies' iref sources ciref<k>, and a name that
  starts with c is a capacitor, of 5 uF: at DC each clock copy's ib was open, so its bias generator had no current
  (ib at 20 uV, held by gmin alone; vgp at 0.700 V and vgn at 24 mV, header and footer off) and the copy ran on R1
  and R2 alone. One copy at code 0 at tt with ib fed by 5 uA: 330.71 mV, vgp 353.5 mV, vgn 321.9 mV; the same copy
  with the 5 uA source written as a capacitor: 333.86 mV, the clock copies' figure (transistors, scratch operating
  points on the cells of cef9d93). It is not the cell: with reltol 1e-4 a data and a clock copy at code 0 agree to 1
  uV when both are fed and differ by 3.1 mV when the clock copy's source is a capacitor, and a fed copy at code 0
  started under uic from vgp, vgn, the rails, the output and ib at opposite extremes settles at the operating point's
  values at tt (330.71 mV) and ss (316.23 mV), three starts each, and ff (348.98 mV), two starts (scratch runs). Fix:
  the sources are icref<k>, and blocks.bias_fed refuses a deck in which an rx_amp's ib is not fed by one current
  source of 5 uA from vdd (thresholds calls it before running; tests fail on the old naming, on a reversed or doubled
  source and on a missing one). With the fix the whole deck converges by gmin stepping in 5 to 9 s at tt, ss, ff and
  ss with doubled wires, and every clock copy equals the data copy at the same code to 0.001 mV (code 0: 330.708 /
  316.234 / 348.984 mV at tt / ss / ff; blocks.thresholds of this tree on the cells of cef9d93, scratch runs,
  transistors).

- The budget's supply paths (bench model's block simulation of the supply sensitivities): the clock deck's operating
  point failed at tt (rx_div2's latches; gmin and source stepping both failed). Fix: `.option rshunt=1e12` in that
  deck. A budget test at 200 mV of supply noise hung on a huge noise grid: the test uses 40 mV, and the search for
  the tolerated supply noise stops at 25 mV. This NumPy has no np.trapz: np.trapezoid.
- The budget's eye (bench model, transistors for the sensitivities, the model for the eye): 0 / 0 / 0.089 UI at tt
  / ss / ff under 10 mV rms on each chiplet's supply, against the aim of 0.5. Cause: the receiver's own supply moves
  rx_amp's threshold 0.52 / 0.48 / 0.50 mV a mV at DC (0.38 / 0.39 / 0.34 over the band), 3.4 to 3.9 mV rms at the
  decision, and the clock replica's threshold moves ck and ckb apart (1.0 to 6.8 ps rms); the transmitter's supply
  alone leaves 0.58 / 0.08 / 0.19 UI. Fix: none yet (signoff/pending, stat_eye_budget).
- The two chiplets on their own supplies (a branch of this tree, 2026-12-22, not merged and not in this repository:
  its decks, its commit and its run folders are not here, so every figure of this entry is that branch's as recorded
  when it ran and none can be rerun from this tree): the slice's ports vddd_t
  vddc_t vss_t and vddd_r vddc_r vss_r, each chiplet through a network (package and interposer 0.10 ohm and 100 pH,
  micro-bump 0.03 ohm and 15 pH, 20 pF of on-die decoupling behind 1 ohm: values stated for the branch's network, not
  derived from the floorplan), 10 mV rms of noise
  over 10 MHz to 1 GHz on each chiplet from fixed seeds and 0.5 ps rms on every edge of the bench's clocks and phases
  (bench lane, transistors): every row met at tt, ff and both with doubled wires; at ss the model's width was 51.6 %
  off (row model_width_agree) and with doubled wires 1 bit of 383 was wrong (row prbs_wire2x), a lone bit at the flop
  input 74 ps wide, sampled 14 ps before its falling crossing. Cause: the transmitter's vmid follows its chiplet's
  clock rail and the receiver's threshold its own data rail, 13.4 mV rms apart, and the model (so the training)
  knows no supply noise; the same deck with the noise at 0 V received every bit (36.6 ps least margin). The lane's
  CPU a checked bit rose to 1.8 to 2.4 s, mostly the jitter's separate breakpoints. Fix: not yet (signoff/pending,
  two_chiplets; a threshold that follows the transmitter's vmid, the model with the supply's noise).
- The two chiplets on their own supplies, in this tree (bench lane, `signoff sim signoff/halswing.toml lane` with
  --corner tt, ss, ff and ff with --at wire_scale=2, transistors; the networks of benches/lib/supply.sp, the notes
  "Each chiplet on its own supply, and the ripple lane"). Three failures met:
  - The receive states of the ripple lane's deck (rx_start, its supply at the receive die's level at t = 0, a copy of
    the header with vdd rewritten) stopped ngspice on `.param vdd=0.713752.param res_scale=1.0`: the rewrite's
    pattern took the line's end with the blanks after the value. Found on a scratch run of the deck before any bench
    run (a first bench run at tt on that code was stopped (killed before its end) and is not a result). Fix: blanks and tabs only
    (lane.rx_setup; its test rewrites vdd alone in a three-line header).
  - At ff with doubled wires the rows' lane stopped 0.19 ns in with "Timestep too small" at vgaa#branch and, in its
    retry at 2 ps, at vnba#branch (the group lines' and a neighbour's PWL sources into their kit inverters, on the
    transmit die's data supply), both with KLU, as the metered decks at tt stopped with KLU before (METER_CORNERS).
    The supply networks' 0 V meters (the slice's four ports and vmnb) are such sources, and the start's inrush (every
    block's inner node charging from 0 V under uic) moves the dies' supply and ground together by up to 38 mV in the
    first 0.25 ns while each die's supply less its ground stays within 8 mV and is within 0.5 mV of its level after
    0.5 ns (a scratch run of the deck at tt, 5 ns). Fix: run_lane's last try is the deck at 2 ps without KLU
    (retry_sparse_deck); with it the rows' lane at that place ran (519 s): 0 of 383 bits wrong, the flop input's eye
    0.894 UI (the CI-form run of 1b1115f on ideal sources 0.892), rx_swing 161.0 mV (159.9), the energy 0.03943 pJ/bit (0.03947),
    the least margin 52.2 ps (52.2), every row of bench lane met at that place; its ripple lane (KLU, 2.5 ps) ran over
    run_lane's 55 minutes and was stopped (619 s at ff with the wires as estimated): RIPPLE_PLACES leaves it out.
  - The ripple lane at ss with doubled wires: 25 of 383 bits wrong, the flop input's eye 0.609 UI, the least
    sampling margin 4.4 ps (the ckb flop, after the data's crossing), where the rows' lane at the same place and codes
    received every bit (least margin 25.3 ps) and the ripple lane at ss with the wires as estimated received every
    bit (least margin 13.1 ps). Over the run the margins are least where the sine is at its extreme (the transmit
    chiplet at -14 mV, the receive chiplet at +14 mV, the first 8 ns of checked bits: the ck flop's least time to the
    data's next crossing 4.7 ps, the ckb flop's from the last 4.4 ps; 35 ps and more from 20 ns on, where the sine
    passes zero). Cause: the two chiplets' supplies 28 mV apart move the line's level against the receiver's
    threshold and the data's delay against the clock's (the budget's two terms, signoff/pending stat_eye_budget);
    the training does not know the ripple. Where the errors fall was not read bit by bit. Fix: none yet (signoff/
    pending, two_chiplets). The ripple's other extreme (the transmit chiplet at +14 mV) falls on the pattern's 64
    ones and 64 zeros, which carry two transitions, so its timing is not swept by the PRBS bits; a scratch rerun of
    the same deck with the two chiplets' phases swapped (the transmit chiplet at +14 mV at the first checked bit, the
    receive chiplet at -14 mV; the transmit start's inner nodes left at the first deck's level, 27 mV off) had 10 of
    383 bits wrong, the flop input's eye 0.123 UI and the least margin 2.1 ps (the ck flop, before the data's next
    crossing), again least in the first 8 ns: both extremes fail there.
  Figures of these runs, the rows' lane on its networks against the CI-form run of 1b1115f on ideal sources (the same codes
  at every place): bits wrong 0 of 383 at tt, ss, ff, with both wire scales at tt and ss; the flop input's eye
  0.901 / 0.912 / 0.808 / 0.557 / 0.933 UI (tt, tt doubled wires, ss, ss doubled, ff) against 0.899 / 0.921 / 0.807 /
  0.550 / 0.933; rx_swing 106.7 / 103.2 / 89.7 / 96.7 / 159.6 mV against 106.7 / 102.5 / 90.0 / 97.2 / 159.0; the
  energy 0.02976 / 0.03709 / 0.02811 / 0.03606 / 0.03252 pJ/bit against 0.02977 / 0.03711 / 0.02812 / 0.03608 /
  0.03255; the least sampling margin 49.4 / 52.2 / 44.7 / 25.3 / 53.4 ps against 49.0 / 52.8 / 43.5 / 25.0 / 53.4;
  model_width_agree 4.8 / 16.4 / 2.1 % at tt / ss / ff (CI 5.1 / 16.5 / 2.1). The dies' supplies less their grounds
  over the checked bits: their mean 0.13 to 0.39 mV below the bench's level (the IR drop that the start decks leave
  out), their first and last 64 bits' means within 0.09 mV, their extremes within 4.5 mV of their level on the
  transmit die (tx_data 695.8 to 703.4 mV at tt) and 3.9 mV on the receive die. The ripple lane: 0 / 0 / 0 / 25 / 0
  bits wrong, eye 0.846 / 0.723 / 0.550 / 0.609 / 0.900 UI, least margin 43.0 / 26.9 / 13.1 / 4.4 / 50.5 ps, the
  on-die sine 13.96 to 14.03 mV on every rail (the network passes 10 MHz), CPU 483 / 443 / 435 / 421 / 619 s against
  the rows' lane's 434 / 382 / 347 / 324 / 493; the model's budget eye at the same places 0 UI (bit 0: 0.366 / 0 /
  0 / 0 / 0.054 UI).
## Sequencer (training)
- With the transmitters' start code at 8, a dead bit (the bench's time-out case) failed its whole group: the clock
  sweep needed all eight bits error-free, so the clock never passed and fell back to a code with no clock. Fix: a
  clock code passes when every bit that passed in the first data sweep is error-free, and a clock with no passing
  code keeps its first-sweep code.
- At ss the clock line's level at the clock transmitter's first start code (6) lay about 30 mV below its
  receiver's threshold (model, block figures of the first transmitter): no clock, no data code passed. Fix: start
  code 8 (the present driver's level nearest mid-supply) and a retry of the first data sweep at the next clock codes
  (8, 7, 9, 6, 10) for a group with no passing bit. First written in 719b0ed.
- The kept transmitter codes sat a code low on several bits (statistical eye 0.140 UI at ss, bit 6): the PRBS7
  check, with the neighbours at fixed phases, covers 127 pattern combinations and passes codes whose error rate in
  the model's statistical eye is 1e-2 to 1e-7. Fix: the second data sweep repeats each passing code's check with the
  receiver code one and two steps either side, and keeps the middle of the widest window that passes with margin
  (ss 0.292 UI, ff 0.237 to 0.761, tt 0.593 to 0.657, model). A first version kept the lower of two middle codes
  (the old tie towards code 6) and made ss worse (0.056 UI); the upper one is kept. First written in cac3865 and
  719b0ed.
- Icarus refused loop-variable indices into a two-level packed array (one array holding both margin levels'
  trackers). Fix: one array a level.
- The kit's stock OpenROAD flow (SLVT, synthesis on the SS Liberty, the 5 % derate) missed the 1 GHz word clock at
  the slow corner: -441 ps at synthesis (OpenSTA on the flow's netlist, ideal clocks), 1932 endpoints, all in the
  sequencer. Cause: one path of 32 to 36 cells from the margin phase and the checkers' counts through the range
  check, the early end, the judgement, the window trackers' compare and the middle's add to the code registers,
  and the step change's fanout. Fix: a judge stage (the check judged a word clock later on registered passes) and
  a window stage (compare and middles registered while the code is checked): +74 ps at synthesis. First written in
  1dc7e97 (the logic's notes, "Pipeline", give the runs).
- Then the receiver code pins (drc, crc) missed by 229 ps: the receiver codes were combinational from the margin
  phase (offset add, range check, pick) through the force mux and thermometer to the pins with the port budget.
  Fix: the receiver codes from a register (a word clock inside the loop's waits), and the check bounds too. First
  written in 1dc7e97.
- Placed, rst into the serialisers' clk2 flops kept 57 ps: the port budget (200 ps) and the reset's tree in the
  half word period. Tried: rst registered on clk in each serialiser for its clk2 flops (rst_w). Failed: before the
  first word-clock edge rst_w is unknown, so the serialisers' first 2 GHz frames were unknown, and the training on
  the model (halswing.training, which reads every frame from the first word on) stopped at 0.75 ns ("txcap is
  unknown") in every bench lane and model run of CI's run of 07494c9. Fix: rst_w taken out again (the clk2 flops
  reset by rst, as before, 57 ps of setup slack placed, which the flow's repair keeps positive); the training
  on tests/cases/params_tt.json then ran (7.557 us).
- The clock centring's bench checks (bench logic, `signoff sim signoff/halswing.toml logic --out
  DIR`, model only) first failed twice in the clock-retry case: "clock 17 CKC window holds the
  model's error-free clock receiver codes" and "... rx code within" them. Cause: with group 1's bits at their DTX1
  codes (the codes CKC runs at) the model has no clock receiver code at which every bit is under 1e-12 (worst bit
  3e-12 at code 0, higher above), so there is no run to hold; the logic kept the middle of the run the model gives
  at the check's level (0 to 5, code 2). Fix: where the model has no error-free run those two checks are a listed
  known miss with that reason; the counted checks against the model's run at the check's level stay.

- The clock centring's second sweep (a group whose window reached one end of the codes sweeps again with its clock
  transmitter a code inwards) first kept the wider of its two windows. At tt with doubled wire loads (the block
  parameters of the CI-form run of 72895b0, halswing.training.train, model only, scratch) group 1 then kept 1 to 12
  at tx 8, one code wider than 0 to 10 at tx 7, and its middle, code 7, lay four codes below the model's best clock
  receiver code at tx 8: the worst bit's margin fell from 38.1 to 35.5 ps. Cause: the window is not symmetric about
  the best code (the margin falls off slowly towards low thresholds there), so one code of width says little. Fix:
  the window whose middle has more passing codes on its poorer side ((hi - lo) / 2) is kept, then the one reaching
  fewer ends of the code range: group 1 keeps 0 to 10 at tx 7 (39.7 ps).
- At ss with doubled wire loads the second sweep still costs margin on the model: both groups keep 3 to 9 at tx 8
  (radius 3 against 2 for 0 to 4 at tx 7), group 1's middle 6 lies a code above the model's best code there (5),
  and the worst bit's margin is 20.9 ps against 24.7 before, where the first window's middle (code 2 at tx 7) had
  been the model's best code. Cause: a window's middle in codes is within a code of the best code, no nearer (the
  margin's fall is uneven on the two sides, and the receiver's steps are 2 to 6 mV; model: the training record of the
  CI-form run of 72895b0 against scratch runs of tree 56c9e6d on its block parameters, the logic's notes, "Centring
  on the eye at 1e-12"). Open: a measure nearer the margin's peak than a window's middle (checks with the data
  receivers offset at each clock code were read on the model: their error counts were flat over the three middle
  codes; not built).
- A check of each receiver code at a new PRBS7 phase (the generators held a word between checks) was read on the
  model before building (tests/cases/params_tt.json, scratch, tree 8dff4b4): the codes it would keep lay no nearer
  the middle of the 1e-12 window than a fixed phase's (mean 0.33 codes, at most 1.5, both): every phase sees 127
  pattern combinations. Not built; RXC's edge checks with the isolated-bit words are (0.19 and 0.5).

- RXC's stress check, first form (276ec03, scratch trainings on the model): two stress checks a receiver code, the
  group's clock receiver one code beyond each end of its kept CKC window. The counts were the clock's errors, not
  the eyes': on tests/cases/params_tt.json (1 mV of noise) 15 to 24 of 64 words at every code, so codes outside the
  model's 1e-12 runs were kept and the mission data had errors on bits 3 to 6; on the parameters of the shared
  string's first ff run every word failed; training reached 10.15 us there, over the 10 of row training_time.
  Cause: above the window's top the clock itself fails. Fix: one check, one code below the window (or at code 0),
  its count saturated at 16 (where the clock fails at the stress code every code saturates and the line keeps the
  middle of its whole run, as before).
- A pass-fail rule for the stress check (the middle of the run that passes at the highest stress level, as DTX2's
  margin levels), and the window's own ends as stress codes, were read on the model's sends before building
  (scratch): the first gained nothing at ss (0.22 UI short of the best: at the highest stress most of the run
  still passes), the second was safe but did not tell the codes apart at ss. Not built; the count is.
- The transmitter code chosen by the stress count at tx +- 1 (the model's sends, scratch): gains and losses mixed
  (ss 0.538 to 0.506 UI, ss with doubled wires 0.313 to 0.388), and a second sweep would add about 1.2 us to bench
  logic's training case (9.50 us). Not built.
- CTX found no clock code for group 0 on the parameters of the shared string's first ff run (the knife edge in
  the transmitter's notes). Fix: a clock that CTX found no code for has its tx fail bit cleared where CKC finds it a
  window (CKC runs the same PRBS7 check on the group's bits); that set then trains with no fail.
## The model against the transistor lane
- At ss the model's flop-input eye was 21.4 % wider than the lane's (0.859 against 0.707 UI) while the bump eyes
  agreed. Cause: the front end's delay moves with the overdrive (rises 86.9 to 98.4 ps, falls 91.5 to 103.8 ps at
  ss), and the model used one constant delay per direction, measured at another receiver code. Fix: the front end
  as a high-gain stage of finite speed (an edge comes when the integral of the overdrive since the crossing reaches a
  charge Q fitted in the block edge run at three receiver codes); 5.2 % against the stored lane. First written in
  072859e.
- At ss with doubled wire loads the flop's vernier found too few data edges near the clock: its data edges
  followed the clock's delay but not the data inverters' own (34 ps at tt, 76 ps there). Fix: the pre-run reads
  both delays. Its first form swapped the data's polarity (the data never rose); a test now fails on that. First
  written in 072859e.
- At ss with doubled wire loads falling flop-input edges (136 to 144 ps) fell outside the one-UI window that pairs
  them with the bump's crossing, and were taken as stuck. Fix: a two-UI window. First written in 072859e.
- With the finite-speed front end the logic trained bit 0 at ss to transmitter code 9, where the line's level sits
  12 mV above the threshold: the transistor lane's bump eye there is 0.487 UI against the model's 0.755, and 10 of
  383 bits fail (CI run of 949b360). Cause, read from that lane's waveforms (bench lane at ss, `signoff sim` on
  6caed82, its bits against the model's on the same bits): the transistors' mean bump level lies 5.3 mV above the
  model's (347.7 against 342.4 mV), so 17 mV above the threshold, and their falling crossings of the threshold
  spread over 36 ps of the UI against the model's 11.5 ps (rising 16 against 5 ps): far from the line's level the
  eye's lower side is narrow and the model misses how much. The training kept that code because the transmitter's
  steps (17, 17 and 39 mV about codes 8 to 10 at ss) are coarse against the bump's eye (about 50 mV tall): two codes
  passed and the sequencer kept the upper. Fix: a receiver centring step after the second data sweep (RXC): each
  data receiver sweeps its codes under PRBS7 at the trained transmitter code and keeps the middle of its
  error-free run, so the threshold sits within a receiver step (2.7 to 7.9 mV) of the level: bit 0 at ss now
  trains to tx 9 / rx 6 (the model's threshold 1.6 mV below the level).
- After the centring, the transistor lane at ss (tx 9 / rx 6; first written in 9a97cde) had 0 errors but a
  flop-input eye of 0.499 UI and the
  model's was 60 % wider: the transistors' level at code 9 was 348.3 mV (the bit-mean over the checked PRBS bits),
  the block simulations' 342.7 mV, so the centred threshold sat 7 mV below the real level. Cause: the level copies
  fitted 20 bits after 8, and the line's level follows the pattern's local density of ones with the keeper's time
  constant (2.5 ns, 20 bits): a copy run for 200 bits read 32-bit means of 343 to 355 mV, 348.4 mV in all. Running
  the neighbours at the victim's code instead of code 6 moved it by 0.2 mV only. Fix: the copies at the codes where
  training ends (7, 8, 9) fit a whole PRBS7 period (code 9 at ss: 348.2 mV).
- The statistical eye took the flop's aperture as the span from the earlier direction's clean capture to the later
  one's (24.4 ps at ss), and the front end's delays without the flop's own per-direction offset. The flop takes a
  falling data edge later than a rising one (flips 3.1 and 17.0 ps after ck at ss, 1.7 and 10.7 ps at tt: its local
  inverter makes db from d), while the front end's falling edges come later (104 against 83 ps at ss): the two
  partly cancel, and the model counted both as loss. Fix: each edge's delay to the decision less its own direction's
  flip, in the bit-true model and in the eye's spread, and the aperture the larger direction's setup + hold about
  its own flip (9.0 ps at ss); a test gives the loss in both orders of the two offsets. First written in 993d5fd.

- At ss with doubled wire loads, after the level copies' change, the training kept the clock transmitter at code 6
  (it had been 7): the clock line swung 264 to 353 mV about its receiver's threshold at 330.6 mV, ck reached only
  0.52 V of 0.665, the divider never switched and every rxd output stood still (bench lane, `signoff sim` at ss;
  first written in 1d80651).
  The model has the clock path's delay, not its swing, so it saw a clock there. The measurement then stopped on the
  still outputs; now a segment whose outputs carry no alignment counts all its bits as errors and none as checked.
  Not fixed (the doubled-wire lane at ss is listed in signoff/pending).

- The model's clock took one fixed delay a direction from the clock bump's crossings to ck and ckb, where the
  data's edges had the front end's finite speed: at ss with doubled wire loads, the clock receiver's threshold 6.1
  mV above the clock line's level (model), the model spaced ck's rising edge 132.0 ps before ckb's while the
  transistor lane's ck was high 101.9 ps (82.7 to 119.7 ps; bench lane of the CI-form run of b3858ca), so training
  on the model could keep clock codes that fail on the transistors. Cause: with little overdrive one way the
  receiver's edge that way comes late (ck rises late and falls early when the threshold sits above the level); the
  constant delays, read at other codes in the edge run, can't follow that. Fix: the clock's own front end (an
  overdrive integral and a fixed delay for ck rising, ckb rising and ck falling) fitted on a copy of the clock line
  with three rx_clock at clock receiver codes c, c-+2: the model's ck high 102.7 ps (85.2 to 120.1) there (bench
  model, `signoff sim` of e68a040).
- The clock front end's first fit at tt read ck rising's charge as 0 with 7.3 ps rms: one receiver 28 mV above the
  clock line's level saw the bump cross up, dip back and cross again, and the ck edge that the first crossing set
  off came 2.9 ps after the second. A rule that paired a crossing only when the bump did not cross back before the
  output edge then dropped most edges at ss: the fixed delay comes after the integral, so the bump may cross back
  first. Fix: a crossing is paired when the bump's crossings the same way lie a UI or more from it and none comes
  before the output edge (tt: 0.39 ps rms; scratch reruns of the fit on the runs' waveforms, then bench model;
  first written in e2a5f0e).
- The model's responses fitted in context met model_width_agree at ss but could not stay: the victim's and the
  neighbours' pulse responses fitted by least squares to a line copy on PRBS7 (its victim broken by runs of 40 ones
  and 40 zeros, the neighbours on PRBS7 at changing phases; the victim's response over 3 ns, each neighbour's over
  1 ns; 1.2 to 1.9 mV rms residual, 0.9 to 2.3 on held-out bits) in place of the isolated edges. On a tree with
  the clock's front end, the clock centring and the clock mux's tie as well (bench lane, `signoff sim` at tt, ss,
  ff, both wire scales, started 13:57 UTC 2026-12-20; first written in 0b37194, no record names the tree):
  model_width_agree 4.37 / 17.16 / 1.10 %, model_height_agree at the
  bump 8.06 / 7.72 / 4.90 %, but at ff the logic, trained on that model, kept clock 16 at transmitter code 8 (its
  sweep's window 8 to 9; 4 to 9 on the isolated edges) and receiver code 3, where the transistor lane's ck was high
  142.0 ps on average and 4.0 ps at least, the ck flop 6.5 ps from the data's next crossing and the ckb flop 9.5 ps
  after its last: 8 of 383 bits wrong (prbs_tt and prbs_corners at ff, met before). Without the clock's front end
  the same fitted model kept clock 16 at code 4 (window 4 to 4; bench lane at ff: no alignment, every bit counted
  wrong). Cause: the data's transmitter windows at ff are one or two codes wide on the model (tx_window 1 at ff in
  the CI-form run of b3858ca too), and the clock's transmitter sweep judges each clock code with the data at the
  codes of the first data sweep, found with the clock at its start code 8, so its window moves with small changes
  of the model (the victim's window at 2.5, 2.75 and 3 ns gave 4 to 9, 7 to 9 and 4 to 4, model only). Not kept:
  the model uses the isolated edges; model_width_agree at ss stays in signoff/pending, and the clock sweep's
  dependence on the first data sweep's codes is open.
- A second try, the same fitted responses on this tree with a check added to the model (commit e6f1802, not on
  this line of commits): the 8 bits wrong at ff above came from four extra ck pulses of 3.7 to 19.6 ps, where the
  guard lines' crosstalk brought the clock's bump back over its threshold at receiver code 3 for a moment (read from
  that lane's waveforms); the model's clock_high_times showed such a pulse (25.7 ps), but its bit-true path took one
  ck and one ckb edge a period. The check: a clock whose crosstalk gives ck or ckb a pulse too many or too few in a
  period, at its threshold moved by the receiver's noise at 1e-12 either way, is no clock. Bench lane (`signoff sim`,
  transistors, with the model against them) on that tree: model_width_agree 4.37 / 17.16 / 1.10 % at tt / ss / ff
  (met at ss), 0 of 383 bits wrong at all six places; but the logic's training on that model ended without trained
  codes at ff and at ss with doubled wires (tx fail bit 16: no clock transmitter code), so training_time and the
  trained codes fail there. Cause (the training's trace, and a replay of the clock sweep in Python on the model):
  at ff the first data sweep ends with windows of one or two codes on every bit of group 0 and keeps code 6 of the
  windows 6 to 7, where the model's statistical eye reads 1e-3 to 4e-2, which that sweep's short check passed; the
  clock sweep then saw error words at every clock code that gives a regular clock. Not kept.
- A third try, on that tree: the clock sweep judging each clock code only on the bits whose first-sweep window is
  three codes or wider (every bit that passed, in a group with none such), since the middle of such a window has a
  passing code either side (commit 428e4a7, not on this line of commits). The logic's training on the fitted model,
  on the block parameters of those lane runs (scratch, model only): trained at tt, ss and with doubled wires at tt
  and ff, but at ff and at ss with doubled wires group 0 still trained no clock: every bit of group 0 had a window of
  one or two codes there (at ff line 0 7 to 7, line 1 6 to 7, ...; error words 1, 1 to 6 and 2 at clock codes 5 to
  8), so the rule fell back to all bits. Not kept. What the analysis leaves: a clock sweep that does not need the
  group's bits error-free at one data code each (for example the clock code with the fewest error words over the
  group, the data swept at each clock code, or the data receivers centred at the first sweep's codes before the
  clock sweep, so that a two-code window's kept code reads clean), not built; model_width_agree at ss stays in
  signoff/pending.
- At ss with doubled wire loads the model's flop-input eye was 44.1 % wider than the lane's (0.792 against 0.550 UI at
  tx 7 / rx 1; CI-form run of 1b1115f, bench lane), its bump eye 27.7 % wider (0.901 against 0.705). Cause, read
  edge by edge from that run's waveforms against the model on the same bits: the lane's bump crossed the threshold
  over 21.6 / 26.1 ps of phase (rising / falling) against the model's 6.3 / 8.6, while the front end's delays and the
  clock's duty agreed; tx_mux4's output at ss with doubled wires swings rail to rail in 141 / 145 ps, more than a UI,
  so after a one-bit run it fires tx_driver early (by 17 to 19 ps after a lone 1), and the edge run drove the
  victim's tx_driver from a kit inverter. Fix: the edge run's victim through tx_slice as the lane drives it, and the
  serialiser's output fitted as a ramp between its rails (fit_tx_mux, checked) that moves the model's data edges
  (model.mux_shifts): model_width_err_pct 9.9 % at ss with doubled wires (bench model's params of this tree on the
  stored lane), 4.5 % at ss and 1.2 % at tt (offline, the CI run's params with this tree's edge run and ramps). The
  model's notes, section "The model at ss with doubled wires".
- With the ramps alone (the clock line left without them) the logic trained data rx 2 at ss with doubled wires and
  the lane's flop-input eye was 0.707 UI, but the model's clock bump crossed 7.6 / 10.4 ps later than the lane's
  (tx_clock's replica serialiser toggles every UI and leaves (ramp - UI) / 2 early) and bench model's statistical
  eye at ss fell to 0.256 UI at its trained codes (row stat_eye_width asks 0.3). Fix kept: the clock line's edges
  that shift (clock_mux_shift; the model's clock bump then within 1.4 ps of the lane's at ss with doubled wires and
  0.8 ps at tt). With it the logic trains data rx 1 there again and the lane's eye is 0.550 UI (0 errors, the
  agreement 9.9 %): the receiver centring keeps rx 1, where the model's own eye on the lane's bits is 0.605 UI
  against 0.755 at rx 2. With the model's clock path 4.7 / 2.2 ps longer and its data front end's rising edges 6 ps
  sooner, as the lane's are there, the training alone (scratch) kept rx 2. At tt with doubled wires the logic now
  trains tx 8 / rx 7 (the CI run's tx 7 / rx 5 gave 0.921 UI) and the lane's eye is 0.753 UI, 0 errors, the model
  4.5 % of it. Open: pending row training_shortfall (the model's notes, same section).
- On the tree with the clock spine's ladder (bench lane at ss with doubled wires on the merge of the spine, before the
  chiplets' networks, /work/runs/main/m1/ss2: its waveforms against the model on its own parameters), the same change of the model's clock
  path (+5.4 / +1.6 ps) and data front end (-4.1 / -2.0 ps) to the lane's left the training at rx 1 (scratch
  trainings on the model). What decides the code is the flop's own flip, a falling d taken about 22 ps later than a
  rising one (2.76 against 24.78 ps, the vernier): with both flips at their mean the training keeps rx 2. The vernier
  was then given its clock through rx_clock's buffers and the spine's ladder, as the lane's flop at column 0 gets it
  (ck's rise 117 ps against 48 on the lumped load; a scratch branch, not merged): the flips moved about 1 ps and the
  lane at ss with doubled wires was again 0.550 UI at rx 1, 0 errors. Counted at the flop (each edge less its
  direction's flip) rx 1 and rx 2 are within 2 ps; the eye at vdd/2 on d leaves the flip out. Open: pending row
  wire2x_eye_aim.

## Block benches (blocks/<cell>/)
Figures first written in 2effc36 and c88d2dc (the leaves redrawn, with their block benches).
- block_rx_saff's first run at tt stopped on "device already exists": the real bit's matched buffer and the clock's
  buffer were both instances xbuf. Fix: each bit's instances carry a tag.
- Its second run stopped on the bench's own missing-edge check: the stimulus's PWL was written for three inversions to
  d where there are two (the kit inverter and rx_restore; the buffer's ck output does not invert). Fix: the PWL
  carries d itself.
- Its vernier's offsets came out quantised: halswing.lane.pwl writes times to four digits, 1 ps beyond 10 ns, coarser
  than the vernier's 0.23 ps step. Fix: the bench writes its own PWL to 1e-17 s.
- In a signoff deck the kit's inverters are signoff's copies, ports VSS VDD A Y, where build/kit's are A VDD VSS Y
  (found on a probe deck before block_rx_clkbuf was written, which uses signoff's order).
- block_tx_mux4's first runs had the kit inverters wired A VDD VSS Y, as in build/kit: under signoff sim a plain
  deck gets the kit's own netlist (VSS VDD A Y), so the phases never switched and every measure failed. Fix: the
  decks use signoff's order.
- block_tx_keeper's reference mode: with the channel's lossless lines in the deck, the operating point came out
  wrong (vmid 148 mV low, the pad 34 mV below it); with the lines replaced by small resistors the pad and vmid sat at
  mid-supply. Fix: reference mode is read from a 60 ns transient.
- block_tx_drive's first deck drove each neighbour with a whole tx_driver and loaded the far end with rx_amp and
  rx_restore: 1.4 CPU-s a bit, hours a corner. Fix: the neighbours held by their keepers, a capacitor for rx_amp's
  input, one sweep over the codes in one run (30 to 32 CPU-min a corner). The runs behind these CPU figures are
  not recorded (first written in 2effc36).
- block_tx_rstring kept its resting taps as `let` vectors, which the next `reset` dropped. Fix: `set` variables.
- A `meas` inside a control loop printed under its own name, which signoff read as a figure. Fix: each such
  measure's output goes to /dev/null.
- block_rx_div2's first run never reached ck: the kit inverters wired as build/kit's A VDD VSS Y (signoff's copies
  take VSS VDD A Y). Fix: signoff's order, no include of build/kit.
- block_rx_demux2: a vector made by `let` after a `tran` is not seen from the plot that `linearize` makes. Fix: such
  values live in vectors of the const plot made before the first analysis, set by index.
- block_rx_demux2 read a false droop of 350 mV: its hold windows came from ck2q crossings left over from the loop over
  the two demuxes. Fix: they come from ck2's own crossings.
- block_rx_demux2's sweep run at a shift of -131.25 ps stopped with "Timestep too small" at tt under the default
  integration; with the gear method tt and ss run, but at ff the same run still stops, so signoff voids the ff run
  and rx_demux2's text has no ff figure (open: a sweep span that avoids that step, rerun at every corner). The
  deck's check for a run that ends early read 0 because `linearize` pads an aborted run to its stop time; the check
  was mended after the tt and ss runs (it changes no figure of a complete run).
- The decks of rx_div2 and rx_demux2 probe xschem's names of unlabelled inner nets (net2, net11, ...); a probe_ok
  figure fails if a later redraw renames them.
- rx_amp's figures: the DC operating point did not converge with rx_clkbuf behind the restore (the whole cascade sits
  near its switching points). Fix: block_rx_amp leaves the buffer out (at DC its gates draw nothing). In the
  transient decks the operating points of the code loop failed (block_rx_sizes at ss, code 12; block_rx_frontend
  at ff, code 10). Fix: the replicas take their own code bits and the data amplifiers stay at code 6 until the
  transient.
- The levels' wire loads changed while the block benches were being written (the floorplan's): every block figure
  quoted in a leaf's text was remade on the floorplan's loads.

## The lane with every wire load doubled (ss)
- On the floorplan's loads the lane at ss with doubled wires had 13 of 383 bits wrong, its flop-input eye 0.478 UI
  (bump 0.731, amplifier output 0.608, restore output 0.519; bench lane at ss, `signoff sim`; first written in
  61f6b0b, as is the rest of this entry). Causes, read from its
  waveforms: (1) the forwarded clock's duty cycle: at the clock receiver's code 4 (330.6 mV) the clock line sits at
  319.6 mV, so ck's high time is 83.5 ps for 125 (24 ps from the bump's crossings, 17 more in the clock path) and
  the ck flop samples 29 ps after the data eye's middle, the ckb flop 12 ps before it; (2) the front end: the
  amplifier and the restore each take about 0.1 UI of the bump's eye. Tried on scratch reruns of that run's decks:
  rx_clkbuf's last pull-ups at 80 fins for 64 (6 errors, ck high 87.6 ps); the clock receiver at code 2 (set in
  the rerun's deck in place of the trained code; 0 errors, ck high 144.9 ps; not the logic's code, so not a fix).
  For (2): rx_amp's main inverter at 10 n / 14 p
  for 7 n / 10 p (block_rx_sizes: at ss with doubled wires the flop input keeps 0.604 UI against 0.320). With it the
  lane at ss (wires as estimated) opened from 0.580 to 0.699 UI and the model's width agreement went from 27.9 to
  22.8 %; but with doubled wires the logic trained the clock's transmitter one code lower on the model (code 6, its
  line at 308.4 mV against its receiver's 328.5 mV at code 3), the clock's crossings were too distorted to sample
  with and none of the 383 bits came through (bench lane at ss, `signoff sim`). (1) stays open: the logic keeps
  the clock receiver's code from its sweep against vmid and picks the clock's transmitter code on the model, whose
  clock stays balanced where the transistors' is not (at the 7 / 10 size it put the balanced receiver code about
  1.5 codes above the transistors'); the next step is a centring step for the clocks' receivers on a model whose
  clock duty follows the level and the code.
- Met on a tree whose thresholds deck left the clock copies' ib open (section "Block simulations and the model"
  above: the clock thresholds and the codes trained on them are not this tree's; a scratch run of bench lane at ss,
  `signoff sim --at wire_scale=2`, first written in ad025ab, on a tree with rx_amp biased from iref, the model's
  fits checked, the receiver centring's edge checks and the clock centring's second sweep, and
  the fits' runt rule; transistors): the logic trained on the model data tx 7 / rx 2 and clock 8 / 6 (was tx 8 / rx 5,
  clock 7 / 2), 0 of 383 bits wrong, the flop-input eye 0.706 UI (was 0.450; bump 0.804, amplifier output 0.766,
  restore output 0.733), ck high 120.9 ps mean (104.2 to 138.5), the ck flop 49.9 / 36.9 ps and the ckb flop 41.4 /
  46.6 ps (after / before). The run does not say which of the changes moved which figure: no run with one of them
  alone was made. The model's flop-input eye there was 0.895 UI, 26.8 % wider than the lane's (bump 11.1 %).
- Met on the final tree, the same figures (the CI-form run of d24d7dc, bench lane at ss with doubled wires,
  transistors): 0.706 UI at tx 7 / rx 2, clock 8 / 6, 0 of 383 bits wrong; at ss 0.793 UI, model_width_agree 10.2 %
  (tt 5.3, ff 3.3). Still short of the aim at ss with doubled wires: the model's eye 26.8 % wider than the lane's.

## The lane's sampling margins (the clock's centring)
Scratch lane runs (shortened decks of bench lane's CI-form run of b3858ca, transistors; the tables are in the
Receiver clock and flop leaves notes, section "The lane's sampling margins").
- With the clock receiver's code centring ck high (tt code 3, ss with doubled wires code 2) the flops stayed out of
  balance: ck flop after - before +9.0 / +18.2 / +8.7 / +15.3 / +26.3 / +8.8 ps at tt / ss / ff / tt, ss, ff with
  doubled wires, the ckb flop's the same sign. Cause: tx_clock passed txclk through the data input of a mux cell held
  open, the mux's data-to-output path, 5 to 10 ps slower than the phase-to-output path the data bits take; the
  clock reached the receiver bump 3 to 8 ps after the data eye's middle. Fix: the mux tied so that the clock's edges
  pass its phase devices (d0 = p3 = vdd, d3 = p0 = txclk): the clock 2 to 4 ps ahead at the flops, both flops within
  7.1 ps of balance at five of the six places at the same codes, the clock line's level within 0.6 mV.
- The first tie tried for it, txclk on p0 alone (d3 low), overshot: the clock 3 to 6 ps early at tt, 12 to 14 ps at
  ss with doubled wires, where the clock line's level rose 7.8 mV (ck high 152 ps at the code that centred the first
  form). txclk on d0, d3 and p0 centred the skew within 2.5 ps (4.1 at ss with doubled wires) but raised the level by
  6.4 mV at ss and 11.7 mV at ss with doubled wires. Fix: d3 and p0 (above).
- At ss with doubled wires no tie balanced the flops: with the clock receiver centred, C's ckb flop 31.7 / 49.1 ps.
  Causes: the clock's crossings spread 18 ps peak to peak at ck (ck high 113 to 142 ps), and the data receiver's
  trained code 5 sits low in the bump's eye (0.653 UI at its threshold, 0.756 at code 7's), so the flop input's eye
  is 0.459 UI (0.636 at code 7). Open: the data code is the training's; the spread's cause was not traced.
- Still out of balance in the CI-form run of 36111f6 (bench lane at the trained codes, transistors; ck high mean,
  then the ck flop's and the ckb flop's margins after / before, ps): tt 115.1, 57.5 / 50.4, 48.4 / 60.0; ss 111.1,
  46.9 / 37.1, 34.8 / 52.5; ss with doubled wires 126.2, 22.8 / 30.2, 21.1 / 35.2 (ff and tt, ff with doubled wires
  within 125 +- 10 ps and 10 ps of balance). Read from that run's training records: the clock centring's window
  started at receiver code 0 at all six places (tt 0 to 10, ss 0 to 8, ff 0 to 12, doubled wires 0 to 11, 0 to 4,
  0 to 12, group 0), so the codes at the low end still passed and the window's middle lies above the middle of the
  codes that would pass: at tt and ss the kept threshold is high on the clock line, ck's high time short, and the
  ckb flop, which samples on ck's fall, early in its eye by 6 to 9 ps. Open: the clock receiver's codes reach no
  failing code below the clock line's mean (a trim range reaching lower, or a centring that does not keep a clipped
  window's middle), not built.
- With the clock centring's second sweep (CKC: where the first window reaches one end of the receiver's codes, a
  second sweep with the clock transmitter one code inwards), the receiver centring's edge checks and rx_amp biased
  from iref, in the CI-form run of d24d7dc (bench lane at the trained codes, transistors; ck high mean, then the ck
  flop's and the ckb flop's margins after / before, ps; clock tx / rx): tt 130.4, 48.6 / 58.2, 55.0 / 52.5, 8 / 6;
  ss 134.4, 41.3 / 51.7, 52.4 / 43.2, 9 / 6; ff 128.2, 52.8 / 60.3, 56.1 / 55.5, 7 / 6; tt with doubled wires 125.3,
  41.3 / 49.1, 41.2 / 49.5, 7 / 5; ss with doubled wires 120.9, 49.9 / 36.9, 41.4 / 46.6, 8 / 6; ff with doubled
  wires 127.1, 51.9 / 57.9, 52.7 / 54.8, 6 / 6. Against the aim (ck high 125 +- 10 ps, each flop's two margins
  within 10 ps): ck high met at all six places (111.1 at ss before, the first window clipped at code 0); the ckb
  flop within 10 ps at all six; the ck flop at four, not at ss (10.3 ps apart) and ss with doubled wires (13.1).
  On the self-biased tree (the release check's second start, 217ceee) the ck flop was off at tt, ss and ff (10.2,
  12.4, 15.4) and ck high 135.5 at ff. Analysis: the ck flop ("after" is the time from the data's last crossing to
  the sampling edge) samples 5.2 ps early in its eye at ss and 6.5 ps late at ss with doubled wires, while the ckb
  flop is within 4.6 and 2.6 ps of the middle there: the two ss places want opposite skews of ck's rising edge,
  which no fixed skew in the clock path gives. What sets it is ck's rise against the data's edges at the trained
  codes: at ss the clock's receiver at code 6 with ck high 134.4 ps (a low threshold on the clock line: ck rises
  early), at ss with doubled wires ck high 120.9 ps (ck rises late). Best figure: the six places above. Open: a
  clock centring that keeps the receiver code whose ck high is nearest half the period, or one that reads both
  flops' margins (the upper middle code at ss would shorten ck high), not built.
- The first scratch decks stopped at once ("Unable to find definition of model nmos_rvt"): run outside signoff,
  ngspice had not loaded the kit's BSIM-CMG OSDI model. Fix: a .spiceinit with the osdi line (as scripts/ngspice.sh
  writes it) through SPICE_USERINIT_DIR.

## The energy split (meters in the blocks' supplies)
- The lane at tt with a 0 V source in each block's supply (halswing/lane.py, meter_level_text) stopped with
  "Timestep too small": at 208 ps at xdut.xrx.d (wire loads as estimated) and at 13 ps in a neighbour's tx_pulse
  (doubled), first at 3 ps and again on the 2 ps retry (bench lane at tt, `signoff sim`; first written in ea83ec9).
  Cause: KLU with the
  meters' sources; the same deck without the meters, or with them and without KLU, ran (scratch reruns of the deck
  to 0.6 ns). Fix: only the corner that the energy rows read (tt) carries the meters, and its decks run with
  ngspice's default solver: a whole segment then took 567 s against 537 s with KLU and no meters (scratch reruns of
  one segment's deck side by side on a loaded machine).

## CI time
- CI took 40.7 minutes (CI run of 949b360), over the 30 aimed at: six transistor lanes of about 18 to 23 CPU-min
  each (2.8 CPU-s a bit: about 770 BSIM-CMG devices, a 1.6 ps mean step under the 2 ps limit) ran one ngspice each
  after their block simulations, and the longest (ss) set the sign-off's length. Fixes: the lane's checked bits as
  two segments side by side, each with the whole run's 32 bits of history and its neighbours' sequences where the
  whole run has them, their eyes pooled from every segment's crossings (a test: one segment 20 ps late closes the
  pooled eye by 20 ps whichever it is); KLU as the lane's solver (the same waveforms, 7 % less CPU) and a 3 ps step
  limit (crossings within 0.95 ps of the 2 ps run's, as close as the gear method's at 2 ps; 17 % less CPU), with a
  retry at 2 ps if it stops; the block simulations' level copies four at once. Bench lane at tt (both wire scales,
  `signoff sim`, first written in 9a97cde): 7.4 minutes and 26.8 CPU-min against about 25 minutes and 50 CPU-min before.
- CI's run of ad21a51 (a clean clone, .ci/run) took 41.7 minutes: the sign-off's rows 32.5 and its faults 7.8.
  With all eight processors busy every run is slower: a lane segment at tt took 8.5 CPU-min there against 4.3 run
  alone, and the block simulations 400 to 880 CPU-s against 200 to 430. At tt and ff two and four of the eight
  level pairs stopped at 5 ps, after which every later copy took the 2 ps form, and the three long copies cost
  150 to 340 CPU-s a run. Fixes: the level copies at 3 ps first (a retry at 2 ps), one long copy whose bias every
  near code takes (its figures above), a 16-bit preamble where the lane starts settled. CI's run of 1d80651 then
  took 31.4 minutes (rows 24.2, faults 5.9), still over the 30 aimed at: the longest runs are the lanes at ff,
  which start at 2 ps (about twice the CPU of a 3 ps segment) and end the rows' part; next, a larger step at ff
  that does not stop (2.5 ps, or the gear method at 3 ps: 8 CPU-min for one segment run alone, against 10 at 2 ps).
  Fix: three segments at ff (a segment of its run alone took 433 CPU-s at 2 ps, 375 at 2.5 ps and 406 with the gear
  method at 3 ps: neither larger step saved enough to be worth a stop). CI's run of 28e59e4: 28.1 minutes (rows
  19.9, faults 7.0).
- CI took 37.4 minutes on the tree of 45f5215 (rows 27.5 at a load of about 16, faults 7.8), before a bench `flow`
  (the logic through the OpenROAD flow, about 2 cores for 15 minutes, once in the rows and once in a fault) joins
  it. Where the time went, each bench alone through `signoff sim` (CPU seconds on this machine while other work ran
  on it, so within about 20 % from run to run): bench lane at tt, wire scale 1, 1548 in all, 15.3 minutes on two
  processes: block simulations 474 (thresholds 1, drivers' start states 4, level pairs 104, single and long copies
  200, edge run 130 of which its 4 ps try stopped 7.5 ns into 9.4 and it ran again at 2 ps, flop vernier 35, noise
  0.2), the training on the model 56, segments 499 and 491; at ff 1739 (block simulations 444 with three retries,
  segments 380, 408, 420); bench model at tt the same block simulations, then the training (58) and the bus's
  figures (45); rx_trim 66; tx_trim 240; logic 372 (one process, 6.2 minutes); channel 4; make test 69 s. Cause: the
  rows' CPU, about 12700 s, over 8 cores is 26.4 minutes, near the 27.5 that CI measured: the sign-off lasts as long
  as its benches' CPU over the cores, and the lanes' 14 segments were half of it, the 12 block-simulation runs (six
  lanes, three models, three in the model fault) a third. Each lane run started four level copies at once and then
  its segments beside seven other benches: a load of 16 to 32, every process on half a core or less, where
  the flow's threads are to run too.
- Fixes (each figure's check is in the code's comments): one pool of process slots for every simulator run of every
  bench, as many as the cores (halswing/slots.py; the logic's bench and each training hold one), so that the load is
  the core count and a run holds a whole core; the neighbour lines' receivers as their load, 8 fF, in the lane, the
  level copies and tx_trim (8 %, 25 % and part of 35 % less CPU; the victims' figures within 0.05 ps and 0.07 mV);
  the long level copy's first bits in place of its code's short copy (the same bit means to the last digit); the
  edge run at 3 ps, which runs through, in place of 4 ps, which stopped; each copy that stops retried alone (the
  rule that sent every later copy to 2 ps after two stops moved the levels at ff by 0.5 mV and the training's clock
  code at ff from 6 to 8); the flop's vernier and the noise beside the level copies; the lane at ff at 2.5 ps (13 %
  fewer Newton iterations than at 2 ps); one segment a lane run (each segment paid 40 UI of lead, preamble, tail and
  padding: 17 to 24 % of it); the flop's vernier at 3 ps; no single level copies at the outer pair codes 4 and 10
  (the pairs' levels there within 0.75 mV of the singles'); tx_trim at 3 ps; rx_trim's seeds side by side; the
  lane's runs first to a freed slot; the benches and the faults in the order of their chains (lane, logic, model,
  tx_trim, rx_trim, channel; faults: logic, model, rx_trim); make test beside the sign-off in .ci/run.
- After (`signoff sim`, one bench at a time, CPU seconds as above; first written in 48465a1): bench lane at tt,
  wire scale 1, 1236 (block
  simulations 356, training 60, one segment 798; before the last two block cuts), at ss 1116 (307, 49, 740), at ff
  1350 (371, 55, 900); bench model at tt 427 (311, 69, 44); tx_trim at tt 128; rx_trim 77; logic and channel as
  before. Every figure held: at tt the trained codes, the levels at the trained codes within 0.05 mV, the flop-input
  eye 0.89859 against 0.89884 UI, rx_swing 106.77 against 106.59 mV, the latency 674.87 against 674.88 ps, the
  energy within 0.01 %, the model's agreement within 0.15 points; at ff the codes, the eye 0.92162 against 0.92243
  UI, the latency +0.5 ps, rx_swing 159.1 against 161.9 mV (the three segments' pooled swing took its top from one
  segment and its bottom from the 64 zeros' floor of the last, which started at its settled level 79 bits before
  them: 283.0 against 286.1 mV in the one whole run); at ss the codes, the eye 0.69935 UI (CI's run of 5f2fd64:
  0.6994), rx_swing 90.16 mV (90.68), model_width_agree 22.68 % (22.77); bench model at tt: stat_eye_width 0.7577
  (CI's 0.7549: the edge run's step), the windows and the training as before; the levels at codes 3, 4, 10, 11 0.3
  to 0.75 mV lower (no singles at 4 and 10); tx_trim's dc_down and dc_up 206.02 and 184.24 mV (205.79, 184.39);
  rx_trim's worst offsets, pre-trim offsets and codes the same. The model fault still caught at tt (stat_eye_width 0
  UI on a patched copy).
- The estimate of CI (the whole `.ci/run` and `signoff run` were not run here): the rows' CPU from the figures above
  (ss taken as measured at wire scale 1, each wire scale 2 run as its wire scale 1 run) is about 9480 CPU-s against
  12700 before; over 8 cores 19.7 minutes against 26.4, and CI measured 27.5 for the latter, so about 20.5 minutes;
  a schedule of the same figures through the pool (every run its CPU on one slot of 8, the benches started in the
  file's order, eight at a time) gives 21.3. The faults: the logic's bench, one process of 6.2 minutes, is the
  longest chain; the model at three corners and rx_trim at three are 1500 CPU-s beside it: about 6.5 minutes. With
  install and make all (make test beside the sign-off), about 29 to 30 minutes in all, against 37.4. With a bench
  `flow` of 2 cores for 15 minutes in the rows and again in its fault: the rows about 24.5 minutes (its 1800 CPU-s
  more) and the faults at least the flow's own 15, about 41 minutes; no share of the other benches' work brings that
  under 32, the flow's two runs and the set-up.
- The block groups' CPU figures, read as the change of RUSAGE_CHILDREN around a group, mix once groups run side by
  side (a child's time counts when it is reaped, whichever group waits). Fix: each run's own CPU from os.wait4
  (halswing/slots.child_cpu_seconds), summed by deck (lane.CPU_S).
- Tried and not kept (first written in cf1dc84): the lane at 4 ps at tt (19 % less CPU, but the flop-input eye 0.01
  UI narrower than at 3 ps
  over both segments), the level copies at 4 ps (levels 0.9 to 2.4 mV above 3 ps), the gear method at 4 ps (further
  from 2 ps than trapezoidal 4 ps, and slower), vntol = 1e-5 with abstol = 1e-10 (5 % less CPU; stops not cured),
  the lane at ff at 3 ps (it stops, with vntol = 1e-5 too, and with the channel's T lines as LC sections at a
  transmitter node), the lane at 3.5 ps at tt (one whole segment: the eye 0.001 UI wider, the bump's first level 0.7
  mV lower, 7 % less CPU: too little for a step no other corner has run).

- CI's whole run with the flow in it (`.ci/run` on a clean clone of 39091ea, 8 cores, started 03:00 UTC): signoff
  started the benches that run at corners first, eight jobs at once (six lane runs, three of model, tx_trim and
  rx_trim), and bench flow, though listed first, only when one of them ended, about 20 minutes in; the flow then took
  about half an hour beside them, and the layout fault runs it again. So CI takes about an hour, against the 30
  minutes it aims at. Mended in part (commit 7503b59, not yet run as a whole CI): signoff's -j at twice the cores,
  so that bench flow starts at once while the pool still bounds the simulators, and the flow at 6 threads. Not fixed: the flow's own time (pin access alone about 7 minutes at 4 threads) is more than
  the fault phase can hide, whatever the ngspice benches take.
- CI's run of 525aa0f (that form: signoff -j 16, the flow at 6 threads) did not end within CI's 7,200 s: its spec
  phase alone took 4,624 s (77 minutes; the flow beside the six lane runs and the other corner benches), and the
  layout fault then runs the whole flow again. Its flow row flow_setup_slow also failed (-25.9 ps at the slow
  corner on the routed layout). Cause of the time: the flow itself, on 24,157 cells, took most of an hour beside the
  simulators; in scratch runs of that logic at 4 threads two at once (50 % utilisation) the steps up to global
  routing took 10 minutes and global routing 7.3, detailed routing's first pass 12.5 minutes (6,633 violations)
  and its second 13.7 (1,097 left). Mended (commit 19c9114 and after): the sequencer's window walk (one tracker a
  kind for the 66 trackers: 18,753 cells in the flow's synthesis, 2,694 um2), the flow at every core
  (FLOW_THREADS = the cores). See the logic's flow below for the slack.
- In a CI-form run of 224282d here, signoff -j 16 (twice the cores) still left bench flow waiting: signoff starts
  the bench runs in the order of the specification's rows, and the flow's rows come last, after 17 runs (six lane
  runs, three each of model, rx_trim and tx_trim, channel, logic); 10 minutes in, the flow had not started. Fix:
  -j 32, enough for every run at once (the process pool still bounds the simulators to the cores).
- With these, the CI form of .ci/run on a clean clone of b3858ca here ended green (SIGNOFF OPEN, the four faults
  caught) in 5,031 s: the spec phase 2,758 s (bench flow the last to end, 46 minutes), the fault phase 2,205 s (the
  layout fault's flow 2,200 s). Not fixed: 84 minutes against the 30 CI aims at; the two flows in series are about
  80 % of it, and detailed routing about four fifths of each (the flow's notes).
- The CI form of .ci/run on a clean clone of d8814bc (the clock centring in the logic, 17,986 generic cells; the
  model's clock front end; started 15:00 UTC 2026-12-20): green (SIGNOFF OPEN, the four faults caught) in 5,043 s,
  the spec phase 2,941 s (bench flow 2,941 s, detailed routing 1,968 s wall and 11,496 CPU-s), the fault phase
  2,034 s. Not fixed: the same two flows in series.
- CI's own run of 80e024f (the tree of d8814bc with docs and one training refactor, on this same 8-core machine)
  did not end within CI's 7,200 s: every bench ran 1.5 to 2.4 times slower than in CI's form of d8814bc the same
  day (the build 104 s against 67; bench lane at tt and with doubled wires still running at their 60 minutes against
  25 and 26; rx_trim past its 20 minutes; bench flow past its 75 against 49), so 28 of the spec check's 33 items
  had no value and the fault phase was cut off. Cause of the slowness: not found in the project (the same commands
  and the same machine). The machine's cumulative steal time read afterwards was about 6 % of its processor time
  since boot; and a process that a stopped sign-off run left running out of /var/tmp was seen beside a later run
  here (below): either can slow a run so, neither is shown for that one. Fixes: the layout fault's second routed
  flow out of CI (below); the benches' time-outs with room for such a machine (bench flow 100 minutes, bench lane
  80, logic, tx_trim and rx_trim 40, model 60); .ci/run prints the machine's cores, load and steal time at its
  start, and the steal time at its end.
- The fault phase routed the logic a second time (the layout fault flow_hold_margin_sign through bench flow on the
  patched copy, 34 minutes at 8 threads), after the rows' own routed flow. Tried first: that fault judged by an own
  test, the flow's tree check (the flow to the end of its clock tree step, whose repair is where the slip acts, and
  that step's timing reports). Scratch, 2 threads each, a clean worktree and a patched one side by side: 491 s wall
  each; clean hold slack +30.5 ps slow / +20.0 ps fast (passes), patched -19.8 / -19.3 ps (fails). But signoff runs a
  fault's own test on a clean copy first and then on the patched one (in a --only faults run, 11 minutes and then 8),
  so it saved little, and the layout fault is to be caught by a flow row; not kept. Fix: the layout fault that CI runs
  is flow_route_end_iter, a debugging setting left in flow/config.mk (detailed routing's end iteration 1 for 64),
  caught by flow_route: its flow stops detailed routing after iterations 0 and 1 (about 27 minutes in all at 8 threads
  by the step times of the whole flow's run in the fault phase of CI's form of d8814bc, against 34). Scratch, the
  patched flow from that run's tree-step database at 2 threads: 1,100 violations left, bench flow's reading
  route_violations = 1100 (its slacks +42.0 / +116.9 ps setup, +30.7 / +16.3 ps hold). flow_hold_margin_sign stays,
  with release = true (make release): CI's form of b3858ca and of d8814bc caught it (flow_hold_fast -18.0 and -14.9 ps
  on the patched copy).
- Tried and not kept: the simulators at niceness 10 in CI (below bench flow, the rows' longest chain), in CI's form
  on a clean clone of 5ef8541 (started 19:43 UTC 2026-12-20). The flow ended 46 minutes in (49 at one priority):
  detailed routing's first pass took 8 minutes against 12, the later passes as long as before (9.2 and 5.8). But
  the simulators had only what the flow left, about a core and a half during detailed routing: the lanes' segments
  ran at about a fifth of a core for half an hour, bench rx_trim at every corner, tx_trim at tt and bench model at
  tt passed their time-outs (20, 20 and 30 minutes, counted from each bench's start), and the spec check ended in
  3,108 s with 25 of 33 items (ERROR). Fix: one priority again; the benches' time-outs doubled (the slower
  machine above). The rows' CPU (about 7,850 CPU-s of simulators and 10,600 of the flow run alone) over 8 cores is
  38 minutes, and the flow's chain alone about 34: no order of the same work ends the rows before about 38.
- The CI form of .ci/run on a clean clone of af24850 (the layout fault flow_route_end_iter, the doubled time-outs;
  started 21:02 UTC 2026-12-20): green (SIGNOFF OPEN, the four faults that CI runs caught) in 5,854 s, the spec phase
  4,082 s, the fault phase 1,712 s (the layout fault's flow 1,706 s at 8 threads, 1,100 violations left). Not a clean
  time: a detailed route at 8 threads, left running out of /var/tmp by a sign-off run stopped here before (in one of
  its copies there), ran beside it for its first 36 minutes, and a scratch flow at 2 threads for its first 44; bench
  rx_trim took 34 minutes there (its wait for the pool's slots), which the old 20-minute time-out would have failed.
  Every row's figure equals the d8814bc run's. Estimate for the run alone (not measured): the spec phase as d8814bc's,
  2,941 s, and this fault phase, about 4,700 s (78 minutes) in all. Not fixed: over the 30 minutes CI aims at; the
  rows alone (about 38 minutes of CPU over 8 cores, the flow's chain 34) and the layout fault's flow (28 minutes) are
  each near it; a much smaller logic would be needed.
- The layout fault's flow ran every stage again on the patched copy (synthesis to global routing, about 38 minutes
  of the rows' 68 in the af24850 run above), though its patch changes only an argument of detailed routing. Fix:
  bench flow takes over the stages of an earlier run whose inputs are unchanged (halswing/flowstages.py: a key a
  stage from the variables that the flow leaves to it, the files they name, its scripts and tools and the thread
  count; the flow's notes of that time, "Stages taken over"), and the fault's copy holds the rows' build/ with
  their stages.
  Scratch, bench flow on a patched copy with the stages of the af24850 run put back, 8 threads beside other benches
  (load about 12): it started at detailed routing; with -droute_end_iter 1, 1,573 s wall (iteration 1 alone 15
  minutes there) and 1,100 violations; with -droute_end_iter 0, 1,093 s wall, 3,649 CPU-s and 6,307 violations. The
  fault now sets 0 (its first pass only). A `signoff run --only faults` here on this tree (its build/ holding the
  stages of the af24850 run's flow, whose inputs are this tree's, stored under this tree's keys; 8 threads beside
  other benches): the layout fault's copy took over synthesis to global routing and was caught in 1,002 s (6,307
  violations); the other three faults were caught too (logic 647 s, rx_trim 1,137 s, model 1,591 s, all beside one
  another and other runs).
- The CI form of .ci/run on a clean clone of 36111f6 (the stages taken over, the layout fault at end iteration 0, the
  block simulations once for bench lane and bench model at a corner; started 01:54 UTC 2026-12-21, no other run
  beside it): green (SIGNOFF OPEN, the four faults caught) in 4,257 s: the build 78 s, the spec phase 3,334 s (bench
  flow 3,333 s wall and 13,978 CPU-s, every simulator ended about 35 minutes into it), the fault phase 844 s (the
  layout fault's flow 837 s from detailed routing, 6,307 violations; logic 487 s, model 639 s, rx_trim 292 s), the
  tests beside the sign-off (440 passed). Every row's figure equals the af24850 run's. Not fixed: 71 minutes against
  the 30 CI aims at. The spec phase is the flow's chain: 21 minutes to the end of global routing beside the
  simulators, then detailed routing (31.6 minutes and 11,204 CPU-s at 8 threads: its first pass left 6,307
  violations, four more passes none), alone on the machine for its last 18 minutes; the rows' CPU (about 14,000 CPU-s
  of the flow and 8,700 of the benches' simulators and scripts, by their printed CPU figures) over 8 cores is about
  47 minutes. Less than that needs a smaller logic or a detailed route that starts with far fewer violations.
- Results stored for a later run (commits 3db04dc to a2814f1): bench flow stored every finished stage of the flow
  under build/flow-stages and put back, on a later run, the stages whose inputs were unchanged; bench lane and bench
  model at one corner read one set of block simulations, stored under build/block-params by whichever came first.
  Nothing emptied either folder but `make clean`, so a later run in the same tree, or a fault's copy (which holds the
  project's build/), took an earlier run's results; the sign-off allows no bench, run or fault copy to read what it
  did not write itself. Fix (72895b0): both stores taken out with their tests (halswing/flowstages.py,
  shared_block_params); every bench run simulates its own blocks, and bench flow runs the flow from synthesis in its
  own folder. The layout fault that CI runs is now a slip the flow refuses at its first global placement
  (flow_core_utilization: CORE_UTILIZATION = 500 for 50, GPL-0301), judged by `make flow-setup` (the flow's set-up
  alone, in a folder emptied first: about 2.5 minutes at 2 threads) on a clean and on a patched copy; the fault
  with detailed routing's end iteration left at 0 is taken out (without the stored stages its copy would route
  from synthesis again, about 20 minutes more). A bench that stops gives signoff no value, which its rows count as
  an error and not as a fail, so no flow row can catch a slip that the flow refuses (the flow's notes, "The layout
  fault").
- The CI form of .ci/run on a clean clone of 72895b0 (nothing stored; started 08:34 UTC 2026-12-21; one other
  process, a run of bench logic on the next change's logic, and single tests beside its first 15 minutes): green
  (SIGNOFF OPEN, 31 of 33, the four faults caught) in 3,643 s: the build 76 s, the spec phase 3,164 s (bench flow
  3,164 s wall, 13,574 CPU-s at 8 threads: synthesis to global routing 1,131 s wall, detailed routing 1,896 s and
  11,294 CPU-s, 6,307 violations after its first pass, none after its sixth), the fault phase 402 s (the layout
  fault's make flow-setup twice, the logic, model and rx_trim faults), make test beside the sign-off (422 passed).
  Every row's figure equals the 36111f6 run's. Not fixed: 61 minutes against the 30 CI aims at. The rows' CPU, by the
  benches' printed figures: the flow 13,574 CPU-s; the six lane runs 6,766 (their block simulations 2,118 of it),
  the three model runs 1,257 (block simulations 964), tx_trim about 400, rx_trim about 200, the logic about 400:
  about 22,600 CPU-s, 47 minutes over 8 cores, and the spec phase lasted 53. CI in 30 minutes needs the rows within
  about 27 minutes, about 13,000 CPU-s over 8 cores: the flow's detailed routing alone is 11,300. It would take a
  logic of about a third of the cells (the sequencer is 10,440 of 17,765 generic cells, the flow's notes, "Cell
  count") or a detailed route several times cheaper, and the lanes' simulations as they are; neither was tried in
  this change.
- The CI form of .ci/run on a clean clone of 8dff4b4 (the tree above with the lint-clean logic, the repairs of the
  tests and the datasheet; started 09:48 UTC 2026-12-21, no other run beside it): green (SIGNOFF OPEN, 31 of 33, the
  four faults caught) in 3,603 s: the build 57 s, the spec phase 3,135 s, the fault phase 410 s, make test 422
  passed; every row's figure equals the 72895b0 run's.
- The stage keys made from a shell differed from those that bench flow made under signoff (no stage taken over on
  the fault's copy in a --only faults run): the flow's OPENROAD_ARGS carry -threads $(NUM_CORES), and `make vars`
  without NUM_CORES takes it from nproc, which OMP_NUM_THREADS=1 (signoff's and CI's setting) bounds to 1. Fix: the
  keys' `make vars` gets the NUM_CORES that scripts/flow.sh gives the flow; the flow's listings of its results
  folder (RESULTS_V and the like: what a run has made so far) are left out of the keys.
- The CI form of .ci/run on a clean clone of d24d7dc (rx_amp biased from iref, the model's fit checks, the training's
  edge checks and second clock sweep; shared/ beside it, an empty HOME, CI=true, 8 cores, nothing else running),
  2026-12-21 17:43 UTC: SIGNOFF PASS, 4,515 s in all (75.3 minutes, over the 30 that CI aims at), spec 3,818 s,
  faults 624 s, make test 493 passed beside it. Against the run of 8dff4b4 (3,603 s): the lane's block simulations
  grew (two clock copies; rx_amp's 44 transistors in every copy: bench lane at ss with doubled wires 1,434 CPU-s
  against 1,034, a scratch run), and the logic grew 17 % (21,030 Yosys cells), which bench flow, the longest chain,
  routes. Not cut in this run.
- The same tree's CI run at its landing (9eade5d, the project's CI) took 4,685 s, 78.1 minutes. Cause, read from
  the d24d7dc run's logs: bench flow is the spec phase's longest chain (3,817 s of its 3,818), and the machine is
  busy all through it: by the benches' printed CPU and the flow's logs, about 28,800 CPU-s in 3,818 s (7.5 of 8
  processors): the flow about 15,300 (detailed routing 12,062, the global route step 2,074), the six lanes 8,476,
  the three model runs 1,680, rx_trim 882, tx_trim 599, the logic about 700. In the flow's chain the global route
  step took 12.5 minutes, 6.5 of them the pin access that detailed routing reuses. Fix: one site of padding each side
  of every cell in placement (flow/config.mk; the flow's notes, "The padded placement"): in a scratch run of the
  whole flow on this tree the global route step took 2.4 minutes and 301 CPU-s, pin access 9 s, every flow row met.
  The CI form of .ci/run on a clean clone of f3ebb5b (the padded placement, the datasheet of the release check;
  shared/ beside it, an empty HOME, CI=true, 8 cores, nothing else running), 2026-12-21 23:09 UTC: exit 0, SIGNOFF
  PASS, 3,656 s in all (60.9 minutes, over the 30 that CI aims at): the build 62 s, spec 33
  of 33 in 3,046 s (against 3,818), faults 4 of 4 in 548 s, make test 493 passed beside it; every row's figure
  equals the release check's.
- The layout fault in CI, and the 30 minutes aimed at. flow_hold_margin_sign (the hold margin typed with the wrong
  sign) now runs in CI, so CI routes the logic twice from synthesis, one flow after the other: in the rows, and on
  the fault's copy after them. The CI form of .ci/run on a clean clone of 754b931 (the leaves' homes, the deck
  toolkit, the flow at a 35 % core with two sites of padding and M2 / M3 derated for global routing; shared/ beside
  it, an empty HOME, CI=true, no standard input, 8 cores, nothing else running), started 07:05 UTC 2026-12-22: the
  build 64 s; the rows' phase 2,927 s, 33 of 33 met, every row's figure but the flow's equal, to the last digit of
  values.csv, to the CI-form run of e1f8b55 before it (whose bench model ran past its 60 minutes at tt under the
  load of other runs beside it: its rows stat_eye_width, training_time and tx_window equal instead the release check's on f848e37
  and, at tt, a bench model run of e1f8b55); the transistor benches had all ended 38 minutes in
  (the last lane at 07:44) and bench flow ended the phase at 49 minutes (2,927 s wall and 10,112 CPU-s at 8
  threads, detailed routing 1,783 s and 8,732 CPU-s, its last 11.3 minutes alone on the machine); the faults' phase 1,935 s, 5 of 5 caught, flow_hold_margin_sign's whole flow on its copy 1,926 s wall and 8,672 CPU-s (flow_hold_fast -18.8 ps there, hold -19.5 ps slow); in all
  4,928 s (82.1 minutes), SIGNOFF PASS, make test 550 passed beside it. Not met: the 60 minutes that this form of CI was to keep, and the 30 that CI aims at. What it would take,
  from this run's figures: the two flows in series are about 49 + 32 minutes of it; within 60, each flow
  would need to come in under about 27 minutes at 8 threads beside the benches, about 0.55 of this run's; within 30,
  the rows' flow would have to end with the transistor benches (about 38 minutes here, themselves over 30) and the
  fault's flow take under about 10, which the logic's present size (18,753 cells, 3,621 flops; detailed routing's
  first pass alone 14 minutes at 8 threads) does not allow; the levers left are what is routed: the logic's size
  (the sequencer is about 10,400 of its 17,765 cells before mapping), the ports' hold budgets (769 of the 1,700 hold
  buffers at the 50 % core sit on paths from the ports).
- The 60 minutes met, not the 30. Fix: the inputs' least delay 21 ps in the SDC (a register's clock-to-output, in
  place of none: the tree's hold buffers 1,415 in place of 1,920) and global routing's M2 and M3 derated by 0.70 and
  0.60 (0.55 and 0.45 before): detailed routing's passes left 4,251, 431, 183, 0 violations in place of 5,002, 494,
  219, 6, 0 (the flow's notes, "Halving the flow's cost"). The CI form of .ci/run on a clean clone of 167cc27 (shared/
  beside it, an empty HOME, CI=true, no standard input, 8 cores, nothing else running), started 10:14 UTC 2026-12-22:
  exit 0, SIGNOFF PASS, 2,226 s in all (37.1 minutes): the build 32 s; the rows' phase 1,267 s, 33 of 33 met, the
  transistor benches all ended about 17.5 minutes in (the last, bench lane at ff, at about 1,053 s from the start),
  bench flow ended the phase (1,267 s wall and 4,258 CPU-s at 8 threads, detailed routing 713 s and 3,306 CPU-s);
  the faults' phase 926 s, 5 of 5 caught, flow_hold_margin_sign's whole flow on its copy 920 s (flow_hold_fast -9.2
  ps, hold -8.5 ps slow); make test 550 passed beside it. Every row's figure but the flow's equals the CI-form run of
  754b931 (the datasheet and the README's table made from both differ in the flow's lines alone). This machine ran
  the same work about twice as fast as during the runs above (bench flow of e1f8b55 alone: 1,257 s here), so the
  two CI times compare only roughly; the flow's own pair does (the flow's notes: 0.68 of e1f8b55's wall and 0.59 of
  its CPU). What the 30 minutes would take, from this run's figures: the two flows in series are 1,267 + 920 s of
  its 2,226; with the rows' flow ending when the transistor benches do (about 1,050 s), the fault's flow would have
  to take under about 700 s, about three quarters of this run's, or each flow about four fifths of its present
  time; bench flow alone at 8 threads took 854 s, of which 357 s are the steps other than detailed routing. The CI
  form of .ci/run on a clean clone of 9ddefb4 (the same circuits, benches and flow, with bench lane's energy over the
  PRBS7 bits and two block benches that no row runs), started 12:31 UTC: SIGNOFF PASS in 2,079 s (rows 1,179 s,
  bench flow 1,178 s and 3,930 CPU-s; faults 867 s, the fault's flow 861 s; make test 575 passed), its values.csv
  equal to the run of 167cc27's to the last digit. The CI form of .ci/run on a clean clone of e898443 (rx_databuf at
  a half, the margin scan's make target, the clock copies' answers from a held level), started 17:53 UTC: SIGNOFF
  PASS in 2,203 s (rows 1,276 s, faults 893 s, make test 640 passed), over the 30 minutes aimed at, within the 60.
- The CI form of .ci/run on a clean clone of 3a102ff (the lane on the group's one resistor string, nine keepers),
  started 20:21 UTC while three scratch trainings and block simulations of other work shared the machine (load
  average up to 24): SIGNOFF PASS but in 3,611 s, over the 60 minutes (rows 2,526 s, the flow's detailed routing
  alone about 25 minutes; faults 1,047 s). Cause: the other work's processes at the same priority as CI's for its
  first 20 minutes. Fix: the same tree's CI form run again at 21:24 UTC with other work held at the lowest priority
  throughout: SIGNOFF PASS in 2,898 s (rows 1,662 s, faults 1,206 s, make test 646 passed), within the 60, over the
  30 aimed at; its values.csv equals the first run's. The lane's CPU a checked bit in it, 1.08 to 1.37 s, is a loaded
  machine's (1.08 s at tt run alone).
- The CI form of .ci/run on a clean clone of 30c0df0 (RXC's stress check, the model's budget, the two faults' fixes),
  started 23:30 UTC on a quiet machine: SIGNOFF PASS in 2,302 s (rows 1,325 s, faults 938 s, make test 709 passed),
  within the 60 minutes, over the 30 aimed at. The budget's supply simulations add about 45 CPU-s to each bench
  model run.
- The CI form of .ci/run on a clean clone of 93e44e6 (the forwarded reference's path in the levels and the lane, the
  group's string with vmid on a divider of its own and 1 pF on each tap, the budget with a bounded ripple, the supply
  simulations in bench lane too), started 05:25 UTC on a quiet machine: SIGNOFF PASS in 2,521 s (rows 1,474 s, bench
  flow 1,474 s and 4,256 CPU-s beside them; faults 1,012 s; make test 772 passed in 423 s beside the sign-off),
  within the 60 minutes, over the 30 aimed at. The lane's CPU a checked bit 1.10 to 1.44 s (1.34 at tt).
- The CI form of .ci/run on a clean clone of a669027 (each chiplet on its own supply network, the ripple lane beside the
  rows' lane at five places, the clock spine's ladder with 84 clock-pin devices in the lane, the spine's and the
  serialiser's block simulations), started 14:22 UTC: SIGNOFF PASS in 3,283 s (rows 2,382 s, faults 870 s, make test
  889 passed beside the sign-off), within the 60 minutes, over the 30 aimed at, against 2,322 s for 64c907c: the
  ripple lanes add 530 to 810 CPU-s each beside their rows' lanes (cpu_ripple_lane_s), and bench lane at tt, whose
  ripple lane ran longest, ended the rows. Two scratch lane runs shared the machine for the run's first 15 minutes.
  The run of 57c0b28 before it (the same benches, one fault missed: "Faults") took 3,094 s.

## The logic's flow (the kit's stock OpenROAD flow on asap7)
Figures from the flow's own logs and reports, or from OpenSTA sessions on its databases (the logic's flow, not
transistors); runs in build/, their folders named in the flow's notes.
- The floorplan step's setup repair ran 9 minutes on 2,163 failing endpoints without moving the worst slack
  (-724 ps). Cause: before placement the netlist has no buffers on its high-fanout nets (the reset, the sequencer's
  step enables) and no wires, so the repair's sizing chases delays that buffering removes. Fix: REMOVE_ABC_BUFFERS
  = 1 (the stock alternative to that repair); buffering and repair at placement, after the tree and at global route.
- With the kit's RVT cells the placed logic missed the 1 GHz word clock by 601 ps at the slow corner (SS, 0.63 V,
  100 C): its longest paths run about 30 cells deep through the sequencer's window trackers (compare, select,
  midpoint, kept code in one word clock), 1,571 ps. An OpenSTA session on the same netlist with the cells renamed,
  no wires: RVT -435 ps, LVT -73, SLVT +56. Fix: ASAP7_USE_VT = SLVT.
- With SLVT, the tree built and repaired, the worst setup slack stayed at -27 ps (port budgets from the clock's
  edge at its port, 50 % utilisation), -16.7 ps (65 %, placement density 0.72) and -14.0 ps (budgets from the
  clocks' mean arrival) after 300 to 1,200 repair iterations; 1,094 to 1,282 endpoints failing. Cause: every one is
  a half-word-clock path (500 ps, clk2's edge in the middle of the word period to clk's next edge) from a
  deserialiser's newest bit (hs_deserialiser's lvl = sr[15], on clk2) through the sequencer's majority vote
  (rbit), its next step (nstate, adv) and the clear or load of about 1,000 registers at a step change. Not fixed in
  the logic: a scratch copy with lvl registered on clk (one flop a bit) met setup after the tree (+0.22 ps), and
  then missed by 9.9 ps after global routing on one sequencer path (u_seq.tx_code[43], a full word clock through
  the window trackers).
- Port budgets counted from the clock's edge at its port charged the block's own tree (107 to 199 ps at the slow
  corner) to every port: -99 ps on the trim-code outputs (drc) before repair, 100 ps of hold to buffer on each
  input at the fast corner (1,873 endpoints). Fix: the budgets count from each clock's mean arrival at the
  registers (the sign-off tool's sdc.tcl, at_mean_arrival), the SDC read again once the tree is built
  (SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl); the inputs' hold miss fell to 33 ps before repair.
- Pin access took 24 minutes at 1 thread in the global route step (552 s wall, 18.3 CPU-min at 2 threads on the
  placed design), and detailed routing computed it again. Fix for the second: DETAILED_ROUTE_ARGS with
  -no_pin_access (detailed routing takes the access points stored by the global route step).

## Faults
- With the group's clock spine drawn as its RC ladder and the model taking each column's delay from a block
  simulation of it, the fault model_clkbuf_fins (rx_clkbuf's last pull-up at 4 fins of 64) was missed in the CI form
  of .ci/run on a clean clone of 57c0b28 (every row met; faults 4 of 5): on the patched copy bench model stopped at ss
  and at ff, where the spine's run found the root's ck rising no time in its window (ss) or not following the
  lumped copy's edges (ff), and raised as for a deck that failed, so the row stat_eye_width had no figure at two of
  three corners. Cause: a clock that does not follow its input through the spine is a circuit result, as the other
  stuck paths are, not a failed run. Fix: SpineStuck, a stuck path stuck_clock_spine (the model then decides
  nothing, so the row fails on it); a spine deck that ngspice cannot run still stops the bench. Bench model on the
  patched copy of d63701b: stat_eye_width_ui 0 at tt, ss and ff (scratch runs, /work/runs/main/fault1).
- With the data's matched buffer a leaf of its own (rx_databuf), the fault model_clkbuf_fins (rx_clkbuf's last
  pull-up at 4 fins for 64) was no longer caught: the CI form of .ci/run on a clean clone of c20ac84 gave SIGNOFF
  FAIL, "no item of spec:stat_eye_width went from pass to fail", since bench model on the patched copy stopped at tt
  (the clock's fit fit_clock_ck_fall: 0 edges, 60 runt edges) while ss (0 UI) and ff (0.294 UI) failed the row. Cause:
  the slip no longer slows the data's path (which made the flop input a stuck path at tt and ss before), only the
  clock's, whose falling edges at tt all came after a runt, and the clock copies counted those as answers, so the
  path read as following and its fit failed. Fix: a clock copy's edge counts as an answer only from a held level
  (halswing/blocks.py, clock_front_end, with a test): the scratch run of bench model at tt on the patched copy of
  the fixed tree reads the clock's front end as a stuck path and stat_eye_width_ui 0. The planted slip is unchanged.
- After rx_amp's main inverter grew to 10 n / 14 p, the fault trim_leg_gate (n leg 5's input gate on c5) was no
  longer caught: its worst trimmed seed sat at -14.0 / -11.1 / -12.7 mV (tt / ss / ff, rx_trim on a patched copy;
  first written in 61f6b0b),
  inside +-15 mV, since the stronger main inverter makes the 1-fin leg's step smaller. Fix: the planted slip is on
  n leg 4 (2 fins, the same slip one leg over): -17.2 / -17.8 mV at tt / ss (6 and 8 seeds outside), -3.0 at ff.
- With rx_amp's bias generator (main inverter 12 n / 17 p, legs scaled with it) the same fault is caught at tt and
  ff only, narrowly: worst trimmed seeds -16.7 / -13.8 / -16.4 mV at tt / ss / ff (3, 0 and 2 seeds outside +-15 mV;
  rx_trim on a patched copy of the cells of ae643b9, scratch runs). Cause: a seed ends outside only where its code-5
  threshold lies just above vmid (+0.1 to +4.2 mV for the five caught) and its step into code 4 is large (15.0 to
  19.3 mV at tt, 16.1 to 17.5 at ff); at ss all 30 seeds stop at code 4, but their code-5 thresholds lie +2.4 mV or
  more above vmid and their steps are 14.9 to 16.4 mV, which leaves the lowest at -13.8 mV. Not changed: the slip is still caught, and the design is not weakened
  for it.
- The model fault (rx_clkbuf's ck pull-up at 4 fins for 64) was not counted in CI's run of ad21a51: at ss the
  flop's pre-run found ck never rising and bench model stopped, so stat_eye_width had no figure at ss and the
  sign-off took the row as broken, not as failing (at tt it read 0 UI). Cause: the vernier took a flop without a
  clock for a failed measurement. Fix: a flop whose clock never rises has no window to capture in: its aperture is
  the whole UI (blocks.stuck_flop), the bench goes on and the statistical eye is 0.

- The CI form of .ci/run on a clean clone of 6734858 (RXC's stress check and the model's budget merged; 22:39 UTC):
  SIGNOFF FAIL in 2,376 s, faults 3 of 5 (spec 33 of 33 in 1,380 s). (1) logic_count_not_cleared: its patch no
  longer applied (the checkers' clear now comes only in the wait's last word clock, `cyc == t_clr - 1`). Fix: the
  same slip written against the new line (the clear only where cur == 0); its header since says what it does
  there (bench logic on a patched copy of bea7cf8, /work/runs/repairs/logic_fault: 366 checks failed). (2) model_clkbuf_fins:
  at ff bench model on the patched copy stopped, ngspice failing on the budget's supply clock deck ("Transient op
  failed, timestep too small"), so stat_eye_width had no figure at ff and the item went from pass to no value, not
  to fail. Cause: a supply deck that could not run raised through the block simulations and stopped the rows'
  model. Fix: such a deck fails fit_supply ("not measured"), and a failed fit_supply (BUDGET_ONLY_FITS, the budget's
  alone) leaves the Params without supply sensitivities and the budget's eye not printed (never a zero), without
  stopping the rows; a failed fit that a row takes still stops the bench. Tests for both.
## The release check (`signoff run --release`)
- First start, on 5568317 (rx_amp biased from iref, its thresholds deck with the clock copies' ib open: section
  "Block simulations and the model"), a clean clone in CI's environment, 15:38 UTC: bench lane at tt, ff and both
  with doubled wires and bench model at tt and ff stopped on the thresholds deck ("ngspice ran over its 5 minutes on
  thresholds.sp"), so the run could give no verdict worth its length; stopped at about 16:00, before
  its faults.
- Second start, on 217ceee (the self-biased rx_amp, while the cause above was not yet found), 16:05 UTC: every bench
  of the rows ran (ss: eye 0.699 UI, model_width_agree 22.9 %; ss with doubled wires: eye 0.450 UI); stopped at
  17:14, with bench flow in detailed routing and no fault run, once the cause was found and the
  biased rx_amp came back: that tree is not the design. No verdict.
- Third start, on f848e37 (rx_amp biased from iref, the fits' checks, the training's edge checks, the padded
  placement), the run of record: `signoff run -j 32 --release signoff/halswing.toml` on a clean clone with shared/
  beside it, in CI's environment (an empty HOME, the project's .venv first on PATH, FLOW_THREADS=8, HALSWING_SLOTS=8
  in a slot folder of its own, nothing else on the machine), 2026-12-21, `make all` from 21:31 UTC, the sign-off from
  21:32 to 23:02. Verdict: SIGNOFF PASS (report.json: release true, nothing not run), lock 2 of 2, spec 33 of 33 in
  3,238 s, faults 5 of 5 in 2,174 s, 5,413 s in all. signoff/pending was empty and is: no row of the specification is
  missed, so none is held open by three attempts. The faults, each on its patched copy: flow_core_utilization (make
  flow-setup) stopped with GPL-0301 and its clean copy passed; logic_count_not_cleared failed logic_bench (354 checks,
  328 s); model_clkbuf_fins failed stat_eye_width at tt (0 UI, 512 s); trim_leg_gate failed rx_trim_offset at tt
  (-16.717 mV, 294 s); flow_hold_margin_sign, the whole flow on its copy (2,167 s, 8 threads), failed flow_hold_fast
  at -19.8 ps (hold -20.8 ps slow, setup +43.6 / +122.0 ps, 0 violations). Every row's figure but the flow's equals
  that of the CI-form run of d24d7dc; the flow's: setup +37.0 / +120.1 ps, hold +32.1 / +12.8 ps, 0 violations. The
  datasheet, the README's table and prose and the plots are made from this run.

## Datasheet (scripts/datasheet.py)
- A folder of `signoff sim` (bench model at tt) holds spec/values.csv and spec/table.md but no report.json, so the
  datasheet's script refused it. Cause: only `signoff run` writes the verdict. Fix: --no-report reads such a folder
  and the datasheet says that it holds no verdict; without it a missing report.json still stops the script.
- The made-up lane record of the eye test first crossed vdd/2 0.8 ps early at every edge. Cause: each edge was cut
  at the bit boundary (its first half fell in the bit before, which held the old level), so the record jumped to
  mid-swing there. Fix: edges drawn from breakpoints half an edge either side of the boundary.
- `make datasheet` (and `make test`) in a fresh worktree tried to make .venv again, and failed, where .venv is a
  link to a venv made before the worktree's requirements.txt was checked out (the file is newer than
  .venv/.installed). `make -o .venv/.installed TARGET` runs the target with the existing venv.

## The group's string as the forwarded reference (tx_rstring with decoupled taps)
- vmid on the keepers' string moved by up to 12.2 mV under the nine keepers (block_tx_rstring_shared, the tenth,
  tt, code 0, transistors), where the forwarded reference may move 2 mV. Cause: vmid carries no keeper's current,
  but on the string it sits between vhi and vlo, with a transfer resistance of 1.2 kohm from each (0.85 of vhi's
  own move). Fix: vmid on a divider of its own (2.9k / 2.9k); the keepers' string kept at the tenth. vmid's move:
  at most 0.002 mV at tt, ss and ff (tx_rstring's notes, "tx_rstring: the group's keepers' taps and the group's
  forwarded reference", section "Why these values").
- Tap capacitors cannot take that move away: the keepers' current has a mean, and the move is its mean times the
  tap's resistance. One string stiff enough (the first cut divided by 80, 965.5 uA, 2 pF a tap; scratch run at tt,
  code 0) moved vmid by 1.55 mV, as the tenth's figure scaled gives, at 10.56 fJ a data bit (8 times the tenth's).
  Not kept: the divider of vmid's own meets the aim at 2.64 fJ.
- Decoupling larger than the taps' settling allows: a capacitor whose time constant passes the bench's 8 ns runs
  makes the bench read less than the settled move (as the eighth with 4 pF did before). Fix: 1 pF a tap, time
  constants 2.5 / 1.5 / 0.43 ns at tt (3.3 at ss), the runs 91 to 96 % settled.

## rx_amp's forwarded reference: a copy for each rail spread the threshold (first cut with vref)

- What failed: the first cut of rx_amp's vref port set each local rail with a copy of its own against vref (a p copy
  for the header, an n copy for the footer). Over 30 mismatch seeds at tt (block_rx_bias) the code-6 threshold - vref
  spread 18.4 mV sigma (3.7 before vref), beyond the trim's range; code 12 lay only +12.9 mV above vref at tt,
  dvth/dvref was 0.81 at ss, and block_rx_amp's operating points at ff stalled in gmin and source stepping.
- Cause: each copy's offset (2-fin inputs, their headers, the n copy's pmos feed) reached the threshold at about half
  its size, and nothing cancelled it; the header and the footer, each at a set gate, were current sources, which
  took back part of every leg's step.
- Fix: one threshold loop, a replica of the code-6 inverter (7 p / 6 n, gates at vref) on the same rails as the main
  inverter, its output the footer's gate; the p copy only sets the current. The legs were widened, the footer made
  108 fins, the ib diode's and mirror's cascodes self-cascoded (with their gates at vref rx_trim's seed 20 at ff found
  no operating point), and block_rx_amp's deck carries a 10 Gohm shunt for ff's operating points. rx_trim: code-6
  sigma 5.6 mV at tt, ss and ff, every seed trimmed within -5.6 to +0.6 mV (/work/runs/rxref2, trim2_tt/ss/ff).

## The receivers against the forwarded reference: the second cut's front end
- What failed: rx_amp's second cut with vref (a replica of the code-6 inverter on the local rails driving the
  footer's gate) met every supply aim and rx_trim's rows at tt, ss and ff, but in bench lane at ss the model's
  front-end fits did not hold (fit_fe_rise 6.61 and fit_fe_fall 15.72 ps rms, over 6) and, with doubled wires, the
  block simulations found the clock path not following its input (run /work/runs/main/lane_ss1, cells of 165991b):
  the bench stops and no lane row at ss is measured.
- Cause, as far as the runs show: the main inverter carried about 34 of the cell's 48 uA (the front end slower: 122.1
  against 111.1 ps to d at ss with doubled wires, block_rx_frontend), and the replica on the same rails moves the
  footer with every edge's current, so the front end's delay follows the pattern in a way the model's charge fit
  does not carry. More current (74 uA at code 6) brought the delay back (116.3 ps) but not the fits (8.44 / 8.89 ps
  rms) and lost the supply aims; a slower loop and other rails made the fits worse (rx_amp's notes, "The forwarded
  reference").
- Fix: none found; the leaf keeps the bias of before with the port vref (0.15 fF, no device). Pending row
  rx_reference. Two later cuts are below.

## The receivers against the forwarded reference: what the failed front-end fits were
- What failed: the front end's fits of the second and third cuts (above) were read as the pattern moving the
  amplifier's rails. Fitted again with the product's fit_edges on the edge runs' stored waveforms, edge by edge
  (a scratch script, not in the repository), most of each residual sat in the run's first two edges, the rising one
  at 0.8 ns and the falling one at 1.8 ns after the deck's start under uic: 8 to 15 ps early and 7 to 119 ps late
  against the fit. With the edges after 5 ns alone, the second cut's fits at ss were 4.75 / 5.56 ps rms (rise /
  fall; bench lane at ss, run /work/runs/main/lane_ss1) and the replica on rails of its own 1.94 / 2.21 ps
  (/work/runs/try4/model_ss), against 6.61 / 15.72 and 5.50 / 32.59 over all edges; the leaf without a loop on vref
  fits its first edges within about 1 ps (0.49 / 0.64 ps rms at tt, 0.92 / 1.44 at ss, CI-form run of 93e44e6).
- Cause: the edge run presets every rx_amp node from an operating point with the input tied to the output
  (deck.receive_states), the crowbar state; on the second and third cuts' rails (5.4 and 20 kohm, 2 pF, or a loop
  of their own) the cells then take several nanoseconds to reach their operating state on the line, so the first
  edges meet other rails than the later ones. The later edges still spread by up to +-7 ps with the pattern on the
  second cut's rails.
- Fix: none to the fit (its edges and bound stay as they are); the fifth cut's loop (below) left the amplifier's rails
  as they were before the reference, and its fits held over every edge (0.33 to 1.73 ps rms at tt, ss and ff).

## The receivers against the forwarded reference: a replica of the whole cell on the footer (fourth cut)
- What failed: a replica of the code-6 cell at 1/3 (6 p / 4 n at vref, its own header 17 fins || 5.1 kohm and
  footer 12 fins || 5.1 kohm, 0.333 pF each) whose output drove both footers' gates, the amplifier's rails as before
  the reference (main 18 p / 12 n): at ss the threshold still moved 0.38 mV a mV of its own supply at DC and 0.13 of
  vref (0.12 / 0.54 at tt, 0.025 / 0.87 at ff; bench model, runs /work/runs/ref4/model_tt, model_ss, model_ff, a
  scratch netlist). With the main p side at 12 fins the loop reached 0.16 at ss (0.055 at tt, 0.57 of vref at ss;
  runs m12_tt, m12_ss, m12_ff), but the front end at ss with doubled wires fell to 0.441 UI at d (delay 118.6 ps;
  block_rx_frontend, run fe12_ss2) against 0.618 for the leaf before the reference.
- Cause: at ss the footer and the header sit fully on (vdda 12 mV under vdd, vssa 11 mV over vss; scratch operating
  points): a footer loop can raise the threshold but not lower it, and the natural threshold at ss lies above vdd/2
  (+9.4 mV), so the loop rests at its end. A weaker p side moves that point under vref, but costs the rising edge at ss.
- Fix: none kept; the fifth cut moved the loop off the rails (next entry).

## The receivers against the forwarded reference: the loop on an analog leg (fifth cut)
- What failed: an analog leg pair (24 / 24 fins) whose series devices take vc, the output of a 1/3 replica of the
  code-6 cell on rails of its own with its input at vref (rx_amp's notes, "Fifth cut"; its schematic at b1c9304) met
  the DC aim at tt, ss and ff (0.076 / 0.084 / 0.066 mV/mV), every fit and rx_trim, but bench lane at ff found no bit
  alignment (no bit checked: rows prbs_tt, prbs_corners, prbs_bits) and at ss with doubled wires its flop-input eye
  was 0.502 UI (0.550 before; runs /work/runs/ref4/lane_ff, lane_ss). On the way: with the trim legs as they were the
  range at ff narrowed to -13.3 / +10.7 mV and the model trained bit 11 at ff to 0.318 UI (run g4_ff); with twice
  their fins the input's gates grew from 67 to 153 fins and block_rx_frontend's eye at d at ss with doubled wires fell
  to 0.546 UI (0.618 before); that deck's operating point at ss needed a 10 Gohm shunt; the cell's current doubled
  (115.4 uA at tt, code 6) and spread 58.9 to 151.9 uA over 30 mismatch seeds at tt.
- Cause: the lane's failures are the training's codes: on the model, group 0's clock window at ff was the one code
  9 (33 mV above its receiver's threshold), and at ss with doubled wires the model was 50 % wide of the lane; the two
  variants run in bench lane at ss (the trim legs as before; 18 / 18 legs) gave 0.415 and 0.507 UI where the model
  gave 0.64 to 0.75 for the same codes.
- Fix: none kept; the leaf keeps the bias of before. What the loop needs first is a model true at ss with doubled
  wires and a training that does not pick such codes. Pending row rx_reference.

## block_rx_bias: the start-up against an operating point without the supply's 10 ohm
- What failed: on the fifth cut, block_rx_bias at ss stopped: the start-up's end current, 111.46 uA, was 1.4 % under
  the operating point's 113.04 (the check asks 1 %).
- Cause: the start-up deck ramps the supply through 10 ohm (the source's impedance) while the operating point it is
  compared with had none; the cells' own current drops the supply there, and that cut's current follows its supply
  (113.04 uA without the drop, 111.40 with it).
- Fix: the dc deck takes one more operating point, code 6 at iref x1 with the supply lowered by 10 ohm times the cells'
  whole current (startup_op_ua), and the start-up is checked against it: 111.40 against 111.46 uA at ss on that cut
  (run /work/runs/ref4/bias_ss); on the leaf as drawn 61.35 / 56.95 / 64.20 against 61.35 / 56.95 / 64.21 uA at tt /
  ss / ff (against 61.48 / 57.48 / 64.39 without the 10 ohm; run /work/runs/main/bias_fix); a test holds the deck's
  point.

## The forwarded reference in the decks
- rx_amp's transient block decks (block_rx_frontend, block_rx_sizes, rx_restore's block_rx_restore) took the port
  vref and the includes of its source but no source on the net: the amplifiers biased on a floating gate (code 0
  chosen, the threshold 73 mV off, eye 0 at ss with doubled wires; /work/runs/main/fe/scr). Fix: bench_vref on vref
  in each deck.
- The clock path's supply deck (supply_paths, the clock copies with rx_div2's latches) found no operating point at tt
  once the reference's nodes were in it, at the 1 Tohm shunt that served before (bench model, scratch runs
  /work/runs/main/model_tt1 and model_tt2). Fix: 1 Gohm, with a retry at 100 Mohm on "Timestep too small" (both
  converged in reruns of that deck; 10 Gohm did with one cut of the leaf and not with another).


## The range's other ends (make range-ends)
- At ff with the interposer's R and C at +15 % (bench lane, `--corner ff --at wire_scale=1 --at line_res_scale=1.15
  --at line_cap_scale=1.15`, commit 8ebfbb7, /work/runs/ends/range/ff_line_p15) the row model_height_agree misses:
  the model's eye height at the bump is 28.66 mV against the transistors' 21.08 mV, 35.9 % (at most 20). Every other
  lane row holds there (0 of 383 bits wrong, flop-input eye 0.934 UI, rx swing 131.1 mV, the model's width 1.3 % off),
  and at ss with the line at -15 % both agreements hold (3.3 %, 4.4 %; /work/runs/ends/range/ss_line_m15). Beside
  it, bench lane at ff with the line at the die's scale (0.85; `--corner ff --at wire_scale=1`, commit 552f21b, the
  same code, /work/runs/ends/ff_nominal): the bump's eye 32.71 mV on the transistors against 32.25 mV on the model
  (1.4 %), rx swing 159.0 mV, codes dtc/drc/ctc/crc 7/6/7/6 (7/5/6/7 with the line at +15 %). So the heavier line
  takes 11.6 mV from the transistors' bump eye and 3.6 mV from the model's. Cause: not found yet. Fix: none yet.
- With the two chiplets' supplies at opposite ends of +-5 % at tt (0.735 / 0.665 V and the reverse) the receivers'
  training fails on every line, on the model (bench model at tt, `--at vdd_tx=V --at vdd_rx=V`, commit 552f21b,
  /work/runs/ends/model_tt_txhi_rxlo and model_tt_txlo_rxhi; the model takes each chiplet's DC offset through the
  block simulations' supply sensitivities). Cause: the threshold moves with the receiver's own supply (0.52 mV/mV) and
  vmid with the transmitter's (0.50), 35.8 mV apart at these ends, while the receiver's 13 codes reach about 20 mV
  each way from vmid (330.7 to 370.5 mV at tt); the leaf as drawn takes no part of the forwarded reference (k_ref 0),
  which would carry the transmitter's move to the threshold. Fix: none yet. Not run in the transistor lane (it needs
  each chiplet's supply in the lane).
