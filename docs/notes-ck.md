# Receiver clock and flop leaves: rx_saff, rx_div2, rx_demux2, rx_clkbuf (notes)

These are first-cut transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, with 0.15 fF on every
leaf net. These notes keep what the four leaves share: the first-cut clock bench, which ran them together, and the
lane's sampling margins. Each leaf's own notes (its ports and devices, its block bench, that bench's figures and
their reading, its design failures, what was not run and what is open) are in its README, beside its schematic and
its bench:

| leaf | its home |
|---|---|
| rx_saff | blocks/rx_saff/README.md (block_rx_saff; its script also measures block_rx_clkbuf) |
| rx_clkbuf | blocks/rx_clkbuf/README.md (block_rx_clkbuf) |
| rx_div2 | blocks/rx_div2/README.md (block_rx_div2) |
| rx_demux2 | blocks/rx_demux2/README.md (block_rx_demux2) |

The first-cut bench checked the first-cut cells at three corners; no size or topology was changed by it (see "Design
failures met": none of the cells failed at a corner). Afterwards rx_div2 and rx_demux2 were made static (a clocked
feedback inverter on every latch, see the cells' texts); the figures below are of the dynamic first cut, and this
bench was not rerun since. The leaves' block benches replace this table's divider, demux, flop and buffer rows
(the flop and buffer rows removed from it). Each figure below is marked "bench" (the committed deck named)
or "scratch" (not committed). Bench figures come from `scripts/ngspice.sh` run directly on each per-corner wrapper,
not through `signoff sim`.

## The first-cut bench

- `rx_clock_tran.sp` (circuit and analysis), with the corner wrappers `rx_clock_tt.sp`,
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

## The leaves' block benches

Each leaf now has its own block bench, through `signoff sim` at the corner given, and its figures, their reading and
the failures those benches met are in its README (block_rx_saff, block_rx_clkbuf, block_rx_div2, block_rx_demux2;
the table above keeps only the rows that no block bench replaces).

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

## The flops' margins with the data's matched buffer rx_databuf (bench lane, transistors)

rx_databuf (blocks/rx_databuf) replaces the rx_clkbuf with a 28.2 fF spine replica that drove d. A flop's margins
are crossings at vdd/2, so the buffer moves them only through its delay from dr to d, edge by edge: on main's lane
records (the CI-form run of 9ddefb4) the amplifier's code puts d's rising crossings 2 to 21 ps ahead of its falling
ones at five places and 9 ps behind them at ss, so at five places "after" is bounded by d's falling edge and
"before" by its rising one, and at ss the reverse. Each of d's edges must then sit where the buffer before put it,
at every corner and wire load. Scratch replays of main's records (v(ao) into rx_restore, the candidate and the two
flops; rx_databuf's README has the method and every candidate) chose rx_clkbuf's chain A at a half with 7.5 fF and
13 / 13 gate fins on d: the worst margin +0.30 / -0.13 / +0.31 ps at tt / ss / ff and +0.23 / -0.35 / +0.40 ps with
doubled wires at main's codes. The quarter before it (gates alone on d) lost 1.19 ps at ss with doubled wires.

Bench lane on that sizing (runs /work/runs/buffer2/lane-tt, -ss, -ff, -tt-x2, -ss-x2, -ff-x2; codes as trained on
the model in each run; main's figures from the CI-form run of 9ddefb4; ps, UI):

| place | codes | ck flop after / before | ckb flop after / before | eye | main: codes, ck, ckb, eye |
|---|---|---|---|---|---|
| tt | 8/7, 8/6 | 50.2 / 59.2 | 56.4 / 53.5 | 0.9128 | 8/6, 8/6; 48.6 / 58.2, 55.0 / 52.5; 0.8928 |
| ss | 8/4, 9/6 | 41.1 / 51.4 | 52.1 / 43.0 | 0.7891 | 8/4, 9/6; 41.3 / 51.7, 52.4 / 43.2; 0.7928 |
| ff | 7/5, 7/6 | 53.1 / 60.7 | 56.4 / 55.8 | 0.9250 | 7/5, 7/6; 52.8 / 60.3, 56.1 / 55.5; 0.9200 |
| tt, wires x2 | 7/5, 7/5 | 53.4 / 56.7 | 52.8 / 56.4 | 0.9213 | 8/7, 7/5; 41.3 / 49.1, 41.2 / 49.5; 0.7484 |
| ss, wires x2 | 7/2, 8/6 | 49.8 / 37.0 | 41.3 / 46.7 | 0.7069 | 7/2, 8/6; 49.9 / 36.9, 41.4 / 46.6; 0.7056 |
| ff, wires x2 | 7/7, 6/6 | 52.2 / 58.3 | 53.0 / 55.1 | 0.8918 | 7/7, 6/6; 51.9 / 57.9, 52.7 / 54.8; 0.8862 |

Where the codes are main's (ss, ff, ss and ff with doubled wires) the rows show the buffer alone: ff and ff with
doubled wires above main's by 0.30 to 0.39 ps, ss with doubled wires within -0.13 to +0.16 ps, ss below by 0.20 to 0.30 ps (d's rising edge 0.21 ps
later and its falling edge 0.30 ps earlier than the buffer before's there). At tt and with doubled wires at tt the
training chose other codes and every margin rose, by 0.9 to 12.1 ps; most of that is the codes.

## The group's clock spine and its skew (bench block_rx_spine and bench lane, transistors)

The spine as the floorplan draws it ("The slice's floorplan, and its wire loads", section "The wires"): each of the
six clock nets (ck, ckb from rx_clkbuf, ck2, ck2b, ck2q, ck2qb from rx_div2) runs on M6 from the clock's column 4,
where rx_clock drives it, 80 um each way to the eight data columns 0..3 and 5..8. In spice/halswing_slice.sp it is
rx_spine: for each net a ladder of eight 20 um segments, each 237.2 ohm (20 um x the kit's M6 figure, 0.011862
kohm/um, the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc M6 -resistance) x wire_scale, the rule of the
taps' spine (metal, so no res_scale), and half of each segment's 3.523 fF at each of its two column nodes, x
cap_scale x wire_scale, as every wire load (the end columns 1.761 fF, the others and the root 3.523 fF; 28.183 fF a
net in all, what was lumped at the root before). At each data column's node sit that bit's clock pins: rx_clkload1
(its two rx_saff's and two rx_demux2's clocked devices, one device a clocked position, as rx_clkload7 draws them for
seven bits) at columns 1, 2, 3, 5, 6, 7, 8, and the slice's own rx_slice at column 0, the far column, on both dies
(its keeper on the taps' spine's column 0, the neighbour that sat there now at column 1). The lane's flop probes are
the data bit's own pins (v(xdut.ck_0), v(xdut.ckb_0)). rx_clkload7 is kept: the block simulations' clock copies
lump the group's load at the root with it. Seven rx_clkload1 hold 84 devices where rx_clkload7 held 12 (no merge:
each tap carries its own bit's pins); the lane's CPU is below.

Bench block_rx_spine (blocks/rx_clkbuf/rx_clkbuf_tb_spine.py; the deck halswing.blocks.spine_deck, which bench
model's block simulations run too): the clock path of spice/rx_clock.sp after its amplifier (a 4 GHz PULSE with 15
ps edges through a kit INVx1, rx_restore, rx_clkbuf, rx_div2) into rx_spine with every tap's load and the real bit
after its amplifier at column 0, and beside it on the same source a second copy with the group's load lumped at its
root as the block simulations take it. Each column's rising-edge delay at vdd/2 from the root, over six or seven
edges. Runs (`signoff sim signoff/halswing.toml block_rx_spine --corner c [--at wire_scale=2]`, the tree of a09ba14,
folders /work/runs/spine/b_tt, b_ss, b_ff, b_tt2, b_ss2, b_ff2; ps):

| place | ck at columns 0 / 1 / 2 / 3 (5 / 6 / 7 / 8) after the root | ckb at columns 0 / 3 | skew ck / ckb (column 0 less 3) | the root after the lumped copy, ck | columns 0 / 3 after the lumped copy, ck | Elmore to 0 / 3, the wires alone |
|---|---|---|---|---|---|---|
| tt | 7.66 / 7.11 / 5.55 / 2.96 (2.96 / 5.56 / 7.11 / 7.65) | 7.60 / 2.93 | 4.70 / 4.67 | -2.99 | 4.67 / -0.03 | 6.68 / 2.92 |
| ss | 9.02 / 8.42 / 6.69 / 3.78 (3.78 / 6.70 / 8.42 / 9.01) | 8.95 / 3.73 | 5.24 / 5.22 | -3.89 | 5.13 / -0.11 | 6.68 / 2.92 |
| ff | 6.47 / 5.96 / 4.58 / 2.30 (2.30 / 4.58 / 5.97 / 6.46) | 6.43 / 2.29 | 4.16 / 4.14 | -2.21 | 4.26 / 0.10 | 6.68 / 2.92 |
| tt, wires x2 | 26.17 / 24.12 / 17.93 / 7.65 (7.66 / 17.94 / 24.12 / 26.14) | 26.30 / 7.75 | 18.52 / 18.56 | -7.69 | 18.48 / -0.04 | 26.74 / 11.70 |
| ss, wires x2 | 31.02 / 28.73 / 21.82 / 10.22 (10.23 / 21.84 / 28.75 / 31.01) | 31.61 / 10.63 | 20.80 / 20.97 | -12.13 | 18.89 / -1.91 | 26.74 / 11.70 |
| ff, wires x2 | 22.03 / 20.22 / 14.79 / 5.91 (5.91 / 14.80 / 20.21 / 21.99) | 22.05 / 5.93 | 16.12 / 16.11 | -5.09 | 16.94 / 0.82 | 26.74 / 11.70 |

Reading them:
- The far columns' clock comes 6.5 to 9.0 ps after the root's (22 to 31 ps with doubled wires), against the Elmore
  estimate of the wires alone of 6.7 ps (26.7 ps: R and C both doubled, four times); the clock pins on the taps add
  the rest, more at ss. The two sides agree within 0.05 ps, ck and ckb within 0.6 ps. The group's skew (far less
  near) is 4.2 to 5.2 ps, 16 to 21 ps with doubled wires.
- The root itself comes earlier than with the load lumped there (by 2.2 to 3.9 ps, 5 to 12 ps with doubled wires):
  the ladder's resistance shields the far load from rx_clkbuf. Against the lumped clock that the data's matched
  buffer was made to follow, the near columns 3 and 5 sit within 0.1 ps (1.9 ps at ss with doubled wires) and the
  far ones 4.3 to 5.1 ps later (17 to 19 ps with doubled wires). The model takes these "after the lumped copy"
  figures (Params.spine_ck_ps, spine_ckb_ps: "Notes: the model", section "Each line's own sampling instant").

Bench lane with the spine and the data bit at column 0, rx_databuf as it was (the tree of a09ba14; runs
/work/runs/spine/lane_tt_a, lane_ss2_a; `signoff sim ... lane --corner tt` runs both wire scales): at ss with
doubled wires 1 bit error in 383; the ck flop's margins 61.19 after / 5.55 before ps, the ckb flop's 52.57 / 15.45
(the CI-form run of main's tree in /work/ci3: 41.71 / 25.05 and 33.71 / 35.05): the far column's clock moved 19 to
20 ps later against the data, as the spine bench's 18.9 / 19.9 ps. At tt 0 errors, 54.93 / 54.44 and 61.21 / 48.73
ps (main: 48.97 / 58.66 and 55.31 / 52.94); at tt with doubled wires 0 errors, 71.98 / 38.04 and 71.30 / 37.72 ps.

The fix: the spine's delay in the data's matched path. rx_databuf's output stage (its load replica, 7.5 fF and 13 /
13 gate fins, as before) now reaches its port d through two of the spine's own segments, 40 um of M6 (237.2 ohm x
wire_scale each, 1.761 / 3.523 / 1.761 fF x cap_scale x wire_scale at their three nodes), folded in the data's
column: a replica of the clock's route, so that it follows corners and doubled wires as the spine does. Scratch runs
(decks in /work/runs/spine/rep: restore, rx_databuf and the replica into two rx_saff's d, beside the same without
it; the corners' headers of the block_rx_spine runs) of the delay it adds, rising / falling edges, ps:

| place | 20 um | 30 um | 40 um | the spine after the lumped copy: mean over the eight columns / far / near (ck) |
|---|---|---|---|---|
| tt | 1.97 / 2.03 | 3.14 / 3.21 | 4.44 / 4.51 | 2.83 / 4.67 / -0.03 |
| ss | 2.92 / 2.71 | 4.60 / 4.25 | 6.44 / 5.92 | 3.09 / 5.13 / -0.11 |
| ff | 1.42 / 1.56 | 2.29 / 2.49 | 3.25 / 3.53 | 2.62 / 4.26 / 0.10 |
| tt, wires x2 | 5.27 / 5.29 | 8.64 / 8.63 | 12.55 / 12.47 | 11.28 / 18.48 / -0.04 |
| ss, wires x2 | 7.43 / 6.79 | 12.05 / 10.95 | 17.35 / 15.66 | 10.83 / 18.89 / -1.91 |
| ff, wires x2 | 3.91 / 4.19 | 6.46 / 6.91 | 9.42 / 10.12 | 10.64 / 16.94 / 0.82 |

Why 40 um: the flops' least margins on main's lane at ss with doubled wires are 25.0 ps before the data's next
crossing and 41.7 ps after its last (ck flop; the clock already 8 ps late there), so the far column (clock 18.9 ps
later than the lumped clock) loses on the "before" side and the near ones (-1.9 ps) on the "after" side as the data
is delayed: 25.0 - 18.9 + x = 41.7 - 1.9 - x at x = 16.9 ps, which the two segments give (16.5 ps, the edges'
mean); that leaves both about 23 ps at ss with doubled wires, and at tt the far column's "before" at about 58 ps and
the near column's "after" at about 44 ps (main's figures moved by the table's; not simulated at the other columns).
30 um (the spine's mean over the columns) was tried first in bench lane (the tree of 67eb8ba; runs
/work/runs/spine/lane_ss2_b, lane_tt_b): at ss with doubled wires the training on the model took data receiver code
0 for bit 0 (main and the first spine run: code 1) and the lane failed, 1 bit error, eye 0.344 UI (dr 0.424, bump
0.596), ck flop 38.87 / 1.79 ps, ckb 30.42 / 11.27; that tree's lane at code 1 (the first run's codes, data 7 / 1,
clock 8 / 6; a scratch rerun of bench lane's transistor part, /work/runs/spine/forced, from that run's params.json)
ran clean: 0 errors, eye 0.562 UI, ck flop 48.83 / 19.78 ps, ckb 45.75 / 24.25. At tt that tree gave 0 errors,
eye 0.898 UI, ck flop 50.30 / 57.19 ps, ckb 56.69 / 51.53 (main 48.97 / 58.66, 55.31 / 52.94), and at tt with doubled
wires 0 errors, eye 0.922 UI, 62.95 / 47.06 and 62.26 / 46.79 ps. Cost of the 40 um: 7.0 fF more on d, about 0.6 fJ
a bit at tt (computed from the pattern's 0.167 rising edges a bit). Why not the others: drive from the middle harder
moves the root and every tap alike (the skew is the wire's RC and the pins' load beyond each segment); a wider spine
is not in the kit's figures (one figure a layer), and two M6 tracks side by side halve R and double C, the wires'
RC unchanged; no layer above M6 has a lower resistance in the kit (M7: 0.012531 kohm/um); a balanced tree gives
every column the far column's delay and so needs that delay in the data's path, with 60 % more wire.

Bench lane on the tree with the 40 um (e20e32e; runs /work/runs/spine/lane_tt, lane_ss2; codes as trained on the
model in each run: data bit 0 tx / rx, clock 16 tx / rx; ps, UI; main's figures from the CI-form run in /work/ci3):

| place | codes | errors / bits | eye (UI) | ck flop after / before | ckb flop after / before | main: codes, eye, ck, ckb |
|---|---|---|---|---|---|---|
| tt | 8/7, 8/6 | 0 / 383 | 0.912 | 50.18 / 59.11 | 56.47 / 53.37 | 8/6, 8/6; 0.899; 48.97 / 58.66; 55.31 / 52.94 |
| tt, wires x2 | 7/5, 7/5 | 0 / 383 | 0.921 | 58.97 / 51.02 | 58.29 / 50.69 | 7/5, 7/5; 0.921; 53.39 / 56.72; 52.78 / 56.37 |
| ss, wires x2 | 7/0, 8/5 | 0 / 383 | 0.321 | 28.25 / 10.61 | 29.82 / 10.35 | 7/1, 8/6; 0.550; 41.71 / 25.05; 33.71 / 35.05 |
| ss, wires x2, data rx code 1 (scratch) | 7/1, 8/5 | 0 / 383 | 0.557 | 38.48 / 30.73 | 44.26 / 25.42 | |
| ss, wires x2, the codes trained without the spine's delays (scratch) | 8/5, 8/6 | 0 / 383 | 0.546 | 38.40 / 27.42 | 35.24 / 31.97 | |

At ss with doubled wires the training took data receiver code 0 again (as with 30 um), and the eye at the flop
input is 0.321 UI, under the 0.5 of rows eye_width and eye_width_wire2x (bump 0.596, dr 0.424 UI at that code's
threshold, 316.2 mV, 8 mV under the line's level); the model gave 0.79 UI there (model_width_err_pct 95.8). The last
row is a scratch rerun of that run's transistor part at data rx code 1 (/work/runs/spine/forced2: bench lane's
lane_part on that run's params.json and training.json with line 0's rx code put to 1): 0 errors, 0.557 UI, and both
flops' margins within 19 ps of balance, 25 ps or more on every side (main: 25.05 least); at the codes that the
training takes on the same block figures with the model's spine delays emptied ("Notes: the model", section "Each
line's own sampling instant"; /work/runs/spine/forced3) 0 errors, 0.546 UI. So the circuit with the spine
and the data's two segments meets the rows at the codes main trained; the code that the training takes at ss with
doubled wires is the model's, whose width there is 42 to 96 % wide of the lane's (44 % on main): open. Other figures
of the three runs: rx_swing 106.7 / 102.5 / 97.2 mV, energy 0.0304 pJ/bit at tt (main 0.0298) and 0.0382 with
doubled wires (0.0371), the data's buffer 2.19 fJ a bit at tt (energy_rx_buf_fj), model_width_err_pct 4.34 / 2.55 /
95.79, model_height_err_bump_pct 7.00 / 0.11 / 4.99.

The lane's CPU with the spine: the whole lane's deck of bench lane at tt (run /work/runs/spine/lane_tt's segment0,
the tree of e20e32e), run again by itself with one thread, 418.3 s (ngspice's analysis time; the bench's own figure
for its run 422.8 s); the same deck with the spine put back lumped at the root (rx_clkload7 and 28.183 fF on each
root net, the data bit's pins on the root nets; everything else, rx_databuf included, the same), 405.7 s: the
spine's 84 load devices and 48 segments cost 3.1 % (decks and logs in /work/runs/spine/cpu; the two runs minutes
apart, other work on the machine). The CI-form run of main's tree gave 451.0 s for its lane at tt on a busier machine.

block_rx_spine at ss with doubled wires on the tree with the 40 um (e20e32e, /work/runs/spine/b_ss2_final) gave the
figures of the table above to 0.01 ps (the real bit's d is not on the spine); at the other places it was not rerun.
Not run: the spine bench with mismatch, noise or supply noise; bench lane at ss, ff and ff with doubled wires with
the spine; block_rx_databuf, block_rx_saff and block_rx_clkbuf on the leaf with the replica
(their decks draw d as the slice did; their figures in the leaves' notes are of the leaf before); the columns other
than 0 in the transistor lane (the model carries them).

## Design failures met (each also a note in the design failures)

No cell failed at a corner in this bench: no wrong division, no bit error, no held node near mid-supply at ss
100 C, no slow flop, ck/ckb skew under 5 ps. So no cell was changed. Failures of the bench itself:
- A .op of the whole bench did not converge: dynamic and true gmin stepping and source stepping failed, and the
  transient op was still running after 10 minutes (tt). Cause, in part (scratch, .op of each cell alone at tt with
  static clocks): rx_div2 at ck = 0 and at ck = 1, and rx_saff at ck = 1, fail both gmin steppings and converge only
  by source stepping; rx_demux2 and rx_clkbuf converge directly. The bench holds 16 SR latches, 16 demuxes (64 C2MOS
  stages, half of them floating at any clock level) and the divider's loop. Fix: both runs start from zero
  (uic), and the code-nearest-vdd/2 search reads nine feedback rx_amp copies in the first run instead of 13 .op.
  The lane met the same failure ("Transient op failed, timestep too small"); see the design failures ("The transistor lane").
- ngspice control language: a vector named `ne` is read as the operator "not equal" (syntax error in the probe
  loop of the first tt run; setup/hold were not computed there). Renamed.
- Run time: the first version (13.4 ns) took 18 minutes at tt. Cut to 8.4 ns (20 ck periods in the window,
  vernier step 0.6 ps instead of 0.3 ps).

The failures of the leaves' block benches are in their READMEs.

## Not run

The first-cut bench's (each leaf's block bench's: its README):

- Mismatch (no seeds), noise, supply noise, wire_scale = 2, temperatures other than the three corners.
- The real channel and bumps on the clock (150 ohm and 150 fF stand in), and neighbours.
- The real rx_restore on the data (kit INVx1 -> INVx2 stand in); the lane as a whole.
- Sweeps of any size in these cells: every size is the first cut's, checked, not optimised.
- The op of the whole bench was not traced further than the per-cell .op runs above; no .nodeset was tried.

## Open

Each leaf's open points are in its README (the duty cycle: rx_clkbuf; the divider's skews and its static latches:
rx_div2). Shared:
- The clock path draws about 0.55 mA at tt. The six 32 fF spines alone, at C V f (two nets at 4 GHz, four at 2 GHz),
  account for about 0.36 mA by calculation; the rest is gate load and the cells' own nodes (not split by a run).
