# tx_rstring: the resistor string that gives the keeper its taps

Its home: this folder. `tx_rstring.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `tx_rstring_tb_taps.sp` (block_tx_rstring), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_tx_rstring --corner c`. Level: spice/tx_slice.sp (and spice/tx_clock.sp).

From the transmitter leaves' notes (docs/notes-tx.md, which keep the benches' shared set-up): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches; no
layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_rstring | vhi vmid vlo vdd vss | 4 resistors (24k, 5k, 5k, 24k) |

## Bench
- `blocks/tx_rstring/tx_rstring_tb_taps.sp` (block_tx_rstring): the same slice, line and stimulus (127 bits of
  PRBS7, 64 ones, 64 zeros): operating points with every input held static (a = 1 and a = 0 at codes 6, 0 and 12),
  then transients at codes 6, 0 and 12: the current each tap gives (the resistor above it minus the one below it,
  read from the string's own resistors) and each tap's bit-mean move from rest.

## The string shared by a group (bench block_tx_rstring_shared)
- `blocks/tx_rstring/tx_rstring_tb_shared.sp` (block_tx_rstring_shared): one tx_rstring and nine tx_driver copies
  (tx_pulse, tx_drive, tx_keeper: the group's eight data lines and the clock's replica driver, all at one code,
  enref low), each fed as the lane feeds its neighbours (a kit INVx4 on the bench supply driven by a PWL with 15 ps
  edges); the nine pads on three copies of the 2 mm channel, a bump (150 fF) at each end and a receiver's 8 fF at the
  far end; the string in the clock's column, its taps reaching the keepers on a spine of 80 um of M6 each way (20 um
  segments, 0.2372 kohm and 3.523 fF each, scaled by wire_scale). The bits (benches/stim/tx_rstring_shared_lines.sp):
  127 bits of PRBS7 a line, each line its own phase, then all nine in 64 ones and 64 zeros. At codes 0, 12 and 6 it
  prints each tap's largest bit-mean move from its static level, at the string and at the spine's far ends, with
  every line toggling, in a run of ones and in a run of zeros. Tests: tests/test_rstring_shared.py.
- The leaf as it is (24k, 5k, 5k, 24k) shared by nine keepers: the worst tap move 92.7 / 97.5 / 87.6 mV at the string
  and 94.5 / 99.1 / 89.6 mV at the far ends (tt / ss / ff; transistors, signoff sim of the bench on a scratch
  branch of this tree, 2026-12-22), in every case vhi at code 0 in a run of ones; with every line toggling nearly as
  much (82.9 against 92.7 mV at tt, code 0): a mean current of the keepers (about 6 uA), which a capacitor on the taps
  does not hold, so none was tried.
- Tried on that branch, not kept in the leaf: every resistor divided by 16 (1.5k, 312.5, 312.5, 1.5k; a tap's source
  about 0.9 kohm): the worst move 9.2 / 9.4 / 9.1 mV at the string, 12.3 / 11.8 / 12.6 mV at the far ends (14.7 / 16.2
  at ss / ff with doubled wires), 193.1 uA at tt (1.88 fJ a bit shared by nine lines, 0.92 fJ a data bit more than a
  string in each lane). Not kept because the lane still has one string a slice (spice/tx_slice.sp, spice/tx_clock.sp):
  with the leaf at a sixteenth every lane's own string would draw 16 times today's 12.07 uA (its share of the energy
  from 1.06 to about 16.9 fJ a bit). What the lane needs first: the slices take vhi, vmid and vlo as ports, one
  tx_rstring a group in the level above with the taps' spine as the bench draws it, the data, clock and neighbours'
  drivers on it, the energy counting the string shared by the nine lines; then the string at a sixteenth.

## Open
- The keeper loads the string while the data toggles: at codes 0 and 12 it draws up to 0.87 to 1.43 uA (bit mean)
  from vhi or vlo and the whole string moves by up to 18.7 mV (vmid by up to 16.1 mV; bench block_tx_rstring, all
  three corners); at code 6 up to 0.41 uA and 6.5 mV. On a string shared by several bits each keeper would add its
  own.
