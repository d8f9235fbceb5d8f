# rx_demux2: the receiver's 1:2 demultiplexer of one flop's bits

Its home: this folder. `rx_demux2.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `rx_demux2_tb_margins.sp` (block_rx_demux2), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_rx_demux2 --corner c`, set up as block_rx_div2 (rx_div2's text, "Bench"). Level: spice/rx_slice.sp
(two, one after each flop).

From the receiver clock and flop leaves' notes (which keep the first-cut clock bench, "The first-cut bench", and the
lane\'s sampling margins): transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, 0.15 fF on every
leaf net.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_demux2 | d ck2 ck2b q0 q1 vdd vss | 42 transistors, 28 caps of 0.15 fF (static; the first cut had 22, 18) |

- rx_demux2: two master-slave C2MOS flops (2 fins per device) on db (a local 1/1 inverter), output
  inverters 1/1. q0 takes d at the rising edge of ck2, q1 at the falling edge. Static: a clocked 1-fin feedback
  inverter on each of its four latches. Clock load 12 fins on each of ck2, ck2b (8 in the dynamic first cut).

## Bench
- block_rx_demux2, `blocks/rx_demux2/rx_demux2_tb_margins.sp`: the same clock tree for the demuxes; the real bit's
  two rx_saff on a second, identical tree whose source is delayed by sh, sampling PRBS7 at 8 Gb/s (PWL, 15 ps edges,
  kit INVx1 -> INVx2, delayed with the flops by sh); their q into xdma (ck2, ck2b) and xdmb (ck2q, ck2qb), each rxd
  with a kit INVx1. A 1.5 ns run sets the data's delay so that d crosses midway between sampling edges; the nominal
  run (sh = 0) checks 32 bits and measures the time qa leaves the demux before and after its ck2 edges; then sh is
  bisected later (0 to 160 ps, 5 runs, to 5 ps) and earlier (0 to 140 ps, 5 runs, to 4.4 ps), a run passing when
  every q0 and q1 bit of xdma is the bit its flop took at its sampling edge. The margin is how far qa can move
  against ck2; the demux's own setup and hold time is the time available less the margin. Gear integration (with the
  trapezoidal rule one sweep run stopped with "timestep too small"). 20 to 30 minutes a corner here.

## Figures
Figures, block_rx_demux2 (transistors, schematic netlists, through signoff sim). The ff run is void for signoff: its
fourth hold-side sweep run (sh = -131.25 ps) stopped with "timestep too small" at 4.32 ns (the same place where the
trapezoidal rule had stopped at tt, before Gear was set) and was counted as failing, so its hold margin (and hold
time) are bounds, not measurements; its other figures come from the runs that completed, and stand here only as such.

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors / bits checked (rxd0..3, both demuxes); flop errors | 0 / 32; 0 | 0 / 32; 0 | 0 / 32; 0 |
| xdma: qa's last crossing to the capturing ck2 edge, q0 / q1 (ps) | 141.0 / 138.8 | 148.7 / 144.3 | 137.2 / 135.8 |
| xdma: the capturing ck2 edge to qa's next crossing, q0 / q1 (ps) | 106.0 / 108.5 | 98.9 / 103.6 | 109.8 / 111.5 |
| xdmb (qb against ck2q), worse of q0 and q1: before / after the edge (ps) | 144.7 / 102.5 | 152.6 / 95.2 | 140.6 / 106.5 |
| setup margin (ps), the output that failed first | 105.0, q0 | 95.0, q0 | 110.0, q0 |
| hold margin (ps), the output that failed first | 126.9, both | 131.2, q1 | 122.5 or more (the aborted run) |
| the demux's setup / hold time (ps) | 36.0 / -20.9 | 53.7 / -27.7 | 27.2 / -11.0 or less |
| ck2 edge to q0 / q1, mean (ps); worst of both demuxes | 48.9 / 45.5; 54.9 | 70.5 / 69.7; 86.1 | 34.0 / 31.2; 37.7 |
| held nodes m0 s0 m1 s1 of xdma: worst distance from rail in the hold phase (mV) | 54.9 | 72.0 | 46.3 |
| the two demuxes' mean current (uA) | 11.5 | 12.1 | 11.5 |
| data source to d (ps); the data delay set (ps) | 19.7; 294.5 | 27.2; 303.0 | 15.1; 289.6 |
| runs that ended early | 0 | 0 | 1 (printed 0: the guard's fault, since fixed) |

Reading it: every bit right at every corner; the demux's data leaves it at least 95 ps of setup margin and 127 ps of
hold margin (tt, ss), against its own setup time of 36 to 54 ps and a negative hold time: its timing is not critical,
and the divider's complement skew (up to 20.5 ps) and quadrature error do not come near it. The held nodes move up to
72 mV from their rails at ss (clock feedthrough; the static latches restore them).
Not run: the demux with a stopped clock, wire_scale = 2, mismatch; the ff run again with a changed sweep.

## Design failures met
Failures met by these two benches:
- signoff replaces a deck's kit cells with the kit's own netlists, whose ports are VSS VDD A Y (build/kit's are
  A VDD VSS Y): written in build/kit's order, the clock source's INVx1 never switched and ck stayed high. Fix: kit
  instances in the order VSS VDD A Y, no include of build/kit.
- ngspice control language: a vector first made by `let` after `tran` lives in that run's plot, and the plot that
  `linearize` makes does not see it ("vector nk is not available"). Fix: values that cross runs live in const-plot
  vectors made before the first analysis and set by index.
- After `linearize` an aborted run's time vector reaches the stop time anyway, so the demux bench's check for a
  short run read 0 at ff; it now takes the last time point before `linearize` (the figures of complete runs do not
  change).
- The demux bench's first held-node figure (350 mV) came from ck2q's crossings left over from the loop over the two
  demuxes; the hold windows now come from ck2's own crossings.
- The levels' wire loads changed (the floorplan's 28.183 fF spines and the rest) while this bench and block_rx_div2
  ran; every figure above and in rx_div2's text is from runs with the new loads.
