# rx_clkbuf: the receiver's matched clock buffer (ck and ckb)

Its home: this folder. `rx_clkbuf.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its bench.
Bench: `rx_clkbuf_tb_clock.sp` (block_rx_clkbuf), a plain ngspice deck run by `signoff sim signoff/halswing.toml
block_rx_clkbuf --corner c`, whose figures its post, `python3 blocks/rx_saff/rx_saff_tb_sample.py clock-post`, reads
from the waveforms it writes (rx_clock.dat; the measurements and their tests: rx_saff's text, "Bench"). Levels:
spice/rx_clock.sp (the clock's). The data's matched buffer in spice/rx_slice.sp is rx_databuf (blocks/rx_databuf),
this cell's chain A at a half with 7.5 fF and gates on d; it was first this cell with a 28.2 fF replica of the spine
on d.

From the receiver clock and flop leaves' notes (which keep the first-cut clock bench, "The first-cut bench", and the
lane\'s sampling margins): transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, 0.15 fF on every
leaf net.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_clkbuf | in ck ckb vdd vss | 20 transistors, 9 caps of 0.15 fF |

- rx_clkbuf: chain A in -> 2/2 -> 5/6 -> 14/16 -> 54/64 -> ck (four inversions); chain B in -> 5/5 -> transmission
  gate 4/4 (always on) -> 14/16 -> 54/64 -> ckb (three inversions, the gate matching the missing one's delay);
  weak 1/1 inverters cross-couple a2 and b2. Drawn with wires: chain A along the top, chain B along the bottom (the
  transmission gate as two horizontal devices), the cross-coupled pair between them.

## Bench
- block_rx_clkbuf: `blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp` (deck) with post `python3
  blocks/rx_saff/rx_saff_tb_sample.py clock-post`.
  - The clock path of `spice/rx_clock.sp` after its amplifier: PULSE (15 ps edges) -> kit INVx1 -> 0.6 fF ->
    rx_restore -> cin -> rx_clkbuf (alone on its supply) -> ck, ckb -> rx_div2; load as in
    `spice/halswing_slice.sp`: the spine on each of the six clocks, rx_clkload7, and the real bit after its amplifier
    (restore, the data's matched buffer rx_databuf with d's 1.8 fF wire, two rx_saff, two rx_demux2).
  - 4.4 ns from zero (uic), 0.5 ps maximum step; figures over the last 3 ns (12 periods), at vdd/2 and 10-90 %.
  - In signoff's decks the kit's cells come from signoff, with their ports in the order VSS VDD A Y.

## Figures
block_rx_clkbuf's rows of the two benches' table (bench as named; transistors, schematic netlists, 0.15 fF per leaf
net; runs of tt, ss and ff; block_rx_saff's rows are in rx_saff's text, "Figures"):

| figure | tt | ss | ff |
|---|---|---|---|
| rx_clkbuf: in to ck rising / falling (ps) | 26.5 / 28.7 | 36.6 / 39.6 | 20.7 / 22.4 |
| rx_clkbuf: in to ckb falling / rising (ps) | 26.8 / 29.3 | 36.6 / 40.8 | 21.1 / 22.8 |
| rx_clkbuf: skew ckb fall - ck rise / ckb rise - ck fall (ps) | 0.37 / 0.63 | 0.02 / 1.17 | 0.44 / 0.39 |
| rx_clkbuf: ck rise / fall, ckb rise / fall, 10-90 % under the load (ps) | 13.4 / 12.6, 13.6 / 12.8 | 21.6 / 19.2, 21.9 / 19.4 | 9.1 / 8.9, 9.3 / 9.0 |
| rx_clkbuf: its input from rx_restore, rise / fall (ps) | 10.0 / 11.5 | 15.5 / 17.2 | 7.2 / 8.5 |
| rx_clkbuf: duty of ck / of its input (%) | 52.1 / 51.2 | 53.2 / 52.0 | 51.5 / 50.9 |
| rx_clkbuf: ckb rise - ck rise (ps) | 130.9 | 134.2 | 129.2 |
| the data's rx_databuf (runs /work/runs/buffer2/clkbuf-tt, -ss, -ff on 8c3c654): dr to d rising / falling (ps); clock's delay less the data's (ps) | 26.6 / 28.1; 0.32 | 36.6 / 39.1; 0.38 | 20.8 / 21.8; 0.29 |
| the quarter that came first (N4 at 13/16, runs on bfea421): the same | 26.5 / 28.0; 0.42 | 36.9 / 38.6; 0.45 | 20.5 / 21.8; 0.39 |
| before, rx_clkbuf as the data's buffer (30.0 fF on d; runs on 7451acb): the same | 26.3 / 28.4; 0.32 | 36.4 / 39.4; 0.35 | 20.5 / 22.1; 0.32 |
| rx_clkbuf: supply current at 4 GHz with the eight bits' load (uA) | 261 | 264 | 262 |

Reading the table:
- ck/ckb skew stays within 1.2 ps at every corner. The buffer adds to its input's duty cycle its falling less its
  rising delay (2.2 / 3.0 / 1.7 ps); the rest comes from the restore driven by a kit inverter, not from the clock's
  real front end, so ckb rise - ck rise here is not the slice's.
- The data's buffer rx_databuf is 0.29 to 0.38 ps faster than the clock's at tt, ss, ff (this cell as the data's
  buffer, lighter loaded, was 0.32 to 0.35 ps faster there): the matched buffer tracks. Its rising edge comes 0.2 to
  0.3 ps later and its falling edge 0.3 ps earlier than this cell's did as the data's buffer (rx_databuf's text
  has why each edge is held to that buffer's, "What sets the flops' margins: d's two edges, each against the buffer
  before", and the quarter that came first, "How the size was chosen"). The clock's rows are the same to the
  last digit with each data buffer (runs /work/runs/buffer2/clkbuf-tt, -ss, -ff on 8c3c654, /work/runs/buffer/clkbuf-tt,
  -ss, -ff on bfea421 and base-clkbuf-tt, -ss, -ff on 7451acb). In the flop bench d's rising edge and ck's come 0.17 ps apart from their PWL edges at each corner.

## Design failures met
- In a deck run by signoff, the kit's cells are signoff's, with their ports in the order VSS VDD A Y, where
  build/kit's are A VDD VSS Y (seen on a probe deck before blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp was written). Fix:
  blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp uses signoff's order; the command bench includes build/kit-style cells from
  scripts/kitcells.py in its own decks.

## Not run
As block_rx_saff's (rx_saff's text, "Not run").

## Open
- Duty cycle: in block_rx_clkbuf ckb rise - ck rise is 5.9 / 9.2 / 4.2 ps over half a period at tt / ss / ff: its
  input's duty (rx_restore fed by a kit INVx1) gives 3.0 / 5.0 / 2.1 ps, the buffer's falling less its rising delay
  2.2 / 3.0 / 1.7 ps and its ckb rise - ck fall skew 0.6 / 1.2 / 0.4 ps. With the real front end ahead it was not
  run. A duty-cycle corrector in rx_clkbuf, or a
  trim of the clock rx_amp's code for duty rather than for threshold, would recentre the ckb flop.
