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
data's tx_drive (bench lane, the CI-form run of 167cc27). rx_databuf keeps the delay at about a seventh of the
supply current.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_databuf | in d vdd vss | 8 transistors in four inverters, 4 gate-only load devices, 5 caps of 0.15 fF |

- Four inverters in -> N1 (1 n / 1 p fins) -> a1 -> N2 (1/1) -> a2 -> N3 (4/4) -> a3 -> N4 (12/17) -> d: rx_clkbuf's
  chain A (2/2, 5/6, 14/16, 54/64) at a quarter (k = 4), non-inverting as ck is. Its last two stages at a quarter
  are 3.5/4 and 13.5/16 fins (N3 4/4; N4 first 13/16, now 12/17, below); the first two (0.5/0.5 and 1.25/1.5)
  cannot go under one fin.
  No chain B and no cross-coupled pair: the data needs only the in-phase output.
- Load replicas, gate-only devices (source and drain on their own rail, as rx_clkload7's clock pins are):
  NLip / NLin (6/6) on in, so that the data's restore drives 14 fins as the clock's does (rx_clkbuf's NA1 2/2 and
  NB1 5/5); NLop / NLon (24/24) on d in place of the spine's replica capacitor.
- Drawn with wires, left to right: the input's replica, the four stages (pull-ups above, pull-downs below), the
  output's replica; ports at the edges.

## How k and the load were chosen
Scratch runs (the circuit of block_rx_databuf with a candidate in xdbuf's place; transistors, the leaves' schematic
netlists of 7451acb; run folders /work/runs/buffer/scratch, not committed), read as block_rx_databuf's post reads
them (the clock's delay less the data's, mean of both edges; ps):

| candidate | tt | ss | ff | tt, wires x2 | data buffer's current at tt (uA) |
|---|---|---|---|---|---|
| rx_clkbuf with 28.2 fF on d (the slice before) | 0.23 | 0.22 | 0.25 | 0.09 | 84.7 |
| k = 2: 1/1, 3/3, 7/8, 27/32 fins, 12.0 fF on d | -0.22 | -0.91 | 0.21 | - | 30.8 |
| k = 4: 1/1, 1/1, 4/4, 13/16 fins, 3.7 fF on d | -0.18 | -1.31 | 0.52 | - | 14.3 |
| the same with 6/6 gate fins on in | -0.69 | -1.94 | 0.09 | -3.48 | 14.3 |
| the same, 24/24 gate fins on d and 1.3 fF | -0.59 | -1.16 | -0.28 | - | 14.0 |
| the same, 32/32 gate fins on d and 0.5 fF | -0.56 | -0.90 | -0.40 | - | 14.0 |
| the same, 32/32 gate fins on d, no capacitor | -0.20 | -0.32 | -0.17 | - | 13.3 |
| the same, 28/28 gate fins on d, no capacitor | 0.08 | 0.02 | 0.08 | - | 12.7 |
| 24/24 gate fins on d, no capacitor (rx_databuf as first committed, 83c2dff) | 0.36 | 0.37 | 0.33 | 0.02 | 12.2 |
| the same with N3 5/4 | 0.26 | 0.28 | 0.23 | - | 12.3 |
| rx_databuf: the same with N4 12/17 | 0.28 | 0.26 | 0.27 | - | 12.2 |

- With a capacitor for its load the scaled chain does not track: its inner nets are mostly the fixed 0.15 fF of
  each net, which, like the capacitor, scale with cap_scale (1.15 at ss, 0.85 at ff) and wire_scale, where the
  clock buffer's nets are mostly gates: the data became 1.1 to 1.7 ps slower than the clock at ss, and 3.5 ps at tt
  with every wire doubled. Moving the load from the capacitor to gates pulls ss back; all of it on gates (24/24
  fins) tracks within 0.15 ps of the slice's buffer before at tt, ss and ff, and 0.07 ps of it at tt with doubled
  wires.
- With N4 at 13/16, d's falling edge led the clock's by 0.72 / 0.98 / 0.54 ps (tt / ss / ff) and its rising
  edge by -0.01 / -0.24 / 0.12 ps: up to 1.2 ps between d's two edges, where the buffer before had 0.1 ps, and bench
  lane at ss lost 0.3 to 0.8 ps of margin with it (below). N4 at 12/17 (a weaker pull-down, a stronger pull-up)
  brings both edges within 0.4 ps of the clock's at every corner (by edge: 0.29 / 0.27, 0.16 / 0.37, 0.37 / 0.17
  ps); N3 at 5/4 moved them the other way too far (0.65 / -0.13 ps at tt).
- A first stage of 1/1 fins alone would leave the data's restore 2 fins of load for the clock restore's 14: the data's
  restore 1.1 to 1.6 ps faster than the clock's (scratch, k = 4 without the input's replica). NLip / NLin restore it:
  the two restores now differ by 0.04 to 0.05 ps (restore_clock_ps, restore_data_ps below).
- k = 8 (2/2 and 7/8 fins last) was faster than the clock by 1.4 ps at tt with 1.1 fF on d (scratch), and its d
  carries little more than the flops and its wire, so no load is left to tune; k = 4 was kept.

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
block_rx_databuf at tt, ss and ff (runs /work/runs/buffer/databuf2-tt, -ss, -ff on a4d24f9; transistors, the
leaves' schematic netlists, 0.15 fF per leaf net), beside the slice's buffer before it (rx_clkbuf with 28.2 fF on d:
block_rx_clkbuf's runs on 7451acb, /work/runs/buffer/base-clkbuf-tt, -ss, -ff, read the same way by the scratch
script; its current from the same deck with that buffer on its own supply, scratch):

| figure | tt | ss | ff |
|---|---|---|---|
| clock: cin to ck rising / falling (ps) | 26.47 / 28.70 | 36.61 / 39.61 | 20.67 / 22.36 |
| clock: cin to ckb rising / falling (ps) | 29.33 / 26.84 | 40.77 / 36.64 | 22.75 / 21.11 |
| data, rx_databuf: dr to d rising / falling (ps) | 26.18 / 28.43 | 36.46 / 39.24 | 20.30 / 22.19 |
| data, before (rx_clkbuf, 28.2 fF): dr to d rising / falling (ps) | 26.28 / 28.44 | 36.43 / 39.35 | 20.47 / 22.07 |
| clock's less data's, rising / falling / mean (ps), rx_databuf | 0.29 / 0.27 / 0.28 | 0.16 / 0.37 / 0.26 | 0.37 / 0.17 / 0.27 |
| the same, before | 0.19 / 0.27 / 0.23 | 0.18 / 0.25 / 0.22 | 0.20 / 0.29 / 0.25 |
| ckb's mean less the data's (ps), rx_databuf / before | 0.78 / 0.73 | 0.85 / 0.81 | 0.69 / 0.66 |
| restores: the clock's / the data's, cao to cin and dao to dr (ps) | 7.59 / 7.64 | 11.32 / 11.37 | 5.39 / 5.43 |
| whole paths from the restores' inputs, clock's less data's (ps), rx_databuf / before | 0.24 / 0.23 | 0.21 / 0.22 | 0.23 / 0.25 |
| d's 10-90 % edges, rising / falling (ps), rx_databuf / before | 9.0 / 9.8, 13.0 / 12.3 | 13.1 / 13.6, 21.1 / 18.9 | 7.0 / 7.8, 8.6 / 8.5 |
| supply current of the data's buffer (uA), rx_databuf / before | 12.4 / 84.7 | 11.7 / 84.8 | 14.0 / 88.8 |
| supply current of the clock's rx_clkbuf (uA) | 260.5 | 264.3 | 262.2 |

Reading the table:
- The mean difference moves by 0.05 / 0.04 / 0.02 ps from the buffer before (tt / ss / ff), each edge's by at most
  0.17 ps: within 1 ps of the buffer before at every corner, by edge and in the mean. With every wire doubled
  (scratch, N4 at 13/16) the mean difference was 0.02 ps at tt against 0.09 before, -0.30 ps at ss (the buffer
  before was not run there); with N4 at 12/17 not run.
- d's edges are sharper than before (9.0 / 9.8 against 13.0 / 12.3 ps at tt): N4 drives about 4.5 fF where the last stage of
  rx_clkbuf drove 30 fF and a quarter would be 7.5 fF; the first two stages at 1 fin are slower than a quarter
  would be, and the two cancel in the delay.
- The data's buffer draws 14 to 16 % of what the rx_clkbuf before drew for the same pattern (two bits high, two
  low).

## The lane with rx_databuf (bench lane, transistors)
With N4 at 13/16: bench lane on bfea421 (`signoff sim signoff/halswing.toml lane --corner c`, one thread a run, two at a time; tt at
both wire scales in /work/runs/buffer/lane-tt, ss and ff with `--at wire_scale=1.0` in /work/runs/buffer/lane-ss,
-ff, and ss, ff with `--at wire_scale=2.0` in /work/runs/buffer/lane-ss-x2, -ff-x2), against main's figures (the README's results, the CI-form run of 167cc27). Codes: data tx / rx, clock tx / rx,
as the logic trained them on the model in each run. Margins: each flop's least time from the data's last crossing
to its sampling edge / from it to the next crossing (ps). Every run: 0 errors in 383 bits.

| place | codes | ck high mean (ps) | ck flop after / before (ps) | ckb flop after / before (ps) | flop-input eye (UI) |
|---|---|---|---|---|---|
| tt, rx_databuf 13/16 | 8/7, 8/6 | 130.4 | 50.3 / 58.9 | 56.5 / 53.2 | 0.9112 |
| tt, main | 8/6, 8/6 | 130.4 | 48.6 / 58.2 | 55.0 / 52.5 | 0.8928 |
| tt, rx_databuf 12/17 (a4d24f9, /work/runs/buffer/lane2-tt) | 8/6, 8/6 | 130.4 | 48.7 / 58.0 | 55.0 / 52.3 | 0.8909 |
| ss, rx_databuf 13/16 | 8/4, 9/6 | 134.4 | 41.0 / 50.9 | 52.1 / 42.5 | 0.7848 |
| ss, main | 8/4, 9/6 | 134.4 | 41.3 / 51.7 | 52.4 / 43.2 | 0.7928 |
| ss, rx_databuf 12/17 (a4d24f9, /work/runs/buffer/lane2-ss) | 8/4, 9/6 | 134.4 | 41.4 / 51.5 | 52.5 / 43.1 | 0.7928 |
| ff, rx_databuf 13/16 | 7/5, 7/6 | 128.2 | 53.1 / 60.4 | 56.4 / 55.5 | 0.9223 |
| ff, main | 7/5, 7/6 | 128.2 | 52.8 / 60.3 | 56.1 / 55.5 | 0.9200 |
| tt wires x2, rx_databuf 13/16 | 8/7, 7/5 | 125.3 | 41.6 / 49.4 | 41.4 / 49.8 | 0.7530 |
| tt wires x2, main | 8/7, 7/5 | 125.3 | 41.3 / 49.1 | 41.2 / 49.5 | 0.7484 |
| ss wires x2, rx_databuf 13/16 | 7/2, 8/6 | 120.9 | 49.9 / 37.5 | 41.4 / 47.2 | 0.7111 |
| ss wires x2, main | 7/2, 8/6 | 120.9 | 49.9 / 36.9 | 41.4 / 46.6 | 0.7056 |
| ff wires x2, rx_databuf 13/16 | 7/7, 6/6 | 127.1 | 52.3 / 58.1 | 53.0 / 54.9 | 0.8902 |
| ff wires x2, main | 7/7, 6/6 | 127.1 | 51.9 / 57.9 | 52.7 / 54.8 | 0.8862 |

- tt, ff and every place with doubled wires: every margin as main's or better (by 0.0 to 1.7 ps), the eye wider.
- ss: every margin is smaller than main's, by 0.3 (ck flop after, ckb flop after) to 0.8 ps (ck flop before; ckb
  flop before 0.7 ps), and the flop-input eye 0.008 UI narrower, at the same codes. The likely cause is in the
  table above: at ss rx_databuf's falling edge leads the clock's by 0.98 ps and its rising edge lags by 0.24 ps, a
  1.2 ps spread between d's two edges (0.07 ps before), which closes d's eye by about that much (0.010 UI); at tt the
  spread is 0.72 ps and ff 0.41 ps. With N4 at 12/17 (a4d24f9; spread 0.21 ps at ss) bench lane at ss gives the
  eye of main (0.7928 UI) and margins within 0.2 ps of main's: ck flop 41.4 / 51.5 against 41.3 / 51.7, ckb flop
  52.5 / 43.1 against 52.4 / 43.2 ps; the two 'before' margins are still 0.2 and 0.1 ps smaller than main's.
  At tt with N4 at 12/17 (main's codes 8/6, 8/6 this time): ck flop 48.7 / 58.0 against 48.6 / 58.2, ckb flop
  55.0 / 52.3 against 55.0 / 52.5 ps, eye 0.8909 against 0.8928 UI: the 'before' margins 0.2 ps smaller than
  main's, the eye 0.002 UI narrower; energy 0.02747 pJ/bit, rx_buf 0.727 fJ. The 13/16 run's better tt figures
  came with another trained data rx code (7).
- Energy at tt (the meters): the slice 0.02753 pJ/bit against 0.03181 (0.03427 with doubled wires against
  0.04104); the data's buffer (rx_buf) 0.727 fJ a bit against 5.06 (0.960 against 7.72), from the second largest
  share to the ninth; rx_restore 0.187 against 0.199 fJ; rx_amp 4.21 against 4.15 fJ (its trained code 7 against 6).
- Other rows, rx_databuf / main: rx_swing 106.7 / 106.7, 90.0 / 90.0, 159.1 / 159.1 mV (tt / ss / ff);
  model_height_agree 7.13 / 6.17, 0.38 / 0.38, 0.35 / 2.02 %; model_width_agree 4.47 / 5.33, 10.11 / 10.16,
  3.23 / 3.27 %; latency 675 / 675, 781 / 781, 612 / 612 ps; tt with doubled wires: rx_swing 103.9 / 103.9 mV,
  eye 0.7530 / 0.7484 UI, energy 0.0343 / 0.0410 pJ/bit. Every row met.
- The model's block simulations now carry rx_databuf in their front-end copies and a 30 fF load on the flop
  vernier's d (halswing/blocks.py, FLOP_D_LOAD: with d's wire alone the aperture fit failed, so the vernier keeps
  the load d had before).

## Design failures met
- The scaled chain with a capacitor as its load did not track over corners and wire loads, and a one-fin input made
  the data's restore faster than the clock's (see "How k and the load were chosen"; also in the design failures,
  "Receiver clock and flops").

## Not run
- Mismatch (no seeds), noise, supply noise; block_rx_databuf with every wire doubled through signoff (the doubled
  wires above are scratch runs at tt and ss).
- Bench lane with N4 at 12/17 at ff and at any place with doubled wires; the whole sign-off; block_rx_restore and block_rx_saff, whose data paths now carry rx_databuf (their READMEs' figures are of
  the rx_clkbuf before); the model's flop vernier with rx_databuf's own edges on d.
- Sweeps beyond the table above: k = 8 once at tt; the gate fins on d at 24, 28 and 32 only.
