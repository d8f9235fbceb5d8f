# rx_databuf: the data's matched buffer (restore to the flops' d)

Its home: this folder. `rx_databuf.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology and the reason for each size. Bench: `rx_databuf_tb_delay.sp`
(block_rx_databuf), a plain ngspice deck run by `signoff sim signoff/halswing.toml block_rx_databuf --corner c`,
whose figures its post, `python3 blocks/rx_databuf/rx_databuf_tb_delay.py`, reads from the waveforms it writes
(rx_databuf.dat; the measurements' definitions are in the post's docstring, their known-answer tests in
tests/test_rx_databuf.py). Level: spice/rx_slice.sp (xbuf, between the data's rx_restore and the two flops).

Transistor leaf on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, 0.15 fF on every leaf net.

## Why it exists
The forwarded clock reaches the flops through rx_amp, rx_restore and rx_clkbuf (spice/rx_clock.sp), so the data
takes rx_amp, rx_restore and a buffer of the same delay: the clock, sent in quadrature, then samples in the middle
of the data's eye at every corner and wire load. That buffer was first an rx_clkbuf whose ck output drove d and a
28.2 fF replica of one clock spine: 5.06 fJ a bit at tt, the second largest share of the lane's energy after the
data's tx_drive (bench lane, the CI-form run of 9ddefb4). rx_databuf keeps that buffer's delay, edge by edge, at
about a third of its supply current.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_databuf | in d vdd vss | 8 transistors in four inverters, 4 gate-only load devices, 7.5 fF on the output stage dl, 40 um of M6 (two resistors, three capacitors) from dl to d, 7 caps of 0.15 fF |

- Four inverters in -> N1 (1 n / 1 p fins) -> a1 -> N2 (3/3) -> a2 -> N3 (7/8) -> a3 -> N4 (27/34) -> d: rx_clkbuf's
  chain A (2/2, 5/6, 14/16, 54/64) at a half, non-inverting as ck is; N2's 2.5 n fins rounded up to 3, N4's pull-up
  at 34 p where a half is 32 (below). No chain B and no cross-coupled pair: the data needs only the in-phase output.
- d's load, half of what the buffer before drove (the spine's 28.2 fF replica, d's wire and the flops): CL, 7.5 fF
  x cap_scale x wire_scale, for the spine's wire, and NLop / NLon (13/13), gate-only devices (source and drain on
  their own rail, as rx_clkload7's clock pins are), for gates.
- NLip / NLin (6/6) on in, so that the data's restore drives 14 fins as the clock's does (rx_clkbuf's NA1 2/2 and
  NB1 5/5).
- Drawn with wires, left to right: the input's replica, the four stages (pull-ups above, pull-downs below), d's
  capacitor and gate load; ports at the edges.

- The clock spine's delay: the output stage's node dl (with CL and NLop / NLon) reaches the port d through 40 um
  of M6, two of the clock spine's 20 um segments RW1, RW2 of 237.2 ohm x wire_scale (the kit's 0.011862 kohm/um; the
  clock spine's rule) and their capacitance CW1, CW2, CW3 (1.761 / 3.523 / 1.761 fF x cap_scale x wire_scale). Since the group's clock
  spine is drawn as its RC ladder, each data column's clock comes later than the clock with the load lumped at the
  root that the sizes above follow: up to 5.1 ps (19.9 ps with doubled wires) at the far columns, within 2 ps at the
  near ones; at the far column the lane lost a bit at ss with doubled wires. The 40 um add 4.5 / 6.2 / 3.4 ps at tt /
  ss / ff and 12.5 / 16.5 / 9.8 ps with doubled wires (rising and falling edges' mean), so that at ss with doubled
  wires the far column's and the near column's least margins come out equal; 30 um (the spine's mean over the
  columns) was tried first. Figures, runs and the options weighed:
  "Receiver clock and flop leaves: notes", section "The group's clock spine and its skew". The figures below (bench
  block_rx_databuf, the lane with rx_databuf, the vernier) are of the leaf before the 40 um, not rerun on it.

## What sets the flops' margins: d's two edges, each against the buffer before
A flop's margins (halswing/lane.py, sampling_margins: the least time from the data's last crossing to the sampling
edge, "after", and from it to the next crossing, "before") are crossings at vdd/2. The buffer moves them through
its delay from dr to d, which differs between d's rising and falling edges. Main's lane records (the CI-form run of
9ddefb4, bench lane; read by a scratch script on halswing.lane's measurement) show where the two edges sit at d
against each other (the mean rising crossing less the mean falling one, in the bit's grid; ps) and how far the
crossings spread:

| place | codes (data tx / rx, clock tx / rx) | at ao | at dr | at d | spread of all crossings at dr / at d |
|---|---|---|---|---|---|
| tt | 8/6, 8/6 | +3.13 | -4.61 | -6.81 | 11.0 / 13.4 |
| ss | 8/4, 9/6 | -11.54 | +12.03 | +9.03 | 29.7 / 27.0 |
| ff | 7/5, 7/6 | +1.49 | -2.87 | -4.40 | 8.9 / 10.4 |
| tt, wires x2 | 8/7, 7/5 | +13.00 | -17.88 | -20.81 | 28.4 / 31.5 |
| ss, wires x2 | 7/2, 8/6 | -4.36 | +1.27 | -2.24 | 31.4 / 34.8 |
| ff, wires x2 | 7/7, 6/6 | +2.86 | -5.04 | -7.22 | 12.7 / 14.9 |

(ao is inverted against dr and d.) The amplifier's threshold, set by the trained code in steps, puts d's rising
crossings 2 to 21 ps ahead of its falling ones at five places and 9 ps behind them at ss; the buffer before added
its own -2.2 ps (its falling edge slower). So at five places the data's last crossing before a sampling edge is a
falling one and the next after it a rising one, and at ss the reverse; read on the replays below, each margin moved
by the move of the one edge that bounds it: "after" by minus the move of d's falling edge (at ss its rising edge),
"before" by the move of d's rising edge (at ss its falling edge). A buffer whose margins are as today's or better at
all six places therefore needs each of d's edges where the buffer before put it, within a few tenths of a ps, at
every corner and wire load: a rising edge earlier costs "before" at five places, a falling edge later costs "after"
there, and the opposite costs both at ss. d's edge rates enter only through these delays.

## How the size was chosen
Scratch replays (not a bench; /work/runs/buffer2/replay, not committed): main's lane record at each place, v(ao)
from the data's amplifier as a PWL source into rx_restore, dr's wire, the candidate buffer on its own supply, d's
wire and the two rx_saff clocked by the record's ck and ckb (PWL), 0.5 ps steps; main's record with d and dr
replaced by the replay's, read by halswing.lane.measure_segments. The same replay of the buffer before reads within
0.35 ps of main's lane (its ideal source at ao), so each candidate is read against that replay. Figures: d's rising
/ falling edge moved against the buffer before (dr to d, mean over the checked bits, ps; + later) and, in brackets,
the worst of the four margins' moves (ps), at main's trained codes; the buffer's supply current at tt (uA; the buffer
before 59.3):

| candidate | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 | uA |
|---|---|---|---|---|---|---|---|
| a quarter: 1/1, 1/1, 4/4, 12/17, 24/24 gate fins on d (the leaf before) | -0.17 / -0.06 (-0.13) | -0.35 / -0.11 (-0.02) | -0.17 / +0.09 (-0.13) | -0.05 / +0.31 (-0.34) | -0.50 / +1.16 (-1.19) | -0.07 / +0.04 (-0.07) | 8.5 |
| the same, 25/25 gate fins | -0.11 / +0.02 (-0.07) | -0.27 / -0.02 (+0.07) | - | - | - | - | 8.6 |
| the same, N4 12/16, 25/25 | -0.03 / -0.24 (+0.00) | -0.13 / -0.36 (-0.27) | - | - | - | - | 8.5 |
| the quarter with N1 1/2 (NLip 5) | +0.23 / -2.84 (+0.27) | - | - | - | +0.27 / -6.08 (-4.14) | - | 8.6 |
| a third: 1/1, 2/2, 5/5, 18/21, 32/32 gate fins | -1.98 / -2.33 (-1.94) | -3.45 / -3.30 (-3.22) | -1.23 / -1.58 (-1.19) | - | - | - | 10.4 |
| a third, 7.9 fF on d | +0.60 / +0.32 (-0.37) | +1.70 / +1.22 (-1.69) | - | - | +5.74 / +5.26 (-5.31) | - | 15.3 |
| a third, 4.6 fF and 19/19 | -0.18 / -0.47 (-0.14) | -0.04 / -0.27 (-0.19) | - | +0.67 / +0.36 (-0.39) | +1.18 / +1.47 (-1.51) | - | 13.8 |
| a third, 3.4 fF and 32/32 | -0.17 / -0.45 (-0.13) | -0.29 / -0.47 (-0.39) | - | +0.09 / -0.22 (+0.11) | -0.11 / +0.39 (-0.43) | - | 13.8 |
| a half: 1/1, 3/3, 7/8, 27/32, 48/48 gate fins | -1.13 / -2.18 (-1.10) | -2.82 / -3.32 (-3.25) | -0.24 / -1.28 (-0.20) | - | - | - | 14.0 |
| a half, 12.8 fF on d | +1.80 / +0.82 (-0.88) | +2.92 / +1.72 (-2.91) | +1.16 / +0.31 (-0.35) | +3.56 / +2.53 (-2.57) | +5.80 / +4.63 (-4.79) | +2.23 / +1.32 (-1.36) | 22.4 |
| a half, 7.5 fF and 20/20 | +0.63 / -0.37 (+0.31) | +0.63 / -0.26 (-0.61) | - | +0.76 / -0.30 (+0.27) | +0.55 / +0.21 (-0.26) | - | 18.9 |
| a half, N4 27/34, 7.0 fF and 20/20 | +0.36 / -0.30 (+0.25) | +0.12 / -0.20 (-0.12) | - | +0.18 / -0.38 (+0.21) | -0.51 / +0.06 (-0.54) | - | 18.6 |
| **rx_databuf: a half, N4 27/34, 7.5 fF and 13/13** | +0.31 / -0.36 (+0.30) | +0.12 / -0.20 (-0.13) | +0.36 / -0.35 (+0.31) | +0.29 / -0.26 (+0.23) | -0.24 / +0.30 (-0.35) | +0.41 / -0.44 (+0.40) | 18.5 |

Reading the table:
- The quarter tracks at tt, ss and ff but not with doubled wires: at ss with every wire doubled its falling edge
  comes 1.16 ps late (bench lane confirmed it: below). Its first two stages (1/1 fins, where a quarter is 0.5/0.5
  and 1.25/1.5) drive nets that are mostly the fixed 0.15 fF, which doubles with wire_scale, and its pull-ups
  there are weaker than its pull-downs. Its one-fin stages leave no fine step: a second fin in N1's pull-up or N2's
  pull-down moves the falling edge by 2.8 to 3.4 ps at tt and twice that at ss with doubled wires.
- The buffer before's delay follows wire_scale through its 28.2 fF spine replica, as the clock's does through the
  spine. With gates alone on d a buffer at a half or a third follows wire_scale too little (and ss too much), with a
  capacitor alone about twice as much; a capacitor for part of the load and gates for the rest follows both. A third
  needed less capacitor (its one-fin first stage's net weighs more), and at 3.4 fF with 32/32 gate fins it still
  lost 0.39 to 0.43 ps at ss with either wire scale.
- At a half the edges' difference is set by N4's pull-up: at 27/32 d's rising edge came 0.9 to 1.0 ps later against
  its falling one than the buffer before's (+0.63 / -0.37 at tt); 27/34 brings that to 0.5 to 0.7 ps and the mean on
  the buffer before. The capacitor and the gates then set how the delay follows wire_scale: 7.5 fF with 13/13 (from
  7.0 fF with 20/20) moves both edges later at ss with doubled wires by 0.27 ps and leaves tt, ss, ff as they were.
- No candidate met every place at main's codes in these replays: at ss and at ss with doubled wires the worst
  margin needs d's rising edge earlier than its falling one at the one place and later at the other, and no size
  here moves the two places apart. rx_databuf is the sizing with the least loss at any place (-0.13 ps at ss, -0.35
  ps at ss with doubled wires), +0.23 to +0.40 ps at the other four; the quarter loses 1.19 ps at ss with doubled
  wires. Its current is 2.2 times the quarter's and 31 % of the buffer before's.

## Bench
- block_rx_databuf: `blocks/rx_databuf/rx_databuf_tb_delay.sp` (deck) with post
  `python3 blocks/rx_databuf/rx_databuf_tb_delay.py`.
  - block_rx_clkbuf's circuit: the clock path of spice/rx_clock.sp after its amplifier (PULSE, 15 ps edges -> kit
    INVx1 -> 0.554 fF -> rx_restore -> cin -> rx_clkbuf on its own supply -> ck, ckb -> rx_div2, the spine, the
    seven bits' clock pins) and the real bit of spice/rx_slice.sp after its amplifier (PULSE -> kit INVx1 -> 0.554 fF
    -> rx_restore -> dr -> rx_databuf on its own supply vdbuf -> d, two rx_saff, two rx_demux2, kit INVx1 loads).
  - 4.4 ns from zero (uic), 0.5 ps maximum step; figures over the last 3 ns (12 clock periods, 6 data periods), at
    vdd/2 and 10-90 %.

## Figures
block_rx_databuf at tt, ss and ff and at tt and ss with every wire doubled (`--at wire_scale=2.0`) on 8c3c654 (runs
/work/runs/buffer2/databuf-tt, -ss, -ff, -tt-x2, -ss-x2; transistors, the leaves' schematic netlists, 0.15 fF per leaf
net), beside the buffer before it (rx_clkbuf with 28.2 fF on d: block_rx_clkbuf's runs on 7451acb,
/work/runs/buffer/base-clkbuf-tt, -ss, -ff, read the same way by a scratch script; its current from the same deck
with that buffer on its own supply, scratch) and the quarter (block_rx_databuf on a4d24f9):

| figure | tt | ss | ff | tt, wires x2 | ss, wires x2 |
|---|---|---|---|---|---|
| clock: cin to ck rising / falling (ps) | 26.47 / 28.70 | 36.61 / 39.61 | 20.67 / 22.36 | 33.99 / 36.85 | 49.16 / 52.54 |
| clock: cin to ckb rising / falling (ps) | 29.33 / 26.84 | 40.77 / 36.64 | 22.75 / 21.11 | 37.36 / 34.26 | 54.09 / 48.42 |
| data, rx_databuf: dr to d rising / falling (ps) | 26.59 / 28.09 | 36.64 / 39.05 | 20.80 / 21.75 | 34.19 / 36.44 | 49.17 / 52.45 |
| data, before (rx_clkbuf, 28.2 fF): dr to d rising / falling (ps) | 26.28 / 28.44 | 36.43 / 39.35 | 20.47 / 22.07 | - | - |
| data, the quarter (12/17): dr to d rising / falling (ps) | 26.18 / 28.43 | 36.46 / 39.24 | 20.30 / 22.19 | - | - |
| clock's less data's, rising / falling / mean (ps), rx_databuf | -0.12 / 0.61 / 0.25 | -0.02 / 0.56 / 0.27 | -0.13 / 0.61 / 0.24 | -0.20 / 0.41 / 0.10 | -0.02 / 0.08 / 0.03 |
| the same, before | 0.19 / 0.27 / 0.23 | 0.18 / 0.25 / 0.22 | 0.20 / 0.29 / 0.25 | - | - |
| ckb's mean less the data's (ps), rx_databuf | 0.75 | 0.86 | 0.66 | 0.49 | 0.45 |
| restores: the clock's / the data's, cao to cin and dao to dr (ps) | 7.59 / 7.64 | 11.32 / 11.36 | 5.39 / 5.43 | 11.57 / 11.60 | 17.90 / 17.93 |
| d's 10-90 % edges, rising / falling (ps), rx_databuf / before | 10.0 / 9.9, 13.0 / 12.3 | 15.6 / 14.8, 21.1 / 18.9 | 7.1 / 7.1, 8.6 / 8.5 | 16.2 / 16.0, - | 26.3 / 24.5, - |
| supply current of the data's buffer (uA), rx_databuf / before / the quarter | 27.6 / 84.7 / 12.4 | 27.5 / 84.8 / 11.7 | 28.5 / 88.8 / 14.0 | 43.4 / - / - | 44.7 / - / - |
| supply current of the clock's rx_clkbuf (uA) | 260.5 | 264.3 | 262.2 | 431.4 | 450.2 |

Reading the table:
- The mean difference is 0.25 / 0.27 / 0.24 ps at tt / ss / ff against the buffer before's 0.23 / 0.22 / 0.25;
  with doubled wires 0.10 at tt and 0.03 at ss. Each edge of d sits within 0.36 ps of the buffer before's (rising
  0.31 / 0.21 / 0.33 ps later, falling 0.35 / 0.30 / 0.32 ps earlier): the spread between d's two edges is the buffer
  before's less 0.5 to 0.7 ps.
- d's edges are sharper than the buffer before's at tt and ss (10.0 / 9.9 against 13.0 / 12.3 ps at tt), about as
  sharp at ff; with doubled wires they slow with the capacitor, as the spine's do.
- The data's buffer draws 31 to 33 % of what the rx_clkbuf before drew for the same pattern (two bits high, two
  low), 2.2 times the quarter's.

## The flop vernier on rx_databuf's edges
The model's flop aperture (halswing/blocks.py, flop_deck and measure_aperture) drives each probe's d as rx_slice
drives it: a kit INVx2 into dr's wire and rx_databuf, d's wire, the probe's flop on ck and a second rx_saff on ckb
(the slice's ckb flop); the 30 fF stand-in for the old spine replica (FLOP_D_LOAD) is gone. Its fit first failed on
the quarter's edges ("2 clean fall captures of the new bit, fewer than 3", scratch at tt,
/work/runs/buffer2/vernier): a capture was clean when q moved within 10 % of one clock-to-q, the median of the
captures far ahead of the clock, but rx_saff's q falls slower than it rises (38.5 against 31.4 ps at tt), so which
way had more captures ahead of -20 ps decided whether every capture of the other way was unclean. Each capture is
now judged against the clock-to-q of the way q moved (tcq_rise_s, tcq_fall_s; test
test_measure_aperture_clean_against_the_way_q_moves, which the old rule fails); with that the fit held on the
quarter at tt, ss, ss and ff with doubled wires (scratch) and in every bench run below. FLOP_D_REF is unchanged: the
vernier's shift already takes the new chain's own delay off, so the probes' offsets cover what they covered.

## The lane with rx_databuf (bench lane, transistors)
Bench lane on 8c3c654's circuit (the tt and ss runs on 8c3c654, the others on the commits after it, which changed text only; `make all`, then `signoff sim signoff/halswing.toml lane --corner c --at wire_scale=w --out
/work/runs/buffer2/lane-<place>`; one thread a run, two at a time; the CI-form run of 9ddefb4,
/work/runs/ci-9ddefb4/spec/lane, for main), 383 checked bits at each place, 0 errors at every place. Codes: data tx /
rx, clock tx / rx, as the logic trained them on the model in each run (the model's block simulations carry rx_databuf
in their front-end copies and the flop vernier on its edges, above). Margins: each flop's least time from the data's
last crossing to its sampling edge / from it to the next crossing (ps); energy at the run's own corner (fJ a bit; the
buffer's share, energy_rx_buf_fj, is printed at tt only). The two quarter rows are the first rx_databuf (N4 12/17,
gates alone on d) with the same vernier, on ccb8875 (/work/runs/buffer2/lane-q1217-tt, -ss-x2).

| place | codes | ck high mean (ps) | ck flop after / before (ps) | ckb flop after / before (ps) | flop-input eye (UI) | against main: ck, ckb (ps); eye (UI) | energy / the buffer's (fJ a bit) |
|---|---|---|---|---|---|---|---|
| tt, rx_databuf | 8/7, 8/6 | 130.4 | 50.21 / 59.17 | 56.43 / 53.46 | 0.9128 | +1.57 / +0.97, +1.47 / +0.92; +0.0200 | 28.37 / 1.57 |
| tt, main | 8/6, 8/6 | 130.4 | 48.64 / 58.20 | 54.97 / 52.54 | 0.8928 | - | 31.81 / 5.06 |
| ss, rx_databuf | 8/4, 9/6 | 134.4 | 41.06 / 51.45 | 52.08 / 42.99 | 0.7891 | -0.25 / -0.20, -0.30 / -0.22; -0.0037 | 26.86 / - |
| ss, main | 8/4, 9/6 | 134.4 | 41.31 / 51.65 | 52.38 / 43.20 | 0.7928 | - | 30.20 / - |
| ff, rx_databuf | 7/5, 7/6 | 128.2 | 53.07 / 60.68 | 56.38 / 55.80 | 0.9250 | +0.31 / +0.36, +0.31 / +0.32; +0.0050 | 30.73 / - |
| ff, main | 7/5, 7/6 | 128.2 | 52.76 / 60.32 | 56.07 / 55.48 | 0.9200 | - | 34.60 / - |
| tt, wires x2, rx_databuf | 7/5, 7/5 | 125.3 | 53.40 / 56.71 | 52.78 / 56.38 | 0.9213 | +12.07 / +7.64, +11.57 / +6.87; +0.1729 | 35.66 / 2.44 |
| tt, wires x2, main | 8/7, 7/5 | 125.3 | 41.33 / 49.08 | 41.21 / 49.51 | 0.7484 | - | 41.04 / 7.72 |
| ss, wires x2, rx_databuf | 7/2, 8/6 | 120.9 | 49.81 / 37.02 | 41.34 / 46.70 | 0.7069 | -0.13 / +0.16, -0.01 / +0.08; +0.0012 | 34.74 / - |
| ss, wires x2, main | 7/2, 8/6 | 120.9 | 49.95 / 36.86 | 41.36 / 46.62 | 0.7056 | - | 39.95 / - |
| ff, wires x2, rx_databuf | 7/7, 6/6 | 127.1 | 52.23 / 58.31 | 53.00 / 55.12 | 0.8918 | +0.30 / +0.39, +0.35 / +0.35; +0.0055 | 37.58 / - |
| ff, wires x2, main | 7/7, 6/6 | 127.1 | 51.93 / 57.92 | 52.66 / 54.77 | 0.8862 | - | 43.13 / - |
| tt, the quarter (12/17) | 8/7, 8/6 | 130.4 | 49.88 / 58.57 | 56.06 / 52.86 | 0.9052 | +1.24 / +0.38, +1.10 / +0.32; +0.0124 | 27.53 / 0.73 |
| ss, wires x2, the quarter (12/17) | 7/2, 8/6 | 120.9 | 49.09 / 36.94 | 40.61 / 46.63 | 0.7004 | -0.86 / +0.08, -0.75 / +0.01; -0.0052 | 33.25 / - |

Reading the table:
- ss, ff and ss and ff with doubled wires trained main's codes, so these rows show the buffer alone: at ff every
  margin is 0.31 to 0.36 ps above main's and the eye 0.005 UI wider, at ff with doubled wires 0.30 to 0.39 ps and
  0.0055 UI; at ss with doubled wires the ck and ckb flops' "before"
  margins are 0.16 and 0.08 ps above main's, their "after" margins 0.13 and 0.01 ps below, the eye 0.0012 UI wider
  (the quarter there: 0.86 and 0.75 ps below, 0.0052 UI narrower); at ss every margin is 0.20 to 0.30 ps below
  main's and the eye 0.0037 UI narrower. That is what the replays said (ss -0.13, ss with doubled wires -0.35 ps at
  worst; ff +0.31, ff with doubled wires +0.40), a little worse at ss and better with doubled wires: at ss d's rising edge is 0.21 ps later and its falling
  edge 0.30 ps earlier than the buffer before's (block_rx_databuf), and at ss the later rising edge bounds "after"
  and the earlier falling edge bounds "before" (the ss row of the first table).
- tt and tt with doubled wires trained other codes than main's (the data's rx code 7 for 6 at tt; 7/5 for 8/7 with
  doubled wires): every margin is 0.9 to 1.6 ps above main's at tt and 6.9 to 12.1 ps with doubled wires, the eye
  0.020 and 0.173 UI wider. The codes, not the buffer, make most of that: the quarter at tt trained the same codes
  and gained 0.3 to 1.2 ps, and the replays at main's codes gave this buffer +0.30 ps at tt and +0.23 ps with doubled
  wires.
- So every margin and the eye are as today's or better at tt, ff, tt with doubled wires and ff with doubled wires; at ss with
  doubled wires the eye is wider and the "before" margins larger, the "after" margins 0.13 and 0.01 ps short; at ss
  every margin is 0.20 to 0.30 ps short and the eye 0.0037 UI narrower. The aim, every margin as today's or
  better at all six places, is not met at ss and, by 0.13 ps, at ss with doubled wires; no sizing replayed here met
  ss and ss with doubled wires together (above).
- Energy at tt: the slice 28.37 fJ a bit against main's 31.81, the data's buffer 1.57 fJ against 5.06 (the quarter
  0.73); with doubled wires 35.66 against 41.04, the buffer 2.44 against 7.72.
- Other rows, rx_databuf / main: rx_swing 106.7 / 106.7, 90.0 / 90.0, 159.1 / 159.1 mV (tt / ss / ff), 102.5 / 103.9,
  97.2 / 97.2 mV (tt, ss with doubled wires); model_height_agree 7.13 / 6.17, 0.38 / 0.38, 0.35 / 2.02 %;
  model_width_agree 4.26 / 5.33, 10.06 / 10.16, 2.89 / 3.27 %; latency 675 / 675, 781 / 781, 612 / 612 ps; ff with
  doubled wires rx_swing 159.9 / 159.8 mV, latency 667 / 667 ps. Every row of each place met, 0 errors in 383 bits
  at each. (With `--at wire_scale=2.0` signoff also reads model_width_agree, a row of the corners at
  wire scale 1, at ss with doubled wires: 26.5 %, main's run 26.8 % there.)

## The model at ss (bench model)
`signoff sim signoff/halswing.toml model --corner ss --out /work/runs/buffer2/model-ss` on 8c3c654 (the model's
block simulations on transistors, the bus's figures from the model): stat_eye_width 0.3611 UI (limit at least 0.3)
against main's 0.3378 (the CI-form run of 9ddefb4), worst bit 8 in both; training_time 6.896 us against 6.654;
tx_window 2 codes against 2 (a stretch row, missed in both). The vernier's flop setup and hold 10.09 ps each against
11.02 (d's edges now the slice's, sharper than the old 30 fF stand-in's); codes 8/4, 9/6 as main's.

## Design failures met
- The scaled chain with a capacitor as its load did not track over corners and wire loads, and a one-fin input made
  the data's restore faster than the clock's (the first cut; also in the design failures, "Receiver clock and
  flops").
- The quarter (N4 12/17, gates alone on d) lost 0.75 to 0.86 ps of the "after" margins at ss with doubled wires in
  bench lane (its falling edge late there, above); not kept.
- The flop vernier's clean captures were judged against one clock-to-q for both ways q moves (above).

## Not run
- Mismatch (no seeds), noise, supply noise.
- block_rx_databuf at ff with doubled wires (the replays cover that place); the whole sign-off; bench model at tt and
  ff (run at ss only); block_rx_restore and block_rx_saff, whose data paths now carry rx_databuf (their READMEs'
  figures are of the rx_clkbuf before).
- A lane run of any other candidate than the two quarter runs and this sizing; a lane at main's codes (the lane
  trains its own; the replays are at main's codes).
- Sweeps beyond the replays above: at a half the capacitor and gates at 12.8 fF, 7.5 fF / 20, 7.0 / 20 and 7.5 / 13
  fins, N4 at 27/32, 26/34 and 27/34; a third at four loads; the quarter at six variants. Two replays at ss and at ss
  with doubled wires only, after the lane runs: 0.4 fF (cap_scale x wire_scale) on a2 moved d's rising edge later
  against its falling one by 0.48 ps at ss and 0.83 ps with doubled wires, and N2 at 3 n / 2 p by 4.3 and 5.1 ps: the
  two places moved apart in the direction the margins need (about 0.55 ps of it), but each with a delay or an edge
  difference of several ps that another change would have to take back without undoing it. N2 at 3 n / 4 p with N4
  at 40 n / 34 p (both with 7.5 fF and 13/13) came nearest: d's rising edge against its falling one +0.08 ps at ss
  and +0.92 ps at ss with doubled wires against this sizing, ss with doubled wires then -0.08 ps at worst, but ss
  -0.68 and tt -0.13 ps (replays at ss, ss with doubled wires and tt only); N2 3/5 with N4 53/34 and N2 3/4 with N4
  44/34 (7.0 fF) were further off. None was sized further or run in the lane. A chain B was not tried.
