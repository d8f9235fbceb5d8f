# tx_pulse: the pulse generator of the driver

Its home: this folder. `tx_pulse.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `tx_pulse_tb_pulses.sp` (block_tx_pulse), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_tx_pulse --corner c`; its set-up, the slice's transmitter on the channel, is the transmitter notes'
(section "Benches"). Level: spice/tx_driver.sp (with tx_drive and tx_keeper), in spice/tx_slice.sp.

From the transmitter leaves' notes (which keep the benches' shared set-up, "Benches"): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches; no
layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_pulse | a pg ng vdd vss | 20 and CD 9.5 fF (input inverter, replica stage on CD, sense inverter, ad driver, NOR, NAND, pg and ng drivers) |

## Bench
- block_tx_pulse: code 6, 195 bits of PRBS7, measured over bits 64..190: the widths of pg's and ng's 32 pulses
  (mean, smallest, largest), their start and end edges, y to pg, both bumps' peak-to-peak and the level.

## Design failures met
- Pulse too short: a delay line of three lvt inverters gave too short a TD and too little swing on the line.
  Cause: an ASAP7 inverter stage is only a few ps. Fix then: five rvt stages; since replaced by the replica stage
  on CD, whose TD follows the output devices (tx_pulse's text; bench block_tx_pulse).

## Open
- Reference mode needs the data still: tx_pulse has no enable, so a toggling a moves the pad off vmid. The logic
  must hold txd (or tx_pulse gets an enable) while enref = 1.
- With every wire load doubled, tx_pulse's longest pulse at ss is 123.8 ps wide against the 125 ps UI (bench
  block_tx_pulse at ss, `--at wire_scale=2`, transistors: first written in commit 2effc36, whose run is not
  recorded; the same bench on bea7cf8, run folder /work/runs/repairs/tx_pulse_ss_x2, read 123.82 ps, pg's mean
  121.67 ps, 117.32 at the least): no room left for a longer delay at ss.
