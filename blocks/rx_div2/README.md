# rx_div2: the receiver clock's divide-by-two (ck2, ck2b and the quadrature pair)

Its home: this folder. `rx_div2.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `rx_div2_tb_divide.sp` (block_rx_div2), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_rx_div2 --corner c`. Level: spice/rx_clock.sp; its load in spice/halswing_slice.sp and spice/rx_slice.sp.

From the receiver clock and flop leaves' notes (which keep the first-cut clock bench, "The first-cut bench", and the
lane\'s sampling margins): transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, 0.15 fF on every
leaf net.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_div2 | ck ck2 ck2b ckb ck2q ck2qb vdd vss | 36 transistors, 22 caps of 0.15 fF (static; the first cut had 28, 18) |

rx_div2 adds ckb (the clocked devices' complement) and the quadrature pair ck2q ck2qb after the specification's
ck ck2 ck2b, before vdd vss, as spice/rx_clock.sp and spice/rx_slice.sp already use them.

- rx_div2: two C2MOS latches in a loop (2 fins per device). A is transparent while ck is low, B while ck is high;
  a 1/1 inverter closes the loop (xbb = not xb) and another makes xab = not xa. Outputs through two inverters each
  (3 n/4 p, then 16/20 fins): ck2 from xa, ck2b from xab (change after ck falls), ck2q from xbb, ck2qb from xb
  (change after ck rises). Static: a clocked 1-fin feedback inverter on each latch, on while that latch is opaque.

## Bench
It and block_rx_demux2 (blocks/rx_demux2/) run through `signoff sim signoff/halswing.toml BENCH --corner C` (`make
blocks CORNER=C`), one deck each with the corner from signoff's header; transistors (the leaves' schematic
netlists), the kit's own INVx1/INVx2 netlists from signoff (pins VSS VDD A Y), the wire loads of `spice/` (28.183 fF
on each clock spine, 0.924 fF at the buffer's input, 1.845 fF on d, 1.107 fF on qa and qb, 2.309 fF on each rxd).
Time step 0.5 ps, every run from t = 0 with uic, no .measure.

- block_rx_div2, `blocks/rx_div2/rx_div2_tb_divide.sp`: a 4 GHz PULSE (0 / vdd, 15 ps edges) through kit INVx1 ->
  INVx2 into the real rx_clkbuf, then rx_div2 (alone on its supply). Load as in `spice/halswing_slice.sp` and
  `spice/rx_slice.sp`: the spine on each of ck ckb ck2 ck2b ck2q ck2qb, rx_clkload7 (included from halswing_slice),
  the real bit's two rx_saff (d at vss) and two rx_demux2 (each rxd with a kit INVx1). Three runs: from every node
  at 0 V (the figures, 16 ck periods); from the loop state xa = 1, xb = 0 with the clock stopped low for 2 ns; from
  the opposite state with the clock stopped high for 2 ns (the clock of these two is three bench sources in series
  ahead of the kit inverters). The loop nodes are probed by the names xschem gives them (net2 = xa, net11 = xab,
  net7 = xb, net12 = xbb); probe_ok checks them against the outputs they drive. 4 to 6 minutes a corner here.

## Figures
Figures, block_rx_div2 (transistors, schematic netlists, through signoff sim; run 0 over 16 ck periods):

| figure | tt | ss | ff |
|---|---|---|---|
| output edges missing or extra (run 0) | 0 | 0 | 0 |
| ck fall to ck2 rise / fall (ps) | 47.2 / 44.6 | 69.0 / 64.2 | 34.9 / 33.1 |
| ck fall to ck2b rise / fall (ps) | 55.4 / 56.6 | 80.2 / 80.8 | 41.6 / 42.5 |
| ck rise to ck2q rise / fall (ps) | 55.9 / 57.5 | 80.7 / 81.3 | 42.0 / 43.4 |
| ck rise to ck2qb rise / fall (ps) | 44.8 / 41.6 | 65.6 / 60.2 | 32.9 / 30.6 |
| duty ck2 / ck2b / ck2q / ck2qb | 0.495 / 0.503 / 0.503 / 0.494 | 0.490 / 0.501 / 0.501 / 0.489 | 0.496 / 0.502 / 0.502 / 0.495 |
| quadrature error, ck2q - ck2 - 125 ps, rising / falling (ps) | 6.4 / 10.6 | 8.2 / 13.7 | 5.4 / 8.5 |
| complement skew ck2/ck2b, ck2q/ck2qb (ps, larger sign) | 10.9, 14.3 | 16.0, 20.5 | 8.4, 11.4 |
| slowest 10-90 % rise / fall of the four outputs (ps) | 40.3 / 39.4 | 65.8 / 59.9 | 26.8 / 27.3 |
| ck at the divider: 10-90 % rise / fall (ps), duty | 13.4 / 12.6, 0.508 | 21.6 / 19.2, 0.514 | 9.1 / 8.9, 0.506 |
| held xa, xb: worst distance from rail in the hold phase (mV) | 23.0 | 41.8 | 12.9 |
| clock stopped 2 ns low / high: wrong edges after the restart | 0 / 0 | 0 / 0 | 0 / 0 |
| held node over the stop, low / high: worst distance from rail (mV) | 0.4 / 1.3 | 0.9 / 6.2 | 0.2 / 0.6 |
| ck2 phase, runs 0 / 1 / 2 (0: ck2 rises after the first window period's ck fall, 1: after the next) | 1 / 0 / 1 | 1 / 0 / 1 | 1 / 0 / 1 |
| ck2q a quarter period after ck2, runs 1 and 2 | yes, yes | yes, yes | yes, yes |
| rx_div2's mean current (uA) | 216 | 225 | 209 |

Reading it: the static divider divides at every corner and keeps its state through a 2 ns stop of the clock, low or
high, its held node within 6.2 mV of the rail. It has no reset: from the two opposite loop states it runs in the two
opposite phases, so the phase is set at power-up, not by the circuit; ck2q lags ck2 by a quarter period in both, and
the receiver's alignment takes the bit order as it comes. ck2b and ck2q lag by the 1-fin inverter that makes them
(xab from xa, xbb from xb): complement skew up to 20.5 ps and quadrature error up to 13.7 ps at ss. The outputs' 10-90 %
edges reach 66 ps at ss (the 16/20 drivers into eight bits' demux clocks and the spine).

The failures that this bench and block_rx_demux2 met are in rx_demux2's text ("Design failures met").

## Open
- ck2/ck2b and ck2q/ck2qb skew (one inverter; 8.4 to 20.5 ps in the static divider, block_rx_div2): harmless with
  the demux's timing here (block_rx_demux2's margins), but a transmission gate or a cross-coupled pair as in
  rx_clkbuf would match the two paths. The same inverter (xbb from xb) puts ck2q 5 to 14 ps past its quarter period.
- The dynamic first-cut demux and divider relied on 2 GHz and 4 GHz clocks: at a stopped or slow clock they lost
  their state. Both are static now; block_rx_div2 stops the clock for 2 ns low and for 2 ns high and the divider
  keeps its state at every corner (above). The demux was not run
  with a stopped clock.
