# Notes: the transmitter leaves (tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring)

First-cut transistors on ASAP7 (ngspice 45, BSIM-CMG OSDI), schematic level with 0.15 fF on every leaf net and the
wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches. What was run, the figures, and the design
failures met. Every figure below is from the schematic netlists (no layout), from the block benches named.
These notes keep what the five leaves share; each leaf's own (its ports and devices, its benches, their figures'
history, its design failures and open points) is in its README, beside its schematic and its benches:

| leaf | its home |
|---|---|
| tx_mux4 | blocks/tx_mux4/README.md |
| tx_pulse | blocks/tx_pulse/README.md |
| tx_drive | blocks/tx_drive/README.md |
| tx_keeper | blocks/tx_keeper/README.md |
| tx_rstring | blocks/tx_rstring/README.md |

## Benches
- blocks/tx_pulse/tx_pulse_tb_pulses.sp, blocks/tx_drive/tx_drive_tb_codes.sp, blocks/tx_keeper/tx_keeper_tb_hold.sp
  (benches block_tx_pulse, block_tx_drive, block_tx_keeper, through signoff sim at the corner given;
  `make blocks CORNER=c` runs them with the others): the slice's transmitter as
  spice/tx_slice.sp builds it (tx_mux4, tx_driver of spice/tx_driver.sp, their wire loads) with a tx_rstring of its
  own on the slice's tap ports (the leaf at the group's value, standing for the group's one string: the taps' move
  under the group's nine keepers is bench block_tx_rstring_shared's, and the lane carries that string), txd0..3 and
  ph0..3 from kit inverters (INVx2, INVx4) fed by PWL and PULSE sources with 15 ps edges at the transistor lane's
  timing, the pad on a bump (150 fF), the 2 mm channel (build/channel/channel.spice) and a bump, at the far end
  rx_slice's rxpad wire and 2 fF for rx_amp's input; both neighbours at rest, each held by its own tx_keeper on its
  own tx_rstring, with bumps at both ends. Each run starts from an operating point and leaves the level time to
  settle before it measures (block_tx_drive prints how far each level still moves). What each runs and prints:
  its leaf's README. The two tx_mux4 decks and tx_rstring's (blocks/tx_mux4/, blocks/tx_rstring/) put the same
  line and neighbours under their own stimulus.
- blocks/tx_rstring/tx_rstring_tb_shared.sp (bench block_tx_rstring_shared) is set up otherwise: one tx_rstring
  for a group and nine tx_driver copies fed as the lane feeds its neighbours (kit inverters into tx_driver's input),
  on three copies of the channel, the taps on a spine along the group (blocks/tx_rstring/README.md).
- The levels: tx_slice and tx_clock take the keeper's taps vhi, vmid, vlo as ports. The group's one tx_rstring and
  the taps' spine are spice/tx_taps.sp (the string in the clock's column 4, 20 um M6 segments of 0.2372 kohm and
  3.523 fF to each of the nine columns), which halswing_slice places on the clock supply: the data bit on column 0
  (the group's far column, as its clock pins on the receive die's clock spine), the clock's replica driver on column
  4, the other seven columns' taps as the slice's ports. The transistor lane (halswing/lane.py) puts its four
  neighbours' tx_driver copies on columns 1, 2, 3 and 5 and three more copies, on
  a third copy of the channel with their own PRBS7 phases, on columns 6, 7 and 8: nine keepers on the one string,
  as in bench block_tx_rstring_shared.
- The stimulus is included, not pasted: each PWL body once in benches/stim/ (tx_*_txin.sp, tx_mux4_*.sp,
  tx_rstring_*.sp, tx_drive_codes.sp), and the neighbours at rest (their keepers, string, wire loads and bumps) in
  benches/lib/neighbours_rest.sp, whose keepers' inputs each deck holds still itself (from kit inverters on the
  bench's supply in the tx_pulse, tx_drive and tx_keeper decks, on the neighbours' own supply vnb in the other
  three, as each deck had them).
- In a plain deck under signoff sim, each kit cell gets the kit's own netlist, whose ports are VSS VDD A Y (the
  order of build/kit/kit_cells.spice is A VDD VSS Y): the tx_mux4 and tx_rstring decks wire them so.

## Figures
The figures of these benches are in each leaf's schematic text (blocks/tx_*/tx_*.sch), each with the bench that made
it; no separate table was kept. With the group's string at a tenth of the first cut's resistance (transistors):
block_tx_rstring_shared moves a tap by at most 14.4 mV at the string and 17.2 mV at the spine's far ends (tt, ss,
ff; 20.6 mV with doubled wires at ff); bench lane carries the string with nine keepers, its share 1.32 fJ a data
bit at tt, every lane row met at the six places on the tree of 686206c (blocks/tx_rstring/README.md, "Figures:
the lane with the group's one string", which also keeps the first run's failure at ff, on the tree before
rx_databuf, a failure of the training on the model).
block_tx_keeper ran at tt, ss and ff with it (tx_keeper's text), block_tx_mux4, block_tx_mux4_replica,
block_tx_pulse and block_tx_drive at tt (their texts' figures to 0.1).

## Design failures met
Each leaf's own are in its README; these are the benches' own, shared by the decks:
- Bench: after `reset` and a second `tran`, vectors made by `let` in the earlier plot were not found ("no such
  variable"). Fix: each run prints its own figures right away; values kept across runs are `set` variables.
- Bench: `let m = x > 0` in ngspice control does not compare (it gave x's value); `gt` does.

## After these benches
The first benches of tx_pulse, tx_drive and tx_keeper (a lumped line, per-corner copies) are gone, and so are
their figures. After them, the transistor lane on the channel model rang far past the row's swing, tx_drive was
scaled down and tx_pulse got its replica stage. The present figures of the three leaves are in their texts, from
the benches block_tx_pulse, block_tx_drive and block_tx_keeper (the channel model, all three corners); the
range rows' levels at codes 0 and 12 come from the sign-off bench tx_trim.

## Open
Each leaf's open points are in its README. Shared:
- Not run: mismatch (the kit has none; the specification's 15 mV per fin is left to the lane's seeded runs), the
  doubled wire loads (but for the mux at tt, blocks/tx_mux4/README.md, and tx_pulse at ss and ff, its text), and
  the clock replica's level (spice/tx_clock.sp) beyond the mux's delay in bench block_tx_mux4_replica.
