# rx_amp: the receiver's inverter amplifier, its trim legs and its bias generator

Its home: this folder. `rx_amp.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its benches.
Benches: `rx_amp_tb_dc.sp` (block_rx_amp), `rx_amp_tb_frontend.sp` (block_rx_frontend) and `rx_amp_tb_sizes.sp`
(block_rx_sizes), plain ngspice decks, and `rx_amp_tb_bias.py` (block_rx_bias), which writes its own decks; all run
by `signoff sim signoff/halswing.toml BENCH --corner c`; the two transient decks serve rx_restore too
(rx_restore's own notes). The sign-off bench rx_trim trims it over mismatch seeds.
Levels: spice/rx_slice.sp (the data) and spice/rx_clock.sp (the clock's copy); both share the slice's iref.

From the receiver front end's notes (they keep the decks' shared traps): first-cut transistor
leaves on ASAP7 (schematic, pre-layout), lvt devices, l = 20n; every figure names its bench and corner.

## Ports and devices
| leaf | ports (in order) | devices |
|---|---|---|
| rx_amp | in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vref vdd vss | 44 transistors, 3 resistors, 42 capacitors (0.15 fF a net; 1 pF on each local rail, 50 fF on each bias gate) |

rx_amp is an inverter amplifier with six switched threshold-trim legs a side, after "Ultra-Low Swing CMOS
Transceiver for 2.5-D Integrated Systems", Section 4, Figs. 6 and 7, on local rails vdda and vssa whose header and
footer its bias generator sets from iref (see "Bias through ib" below).
- Main inverter: pmos_lvt 17 fins and nmos_lvt 12 fins, on vdda / vssa. The ratio puts the code-6 threshold at
  vdd/2 at tt; the size keeps the current at ss above the earlier self-biased cut's (10 n / 14 p).
- n leg i (gate c_i, 1 = on): an input nmos (gate in) from out to its node, then a switch nmos from there to vssa.
  Input/switch fins: c0 5/2, c1 4/2, c2 4/2, c3 2/1, c4 2/1, c5 1/1.
- p leg j (gate c(6+j), 0 = on): an input pmos (gate in) from out to its node, then a switch pmos from there to
  vdda. Input/switch fins: c6 1/1, c7 2/1, c8 2/1, c9 4/2, c10 5/2, c11 6/3.
- The legs switched at the two ends of the code range are the largest. This evens the steps and widens the range.
- Header: pmos_lvt 51 fins in parallel with 1.7 kohm, vdd to vdda; footer: nmos_lvt 36 fins in parallel with 1.7
  kohm, vssa to vss; 1 pF on each rail.
- Bias generator: the ib diode (4 fins, cascoded); a cascoded mirror of 3/4 of its current into vgp, the header's
  gate; a copy of the p half at 1/17 (pmos 3 fins in parallel with 28.9 kohm, a 1-fin input device) whose input is
  a replica inverter's threshold vr (1-fin devices, three in series a side); a complement pair (two 1-fin pmos in
  series, gate vgp, into two 1-fin nmos in series as a diode) giving vgn, the footer's gate.
- vref: the group's forwarded reference (spice/rx_vref.sp) enters at the left edge below ib and carries its 0.15 fF
  and no device: this bias sets the threshold from the cell's own supply, and none of the five cuts whose loops took
  vref is kept ("The forwarded reference" below).
- iref: 10 uA into the iref net shared by the two rx_amp (data and clock replica), about 5 uA each (the benches
  take it from benches/lib/iref.sp, iref_bench).

It is drawn in xschem with wires (tests/test_schematics.py holds it to its netlist case: the leaf with its bias
generator as at ae643b9 and the port vref; the netlist cases' notes). rx_amp: top to bottom vdd, the header with its resistor, the vdda
rail, the p devices (main at the left, the six p legs side by side, each a column: the code switch at vdda, its input
device below it towards out), out, the n devices (input device at out, the code switch at vssa below it), the vssa
rail, the footer with its resistor, vss; in enters at the left and runs to every input gate, out is one wire through
all the drains to the right edge; each code bit's label sits at its switch's gate, its port at the top (c6..c11) or
bottom (c0..c5) edge with its 0.15 fF; the bias generator below, left to right (replica, ib diode with the ib port
at the left edge, mirror, copy, complement), vgn wired to the footer and vgp up the left side to the header.

## Benches

Four block benches of signoff/halswing.toml (between "# -- block benches: rx_amp, rx_restore" and its end mark,
with rx_restore's own block_rx_restore), plain ngspice decks that signoff runs at the corner it is given: its header
supplies the models, temperature, vdd, res_scale, cap_scale and wire_scale (`--at wire_scale=2` doubles every wire
load), the leaves' netlists and the kit's own netlists of the inverters; no deck keeps a copy per corner, and none
uses .measure.

- block_rx_amp, `blocks/rx_amp/rx_amp_tb_dc.sp` (DC)
  - The data rx_amp (input from a source, own supply) into 0.554 fF, rx_restore and 0.924 fF; the clock replica's
    rx_amp on the same iref net (10 uA through the two diodes, as in spice/halswing_slice.sp), input tied to output.
  - The threshold of each code 0..12 is the replica's operating point (the input = output crossover), one .op per
    code; the gain is .tf of the data amplifier with its input at that threshold; the current is the replica's own
    supply current at its threshold.
  - The matched buffer rx_clkbuf that rx_restore drives in the slice is not in this deck: at DC its gates draw
    nothing, and with it the operating point at the threshold (amplifier, restore and the buffer's inverters all near
    their switching points) failed to converge at some codes.
  - Prints: vmid_mv, vth_code0_mv .. vth_code12_mv (minus vdd/2), range_lo_mv, range_hi_mv, lsb_min_mv, lsb_max_mv,
    lsb_mid_mv, code_at_mid, vth_mid_err_mv, idd_ua, idd_max_ua, idd_code0_ua .. idd_code12_ua (the cell's whole
    supply current at each code's threshold; iref comes from the bench's vdd), idd_iref_half_ua,
    idd_iref_double_ua, vth6_iref_half_mv, vth6_iref_double_mv (code 6 with the bench's iref at 5 and 20 uA for
    10), gain_vv, gain_min_vv.
  - Alternatives, clearly marked in the deck, each on its own nets: the earlier self-biased inverter (main 10 n /
    14 p, its legs, no bias generator): alt_self_idd_code{0,6,12}_ua, alt_self_vth_code{0,6,12}_mv; the same
    devices with a mirrored nmos footer of 4 or 12 fins under all n devices (two instances sharing 10 uA, then 20
    uA): alt_f4_*, alt_f12_*; 2+2-fin inverters of each flavour at their own threshold: alt_inv_lvt_*,
    alt_inv_rvt_*, alt_inv_slvt_*.
- block_rx_frontend, `blocks/rx_amp/rx_amp_tb_frontend.sp` (transient, 200 bits of PRBS7 at 8 Gb/s, 1 ps steps)
  - The line as the lane has it: the generated channel (three lines, `make channel`), a 150 fF bump at each end of
    each line. Each line is driven through a real source impedance with real edges: a PWL of its bits (15 ps edges)
    into a kit INVx2 and four kit INVx8, then 220 ohm to the near bump, which 120 ohm to each rail hold at vdd/2
    (about 50 ohm, about +-60 mV). Both neighbours carry their own PRBS7 and end in an rx_amp and rx_restore.
  - The receive half as spice/rx_slice.sp connects it, with its wire loads (from the floorplan): rxpad 5.148 fF,
    rx_amp (own supply), 0.554 fF, rx_restore, 0.924 fF, rx_clkbuf (the restore's real load), d 1.845 + 28.183 fF
    (the spine's replica), db nothing, two rx_saff clocked at 4 GHz (kit inverters) near the middle of the eye at
    d, q 1.107 fF and a kit INVx1 each. The clock replica's rx_amp shares iref and gives each
    code's threshold (input tied to output) before the transient, which runs at the code nearest vdd/2.
  - Prints: code_used, vth_used_mv, delay_ps, delay_rise_ps, delay_fall_ps, dcd_ps, eye_width_ui, jitter_pp_ps (at
    the restore output), d_delay_ps, d_dcd_ps, d_eye_width_ui, d_jitter_pp_ps (at the flop input d, through
    rx_clkbuf), flop_phase_ui, far_jitter_pp_ps, far_eye_width_ui (at rxpad), rx_swing_mv, rx_level_mv,
    edges_checked, edges_missing, idd_avg_ua, bits_simulated, eyecheck_fail.
- block_rx_sizes, `blocks/rx_amp/rx_amp_tb_sizes.sp` (transient, as block_rx_frontend)
  - Five receive halves on one line's rxpad, each with its own replica, iref and code nearest vdd/2: the design,
    and the alternatives (marked so in the deck) of rx_amp with its main inverter at 5 n / 7 p or 10 n / 14 p fins
    and of rx_restore at 3 n / 4 p or 6 n / 8 p fins. Each restore drives an rx_clkbuf with d's loads; two kit INVx1
    stand in for the flops' d inputs. The five amplifier inputs load rxpad more than in the slice, so the copies
    are compared with each other; block_rx_frontend gives the design's own figures.
  - Prints, per copy (d0_, a57_, a1014_, r43_, r86_): code, vth_mv, eye_ui, jpp_ps, delay_ps, dcd_ps, d_eye_ui,
    idd_ua; then edges_missing, bits_simulated, eyecheck_fail.
- block_rx_bias, `blocks/rx_amp/rx_amp_tb_bias.py` (DC, mismatch and one transient; three decks it writes itself,
  one ngspice run each, one thread)
  - The cells as block_rx_amp connects them: the data rx_amp and the clock replica (input tied to output) on one ib net
    fed by the bench's iref, each into 0.554 fF, rx_restore and 0.924 fF. The current is the replica's own supply
    current at its threshold (the whole cell), the threshold its operating point.
  - dc: one .op a point, codes 0..12 with iref at x1 and codes 0, 6, 12 with iref at x0.5 and x2.
  - seeds: the netlist with 15 mV/sqrt(fins) of threshold offset on every transistor as bench rx_trim draws it, seeds
    1..30, code 6 at iref x1.
  - startup: the supply ramped 0 to vdd in 20 ns through 10 ohm, iref, the code bits and the data input's vdd/2
    ramped with it, from uic; 400 ns at 0.1 ns steps.
  - Prints: idd_cC_xF_ua and ratio_cC_xF (code C = 0, 6, 12, iref times F = 0.5, 1, 2; the ratio is to k x F x
    iref_bench, k = 17 x 3/4 / 2 = 6.375, the present generator's intended ratio), ratio_min, ratio_max,
    ratio_span_pct, prop_half_pct and prop_double_pct (code 6: 100 x (idd(xF) / (F x idd(x1)) - 1)),
    code_spread_pct (codes 0, 6, 12 at x1), the thresholds vth_code0_mv .. vth_code12_mv, lsb_min_mv, lsb_max_mv,
    lsb_mid_mv, range_lo_mv, range_hi_mv, vth6_x0p5_mv, vth6_x2_mv; seed_idd_mean_ua, seed_idd_sigma_ua,
    seed_idd_min_ua, seed_idd_max_ua, seed_3sigma_pct, seed_span_pct, mismatch_samples; settle_ns (from the start of
    the ramp to the last time the current leaves 1 % of its end value), startup_final_ua, startup_op_ua (the operating
    point at code 6 with the supply behind the start-up's 10 ohm), startup_drift_pct.
  - It fails when a run fails, a value is missing or not finite, the seeds' currents repeat (the seed not in force),
    the current still drifts more than 0.2 % over the transient's last tenth, or the transient's end current is not
    startup_op_ua within 1 %. Its measurements have known-answer tests (tests/test_rx_bias.py).
  - The temperature ends are the same bench with `--at temp=0` at ss and `--at temp=100` at ff (the corners of the
    sign-off run ss at 100 C and ff at 0 C; the specification's range is 0 to 100 C).
- Self-check of the eye measurement (eyecheck_fail, must be 0) in both transient decks: the same control code also
  runs on signals whose answers are known:
  - a sine wave with a 30 ps delay;
  - a duty-cycle offset of +-10 ps, once of each sign (dcd -20 and +20 ps, eye 0.84 UI);
  - one group of late edges and one of early edges, in both orders (eye 0.80 UI);
  - a flat signal and a half-flat signal, which must read as missing edges and eye 0.
- The decks name the leaves (rx_amp, rx_restore, rx_clkbuf, rx_saff) and the kit inverters by name only; signoff
  supplies them (the kit's inverters with their pins in the kit's order VSS VDD A Y).

## Measured figures (transistors: schematic netlists, 0.15 fF per net, estimated wire loads)

The figures of this section are of the leaf's present circuit, measured before its port vref was added (the port
carries 0.15 fF and no device, so no figure here moves with it).

block_rx_amp (blocks/rx_amp/rx_amp_tb_dc.sp; `signoff sim` at the commit that gives rx_amp its bias generator, the
same cells at DC as the commit after it; the earlier self-biased cut is the deck's alternative alt_self):

| figure | tt | ss | ff |
|---|---|---|---|
| vdd/2 (mV) | 350.0 | 332.5 | 367.5 |
| threshold - vdd/2, codes 0 .. 12 (mV) | -19.3 -15.1 -10.9 -6.0 -3.3 -0.4 +1.6 +3.0 +5.3 +7.5 +11.5 +15.7 +20.5 | -16.3 -11.0 -5.8 +0.2 +3.5 +7.0 +9.4 +11.2 +13.9 +16.5 +21.3 +26.3 +32.2 | -18.5 -15.0 -11.4 -7.3 -5.0 -2.4 -0.7 +0.6 +2.7 +4.6 +8.2 +11.9 +16.0 |
| smallest / largest step (mV), monotonic | 1.5 / 4.8 | 1.8 / 5.9 | 1.3 / 4.1 |
| step about code 6, mean of 5-6 and 6-7 (mV) | 1.7 | 2.1 | 1.5 |
| code nearest vdd/2, its error (mV) | 5, -0.4 | 3, +0.2 | 7, +0.6 |
| current at threshold, code 6 (uA; against tt) | 61.5 | 57.5 (-6.5 %) | 64.4 (+4.7 %) |
| current at codes 0, 5, 7, 8, 12 (uA) | 75.0, 62.7, 62.4, 63.8, 73.4 | 71.0, 58.7, 58.4, 59.9, 70.0 | 73.5, 65.3, 65.0, 66.0, 72.4 |
| code 6 with iref at 5 / 20 uA for 10: current (uA); threshold - vdd/2 (mV) | 35.2 / 80.2; +1.6 / +1.7 | 34.2 / 60.1; +11.8 / +9.8 | 46.5 / 115.4; -3.0 / -1.8 |
| gain at threshold, code 6 (V/V; the lowest of all codes) | 29.1 | 23.9 | 29.5 |
| earlier self-biased cut (10 n / 14 p), code 6: current (uA), threshold - vdd/2 (mV) | 59.8, +0.1 | 45.6, +7.7 | 91.7, -2.9 |
| alternative 2+2-fin inverters at their threshold, gain (V/V) at current (uA): lvt / rvt / slvt | 27.1 at 10.0 / 38.6 at 3.5 / 17.0 at 19.5 | 23.1 at 7.6 / 34.7 at 3.1 / 14.2 at 13.9 | 25.3 at 15.5 / 35.6 at 5.6 / 16.2 at 28.9 |

The current is the cell's whole supply current (inverter, legs and bias generator; iref comes from the bench's own
vdd). At iref 5 uA the loop at ff runs out of range the other way: R1 and R2 alone then carry more than asked. At
20 uA the loop at ss is out of headroom. The threshold does not follow iref by more than 2.4 mV.

block_rx_frontend (blocks/rx_amp/rx_amp_tb_frontend.sp; `signoff sim` at the commit of rx_amp's 1 pF rails for the
design, at the commit before the bias generator for the earlier cut; 200 bits simulated, 91 edges compared, none
missing at the restore output, d or rxpad, eyecheck_fail = 0 in every run):

| figure | design tt | design ss | design ss, wires x2 | earlier cut ss | earlier cut ss, wires x2 |
|---|---|---|---|---|---|
| code used (nearest vdd/2), its threshold - vdd/2 (mV) | 5, -0.4 | 3, +0.2 | 3, +0.2 | 4, +0.2 | 4, +0.2 |
| eye width / jitter p-p at rxpad (UI / ps) | 0.894 / 13.2 | 0.738 / 32.7 | 0.737 / 32.8 | 0.739 / 32.7 | 0.737 / 32.8 |
| delay rxpad to restore output (ps); duty-cycle distortion (ps) | 30.1; -1.4 | 43.6; -1.0 | 58.5; -1.7 | 45.3; -0.0 | 61.1; -1.0 |
| eye width / jitter p-p at the restore output (UI / ps) | 0.866 / 16.8 | 0.694 / 38.3 | 0.649 / 43.9 | 0.700 / 37.5 | 0.650 / 43.8 |
| through rx_clkbuf to d (the flop input): delay (ps), dcd (ps), eye (UI) | 58.2, -3.5, 0.848 | 83.0, -3.9, 0.670 | 111.1, -5.1, 0.618 | 84.7, -2.8, 0.677 | 113.7, -4.3, 0.619 |
| mean rx_amp current under PRBS (uA) | 44.2 | 49.9 | 50.6 | 37.0 | 37.8 |

At ss the design's front end is 1.7 / 2.6 ps faster than the earlier cut's (wires as estimated / doubled) and its
eye at the restore output and at d within 0.007 UI of it: the larger inverter's speed is spent on the jitter that
the local rails' ripple adds (with 200 fF on each rail in place of 1 pF the restore output's eye at ss was 0.682 UI,
block_rx_frontend at the commit before). block_rx_frontend was not run at ff.

(The runs of block_rx_sizes below were made while rx_amp's main inverter was 7 n / 10 p, before its bias
generator; block_rx_sizes was not rerun since. They are the reason for the 10 n / 14 p size that the present 12 n /
17 p scales; its copies a57 and a710 are self-biased inverters of those sizes beside the design.)

block_rx_sizes (blocks/rx_amp/rx_amp_tb_sizes.sp): the design and the alternatives side by side on one line at ss (the
corner where the eye is narrowest), each at its own code nearest vdd/2; 200 bits, none missing, eyecheck_fail = 0.
The five amplifier inputs on rxpad make the line slower than in block_rx_frontend (the design's eye 0.590 here).

| copy | code, threshold - vdd/2 (mV) | eye at restore output (UI) | jitter p-p (ps) | delay (ps) | dcd (ps) | eye at d (UI) | amplifier current (uA) |
|---|---|---|---|---|---|---|---|
| design: main 7 n / 10 p, restore 4 n / 6 p | 4, -1.9 | 0.590 | 51.2 | 52.2 | -8.1 | 0.567 | 27.6 |
| main 5 n / 7 p (alternative) | 5, +1.8 | 0.633 | 45.9 | 63.0 | +5.7 | 0.615 | 19.0 |
| main 10 n / 14 p (alternative) | 4, +0.2 | 0.689 | 38.9 | 45.7 | -0.1 | 0.667 | 37.2 |
| restore 3 n / 4 p (alternative) | 4, -1.9 | 0.612 | 48.5 | 54.5 | -6.1 | 0.588 | 27.5 |
| restore 6 n / 8 p (alternative) | 4, -1.9 | 0.597 | 50.4 | 51.2 | -6.6 | 0.578 | 27.7 |

Each copy's residual offset at its nearest code sets the sign and much of the size of its duty-cycle distortion
(the design at -1.9 mV: -8.1 ps; the 5/7 copy at +1.8 mV: +5.7 ps; the 10/14 copy at +0.2 mV: -0.1 ps), and so
of its eye: at nominal wires this bench does not put the
design ahead of the 5 n / 7 p amplifier or of the 3 n / 4 p restore; the 10 n / 14 p amplifier, at the smallest
offset and 1.35 times the current, is the widest.
With every wire load doubled (`--at wire_scale=2`, ss; 200 bits, eyecheck_fail = 0, edges_missing = 5, all at the
5 n / 7 p copy's d), the same copies at the same codes:

| copy | eye at restore output (UI) | jitter p-p (ps) | delay (ps) | dcd (ps) | eye at d (UI) | amplifier current (uA) |
|---|---|---|---|---|---|---|
| design | 0.416 | 73.0 | 69.7 | -11.9 | 0.320 | 28.3 |
| main 5 n / 7 p | 0.140 | 107.5 | 82.1 | +4.0 | 0 (edges lost at d) | 19.6 |
| main 10 n / 14 p | 0.635 | 45.6 | 61.5 | -1.1 | 0.604 | 37.9 |
| restore 3 n / 4 p | 0.395 | 75.6 | 74.1 | -10.3 | 0.243 | 28.2 |
| restore 6 n / 8 p | 0.462 | 67.2 | 66.6 | -9.0 | 0.406 | 28.4 |

So with doubled wires at ss, on this line (four amplifier inputs heavier than the slice's), the design's eye at the
flop input is 0.320 UI; of these sizes only the 10 n / 14 p amplifier keeps it above 0.5 UI (0.604), at 1.34
times the design's current; 7 / 10 is well ahead of 5 / 7 there, and the larger restore helps. The leaves' sizes
are not changed here (see Open).

Mismatch (bench rx_trim, 30 fixed seeds a corner, delvtrand = agauss(0, 15 mV/sqrt(nfin), 1) on all 46 transistors
of rx_amp and rx_restore, the threshold trimmed against tx_rstring's vmid as the sequencer trims; `signoff sim` at
the commit of rx_amp's 1 pF rails, tt, ss and ff; at ff the commit before, on the same cells at DC, read the same):

| figure | tt | ss | ff |
|---|---|---|---|
| code-6 threshold - vmid: mean, sigma (mV) | +1.83, 3.69 | +9.48, 2.65 | -2.86, 4.48 |
| smallest / largest step over all seeds (mV); seeds not monotonic | 1.06 / 5.97; 0 | 1.43 / 6.92; 0 | 0.89 / 5.60; 0 |
| narrowest range of a seed, code 0 / code 12 - vmid (mV, from its per-seed lines) | -9.6 / +11.7 | -10.9 / +27.5 | -10.5 / -0.1 |
| threshold after the trim - vmid, over the seeds (mV) | -4.3 to -0.0 | -6.2 to +0.4 | -3.9 to +0.2 |
| kept codes | 2 to 8 | 2 to 4 | 2 to 11 |

The bias generator widens the spread of the code-6 threshold a little: before it, the seeds' code-6 thresholds lay
-4.9 to +4.9 / +2.7 to +12.7 / -7.9 to +1.8 mV from vmid (row rx_pretrim_offset, the CI form of .ci/run on 72895b0
that the README's table holds), here -5.4 to +8.4 / +5.1 to +13.6 / -14.3 to +6.4 mV. Mismatch in its copy, mirror
and replica moves the current (the cell's current at code 6 spreads by about 20 % over the seeds: scratch operating
points of 30 copies), and the current's change moves the rails' span and the threshold a little. At ff one seed's
code 12 lies 0.1 mV below vmid; its trim keeps code 12, 0.1 mV off.

## The threshold against the receiver's own supply (the model's budget between two chiplets)

The figures of this section are of the leaf's present circuit, measured before its port vref was added (the port
carries 0.15 fF and no device, so no figure here moves with it).

The model's block simulations (halswing/blocks.py, supply_dc_ac; bench model, `signoff sim` at tt, ss, ff in
/work/runs/budget/model_C on commit 2ccad8b; transistors) hold rx_amp at code 6 with its rx_restore load and iref / 2
on a supply of its own at vdd - 20, vdd, vdd + 20 mV: its threshold moves 0.523 / 0.475 / 0.500 mV a mV of its
supply at tt / ss / ff, the clock replica's the same. Against frequency (AC, its input held at the threshold through
50 ohm and the bump's 150 fF; 1 V on the supply over 1 V on the input at the output) the move is 0.50 mV/mV at 100
MHz and 0.22 / 0.24 / 0.16 at 1 GHz: the header and footer with 1 pF on each local rail filter only the fast part,
and over 10 MHz to 1 GHz its rms is 0.38 / 0.39 / 0.34 mV/mV. With the receiver chiplet's supply apart from the
transmitter's (whose vmid and level follow their own supply), 10 mV rms of supply noise moves the threshold by 3.4 to
3.9 mV rms against the line, which alone closes the model's eye at 1e-12 at tt and ss (the model's notes, the
section on the budget). The trip point of a trimmed inverter follows its rails; a threshold that follows the
transmitter's vmid would cancel it. Not changed here.

## The forwarded reference (vref)

The port vref (after ib) takes the transmitter's vmid as the group's rx_vref gives it (gates only, no DC current).
The aim: the threshold follows vref, not the receive die's own supply (at most 0.1 mV a mV of its own supply at DC
and as rms over 10 MHz to 1 GHz, within 0.1 mV a mV of the line's level against the transmitter's supply, the clock
receiver's crossing at most 0.2 ps a mV of either supply at ss), with rx_trim's rows met. It is not met: the leaf as
drawn keeps the bias of before (its threshold moves 0.52 mV a mV of its own supply at tt), with the port vref
carrying 0.15 fF and no device. Five cuts whose loops took vref were drawn and simulated (below, in the order tried;
the fourth and fifth in their own subsections); none is kept:
1. A copy for each rail (first cut): the supply aims met at tt and ss, the threshold's spread over 30 mismatch seeds
   18.4 mV sigma at tt (3.7 before), beyond the trim's range.
2. A replica of the code-6 inverter on the rails driving the footer (second cut): every supply aim met at tt, ss and
   ff and rx_trim's rows met at every corner (sigma 5.6 mV), but the main inverter carries about 34 of its 48 uA, the
   front end is slower (block_rx_frontend at ss with doubled wires: delay to d 122.1 ps and d's eye 0.559 UI, against
   111.1 ps and 0.618 UI for the leaf before vref; runs /work/runs/main/fe/scrb and fe/old), and in bench lane at ss
   (run /work/runs/main/lane_ss1, the cells of 165991b) the model's front-end fits did not hold (fit_fe_rise 6.61,
   fit_fe_fall 15.72 ps rms, over 6) and with doubled wires the clock path did not follow its input in the block
   simulations: the bench stops, and every lane row at ss goes unmeasured.
3. The second cut with more current and its variants (scratch netlists, `signoff sim` with the cell's netlist
   edited, transistors; this is where the time went):
   - the header's mirror at 4/4 of ib and the header 96 fins || 3.6 kohm (74.2 / 68.6 / 82.1 uA at code 6 at tt /
     ss / ff; block_rx_amp, /work/runs/main/v3/dc): the front end back near the leaf before vref (delay to d 116.3
     ps, d's eye 0.604 UI at ss with doubled wires, /work/runs/main/fe/scr2c), but the supply aims missed (own
     supply 0.008 / 0.076 / 0.022 mV/mV at DC, 0.118 / 0.212 / 0.200 rms; dvth/dvref 0.946 / 0.668 / 0.897), and bench
     lane at ss still stopped on the front-end fits (8.44 / 8.89 ps rms; with doubled wires the clock's fits too,
     /work/runs/main/v3/lane_ss);
   - the mirror at 4/4 with the header kept (64.5 / 62.9 / 65.1 uA; 0.137 / 0.154 / 0.068 rms, dvth/dvref 0.81 at ss;
     /work/runs/main/dcv/scrm): bench model at ss stopped on the same fits (9.00 / 8.09 ps rms,
     /work/runs/main/fit_scr);
   - that with 100 kohm between the replica's output and the footer's gate (the loop slowed to about 30 MHz): the fits
     further off (15.1 / 22.8 ps rms, /work/runs/main/fit_scr3); with 1 pF rails (8.3 / 12.2) and 1 pF rails with 2.7
     and 5 kohm (no fit / 32.0 ps rms), /work/runs/main/fit2_scr and fit2_scr3.
   - a replica on rails of its own (its own header 20 fins || 17 kohm and footer 34 fins || 64 kohm with 0.6 pF each,
     the main inverter's footer gate a copy of its output, the mirror at 4/4; 71.8 / 66.8 / 77.5 uA): 0.16 / 0.17 /
     0.14 mV/mV at DC, 0.13 / 0.16 / 0.07 rms, 0.61 / 0.55 / 0.65 of vref (block_rx_amp, /work/runs/try4/dc), and
     bench model at ss stopped on fit_fe_fall (32.6 ps rms; fit_fe_rise 5.5, /work/runs/try4/model_ss);
   - the footer's gate held by 2 pF in place of 50 fF (the on-rail replica of the second cut, and with the mirror at
     4/4): bench model at ss 11.6 / 29.0 and 9.6 / 16.5 ps rms on the front end's fits, five and six fits failed
     (/work/runs/try4/model_ss2 on the second cut's cells with that capacitor, /work/runs/try5/model_ss2).
The reference's start from power-up on the leaf as drawn (block_rx_bias at tt, transistors, run
/work/runs/main/bias_tt; bench_vref with its transmit supply ramped with the cell's own, 0 to vdd in 20 ns through
10 ohm): vref stays within 1 % of its end, 348.5 mV, from 28.5 ns on; the cell's current from 50.6 ns on (61.3 uA).

4. A replica of the whole code-6 cell at 1/3 on rails of its own driving the footers (fourth cut): at ss the footer
   and header sit fully on and the loop rests at its end (0.38 mV/mV at ss); with a weaker p side it reached 0.16 at
   ss but the front end at ss with doubled wires fell to 0.441 UI at d ("Fourth cut" below).
5. An analog leg pair whose series devices a 1/3 replica of the code-6 cell on rails of its own sets (fifth cut): the
   DC aim met at tt, ss and ff (0.076 / 0.084 / 0.066 mV/mV), rx_trim met with the threshold centred on vmid at every
   corner, the bounded budget's eye 0.581 / 0.184 / 0.181 UI; but bench lane at ff received no bit (the training put
   the clock line at a code the transistors could not align to) and at ss with doubled wires the flop-input eye was
   0.502 UI ("Fifth cut" below).

Analysis as recorded after the third cut: a loop that sets the rails from vref moves them with every edge's current,
so the front end's delay follows the pattern in a way that the model's charge fit does not carry. Read again edge by
edge (the design failures, "The receivers against the forwarded reference: what the failed front-end fits were"),
most of the failed fits' residual sat in the edge run's first two edges after the deck's start, where the cells on
those cuts' slower rails had not reached their operating state; without them the second cut's fits at ss were 4.75 /
5.56 ps rms and the replica on rails of its own 1.94 / 2.21 ps (over 6 with them). The fourth cut found the other
limit of a loop on the rails, headroom at ss; the fifth took the loop off the rails, met the DC aim and every fit,
and stopped at the lane: its training on the model put the clock at ff and the data at ss with doubled wires at codes
where the transistors did worse than the model said (the model 50 % wide of the lane at ss with doubled wires, as it
is already for the leaf before the loop: 44 %). What the fifth cut needs first is a model true at ss with doubled
wires and a training that does not pick such codes; its band rms (0.16 to 0.26) and the line's level against the
threshold (0.15 to 0.23, most of it the level moving more than vmid: 0.55 to 0.66 against 0.5) stay above 0.1 even
then. Pending row rx_reference holds this.

### Fifth cut (not kept): the threshold loop on an analog leg

Its schematic is blocks/rx_amp/rx_amp.sch at commit b1c9304 (with its netlist case, the trim fault's patch on it and
the shunt its decks needed); the runs below are of that netlist, in /work/runs/ref4 (not in the repository).

- The loop: an analog leg pair on the main inverter, n and p 24 / 24 fins, each an input device at out (gate in) in
  series with a control device at the rail (gate vc); raising vc strengthens the n leg and weakens the p leg, so the
  threshold falls. vc is the output of a threshold replica: the code-6 cell at 1/3 (6 p / 4 n at vref, its own
  analog legs 8 / 8 at vc) on rails of its own (a header of 17 fins || 5.1 kohm at vgp, a footer of 12 fins || 5.1
  kohm at vgn, 0.333 pF each: the main's rails at 1/3), with 30 fF on vc. A replica whose threshold lies above vref
  sees its input under the threshold, its output vc rises, and the legs pull the threshold down. The main's rails
  are those of the leaf before the loop, so the loop needs no headroom (the fourth cut's limit) and the front end's
  rails do not move with it.
- Why 24 / 24 and twice the trim legs' fins: with 12 / 12 and 18 / 18 the loop held 0.64 and 0.75 of vref at ss and
  0.139 and 0.102 mV/mV of the supply (scratch operating points); 24 / 24 held 0.80 and 0.084. The legs' conduction
  narrows the trim's steps: with the trim legs as before the range at ff was -13.3 / +10.7 mV about vmid and the
  model trained bit 11 at ff to 0.318 UI against its best 0.830 (bench model at ff, run g4_ff, 100 fF on vc), so the
  trim legs went to twice their fins (range -20.9 / +19.2 at ff). 30 fF on vc against 100: the band rms at ss 0.26
  against 0.37 (bench model at ss, runs h2_ss and h1_ss).

Its figures (transistors; the model's block simulations for the supply figures, the eye on the model):

| figure | tt | ss | ff |
|---|---|---|---|
| threshold - vdd/2, codes 0 / 6 / 12 (mV; block_rx_amp, run blk) | -23.9 / -1.6 / +22.9 | -27.5 / -0.7 / +29.4 | -20.9 / -1.5 / +19.2 |
| smallest / largest step (mV), monotonic; gain at code 6 (V/V) | 2.04 / 5.82; 31.2 | 2.51 / 7.25; 25.7 | 1.76 / 4.77; 31.7 |
| cell current at code 6 (uA; 61.5 / 57.5 / 64.4 before the loop) | 115.4 | 113.0 | 105.3 |
| threshold against its own supply, DC; band rms (mV/mV; bench model, run modelh2) | 0.076; 0.206 | 0.084; 0.261 | 0.066; 0.155 |
| threshold against vref (ref_follow) | 0.860 | 0.813 | 0.866 |
| the line's level less the threshold against the transmit supply (mV/mV) | 0.205 | 0.148 | 0.232 |
| the clock's sampling edge against the receive / transmit supply (ps/mV) | -0.103 / -0.128 | -0.242 / +0.280 | -0.103 / -0.155 |
| bounded budget's eye (UI; without the ripple) | 0.581 (0.694) | 0.184 (0.479) | 0.181 (0.705) |
| statistical eye at the trained codes (UI) | 0.742 | 0.511 | 0.749 |
| front end's fits, rise / fall (ps rms) | 0.47 / 0.55 | 1.73 / 1.53 | 0.60 / 0.33 |
| rx_trim: after the trim - vmid (mV); pre-trim mean, sigma (mV) (run trim) | -3.93 to +0.08; -0.04, 3.39 | -4.09 to +0.50; +0.56, 2.94 | -4.65 to -0.03; -0.00, 3.55 |
| the cell's current over 30 mismatch seeds: mean, sigma, min to max (uA; block_rx_bias, run blk) | 118.5, 32.1, 58.9 to 151.9 | 106.8, 13.5, 69.0 to 117.7 | 119.7, 41.1, 74.3 to 207.4 |
| start-up from the supply's ramp: the current within 1 % from (ns); vref (ns) | 54.0; 28.6 | 30.4; 32.2 | 35.4; 25.7 |

The trim fault (tests/faults/trim_leg_gate.patch as at b1c9304) was caught on it: 15 seeds outside +-15 mV at tt
and ff, the worst -34.2 mV (bench rx_trim, run trimbug). block_rx_frontend: the eye at d 0.845 UI at tt, 0.617 at ss
(the deck with the shunt, run fetry) and 0.546 at ss with doubled wires, against 0.618 for the leaf before the loop
on the same machine (runs fe2b and fe2_pre): the input's gates grew from 67 to 153 fins and its falling delay at ss
with doubled wires from 59.4 to 62.9 ps (duty-cycle distortion at d -11.3 against -5.1 ps).

Bench lane (runs lane_tt, lane_ss, lane_ff): at tt every row met (the flop-input eye 0.857 UI, 0.755 with doubled
wires; energy 34.8 fJ a bit against 29.8), at ss every row met (0.765 UI; 0.502 with doubled wires, model_width_agree
19.4 %), at ff with doubled wires every row met (0.900 UI), but at ff the lane's bit alignment failed and no bit was
checked (rows prbs_tt, prbs_corners and prbs_bits missed): the training on the model put group 0's clock line at tx
code 9, the only code of its window [9, 9] (the leaf before the loop: [5, 9], code 7), 33 mV above its receiver's
threshold. Two variants, each with bench lane at ss (runs lanea_ss, laneb_ss): the trim legs as before with 30 fF on
vc (the front end at d 0.626 UI at ss with doubled wires with 100 fF, run feg4_ss2): 0.415 UI with doubled wires and
model_width_agree 21.6 %; analog legs 18 / 18 with the trim legs at 1.5 times: 0.507 UI at ss and 27.1 %. In each the
training's codes, not the circuit alone, set the lane's eye: the same codes' eye on the model was 0.64 to 0.75 UI.

Not run on it: block_rx_sizes, rx_restore's benches and the other receive block benches, ss 0 C and ff 100 C, and
CI's form of .ci/run.

### Fourth cut (not kept): a replica of the whole cell drives the footers

A scratch netlist (the leaf before the loop with its complement pair replaced by the replica below; runs in
/work/runs/ref4: model_tt, model_ss, model_ff, m12_tt, m12_ss, m12_ff, fe12_ss2): the code-6 cell at 1/3 (6 p / 4 n at
vref, a header of 17 fins || 5.1 kohm at vgp, a footer of 12 fins || 5.1 kohm, 0.333 pF each), its output the gate of
its own footer and of the main's. At ss the threshold moved 0.38 mV a mV of its own supply and 0.13 of vref (tt 0.12 /
0.54, ff 0.025 / 0.87; bench model): the header and the footer sit fully on at ss (vdda 12 mV under vdd, vssa 11 mV
over vss; scratch operating points), and the cell's natural threshold there is +9.4 mV above vdd/2, which a footer
can raise but not lower. With the main p side at 12 fins (the natural threshold under vref) the loop reached 0.164 at
ss (0.055 at tt, 0.57 of vref at ss), but the front end at ss with doubled wires fell to 0.441 UI at d (delay 118.6 ps;
block_rx_frontend) against 0.618.

### Second cut (not kept): a replica of the code-6 inverter holds the rails

Its schematic is blocks/rx_amp/rx_amp.sch at commit 2d8a6c3 (the leaf of the run folders named below).

- The threshold loop: a replica of the main inverter at code 6 (at code 6 every leg is off, so the replica is the
  main pair alone, scaled: pmos 7 fins over nmos 6 fins, about 1/2.4 of 17 / 12), on the same rails vdda / vssa as
  the main inverter, its gates at vref, its output vgn wired straight to the footer's gate (108 fins, in parallel
  with 20 kohm). Polarity: a replica trip above vref leaves vref under its trip, its output rises, the footer
  pulls vssa down, the trip falls. The loop holds the replica's output where the footer carries the current, so the
  replica's trip sits at vref within (vgn - trip) / its gain (about 20 at ss 100 C, 30 at tt). The main inverter on
  the same rails switches at vref plus the two inverters' mismatch and the difference of their p:n ratios (7:6
  against 17:12, which puts code 6 1 to 3 mV above vref at tt and ss, a little under at ff).
- The header's loop is the first cut's p copy (6 fins || 57.8 kohm, a 2-fin input at vref, 3.75 uA from the ib
  mirror), with the ib diode's and the mirror's cascodes now self-cascodes (gates at ib, not vref: with vref there,
  rx_trim's seed 20 at ff found no operating point, "trouble with node ib", /work/runs/rxref2/trim_ff): it sets vgp and so the current through the header (64 fins || 5.4 kohm, scaled up from 51 fins ||
  6.8 kohm for the replica's current). It need not track vref: what is left of its error the replica loop takes out
  with vssa. The first cut's n copy and its 5 uA feed (N45..N50, R4) are removed.
- No error amplifier and no copy a rail: one loop with one small inverter, whose offset is the only one added.
- Why 7 p / 6 n (sigma against current): 15 mV / sqrt(fins) a device puts about 4.2 mV of sigma on the replica's
  trip and 2.8 mV on the main's (their own two devices each, half-weighted); the replica draws about 14 uA. rx_trim
  gives 5.63 / 5.56 / 5.63 mV (tt / ss / ff) of sigma for the code-6 threshold - vref over 30 seeds with it (the
  restore and the header's bias included). A 1/2 replica would cost about 4 uA more for about 0.4 mV less (estimate, not run).
- Why the footer is 108 fins: at ss the rails sit near the supply (vdda 0.61 V of 0.665, vssa 30 to 40 mV) with the
  footer in triode, where a move of vssa needs a move of vgn in proportion to the footer's overdrive, and that move
  over the replica's gain is the error of dvth/dvref: 0.84 to 0.88 at ss with 18 to 72 fins, 0.92 with 108 (scratch
  operating points, /work/runs/rxref2/scratch, C1, E1, F1). 20 kohm: the resistor takes little of the current
  change when vssa moves.
- Why the legs are wider: on rails that a loop and a current-setting header hold, a leg's current moves the rails
  and takes back part of its step; with the earlier legs code 12 lay at +13.6 (tt) and +10.5 mV (ff) above vref
  (scratch A1), under the +15 aimed at. The legs now: n c0 7/3, c1 6/3, c2 5/2, c3 3/1, c4 2/1, c5 1/1; p c6 1/1, c7
  2/1, c8 4/2, c9 6/3, c10 9/4, c11 11/5 (input/switch fins).
- Rails' resistors, capacitors: 5.4 / 20 kohm (above), 2 pF on each rail and vgp's 50 fF to vdd as in the first cut;
  vgn keeps its 50 fF to vss. The AC aim is met with them (below).

block_rx_amp (`signoff sim`, runs /work/runs/rxref2/dc4_tt, dc4_ss, dc4_ff on the cells of c631e3a; transistors;
code 6; vref from bench_vref on a fixed transmit supply, the replica's own supply moved; AC rms over a linear sweep
10 MHz..1 GHz):

| figure | tt | ss | ff |
|---|---|---|---|
| dvth / dvdd (own supply), DC (mV/mV) | -0.001 | +0.004 | -0.000 |
| the same, rms over 10 MHz..1 GHz; at 100 MHz | 0.065; 0.019 | 0.074; 0.068 | 0.045; 0.008 |
| dvth / dvref | 0.957 | 0.919 | 0.958 |
| threshold - vdd/2 (= vref here), codes 0 / 6 / 12 (mV) | -20.2 / +1.5 / +23.2 | -24.7 / +2.9 / +30.2 | -19.2 / -0.1 / +19.0 |
| smallest / largest step (mV), monotonic | 1.19 / 5.35 | 1.49 / 6.78 | 1.05 / 4.70 |
| gain at threshold, code 6 (V/V) | 33.1 | 26.7 | 33.1 |
| current at code 6 / the largest over the codes (uA) | 48.5 / 53.5 | 49.1 / 56.1 | 48.9 / 52.3 |
| code 6 with iref x0.5 / x2: current (uA); threshold - vdd/2 (mV) | 25.3 / 87.7; -0.3 / +4.3 | 26.6 / 74.6; -0.1 / +7.8 | 26.4 / 96.8; -1.6 / +2.1 |

The deck's operating points at ff needed a shunt: without one code 2's failed (/work/runs/rxref2/dc_ff, on d753113),
with 1 Tohm four codes' (dc_ff2); the deck now carries 10 Gohm from every node (dc3_ff and dc4_ff: all 13 codes ran).
The same cut with the cascodes' gates at vref (d753113's cells, dc3_*) read within 0.3 mV, 0.003 and 2 uA of these.

rx_trim (`signoff sim`, 30 seeds, 15 mV / sqrt(fins) on all 38 transistors of rx_amp and rx_restore; runs
/work/runs/rxref2/trim2_tt, trim2_ss, trim2_ff on the cells of c631e3a):

| figure | tt | ss | ff |
|---|---|---|---|
| threshold after the trim - vmid, over the seeds (mV); row rx_trim_offset (+-15) | -5.05 to +0.08, met | -5.58 to +0.57, met | -4.08 to +0.05, met |
| code-6 threshold - vmid: mean, sigma (mV); min to max | +0.86, 5.63; -9.8 to +12.0 | +2.33, 5.56; -8.6 to +13.4 | -0.73, 5.63; -11.3 to +10.2 |
| narrowest seed: the highest code 0 / the lowest code 12 - vmid (mV) | -12.2 / +9.5 | -16.5 / +16.0 | -11.0 / +5.5 |
| kept codes; trim failures; seeds not monotonic | 2 to 9; 0; 0 | 2 to 9; 0; 0 | 2 to 10; 0; 0 |
| smallest / largest step over all seeds (mV) | 0.86 / 6.57 | 1.18 / 8.00 | 0.70 / 5.76 |
| CPU (s) | 52 | 41 | 1953 |

At ff the seeds' DC sweeps went through gmin and source stepping at many points (seeds 5 to 8, 28 and 30 took
minutes each): the bench ran, but in 17 minutes of wall time at two slots. With the cascodes' gates at vref
(d753113's cells) the ff run stopped at seed 20 ("trouble with node ib", /work/runs/rxref2/trim_ff); at tt and ss
those cells gave sigma 5.75 / 5.68 mV and trimmed every seed within -5.4 to +0.4 mV (trim_tt, trim_ss).

Against the aims: (a) and (b) met at all three corners; (c) met (0.919 at ss the lowest); (d) met at tt, ss and ff;
(e) gain 26.7 V/V and more, 48.5 to 49.1 uA at code 6 (61.5 before vref, 48 in the first cut), every operating
point of block_rx_amp found (with the shunt). The pre-trim sigma (5.6 mV) is well down from the first cut's 18.4
and above the 3.7 mV before vref: the replica's own offset. The trim range about vref is narrowest at ff (-19.2 /
+19.0 mV nominal); there the seed furthest down keeps 5.5 mV of range above vmid.

Not run on this cut: block_rx_bias (its start-up transient and its seeds' current spread), block_rx_frontend and
block_rx_sizes (the eye with the main inverter's current now about 34 uA of the 48), the lane, ss 0 C and ff 100 C.

### First cut: a copy for each rail (history)

- The p copy's input (N38, 2 fins) has its gate at vref, so the copy holds its node (zp) at vref plus the input's
  source-gate voltage, and the main header (a scaled copy of the copy's header: 51 fins and 6.8 kohm against 6
  fins and 57.8 kohm, 8.5 : 1) holds vdda relative to vref, not to vdd.
- The complement pair is replaced by an n copy of the n half at 1/6 (footer copy N45 6 fins, gate vgn, in parallel
  with R4 40.8 kohm; input N46 2 fins, gate vref, drain vgn), fed 5 uA from ib (N47 4 fins with its cascode N48 into
  the pmos diode N49, 4 fins, and N50, 4 fins, into vgn): it holds vssa relative to vref. At code 6 all legs are
  off, so the copies scale the main 17 p / 12 n fins alone.
- The cascodes' gates (N28, N30, N48) are at vref; the replica inverter is removed (1.5 uA saved).
- Why the copies run at half the former current density (3.75 uA in 2 fins, 5 uA in 2 fins): with the rails
  regulated, the header and the footer need a drop at the lowest supply (ss, 0.645 V): at 3.75 uA a fin the p copy
  needed 0.34 V (tt), the whole half-supply, and the loop sat at its end (vdda 13 mV under vdd: 0.51 mV/mV against
  vdd in a scratch deck). So the main inverter carries about 34 uA at code 6 (was 55).
- R1, R2 6.8 kohm (was 1.7): at 1.7 kohm the resistors alone carried more than the loop asked at ff (the header
  off, 0.36 mV/mV there). vgp's 50 fF goes to vdd (the header keeps its gate-source voltage at high frequency, a
  current source there) and the rails' decoupling is 2 pF each (1 pF: 0.084 / 0.125 / 0.049 rms at tt / ss / ff).


Scratch decks (/work/runs/rxref/scratch, gen.py: the leaf as SPICE text, the replica on its own supply at vdd +-20
mV, vtx +-40 mV, the AC pair of the model's block simulations; transistors), code 6, move against the supply at DC,
then against vref, then the AC rms over 10 MHz..1 GHz (tt / ss / ff):
| attempt | dvth/dvdd | dvth/dvref | AC rms |
|---|---|---|---|
| p copy's gate to vref alone, complement kept (B) | 0.51 / - / - (tt) | 0.00 (tt) | 0.43 (tt) |
| suggested n copy, 1-fin copies at 3.75 / 5 uA (A) | 0.28 (tt) | 0.37 (tt) | 0.44 (tt) |
| 2-fin copies, 1.7 kohm (A2) | 0.14 / 0.18 / 0.36 | 0.71 / 0.65 / 0.31 | 0.21 / 0.22 / 0.18 |
| 3.4 kohm (E1) | -0.01 / 0.07 / -0.03 | 0.91 / 0.78 / 0.90 | 0.21 / 0.21 / 0.18 |
| + vgp's capacitor to vdd (E2) | same | same | 0.10 / 0.14 / 0.08 |
| + 6.8 kohm (E5) | -0.04 / 0.04 / -0.10 | 0.94 / 0.81 / 0.96 | 0.084 / 0.125 / 0.049 |
| + 2 pF rails (E6, drawn) | -0.04 / 0.04 / -0.10 | 0.94 / 0.81 / 0.96 | 0.046 / 0.075 / 0.027 |
| 4-fin copies at the same currents (E7) | 0.10 / 0.18 / -0.00 | 0.65 / 0.54 / 0.77 | 0.055 / 0.075 / 0.039 |

block_rx_amp on the drawn leaf (`signoff sim`, /work/runs/rxref/dc_tt and dc_ss at commit af05c53's cells;
transistors; its AC rms over a linear sweep): tt / ss
- dvth_dvdd_mv_per_mv -0.038 / +0.041; dvth_dvdd_ac_rms 0.046 / 0.068; dvth_dvref 0.94 / 0.81 (ss misses 0.9).
- threshold - vref, codes 0 / 6 / 12: -20.8 / -2.2 / +12.9 (tt), -24.4 / +1.2 / +18.4 mV (ss): the range above vref
  misses +15 at tt; steps 1.19 to 4.33 / 1.37 to 5.92 mV, monotonic; gain at code 6 32.7 / 27.0 V/V.
- current at code 6 48.1 / 47.9 uA (61.5 / 57.5 before); with iref x0.5 / x2: 25.1 / 86.6 (tt), 25.5 / 71.9 uA (ss).
- ff: the run's operating points fell into gmin and source stepping and it had not ended when this was written
  (scratch E6 at ff: code 6 at -9.1 mV, -0.10 mV/mV, 0.96, 0.027 rms).
block_rx_bias at tt (/work/runs/rxref/bias_tt): 30 seeds, the code-6 threshold - vref mean -4.1, sigma 18.4 mV
(-38.1 to +29.5): far outside the aim of about 5 mV and the trim's range. Start-up (supply, vtx and iref ramped in
20 ns): the current settles within 1 % in 74.5 ns, vref in 67.5 ns (348.7 mV).

Design failure met: the copies set each rail against vref on their own, so each copy's offset (2-fin inputs,
10.6 mV; their headers, the mirrors and the n copy's pmos feed) reaches the threshold at about half its size, and
nothing cancels it (the complement pair it replaces moved both rails together). Fix not found in the time: larger
copies cost current at this density (the 4-fin copies also tracked vref worse, E7); a route is one copy of the
whole inverter (p and n in series, input at vref) whose output a loop holds at vref, so that a single loop sets
the split. bench rx_trim was not run on it (its deck then instantiated rx_amp without vref).

## Bias through ib

The figures of this section are of the leaf's present circuit, measured before its port vref was added (the port
carries 0.15 fF and no device, so no figure here moves with it).

The specification plans to lower the receiver's bias current later, so iref sets the amplifier's current: each
rx_amp's bias generator takes its share of the bench's iref (about 5 uA of 10) and holds the amplifier's current at
17 x 3/4 of it at the copy's operating point, whatever the corner (61.5 / 57.5 / 64.4 uA at code 6, block_rx_amp,
the cell's whole supply current; 59.8 / 45.6 / 91.7 uA for the earlier self-biased cut).

How, and why so:
- A saturated source in series with one side fixes that side's current: the other side's legs then set the
  threshold alone and that side's legs do nothing (block_rx_amp's alternative alt_f4 / alt_f12, a mirrored footer
  under the earlier cut's n devices: n steps 0.21 to 0.33 mV at 1:4, code 0 72 / 77 / 87 mV above vdd/2). So the
  inverter and its legs sit on local rails through a header and a footer that are not current sources: each a
  transistor whose gate the loop sets, in parallel with 1.7 kohm.
- The header's gate vgp comes from a copy of the p half at 1/17 (its header 3 fins in parallel with 28.9 kohm, its
  input device 1 fin): a cascoded mirror of ib pulls 3.75 uA out of vgp, and vgp settles where the copy carries
  that. The copy's input is vr, the threshold of a small replica inverter (1-fin devices, three in series a side),
  whose drift over the corners follows the main inverter's (scratch ops: +6.5 / -4.5 mV from tt to ss / ff for the
  replica, +7.6 / -3.0 mV for a 10 n / 14 p inverter), so the copy holds the p half at the same point of its curve at
  every corner. vdd/2 from a divider in place of vr left the current at the code-6 threshold 13 % lower at ss.
- The footer's gate vgn is the header's complement (two 1-fin pmos in series, gate vgp, into two 1-fin nmos in
  series as a diode): as the loop weakens the header, it weakens the footer too, so that the threshold at code 6
  stays near vdd/2 (+1.6 / +9.4 / -0.7 mV) and both trims keep working (ranges -19 / +21, -16 / +32, -19 / +16 mV).
- The resistors carry about half of the current at ff (R1 29 of 58 uA), where the loop nearly turns the
  transistors off (vgp 0.47 V, vgn 0.25 V): there a transistor alone is near its threshold and its drop follows
  a gate error one for one, which made the code-6 threshold's spread over 30 mismatch seeds 29 mV at ff (scratch
  op copies; 5.0 mV with the resistors). At ss the loop turns the transistors on (vgp 0.15 V); the header and the
  footer then drop 12 and 13 mV.
- The mirror is cascoded (by vr) because its drain is vgp, which moves from 0.15 to 0.47 V over the corners: a plain
  mirror's current moved by -9 / +7 % at ss / ff (scratch ops, at 10 n / 14 p).
- Under the uic starts of the lane, the level copies and the edge run the bias generator's nodes take their
  operating point from halswing/lane.py's receive_states; without it the footer's gate was still settling 6 ns into
  a scratch transient at ss, with it the current is within 1 % of its operating point from 0.5 ns on.

Its cost: the bias generator draws 1.5 (replica) + 3.75 (copy) + 1.0 (complement) uA at tt besides the inverter,
and iref's 5 uA; at tt the data amplifier's mean current under PRBS7 is 44.2 uA (block_rx_frontend), 3.9 fJ a
bit at 8 Gb/s and 0.7 V.

## The current against iref (block_rx_bias)

The figures of this section are of the leaf's present circuit, measured before its port vref was added (the port
carries 0.15 fF and no device, so no figure here moves with it).

The aim: rx_amp's current (data and clock copies alike) at k x iref within +-10 % at tt, ss and ff, at ss 0 C and
ff 100 C, at codes 0, 6 and 12, proportional to iref from half to twice its value within +-10 %, and over mismatch
within +-10 % at 3 sigma, with the trim's range and steps and the amplifier's gain and speed kept. None of it is met
yet; the leaf is unchanged.

The present generator (transistors; block_rx_bias, `signoff sim` at 08d78b3, the cells of the main line; ss0 and
ff100 are `--corner ss --at temp=0` and `--corner ff --at temp=100`). Current in uA (whole cell), in brackets its
ratio to k x iref with k = 6.375 (63.75 uA at iref_bench = 10 uA):

| code, iref | tt | ss | ff | ss 0 C | ff 100 C |
|---|---|---|---|---|---|
| 0, x0.5 | 40.6 (1.27) | 39.9 (1.25) | 53.0 (1.66) | 37.9 (1.19) | 68.1 (2.14) |
| 6, x0.5 | 35.2 (1.10) | 34.2 (1.07) | 46.5 (1.46) | 30.9 (0.97) | 59.8 (1.88) |
| 12, x0.5 | 40.1 (1.26) | 39.7 (1.24) | 52.3 (1.64) | 37.3 (1.17) | 67.5 (2.12) |
| 0, x1 | 75.0 (1.18) | 71.0 (1.11) | 73.5 (1.15) | 55.6 (0.87) | 81.3 (1.28) |
| 6, x1 | 61.5 (0.96) | 57.5 (0.90) | 64.4 (1.01) | 44.8 (0.70) | 71.6 (1.12) |
| 12, x1 | 73.4 (1.15) | 70.0 (1.10) | 72.4 (1.14) | 54.5 (0.85) | 80.5 (1.26) |
| 0, x2 | 98.9 (0.78) | 74.2 (0.58) | 141.9 (1.11) | 56.2 (0.44) | 147.9 (1.16) |
| 6, x2 | 80.2 (0.63) | 60.1 (0.47) | 115.4 (0.90) | 45.3 (0.36) | 121.5 (0.95) |
| 12, x2 | 96.2 (0.75) | 73.1 (0.57) | 136.8 (1.07) | 55.1 (0.43) | 143.9 (1.13) |
| code 6 against F x its x1 current, x0.5 / x2 (%) | +14.6 / -34.8 | +18.9 / -47.7 | +44.5 / -10.4 | +38.1 / -49.4 | +67.2 / -15.1 |
| codes 0, 6, 12 at x1: max / min - 1 (%) | 21.9 | 23.5 | 14.2 | 24.1 | 13.6 |
| threshold - vdd/2 at codes 0 / 6 / 12 (mV) | -19.3 / +1.6 / +20.5 | -16.3 / +9.4 / +32.2 | -18.5 / -0.7 / +16.0 | -16.2 / +2.6 / +19.3 | -16.2 / +7.0 / +28.2 |
| smallest / largest step (mV) | 1.47 / 4.83 | 1.75 / 5.94 | 1.32 / 4.13 | 1.28 / 4.35 | 1.68 / 5.36 |
| code 6 over 30 seeds: mean, sigma, min to max (uA) | 60.0, 11.0, 39.9 to 79.7 | 54.9, 4.1, 44.4 to 60.6 | 64.2, 12.7, 46.1 to 88.2 | 44.3, 2.1, 39.7 to 48.0 | 72.0, 7.7, 60.5 to 88.5 |
| 3 sigma / mean (%) | 55.0 | 22.3 | 59.3 | 14.3 | 32.0 |
| start-up: settled within 1 % (ns from the ramp's start) | 50.3 | 28.6 | 35.1 | 21.1 | 37.8 |

So the present generator misses every +-10 % aim but the start-up (the 20 ns ramp, no hang): the current at code 6
and x1 spans 44.8 to 71.6 uA over the five points; at x2 it stops at the supply's limit at ss and ss 0 C; at x0.5
the resistors R1 and R2 hold it up at ff; codes 0 and 12 draw 14 to 24 % more than code 6; and the mismatch of its
1-fin copy, replica and complement spreads it by 55 % (3 sigma) at tt and 59 % at ff, far more than the 20 % read
from scratch copies before.

Two limits that any bias of this inverter meets (transistors; scratch operating points of the 17 p / 12 n main
inverter alone, input tied to output, on ideal rails d above vss and d below vdd, ngspice on the kit's models):

| corner | current at d = 0 / 20 / 40 / 60 / 80 / 100 mV (uA) |
|---|---|
| tt 25 C, 0.70 V | 72.2 / 54.5 / 39.4 / 27.1 / 17.6 / 10.6 |
| ss 100 C, 0.665 V | 55.0 / 43.0 / 32.7 / 23.9 / 16.9 / 11.4 |
| ss 0 C, 0.665 V | 37.9 / 26.3 / 17.1 / 10.4 / 5.8 / 3.0 |
| ff 0 C, 0.735 V | 110.6 / 84.5 / 62.0 / 43.1 / 28.2 / 17.2 |
| ff 100 C, 0.735 V | 134.7 / 110.7 / 89.0 / 69.6 / 52.9 / 38.9 |

- Headroom: at ss 0 C the inverter carries 37.9 uA with its rails at the supply, nothing left for a header or a
  footer. A current of k x iref that holds at twice iref there must be at most about 37.9 / 2.2 = 17 uA at iref x1
  for this inverter (against 55 uA at tt today), or the inverter must be about three times larger for today's
  current (its input capacitance and legs with it). At x1 alone it must stay under about 35 uA. Either costs the
  speed at tt that the aim keeps; the aim at ss 0 C with iref x2 is not reachable at today's size and speed.
- Mismatch: the same inverter alone on ideal rails, with 15 mV/sqrt(fins) on its two devices, 30 seeds (seeds 1..30):
  sigma 3.9 % of 71.4 uA at tt with d = 0 (3 sigma 11.7 %), 4.5 % at d = 20 mV, 5.2 % at d = 40 mV; 3.9 % at ss
  100 C (d = 20 mV), 5.1 % at ss 0 C (d = 0), 5.9 % at ff 0 C (d = 60 mV), 4.9 % at ff 100 C (d = 100 mV). A bias
  that sets the rails from a copy, however exact, leaves this spread of the inverter's own: 3 sigma 12 to 18 %, over
  the +-10 % aim. Only a loop that senses the inverter's own current (a drop in series with it, compared with a
  copy of iref) removes it, and that drop is headroom again (above).

Tries toward a bias that follows iref (transistors; scratch netlists, not kept: block_rx_bias run on each through
$SIGNOFF_HEADER of the runs above, ratios to the intended k = 4.77, that is 30 uA of inverter and 17.7 uA of
generator for iref_bench = 10 uA):
- Two loops that hold the inverter's trip point at vdd/2 from a divider: the main inverter 16 p / 12 n on a
  48-fin header (gate vgp) and a 36-fin footer (gate vgn), no resistors; a quarter copy of each half (header copy 12
  fins into a 4-fin pmos with its gate at the divider's vdd/2, footer copy 9 fins under a 3-fin nmos the same), each
  copy's drain the loop node of its own gate, forced to 7.5 uA by mirrors of ib. At code 6 and x1 the current was
  54.4 / 52.8 / 57.2 / 47.5 / 60.2 uA (tt, ss, ff, ss 0 C, ff 100 C; ratio 1.00 to 1.26), proportional within +5.7 to
  +12.3 % at x0.5 but -7 to -41 % at x2 (the supply's limit at ss and ss 0 C), codes 0 to 12 within 2.6 to 17.6 %;
  but the code-6 threshold moved to -16.7 mV at ff and -28.5 mV at ff 100 C (-43 and -59 mV at x0.5), which takes
  vmid out of the trim's range there, and 30 seeds spread the current by 46 to 78 % (3 sigma): the quarter copies
  are small. Cause of the threshold's move: each copy's drain sits at its loop node (vgp 0.25 to 0.56 V, vgn 0.2 to
  0.4 V) and not at the trip point, so at ff, where the loop weakens the header, the copies' drain-source voltages
  differ from the inverter's by 0.1 to 0.2 V and the copies no longer stand for it. A cascode of each copy with its
  gate on a divider tap (0.1 and 0.6 of vdd) did not help: at ff vgp lies above the trip point, leaving the copy
  and its cascode 0.13 V between them.
- The same copies diode-connected (gate and drain together) and two five-transistor amplifiers holding each copy's
  drain at the divider's vdd/2 by its gate: worse, the code-6 threshold -47 mV at ff 100 C and no operating point at
  ff. The amplifiers' own gain (one stage of 20 nm fins at 0.7 V) leaves their inputs 26 mV apart at ff 100 C.

## Third attempt: a replica of the amplifier in the loop (block_rx_bias on a scratch netlist; not kept)

A bias whose loop holds a quarter-size replica of the amplifier at its trip point at a current set by iref, with the
main amplifier's rails slaved to the replica's. It ran as a scratch netlist written as SPICE text (53 transistors, 2
resistors), not as a drawn leaf: the leaf, its reference netlist and the benches are unchanged, and no figure above
comes from it. Transistors throughout: the kit's models at each corner through a header equal to signoff's (models,
temperature, vdd, res_scale and cap_scale), the rx_restore of the main line.

The topology (sizes in fins, l = 20n, lvt unless said):
- Main inverter pmos 16 / nmos 12 (16 for 17, so that the replica is an exact quarter), the twelve legs unchanged, on
  vdda and vssa (1 pF each); header pmos 48 (gate vgp) and footer nmos 36 (gate vgn), no resistors: the loops set
  the rails, so the 1.7 kohm floor is not needed.
- Replica: pmos 4 / nmos 3, input tied to output (its node vtr, its threshold), its p source on its own rail vddr, its
  n source on the main vssa: one footer carries both, so no footer copy can mismatch. It has no trim legs, that is,
  it sits at code 6 (all legs off). With legs at the amplifier's code, loop 1 below would hold its trip point at
  vdd/2 at every code, and the amplifier on its rails with it: the trim would move nothing.
- Reference current: the ib diode a self-cascode of two 8-fin nmos (both gates at ib), a 2-fin self-cascode copy
  that sinks a quarter of the cell's ib (1.25 uA at iref_bench) from node x, which a 3-fin pmos (gate pg) feeds; a
  10-fin pmos on the same gate feeds vddr. Loop 3: an amplifier holds x at vddr through pg, so the two pmos see the
  same gate and drain voltages and the replica carries 10/3 of the copy's current (4.2 uA) even in triode, with as
  little as 40 mV across it at twice iref (scratch operating points). k is that one ratio, 10 fins: k = 3.0 (30.1
  uA at code 6 and iref_bench = 10 uA at tt, the whole cell).
- Loop 1: an amplifier (pmos slvt 8-fin input pair, 2-fin nmos mirror load, so that its balanced output sits at an
  nmos gate voltage near the footer's) drives vgn until vtr equals vref, the middle of two 1 Mohm resistors.
- Loop 2: an amplifier (nmos 8-fin pair, 2-fin pmos mirror) drives vgp until vdda equals vddr. Then the main
  amplifier sees the replica's rails: at code 6 its current is four times the replica's and its threshold the
  replica's, to their mismatch.
- The three amplifiers are one-stage, 0.6 uA tails from 1-fin copies of ib.

Figures: block_rx_bias's own script (blocks/rx_amp/rx_amp_tb_bias.py, its three decks) with $SIGNOFF_NETLIST the
scratch netlist; at ss the bench itself (it ran through); at tt, ff, ss 0 C and ff 100 C a copy of its loop that
counts a run without an operating point and goes on (the bench stops at the first). Current in uA (the cell's whole
supply current at its threshold), in brackets its ratio to k x F x iref_bench with k = 3.0; "failed": no operating
point.

| code, iref | tt | ss | ff | ss 0 C | ff 100 C |
|---|---|---|---|---|---|
| 0, x0.5 | 19.2 (1.28) | 18.8 (1.26) | failed | 18.3 (1.22) | 20.0 (1.33) |
| 6, x0.5 | 15.4 (1.03) | 15.2 (1.01) | 15.7 (1.05) | 15.1 (1.00) | 15.9 (1.06) |
| 12, x0.5 | 19.1 (1.27) | 18.8 (1.26) | 19.6 (1.31) | 18.2 (1.22) | 19.8 (1.32) |
| 0, x1 | 36.2 (1.21) | 35.7 (1.19) | failed | 30.9 (1.03) | 38.1 (1.27) |
| 6, x1 | 30.1 (1.00) | 29.8 (0.99) | 30.6 (1.02) | 26.6 (0.89) | 30.8 (1.03) |
| 12, x1 | 36.1 (1.20) | 35.8 (1.19) | 37.2 (1.24) | 30.8 (1.03) | 38.0 (1.27) |
| 0, x2 | 59.5 (0.99) | 55.9 (0.93) | 67.7 (1.13) | 44.0 (0.73) | 72.4 (1.21) |
| 6, x2 | 51.8 (0.86) | 48.8 (0.81) | 58.1 (0.97) | 38.9 (0.65) | 60.4 (1.01) |
| 12, x2 | 59.3 (0.99) | 56.0 (0.93) | 67.2 (1.12) | 43.9 (0.73) | 72.2 (1.20) |
| code 6 against F x its x1 current, x0.5 / x2 (%) | +2.5 / -13.9 | +2.0 / -18.2 | +3.0 / -4.9 | +13.3 / -26.8 | +3.1 / -1.9 |
| codes 0, 6, 12 at x1: max / min - 1 (%) | 20.3 | 20.1 | not run (code 0 failed) | 16.2 | 23.7 |
| threshold - vdd/2 at codes 0 / 6 / 12 (mV) | -18.4 / -0.1 / +12.8 | -21.8 / +0.5 / +16.8 | failed / +0.4 / +12.8 | -21.8 / -3.0 / +7.6 | -18.0 / +1.1 / +17.9 |
| threshold - vdd/2 at code 6, x0.5 / x2 (mV) | +0.7 / -3.8 | +1.1 / -2.3 | +0.7 / -2.8 | -0.1 / -3.1 | +0.9 / +0.7 |
| smallest / largest step (mV) | 1.00 / 4.24 | 1.27 / 5.18 | codes 0 to 4 failed | 0.82 / 4.37 | 1.27 / 4.45 |
| code 6 over 30 seeds: runs with an operating point | 26 (not 4, 10, 11, 13) | 30 | 2 of the first 7 (stopped there) | 28 (not 15, 25) | 30 |
| current over those seeds: mean, sigma, min to max (uA) | 30.7, 6.4, 16.3 to 41.3 | 29.9, 5.1, 18.2 to 38.0 | not run | 25.5, 5.3, 15.4 to 37.2 | 33.0, 8.5, 18.0 to 54.6 |
| 3 sigma / mean (%) | 62.9 | 51.6 | not run | 62.5 | 77.6 |
| code-6 threshold - vmid over those seeds: sigma, min to max (mV) | 22.1, -20.0 to +61.3 | 22.1, -36.0 to +61.8 | not run | 21.3, -21.3 to +59.6 | 24.9, -38.8 to +64.9 |
| start-up: settled within 1 % (ns from the ramp's start) | 130.2 | 102.1 | not run | 54.5 | stopped (time step too small at 34 ns) |

block_rx_amp's deck (blocks/rx_amp/rx_amp_tb_dc.sp) on the same netlist at tt: code 6 at -0.09 mV, the range -18.4 /
+12.8 mV, steps 1.00 to 4.23 mV, the gain at code 6 36.2 V/V (29.1 on the main line's leaf), 30.1 uA.

What it meets and misses, against the aims of "The current against iref":
- Meets: the code-6 current at x1 within 0.99 to 1.03 of k x iref at tt, ss, ff and ff 100 C; proportional at half
  iref within +2.0 to +3.1 % there; at twice iref within -1.9 / -4.9 % at ff 100 C and ff; the code-6 threshold within
  3.8 mV of vdd/2 at every corner and both ends of iref (the loop holds the replica's trip point at the divider);
  the start-up settles in 54 to 130 ns where it ran. The gain at tt rises to 36.2 V/V at half the current.
- Misses: at ss 0 C the current is 0.89 of k x iref (x1), +13.3 % at half iref and -26.8 % at twice (the supply's
  limit, as foreseen: 38.9 uA where the aim of k x iref at twice iref asks 60, with the inverter unchanged); at tt and ss -13.9 and -18.2 % at
  twice iref (the rails then near the supply); codes 0 and 12 draw 16 to 24 % more than code 6, because the
  replica sits at code 6 and the legs change the amplifier's current on rails that the loops hold; over mismatch the
  current spreads 52 to 78 % (3 sigma) and the code-6 threshold 21 to 25 mV (sigma), far outside the trim's range
  (-18.4 / +12.8 mV at tt); and there is no operating point at some points and seeds at ff, tt and ss 0 C.
- Why the threshold spreads (single seeds' operating points at tt): seed 9, vdda 23 mV under vddr and vtr 5.5 mV
  under vref; seed 5, vtr 59 mV over vref and x 56 mV under vddr. The one-stage amplifiers (a gain of the order of
  15 for one stage of 20 nm devices, an estimate; their 8-fin pairs 5.3 mV sigma a device, their 1- and 2-fin loads
  15 and 10.6 mV) leave errors of tens of mV, and the replica's own offset (7 fins) reaches the amplifier's
  threshold one for one.
- Why the current spreads: the copies that set it are small and in weak inversion (the 2-fin copy of ib, the 3-
  and 10-fin pmos pair, the two cells' 8-fin diodes that split iref), plus the inverter's own 12 to 18 %.
- Operating points: in the deck of block_rx_bias (both rx_amp with their rx_restore) the first .op at ff and 6 of
  19 points failed ("timestep too small, trouble with node ib" after gmin and source stepping). A shorter deck of
  the same cells (both rx_amp, both rx_restore, no wire loads, one .op) found the point at ff, and the same short
  deck of an earlier variant failed with both restores and ran with either alone: whether ngspice's stepping finds
  the point depends on its path, with the loops and the two restores at their high-gain points together.

Variants tried on the way (scratch operating points, not kept):
- Loop 1's amplifier with a pmos mirror load (balanced output about 0.45 V where the footer needs 0.25): vtr 17 mV
  under vref at tt.
- Two-stage amplifiers (Miller 0.2 to 1 pF) in all three loops: vtr at vref within 0.5 mV and x at vddr within 3 mV,
  but no operating point at ff at 6 to 10 of 19 points, nor at two of the three half-iref points at tt; from uic
  at ff the loops had not settled after 1 us.
- The replica's source a plain pmos mirror of a diode (no loop 3): out of saturation with 80 mV across it, 4.12 uA
  of 5.39 at tt and 6.29 of 10.38 at twice iref. The nmos copy of ib without a cascode: 1.47 uA for 1.25 at ss
  (its drain at 0.6 V, the diode's at 0.25 V). Cascodes with their gates at vref: "trouble with node ib" wherever
  vref is low (source stepping, the ramp); self-cascodes (both gates at ib) ran at ss 0 C where those failed.
- Loop 2 dropped, the main header on the replica header's gate pg: the current flat over the codes (29.9 to 31.4 uA at
  tt) but the p legs dead (codes 6 to 12 within 3.1 mV): a header at a set gate is a current source again.
- 20 kohm across the header and the footer, 1 pF on ib, node sets in the cell, rshunt, gmin and itl options: none
  gave an operating point at every point at ff.

rx_trim at tt on the same netlist (the bench's own per-seed code, benches/rx_trim.py, two seeds at a time; a seed
without an operating point counted and passed over, where the bench stops): 22 of 30 seeds ran (seeds 2, 4, 6, 9,
11, 13, 16 and 20 found no operating point, with each of the bench's shunts); of those, 3 found no code (seeds 1,
15 and 25: even code 0's threshold lies above vmid, at +3.3, +19.1 and +1.4 mV), and the threshold after the trim
lies -9.3 to +19.1 mV from vmid, where row rx_trim_offset asks +-15; the code-6 threshold before the trim -23.5 to
+41.5 mV from vmid (sigma 14.5 mV; 3.7 mV on the main line's leaf). The row is missed.

Larger devices for the offsets (one more scratch netlist, block_rx_bias's decks at tt): the replica at 8 p / 6 n (a
half-size copy, fed 8.4 uA by a 20-fin pmos), the amplifiers' input pairs at 32 fins and their mirror loads at 16.
All 30 seeds found an operating point; over them the code-6 threshold spread sigma 8.8 mV (-12.7 to +18.9 mV; 22.1
with the smaller devices) and the current 3 sigma 51.1 % (mean 29.8 uA). The code-6 current 29.5 uA at x1, 16.4 at
x0.5 (+11.2 %), 48.1 at x2 (-18.6 %); codes 0 and 12 draw 15.2 % more than code 6; the code-6 threshold -3.6 mV,
the range -21.7 / +7.8 mV about vdd/2; start-up settled in 90.6 ns. At ss 0 C (the same decks) one point (code 6
at half iref) and 6 of 30 seeds found no operating point; over the other 24 seeds the threshold spread sigma 8.2 mV
and the current 3 sigma 43.7 %; code 6 drew 24.5 uA at x1 (0.82 of k x iref) and 36.8 at x2; start-up 61.4 ns. At ff
the dc deck's first .op and 8 of its 19 points found none, nor did the first three seeds (the run was stopped
there). It was not run at ss or ff 100 C, nor through rx_trim or block_rx_amp.
The same larger devices with two-stage amplifiers (Miller 0.2 to 1 pF, second stages scaled to their loads), at
tt: all 19 points of the dc deck found an operating point, the code-6 current 37.3 uA at x1, +2.4 % at half iref and
-3.7 % at twice, codes 0 and 12 19.8 % above code 6, the code-6 threshold -0.7 mV; but 5 of 30 seeds found none, over
the other 25 the current ranged 20.0 to 93.0 uA (3 sigma 113 %) and the threshold sigma 9.0 mV, and from the ramp
the current had not settled within 1 % at 400 ns. At ff the dc deck's first .op and 6 of its points found none (the
run was stopped after its first seed failed too).

Not kept: the leaf is not redrawn, and block_rx_frontend, block_rx_sizes and the lane were not run on either
netlist. A fourth attempt would need amplifiers accurate to a few mV (two stages) with an operating point that
ngspice finds from scratch at every corner, the replica and the amplifiers' devices larger still (the half-size
replica and 16- to 32-fin amplifiers halve the threshold's spread but leave 8.8 mV sigma), and a way to hold the
current over the codes that does not undo the trim.

## Design failures met (each also a note in the design failures)

- Footer mirror of iref in rx_amp: the n-side trim dies (block_rx_amp's alternative: steps 0.2-1.5 mV, code 0 56-72
  mV above vdd/2 at 1:4), and the threshold moves 7-26 mV per doubling of iref. Cause: a saturated tail fixes the n
  current, so the n legs stop mattering. Fix: a diode-only ib port; the amplifier's current is the inverter's own.
- Threshold from a DC sweep with `meas when v(out)=v(in)`: in one mismatch seed, one code read far off. Cause:
  ngspice fell into gmin stepping in the middle of the sweep, and the measure caught a false crossing. Fix: read the
  threshold as the .op of an amplifier with its input tied to its output, one .op per code, with no sweep and no
  .measure.
- Earlier cuts: a main inverter of 3 n / 4 p fins with legs of 1-2 fins, then 5 n / 7 p, and a restore of 2 p / 1 n
  fins, each gave too narrow an eye at ss; the figures of those cuts came from decks that are not kept, and the
  comparison that stands is block_rx_sizes' (main inverter 5/7, 7/10, 10/14 n/p; restore 3/4, 4/6, 6/8 n/p).
- The DC bench's operating point at the threshold failed to converge at several codes (the gain read nan) with the
  matched buffer rx_clkbuf behind the restore. Cause: at input = output the amplifier, the restore and the buffer's
  inverters all sit near their switching points, a cascade of high gains. Fix: block_rx_amp leaves the buffer out
  (its gates draw nothing at DC); block_rx_frontend runs the whole chain.
- The transient decks' operating points while the replica steps through the codes: block_rx_sizes' failed at ss
  at code 12 and block_rx_frontend's at ff at code 10 (nan on every node; ngspice's gmin and source stepping and its
  transient op all failed), each with the data amplifiers stepping with the replicas. Fix: the replicas take their
  own code bits, and the data amplifiers (whose chains carry the buffers and flops) stay at code 6 until the
  transient, which runs both at the code found.

- The bias generator's copy (its 1-fin input device, 3-fin header copy, 1-fin replica and complement) as the
  reference of the inverter's current: over 30 mismatch seeds the code-6 current spread 55 % at tt and 59 % at ff
  (3 sigma; block_rx_bias), and at twice iref it stopped at 60 uA at ss. Cause: 1-fin devices (15 mV of threshold
  sigma) set the current of a 29-fin inverter, and the loop runs out of range at the supply's limit. Fix not found
  (see "The current against iref").
- Two loops with quarter copies of each half, their drains at the loop nodes: the code-6 threshold at ff 100 C
  -28.5 mV (-59 mV at half iref), out of the trim's range. Cause: the copies' drain-source voltages are not the
  inverter's where the loop weakens the header. Not kept.
- The third attempt, a quarter-size replica in the loop with the main rails slaved to its own: the threshold's
  spread over 30 seeds 21 to 25 mV (sigma), outside the trim's range, and some operating points not found at ff.
  Cause: the offsets of the replica and of its three one-stage amplifiers reach the amplifier's threshold. Not kept
  (see "Third attempt: a replica of the amplifier in the loop").

- The first cut with vref, a copy for each rail against vref: the code-6 threshold's spread over 30 seeds 18.4 mV
  sigma at tt, code 12 only +12.9 mV above vref. Cause: each copy's offset reached the threshold and nothing
  cancelled it. Fix: the second cut's one replica loop (see "The forwarded reference").
- The second cut with the ib diode's and mirror's cascodes at vref: rx_trim's seed 20 at ff found no operating
  point ("trouble with node ib"). Fix: self-cascodes (gates at ib).
- The second and third cuts' front-end fits at ss over 6 ps rms: most of the residual in the edge run's first two
  edges, before those cuts' slower rails reached their operating state (4.75 / 5.56 and 1.94 / 2.21 ps rms without
  them). Not a fix of the fit; recorded ("The forwarded reference", the analysis).
- The fourth cut, a replica of the whole cell driving the footers: at ss the rails sit at the supply and a footer
  can only raise the threshold (0.38 mV/mV at ss). Not kept.
- The fifth cut, the loop on an analog leg pair: the DC aim met, but bench lane at ff found no bit alignment at the
  trained codes and at ss with doubled wires the eye was 0.502 UI. Not kept ("Fifth cut").
- block_rx_bias at ss on the fifth cut: the start-up's end 1.4 % under an operating point taken without the supply's
  10 ohm. Fix: the check compares with the operating point behind the same 10 ohm (startup_op_ua).

## Not run

- The restore-referred threshold (the input at which the restore output crosses vdd/2) is not printed. The bench
  gives the amplifier's crossover, as in the paper's Section 4.
- Not run in these benches: the lane, noise, supply noise, temperatures other than the three corners' own, and a
  transient with the threshold forced off the line's level (the duty-cycle distortion per mV of offset). In
  block_rx_sizes two kit INVx1 stand in for the flops' d inputs; block_rx_frontend has the real rx_saff.
  In the slice rx_restore drives the data's matched rx_clkbuf (and the clock's), not the flops: the receiver clock
  benches block_rx_saff and block_rx_clkbuf run it so, with its wire, fed by a kit INVx1 in rx_amp's place. There its
  output's edges are 10.0 / 15.5 / 7.2 ps rising and 11.5 / 17.2 / 8.5 ps falling (10-90 %, tt / ss / ff,
  block_rx_clkbuf; transistors), its duty 51.2 / 52.0 / 50.9 %; see rx_clkbuf's notes.
- block_rx_sizes ran at ss only (nominal and doubled wire loads), the corner where the eye is narrowest; not at tt
  and ff, for lack of time (a run takes 15 to 30 minutes). block_rx_frontend was not run with doubled wire loads
  at the floorplan's loads (spice/rx_slice.sp's present ones); an earlier run at the previous estimates is not kept.
- The comparisons of earlier cuts (a 3 n / 4 p main inverter, a 2 p / 1 n restore, an slvt amplifier's eye, the eye
  with the code forced one step off, a footer under the main nmos alone) are not remade: their figures are gone.

- block_rx_bias: its mismatch seeds run code 6 at iref x1 only; the start-up one ramp (20 ns through 10 ohm); not
  run in the lane. The two tries above ran block_rx_bias alone: their gain and speed (block_rx_amp,
  block_rx_frontend) were not run, nor rx_trim.

## Open

- The lane's trim stops at the first code whose threshold lies above the reference, so up to one step of offset
  remains (bench rx_trim: after the trim every threshold within -5.0 to +0.2 / -6.2 to +0.2 / -3.7 to -0.3 mV of
  vmid). block_rx_frontend runs at the code nearest vdd/2 instead. The lane's eye row is at the flop input (at
  least 0.5 UI); block_rx_frontend's eye at d is 0.865 / 0.583 / 0.934 UI.
- The sizes: block_rx_sizes at ss does not put the drawn 7 n / 10 p main inverter or the 6 p / 4 n restore ahead of
  their alternatives at nominal wires; the 10 n / 14 p main inverter gives the widest eye at both wire scales (0.689
  / 0.635 UI at the restore output against 0.590 / 0.416) at 1.35 times the current, and with doubled wires the
  design's flop input keeps 0.320 UI on that (heavier) line. The lane's open rows at ss with doubled wires
  (signoff/pending) point the same way. Done: the main inverter is 10 n / 14 p; block_rx_amp's thresholds, steps and
  ranges at that size are in rx_amp's text (code 6 at +0.1 / +7.7 / -2.9 mV, steps 1.9 to 6.2 mV, monotonic).
- Lowering the receiver's bias current later needs a different topology from a footer under this trimmed inverter,
  for example trim legs that act on the mirror. The ib port and its diode are in place for it.
- No row reads the block benches, so `signoff run` does not run them: `make blocks CORNER=c` does. A row on
  block_rx_frontend's eyecheck_fail (max 0) would keep the measurement's own checks in CI.
- A current at k x iref within +-10 % everywhere: not reached (see "The current against iref"). At ss 0 C with twice
  iref the inverter's own headroom bounds it, and the inverter's own mismatch (3 sigma 12 to 18 % on ideal rails)
  is over the mismatch aim whatever sets the rails. Routes left: a lower k with the current defined by a drop in
  series with the inverter that a loop compares with a copy of iref (which also removes the inverter's own
  mismatch), at the cost of speed at tt; or a larger inverter, legs scaled with it, whose input load the front end
  would have to carry. A replica of the amplifier in the loop (third attempt, not kept) held the code-6 current at
  k x iref over four of the five points but put its own and its amplifiers' offsets into the threshold (see "Third
  attempt: a replica of the amplifier in the loop").
