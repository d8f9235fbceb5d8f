# Receiver clock and flop leaves: rx_saff, rx_div2, rx_demux2, rx_clkbuf (notes)

These are first-cut transistor leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n, with 0.15 fF on every
leaf net. This pass checked the first-cut cells at three corners; no size or topology was changed by it (see "Design
failures met": none of the cells failed at a corner). Afterwards rx_div2 and rx_demux2 were made static (a clocked
feedback inverter on every latch, see the cells' texts); the figures below are of the dynamic first cut, and this
bench was not rerun since. Each figure below is marked "bench" (the committed deck named)
or "scratch" (not committed). Bench figures come from `scripts/ngspice.sh` on the per-corner wrappers, run by hand,
not through `signoff sim`.

## Cells

| leaf | ports (in order) | devices |
|---|---|---|
| rx_saff | d ck q qb vdd vss | 19 transistors, 12 caps of 0.15 fF |
| rx_div2 | ck ck2 ck2b ckb ck2q ck2qb vdd vss | 28 transistors, 18 caps of 0.15 fF |
| rx_demux2 | d ck2 ck2b q0 q1 vdd vss | 22 transistors, 18 caps of 0.15 fF |
| rx_clkbuf | in ck ckb vdd vss | 20 transistors, 9 caps of 0.15 fF |

rx_div2 adds ckb (the clocked devices' complement) and the quadrature pair ck2q ck2qb after the specification's
ck ck2 ck2b, before vdd vss, as spice/rx_clock.sp and spice/rx_slice.sp already use them.

- rx_saff: StrongARM flop, pseudo-differential. A local inverter (1/1 fins) makes db from d. Precharge (1-fin pmos
  on oa, ob) while ck = 0. Tail 4 fins (gate ck), input pair 2 + 2 (d, db), cross-coupled nmos 2 + 2 and pmos 1 + 1.
  Then an SR latch of two NAND gates (1-fin p, 2 + 2-fin n stack): q = d at the ck rising edge. ck load 6 fins.
- rx_div2: two C2MOS latches in a loop (2 fins per device). A is transparent while ck is low, B while ck is high;
  a 1/1 inverter closes the loop (xbb = not xb) and another makes xab = not xa. Outputs through two inverters each
  (3 n/4 p, then 16/20 fins): ck2 from xa, ck2b from xab (change after ck falls), ck2q from xbb, ck2qb from xb
  (change after ck rises).
- rx_demux2: two dynamic master-slave C2MOS flops (2 fins per device) on db (a local 1/1 inverter), output
  inverters 1/1. q0 takes d at the rising edge of ck2, q1 at the falling edge. Clock load 8 fins on each of ck2, ck2b.
- rx_clkbuf: chain A in -> 2/2 -> 5/6 -> 14/16 -> 54/64 -> ck (four inversions); chain B in -> 5/5 -> transmission
  gate 4/4 (always on) -> 14/16 -> 54/64 -> ckb (three inversions, the gate matching the missing one's delay);
  weak 1/1 inverters cross-couple a2 and b2.

## Benches

- `benches/blocks/rx_clock_tran.sp` (circuit and analysis), with the corner wrappers `rx_clock_tt.sp`,
  `rx_clock_ss.sp`, `rx_clock_ff.sp` (models, vdd, temperature, res/cap scales). Run as
  `scripts/ngspice.sh benches/blocks/rx_clock_ss.sp LOG` from the project root.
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

Runs (bench, by hand): tt, ss and ff from the committed deck and wrappers. ss ran before the per-direction
setup/hold lines (setup/hold_rise/fall_ps) and the print of the probe vectors were added, so the worse-direction rows
are n/a at ss; after ss and ff only comment lines changed. An earlier, longer tt run of the deck (13.4 ns, 40 periods,
0.3 ps vernier, iref drawn from vddc; setup/hold not computed there) gave ck/ckb skew 0.7 ps, clock-to-q 32.9 ps,
0 errors of 80 bits and 550 uA for rx_clock (scratch: that version is not committed).

| figure | tt | ss | ff |
|---|---|---|---|
| code of the clock rx_amp (nearest vdd/2), its threshold - vdd/2 (mV) | 6, 0.9 | 4, -1.9 | 7, 0.6 |
| rxcpad to ck, rising (ps) | 60.5 | 79.5 | 44.0 |
| ck duty / ckb duty | 0.510 / 0.490 | 0.534 / 0.460 | 0.508 / 0.492 |
| ck/ckb skew: ckb fall - ck rise / ckb rise - ck fall (ps) | 0.4 / 0.7 | 0.1 / 1.4 | 0.5 / 0.4 |
| ckb rise - ck rise - 125 ps (ps) | 3.0 | 10.0 | 2.4 |
| edges missing or extra, ck path / divider outputs | 0 / 0 | 0 / 0 | 0 / 0 |
| ck fall to ck2 rise / ck rise to ck2q rise (ps) | 47.8 / 54.9 | 70.3 / 80.0 | 34.9 / 40.6 |
| quadrature error, ck2q rise - ck2 rise - 125 ps (ps) | 4.8 | 1.0 | 3.7 |
| ck2 duty / ck2q duty | 0.495 / 0.503 | 0.491 / 0.500 | 0.496 / 0.503 |
| complement skew ck2/ck2b, ck2q/ck2qb (ps, worst sign) | 9.0, 12.6 | 13.7, 18.3 | 6.8, 9.9 |
| flop clock-to-q, ck flop mean / worst (ps) | 33.0 / 34.2 | 48.8 / 49.7 | 23.6 / 24.9 |
| flop clock-to-q, ckb flop mean / worst (ps) | 32.7 / 34.1 | 49.2 / 50.1 | 23.3 / 24.8 |
| setup / hold / window, better edge direction as printed (ps, 10 % clock-to-q rise) | -0.6 / 9.1 / 8.5 | -0.5 / 15.0 / 14.5 | 0.0 / 7.2 / 7.2 |
| setup / hold / window, worse edge direction (ps, from the rise and fall lines) | 0.9 / 12.2 / 13.2 | n/a / n/a / n/a | 1.3 / 9.5 / 10.8 |
| setup / hold, rising data edges only (ps) | -0.6 / 9.1 | n/a / n/a | 0.0 / 7.2 |
| setup / hold, falling data edges only (ps) | 0.9 / 12.2 | n/a / n/a | 1.3 / 9.5 |
| capture flips at data - ck (ps); worst probe clock-to-q (ps) | 5.2; 121.6 | 8.5; 90.7 | 4.1; 43.3 |
| probe offsets covered (ps) | -42.6 to 41.2 | -30.7 to 52.6 | -43.2 to 40.8 |
| bit errors / bits checked (rxd0..3); d against PRBS7 sent | 0 / 40; 0 | 0 / 40; 0 | 0 / 40; 0 |
| held dynamic nodes, worst distance from rail: demux m0 s0 m1 s1 / divider xa xb (mV) | 81.3 / 10.6 | 114.5 / 20.5 | 79.1 / 3.9 |
| current: rx_clock / real bit / seven load bits (uA) | 545.5 / 18.4 / 59.6 | 562.9 / 18.5 / 58.9 | 546.6 / 18.3 / 62.7 |

Reading the table:
- The clock path divides by two at every corner, with no edge missing, and every demuxed bit was right.
- ck/ckb skew stays within 1.4 ps. The ck duty cycle moves off 50 % at ss (ckb rise - ck rise is 10 ps over half
  a period). Likely the front end's duty-cycle distortion passed on by the buffers: the data front end gave -9.0 ps
  of distortion at ss in rx_frontend_tran.sp (see the receiver front end's notes); the duty at the buffer input was
  not printed here. The ckb flop then samples off the centre of its bit by that much.
- ck2b lags ck2 and ck2q lags ck2qb by one 1-fin inverter (7 to 18 ps). The demux's data (the flop's output) is
  stable from the flop's clock-to-q after its ck edge until the next, and the demux clock edge comes about 125 ps +
  the divider's delay after that ck edge, so that overlap did not cause an error.
- The probe sweep flips the captured bit a few ps after the ck edge, not at it. Rising and falling data edges flip
  at different offsets (see the two rows), since for the local inverter's delay d and db are both high (rising d)
  or both low (falling d). A cycle that takes the new bit after the first that took the old one counts as a probe
  inversion (ss: 8 of 140 cycles, ff: 3).
- The dynamic nodes held: at ss 100 C the worst distance from its rail was 115 mV (of 332 mV to mid-supply), and the
  next stage's sense never flipped (no bit error).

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

## Not run

- Mismatch (no seeds), noise, supply noise, wire_scale = 2, temperatures other than the three corners.
- The real channel and bumps on the clock (150 ohm and 150 fF stand in), and neighbours.
- The real rx_restore on the data (kit INVx1 -> INVx2 stand in); the lane as a whole.
- Sweeps of any size in these cells: every size is the first cut's, checked, not optimised.
- The op of the whole bench was not traced further than the per-cell .op runs above; no .nodeset was tried.

## Open

- Duty cycle at ss: ckb rise - ck rise is 10 ps over half a period. A duty-cycle corrector in rx_clkbuf, or a
  trim of the clock rx_amp's code for duty rather than for threshold, would recentre the ckb flop.
- ck2/ck2b and ck2q/ck2qb skew (one inverter, 7 to 18 ps): harmless with the demux's timing here, but a
  transmission gate or a cross-coupled pair as in rx_clkbuf would match the two paths.
- The clock path draws about 0.55 mA at tt. The six 32 fF spines alone, at C V f (two nets at 4 GHz, four at 2 GHz),
  account for about 0.36 mA by calculation; the rest is gate load and the cells' own nodes (not split by a run).
- The dynamic demux and divider rely on 2 GHz and 4 GHz clocks: at a stopped or slow clock they lose their state.
