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

## Open
- The keeper loads the string while the data toggles: at codes 0 and 12 it draws up to 0.87 to 1.43 uA (bit mean)
  from vhi or vlo and the whole string moves by up to 18.7 mV (vmid by up to 16.1 mV; bench block_tx_rstring, all
  three corners); at code 6 up to 0.41 uA and 6.5 mV. On a string shared by several bits each keeper would add its
  own.
