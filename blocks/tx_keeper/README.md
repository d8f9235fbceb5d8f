# tx_keeper: the line's keeper and its reference mode

Its home: this folder. `tx_keeper.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `tx_keeper_tb_hold.sp` (block_tx_keeper), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_tx_keeper --corner c`; its set-up is the transmitter notes' (section "Benches"). Level:
spice/tx_driver.sp, in spice/tx_slice.sp; the neighbours at rest of every transmitter block deck are two keepers
(benches/lib/neighbours_rest.sp).

From the transmitter leaves' notes (which keep the benches' shared set-up, "Benches"): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches; no
layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_keeper | a enref vhi vmid vlo pad vdd vss | 8 devices + 150 kohm (enref inverter, two 2-stacks, reference transmission gate) |

## Bench
- block_tx_keeper: operating points at rest at code 6 (a = 1, a = 0: held levels, taps); reference mode as a
  60 ns transient from a = 0 with enref rising at 1 ns; then 96 bits of PRBS7, 64 ones and 64 zeros at codes 0,
  6 and 12: how far the runs move and how far the taps move from rest.

The figures of tx_keeper's text are from bench block_tx_keeper with tx_rstring at the group's value, the first cut
divided by 10 (tx_rstring's text, "Why these values"; transistors, tt / ss / ff, run folders keeper10-tt, keeper10-ss,
keeper10-ff of the branch that set it). Against the string divided by 16 (the leaves of 905c970): reference mode
settles 0.6 to 0.8 ns later (11.9 / 15.0 / 7.5 ns), the runs move the receiver bump within 0.1 mV of the same, and
vmid moves 1.2 mV at code 0 in place of 0.75.

## Design failures met
- Keeper without a series resistor (pass devices only, rvt 2-stack): its current grew with the pad's distance from
  the tap, since the pass device's gate-source voltage grows with it, enough to move a long run at code 0 and to
  pull a tap of the string; longer channels did not help enough. Fix: 150 kohm from the switch node to the pad;
  lvt 1-fin switches beside it (tx_keeper's text has what the runs and taps now move, bench block_tx_keeper).
- Bench: run levels first sampled at one instant of a bit, which at one corner was mid-transition at the far end.
  Fix: a run's level is a mean over 4 bits well inside the run (bench block_tx_keeper).
- Bench: under signoff sim, an operating point in reference mode (enref = 1) with the channel's T lines in the deck
  came out wrong: vmid pulled far below vdd/2 and the pad tens of mV below vmid, where the same deck with the three
  T lines replaced by small resistors put pad and vmid at vdd/2. Cause: ngspice's operating point with the lossless
  T lines; in the modes that the keeper holds (a = 1, a = 0) the two decks agreed. Fix: block_tx_keeper reads
  reference mode from a 60 ns transient (enref rising at 1 ns), not from an operating point.

## Open
- At ss (100 C) the output stage's leakage holds a resting pad 16.1 / 20.0 mV above vhi / vlo against the 150 kohm
  keeper (0.2 / 0.5 mV at tt; bench block_tx_keeper): a long idle line rests above its keeper taps at ss.
- Away from code 6 the keeper pulls the level toward vhi or vlo during long runs: 64 bits at codes 0 and 12 move
  the receiver bump by up to 10.1 mV at tt and 13.3 mV at ff (bench block_tx_keeper with the group's string at a
  tenth; 9.6 and 12.7 mV on the first cut's string, whose taps gave way). The receiver bump's
  peak-to-peak at codes 0 / 6 / 12 is 108.2 / 98.6 / 105.4 mV at tt and 167.9 / 149.7 / 161.6 mV at ff with the
  neighbours at rest (bench block_tx_drive): a trained code far from 6 at ff could pass the 170 mV row, more so
  with the neighbours' crosstalk.
