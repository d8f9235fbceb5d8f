# rx_restore: the receiver's restoring inverter

Its home: this folder. `rx_restore.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for its sizes and the front end's figures. Bench:
`rx_restore_tb_edges.sp` (block_rx_restore), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_rx_restore --corner c`. Two of rx_amp's benches run it too, behind the channel: block_rx_frontend
(blocks/rx_amp/rx_amp_tb_frontend.sp) and block_rx_sizes (blocks/rx_amp/rx_amp_tb_sizes.sp); their set-up and
figures are in rx_amp's text ("Benches" and "Measured figures"). Levels: spice/rx_slice.sp (after the data's
rx_amp, into the data's matched rx_clkbuf) and spice/rx_clock.sp (the clock's copy, into the clock's rx_clkbuf).

## Ports and devices

| leaf | ports (in order) | devices |
|---|---|---|
| rx_restore | in out vdd vss | 2 transistors, 2 caps of 0.15 fF |

rx_restore is one inverter: pmos_lvt 6 fins, nmos_lvt 4 fins. It is drawn in xschem with wires: one inverter,
pull-up above pull-down, in at the left, out at the right (tests/test_schematics.py holds it to its netlist of
2584b73, as "The leaves' reference netlists (test cases)" records).

## Bench

block_rx_restore, `rx_restore_tb_edges.sp` (transient, a plain ngspice deck; the deck's opening comment says how
each figure is taken):
- Its real source: rx_amp at code 6 (own supply), its input on a 150 fF bump and rxpad's 5.148 fF, driven through a
  real source impedance with real edges: a 4 GHz square wave (the clock path's pattern, and the data's alternating
  bits at 8 Gb/s), a PULSE with 15 ps edges into a kit INVx2 and four kit INVx8, then 270 ohm to rxpad, which
  120 ohm to each rail hold at vdd/2 (about 49 ohm). No channel: block_rx_frontend has the restore behind it.
- The clock replica's rx_amp shares the bench's iref (benches/lib/iref.sp) through its own diode, its input tied to
  its output, as in spice/halswing_slice.sp.
- Its real load: ao 0.554 fF -> rx_restore (alone on its supply vres) -> dr 0.924 fF -> rx_clkbuf (the data's
  matched buffer) -> d 1.845 + 28.183 fF, two rx_saff clocked at 4 GHz through kit inverters, q 1.107 fF and a kit
  INVx1 each; the wire loads of spice/rx_slice.sp.
- From the operating point, 4.5 ns at 0.5 ps steps; the figures over 8 periods from 2.19 ns: delays at vdd/2, edges
  10-90 % of vdd (rx_amp's output ao: 10-90 % of its own swing), duty as the mean time from a rise to the next fall
  over the period, the restore's mean current from its own supply.
- Its own measurement is checked in the same run on sine waves of known answer (an inverting 20 ps delay, duty 0.5
  and 73.79 ps 10-90 % at full swing; a duty offset of each sign, 10 / 30 ps and 30 / 10 ps, duty 0.58 and 0.42; a
  flat output, which must read as missing edges): restore_check_fail, 0 when all hold.

## Figures

block_rx_restore through `signoff sim` on commit bb4c1f6, at tt, ss and ff (build/signoff/block_rx_restore-tt, -ss,
-ff; transistors: the leaves' schematic netlists, 0.15 fF a net, the wire loads of spice/rx_slice.sp); 16 edges
checked in each, none missing, restore_check_fail 0.

| figure | tt | ss | ff |
|---|---|---|---|
| delay, ao to dr, dr rising / falling (ps); mean | 9.41 / 10.34; 9.88 | 14.99 / 15.92; 15.45 | 6.54 / 7.39; 6.97 |
| its duty-cycle distortion, rising less falling delay (ps) | -0.93 | -0.93 | -0.84 |
| rxpad to dr (rx_amp and rx_restore), dr rising / falling (ps) | 25.60 / 25.18 | 45.17 / 30.51 | 17.56 / 19.12 |
| dr's edges into rx_clkbuf, 10-90 % rise / fall (ps) | 13.72 / 14.17 | 24.91 / 22.12 | 9.57 / 10.45 |
| its input ao: 10-90 % of its swing, rise / fall (ps) | 29.91 / 29.95 | 46.55 / 54.22 | 21.04 / 20.42 |
| ao's swing, lowest to highest (mV) | 47.9 to 657.1 | 74.4 to 615.1 | 56.8 to 681.4 |
| duty of ao / of dr | 0.483 / 0.521 | 0.499 / 0.504 | 0.488 / 0.515 |
| rxpad's swing (mV) | 99.6 | 87.2 | 106.9 |
| rx_restore's mean current at 4 GHz (uA); a clock period's charge times vdd (fJ) | 6.63; 1.16 | 7.03; 1.17 | 6.91; 1.27 |
| the data rx_amp's mean current (uA) | 47.8 | 50.2 | 50.0 |

Reading it: the restore is a fast stage (10 / 15 / 7 ps, its output's edges into the matched buffer about half as
long as those of rx_amp's output that drives it) and adds less than 1 ps of duty-cycle distortion at every corner
(-0.93 / -0.93 / -0.84 ps: its output rises a little sooner than it falls); dr's duty is ao's inverted, which rx_amp
sets. The chain's asymmetry at ss (45.2 against 30.5 ps from rxpad) is rx_amp's, not the restore's (rx_amp's
code-6 threshold lies 9.4 mV above vdd/2 at ss, block_rx_amp; here on an 87 mV swing).

In the slice the same restore, fed by a kit INVx1 in rx_amp's place, drives rx_clkbuf in the clock benches: its
output's edges there are in rx_clkbuf's text, "Figures" (block_rx_clkbuf, "its input from rx_restore").

## Not run

- block_rx_restore: PRBS (block_rx_frontend runs the restore on PRBS7 behind the channel), the code nearest vdd/2
  (it runs at code 6), doubled wire loads (`--at wire_scale=2`), mismatch, noise, supply noise.
- The restore-referred threshold (the input at which its output crosses vdd/2; rx_amp's text, "Not run").
- Its size against 3 n / 4 p and 6 n / 8 p alternatives: block_rx_sizes at ss, before rx_amp's bias generator
  (rx_amp's text, "Benches", and this leaf's schematic text).
