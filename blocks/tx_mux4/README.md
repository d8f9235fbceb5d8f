# tx_mux4: the quarter-rate 4:1 mux

Its home: this folder. `tx_mux4.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its benches.
Benches: `tx_mux4_tb_delay.sp` (block_tx_mux4) and `tx_mux4_tb_replica.sp` (block_tx_mux4_replica), plain ngspice
decks run by `signoff sim signoff/halswing.toml BENCH --corner c` (`make blocks CORNER=c` runs every block bench).
Levels: spice/tx_slice.sp (the data) and spice/tx_clock.sp (the clock's replica).

From the transmitter leaves' notes (which keep the benches' shared set-up, "Benches"): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches; no
layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_mux4 | d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss | 34 (four 3-stack tri-state cells, 4 phase inverters, output inverter) |

It adds no port. tx_mux4 drives y while p(i) = 1 and p(i+1) = 0 from those two phases alone (local
inverters make the complements), so it works with the clock replica's tie-offs (spice/tx_clock.sp: d0 = p3 = vdd,
d3 = p0 = txclk, the rest low, so that the clock's edges pass the mux's phase devices as the data's do): bench
block_tx_mux4_replica gives 24.2 / 33.9 / 18.6 ps (rising) and 26.4 / 38.5 / 19.7 ps (falling) from txclk to y at
tt / ss / ff, where the data's y follows its phase by 26.3-26.8 / 36.9-38.9 / 20.0-20.3 ps (bench block_tx_mux4).
The first tie-offs (p0 = p3 = vdd, p1 = p2 = vss, txclk on d0) took the data-to-output path, 32.4 / 45.4 / 25.0 and
33.4 / 49.0 / 24.9 ps, and the clock reached the receiver 3 to 8 ps late against the data's eye (Receiver clock and
flop leaves notes, section "The lane's sampling margins").

## Benches
- `blocks/tx_mux4/tx_mux4_tb_delay.sp` (bench block_tx_mux4, through signoff sim at the corner given): tx_mux4 in
  its level, tx_slice (its wire loads), into tx_driver at code 6 with tx_rstring; the pad on a bump, the 2 mm
  channel and a bump, at the far end rx_slice's rxpad wire and 2 fF for rx_amp's input, the neighbours at rest (held
  by their own keepers), as in the transmitter benches (the transmitter leaves' notes, "Benches"). txd0..3 and
  ph0..3 from kit inverters (INVx2, INVx4) fed by PWLs with 15 ps edges at the transistor lane's timing (txd_i
  changes 1.5 UI before its window); 254 bits of PRBS7 and two zeros. Over the second period: the delay from the
  opening phase's crossing to y's (mean rising and falling, spread, the four cells' means, split by the bits 3 and 4 UI before) and y's 20-80
  % edges.
- `blocks/tx_mux4/tx_mux4_tb_replica.sp` (block_tx_mux4_replica): spice/tx_clock.sp (the mux tied as the replica
  ties it, txclk on d3 and p0, its tx_driver and tx_rstring) on the same line; the 4 GHz txclk from a kit inverter;
  the delay from txclk to the mux output over 16 rising and 16 falling edges, and its edges.

## Design failures met
- Mux first drawn with p(i+2) and p(i+3) standing in for the complements of p(i) and p(i+1) (no inverters). Cause
  of failure: it relies on 50 % duty and on all four phases running; with the clock replica's tie-offs (p0 = vdd,
  p1..p3 = vss) the pull-down stack of cell 0 never opens. Fix: four local phase inverters (8 devices).
- The inverters made the pull-up open one inverter delay after the pull-down: y fell later than it rose. Fix:
  output inverter skewed N7/P4; bench block_tx_mux4 now gives rising minus falling delay -0.5 / -2.0 / +0.3 ps at
  tt / ss / ff, and a spread of y's timing of 5.9 / 10.4 / 3.9 ps, of which 1.0 / 1.3 / 0.9 ps between the four
  cells' means; the rest follows the bits sent 3 and 4 UI before (an edge comes 2.1-2.8 ps earlier at tt when
  such a bit equals the new one).

## Open
- The mux keeps 5.9 / 10.4 / 3.9 ps peak-to-peak of y timing at tt / ss / ff (bench block_tx_mux4), mostly
  from the bits sent 3 and 4 UI before; the far end's crossings spread 7 ps at tt.
- With every wire load doubled (wire_scale = 2, tt) the mux's delay from its phase grows by about 10 ps (36.9 ps
  rising, 36.3 ps falling, spread 9.7 ps) and the clock replica's from txclk by about 13 ps (45.1 / 46.2 ps): the
  clock left its mux about 9 ps later than the data leaves theirs, measured from txclk and the phases (about
  6.4 ps at wire_scale = 1). With the replica's tie-offs changed (txclk on d3 and p0) it leaves 1.7 ps earlier
  (33.5 / 36.3 ps; 1.3 ps earlier at wire_scale = 1).
