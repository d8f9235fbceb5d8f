# Receiver clock and flop leaves: rx_saff, rx_div2, rx_demux2, rx_clkbuf (notes)

These are first-cut transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, with 0.15 fF on every
leaf net. This pass checked the first-cut cells at three corners; no size or topology was changed by it (see "Design
failures met": none of the cells failed at a corner). Afterwards rx_div2 and rx_demux2 were made static (a clocked
feedback inverter on every latch, see the cells' texts); the figures below are of the dynamic first cut, and this
bench was not rerun since. The static rx_div2 and rx_demux2 have their own block benches, block_rx_div2 and
block_rx_demux2 (section "rx_div2 and rx_demux2, static: block benches"), whose figures replace this table's divider
and demux rows. rx_saff and rx_clkbuf have theirs too, block_rx_saff and block_rx_clkbuf (section "rx_saff and
rx_clkbuf: block benches"), whose figures replace this table's flop and buffer rows, removed from it. Each figure
below is marked "bench" (the committed deck named)
or "scratch" (not committed). Bench figures come from `scripts/ngspice.sh` run directly on each per-corner wrapper,
not through `signoff sim`.

## Cells

| leaf | ports (in order) | devices |
|---|---|---|
| rx_saff | d ck q qb vdd vss | 19 transistors, 12 caps of 0.15 fF |
| rx_div2 | ck ck2 ck2b ckb ck2q ck2qb vdd vss | 36 transistors, 22 caps of 0.15 fF (static; the first cut had 28, 18) |
| rx_demux2 | d ck2 ck2b q0 q1 vdd vss | 42 transistors, 28 caps of 0.15 fF (static; the first cut had 22, 18) |
| rx_clkbuf | in ck ckb vdd vss | 20 transistors, 9 caps of 0.15 fF |

rx_div2 adds ckb (the clocked devices' complement) and the quadrature pair ck2q ck2qb after the specification's
ck ck2 ck2b, before vdd vss, as spice/rx_clock.sp and spice/rx_slice.sp already use them.

- rx_saff: StrongARM flop, pseudo-differential. A local inverter (1/1 fins) makes db from d. Precharge (1-fin pmos
  on oa, ob) while ck = 0. Tail 4 fins (gate ck), input pair 2 + 2 (d, db), cross-coupled nmos 2 + 2 and pmos 1 + 1.
  Then an SR latch of two NAND gates (1-fin p, 2 + 2-fin n stack): q = d at the ck rising edge. ck load 6 fins.
  Drawn with wires, left to right: d and its inverter, the StrongARM (precharge pmos outside, the cross-coupled
  pairs inside, the input pair and the clocked tail below), the two NAND gates, q and qb.
- rx_div2: two C2MOS latches in a loop (2 fins per device). A is transparent while ck is low, B while ck is high;
  a 1/1 inverter closes the loop (xbb = not xb) and another makes xab = not xa. Outputs through two inverters each
  (3 n/4 p, then 16/20 fins): ck2 from xa, ck2b from xab (change after ck falls), ck2q from xbb, ck2qb from xb
  (change after ck rises). Static: a clocked 1-fin feedback inverter on each latch, on while that latch is opaque.
- rx_demux2: two master-slave C2MOS flops (2 fins per device) on db (a local 1/1 inverter), output
  inverters 1/1. q0 takes d at the rising edge of ck2, q1 at the falling edge. Static: a clocked 1-fin feedback
  inverter on each of its four latches. Clock load 12 fins on each of ck2, ck2b (8 in the dynamic first cut).
- rx_clkbuf: chain A in -> 2/2 -> 5/6 -> 14/16 -> 54/64 -> ck (four inversions); chain B in -> 5/5 -> transmission
  gate 4/4 (always on) -> 14/16 -> 54/64 -> ckb (three inversions, the gate matching the missing one's delay);
  weak 1/1 inverters cross-couple a2 and b2. Drawn with wires: chain A along the top, chain B along the bottom (the
  transmission gate as two horizontal devices), the cross-coupled pair between them.

## Benches

- `benches/blocks/rx_clock_tran.sp` (circuit and analysis), with the corner wrappers `rx_clock_tt.sp`,
  `rx_clock_ss.sp`, `rx_clock_ff.sp` (models, vdd, temperature, res/cap scales), each run directly with
  `scripts/ngspice.sh` (not through `signoff sim`). Removed with its wrappers when the block benches replaced them;
  no committed bench remakes the rows left in the table below.
  - Chain: `spice/rx_clock.sp` as drawn (replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2).
  - Stimulus: a PULSE of vdd/2 +- 60 mV, 4 GHz, 20 ps edges, behind 150 ohm (res_scale), with a 150 fF bump at
    rxcpad (cap_scale). The clock rx_amp runs at the code nearest vdd/2, found in the same deck from nine rx_amp
    copies at codes 2..10, each with its input tied to its output.
  - Load, as in `spice/halswing_slice.sp`: 32 fF of spine on each of ck ckb ck2 ck2b ck2q ck2qb; the real bit
    (rx_saff on ck and on ckb, each with its rx_demux2, and the wire loads of `spice/rx_slice.sp`); seven load bits
    (7 rx_saff on each of ck and ckb, 7 rx_demux2 on each divider pair).
  - Data: PRBS7 at 8 Gb/s from a PWL (0/vdd, 18 ps edges) through kit INVx1 -> INVx2 onto d (the stand-in for
    rx_restore), delayed so that each ck rising edge sits at the centre of a bit (set after a first 1.6 ns run).
  - Setup/hold: the seven ck load flops are probes. Each gets its own square wave through kit inverters whose edge
    walks 0.6 ps a cycle against ck (a vernier), so the seven together sweep the data-minus-ck offset over about
    84 ps in 20 cycles. Setup = -(latest offset still captured as the new bit with clock-to-q within 10 % of the real
    flop's), hold = earliest offset captured as the old bit within 10 %. The printed setup_ps and hold_ps take the
    better of the two data-edge directions; setup/hold_rise/fall_ps give each direction, and the worse-direction
    window in the table is max(setup_rise, setup_fall) + max(hold_rise, hold_fall), worked out from those lines.
  - Demux check: for each ck (ckb) rise in the window, the ck2 (ck2q) edge after it; a rising edge loads rxd0
    (rxd1), a falling one rxd2 (rxd3), read 300 ps later and compared with d at that ck (ckb) rise. d there is also
    compared with the PRBS7 bit sent (d_sent_errors, a check of the bench's centring).
  - Dynamic nodes: the largest distance from its rail of each held node (the real bit's ck demux m0 s0 m1 s1, the
    divider's xa xb) from 30 ps after the edge that closes it to the next edge. It includes clock feedthrough.
  - Runs: 1.6 ns (codes, phases), then 8.4 ns; figures over 2.6 to 7.6 ns (20 ck periods, 40 bits). Both runs start
    from zero (uic); .tran step and maximum step 0.5 ps. No .measure, so no figure can keep a stale value.
  - Cost: about 1.1 CPU minutes per simulated ns (about 1100 transistors at a 0.5 ps step), about 11 minutes a corner.
- Supplies: vddc feeds rx_clock alone (its current is the clock path's), vddd the real bit, vddl the load bits;
  the kit inverters, the code finders and iref sit on their own bench supplies.

## Measured figures (bench: rx_clock_tran.sp; transistors, schematic, 0.15 fF per leaf net)

Runs (bench, `scripts/ngspice.sh` on each wrapper): tt, ss and ff from the committed deck and wrappers. ss ran before
the per-direction setup/hold lines (setup/hold_rise/fall_ps) and the print of the probe vectors were added, so the
worse-direction rows are n/a at ss; after ss and ff only comment lines changed. An earlier, longer tt run of the deck
(13.4 ns, 40 periods, 0.3 ps vernier, iref drawn from vddc; setup/hold not computed there) gave ck/ckb skew 0.7 ps,
clock-to-q 32.9 ps, 0 errors of 80 bits and 550 uA for rx_clock (scratch: that version is not committed).

| figure | tt | ss | ff |
|---|---|---|---|
| code of the clock rx_amp (nearest vdd/2), its threshold - vdd/2 (mV) | 6, 0.9 | 4, -1.9 | 7, 0.6 |
| edges missing or extra, ck path / divider outputs | 0 / 0 | 0 / 0 | 0 / 0 |
| ck fall to ck2 rise / ck rise to ck2q rise (ps) | 47.8 / 54.9 | 70.3 / 80.0 | 34.9 / 40.6 |
| quadrature error, ck2q rise - ck2 rise - 125 ps (ps) | 4.8 | 1.0 | 3.7 |
| ck2 duty / ck2q duty | 0.495 / 0.503 | 0.491 / 0.500 | 0.496 / 0.503 |
| complement skew ck2/ck2b, ck2q/ck2qb (ps, worst sign) | 9.0, 12.6 | 13.7, 18.3 | 6.8, 9.9 |
| bit errors / bits checked (rxd0..3); d against PRBS7 sent | 0 / 40; 0 | 0 / 40; 0 | 0 / 40; 0 |
| held dynamic nodes, worst distance from rail: demux m0 s0 m1 s1 / divider xa xb (mV) | 81.3 / 10.6 | 114.5 / 20.5 | 79.1 / 3.9 |
| current: rx_clock / real bit / seven load bits (uA) | 545.5 / 18.4 / 59.6 | 562.9 / 18.5 / 58.9 | 546.6 / 18.3 / 62.7 |

Reading the table:
- The clock path divides by two at every corner, with no edge missing, and every demuxed bit was right.
- ck2b lags ck2 and ck2q lags ck2qb by one 1-fin inverter (7 to 18 ps). The demux's data (the flop's output) is
  stable from the flop's clock-to-q after its ck edge until the next, and the demux clock edge comes about 125 ps +
  the divider's delay after that ck edge, so that overlap did not cause an error.
- The dynamic nodes held: at ss 100 C the worst distance from its rail was 115 mV (of 332 mV to mid-supply), and the
  next stage's sense never flipped (no bit error).

## rx_saff and rx_clkbuf: block benches

Both run through `signoff sim signoff/halswing.toml BENCH --corner C` (`make blocks CORNER=C` runs every listed block
bench), with the corner's models, temperature and .params from signoff's header and the leaves' schematic netlists;
one bench file each, no per-corner copy. Their measurements are in `benches/blocks/rx_sample.py`, checked on signals
of known answer by `tests/test_rx_sample.py`.

- block_rx_saff: `benches/blocks/rx_sample.py` (command bench; leaves rx_restore, rx_clkbuf, rx_div2, rx_saff,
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
- block_rx_clkbuf: `benches/blocks/rx_clock.sp` (deck) with post `python3 benches/blocks/rx_sample.py clock-post`.
  - The clock path of `spice/rx_clock.sp` after its amplifier: PULSE (15 ps edges) -> kit INVx1 -> 0.6 fF ->
    rx_restore -> cin -> rx_clkbuf (alone on its supply) -> ck, ckb -> rx_div2; load as in
    `spice/halswing_slice.sp`: the spine on each of the six clocks, rx_clkload7, and the real bit after its amplifier
    (restore, the data's matched rx_clkbuf with 30.0 fF on d, two rx_saff, two rx_demux2).
  - 4.4 ns from zero (uic), 0.5 ps maximum step; figures over the last 3 ns (12 periods), at vdd/2 and 10-90 %.
  - In signoff's decks the kit's cells come from signoff, with their ports in the order VSS VDD A Y.

Figures (bench as named; transistors, schematic netlists, 0.15 fF per leaf net; runs of tt, ss and ff):

| figure | tt | ss | ff |
|---|---|---|---|
| rx_clkbuf: in to ck rising / falling (ps) | 26.5 / 28.7 | 36.6 / 39.6 | 20.7 / 22.4 |
| rx_clkbuf: in to ckb falling / rising (ps) | 26.8 / 29.3 | 36.6 / 40.8 | 21.1 / 22.8 |
| rx_clkbuf: skew ckb fall - ck rise / ckb rise - ck fall (ps) | 0.37 / 0.63 | 0.02 / 1.17 | 0.44 / 0.39 |
| rx_clkbuf: ck rise / fall, ckb rise / fall, 10-90 % under the load (ps) | 13.4 / 12.6, 13.6 / 12.8 | 21.6 / 19.2, 21.9 / 19.4 | 9.1 / 8.9, 9.3 / 9.0 |
| rx_clkbuf: its input from rx_restore, rise / fall (ps) | 10.0 / 11.5 | 15.5 / 17.2 | 7.2 / 8.5 |
| rx_clkbuf: duty of ck / of its input (%) | 52.1 / 51.2 | 53.2 / 52.0 | 51.5 / 50.9 |
| rx_clkbuf: ckb rise - ck rise (ps) | 130.9 | 134.2 | 129.2 |
| rx_clkbuf as the data's buffer: dr to d rising / falling (ps); clock's delay less the data's (ps) | 26.3 / 28.4; 0.32 | 36.4 / 39.4; 0.35 | 20.5 / 22.1; 0.32 |
| rx_clkbuf: supply current at 4 GHz with the eight bits' load (uA) | 261 | 264 | 262 |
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
- ck/ckb skew stays within 1.2 ps at every corner. The buffer adds to its input's duty cycle its falling less its
  rising delay (2.2 / 3.0 / 1.7 ps); the rest comes from the restore driven by a kit inverter, not from the clock's
  real front end, so ckb rise - ck rise here is not the slice's.
- As the data's buffer the same cell, lighter loaded, is 0.3 ps faster than the clock's at every corner: the matched
  buffer tracks. In the flop bench d's rising edge and ck's come 0.17 ps apart from their PWL edges at each corner.
- The flop decides a few ps after ck's edge, later for falling d (d and db both low for the local inverter's delay)
  than for rising d; the falling direction sets both the setup and the hold of the window. At ss the falling flip
  is not monotonic: 6 cycles between 11.1 and 13.4 ps took the other side's bit, q keeping its previous value in
  each (whether the flop decided there or held, q cannot tell).
- The earlier deck's flop figures (by the better direction, with the flop's d driven by kit inverters) are not
  comparable and were removed with it.

## rx_div2 and rx_demux2, static: block benches

Both run through `signoff sim signoff/halswing.toml BENCH --corner C` (`make blocks CORNER=C`), one deck each with the
corner from signoff's header; transistors (the leaves' schematic netlists), the kit's own INVx1/INVx2 netlists from
signoff (pins VSS VDD A Y), the wire loads of `spice/` (28.183 fF on each clock spine, 0.924 fF at the buffer's input,
1.845 fF on d, 1.107 fF on qa and qb, 2.309 fF on each rxd). Time step 0.5 ps, every run from t = 0 with uic, no
.measure.

- block_rx_div2, `benches/blocks/rx_div2.sp`: a 4 GHz PULSE (0 / vdd, 15 ps edges) through kit INVx1 -> INVx2 into
  the real rx_clkbuf, then rx_div2 (alone on its supply). Load as in `spice/halswing_slice.sp` and `spice/rx_slice.sp`:
  the spine on each of ck ckb ck2 ck2b ck2q ck2qb, rx_clkload7 (included from halswing_slice), the real bit's two
  rx_saff (d at vss) and two rx_demux2 (each rxd with a kit INVx1). Three runs: from every node at 0 V (the figures,
  16 ck periods); from the loop state xa = 1, xb = 0 with the clock stopped low for 2 ns; from the opposite state
  with the clock stopped high for 2 ns (the clock of these two is three bench sources in series ahead of the kit
  inverters). The loop nodes are probed by the names xschem gives them (net2 = xa, net11 = xab, net7 = xb, net12 =
  xbb); probe_ok checks them against the outputs they drive. 4 to 6 minutes a corner here.
- block_rx_demux2, `benches/blocks/rx_demux2.sp`: the same clock tree for the demuxes; the real bit's two rx_saff on a
  second, identical tree whose source is delayed by sh, sampling PRBS7 at 8 Gb/s (PWL, 15 ps edges, kit INVx1 ->
  INVx2, delayed with the flops by sh); their q into xdma (ck2, ck2b) and xdmb (ck2q, ck2qb), each rxd with a kit
  INVx1. A 1.5 ns run sets the data's delay so that d crosses midway between sampling edges; the nominal run (sh = 0)
  checks 32 bits and measures the time qa leaves the demux before and after its ck2 edges; then sh is bisected later
  (0 to 160 ps, 5 runs, to 5 ps) and earlier (0 to 140 ps, 5 runs, to 4.4 ps), a run passing when every q0 and q1
  bit of xdma is the bit its flop took at its sampling edge. The margin is how far qa can move against ck2; the
  demux's own setup and hold time is the time available less the margin. Gear integration (with the trapezoidal
  rule one sweep run stopped with "timestep too small"). 20 to 30 minutes a corner here.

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
- The levels' wire loads changed (the floorplan's 28.183 fF spines and the rest) while these benches ran; every
  figure above is from runs with the new loads.

## The lane's sampling margins: the clock's centring and the transmit mux (scratch lanes, transistors)

The specification asks, at every corner and wire scale, for ck high 125 +- 10 ps and each flop's two margins (its
edge after the data's last crossing, and before the next) within 10 ps of each other. In bench lane's CI-form run of
b3858ca (the reference runs) ck high was 115.4 ps at tt and 101.9 ps at ss with doubled wires, and at ss, with ck
high at 125.2 ps, both flops sampled late (ck flop 49.0 / 35.2 ps, ckb flop 48.7 / 36.2 ps).

Runs (scratch, not committed; transistors, the leaves' schematic netlists of that run): each deck is
halswing.lane.lane_deck as bench lane builds it, from the reference run's header, netlist, params.json (the model's
start levels at the codes used) and training.json (the trained codes, with the codes named below put in their place),
the pattern shortened to lane.Pattern(count=88) (16 preamble, 88 checked and 12 tail bits; 16 ns), run through
halswing.lane.run_lane (the slot pool, one thread), read with halswing.lane.measure_segments as bench lane calls
it (bump threshold: the model's data threshold at the data receiver's code) from checked bit 8 (4.0 ns) on: 80 bits,
40 sampling edges for each flop. Tree: 3071728 (the same lane results as b3858ca), with spice/tx_clock.sp in its
first form or as changed below (in a copy of spice/). 30 shortened runs (1.7 CPU-hours), one whole-length run (below)
and the reference runs' own waveforms read the same way (7 readings).
Check of the shortened reading: the reference run's own waveforms read on the same window give the same figures as
the shortened rerun at the same codes (tt, clock rx code 5: ck flop 66.20 / 45.89 ps both; ss with doubled wires,
code 3: 4.19 / 8.82 ps both); read over all 383 bits they give bench lane's printed figures (ss, doubled wires: ck
high 101.9 ps, 4.19 / 7.73, 26.35 / 29.29 ps, 2 errors). With 40 edges for 192 the least margins read up to 3 ps
larger (ss, doubled wires: ckb flop before 32.3 against 29.3 ps).

"first" is spice/tx_clock.sp's first tie (txclk on d0 of cell 0 held open), "C" the tie it has now (txclk on d3 and
p0; its text), "D" txclk on d0, d3 and p0, "p0" txclk on p0 alone with d3 low. Codes: data tx / rx, clock tx / rx.
Margins in ps, diff = after - before. Level: the clock line's mean at the receiver bump over the first checked bits.

| place | tie | codes | ck high mean (min-max) | ck flop after / before (diff) | ckb flop after / before (diff) | errors / bits | eye (UI) | clock level (mV) |
|---|---|---|---|---|---|---|---|---|
| ss x2 | first | 8/5, 7/1 | 145.1 (130.4-160.1) | 26.3 / 26.0 (+0.3) | 43.4 / 16.4 (+27.0) | 0 / 80 | 0.459 | 320.5 |
| ss x2 | first | 8/5, 7/2 | 125.7 (110.4-140.3) | 38.2 / 11.8 (+26.3) | 36.2 / 23.9 (+12.3) | 0 / 80 | 0.459 | 320.5 |
| ss x2 | first | 8/5, 7/3 (trained) | 103.0 (85.2-118.1) | 4.2 / 8.8 (-4.6) | 26.3 / 32.3 (-5.9) | 1 / 80 | 0.459 | 320.5 |
| ss x2 | first | 8/5, 8/3 | 169.8 (155.7-187.2) | 16.5 / 39.0 (-22.5) | 58.0 / 1.2 (+56.8) | 4 / 80 | 0.459 | 338.9 |
| ss x2 | first | 8/7, 7/2 | 125.7 (110.4-140.3) | 48.9 / 24.5 (+24.4) | 46.1 / 35.1 (+11.0) | 0 / 80 | 0.636 | 320.5 |
| ss x2 | p0 | 8/5, 7/1 | 173.0 (159.2-191.3) | 0.5 / 1.1 (-0.6) | 35.4 / 20.5 (+14.9) | 4 / 80 | 0.459 | 328.3 |
| ss x2 | p0 | 8/5, 7/2 | 152.1 (138.7-168.0) | 4.1 / 53.2 (-49.1) | 26.9 / 31.0 (-4.1) | 0 / 80 | 0.459 | 328.3 |
| ss x2 | C | 8/5, 7/1 | 146.5 (132.7-161.5) | 11.0 / 44.1 (-33.1) | 28.8 / 30.2 (-1.4) | 0 / 80 | 0.459 | 320.9 |
| ss x2 | C | 8/5, 7/2 | 127.2 (112.9-141.9) | 22.8 / 30.2 (-7.4) | 21.8 / 37.9 (-16.1) | 0 / 80 | 0.459 | 320.9 |
| ss x2 | C | 8/7, 7/2 | 127.2 (112.9-141.9) | 33.5 / 42.9 (-9.4) | 31.7 / 49.1 (-17.4) | 0 / 80 | 0.636 | 320.9 |
| ss x2 | D | 8/7, 7/2 | 166.5 (152.6-184.5) | 21.4 / 58.1 (-36.8) | 58.2 / 18.9 (+39.3) | 2 / 80 | 0.636 | 332.2 |
| ss x2 | D | 8/7, 7/4 | 127.8 (113.4-143.6) | 44.0 / 32.1 (+11.9) | 42.3 / 37.1 (+5.2) | 0 / 80 | 0.636 | 332.2 |
| ss x2 | D | 8/7, 7/5 | 110.8 (94.5-126.9) | 53.6 / 20.5 (+33.0) | 34.2 / 43.9 (-9.8) | 0 / 80 | 0.636 | 332.2 |
| tt | first | 8/7, 7/2 | 130.1 (124.8-134.9) | 55.7 / 54.5 (+1.3) | 63.1 / 50.0 (+13.1) | 0 / 80 | 0.899 | 335.4 |
| tt | first | 8/7, 7/3 | 124.3 (118.9-129.2) | 60.2 / 51.2 (+9.0) | 61.1 / 52.0 (+9.1) | 0 / 80 | 0.899 | 335.4 |
| tt | first | 8/7, 7/5 (trained) | 115.7 (110.1-120.8) | 66.2 / 45.9 (+20.3) | 58.4 / 54.7 (+3.7) | 0 / 80 | 0.899 | 335.4 |
| tt | p0 | 8/7, 7/2 | 127.7 (121.6-132.5) | 46.7 / 61.9 (-15.2) | 51.9 / 60.6 (-8.7) | 0 / 80 | 0.899 | 334.1 |
| tt | p0 | 8/7, 7/3 | 122.0 (115.7-126.9) | 50.4 / 58.1 (-7.7) | 49.9 / 62.8 (-12.9) | 0 / 80 | 0.899 | 334.1 |
| tt | C | 8/7, 7/3 | 124.1 (118.1-129.2) | 51.9 / 56.9 (-4.9) | 53.8 / 59.4 (-5.6) | 0 / 80 | 0.899 | 334.7 |
| tt | C | 8/7, 7/4 | 120.2 (114.0-125.2) | 54.9 / 54.4 (+0.5) | 52.6 / 60.6 (-8.0) | 0 / 80 | 0.899 | 334.7 |
| tt | D | 8/7, 7/3 | 122.0 (116.5-126.9) | 57.3 / 52.9 (+4.4) | 56.5 / 56.8 (-0.3) | 0 / 80 | 0.899 | 335.6 |
| ss | first | 8/3, 8/3 (trained) | 126.2 (115.0-137.6) | 53.4 / 35.2 (+18.2) | 58.6 / 36.2 (+22.4) | 0 / 80 | 0.708 | 326.9 |
| ss | C | 8/3, 8/3 | 124.7 (112.7-135.9) | 42.5 / 46.0 (-3.5) | 47.7 / 47.6 (+0.1) | 0 / 80 | 0.708 | 326.3 |
| ss | D | 8/3, 8/3 | 142.4 (131.9-154.3) | 38.2 / 50.3 (-12.1) | 60.9 / 31.8 (+29.1) | 0 / 80 | 0.708 | 333.3 |
| ff | first | 7/6, 6/7 (trained) | 121.4 (118.0-125.0) | 61.6 / 52.3 (+9.3) | 59.3 / 56.3 (+3.0) | 0 / 80 | 0.924 | 356.4 |
| ff | first | 7/6, 6/6 | 122.4 (119.0-126.1) | 61.3 / 52.6 (+8.7) | 60.0 / 55.7 (+4.4) | 0 / 80 | 0.924 | 356.4 |
| ff | C | 7/6, 6/6 | 123.7 (119.5-127.5) | 55.5 / 58.1 (-2.6) | 55.2 / 59.9 (-4.7) | 0 / 80 | 0.924 | 356.8 |
| ff | D | 7/6, 6/6 | 119.9 (116.0-123.3) | 60.3 / 53.2 (+7.1) | 56.4 / 58.9 (-2.5) | 0 / 80 | 0.924 | 356.1 |
| tt x2 | first | 7/5, 7/5 (trained) | 127.1 (120.4-133.0) | 63.5 / 48.1 (+15.3) | 65.3 / 46.8 (+18.5) | 0 / 80 | 0.915 | 345.3 |
| tt x2 | C | 7/5, 7/5 | 128.4 (122.1-134.6) | 52.6 / 59.7 (-7.1) | 55.5 / 56.2 (-0.7) | 0 / 80 | 0.916 | 345.9 |
| tt x2 | D | 7/5, 7/5 | 120.4 (113.8-126.8) | 62.1 / 50.1 (+12.0) | 56.9 / 54.9 (+2.0) | 0 / 80 | 0.916 | 343.2 |
| ff x2 | first | 7/7, 6/7 (trained) | 126.2 (123.0-129.6) | 59.5 / 50.7 (+8.8) | 61.1 / 51.0 (+10.1) | 0 / 80 | 0.892 | 364.0 |
| ff x2 | C | 7/7, 6/7 | 127.2 (123.1-130.8) | 51.6 / 58.0 (-6.4) | 53.2 / 57.6 (-4.3) | 0 / 80 | 0.892 | 363.6 |
| ff x2 | D | 7/7, 6/7 | 122.0 (118.6-125.6) | 58.1 / 51.8 (+6.2) | 55.1 / 56.5 (-1.4) | 0 / 80 | 0.892 | 363.1 |

The rows "first ... (trained)" are the reference runs' own waveforms read on the same window (their decks ran 383
bits); every other row is a shortened scratch run. No row had a missing clock pulse (0 / 0 on ck and ckb).

Whole-length run (scratch, the same deck as bench lane's at tt with all 383 checked bits and 192 / 191 sampling
edges, tie C, clock rx code 3 for the trained 5, read as bench lane reads it), against bench lane's reference run at
tt (first tie, code 5): ck high 123.8 (117.8-130.3) against 115.4 ps; ck flop 51.2 / 56.3 ps (diff -5.0) against
65.3 / 44.7; ckb flop 51.0 / 57.5 ps (diff -6.5) against 55.8 / 53.3; 0 errors in 383 bits; eye 0.8986 UI at the
flop input (0.8986), 0.9394 at the bump (0.9392); rx swing 106.8 mV (106.8); latency 670.4 ps (674.9); energy
31.435 fJ a bit (31.403): the clock's mux 0.145 fJ (0.159), the clock's rx_amp 0.566 fJ (0.517, its code 3 for 5),
every other block within 0.002 fJ. 782 CPU-s.

Where the clock sits against the data (scratch analysis of the same waveforms, not committed: the mean phase of the
clock line's rising and falling crossings of the clock receiver's threshold against the middle of the data eye at
the receiver bump, at the data threshold; and of ck's and ckb's rising edges against the middle of the eye at the
flops' d; ps, positive: the clock late):

| place | first tie, bump / flops | C, bump / flops | D, bump / flops |
|---|---|---|---|
| tt | +6.0 / +5.8 (code 5), +5.9 / +4.1 (code 3) | -1.2 / -3.0 | +2.4 / +0.7 |
| ss | +6.7 / +6.7 | -3.9 / -3.8 | +2.2 / +1.9 |
| ff | +3.2 / +3.4 | -2.1 / -1.8 | +0.9 / +1.2 |
| tt x2 | +7.8 / +7.9 | -2.4 / -2.8 | +2.7 / +2.5 |
| ss x2 | +8.2 / +12.6 (code 3), +5.5 / +9.9 (code 2) | -9.3 / -5.0 (code 2), -9.3 / -6.6 (data rx 7) | -0.3 / +4.1 (code 4, data rx 7) |
| ff x2 | +5.0 / +4.9 | -2.2 / -2.1 | +1.8 / +1.9 |

Reading them:
- Centring the clock receiver alone brings ck high into 125 +- 10 ps at every place (the codes that centre it: tt
  code 3 for the trained 5, ss with doubled wires code 2 for 3; ss, ff, tt and ff with doubled wires are centred at
  their trained codes 3, 7, 5, 7; at ff code 6 moves ck high by 1 ps, the clock's edge being steep there), but it
  does not balance the flops: with the first tie at the centring codes the ck flop's diff is +9.0 (tt), +18.2 (ss),
  +8.7 (ff), +15.3 (tt x2), +26.3 (ss x2), +8.8 (ff x2) ps and the ckb flop's +9.1, +22.4, +4.4, +18.5, +12.3,
  +10.1: both flops late together, a common skew. The clock's transmitter code does not centre it at ss with doubled
  wires either: its steps move the clock line by 12 to 18 mV there (block figures: 310.6 / 322.4 / 340.3 mV at codes
  6 / 7 / 8) against 4 to 6 mV for the receiver's, and at code 8 (receiver code 3) ck high went from 103.0 to
  169.8 ps, with 4 errors in 80 bits.
- The common skew is on the line already: at the receiver bump the clock sat 3 to 8 ps after the data eye's middle,
  and at the flops within 0.3 ps of that at the trained codes (within 2 ps at the other codes; the receive side,
  amplifier, restore and rx_clkbuf's chains A and B against the data's matched path, adds next to nothing) except at
  ss with doubled wires, where the flops read 4 to 4.4 ps more.
  The transmit side: tx_clock sent txclk through the data input of a mux cell held open, the mux's data-to-output
  path, 6.4 / 9.3 / 4.8 / 9.1 ps slower (tt / ss / ff / tt with doubled wires) than the phase-to-output path on
  which a data bit leaves it (blocks block_tx_mux4_replica and block_tx_mux4). ck's and ckb's own skew is not in
  it: ck high plus ckb high is 248 to 250 ps at every place, chain B following chain A.
- The change (spice/tx_clock.sp, its text; no size changed): the clock's edges go through the mux's phase devices
  (tie C). The mux's delay from txclk then sits 1 to 2 ps ahead of the data's (block_tx_mux4_replica: 24.2 / 26.4 ps
  at tt, rising / falling), the clock 2 to 4 ps ahead of the eye's middle at the flops (ss with doubled wires 5 to
  7 ps), and at the same codes both flops are within 10 ps of balance at tt, ss, ff, tt x2 and ff x2 (worst diffs
  -5.6, -3.5, -4.7, -7.1, -6.4 ps) with ck high 123.7 to 128.4 ps. The clock line's level stays within 0.6 mV, the
  eyes (bump and flop input) are unchanged to 0.001 UI, and the energy of the 80-bit windows within 0.03 fJ a bit
  (tt: 39.08 against 39.10 fJ; the clock's mux 0.145 against 0.159 fJ a bit, its meter), so no code trained on the
  model moves with it.
- D (each edge through a data and a phase device) centres the skew better (+0.7 to +2.5 ps, +4.1 at ss with doubled
  wires) but moves the clock line's level by +6.4 mV at ss and +11.7 mV at ss with doubled wires, and at ss ck high
  went to 142.4 ps at the trained code; p0 (phase devices alone, d3 low) made the clock 3 to 6 ps early at tt and
  moved the level by +7.8 mV at ss with doubled wires. Not taken.
- ss with doubled wires stays open with every tie. (1) The data receiver's code: the trained code 5 (337.2 mV) puts
  the data threshold low in the bump's eye: the reference run's bump eye is 0.653 UI wide at code 5's threshold,
  0.756 at code 7's and 0.812 at code 8's; at data rx code 7 the flop input's eye opens from 0.459 to 0.636 UI (0
  errors in 80 bits; eye_width_wire2x needs 0.5). The data code is the training's, on the model. (2) The clock's
  crossings spread: ck high runs 110 to 144 ps, the clock line's rising crossings spread 14.7 ps peak to peak at
  the bump and ck's 18.1 ps (tt: 5.2 and 6.8 ps), so the least margins lie 15 to 20 ps apart between edges; with C
  and both receivers centred the ckb flop is 17 ps out of balance (31.7 / 49.1 ps) and the ck flop 9 ps. The
  spread's cause was not traced (the clock line's neighbours, the level's movement over the window and the
  amplifier's small overdrive are candidates).
- The block simulations that give the model its clock line (the level copies, the edge responses) drive the
  replica tx_driver from kit inverters, without tx_clock's mux (their decks include spice/tx_clock.sp but place no
  tx_clock), so the model does not see the tie: the transistors' clock level has to stay where it was, which C does
  (within 0.6 mV) and D and p0 do not (6 to 12 mV at ss). Whether the model's clock carries the mux's delay was not
  read.
- Not run: bench lane (the whole lane of 383 bits after the block simulations and the training) with the change at
  any place, the training on the model with it, the clock transmitter's code moved with tie C, the data codes at
  places other than ss with doubled wires, D at its own centring codes but at tt and ss with doubled wires, mismatch.

## The lane's sampling margins at the trained codes (bench lane, transistors)

Bench lane (`signoff sim signoff/halswing.toml lane --corner c`, each corner at both wire scales, 383 bits, 192 ck
and 191 ckb sampling edges) on the tree with the clock's front end in the model, the clock centring (CKC) in the
logic and tie C in tx_clock, started 14:32 UTC 2026-12-20; codes as trained on the model at each place (data bit 0
tx / rx, clock 16 tx / rx). ck high in ps (mean, least to greatest); each flop's margins after / before and their
difference (ps); the model's ck high (group 0, model) beside it. The aim: ck high 125 +- 10 ps and each flop's two
margins within 10 ps.

| place | codes | ck high | model | ck flop (diff) | ckb flop (diff) | errors | eye (UI) |
|---|---|---|---|---|---|---|---|
| tt | 8/7, 7/5 | 115.1 (108.6 to 121.8) | 113.4 | 57.5 / 50.4 (+7.0) | 48.4 / 60.0 (-11.6) | 0 | 0.899 |
| ss | 8/3, 8/4 | 111.1 (97.5 to 125.1) | 111.5 | 46.9 / 37.1 (+9.8) | 34.8 / 52.5 (-17.7) | 0 | 0.699 |
| ff | 7/6, 7/6 | 129.1 (124.8 to 134.0) | 127.3 | 52.1 / 61.0 (-8.9) | 56.5 / 55.3 (+1.2) | 0 | 0.922 |
| tt, wires x2 | 7/5, 7/5 | 128.0 (120.5 to 135.6) | 125.6 | 51.7 / 59.2 (-7.5) | 53.8 / 56.2 (-2.5) | 0 | 0.912 |
| ss, wires x2 | 8/5, 7/2 | 126.2 (110.2 to 143.8) | 125.4 | 22.8 / 30.2 (-7.4) | 21.1 / 35.2 (-14.1) | 0 | 0.450 |
| ff, wires x2 | 7/7, 6/6 | 128.2 (124.2 to 132.6) | 126.7 | 51.0 / 58.2 (-7.2) | 52.9 / 54.2 (-1.3) | 0 | 0.883 |

ck high lies within 125 +- 10 ps at five places, not at ss (111.1 ps); the ck flop's two margins lie within 10 ps
of each other everywhere, the ckb flop's not at tt (11.6 ps), ss (17.7 ps) and ss with doubled wires (14.1 ps). The model's ck high follows the
lane's within 2.4 ps at every place, so what leaves ss at 111 ps is the centring's choice, not the model: the
clock receiver's window of codes that pass on the model starts at code 0 at every place (ss: 0 to 8, tt: 0 to
10), cut by the code range, so its middle lies above the code that balances the duty (the scratch lanes above: code
3 at ss and at tt). The ckb flop's lateness at ss with doubled wires is the clock's crossing spread (above); at tt
and ss it is the duty. The logic's clock centring now sweeps the clock receiver again with the clock transmitter a
code inwards where its window reaches one end of the codes ("Notes: the logic and its bench", section "Centring on
the eye at 1e-12"; measured on the model only, the lane at the new codes not run).

## Design failures met (for docs/failures.md)

No cell failed at a corner in this bench: no wrong division, no bit error, no held node near mid-supply at ss
100 C, no slow flop, ck/ckb skew under 5 ps. So no cell was changed. Failures of the bench itself:
- A .op of the whole bench did not converge: dynamic and true gmin stepping and source stepping failed, and the
  transient op was still running after 10 minutes (tt). Cause, in part (scratch, .op of each cell alone at tt with
  static clocks): rx_div2 at ck = 0 and at ck = 1, and rx_saff at ck = 1, fail both gmin steppings and converge only
  by source stepping; rx_demux2 and rx_clkbuf converge directly. The bench holds 16 SR latches, 16 demuxes (64 C2MOS
  stages, half of them floating at any clock level) and the divider's loop. Fix: both runs start from zero
  (uic), and the code-nearest-vdd/2 search reads nine feedback rx_amp copies in the first run instead of 13 .op.
  The lane met the same failure ("Transient op failed, timestep too small"); see docs/failures.md.
- ngspice control language: a vector named `ne` is read as the operator "not equal" (syntax error in the probe
  loop of the first tt run; setup/hold were not computed there). Renamed.
- Run time: the first version (13.4 ns) took 18 minutes at tt. Cut to 8.4 ns (20 ck periods in the window,
  vernier step 0.6 ps instead of 0.3 ps).

Failures of the block benches block_rx_saff and block_rx_clkbuf (no cell failed in them; no cell was changed):
- The flop bench's first tt run stopped on "device already exists": the real bit's matched buffer and the clock's
  buffer were both instances xbuf. Fix: the bits' instances carry their own tag.
- Its second stopped on its own check ("an edge is not followed within a period"): the PWL was written as d's
  complement, counting three inversions to d where the buffer's ck output does not invert (two: kit INVx1,
  rx_restore). Fix: the PWL carries d.
- The vernier's offsets came in repeated values 1 ps apart late in the run: halswing.lane's PWL writer prints times
  with four digits (1 ps beyond 10 ns), coarser than the 0.23 ps step. Fix: the bench writes its PWL to 1e-17 s.
- In a deck run by signoff, the kit's cells are signoff's, with their ports in the order VSS VDD A Y, where
  build/kit's are A VDD VSS Y (seen on a probe deck before rx_clock.sp was written). Fix: rx_clock.sp uses signoff's
  order; the command bench includes build/kit-style cells from scripts/kitcells.py in its own decks.

## Not run

- Mismatch (no seeds), noise, supply noise, wire_scale = 2, temperatures other than the three corners.
- The real channel and bumps on the clock (150 ohm and 150 fF stand in), and neighbours.
- The real rx_restore on the data (kit INVx1 -> INVx2 stand in); the lane as a whole.
- Sweeps of any size in these cells: every size is the first cut's, checked, not optimised.
- The op of the whole bench was not traced further than the per-cell .op runs above; no .nodeset was tried.
- In block_rx_saff and block_rx_clkbuf: the clock rx_amp and the data rx_amp (a kit INVx1 drives each rx_restore,
  so the clock's duty cycle there is not the slice's); the ckb flop's aperture (its clock-to-q only); the flop's
  offset in volts and its sensitivity; the seven other bits' demuxes (rx_clkload7's clock pins stand in);
  mismatch, wire_scale = 2.

## Open

- Duty cycle: in block_rx_clkbuf ckb rise - ck rise is 5.9 / 9.2 / 4.2 ps over half a period at tt / ss / ff: its
  input's duty (rx_restore fed by a kit INVx1) gives 3.0 / 5.0 / 2.1 ps, the buffer's falling less its rising delay
  2.2 / 3.0 / 1.7 ps and its ckb rise - ck fall skew 0.6 / 1.2 / 0.4 ps. With the real front end ahead it was not
  run. A duty-cycle corrector in rx_clkbuf, or a
  trim of the clock rx_amp's code for duty rather than for threshold, would recentre the ckb flop.
- ck2/ck2b and ck2q/ck2qb skew (one inverter; 8.4 to 20.5 ps in the static divider, block_rx_div2): harmless with
  the demux's timing here (block_rx_demux2's margins), but a transmission gate or a cross-coupled pair as in
  rx_clkbuf would match the two paths. The same inverter (xbb from xb) puts ck2q 5 to 14 ps past its quarter period.
- The clock path draws about 0.55 mA at tt. The six 32 fF spines alone, at C V f (two nets at 4 GHz, four at 2 GHz),
  account for about 0.36 mA by calculation; the rest is gate load and the cells' own nodes (not split by a run).
- The dynamic first-cut demux and divider relied on 2 GHz and 4 GHz clocks: at a stopped or slow clock they lost
  their state. Both are static now; block_rx_div2 stops the clock for 2 ns low and for 2 ns high and the divider
  keeps its state at every corner (section "rx_div2 and rx_demux2, static: block benches"). The demux was not run
  with a stopped clock.
