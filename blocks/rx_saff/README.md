# rx_saff: the receiver's StrongARM flop

Its home: this folder. `rx_saff.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `rx_saff_tb_sample.py` (block_rx_saff, a command bench that writes its own decks), run by `signoff sim
signoff/halswing.toml block_rx_saff --corner c`; its measurements, checked on signals of known answer by
tests/test_rx_sample.py, also make block_rx_clkbuf's figures (rx_clkbuf's text, "Figures"). Level: spice/rx_slice.sp
(two, on ck and on ckb), its clock load in spice/halswing_slice.sp (rx_clkload7).

From the receiver clock and flop leaves' notes (which keep the first-cut clock bench, "The first-cut bench", and the
lane\'s sampling margins): transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, 0.15 fF on every
leaf net.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_saff | d ck q qb vdd vss | 19 transistors, 12 caps of 0.15 fF |

- rx_saff: StrongARM flop, pseudo-differential. A local inverter (1/1 fins) makes db from d. Precharge (1-fin pmos
  on oa, ob) while ck = 0. Tail 4 fins (gate ck), input pair 2 + 2 (d, db), cross-coupled nmos 2 + 2 and pmos 1 + 1.
  Then an SR latch of two NAND gates (1-fin p, 2 + 2-fin n stack): q = d at the ck rising edge. ck load 6 fins.
  Drawn with wires, left to right: d and its inverter, the StrongARM (precharge pmos outside, the cross-coupled
  pairs inside, the input pair and the clocked tail below), the two NAND gates, q and qb.

## Bench
It and block_rx_clkbuf (blocks/rx_clkbuf/) run through `signoff sim signoff/halswing.toml BENCH --corner C` (`make
blocks CORNER=C` runs every listed block bench), with the corner's models, temperature and .params from signoff's
header and the leaves' schematic netlists; one bench file each, no per-corner copy. Their measurements are in
`blocks/rx_saff/rx_saff_tb_sample.py`, checked on signals of known answer by `tests/test_rx_sample.py`.

- block_rx_saff: `blocks/rx_saff/rx_saff_tb_sample.py` (command bench; leaves rx_restore, rx_clkbuf, rx_div2, rx_saff,
  rx_demux2).
  - Clock: a 4 GHz PWL (15 ps edges) -> kit INVx1 (in the clock rx_amp's place) -> 0.554 fF -> rx_restore ->
    0.924 fF -> rx_clkbuf -> ck, ckb -> rx_div2; the spine's 28.183 fF on each of the six clocks; the seven other
    bits' demux clock pins from rx_clkload7 (`spice/halswing_slice.sp`, its flop pins on vss since the flops are real
    here). Every wire load is the levels' (`tests/test_rx_sample.py` holds both benches' to them).
  - Eight bits as `spice/rx_slice.sp` after its amplifier: PWL -> kit INVx1 -> 0.554 fF -> rx_restore -> 0.924 fF
    -> the data's matched rx_clkbuf -> d (1.845 + 28.183 fF; db unloaded) -> an rx_saff on ck and one on ckb (q
    1.107 fF). So ck and ckb each carry eight real flops. The real bit: PRBS7 at 8 Gb/s, crossings midway between
    sampling edges, qa and qb into two rx_demux2 (rxd0..3 with 2.309 fF and a kit INVx1), checked by
    `halswing.measure.align`. Seven probe
    bits: a vernier, one data edge a ck period at ck's edge plus an offset that walks 0.229 ps a cycle (40 cycles
    each, rising and falling in turn), -32 to +32 ps at the PWL and -32 to +35 ... +39 ps at the pins (the falling
    chain is slower); their q carry a demux's d input (its 1/1 inverter's gates and 0.15 fF) and 1.107 fF.
  - Aperture, per data direction: setup = -(latest offset still taken as the new bit with clock-to-q within 10 % of
    its value with the data 20 ps or more ahead), hold = earliest offset taken as the old bit within the same 10 %,
    flip = midway between the latest new capture and the earliest old one; the figure is the worse direction's.
  - One run of 12.2 ns from zero (uic), 1 ps maximum step, KLU: 8 to 12 minutes a corner.

## Figures
block_rx_saff's rows of the two benches' table (bench as named; transistors, schematic netlists, 0.15 fF per leaf net;
runs of tt, ss and ff; block_rx_clkbuf's rows are in rx_clkbuf's text, "Figures"):

| figure | tt | ss | ff |
|---|---|---|---|
| rx_saff: clock-to-q mean / worst (ps), PRBS7 centred | 32.0 / 33.6 | 47.5 / 49.1 | 23.0 / 24.5 |
| rx_saff: clock-to-q, q rising / q falling; ck flop / ckb flop (ps) | 30.7 / 33.2; 31.8 / 32.1 | 46.6 / 48.4; 47.3 / 47.7 | 21.6 / 24.2; 22.9 / 23.0 |
| rx_saff: setup / hold, rising d (ps) | -0.27 / 7.6 | 0.19 / 9.4 | -0.27 / 7.1 |
| rx_saff: setup / hold, falling d (ps) | 2.3 / 13.2 | 3.5 / 19.3 | 1.4 / 9.2 |
| rx_saff: setup / hold / window, worse direction (ps) | 2.3 / 13.2 / 15.5 | 3.5 / 19.3 / 22.9 | 1.4 / 9.2 / 10.6 |
| rx_saff: sampling offset (flip after ck's edge), rising / falling d / mean (ps) | 4.2 / 7.1 / 5.6 | 4.2 / 12.2 / 8.2 | 3.3 / 4.8 / 4.0 |
| rx_saff: slowest capture of the sweep (ps); inversions rising / falling d (of 140 each) | 134; 0 / 0 | 133; 0 / 6 | 52; 0 / 0 |
| rx_saff: d at the flops, rise / fall 10-90 % (ps) | 13.0 / 12.3 | 21.1 / 18.9 | 8.7 / 8.5 |
| rx_saff: bit errors / bits checked through the demuxes; centring margins (ps) | 0 / 64; 57.7, 56.7 | 0 / 64; 55.3, 53.7 | 0 / 64; 59.0, 58.2 |

Reading the table:
- The flop decides a few ps after ck's edge, later for falling d (d and db both low for the local inverter's delay)
  than for rising d; the falling direction sets both the setup and the hold of the window. At ss the falling flip
  is not monotonic: 6 cycles between 11.1 and 13.4 ps took the other side's bit, q keeping its previous value in
  each (whether the flop decided there or held, q cannot tell).
- The earlier deck's flop figures (by the better direction, with the flop's d driven by kit inverters) are not
  comparable and were removed with it.

## Design failures met
Failures of the block bench (no cell failed in it; no cell was changed):
- The flop bench's first tt run stopped on "device already exists": the real bit's matched buffer and the clock's
  buffer were both instances xbuf. Fix: the bits' instances carry their own tag.
- Its second stopped on its own check ("an edge is not followed within a period"): the PWL was written as d's
  complement, counting three inversions to d where the buffer's ck output does not invert (two: kit INVx1,
  rx_restore). Fix: the PWL carries d.
- The vernier's offsets came in repeated values 1 ps apart late in the run: halswing.lane's PWL writer prints times
  with four digits (1 ps beyond 10 ns), coarser than the 0.23 ps step. Fix: the bench writes its PWL to 1e-17 s.

## Not run
- In block_rx_saff and block_rx_clkbuf: the clock rx_amp and the data rx_amp (a kit INVx1 drives each rx_restore,
  so the clock's duty cycle there is not the slice's); the ckb flop's aperture (its clock-to-q only); the flop's
  offset in volts and its sensitivity; the seven other bits' demuxes (rx_clkload7's clock pins stand in);
  mismatch, wire_scale = 2.
