# Receiver front end: rx_amp and rx_restore (notes)

These are first-cut transistor leaves on ASAP7 (schematic, pre-layout), with lvt devices and l = 20n. Each section
says what was run and what was not. A figure marked "bench" comes from one of the committed decks below, run
through `signoff sim` on a configuration that lists only these two benches (kind models, the tt / ss / ff corners of
the locked limits file). A figure marked "scratch" comes from a deck that is not committed.

## Cells

| leaf | ports (in order) | devices |
|---|---|---|
| rx_amp | in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss | 27 transistors, 27 caps of 0.15 fF |
| rx_restore | in out vdd vss | 2 transistors, 2 caps of 0.15 fF |

rx_amp is a self-biased inverter amplifier with six switched threshold-trim legs a side, after "Ultra-Low Swing
CMOS Transceiver for 2.5-D Integrated Systems", Section 4, Figs. 6 and 7.
- Main inverter: pmos_lvt 10 fins and nmos_lvt 7 fins. This puts the code-6 threshold at vdd/2 at tt.
- n leg i (gate c_i, 1 = on): an input nmos (gate in) from out to xn_i, then a switch nmos from xn_i to vss.
  Input/switch fins: c0 4/2, c1 3/2, c2 3/2, c3 2/1, c4 2/1, c5 1/1.
- p leg j (gate c(6+j), 0 = on): an input pmos (gate in) from out to xp_j, then a switch pmos from xp_j to vdd.
  Input/switch fins: c6 1/1, c7 2/1, c8 2/1, c9 3/2, c10 3/2, c11 4/2.
- The legs switched at the two ends of the code range are the largest. This evens the steps and widens the range.
- ib: one diode-connected nmos_lvt (1 fin). It only draws iref (see "Bias through ib" below).
- iref: 10 uA into the iref net shared by the two rx_amp (data and clock replica), about 5 uA each.

rx_restore is one inverter: pmos_lvt 6 fins, nmos_lvt 4 fins.

## Benches

- `benches/blocks/rx_amp_dc.sp`
  - Method: the threshold of each code 0..12 is read as the operating point of an rx_amp whose input is tied to its
    output (the input = output crossover), one .op per code. The gain comes from .tf on a second rx_amp biased at
    that threshold. The amplifier's current is read from its own supply.
  - Prints: vth_code0_mv .. vth_code12_mv, range_lo_mv, range_hi_mv, vth_min_mv, vth_max_mv, lsb_min_mv, lsb_max_mv,
    lsb_mid_mv, code_at_mid, vth_mid_err_mv, idd_ua, idd_max_ua, gain_vv, gain_min_vv.
- `benches/blocks/rx_frontend_tran.sp`
  - Stimulus: a PWL of vdd/2 +- 60 mV with 20 ps edges, PRBS7, 200 bits at 8 Gb/s. It drives 50 ohm and then the
    lumped line, with quiet neighbours.
  - Chain: rx_amp -> 0.6 fF -> rx_restore -> 2 fF + two kit INVx2. These are the wire loads of `spice/rx_slice.sp`;
    the first estimate had been about 1 fF on the restore output.
  - The deck first finds the code nearest vdd/2. It does this on a second rx_amp on the same iref net, wired in unity
    feedback. Then it runs the transient.
  - Prints: delay_ps (rxpad to restore output), delay_rise_ps, delay_fall_ps, dcd_ps, eye_width_ui (restore output
    at vdd/2, folded on the 125 ps UI), jitter_pp_ps, far_jitter_pp_ps, edges_checked, edges_missing, idd_avg_ua,
    bits_simulated, eyecheck_fail.
- Self-check of the eye measurement (eyecheck_fail, must be 0). On each run the same control code also runs on
  signals whose answers are known:
  - a sine wave with a 30 ps delay;
  - a duty-cycle offset of +-10 ps, once of each sign (dcd -20 and +20 ps, eye 0.84 UI);
  - one group of late edges and one of early edges, in both orders (eye 0.80 UI);
  - a flat signal and a half-flat signal, which must read as missing edges and eye 0.
- Four errors were planted in a scratch copy: rise and fall swapped, delay doubled, the latest edge taken from rising
  edges only, and the missing-edge test removed. Each one raised eyecheck_fail (to 2, 3, 1 and 2).
- Neither deck uses .measure.
- Both decks include `build/netlist/rx_amp.spice` and `rx_restore.spice`. xschem comments out their top .subckt, and
  signoff puts it back. To run a deck by hand with `scripts/ngspice.sh`, those two lines must be uncommented in a copy
  of the netlists.
- Neither deck sets a temperature; signoff's header does that.

## Measured figures (bench: transistors, schematic, 0.15 fF per net)

rx_amp_dc.sp:

| figure | tt | ss | ff |
|---|---|---|---|
| vdd/2 (mV) | 350.0 | 332.5 | 367.5 |
| threshold - vdd/2, codes 0 .. 12 (mV) | -32.0 -25.8 -19.9 -13.0 -8.2 -2.9 +0.9 +3.6 +7.6 +11.4 +17.0 +22.0 +27.4 | -29.0 -22.0 -15.2 -7.4 -1.9 +4.3 +8.6 +11.7 +16.3 +20.6 +27.0 +32.7 +38.9 | -35.4 -29.1 -23.1 -16.1 -11.3 -5.9 -2.1 +0.6 +4.7 +8.4 +14.1 +19.2 +24.7 |
| smallest / largest step (mV), monotonic | 2.7 / 6.9 | 3.1 / 7.9 | 2.7 / 7.0 |
| step about code 6, mean of 5-6 and 6-7 (mV) | 3.2 | 3.7 | 3.3 |
| code nearest vdd/2, its error (mV) | 6, +0.9 | 4, -1.9 | 7, +0.6 |
| amplifier current at threshold, code 6 / largest over codes (uA) | 42.3 / 62.8 | 32.2 / 47.4 | 64.8 / 96.1 |
| gain at threshold, code 6 (V/V; the lowest of all codes) | 26.9 | 22.9 | 25.0 |

rx_frontend_tran.sp (200 bits simulated, 93 edges compared, none missing, eyecheck_fail = 0 at each corner):

| figure | tt | ss | ff |
|---|---|---|---|
| code used (nearest vdd/2), its threshold - vdd/2 (mV) | 6, +0.9 | 4, -1.9 | 7, +0.6 |
| delay rxpad to restore output (ps), rise / fall | 41.2 (41.3 / 41.2) | 55.3 (50.8 / 59.8) | 27.9 (27.8 / 28.0) |
| duty-cycle distortion, rise - fall delay (ps) | +0.1 | -9.0 | -0.3 |
| eye width at the restore output (UI) | 0.950 | 0.815 | 0.979 |
| jitter p-p at the restore output / at rxpad (ps) | 6.3 / 5.0 | 23.1 / 10.9 | 2.6 / 1.9 |
| mean rx_amp current under PRBS (uA) | 27.0 | 25.8 | 41.1 |

Scratch runs (not committed), with the same cells:
- Mismatch: 30 fixed seeds at each corner, delvtrand = agauss(0, 15 mV/sqrt(nfin), 1) on all 27 transistors
  (switches and diode included), thresholds by the same feedback .op.
  - Code-6 sigma: 3.2 mV at each corner. Mean: +0.7 / +8.5 / -2.3 mV.
  - Every seed was monotonic; the smallest step was 2.1 mV.
  - The worst seed still spanned -28.7 / +22.3 mV about vdd/2 at tt (ss -25.7 / +33.8, ff -32.1 / +19.5).
  - Residual offset: the first code above vdd/2 (what the lane's sweep picks) left at most 4.3 / 5.6 / 3.9 mV; the
    nearest code left at most 2.1 / 3.4 / 2.0 mV.
- Eye against threshold offset: the transient bench at ss with the code forced one step off.
  - Code 5 (+4.3 mV): eye 0.820 UI, dcd +8.4 ps.
  - Code 3 (-7.4 mV): eye 0.682 UI, dcd -24.9 ps.
  - That is about 3 ps of duty-cycle distortion per mV at ss, set by the line's edge rate at rxpad. This is why the
    step is kept near 3-8 mV rather than 10-12 mV.
- wire_scale = 2 (every wire load and leaf cap doubled), code nearest vdd/2: eye 0.936 / 0.729 / 0.971 UI, delay
  57.1 / 77.5 / 38.1 ps at tt / ss / ff. The first cut with 5 n / 7 p fins in the main inverter gave 0.612 UI at ss.
- Both neighbours toggling (+-60 mV PRBS7 at other phases, through 1 kohm) at ss: eye 0.730 UI, jitter p-p at
  rxpad 18.0 ps, no edge missing.

## Bias through ib

The specification plans to lower the receiver's bias current later, so the amplifier's current was to be a mirror
of iref. A scratch run tried a mirrored NMOS footer under all the n devices, with the final sizes, a 1-fin diode
per instance, and iref of 10 or 20 uA shared by two instances:
- Footer of 4 fins (1:4):
  - The amplifier's current fell to 17 uA at tt (42 uA without the footer).
  - The n-leg steps fell to 0.2-1.5 mV.
  - Code 0 stayed 56 (tt), 58 (ss) and 72 (ff) mV above vdd/2, so the trim cannot reach the line level.
- Footer of 12 fins: code 0 was still 7 / 7 / 19 mV above vdd/2.
- Doubling iref moved the code-6 threshold by 7 to 26 mV.
- An earlier sizing tried a footer under the main nmos only, with the legs going straight to vss. The step between
  codes 5 and 6 became 15 to 53 mV.

The footer takes over the n side of the trim. A saturated tail sets the n current whatever the n legs are, and the
threshold becomes the pmos's gate voltage at that current. So rx_amp keeps the ib port with a diode that only draws
iref, and its current is set by its own devices (42 uA at tt, code 6). That current costs about 30 uW, or 3.7 fJ/bit
at 8 Gb/s, for the data amplifier.

## Design failures met (for docs/failures.md)

- Footer mirror of iref in rx_amp: the n-side trim died (steps 0.2-1.5 mV, code 0 56-72 mV above vdd/2), and the
  threshold moved 7-26 mV per doubling of iref. Cause: a saturated tail fixes the n current, so the n legs stop
  mattering. Fix: a diode-only ib port; the amplifier's current is the inverter's own.
- Footer under the main nmos only: a 15-53 mV step between codes 5 and 6. Cause: the first n leg adds unlimited
  current beside a current-limited main device. Fix: as above.
- Threshold from a DC sweep with `meas when v(out)=v(in)`: in one mismatch seed, one code read 116 mV off. Cause:
  ngspice fell into gmin stepping in the middle of the sweep, and the measure caught a false crossing. Fix: read the
  threshold as the .op of an amplifier with its input tied to its output, one .op per code, with no sweep and no
  .measure.
- First cut (main 3 n / 4 p fins, legs of 1-2 fins): 0.73 UI at ss. Cause: the nearest code left -3.8 mV of offset
  (about 3 ps of distortion per mV at ss), and the amplifier was slow. Fix: a larger main inverter with graded legs.
  5 n / 7 p gave 0.86 UI with 1 fF on the restore output.
- 5 n / 7 p with the wire loads of spice/rx_slice.sp (0.6 fF after the amplifier, 2 fF after the restore): 0.85 UI
  at ss, but 0.61 UI with those loads doubled. Cause: the 0.6 fF wire at the amplifier's output is as large as the
  node's own capacitance. Fix: 7 n / 10 p and a 6/4 restore: 0.73 UI doubled, 0.815 UI nominal.
- A restore of 2 p / 1 n fins gave 0.66 UI at ss with an earlier amplifier. Cause: too weak for the two INVx2 gates
  and the wire. Fix: 6/4 fins (the best worst case of four loads and offsets, 0.75 UI, against 0.68 for 4/3 and 0.72
  for 8/6).
- ngspice control-language traps:
  - `vector(n)` holds 0 .. n-1, not zeros; an unset check vector counted 3 false failures. Use `0*vector(n)`.
  - A `let` after an analysis puts the vector in that analysis's plot, and it is not found after the next analysis.
    Use `setplot const` before making results that must last.
  - Reading `x[0]` of a scalar fails ("indexing a scalar").
  - `$&name` does not take an index; copy the value to a scalar first.

## Not run

- The rx_trim bench (the threshold after the thermometer sweep against the reference, over 30 seeds) is not written
  here. The mismatch figures above come from scratch runs.
- The restore-referred threshold (the input at which the restore output crosses vdd/2) is not printed. The bench
  gives the amplifier's crossover, as in the paper's Section 4.
- Not run at all: the real rx_saff as load (two kit INVx2 stand in for it), the project's channel model (the lumped
  line stands in for it), the lane, noise, supply noise, and temperatures other than the three corners.
- Aggressor neighbours ran in scratch at ss only; wire_scale = 2 ran in scratch at the three corners.

## Open

- The lane's trim stops at the first code whose threshold lies above the reference, so up to one step of offset
  remains (at most 5.6 mV in the scratch mismatch run). At ss that code (code 5 at nominal) gave 0.82 UI at the
  restore output. A code 7 mV below gave 0.68 UI. The lane's eye row is at the flop input (at least 0.5 UI).
- Lowering the receiver's bias current later needs a different topology from a footer under this trimmed inverter,
  for example trim legs that act on the mirror. The ib port and its diode are in place for it.
- A limit row on rx_frontend_tran's eyecheck_fail (max 0) would keep the measurement's own checks in CI.
