# Notes: the transmitter leaves (tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring)

First-cut transistors on ASAP7 (ngspice 45, BSIM-CMG OSDI), schematic level with 0.15 fF on every leaf net and the
wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches. What was run, the figures, and the design
failures met. Every figure below is from the schematic netlists (no layout), from the block benches named.

## Cells (ports in order)
| leaf | ports | devices |
|---|---|---|
| tx_mux4 | d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss | 34 (four 3-stack tri-state cells, 4 phase inverters, output inverter) |
| tx_pulse | a pg ng vdd vss | 20 and CD 9.5 fF (input inverter, replica stage on CD, sense inverter, ad driver, NOR, NAND, pg and ng drivers) |
| tx_drive | pg ng c0 .. c11 pad vdd vss | 26 (main PMOS 32 fins, NMOS 26 fins, 6 + 6 graded trim legs) |
| tx_keeper | a enref vhi vmid vlo pad vdd vss | 8 devices + 150 kohm (enref inverter, two 2-stacks, reference transmission gate) |
| tx_rstring | vhi vmid vlo vdd vss | 4 resistors (24k, 5k, 5k, 24k) |

No leaf adds a port. tx_mux4 drives y while p(i) = 1 and p(i+1) = 0 from those two phases alone (local
inverters make the complements), so it works with the clock replica's tie-offs (spice/tx_clock.sp: d0 = p3 = vdd,
d3 = p0 = txclk, the rest low, so that the clock's edges pass the mux's phase devices as the data's do): bench
block_tx_mux4_replica gives 24.2 / 33.9 / 18.6 ps (rising) and 26.4 / 38.5 / 19.7 ps (falling) from txclk to y at
tt / ss / ff, where the data's y follows its phase by 26.3-26.8 / 36.9-38.9 / 20.0-20.3 ps (bench block_tx_mux4).
The first tie-offs (p0 = p3 = vdd, p1 = p2 = vss, txclk on d0) took the data-to-output path, 32.4 / 45.4 / 25.0 and
33.4 / 49.0 / 24.9 ps, and the clock reached the receiver 3 to 8 ps late against the data's eye (Receiver clock and
flop leaves notes, section "The lane's sampling margins").

## Benches (benches/blocks/)
- `tx_pulse.sp`, `tx_drive.sp`, `tx_keeper.sp` (benches block_tx_pulse, block_tx_drive, block_tx_keeper, through
  signoff sim at the corner given; `make blocks CORNER=c` runs them with the others): the slice's transmitter as
  spice/tx_slice.sp builds it (tx_mux4, tx_driver of spice/tx_driver.sp, tx_rstring, their wire loads), txd0..3 and
  ph0..3 from kit inverters (INVx2, INVx4) fed by PWL and PULSE sources with 15 ps edges at the transistor lane's
  timing, the pad on a bump (150 fF), the 2 mm channel (build/channel/channel.spice) and a bump, at the far end
  rx_slice's rxpad wire and 2 fF for rx_amp's input; both neighbours at rest, each held by its own tx_keeper on its
  own tx_rstring, with bumps at both ends. Each run starts from an operating point and leaves the level time to
  settle before it measures (block_tx_drive prints how far each level still moves).
  - block_tx_pulse: code 6, 195 bits of PRBS7, measured over bits 64..190: the widths of pg's and ng's 32 pulses
    (mean, smallest, largest), their start and end edges, y to pg, both bumps' peak-to-peak and the level.
  - block_tx_drive: one run of 2311 bits of PRBS7 in which the code steps from 0 to 12 every 175 bits; each code's
    level over one whole period from 48 bits after its step, with a check of its settling, the steps, and at codes
    0, 6 and 12 the swing and the energy that the slice's supply delivers.
  - block_tx_keeper: operating points at rest at code 6 (a = 1, a = 0: held levels, taps); reference mode as a
    60 ns transient from a = 0 with enref rising at 1 ns; then 96 bits of PRBS7, 64 ones and 64 zeros at codes 0,
    6 and 12: how far the runs move and how far the taps move from rest.
  - block_tx_drive's 289 ns took 30 to 32 CPU-minutes a corner. At rest the neighbours' output stages only add
    their pads' small capacitance to the bumps', so their keepers stand in for them, and 2 fF for rx_amp's input.
- `tx_mux4.sp` (bench block_tx_mux4, through signoff sim at the corner given): tx_mux4 in its level, tx_slice
  (its wire loads), into tx_driver at code 6 with tx_rstring; the pad on a bump, the 2 mm channel and a bump, at
  the far end rx_slice's rxpad wire and 2 fF for rx_amp's input, the neighbours at rest (held by their own keepers),
  as in the benches above. txd0..3 and ph0..3 from kit inverters (INVx2, INVx4) fed by PWLs with 15 ps edges at the
  transistor lane's timing (txd_i changes 1.5 UI before its window); 254 bits of PRBS7 and two zeros. Over the
  second period: the delay from the opening phase's crossing to y's (mean rising and falling, spread, the four
  cells' means, split by the bits 3 and 4 UI before) and y's 20-80 % edges.
- `tx_mux4_replica.sp` (block_tx_mux4_replica): spice/tx_clock.sp (the mux tied as the replica ties it, txclk on
  d3 and p0, its tx_driver and tx_rstring) on the same line; the 4 GHz txclk from a kit inverter; the delay from
  txclk to the mux output over 16 rising and 16 falling edges, and its edges.
- `tx_rstring.sp` (block_tx_rstring): the same slice, line and stimulus (127 bits of PRBS7, 64 ones, 64 zeros):
  operating points with every input held static (a = 1 and a = 0 at codes 6, 0 and 12), then transients at codes
  6, 0 and 12: the current each tap gives (the resistor above it minus the one below it, read from the string's
  own resistors) and each tap's bit-mean move from rest.
- In a plain deck under signoff sim, each kit cell gets the kit's own netlist, whose ports are VSS VDD A Y (the
  order of build/kit/kit_cells.spice is A VDD VSS Y): the tx_mux4 and tx_rstring decks wire them so.

## Figures
The figures of these benches are in each cell's text (cells/tx_*.sch), each with the bench that made it; no
separate table was kept.

## Design failures met
- Pulse too short: a delay line of three lvt inverters gave too short a TD and too little swing on the line.
  Cause: an ASAP7 inverter stage is only a few ps. Fix then: five rvt stages; since replaced by the replica stage
  on CD, whose TD follows the output devices (tx_pulse's text; bench block_tx_pulse).
- Swing first came out near the row's upper limit with larger output devices. Part of it was the first benches'
  lumped line: its quiet neighbours, held through 1 kohm, first followed the line and then relaxed, so the far end
  overshot its settled step. Fix: smaller output devices (now 32 / 26 fins, tx_drive's text).
- Mux first drawn with p(i+2) and p(i+3) standing in for the complements of p(i) and p(i+1) (no inverters). Cause
  of failure: it relies on 50 % duty and on all four phases running; with the clock replica's tie-offs (p0 = vdd,
  p1..p3 = vss) the pull-down stack of cell 0 never opens. Fix: four local phase inverters (8 devices).
- The inverters made the pull-up open one inverter delay after the pull-down: y fell later than it rose. Fix:
  output inverter skewed N7/P4; bench block_tx_mux4 now gives rising minus falling delay -0.5 / -2.0 / +0.3 ps at
  tt / ss / ff, and a spread of y's timing of 5.9 / 10.4 / 3.9 ps, of which 1.0 / 1.3 / 0.9 ps between the four
  cells' means; the rest follows the bits sent 3 and 4 UI before (an edge comes 2.1-2.8 ps earlier at tt when
  such a bit equals the new one).
- Keeper without a series resistor (pass devices only, rvt 2-stack): its current grew with the pad's distance from
  the tap, since the pass device's gate-source voltage grows with it, enough to move a long run at code 0 and to
  pull a tap of the string; longer channels did not help enough. Fix: 150 kohm from the switch node to the pad;
  lvt 1-fin switches beside it (tx_keeper's text has what the runs and taps now move, bench block_tx_keeper).
- Equal trim legs (one size for every n leg, one for every p leg) gave the range but large steps next to code 6 and
  small ones at the ends: the level moves about as the log of the added strength. Fix: graded legs, smallest
  nearest code 6 (tx_drive's text has the sizes, and bench block_tx_drive every code's level).
- Bench: after `reset` and a second `tran`, vectors made by `let` in the earlier plot were not found ("no such
  variable"). Fix: each run prints its own figures right away; values kept across runs are `set` variables.
- Bench: `let m = x > 0` in ngspice control does not compare (it gave x's value); `gt` does.
- Bench: run levels first sampled at one instant of a bit, which at one corner was mid-transition at the far end.
  Fix: a run's level is a mean over 4 bits well inside the run (bench block_tx_keeper).
- Bench: under signoff sim, an operating point in reference mode (enref = 1) with the channel's T lines in the deck
  came out wrong: vmid pulled far below vdd/2 and the pad tens of mV below vmid, where the same deck with the three
  T lines replaced by small resistors put pad and vmid at vdd/2. Cause: ngspice's operating point with the lossless
  T lines; in the modes that the keeper holds (a = 1, a = 0) the two decks agreed. Fix: block_tx_keeper reads
  reference mode from a 60 ns transient (enref rising at 1 ns), not from an operating point.
- Bench: the first block_tx_drive deck (each neighbour driven by a whole tx_driver copy, rx_amp + rx_restore at the
  far end, one run from an operating point for each code) would have taken hours a corner. Fix: the neighbours at
  rest held by their keepers, 2 fF for rx_amp's input, and one run in which the code steps every 175 bits (each
  step settles from the level before it, 48 bits): 30 to 32 CPU-minutes a corner.

## After these benches
The first benches of tx_pulse, tx_drive and tx_keeper (a lumped line, per-corner copies) are gone, and so are
their figures. After them, the transistor lane on the channel model rang far past the row's swing, tx_drive was
scaled down and tx_pulse got its replica stage. The present figures of the three leaves are in their texts, from
the benches block_tx_pulse, block_tx_drive and block_tx_keeper above (the channel model, all three corners); the
range rows' levels at codes 0 and 12 come from the sign-off bench tx_trim.

## Open
- Reference mode needs the data still: tx_pulse has no enable, so a toggling a moves the pad off vmid. The logic
  must hold txd (or tx_pulse gets an enable) while enref = 1.
- At ss (100 C) the output stage's leakage holds a resting pad 16.2 / 19.9 mV above vhi / vlo against the 150 kohm
  keeper (0.2 / 0.5 mV at tt; bench block_tx_keeper): a long idle line rests above its keeper taps at ss.
- Away from code 6 the keeper pulls the level toward vhi or vlo during long runs: 64 bits at codes 0 and 12 move
  the receiver bump by up to 9.6 mV at tt and 12.7 mV at ff (bench block_tx_keeper). The receiver bump's
  peak-to-peak at codes 0 / 6 / 12 is 108.2 / 98.6 / 105.4 mV at tt and 167.9 / 149.7 / 161.6 mV at ff with the
  neighbours at rest (bench block_tx_drive): a trained code far from 6 at ff could pass the 170 mV row, more so
  with the neighbours' crosstalk.
- With every wire load doubled, tx_pulse's longest pulse at ss is 123.8 ps wide against the 125 ps UI (bench
  block_tx_pulse, --at wire_scale=2): no room left for a longer delay at ss.
- The mux keeps 5.9 / 10.4 / 3.9 ps peak-to-peak of y timing at tt / ss / ff (bench block_tx_mux4), mostly
  from the bits sent 3 and 4 UI before; the far end's crossings spread 7 ps at tt.
- With every wire load doubled (wire_scale = 2, tt) the mux's delay from its phase grows by about 10 ps (36.9 ps
  rising, 36.3 ps falling, spread 9.7 ps) and the clock replica's from txclk by about 13 ps (45.1 / 46.2 ps): the
  clock left its mux about 9 ps later than the data leaves theirs, measured from txclk and the phases (about
  6.4 ps at wire_scale = 1). With the replica's tie-offs changed (txclk on d3 and p0) it leaves 1.7 ps earlier
  (33.5 / 36.3 ps; 1.3 ps earlier at wire_scale = 1).
- The keeper loads the string while the data toggles: at codes 0 and 12 it draws up to 0.87 to 1.43 uA (bit mean)
  from vhi or vlo and the whole string moves by up to 18.7 mV (vmid by up to 16.1 mV; bench block_tx_rstring, all
  three corners); at code 6 up to 0.41 uA and 6.5 mV. On a string shared by several bits each keeper would add its
  own.
- Not run: mismatch (the kit has none; the specification's 15 mV per fin is left to the lane's seeded runs), the
  doubled wire loads (but for the mux at tt, above, and tx_pulse at ss and ff, its text), and the clock replica's level (spice/tx_clock.sp) beyond the mux's delay in bench
  block_tx_mux4_replica.
