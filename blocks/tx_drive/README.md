# tx_drive: the pulsed output stage and its trim legs

Its home: this folder. `tx_drive.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `tx_drive_tb_codes.sp` (block_tx_drive), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_tx_drive --corner c`; its set-up is the transmitter notes' (section "Benches"). Level:
spice/tx_driver.sp, in spice/tx_slice.sp; the range rows' levels at codes 0 and 12 come from the sign-off bench
tx_trim.

From the transmitter leaves' notes (which keep the benches' shared set-up, "Benches"): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches; no
layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_drive | pg ng c0 .. c11 pad vdd vss | 26 (main PMOS 32 fins, NMOS 26 fins, 6 + 6 graded trim legs) |

## Bench
- block_tx_drive: one run of 2311 bits of PRBS7 in which the code steps from 0 to 12 every 175 bits; each code's
  level over one whole period from 48 bits after its step, with a check of its settling, the steps, and at codes
  0, 6 and 12 the swing and the energy that the slice's supply delivers.
- block_tx_drive's 289 ns took 30 to 32 CPU-minutes a corner (first written in commit 2effc36; the runs that
  took them are not recorded). At rest the neighbours' output stages only add
  their pads' small capacitance to the bumps', so their keepers stand in for them, and 2 fF for rx_amp's input.

## Design failures met
- Swing first came out near the row's upper limit with larger output devices. Part of it was the first benches'
  lumped line: its quiet neighbours, held through 1 kohm, first followed the line and then relaxed, so the far end
  overshot its settled step. Fix: smaller output devices (now 32 / 26 fins, tx_drive's text).
- Equal trim legs (one size for every n leg, one for every p leg) gave the range but large steps next to code 6 and
  small ones at the ends: the level moves about as the log of the added strength. Fix: graded legs, smallest
  nearest code 6 (tx_drive's text has the sizes, and bench block_tx_drive every code's level).
- Bench: the first block_tx_drive deck (each neighbour driven by a whole tx_driver copy, rx_amp + rx_restore at the
  far end, one run from an operating point for each code) would have taken hours a corner. Fix: the neighbours at
  rest held by their keepers, 2 fF for rx_amp's input, and one run in which the code steps every 175 bits (each
  step settles from the level before it, 48 bits): 30 to 32 CPU-minutes a corner (the runs not recorded, as
  above).

