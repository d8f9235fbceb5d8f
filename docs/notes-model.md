# Notes: the model (halswing/model.py) and its block simulations (halswing/blocks.py)

The model is Python (NumPy, SciPy); its equations stand in the opening text of halswing/model.py. Its parameters
come from block simulations that benches `model` and `lane` (benches/link.py, one script) run at the corner that
signoff gives, through the corner's header and the leaves' netlists; no bench shares a result with another.

## Block simulations, each a plain ngspice deck written by halswing/blocks.py (transistors)
| figure | how |
|---|---|
| each receiver's threshold per code, data and clock replica | an operating point of 13 rx_amp (input tied to output) with their rx_restore loads, for each path |
| the settled line level per transmitter code, under PRBS7 with both neighbours driven, and the clock line's at the clock pattern | tx_driver, bump, channel, bump, rx_amp and rx_restore between two driven neighbours (each its own tx_driver and string, bumps, and its receiver's load on its far bump, as in the lane): two starts bracketing the level at codes 4, 7, 10 (and the clock's code 6), neighbours at code 6, the level where the drift is zero and the time constant from the drift's slope; then one start at each of codes 5 to 9 with both neighbours at the victim's own code (at codes 4 and 10 the pairs' levels stand) (as in a trained bus, the transmitter sweeps and the lane), from the pairs' levels and their interpolation, each fitted over 20 bits and moved by the bias of such fits that one more copy, at the code nearest vmid over a whole PRBS7 period, finds (that copy's first 29 bits stand for the 20-bit fit at its own code) (the level follows the pattern's local density of ones over about 20 bits: 5.1 mV at ss, 4.0 mV at ff in `signoff sim` runs of bench model, first written in e9d82c2; no record names their tree); at 0, 2, 12 with neighbours at code 6; codes 1, 3, 11 interpolated (60 to 200 mV from any threshold) |
| the clock line's levels per code and the clock's front end (its receiver's finite speed) | two more copies of the clock line in the single copies' group (the section on the fits over the range below: one copy first, at code 7 in the runs of this table): the clock pattern at codes k and k+1 (k the highest code whose first estimate lies below the clock threshold at c), both neighbours at the copy's code (each its own tx_driver and string, PRBS7), its far bump carrying three rx_clock (replica rx_amp, rx_restore, rx_clkbuf, rx_div2) at clock receiver codes c, c-2, c+2 (c the highest code whose threshold lies below vmid: where the clock receiver's reference sweep turns and the training leaves it), each with the group's clock load (the spine's wires, rx_clkload7 and one more bit's clock pins); its level (settled as a single copy's) and its ck and ckb edges over 20 bits after 8: the charge Q and fixed delay of ck rising, ckb rising and ck falling (blocks.fit_clock_front_end, the data's form; over both copies). Clock levels simulated at codes 6 (its pair), k and k+1 (the copies); at the other codes the data line's level plus the two lines' difference at the nearest of those (see below for how well that rule held at 6 and 8) |
| the victim's edge responses at the receiver bump and each neighbour's crosstalk response | isolated edges through the slice's receive half (rx_slice clocked by rx_clock), 1 ns each, from where the bit's serialiser window opens: the victim is tx_slice (tx_mux4, then tx_driver) on the lane's txd0..3 and phases, the neighbours tx_driver copies behind kit inverters, as in the lane |
| the serialiser's memory (tx_mux_rise_ps, tx_mux_fall_ps) | the same run: tx_mux4's output y at mid-swing after each victim edge's window against an isolated edge's, fitted by y as a ramp between its rails (blocks.fit_tx_mux; section "The model at ss with doubled wires") |
| the front end's delays and how overdrive moves them | the same run with PRBS7 on the victim, three front ends at receiver codes rx-2, rx, rx+2 on one bump: the charge Q and fixed delay of each edge direction fitted (blocks.fit_front_end) |
| the clock path's constant delays to ck and ckb (clk_delay_rise_ps, clk_delay_fall_ps: printed; the model's clock only in a typed-in params set without a clock front end, never in place of a clock fit that failed) | the clock pattern on the neighbour line through rx_clock |
| the flop's aperture | a vernier of eight rx_saff probes clocked by a real rx_clkbuf, data edges walking across ck (after a pre-run that reads ck's and the data's delays): per data-edge direction the offset at which the captured bit flips and the setup and hold about it |
| the receiver's input-referred noise | .noise of rx_amp at its bias (sparse solver: KLU breaks .noise), 1 MHz to 100 GHz |
| the clock path's random jitter | that noise over the clock line's slope at its crossing |
| each data column's clock delay on the group's clock spine (Params.spine_ck_ps, spine_ckb_ps) | the deck of bench block_rx_spine (blocks.spine_deck): rx_clock's buffers after its amplifier into rx_spine with every column's clock pins, beside a copy with the group's load lumped at the root as the clock copies above take it; each column's ck and ckb rising edge at its tap after the lumped copy's, over six or seven edges (blocks.spine_figures, spine_params); about 25 CPU-s, beside the level copies |
| the supply sensitivities of the budget between two chiplets (benches model, lane and fits) | the section on the budget below: op of rx_amp at code 6 (data copy and clock replica) and of tx_rstring at vdd - 20, vdd, vdd + 20 mV, each on a supply of its own; AC of rx_amp with its input held at its threshold, 1 V on its supply against 1 V on its input; transients of rx_slice (to d) and rx_clock with the group's clock load (to ck, ckb) at the three supplies; two level copies with the transmitter chiplet's supply at vdd -+ 20 mV |

## How the block simulations run
Every deck runs with one thread and takes a slot of the machine's pool first (halswing/sim/slots.py: as many slots as
processors, shared by every bench that signoff runs side by side), so a bench never adds more processes than the
pool has room for. In one bench the groups follow their data: the thresholds (one operating point), then the
drivers' start states, the bracketing pairs (8 decks side by side), the single copies, the long copy and the
clock's copies (10: the clock's copy added by the section on the model's clock below, its second by the section on
the fits over the range), and
the edge run (one deck); the flop's vernier and the noise need neither the levels nor the edges and run beside
the level copies. Their CPU, in seconds, on this machine while other work ran on it (so within about 20 % from run
to run), before (bench lane at tt, wire scale 1, `signoff sim` of the tree of 45f5215) and after (bench
model at tt, `signoff sim`, the same block simulations; first written in 48465a1, no record names that run's tree):

| group | before | after | what changed |
|---|---|---|---|
| thresholds, drivers' start states | 6 | 8 | - |
| level pairs (8 copies) | 104 | 92 | the neighbours' receivers as their load (25 % less CPU on the same decks) |
| single and long copies | 200 (11 decks) | 119 (8 decks) | the long copy's first bits stand for its code's short copy; no singles at the outer pair codes 4 and 10; the neighbours' load |
| edge run | 130 | 62 | 3 ps, which runs through, in place of 4 ps, which stopped and went on at 2 ps |
| flop's vernier and its pre-run | 35 | 29 | at 3 ps (20 against 30 CPU-s on the same deck), beside the level copies |
| noise | 0.2 | 0.2 | beside the level copies |
| in all | 474 | 311 | |

## Each line's own sampling instant (the group's clock spine)
The clock copies above lump the group's clock load at the spine's root, so the clock front end's instants are those
of a clock with its whole load there. The transistors' spine is a ladder (rx_spine: "Receiver clock and flop
leaves: notes", section "The group's clock spine and its skew"), and each data column takes its clock at its own tap.
The block simulation "spine" gives, per column K = 0..8, the delay of ck's and ckb's rising edge at K's tap after the
lumped copy's (column 4, the clock's, holds the ladder's root; it comes earlier than the lumped clock, by 3 ps at tt
and 12 ps at ss with doubled wires). Params carries them as spine_ck_ps and spine_ckb_ps (nine values each; both
empty in typed-in sets, such as tests/cases/params_tt.json: every line then at the lumped clock's instants; a list
of another length, a value not finite or beyond 100 ps, a tap more than 1 ps ahead of the root, one of the pair
without the other, fails Params.check).

The bus's lines and the columns: line 8g + i of group g sits in column (0, 1, 2, 3, 5, 6, 7, 8)[i] (model.DATA_COLUMNS,
halswing.floorplan.DATA_COLUMNS), so that line 0 is the group's far column 0, the transistor lane's data bit, and
line 7 the other far column. Bus.line_phases gives a data line its own instants: its group's clock_phases (the even
slots' at ck, the odd slots' at ckb) each later by its column's spine_ck_ps or spine_ckb_ps; Bus.send and
Bus.stat_eye take them, and through them the training on the model, the statistical eyes of the 16-bit bus, its
long runs and the budget's eyes (eye_under_offset). What does not move with a line's column: the clock line's
crossings and slopes (the crosstalk's timing terms, the budget's clock terms), ck's high time (clock_high_times: the
spine delays ck's two edges alike), and the flop-input waveforms that the lane comparison takes (the data's).

Figures (block simulations of bench lane, transistors; runs /work/runs/spine/lane_tt_a and lane_ss2_a, the tree of
a09ba14): spine_ck_ps at columns 0 / 4 of 4.67 / -2.99 ps at tt and 18.89 / -12.13 ps at ss with doubled wires
(spine_ckb_ps 4.68 / -2.92 and 19.90 / -11.71). With the data's matched path carrying the spine's delay
(rx_databuf's 40 um of M6) the data's own front end follows it: the edge run's rx_slice and its copies at codes -+2
take rx_databuf whole, so the model's data delays include it.

Bench model at tt on the tree with rx_databuf's 40 um (e20e32e; run /work/runs/spine/model_tt; the model, its block
simulations on the transistors): every row met, stat_eye_width 0.685 UI (its worst line 2; main's CI-form run 0.712,
line 12), training_time 8.011 us (7.855), tx_window 3 codes (2); line 0's eye 0.746 UI with 48.7 ps of margin at its
decision instants (main 0.759, 49.1 ps), line 3's (a near column) 0.758 UI and 53.1 ps (0.756, 48.6), line 7's (the
other far column) 0.754 UI and 47.6 ps (0.753, 47.8). At ss with doubled wires the training on the model took data
receiver code 0 for line 0 on this tree and on the one with 30 um (main: 1), where the lane's eye is 0.32 to 0.34
UI ("Receiver clock and flop leaves: notes", section "The group's clock spine and its skew").
The training alone (halswing.training.train, Icarus and the model, scratch runs in /work/runs/spine/train) on that
run's params.json (bench lane at ss with doubled wires on e20e32e) took for line 0 tx / rx 7 / 0 (its receiver window
0 to 4, the stress window 0 to 1) and for the clock 8 / 5, as the bench did; on the same params.json with
spine_ck_ps and spine_ckb_ps emptied (every line at the lumped clock's instants, the data's 40 um still in the model's
front end) it took 8 / 5 for line 0 (window 1 to 9, stress 3 to 8) and 8 / 6 for the clock. So at ss with doubled
wires line 0's code turns on its decision instant within a few ps: the far column's clock 18.9 ps after the lumped
one against the data's 16.5 ps there. Main's training had the same window 0 to 4 for line 0 and a stress window of 1
to 1 (code 1). The lane's transistor part at those codes (data 8 / 5, clock 8 / 6; a scratch rerun on that run's
block figures, /work/runs/spine/forced3): 0 errors in 383, eye 0.546 UI, ck flop 38.40 / 27.42 ps, ckb 35.24 / 31.97.

## What the model assumes (printed by the benches as model_noise_mv_rms and model_jitter_ps_rms)
- Noise: the receiver's input-referred noise from .noise, Gaussian, added at each decision; no supply noise and no
  other source of noise.
- Jitter: the clock path's random jitter, Gaussian, from that noise over the clock's slope; no transmitter jitter and
  no supply-induced jitter.
- Supply noise and the bench clock source's jitter: not in that eye; a second eye, the budget's (the section on the
  budget between two chiplets below), adds them.
- Mismatch: 15 mV of threshold offset for a one-fin device, over sqrt(fins), drawn per line of the bus from a fixed
  seed (bit 0 and group 0's clock draw none: they are the nominal ones that the transistor lane carries); the
  receiver's threshold moves by the fin-weighted mean of its input devices' offsets, the transmitter's level by the
  fin-weighted mean over its pad devices (a first-order stand-in for the current mismatch's effect on the level).
- The statistical eye at 1e-12: the victim's recent bits enumerated, older bits and every neighbour bit as
  independent equiprobable cursors, less the flop's aperture and the spread of the delays from the bump's crossings
  to the flop's decision, taken whole (an upper bound of the loss). The flop takes a falling data edge later than a
  rising one (its local inverter makes db from d: in the vernier at tt the flip lies 1.7 ps after ck for a rising
  edge and 10.7 ps for a falling one, at ss 3.1 and 17.0 ps: block runs of `signoff sim` of bench model at tt and
  of bench lane at ss, on a tree before this accounting, which came in with 993d5fd and first wrote these figures;
  no record names that tree), while the front end's falling edges come later (66.0 against 56.0 ps at tt): each edge's
  delay is taken less its own direction's flip, and the aperture lost is the larger direction's setup plus hold
  about its own flip (6.0 and 9.0 ps at ss), not the span over both directions' flips (24.4 ps at ss), which counted
  the flop's own duty-cycle offset as uncertainty and against the front end's, where the two cancel in part. Any error rate it gives is an estimate with this noise and jitter; the long runs
  (10^5 bits of PRBS7 through every bit of the bus) count errors of the bit-true model with the same noise and
  jitter drawn from fixed seeds.

## The budget between two chiplets (stat_eye_budget_width_ui, stat_eye_budget_gauss_width_ui)
The model's own eye (above) has only the receiver's own noise and jitter, both chiplets on one ideal supply, so that
the transmitter's vmid and level and the receiver's threshold follow the same supply and cancel. The budget
(halswing/model.py: Budget, budget_terms, eye_under_offset, stat_eye_budget, supply_tolerated; printed by benches
model and lane, budget_figures in benches/link.py) states what two chiplets on supplies of their own add, carries it
to the decision through sensitivities that block simulations measure at the corner (halswing/blocks.py,
supply_sensitivities: transistors), and gives a second statistical eye at 1e-12, the worst of the 16 bits at their
trained codes. It is a figure of its own: no row of the locked limits holds it; the margin printed is its width less
the 0.3 UI a row would ask. Its first form, the supply as Gaussian noise, is printed beside it under names of its own
(stat_eye_budget_gauss_*, budget_gauss_*: GaussBudget, budget_terms_gauss, stat_eye_budget_gauss,
supply_tolerated_gauss).

Stated (the project's aims, not simulated):
- each chiplet's supply ripple: bounded, a sine of 14 mV peak on each chiplet (2 % of 0.7 V, leaving +-3 % of the
  specification's +-5 % to the DC set point; the DC offset between the chiplets is left to the training), at the
  worst frequency of 10 MHz to 1 GHz (below, the supplies' regulation; above, the dies' own decoupling): the band
  swept at 25 log-spaced points inside it and its two ends, the frequency whose narrowest bit is narrowest taken (of
  equal widths, as where several close the eye, the one of the largest vertical term). Both chiplets at that
  frequency at their worst relative phase: their terms add in magnitude. (The first form's 10 mV rms of Gaussian
  noise read at 1e-12 is about +-70 mV, twice the specification's whole +-35 mV; a supply's ripple is bounded.)
- the bench clock source's random jitter: 0.5 ps rms, Gaussian, on each edge its own draw: the data's edges
  (launched by the quarter-rate phases) and the forwarded clock's (by the 4 GHz clock) are different edges, so the
  forwarded clock cancels none of it and the flop sees sqrt(2) x 0.5 = 0.71 ps rms;
- the receiver's own noise and the clock path's own jitter, Gaussian: the model's (.noise of rx_amp; that over the
  clock's slope).
- the Gaussian form beside it: each chiplet's supply noise 10 mV rms, flat over the same band, uncorrelated.

Simulated (block simulations at the corner, each a central difference over vdd -+ 20 mV, each copy on a supply of
its own with its code rail and its bias current on it; checked as fit_supply), each a supply_sens key:
- S_th(f), rx_amp's threshold at code 6 a mV of the receiver's own supply (op, input tied to output, its rx_restore
  load, data copy and clock replica: rx_threshold_mv_per_mv, rx_clock_threshold_mv_per_mv) and against frequency
  (AC: the amplifier's output from 1 V on its supply over its output from 1 V on its input, input held at its
  threshold through 50 ohm and the bump's 150 fF, 1 MHz to 10 GHz: rx_threshold_ac_hz, rx_threshold_ac_mv_per_mv).
  Its local rails' header and footer with 1 pF each filter the supply's fast part: 0.52 mV/mV at DC and 0.50 at
  100 MHz fall to 0.22 at 1 GHz at tt (the runs of 2ccad8b below). Only its magnitude is measured;
- S_ref, tx_rstring's vmid a mV of its supply (tx_vmid_mv_per_mv: 0.500, equal resistors);
- S_lev, the data line's settled level a mV of the transmitter chiplet's supply (two level copies at the block's
  transmitter code, neighbours at the same code, every line's tx_driver, string, code rail and feeding inverter on
  vdd -+ 20 mV, the receivers on vdd; each settled as a single copy: tx_level_mv_per_mv): 0.64 at tt, above vmid's
  0.5 (the drivers' legs and pulses grow with the supply). It reaches the line through H_lev, a first-order low pass
  of the level's own time constant (level_tau_ns, the pairs' fit: the level follows the supply through the legs and
  keeper onto the line's capacitance as it follows a code change). The low pass is the budget's assumption; one
  scratch check at tt (transistors: the level copy at code 8 with 10 mV of sine on the transmitter's supply against
  the same copy without it, 168 bits, bit means fitted after 24 bits; /work/runs/budget/scratch/lac, level_ac.py, on
  the tree of the runs of 2ccad8b) read the level's move 0.370 / 0.112 / 0.046 mV/mV at 100 MHz / 300 MHz / 1 GHz
  against the low pass's 0.368 / 0.146 / 0.045 (fit residuals 0.6 to 0.9 mV rms, so about +-0.01 mV/mV); not run at
  ss or ff;
- the forwarded reference (the transmitter's vmid on a bump of its own, an interposer trace and rx_vref's low pass
  of 1 kohm and 0.2 pF to the receivers' port vref; the receiver notes, "The forwarded reference"): ref_tau_ns, the
  time constant of H_ref from the string's vmid to vref (supply_dc_ac's AC sweep of the path as the lane draws it:
  tx_taps with the string on a transmit supply of its own carrying 1 V of AC, the 48 um pad wire, the bumps, the
  trace, rx_vref; the frequency where |v(vref)| falls to 1/sqrt(2)), and rx_ref_follow = k_ref, the threshold's move
  a mV of vref (two more copies of the data rx_amp on vdd whose reference's transmit supply is at vdd -+ 20 mV). The
  leaf as it is takes no part of vref (its port carries 0.15 fF and no device: rx_amp's notes), so k_ref is 0 there
  and the budget's transmitter term is the level alone; a params.json without the two keys still loads
  (Params.check), and the budget is then not printed (budget_figures says which key is missing);
- S_d, S_c, the delays a mV of the receiver's supply from the input's crossing of the copy's own threshold (so that
  the threshold's move, a voltage, is not counted twice) to d (rx_slice: rx_amp, rx_restore, rx_databuf, both flops'
  d; rising and falling: data_rise_ps_per_mv, data_fall_ps_per_mv) and to ck rising and ckb rising (rx_clock with
  the group's clock load: ck_rise_ps_per_mv, ckb_rise_ps_per_mv), the input a PWL of 40 ps ramps +-60 mV about that
  threshold through 50 ohm into the bump's 150 fF, five edges of each kind; DC figures, and the paths' own delays
  (*_delay_ps);
- k_c, the clock edge's move per volt: the model's clock front end at the trained clock codes (slope_up for ck,
  slope_down for ckb; model).

The bounded form's equations, at a ripple frequency f with peaks A_tx, A_rx (budget_terms):

    V(f) = A_rx S_th(f) + A_tx |S_lev H_lev(f) - k_ref S_ref H_ref(f)|                         (mV peak)
    T(f) = A_rx S_th,c(f) / |k_c| + A_rx |S_d - S_c exp(-j 2 pi f dt)| + A_tx |S_lev H_lev(f) - k_ref S_ref H_ref(f)| / |k_c|   (ps peak)

with H(f) = 1 / (1 + j 2 pi f tau), S_th,c = S_th(f) rx_clock_threshold_mv_per_mv / rx_threshold_mv_per_mv (the clock
replica's threshold, whose AC move is not simulated apart), and dt = UI/2 + |D_d - D_c| (a data edge at the eye's
edge passes its path half a UI from the clock edge that samples it, plus the paths' delay difference, the means of
the *_delay_ps; about 63 ps): the forwarded clock cancels what the sine moves alike in the two paths over dt, so that
alike moves cancel at the band's bottom and opposite ones add. V's first term is the threshold on the receiver's own
supply; its second the line's level against the threshold that follows the forwarded vmid, both on the transmitter's
supply (no reference, k_ref = 0: the level alone; a reference that follows as the level does, k_ref S_ref = S_lev and
ref_tau_ns = level_tau_ns: none). T's terms are the clock replica's threshold over the clock edge's slope, the paths'
relative delay, and the clock line's level against the clock receiver's (forwarded) threshold over the slope. Each
term is a magnitude and they add (the chiplets' worst relative phase; S_th's phase is not measured, so its terms add
too); T is taken at the worst of the data's two edge directions and the clock's two phases, for each group.

The eye under them (stat_eye_budget): a bounded term is a deterministic offset, not a Gaussian. Each bit's
statistical eye (Bus.stat_eye: its Gaussian noise rx_noise_mv_rms and jitter sqrt(clock_jitter_ps_rms^2 + 2 x 0.5^2)
at 1e-12) with the decision's threshold moved by +V and by -V (Bus.stat_eye's own threshold offset: the BER and the
front end's delays at the moved threshold, the same eye as the line's level moved the other way), an instant kept
where the BER is under 1e-12 at both, less the flop's aperture and the front end's delay spread over both thresholds
(eye_under_offset), then less 2 T of its group's clock (the decision instants move by +-T). The width printed is the
worst bit's at the worst frequency; budget_supply_tolerated_0p3ui_mv_peak and _0p5ui_ the largest peak on both
chiplets that keeps 0.3 / 0.5 UI (bisection to 40 / 2^8 mV; like any bisection it takes the eye to narrow as the
ripple grows, and so it tries, of the frequencies, only those that no other one's V and T both exceed). Not counted:
the transmitter's delays against its supply (its data driver and the clock's replica driver are the same tx_driver
on one supply), the flop's own aperture against its supply, the supply's effect on the swing, the ripple's
harmonics.

The Gaussian form (budget_terms_gauss): the same sensitivities as rms over the band for a flat noise density: the
threshold's AC move's rms (times 10 mV rms), the transmitter's term's rms, mean |S_lev H_lev - k_ref S_ref H_ref|^2 =
S_lev^2 m_lev + (k_ref S_ref)^2 m_ref - 2 S_lev k_ref S_ref (tau_lev m_lev + tau_ref m_ref) / (tau_lev + tau_ref) with
m the low pass's mean |H|^2 (lowpass_difference_mean_square; with k_ref = 0 the form's first statement, S_lev^2 m_lev),
the paths' relative delay's rms sigma sqrt(S_d^2 + S_c^2 - 2 S_d S_c rho(dt)) with rho the band's correlation over dt
(0.974 for 10 MHz to 1 GHz) and S_c the clock path's own plus the clock replica's threshold over the slope; the
voltage terms in quadrature with the receiver's own noise, the time terms with its own jitter and the source's, at the
worst of the edge directions, phases and groups; terms on one supply taken as independent.

The budget in the CI-form run (bench model, block simulations on the transistors, the eye on the model):
bench model at tt / ss / ff in the CI-form run of 93e44e6 (the leaf of rx_amp as drawn, whose port vref carries no
device: k_ref = 0.000 at every corner):

| figure | tt | ss | ff |
|---|---|---|---|
| rx_amp's threshold a mV of its own supply: DC; rms over the band (mV/mV) | 0.523; 0.381 | 0.475; 0.387 | 0.500; 0.342 |
| the line's level a mV of the transmitter's supply, S_lev (mV/mV); k_ref | 0.635; 0.000 | 0.554; 0.000 | 0.663; 0.000 |
| the reference path's time constant ref_tau_ns; the level's level_tau_ns | 3.73; 2.25 | 4.81; 2.64 | 2.79; 1.78 |
| the worst frequency (MHz); V: threshold + level (mV peak) | 10; 7.38 + 8.80 = 16.18 | 10; 6.93 + 7.65 = 14.57 | 10; 6.99 + 9.23 = 16.22 |
| T (ps peak, the worse group) | 9.10 | 25.21 | 6.51 |
| stat_eye_budget_width_ui (margin); without the ripple | 0 (-0.3); 0.664 | 0 (-0.3); 0.501 | 0 (-0.3); 0.737 |
| the largest ripple on both chiplets that keeps 0.3 UI (mV peak) | 12.8 | 3.1 | 3.9 |
| the Gaussian form: width (UI); the largest noise for 0.3 UI (mV rms) | 0; 6.24 | 0; 3.19 | 0.089; 2.75 |

With the receivers' threshold on their own supply and none of the reference taken, the ripple of 14 mV peak closes the
eye at every corner: the two halves of V are of one size (the threshold's own-supply move and the line's level, each
about 7 to 9 mV peak at the band's bottom, where both follow their supplies whole), and at ss the clock's shallow edge
turns the clock replica's threshold move into 25 ps. The reference's path is measured (3.7 / 4.8 / 2.8 ns, 1.2 to 2.2
times the level's own time constant), so that a receiver which took it would leave the level's move above vmid's,
0.13 / 0.05 / 0.16 mV a mV, through the two low passes' difference.

The bounded form on typed-in sensitivities, before the reference's path was simulated (model, not transistors, and
not a bench run: benches/link.py's
budget_figures from a scratch script, /work/runs/budget/typed/run.py, on the code of commit 598911d, one file a case
in that folder). The sensitivities are typed in from the tt and ss rows of the table of the runs of 2ccad8b below
(the threshold's AC move as three points: its DC figure at 1 MHz, 0.50 at 100 MHz, 0.22 at 1 GHz at tt; at ss 0.454
at 100 MHz, tt's scaled by the DC figures, not simulated, and 0.24 at 1 GHz), ref_tau_ns = 10 (the rx_vref low pass
alone) and k_ref = 1 (the aim of the forwarded reference; neither simulated). Params: at tt the typed-in params set
of the model's tests (level_tau_ns 10, rx_noise 1 mV, jitter 1 ps: typed in), also with the level's 2.25 ns of the
tt runs below; at ss bench model's own of the CI-form run of e898443 (transistors; level_tau_ns 2.64). Codes: each
bit at its widest eye's codes with the clocks at 6 / 6 (tt) and 9 / 6 (ss), in place of a training:

| case | worst f (MHz) | V: threshold + level (mV peak) | T: clock threshold + paths + clock level (ps peak, worse group) | stat_eye_budget_width_ui (margin) | no ripple | tolerated 0.3 / 0.5 UI (mV peak) | Gaussian form: width, noise (mV rms), jitter (ps rms); tolerated 0.3 / 0.5 UI (mV rms) |
|---|---|---|---|---|---|---|---|
| tt, k_ref 1, level 10 ns | 10 | 7.16 + 1.62 = 8.79 | 3.77 + 0.06 + 0.86 = 4.68 | 0.219 (-0.081) | 0.523 | 11.9 / 2.0 | 0, 3.54, 2.19; 6.6 / 2.6 |
| tt, k_ref 0, level 10 ns | 10 | 7.16 + 7.55 = 14.71 | 3.77 + 0.06 + 3.98 = 7.81 | 0 (-0.3) | 0.523 | 7.0 / 1.3 | 0, 3.63, 2.23; 6.4 / 2.6 |
| tt, k_ref 1, level 2.25 ns | 35 | 7.07 + 6.04 = 13.11 | 3.73 + 0.06 + 3.18 = 6.96 | 0 (-0.3) | 0.523 | 7.8 / 1.4 | 0, 3.86, 2.34; 6.0 / 2.4 |
| ss, k_ref 1 | 29 | 6.44 + 4.70 = 11.14 | 11.06 + 0.17 + 8.08 = 19.31 | 0 (-0.3) | 0.529 | 4.7 / 0.6 | 0, 3.49, 6.13; 4.3 / 1.1 |
| ss, k_ref 0 | 10 | 6.50 + 7.68 = 14.18 | 11.18 + 0.17 + 13.20 = 24.54 | 0 (-0.3) | 0.529 | 3.6 / 0.5 | 0, 3.67, 6.42; 4.1 / 1.0 |

On these typed-in figures the bounded ripple of 14 mV peak closes the eye but in the one case whose level and
reference share a time constant (0.219 UI against the 0.3 UI a row would ask). Two terms close it. The receiver's own
supply on its threshold, 7.1 to 7.2 mV peak at the decision and through the clock replica 3.7 ps at tt, 11 ps at ss
(the clock front end's shallow 0.6 mV/ps), is untouched by the forwarded reference in these figures, which are of
the threshold before the reference was placed: what the bias loops that set the threshold at vref leave of it is for
the block simulations to give. The level against the reference: with the reference's 10 ns against the level's 2.25
ns (tt) or 2.64 ns (ss) the two low passes differ through the middle of the band, 6.0 mV peak at 35 MHz at tt and
4.7 at 29 MHz at ss, against 7.6 to 7.7 mV at 10 MHz without the reference; with equal time constants the term is
(S_lev - S_ref) |H| A_tx, at most 1.9 mV peak at tt. The Gaussian form gives 0 UI in every case. CPU: 27.5 to 38.5
CPU-s for the whole of budget_figures a case (both forms, their eyes without the supply's part and the four
tolerated figures), of which about 12 for the bounded eye's 27 frequencies.

### The Gaussian form in the runs of 2ccad8b (before the forwarded reference)
These runs printed the Gaussian form, without the forwarded reference (k_ref = 0), under the name stat_eye_budget_width_ui
(now stat_eye_budget_gauss_width_ui) and its tolerated noise as budget_supply_tolerated_*_mv_rms (now budget_gauss_...).

Bench model, `signoff sim signoff/halswing.toml model --corner C --out /work/runs/budget/model_C` at tt, ss and ff,
one after the other, HALSWING_SLOTS=2: ss and ff on the code of commit 2ccad8b (ff with this section's opening
texts, no code, changed), tt on the same code before one change to supply_tolerated's search (up to 40 mV in 12
steps, in place of 25 mV in 11); block simulations: transistors; every other figure: the model. Sensitivities (mV/mV,
ps/mV; the delays' own in ps at vdd):

| corner | threshold DC / band rms | level DC (its copies, mV) / band factor (tau ns) | d rise / fall (delay) | ck / ckb rise (delay) | clock's move per volt ck / ckb (mV/ps) |
|---|---|---|---|---|---|
| tt | 0.523 / 0.381 | 0.637 (334.5, 360.0) / 0.312 (2.25) | -0.072 / -0.064 (49.4, 52.3) | -0.068 / -0.068 (49.2, 53.3) | 1.89 / -1.86 |
| ss | 0.475 / 0.387 | 0.556 (315.1, 337.4) / 0.287 (2.64) | -0.104 / -0.114 (66.4, 71.1) | -0.102 / -0.118 (66.0, 72.3) | 0.62 / -0.60 |
| ff | 0.500 / 0.342 | 0.665 (346.8, 373.4) / 0.351 (1.78) | -0.036 / -0.046 (39.1, 41.5) | -0.035 / -0.048 (39.1, 42.4) | 3.85 / -3.82 |

The budget's terms (group 0 unless said; the totals are the worse group's) and its eye:

| corner | threshold (mV rms) | level (mV rms) | noise in all | source | rx supply (worst edge / phase) | tx supply on the clock's level | jitter in all (ps rms) | the Gaussian eye (margin) | no supply noise | supply tolerated for 0.3 / 0.5 UI (mV rms, both chiplets) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.81 | 1.99 | 4.30 | 0.71 | 2.10 (group 1 2.15) | 1.07 (group 1 1.11) | 2.52 | 0 (-0.3) | 0.664 | 6.2 / 6.2 |
| ss | 3.87 | 1.59 | 4.19 | 0.71 | 6.62 (group 1 6.75) | 2.65 (group 1 2.74) | 7.32 | 0 (-0.3) | 0.326 | 0.8 / 0 |
| ff | 3.42 | 2.34 | 4.15 | 0.71 | 1.02 (group 1 1.44) | 0.61 (group 1 0.92) | 1.85 | 0.089 (-0.211) | 0.737 | 2.7 / 2.6 |

So the eye does not hold the budget: at 10 mV rms on each chiplet it is closed at tt and ss and 0.09 UI at ff,
against the aim of 0.5 UI. What closes it is the receiver's supply (the same runs' params.json and training.json,
model, scratch: with the receiver's supply alone 0 UI at tt and ss, 0.125 at ff; with the transmitter's alone 0.584,
0.078 and 0.193 UI): rx_amp's threshold follows its own supply at 0.34 to 0.39 mV/mV over the band, 3.4 to 3.9 mV
rms at the data's decision, and the clock replica's the same, 1.0 to 6.8 ps rms on the clock's edges (with the paths' own delays) (at ss the clock
front end's shallow move per volt, 0.6 mV/ps, makes it the largest term). The eye keeps 0.5 UI up to 6.2 mV rms on
both supplies at tt and 2.6 at ff, and none at ss even without supply noise (0.326 UI: the source's 0.71 ps against
0.362 UI with the receiver's own 0.27 ps); at tt the width falls slowly (0.548 UI at 6 mV rms) and then shuts in one
step, where the vertical eye at 1e-12 closes (about 2.6 mV rms of noise in all). A threshold that follows the
transmitter's vmid rather than the receiver's own supply (the two cancel only on one supply) is what the budget asks
for first; it would not be enough: with the threshold's move set to zero (model, scratch what-if on the same runs'
params.json, /work/runs/budget/whatif.py) the eye reads 0.584 / 0.078 / 0.193 UI at tt / ss / ff, the level's 1.6 to
2.3 mV rms and its move of the clock's edges (2.7 ps rms at ss) still against it. No design change is made here.

The same runs' rows against the bench model runs of the CI-form run of e898443 (model; this tree is string3's, with
one tx_rstring a group): stat_eye_width_ui 0.712 / 0.362 / 0.785 UI at tt / ss / ff against 0.712 / 0.361 / 0.805;
training_us 7.304 / 6.792 / 7.765 against 7.344 / 6.896 / 7.174; tx_window_codes 2 / 2 / 1 against 2 / 2 / 1;
long_errors 0 at each; the worst bit 12 / 8 / 14 as there; the clock codes as there (8 / 6 at tt, 9 / 6 at ss, both
groups) except group 1's at ff (5 / 5 against 7 / 6). CPU: the supply's block simulations took 42 to 48 CPU-s a corner
(cpu_supply_dc_ac_s, cpu_supply_paths_s, cpu_supply_levels_s: 1.3, 31 to 38, 9 to 12), block_cpu_s 225 to 241 against 184 to 210 there
(the trees differ beyond them); the budget's figures 10 to 23 CPU-s (cpu_budget_figures_s). Bench lane then ran no
supply simulation and printed no budget (it now runs them and prints both forms; not run so here).

The circuit fault that CI plants for the model (tests/faults/model_clkbuf_fins.patch on a clone of 475d406, bench
model at tt, `signoff sim`, /work/runs/budget/fault_tt): the clock's front end stuck as before (stuck_clock_front_end
= 1), the supply's block simulations ran and held (ck's delay there moves -0.166 ps/mV against -0.068 without the
fault: the weaker pull-up), the model decides nothing, stat_eye_width_ui and the budget's eye are 0 and
training_us is not printed: the rows stat_eye_width and training_time fail on it and the bench does not stop. At ss
(the same clone, /work/runs/budget/fault_ss) ck never rises in the supply's clock copies either: fit_supply does not
hold (ck's delay not measured), the model takes no sensitivities, and with two paths stuck the bench again goes on
to the same failing rows and the budget's eye 0. Not run under the fault at ff. (Under the bounded form a stuck
slice prints both forms' eyes as 0 UI: tests, not a bench run.)

## The two chiplets' supply set points (at_chiplet_supplies)
The block simulations run at the corner's vdd, both chiplets on it. When a run sets each chiplet's supply
(`signoff sim ... --at vdd_tx=V --at vdd_rx=V`; benches model and lane read both from the corner's header,
benches/link.py chiplet_offsets_mv), the model takes the two chiplets' DC offsets d_tx = vdd_tx - vdd and d_rx =
vdd_rx - vdd through the supply sensitivities of the budget above (halswing/model.py, at_chiplet_supplies): a DC
linearisation on those block simulations' central differences over vdd -+ 20 mV, not a simulation at the offset
supplies. The training then runs on that model, so that it nulls the offset between the two supplies as the logic
would see it. Each shift, the same at every code (the sensitivities are measured at one code):

- every data and clock line's settled level: S_lev d_tx (tx_level_mv_per_mv); the string's vmid, the line in
  reference mode against which the receivers are trained: S_ref d_tx (tx_vmid_mv_per_mv, 0.500); every receiver's
  threshold through the forwarded reference: k_ref S_ref d_tx (rx_ref_follow, 0 for the leaf as drawn);
- the data receivers' thresholds: S_th d_rx (rx_threshold_mv_per_mv, DC), the clock replica's: its own DC figure;
- the data path's delays to the flops (the constant delays, and the fixed parts where the front end's charges take
  them): S_d d_rx (data_rise, data_fall_ps_per_mv); the clock path's to ck rising and to ckb rising: S_c d_rx
  (ck_rise, ckb_rise_ps_per_mv), ck falling with ckb rising (not simulated apart).

Not shifted: the edge and crosstalk responses (the swing's move with the supply is not measured), the transmitter's
delays (its data driver and the clock's replica driver on one supply move alike, as the budget takes them), the
noise, the flop's own timing. How big the shifts are at +-35 mV (the specification's +-5 % of 0.7 V), each chiplet
at an opposite end (d_tx = +35, d_rx = -35 mV; the reverse ends reverse every sign):

| figure | tt (the block simulations of bench model at tt below, commit 552f21b: its params.json) | ss (the block simulations of bench lane at ss with the line's R and C at -15 %, commit ce80dad, /work/runs/ends/ss_line_m15: its params.json) |
|---|---|---|
| line level | +22.2 mV (0.635) | +19.5 mV (0.556) |
| vmid | +17.5 mV (0.500) | +17.5 mV (0.500) |
| data and clock thresholds | -18.3 mV (0.523; k_ref 0) | -16.6 mV (0.475; k_ref 0.000) |
| vmid against the threshold (what the receiver's training nulls) | +35.8 mV | +34.1 mV |
| data path rise / fall | +2.5 / +2.3 ps (-0.072 / -0.065) | +3.6 / +3.9 ps (-0.103 / -0.112) |
| clock path ck / ckb rising | +2.4 / +2.4 ps (-0.068 / -0.068) | +3.5 / +4.1 ps (-0.101 / -0.118) |

Arithmetic on the sensitivities (model; the sensitivities themselves from transistors), not a run at the offset
supplies. The receiver's code range (13 codes, some 4 mV a code) must reach that 35 mV between vmid and the
threshold: at ss the run's thresholds span 316 to 365 mV with vmid at 332.5 mV, so that with the transmitter high and
the receiver low (vmid at 350.0 mV, thresholds 300 to 348 mV) no code would read vmid as low. Tests with known answers
and both signs: tests/test_chiplet_supplies.py.

Bench model at tt at both ends (`signoff sim signoff/halswing.toml model --corner tt --at wire_scale=1 --at
vdd_tx=0.735 --at vdd_rx=0.665`, and 0.665 / 0.735; commit 552f21b, one after the other, HALSWING_SLOTS=1,
/work/runs/ends/model_tt_txhi_rxlo and model_tt_txlo_rxhi; block simulations on the transistors at vdd 0.7 V, the
shifts and the training on the model): the training nulls neither offset. The block simulations' thresholds run
330.7 mV (code 0) to 370.5 mV (code 12) about vmid's 350.0 mV, some 20 mV each way; the model's vmid against its
thresholds moves 35.8 mV. With the transmitter high (vmid 367.5 mV, thresholds 312.4 to 352.2 mV) every code reads
vmid high, with it low (vmid 332.5 mV) every code reads it low: the receiver's training fails on all 18 lines at
both ends (training_fail = 1, training_us not printed; the transmitters' sweeps did not fail). The bus's figures at
the codes it left: stat_eye_width_ui 0.716 and 0.516 UI, tx_window 3 and 1 codes. The receiver's threshold follows
its own chiplet's supply (0.52 mV/mV) and not the forwarded reference (k_ref 0 for the leaf as drawn), while vmid
follows the transmitter's (0.50): the code range does not reach the two supplies' opposite ends (the design
failures, "The range's other ends").

## Training on the model
halswing/training.py runs the real RTL (rtl/halswing_top.sv) in Icarus under cocotb with the model as its analog
side: the serialisers' bits go to the model at the codes the logic drives, and the bits the model's flops decide come
back into the deserialisers, rotated by a fixed-seed count of bits a line (the receive divider's unknown phase).
Bench `model` prints the training time from the logic's own cycle count, the codes of every line, the statistical
eye of every bit at its trained codes, the narrowest transmitter window, the long runs' counts and a margin scan
(eye width against threshold offset, margin_scan.png in its run folder).

## The model against the transistors
Bench `lane` runs the model on the same bits, codes and neighbour patterns as the transistor lane and prints the
differences of eye width and height at the flop input (rows model_width_agree and model_height_agree) and at the
receiver bump. The eye height at the flop input is that of a rail-to-rail signal, so the row on it says little; the
bump's height and the flop input's width are the figures that test the model.

### The model's clock against the lane's
The model's clock first took one fixed delay a direction from the clock bump's crossings to ck and ckb
(clk_delay_rise_ps, clk_delay_fall_ps, from the edge run), where the data's edges take the front end's finite speed.
At ss with doubled wire loads (bench lane of the CI-form run of b3858ca) the logic trained the clock to codes 7 / 3
there, with the clock receiver's threshold 6.1 mV above the clock line's level (model): the transistors' ck was high
101.9 ps on average (82.7 to 119.7 ps), the model's spacing from ck's rising edge to ckb's 132.0 ps. Now the clock's
receiver is a front end of the data's form with figures of its own (the model's opening text): ck rising, ckb rising
and ck falling, each an overdrive integral Q and a fixed delay D, fitted to the ck and ckb edges of three rx_clock
(each with the group's clock load) at clock receiver codes c, c-2, c+2 on one copy of the clock line (clock pattern,
both neighbours driven by their own tx_driver at the clock's code, PRBS7); c is the highest clock code whose
threshold lies below vmid (where the training left the clock receiver at all six places), the copy's code the
highest whose first level estimate lies below the threshold at c (code 7 in the runs below, 6 at ff; since the
section on the fits over the range below, that code and the one above it, two copies). A crossing is paired with its
output edge only where the bump's crossings the same way lie a UI or more away (a crossing that dipped back and
crossed again at tt gave a ck edge 2.9 ps after the second crossing: first form of the pairing; first written in
e68a040).

The fit per place (bench model, `signoff sim signoff/halswing.toml model --corner C [--at wire_scale=2.0] --out
DIR` at every place, trees e68a040 (tt, ss, ff, ss with doubled wires) and e2488e2 (tt and ff
with doubled wires: the same code, the model's opening text changed), block simulations: transistors); Q in V*ps, D
and the rms residual in ps, edges the pairs fitted:

| place (run) | receivers' codes c, c-2, c+2 / copy's code | clock level at the copy's code (mV) | ck rising Q / D / rms / edges | ckb rising | ck falling | CPU of the copy (s) |
|---|---|---|---|---|---|---|
| tt (f_tt) | 5, 3, 7 / 7 | 332.3 | 0.516 / 28.4 / 0.39 / 33 | 0.297 / 38.5 / 0.36 / 30 | 0.296 / 38.0 / 0.35 / 30 | 21.4 |
| ss (f_ss) | 3, 1, 5 / 7 | 309.7 | 0.488 / 39.1 / 0.90 / 22 | 0.685 / 41.7 / 0.71 / 20 | 0.676 / 40.8 / 0.71 / 20 | 24.4 |
| ss, wires x2 (f_ss_w2) | 3, 1, 5 / 7 | 322.6 | 0.959 / 51.1 / 2.20 / 33 | 1.088 / 55.7 / 2.71 / 30 | 1.101 / 53.5 / 2.88 / 30 | 28.7 |
| ff (f_ff) | 7, 5, 9 / 6 | 353.6 | 0.143 / 29.4 / 0.19 / 29 | 0.399 / 25.6 / 0.28 / 26 | 0.399 / 25.3 / 0.28 / 26 | 23.6 |
| tt, wires x2 (f_tt_w2) | 5, 3, 7 / 7 | 343.6 | 0.935 / 33.7 / 0.50 / 33 | 0.266 / 56.5 / 0.43 / 30 | 0.266 / 56.0 / 0.44 / 30 | 25.1 |
| ff, wires x2 (f_ff_w2) | 7, 5, 9 / 6 | 360.9 | 0.188 / 36.8 / 0.22 / 33 | 0.591 / 31.4 / 0.29 / 30 | 0.581 / 31.5 / 0.29 / 30 | 33.6 |

ck's high time at the lane's trained clock codes (training.json of each bench lane run of the CI-form run of
b3858ca), group 0, from `python3 scripts/clock_vs_lane.py REF PLACE=RUN ...` (halswing.model.
clock_high_times: the clock line settled, its two PRBS guard lines' crosstalk through the clock's front end, 128
clock periods; 'quiet' the same without crosstalk). Model before: on the lane runs' own params.json (constant
delays; the quiet figure is the spacing from ck's rising edge to ckb's that this section gave before). Model after:
on the params.json of the runs above (the model, on block parameters from transistors). Lane: ck_high_mean_ps,
ck_high_min_ps, ck_high_max_ps of the same lane runs (transistors):

| place | clock tx / rx code | model before: quiet / mean (least to greatest) | model after | lane: mean (least to greatest) |
|---|---|---|---|---|
| tt | 7 / 5 | 120.8 / 121.6 (117.4 to 125.2) | 112.3 / 113.4 (106.8 to 118.8) | 115.4 (109.7 to 121.3) |
| ss | 8 / 3 | 132.7 / 133.0 (122.1 to 141.7) | 124.5 / 125.4 (110.7 to 140.0) | 125.2 (112.1 to 139.0) |
| ff | 6 / 7 | 123.3 / 124.0 (121.3 to 126.8) | 120.0 / 120.8 (117.2 to 124.5) | 121.0 (117.4 to 125.0) |
| tt_wire_scale_2.0 | 7 / 5 | 131.2 / 131.9 (127.4 to 136.0) | 124.5 / 125.6 (117.9 to 132.2) | 126.8 (119.5 to 134.1) |
| ss_wire_scale_2.0 | 7 / 3 | 132.0 / 131.8 (116.3 to 144.0) | 102.3 / 102.7 (85.2 to 120.1) | 101.9 (82.7 to 119.7) |
| ff_wire_scale_2.0 | 6 / 7 | 127.5 / 128.0 (125.2 to 130.8) | 124.8 / 125.6 (121.5 to 129.9) | 126.1 (122.7 to 129.7) |

The bench now prints the same figure at its own trained codes for both groups (model_ck_high_group0_mean_ps, ...,
_quiet_ps; the clock front end's fields clk_charge_*_v_ps, clk_fixed_*_ps; the fit's clk_fit_*_rms_ps and
clk_fit_*_edges). At five places the logic, trained on the new model, kept the lane's clock codes, so group 0's
figures there are the table's; group 1 (its own mismatch offsets) read 116.6 ps at tt, 122.2 at ss, 129.3 at tt with
doubled wires, 99.0 at ss with doubled wires and 126.6 at ff with doubled wires. At ff it trained the clock to 7 / 7
(the lane's run: 6 / 7): ck high 126.3 ps (122.5 to 130.3), group 1 127.2 ps. The statistical eye's worst bit
(stat_eye_width_ui, model) read 0.722 UI at tt, 0.446 UI at ss and 0.821 UI at ff, against 0.758, 0.486 and 0.829 UI
in the bench model runs of the CI-form run of b3858ca: the clock's decision instants now move with
its duty. With doubled wires (no bench model runs there in the CI form) it read 0.518 UI at tt, 0.715 UI at ff and
0.220 UI at ss, with a transmitter window of 1 code there (model), where the transistor lane at the same codes left
its ck flop 4.2 ps from the data's last crossing to ck's sampling edge and 7.7 ps from that edge to the next
crossing (ck_flop_after_ps, ck_flop_before_ps; 0 errors).

What the clock's figures rest on:
- simulated (transistors): the clock line's level at code 6 (its bracketing pair, as before) and at the copy's code;
  the clock's front end (that copy's three receivers); the constant delays (the edge run, as before, printed; the
  block simulations no longer give them in place of a clock fit that failed: that stops the bench, "The fits over
  the range" below);
- interpolated: the clock's level at every other code, the data line's level there moved by the two lines'
  difference at the nearer simulated code. Scratch runs of bench model with clock copies at 6, 7 and 8 (`signoff
  sim` at tt, ss, and ss with doubled wire loads on a first form of the change that e68a040 committed, itself not
  committed; first written in e2a5f0e) checked that rule: from
  code 7 alone it put codes 6 and 8 within 0.25 mV of their own copies (ss with doubled wires: 0.17 and 0.24 mV; ss:
  0.01 and 0.19 mV; tt: 0.02 and 0.13 mV), against the clock's receiver steps of 2 to 6 mV, so the copies at 6 and 8
  (28 to 29 CPU-s each in those runs) were dropped;
- the data line's levels at codes 1, 3 and 11 stay interpolated between the codes either side (not simulated: 60 to
  200 mV from any threshold at tt, far outside any transmitter window);
- not modelled: the clock path's jitter still divides the receiver's noise by the bump's slope, not by the front
  end's move per volt (at the trained clock codes a level offset moves the clock's edges 1.1 to 2.1 times as far as
  the bump's slope alone does at the six places, model); the crosstalk in the bit-true model and the statistical eye
  moves each clock edge linearly (the neighbours' voltage at the crossing over the front end's move per volt), where
  clock_high_times takes it through the front end itself.

CPU: the clock's copy runs in the single copies' group (levels_data), beside the others; it took 21.4 CPU-s at tt,
24.4 at ss, 23.6 at ff, 25.1 at tt with doubled wires, 28.7 at ss with doubled wires and 33.6 at ff with doubled
wires (cpu_levels_clock_copies_s of the runs above), against 273 to 355 CPU-s of block simulations before
(block_cpu_s of the bench lane runs of the CI-form run of b3858ca at those places: 274.9, 309.2, 354.4, 281.0,
272.8, 315.2): 7 to 11 % more.

### The model at ss with doubled wires
The model's flop-input eye was 44.1 % wider than the transistor lane's at ss
with doubled wire loads (model_width_err_pct; CI-form run of 1b1115f, bench lane: tx 7 / rx 1, clock 8 / 6, the
lane's flop-input eye 0.550 UI, the model's 0.792; elsewhere 2.1 to 16.5 %). Read from that run's stored waveforms
(segment0/lane.dat: the bump, rx_amp's output ao, the restore's dr, the flop input d; transistors) against the model
on that run's params.json, on the same bits, codes and neighbours (model.compare_with_lane, line_waveforms,
front_end_edges), edge by edge over the 130 edges of the 383 checked bits, times after each bit's mux window (the
model's bump aligned to the lane's by its least-squares offset):

| | rising edges | falling edges |
|---|---|---|
| the lane's bump, crossing the trained threshold (321.5 mV) | 80.5 to 102.1 ps (21.6) | 91.2 to 117.3 ps (26.1) |
| the model's bump | 89.9 to 96.2 ps (6.3) | 93.7 to 102.3 ps (8.6) |
| the lane's front end, bump crossing to d | 96.2 to 106.8 ps | 109.8 to 120.9 ps |
| the model's front end | 104.4 to 108.0 ps | 113.7 to 122.4 ps |

So the miss lay at the bump (the lane's bump eye at that threshold 0.705 UI, the model's 0.901), not in the front
end's delays, the clock's duty (ck high 120.9 ps mean in the lane, 122.4 in the model) or the flop (the width compared
is the flop input's, before the flop's aperture). The lane's bump eye against the threshold peaked at 328 mV (0.808
UI), the model's at 324 mV (0.937): at code 1 the lane sat on the eye's lower slope. The lane's crossings departed
from the model's by amounts that repeat with the PRBS7 period (bits 66 and 193: 7.7 and 9.5 ps late; 30 and 157: 8.5
and 7.2 ps early), so they are the pattern's, not noise; and no set of edge responses could give them: the least-
squares fit of the lane's own bump by superposed victim and neighbour responses (1,200 free samples of six responses,
5 ps apart) left 2.53 mV rms and a bump eye of 0.800 UI at 321.5 mV.

The cause is the serialiser. The edge run drove the victim's tx_driver from a kit inverter; the lane drives it from
tx_mux4, whose output y takes some 75 ps from its window to mid-swing at ss with doubled wires and swings rail to rail
in more than a UI, and tx_pulse fires its charge on y's mid-swing. After a one-bit run y starts part-way and fires
early. A scratch edge run with the victim as tx_slice (this tree's blocks.edges_and_paths on the CI run's edges deck,
y probed; transistors): y at mid-swing 75.1 / 77.3 ps after its window after runs of four bits or more (rising /
falling), 58.5 and 60.8 ps falling after a lone 1, 67.5 and 67.9 ps inside 1010, 73.5 ps rising after 000101. y as a
ramp between its rails, 141 ps up and 145 ps down, gives those eight edges within 1.6 ps rms (ss 134 / 136 ps, 0.9 ps;
tt 131 / 132 ps, 0.7 ps; ff 129 / 130 ps, 0.4 ps; tt with doubled wires 134 / 136 ps, 1.0 ps; ff with doubled wires
131 / 133 ps, 0.7 ps: at every place the ramps are a little over a UI, the shifts at ss with doubled wires largest).

What changed (halswing/blocks.py, halswing/model.py):
- the edge run's victim is tx_slice on the lane's serial stimulus (lane.serial_stimulus), its responses from where
  the bit's window opens, and the neighbours switch there, as in the lane (VICTIM_SERIALISED);
- its y is probed and fitted (blocks.mux_departures, fit_tx_mux: least squares over the ramps' two times on a 1 ps grid
  to 3 UI; of equal residuals the pair nearest equal, since where the fall reaches its rail after a lone 1 the run's
  bits show only (1 - UI / rise) x fall); the check fit_tx_mux holds with four edges after a one-bit run or more, the
  times inside their grid and the residual within 3 ps rms (MUX_FIT_RMS_MAX), and stops the bench as the others do;
- the model moves each victim edge of a data line by the ramp's shift (model.mux_shifts, in wave: the bit-true model,
  the training, the statistical eye's exact bits, the comparison with the lane), and every edge of the clock line by
  (ramp - UI) / 2 (model.clock_mux_shift, below).

The model against the stored lanes of that CI run, recomputed offline on this tree's code (model_width_err_pct, the
flop-input width; in brackets the bump's, model_width_err_bump_pct):

| place | before | responses serialised | and the ramps | bench model of this tree (its own block runs) |
|---|---|---|---|---|
| ss, doubled wires | 44.1 (27.7) | 34.9 (21.0) | 9.2 (0.04), ramps 141 / 145 ps | 9.9 (0.04): params of bench model at ss x2 below |
| ss | 16.5 (5.4) | 14.6 (8.1) | 4.5 (0.8), 134 / 136 ps | |
| tt | 5.1 (2.5) | 3.9 (2.4) | 1.2 (1.7), 131 / 132 ps | |
| ff | 2.1 (1.2) | 2.3 (0.8) | 1.5 (2.0), 129 / 130 ps | |
| tt, doubled wires | 2.6 (3.8) | 1.1 (3.8) | 8.1 (2.6), 134 / 136 ps | |
| ff, doubled wires | 2.8 (2.2) | 4.3 (2.7) | 1.9 (3.2), 131 / 133 ps | |

("responses serialised" and "and the ramps" take the scratch edge runs' responses into the CI run's params; the last
column is the params.json of bench model at ss with doubled wires of this tree, run /work/runs/model2/model_ss2.)

Runs of this branch (`signoff sim signoff/halswing.toml BENCH --corner C --at wire_scale=W`, each in its run folder
under /work/runs/model2; block simulations and lanes on the transistors, training and statistical eyes on the model;
every fit held in every run). Form A: the serialised edge run and the data's ramps, the clock line without a shift
(commit "Notes and the fit's bound ..." of this branch); form B: A and the clock line's shift (clock_mux_shift), this
tree:

| run | form | codes data tx / rx, clock tx / rx | lane's flop-input eye (UI) | bit errors | model_width_err_pct (bump) | ck flop after / before, ckb (ps) | statistical eye, worst bit (UI) |
|---|---|---|---|---|---|---|---|
| CI-form run of 1b1115f, ss x2 | before | 7 / 1, 8 / 6 | 0.550 | 0 | 44.1 (27.7) | 41.7 / 25.0, 33.7 / 35.0 | |
| lane_ss2, model_ss2: ss x2 | A | 7 / 2, 8 / 6 | 0.707 | 0 | 6.9 (0.9) | 49.7 / 36.8, 41.3 / 46.7 | 0.067 (bit 2) |
| lane_ss2_b: ss x2 | B | 7 / 1, 8 / 6 | 0.550 | 0 | 9.9 (0.04) | 41.2 / 24.8, 33.4 / 35.0 | 0.159 (offline, its params and codes) |
| CI-form run of 1b1115f, ss | before | 8 / 3, 9 / 6 | 0.807 | 0 | 16.5 (5.4) | | 0.537 |
| lane_ss, model_ss: ss | A | 8 / 4, 8 / 4 | 0.789 | 0 | 3.3 (0.1) | 57.5 / 33.0, 37.7 / 59.0 | 0.256 (bit 4) |
| lane_ss_b, model_ss_b: ss | B | 8 / 3, 9 / 7 | 0.807 | 0 | 4.4 (0.8) | 45.6 / 52.0, 49.4 / 49.2 | 0.324 (bit 13) |
| CI-form run of 1b1115f, tt | before | 8 / 6, 8 / 6 | 0.899 | 0 | 5.1 (2.5) | 49.0 / 58.7, 55.3 / 52.9 | 0.712 |
| lane_tt: tt | A | 8 / 7, 8 / 6 | 0.913 | 0 | 1.2 (1.9) | 50.2 / 59.2, 56.4 / 53.4 | |
| lane_tt_b, model_tt_b: tt | B | 8 / 7, 8 / 6 | 0.913 | 0 | 1.2 (1.9) | 50.2 / 59.2, 56.4 / 53.4 | 0.701 |
| CI-form run of 1b1115f, ff | before | 7 / 6, 7 / 6 | 0.933 | | 2.1 (1.2) | | 0.785 |
| lane_ff_b, model_ff_b: ff | B | 7 / 6, 6 / 6 | 0.933 | 0 | 1.5 (2.0) | 56.3 / 58.2, 53.8 / 59.3 | 0.756 |
| CI-form run of 1b1115f, tt x2 | before | 7 / 5, 7 / 5 | 0.921 | | 2.6 (3.8) | | |
| lane_tt2_b: tt x2 | B | 8 / 7, 7 / 5 | 0.753 | 0 | 4.5 (4.4) | 41.6 / 49.4, 41.5 / 49.8 | |
| CI-form run of 1b1115f, ff x2 | before | 7 / 7, 6 / 6 | 0.892 | | 2.8 (2.2) | | |
| lane_ff2_b: ff x2 | B | 7 / 8, 6 / 6 | 0.902 | 0 | 1.8 (3.2) | 53.2 / 58.7, 54.0 / 55.4 | |

Every row of bench lane met in these runs (eye_width_wire2x asks 0.5 UI; at tt with doubled wires the logic trained tx 8
/ rx 7, the threshold 9.5 mV under the level, where the CI run's tx 7 / rx 5 gave 0.921 UI, and the lane's eye was 0.753
with the model 4.5 % of it); bench model at ss missed stat_eye_width (0.3 UI) with form A and met it with form B;
tx_window at ss 2 codes with form B (3 asked, 2 in the CI run), stat_eye_shortfall_ui 0.127 UI (0.053 in the CI run); at
tt and ff (bench model, form B) stat_eye_width 0.701 and 0.756 UI, tx_window 2 and 1 codes (as in the CI run),
stat_eye_shortfall_ui 0.016 and 0.011 UI (0.040 and 0.023). The aim for ss with doubled wires, the trained codes'
flop-input eye at 0.7 UI or more, was met with form A (0.707 UI at rx 2) and not with form B (0.550 UI at rx 1, the
codes of the CI run). Form B is kept: its clock is the lane's at the bump (above), and with form A the statistical eye
at ss fell to 0.256 UI at its trained codes (0.387 at the CI run's codes, recomputed offline), where form B's training
keeps the CI run's data codes. What the lanes say of the two: the model's sampling instants against its own flop input,
read as the lane's margins are (after less before, ck and ckb), lie 2.1 ps late of the lane's with form A and 6.9 ps
early with form B (lane_ss2's codes; lane 12.9 / -5.4 ps, form A 5.2 / 10.8, form B -12.8 / -7.2). Of those 6.9 ps the
clock path from the clock bump to ck and ckb takes 4.7 / 2.2 ps more in the lane than in the model (lane_ss2: 116.4 /
117.4 ps against 111.7 / 115.2; at tt 51.7 / 56.4 against 51.7 / 55.5), and the data front end's rising edges take about
6 ps less (bump to d 102.7 to 113.6 ps against the model's 109.2 to 118.2). With the clock path lengthened by the lane's
difference (clk_fixed_* + 4.7 / 2.2 ps on lane_ss2_b's params; scratch, the training alone, run
/work/runs/model2/train_exp) the logic still trained data rx 1 (clock 8 / 5); with the data front end's rising edges
also 6 ps sooner (fe_fixed_rise_ps - 6: the lane's rising bump-to-d delays at rx 1 average 102.5 ps against the model's
106.9, though the model's overdrive integral over the 30 ps after each rising crossing is the larger, 319 against 268
mV*ps) it trained rx 2 (window 0 to 4, stress 2; clock 8 / 5; no lane run at those codes). The training's receiver
centring (RXC: the middle of the least-stress run of error-free codes, 0 to 3 here) keeps rx 1 where the model's own
bit-true eye on the lane's bits is 0.605 UI against 0.755 at rx 2; the statistical eye of line 0 at tx 7 reads 0.231 UI
at rx 1 and 0.200 at rx 2 (front_end_spread taken whole: the larger spread at rx 2, above the level, puts it behind).
Edge by edge after the fix (lane_ss2_b against the model on its params; means by the run before each edge, the lane's
less the model's): after a lone bit the lane's bump crosses 6.7 / 4.8 ps later than the model's (rising / falling),
after a two-bit run 8.1 / 8.7 ps earlier, after three bits 5.6 / 4.7 ps earlier, after four or more within 3 ps; at d
after two bits 14.0 / 12.4 ps earlier, after three 9.1 / 7.7. The edge run's PRBS7 bits hold no edge after a two- or
three-bit run (lone bits, 1010, and runs of six and seven), so the ramps are fitted on lone bits alone, and a ramp at
its rail within two UI gives no shift after two bits: the serialiser's (and the front end's) output has a tail that the
ramp lacks. The next step: edges after two- and three-bit runs in the edge run, and the serialiser's node with a tail
(an exponential approach, one time constant a direction: about 77 ps from the lone bits' 17.5 ps, which would give 3 ps
after two bits, less than the lane's 8).
So what is left at ss with doubled wires is where the model samples against the data (the clock path from the bump to
the flops, and the data front end's rising delay, each some 4 to 6 ps off the lane's), which moves the receiver code the
training keeps; signoff/pending's training_shortfall.

Tried and not kept: the data front end with memory, its amplifier's output as an integrator of the overdrive between
its rails (-Q_rise, +Q_fall): after a short bit it starts part-way and its next edge comes early. Offline at ss with
doubled wires it moved the model's rising front-end delays to 85.1 to 108.6 ps (the lane's 96.2 to 106.8) and its
width to 0.441 UI, 19.9 % narrow of the lane's, with the ramps; with the charges fitted on edges from a rail it has
too much memory. The lane's front end does have some: its rising delays spread 10.6 ps against the model's 6.3.

The clock line's replica serialiser (tx_clock's tx_mux4) toggles every UI; a node that toggles so with ramps over a
UI swings symmetrically about mid-swing, so both of its edges leave (ramp - UI) / 2 early (model.clock_mux_shift, the
mean of the data serialiser's two ramps, the replica taken as the data's: 9 ps at ss with doubled wires, 3.25 ps at
tt). mux_shifts' ramp, started from a rail, does not settle symmetrically: with 141 / 145 ps it left one edge of each
pair on time and the other 19.5 ps early (ck high 142 ps in the model against the lane's 120.9), so the clock line
takes the symmetric shift instead. Read against the lanes of this tree (the clock bump's crossings of the trained
clock threshold, after the clock's transmitter edges, the model's bump aligned to the lane's by the data line's
offset): at ss with doubled wires (run lane_ss2) the lane's up / down crossings 150.0 / 146.6 ps, the model's 157.6
/ 157.0 without the shift and 148.6 / 148.0 with it; at tt (run lane_tt) 88.8 / 90.2 ps, the model's 92.9 / 93.1 and
89.6 / 89.8. The lane's neighbours (and now the edge run's) are tx_driver copies behind inverters, switching where
the victim's window opens; in the bus they are serialised lines like the victim; the model follows the lane.

## The fits over the range
The model's parameters at a corner are fits to the block simulations (above); each fit is checked as it is made
(halswing/blocks.py, FitChecks), printed as `<check>_<figure> = value`, `<check>_ok = 1` or `0` and a line `# fit
<check>: held` or `# fit <check>: FAILED: why`, in benches model and lane and in bench fits. A fit that does not hold
stops benches model and lane once every block simulation has run (a line `# ERROR fit <check>: why` on stderr for
each, exit 1); no fit falls back on another form (the constant delays fe_delay_* and clk_delay_* are printed, never
taken for a front end whose fit failed; before, clock_front_end_fields gave the model those constant delays whenever
one of the clock's three fits failed, and printed nothing: the design failures' notes, "Block simulations and the
model"). Bench fits (`python3 benches/link.py fits`, the [[bench]] fits with every leaf cell, no row) runs the block
simulations alone and exits 1 when a fit fails; `make fits` runs it at each corner's process at both ends of the
supply (0.665, 0.735 V) and of the temperature range (0, 100 C) with wire_scale 1 and 2, 24 places (FITS_CORNERS,
FITS_AT and FITS_JOBS choose fewer, e.g. `make fits FITS_CORNERS=ss FITS_AT="--at vdd=0.665 --at temp=0 --at
wire_scale=2"`), and scripts/fits_summary.py prints each place's fits, which failed and why; a place that fails fails
the target.

The bounds are argued from today's figures: the block runs of the CI-form run of 72895b0 at its nine places (bench
model at tt, ss, ff; bench lane at the six places; transistors), their stored waveforms and logs fitted again by this
tree's code (scratch: halswing.blocks.block_params with ngspice's runs replaced by their stored logs). Every check
held at the nine places on that replay.

| check | fit (what the model takes) | holds when | today (nine places) |
|---|---|---|---|
| fit_levels_copies | each level copy's level and drift (fit_level: level, drift, four bits' terms, over 20 bits after 8; the long copy over 127 after 16) | residual <= 8 mV rms; level within 5 to 95 % of vdd | 1.7 to 4.0 mV rms (the long copies the largest) |
| fit_levels_pairs | each bracketing pair's settled level (the drift's zero) and time constant (codes 4, 7, 10 and the clock's 6) | the drift falls with the level (else the bench stops at once); time constant 0.5 to 10 ns; the zero no further outside the two starts' levels than their span | 1.29 to 2.76 ns; the zero up to 0.40 of the span outside (code 10, ff with doubled wires), 0 to 0.13 elsewhere |
| fit_levels_settle | each single copy's level, its fit plus time constant x drift | that correction <= 15 mV at codes 4 to 10, the long copy and the clock's copies; <= 50 mV at the end codes 0, 2, 12 | -3.6 to 6.3 mV; 3.3 to 23.0 mV |
| fit_levels_long_bias | the short fits' bias that the long copy reads, added at codes 4 to 10 | <= 10 mV | 3.9 to 5.3 mV |
| fit_levels_table | the levels per code, codes 1, 3, 11 interpolated; the clock line's, the data's moved by the lines' difference at the nearest simulated code | 13 finite values, monotonic, within 5 to 95 % of vdd; the clock's simulated levels within 20 mV of the data's at the same code | the clock's -4.8 to -0.1 mV from the data's |
| fit_edge_responses | the victim's edge responses and the crosstalk responses (1 ns windows) | each victim response moves <= 2 % of its end value over its last UI; rising and falling end values within a factor 2; each crosstalk peak <= 25 % of the victim's | <= 0.03 mV of 61 to 90 mV; 0.96 to 0.99; 6.6 to 7.5 % |
| fit_fe_rise, fit_fe_fall | the data front end's charge Q and fixed delay D (fit_edges over clean_pairs of its three receivers at rx-2, rx, rx+2) | >= 8 edges, >= 2 thresholds with >= 3 each; Q > 0 and below the top of its grid (the least overdrive integral within a UI); 0 <= D <= 250 ps; residual <= 6 ps rms | 12 to 16 edges, 3 thresholds; 0.32 to 3.54 ps rms |
| fit_fe_slew | the flop input's 10-90 % edge time (the model's flop-input waveform) | >= 3 edges measured each way (within a UI) | 4 or 5 each way, 9 to 39 ps |
| fit_clock_ck_rise, _ckb_rise, _ck_fall | the clock front end's Q and D for each edge (fit_edges over clean_pairs of three rx_clock on each clock copy) | >= 16 edges, >= 2 thresholds with >= 5 each; Q, D and the residual as the data's; the fitted front end answers the copies' clean crossings (no other the same way within a UI) as the circuit does on >= 90 % of them | 20 to 33 edges (one copy); 0.19 to 2.88 ps rms; answers unlike the circuit's on none of 26 to 30 |
| fit_flop_aperture | the vernier's flip, setup and hold per data-edge direction | >= 3 clean captures each side of each flip; <= 2 captures on the wrong side; setup, hold >= 0 | 0 on the wrong side; windows 11.8 to 43.2 ps |
| fit_noise_jitter | the input-referred noise (.noise) and the clock line's slope that the jitter divides it by | noise 0.001 to 5 mV rms; slope >= 0.05 mV/ps | 0.17 to 0.25 mV; 0.88 to 4.83 mV/ps |
| fit_supply (benches model, lane and fits; when it fails, or a supply deck cannot run, the budget's eye is not printed and the rows' model goes on: blocks.BUDGET_ONLY_FITS) | the supply sensitivities of the budget (the section on the budget between two chiplets) | rx_amp's threshold (data, clock replica) moves -0.5 to 1 mV/mV with its own supply (the forwarded reference held) and -0.1 to 1.5 mV a mV of the reference, the reference path's time constant 1 to 100 ns, the line's level rises 0.05 to 1 mV/mV with its supply, vmid 0.45 to 0.55; each path's delay moves at most 2 ps/mV with >= 4 edges of each kind measured at each supply; the threshold's AC move finite and >= 0; each level copy's settling <= 15 mV | bench model at tt, ss, ff and bench fits at tt (/work/runs/budget/fits_tt, 15 fits, all held), not over the 24 places of make fits: 0.475 to 0.523 mV/mV, 0.500, 0.556 to 0.665; -0.035 to -0.118 ps/mV, 5 edges; settling -0.9 to 3.0 mV |

The residual's bound, 6 ps rms for every front end, is 1.7 times the largest of today (3.54 ps, the data's rising fit
at ss with doubled wires), a quarter of the 22.8 ps that the data's falling fit at ff read before its crossings were
paired by clean_pairs (below), and 5 % of a UI. A charge at the bottom of its grid (grid_end = -1, the fit a constant
delay) holds when its residual does.

Paths that do not follow their inputs are not failed fits but circuit results, printed as `stuck_<path> = 1` and
why: the flop input answering fewer than half of the bump's crossings within 250 ps, or fewer than half of its edges
swinging from 10 to 90 % within a UI (front_end); ck or ckb in the edge run answering fewer than half of the clock
bump's crossings (clock_path); no receiver on the clock copies answering half of its crossings for one of the three
edges (clock_front_end); ck never rising in the vernier's pre-run (flop_clock). The model's parameters then carry
stuck_paths and the model decides nothing (no clock at the flops: no eye, the flops hold their bit, no ck high time),
so that every row of the model fails on it; the bench does not stop there, because signoff counts a bench that stops
as no catch of a fault, and the circuit fault that CI plants for the model (rx_clkbuf's ck pull-up at 4 fins, a
[[fault]] of signoff/halswing.toml) is such a path at every corner: on the stored runs of that fault in the CI-form run
of 72895b0, replayed, the flop input's rising edges took 177 ps to swing at tt (stuck front_end), at ss ck never rose
(stuck flop_clock, front_end and clock_front_end), and at ff every fit held (the flop input's rising edges 110 ps)
and the model's statistical eye of every bit at that run's trained codes was 0 UI on the fits replayed (model): the
fault stays caught at all three corners, and no bench stops on it. Bench fits fails on a stuck path as on a failed fit.

What the checks found (the design failures' notes, "Block simulations and the model", have each):
- at ff (the CI corner), the data front end's falling fit had a residual of 22.8 ps rms, its charge at the top of its
  grid: a crossing that dipped back above the threshold of the receiver at rx-2 for 6 ps was paired with the next
  real edge 230 ps on. Fixed by clean_pairs (the clock's pairing rule) for the data too; the fit then read 0.34 ps rms.
- at ss, 0 C, 0.665 V with doubled wire loads, the clock fit had one threshold (10 and 11 edges) and the model took
  the constant delays silently: the clock's one copy sat 23 mV below the clock threshold at the receivers' middle
  code, and two of its three receivers never switched. Fixed by two copies either side of the threshold by their
  first estimates (clock_copy_codes): there every fit then held (40 to 44 clock edges at 3 thresholds, 1.3 to 3.5 ps
  rms, 3 of 60 crossings answered unlike the circuit). The two copies took 42.9 to 72.6 CPU-s a place at 20 of the
  places (the other four replayed; first written in 95ac325, no record names that run's tree;
  cpu_levels_clock_copies_s; one copy took 21.4 to 33.6 at the six places above, 36.6 at ss, 0 C, 0.665 V with
  doubled wires), in block simulations of 253 to 430 CPU-s (block_cpu_s).
- at ff, 0 C, 0.665 V the data's rising edges took 40.0 to 41.1 ps at all three thresholds (bench fits, transistors;
  first written in 8bbdfc8): the fit's charge sat at the bottom of its grid, 0.27 ps rms, a constant delay that
  describes the edges; the first form of the check failed it as "no dependence on the overdrive", and the rule was
  dropped (a charge at the top of the grid still fails: the model would give the edge with the least integral none).
- at ss, 100 C, 0.735 V with doubled wires two fits do not hold (7.11 and 6.12 ps rms; bench fits, commit 8bbdfc8):
  receivers two codes from the middle answer a short excursion past their threshold with a runt output, and the
  model's front end has no memory of an unfinished swing. Open: the place fails `make fits` (the design failures'
  notes).

### The last run
`make fits FITS_JOBS=8` on a clean clone of 9eade5d (the final form of rx_amp, biased from iref, and the fits' runt
rule; CI's environment: an empty HOME, the project's .venv first on PATH, HALSWING_SLOTS=5 in a slot folder of its
own, one flow beside it on the machine), 2026-12-21 from 20:29 to 21:19 UTC: exit 0, `places = 24`, `places_failed =
0`: every fit held at all 24 places (14 checks each) and no path was stuck (block simulations: transistors, schematic
netlists). From 9eade5d to f848e37, the release check's tree, only flow/config.mk, the hold fault's patch and docs
changed: the block simulations, their fits, checks and cells are the same. The place that failed in the runs before
(ss, 100 C, 0.735 V with doubled wires, on the self-biased rx_amp and before the runt rule: the data's rising fit 7.11
ps rms, the clock's ck falling 6.12) read 1.32 and 1.43 ps rms here. Q in V*ps, D and rms in ps, edges the pairs
fitted (the clock's over two copies, three receivers each); scripts/fits_summary.py's table, its places renamed:

| place | held | clock ck rise Q / D / rms / edges | ckb rise | ck fall | data rise Q / D / rms / edges | data fall | levels: rms max / long bias (mV) | flop window (ps) |
|---|---|---|---|---|---|---|---|---|
| tt, 0 C, 0.665 V, wires x1 | yes | 0.4095 / 34.35 / 0.5905 / 62 | 0.7096 / 30.47 / 0.748 / 56 | 0.7096 / 29.67 / 0.7609 / 56 | 1.594 / 8.97 / 0.4088 / 15 | 0.1456 / 47.67 / 0.7361 / 15 | 3.199 / 5.072 | 16.67 |
| tt, 0 C, 0.665 V, wires x2 | yes | 0.6468 / 43.45 / 0.6868 / 66 | 0.7231 / 46.52 / 0.6553 / 60 | 0.7176 / 45.91 / 0.6594 / 60 | 0.001044 / 67.99 / 0.5205 / 15 | 0.9493 / 37.85 / 0.9255 / 15 | 3.4 / 5.185 | 27.63 |
| tt, 0 C, 0.735 V, wires x1 | yes | 0.3953 / 29.68 / 0.5401 / 66 | 0.3695 / 34.55 / 0.4147 / 60 | 0.3682 / 34.25 / 0.4074 / 60 | 0.06853 / 39.9 / 0.3155 / 15 | 0.6148 / 26.41 / 0.4522 / 15 | 3.426 / 5.234 | 14.25 |
| tt, 0 C, 0.735 V, wires x2 | yes | 0.7421 / 34.91 / 0.7605 / 66 | 0.5179 / 45.53 / 0.581 / 60 | 0.5106 / 45.59 / 0.5973 / 60 | 2.022 / 12.92 / 0.4401 / 15 | 0.2489 / 52.92 / 1.097 / 15 | 3.829 / 5.029 | 22.88 |
| tt, 100 C, 0.665 V, wires x1 | yes | 0.5398 / 30.29 / 1.38 / 66 | 0.2942 / 44.84 / 0.7908 / 60 | 0.2852 / 44.32 / 0.7826 / 60 | 0.821 / 24.92 / 0.5983 / 15 | 0.3562 / 42.4 / 0.8457 / 15 | 3.135 / 5.098 | 16.43 |
| tt, 100 C, 0.665 V, wires x2 | yes | 0.698 / 41.88 / 1.555 / 66 | 0.4191 / 58.47 / 1.014 / 60 | 0.4121 / 57.72 / 1.005 / 60 | 1.912 / 15.55 / 1.329 / 15 | 0.3891 / 60.44 / 1.72 / 15 | 3.318 / 4.693 | 29.6 |
| tt, 100 C, 0.735 V, wires x1 | yes | 0.4749 / 27.71 / 1.009 / 66 | 0.312 / 40.29 / 0.4572 / 60 | 0.3096 / 39.92 / 0.462 / 60 | 1.384 / 10.1 / 0.505 / 15 | 0.23 / 42.4 / 1.324 / 15 | 3.471 / 5.017 | 15.38 |
| tt, 100 C, 0.735 V, wires x2 | yes | 0.9551 / 30.53 / 1.463 / 66 | 0.4882 / 52.03 / 0.7505 / 60 | 0.4731 / 51.99 / 0.7491 / 60 | 1.668 / 17.89 / 0.5906 / 15 | 0.408 / 53.23 / 2.055 / 15 | 3.747 / 5.178 | 24.67 |
| ss, 0 C, 0.665 V, wires x1 | yes | 0.6094 / 37.74 / 1.746 / 66 | 0.5526 / 45.07 / 1.614 / 60 | 0.5526 / 44 / 1.617 / 60 | 0.2286 / 53.68 / 0.7342 / 15 | 0.661 / 41.02 / 0.8321 / 15 | 2.979 / 5.959 | 22.89 |
| ss, 0 C, 0.665 V, wires x2 | yes | 0.7706 / 56.97 / 2.666 / 47 | 1.102 / 53.64 / 2.343 / 40 | 1.102 / 52.54 / 2.355 / 40 | 1.64 / 35.52 / 2.3 / 13 | 0.5625 / 71.85 / 2.212 / 15 | 3.074 / 5.051 | 41.22 |
| ss, 0 C, 0.735 V, wires x1 | yes | 0.3585 / 39.88 / 1.597 / 49 | 0.9637 / 26.59 / 1.363 / 43 | 0.9568 / 26.29 / 1.355 / 43 | 1.582 / 8.731 / 0.9662 / 15 | 0.09911 / 57.11 / 1.1 / 15 | 3.23 / 6.008 | 17.68 |
| ss, 0 C, 0.735 V, wires x2 | yes | 0.6972 / 49.13 / 1.121 / 66 | 0.7666 / 52.88 / 1.172 / 60 | 0.7675 / 52.54 / 1.182 / 60 | 0.2395 / 64.18 / 0.8169 / 15 | 0.8938 / 47.4 / 1.271 / 15 | 3.329 / 5.814 | 33.95 |
| ss, 100 C, 0.665 V, wires x1 | yes | 0.4053 / 42.88 / 2.252 / 58 | 0.3479 / 54.8 / 1.625 / 50 | 0.341 / 53.86 / 1.627 / 50 | 1.094 / 22.27 / 0.9247 / 13 | 0.0429 / 78.15 / 1.406 / 15 | 3.318 / 4.989 | 22.03 |
| ss, 100 C, 0.665 V, wires x2 | yes | 0.9433 / 49.19 / 2.34 / 52 | 0.7474 / 66.66 / 1.924 / 50 | 0.7387 / 65.21 / 1.927 / 52 | 1.847 / 25.68 / 2.281 / 13 | 0.5728 / 73.16 / 2.292 / 14 | 3.749 / 3.968 | 43.25 |
| ss, 100 C, 0.735 V, wires x1 | yes | 0.3847 / 39.43 / 1.977 / 66 | 0.4875 / 44.58 / 1.488 / 55 | 0.4796 / 44.1 / 1.481 / 55 | 1.059 / 21.79 / 0.8585 / 15 | 0.1166 / 63.51 / 1.372 / 15 | 3.34 / 5.867 | 19.71 |
| ss, 100 C, 0.735 V, wires x2 | yes | 0.9339 / 44.31 / 1.744 / 52 | 0.6914 / 63.41 / 1.444 / 52 | 0.6607 / 63.41 / 1.431 / 52 | 1.704 / 26.72 / 1.324 / 13 | 0.1102 / 90.83 / 1.91 / 15 | 3.676 / 5.012 | 35.88 |
| ff, 0 C, 0.665 V, wires x1 | yes | 0.3259 / 28.65 / 0.2527 / 66 | 0.4106 / 29.81 / 0.2768 / 60 | 0.4114 / 29.08 / 0.2769 / 60 | 0.02179 / 37.49 / 0.2871 / 15 | 0.6898 / 21.01 / 0.4773 / 15 | 3.317 / 4.17 | 14.56 |
| ff, 0 C, 0.665 V, wires x2 | yes | 0.3875 / 37.54 / 0.3457 / 66 | 0.6378 / 35.97 / 0.3238 / 60 | 0.6357 / 35.45 / 0.3237 / 60 | 1.432 / 19.51 / 0.4429 / 15 | 0.2883 / 43.62 / 0.5114 / 15 | 3.711 / 4.003 | 20.61 |
| ff, 0 C, 0.735 V, wires x1 | yes | 0.3194 / 25.37 / 0.3453 / 65 | 0.3266 / 28.6 / 0.3177 / 59 | 0.33 / 28.23 / 0.3205 / 59 | 1.341 / 9.871 / 0.2934 / 15 | 0.2144 / 30.15 / 0.3817 / 15 | 3.52 / 3.984 | 11.81 |
| ff, 0 C, 0.735 V, wires x2 | yes | 0.4586 / 31.29 / 0.3788 / 66 | 0.432 / 36.09 / 0.3684 / 60 | 0.4291 / 36.06 / 0.3681 / 60 | 0.0015 / 44.88 / 0.3651 / 15 | 0.8321 / 26.14 / 0.5303 / 15 | 3.951 / 4.114 | 17.02 |
| ff, 100 C, 0.665 V, wires x1 | yes | 0.5806 / 23.39 / 0.77 / 66 | 0.2173 / 38.11 / 0.4018 / 60 | 0.2097 / 37.71 / 0.3978 / 60 | 1.388 / 10.3 / 0.3786 / 15 | 0.1703 / 39.33 / 0.6193 / 15 | 3.378 / 3.961 | 13.15 |
| ff, 100 C, 0.665 V, wires x2 | yes | 0.6617 / 32.03 / 1.033 / 66 | 0.339 / 46.38 / 0.538 / 60 | 0.3375 / 45.86 / 0.5379 / 60 | 1.685 / 15.12 / 0.6231 / 15 | 0.2563 / 48.9 / 1.034 / 15 | 3.758 / 4.252 | 18.85 |
| ff, 100 C, 0.735 V, wires x1 | yes | 0.5365 / 22.01 / 0.6772 / 66 | 0.2546 / 33.62 / 0.3335 / 60 | 0.253 / 33.34 / 0.3361 / 60 | 1.575 / 7.154 / 0.4387 / 13 | 0.1776 / 35.15 / 0.5684 / 12 | 3.631 / 4.167 | 10.29 |
| ff, 100 C, 0.735 V, wires x2 | yes | 0.8231 / 26.35 / 0.8195 / 66 | 0.3289 / 42.63 / 0.4715 / 60 | 0.3229 / 42.58 / 0.4726 / 60 | 1.242 / 21.8 / 0.4702 / 15 | 0.5331 / 37.37 / 0.67 / 15 | 4.053 / 4.445 | 16.46 |

The circuit fault that CI plants (rx_clkbuf's ck pull-up at 4 fins), bench fits on a copy of tree bfdc3a5 (halswing/
as 8bbdfc8) with the fault's patch, `--corner tt,ss,ff`: at tt the flop input's rising edges do not swing in a UI
(stuck front_end), at ss neither that nor ck in the vernier's pre-run (stuck front_end and flop_clock), and at ff
every fit held: benches model and lane would stop at none of the three, and the model decides nothing at tt and ss.
