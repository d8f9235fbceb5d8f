# Channel notes: the trace model, its fitted ladder, the bump and bench `channel`

The channel is bench side, not IP: the 2 mm interposer trace between the two chiplets' bumps, with the data (or
clock) line d between two neighbours a and b. Everything below was run on this machine (ngspice 45, scikit-rf 2.3,
numpy 2.4, scipy 1.17). Cited documents go by title and section only.

## Files
| file | what |
|---|---|
| `halswing/channel.py` | the scikit-rf model (three-line RLGC), the fits, the ladder's elements, nodal analysis, the netlist writer and reader, the pulse response by inverse FFT |
| `scripts/make_channel.py` | the build step: `python3 scripts/make_channel.py build/channel/channel.spice [--plot PNG]` (the Makefile's `make channel`) |
| `build/channel/channel.spice` | generated, never committed: `.subckt hs_channel d_near d_far a_near a_far b_near b_far vss` |
| `benches/lib/bump.sp` | `.subckt hs_bump pad vss`: 150 fF of pad and ESD, `{150f*line_cap_scale}` |
| `benches/channel.py` | bench `channel` (a command bench of signoff/halswing.toml) |
| `tests/test_channel.py` | quick pytest tests of the model, fit, netlist and bench helpers (about 8 s, no ngspice) |
| `docs/channel_loss.png` | \|S21\| of the model and the fitted ladder, DC to 16 GHz (written by `make_channel.py --plot` on the tree of d935f92) |

## The model: the specification's channel
A uniform three-conductor line, lines d, a, b, 2 mm, 50 ohm ports. The chain matrix is computed from the line's
modes with numpy (the series impedance is the same scalar for every line, so the modes are those of the
capacitance matrix) and turned into a six-port skrf `Network`. With the neighbours' coupling set to zero it equals
skrf's `DefinedGammaZ0` line to 1e-9 (a test).

| parameter | value | reason |
|---|---|---|
| length | 2 mm | the specification's trace, bumps excluded |
| C to ground | 0.2 pF/mm | the specification's figure |
| C to each neighbour | 0.03 pF/mm | the specification's figure; a and b do not couple to each other |
| C of a, b to the next line out | 0.03 pF/mm, lumped to ground | that line is not modelled (held at AC ground), so every line carries 0.26 pF/mm with quiet neighbours, as in a bus |
| L | 0.45 nH/mm | loop inductance of a 2 um x 1 um bar over a return plane 3.2 um away: (mu0 / 2 pi) ln(2 h / g), g = 0.2235 (w + t) the bar's geometric mean distance; the wave is slow (0.31 c): the field sits in the thin oxide while the current returns further away |
| mutual L | none | the lines couple by capacitance only, as the specification gives them; left out on purpose, said here |
| Rdc | 9.0 ohm/mm | copper at 1.8e-8 ohm m (a narrow line, a little above bulk 1.7e-8), 2 um x 1 um |
| skin | Rs sqrt(f) (1 + j), Rs = k sqrt(pi mu0 rho) / (2 (w + t)) | the perimeter formula times a crowding factor k (current crowds on the face towards its return); the (1 + j) carries the internal reactance and keeps the model causal |
| crowding k | 1.1520 | the one free parameter, solved (brentq) so that the loss at 4 GHz is the specification's 2.0 dB with the neighbours in 50 ohm; R(4 GHz) = 12.24 ohm/mm |
| G | w C tan_delta, tan_delta = 0.005 | deposited silicon oxide of the interposer; on every capacitance (ground and coupling); adds about 0.01 dB at 4 GHz |

Model figures (Python): loss 1.46 dB at 10 MHz (the 18 ohm of DC resistance), 1.68 dB at 1 GHz, 2.00 dB at 4 GHz,
2.45 dB at 8 GHz, 3.20 dB at 16 GHz; Z0 = 41.6 ohm and sqrt(LC) delay 21.6 ps with quiet neighbours; group delay
between 50 ohm ports 25.2 ps at 1 GHz.

## The ladder and its fit
Three identical ladders (a and b with C0 and the dielectric branch scaled by 0.23/0.2 for their outer neighbour),
each of 4 pi sections:
- series: R0 (Rdc), an inductor L0 and four parallel R-L skin branches (corners 0.15, 1, 6, 40 GHz), from a
  non-negative least-squares fit of the model's series impedance per length, 10 MHz to 50 GHz, relative error
  (largest 2.8 %). L0 = 0.469 nH/mm: the external inductance plus the skin's internal inductance at the top of the band.
- shunt: C0 and one series R-C dielectric branch (corner 8 GHz, 0.5 % of C0), from the same kind of fit.
- a coupling capacitor d-a and d-b at every node (end nodes half).
- behind each ladder a lossless T line (`T... z0=... td=... rel=10`) with z0 = sqrt(L0 / C0) that holds a share of
  the line's L0 and C0; the ladder keeps the rest, and all of R, G and coupling. So the trace's totals are the
  model's wherever the share goes, in a 50 ohm bench and in the lane alike. The share is the fit's last parameter:
  a grid search and a bounded refinement (no random start) on the largest error of the 125 ps pulse response
  (10 ps edges, 50 ohm ports) against the model's, both by inverse FFT in Python. Result: share 0.613,
  d: z0 48.51 ohm, td 11.85 ps; a, b: z0 45.24 ohm, td 12.71 ps.
- scaling: every R `{value*line_res_scale}`, every C `{value*line_cap_scale}`, inductors unscaled; each T line is
  written `z0={z0/sqrt(line_cap_scale)} td={td*sqrt(line_cap_scale)}`, so it keeps its inductance and its capacitance
  follows line_cap_scale, and its delay scales as sqrt(line_cap_scale). line_res_scale and line_cap_scale are the
  interposer's own scales, apart from the die's: the channel, the bumps (hs_bump) and the forwarded reference's trace
  and bumps (benches/lib/refline.sp) take them, the die's leaves and wire loads keep res_scale and cap_scale. A deck
  writes them after the corner's header (halswing/deck.py, line_scale_lines): the header's own `.param
  line_res_scale`, `.param line_cap_scale` when the run gives them (`signoff sim ... --at line_res_scale=0.85 --at
  line_cap_scale=0.85`), else the corner's res_scale and cap_scale, so that a run without them has every value it had
  before (tests/test_line_scales.py holds that by ngspice's own element values). The block benches' plain decks
  include benches/lib/line_scales.sp (the corner's own) ahead of the bumps and the channel.
- size: 178 elements (75 R, 60 L, 40 C, 3 T), 94 nodes for the three lines.
The generator writes the same netlist every run (checked: two runs, identical files).

## Bench `channel`: figures
Run directly with a tt header (both ways: through scripts/ngspice.sh, and plain `ngspice -b` with SPICE_USERINIT_DIR
set to a folder whose .spiceinit loads the OSDI model) and by `signoff sim signoff/halswing.toml channel --corner tt`;
all three gave the same figures:

| figure | tt | row |
|---|---|---|
| loss_4ghz_db (ngspice .ac) | 1.958 | 1.9 to 2.1 |
| fit_error_db (10 MHz to 16 GHz, 1600 points) | 0.0800 | <= 0.25 |
| pulse_error_pct (ngspice tran, 0.25 ps step, 0 to 1.5 ns) | 1.78 | <= 5 |
| cap_ground_pf (ngspice .ac at 10 MHz) | 0.4004 | 0.36 to 0.44 |
| cap_neighbour_pf (ngspice .ac, the smaller of a and b) | 0.0600 | 0.054 to 0.066 |

The printed capacitances are the ac measurements; the bench also sums the netlist's capacitors (the T lines'
td / z0 included) and fails when the two differ by more than 1 % (they agree to 5 digits). The bench reads the
netlist from build/channel/channel.spice and fails when it is missing; it does not run the generator. The model is
compared at the line's scales (the header's line_res_scale and line_cap_scale, else its res_scale and cap_scale).
With an ss header (1.15, 1.15; informational, the rows are at tt):
loss 2.241 dB, fit error 0.148 dB, pulse error 2.35 %, 0.4605 pF, 0.0690 pF.

## Cross-check in a lane-like environment (a scratch run, not a bench)
A 200 ohm source into d_near, 200 ohm at a_near and b_near, a 150 fF bump at all six ends, the far ends open,
a 125 ps pulse with 25 ps edges. ngspice's transient of the generated netlist agreed with the module's nodal
analysis of the same elements to 0.005 % of the victim's peak. Against the model: the victim's far end within
1.7 % of its peak; near-end crosstalk on a within 1.1 % of the victim's peak (its peak 0.0235 V against
0.0237 V in the model, but its shape off by 26 % of that peak); far-end crosstalk within 0.5 %. The uncoupled T line
stretch is what moves the near-end crosstalk: the all-lumped 4-section ladder gives its shape within 6 %, but
misses the 50 ohm pulse row (8 to 9 %).

## How the ladder differs from an RC ladder, and why
- The specification's blocks page (halswing: blocks and ports, "Around the slice (bench side, not IP)") names an
  RC ladder with skin and dielectric branches. With the trace's own capacitance in the ladder and no inductance,
  |S21| is about 3.3 dB off the model at 16 GHz (a Python check during the design): at 4 GHz the trace's w L
  (11 ohm/mm) is as large as its R, so it is an RLC line between 50 ohm ports, not an RC one. The ladder therefore
  carries L0 (an R-L skin branch whose R is infinite) in every section.
- A T line of 50 ohm as a pure delay, giving the ladder's delay back, would be exact in the 50 ohm bench only; in
  the lane, with high-impedance ends, it would add td / 50 of capacitance and 50 td of inductance that the trace
  does not have. So the T line is a real lossless stretch of the trace (z0 = sqrt(L0 / C0)), and the ladder's L0
  and C0 are reduced by its share.
- With its delay fitted on complex S21 (10 MHz to 16 GHz) the share comes out near zero: the lumped ladder already
  has the delay. The share is therefore fitted on the pulse response, where it matters: four lumped LC sections ring
  at 10 ps edges (8 to 9 % of the peak with no share, 1.2 % with it, in Python; 1.78 % in ngspice).

## Design failures met
- Batched numpy solves ran for minutes instead of a tenth of a second: OpenBLAS started a thread per core on a
  machine shared with other runs. Fix: one BLAS thread (channel.py, make_channel.py, the bench and the tests set
  OPENBLAS_NUM_THREADS / OMP_NUM_THREADS to 1 unless the caller set them before numpy is imported).
- Fitting the delay on complex S21 gave a T line of about 0 ps and a pulse error of 5 to 9 % with 4 sections: lumped
  LC sections ring at the pulse's 10 ps edges. Fix: the T line holds a share of the trace's L and C, fitted on the
  pulse response.
- An RC ladder with the trace's own capacitance was 3.3 dB off at 16 GHz (see above). Fix: inductance in the ladder.
- pytest.approx's default absolute tolerance (1e-12) swallowed picofarads: a mutation that doubled every ground
  capacitance passed the tests. Fix: abs=0 on every comparison of such values; the mutation now fails.
- The bench first passed relative paths to scripts/ngspice.sh while running it in the work folder, and the run
  failed on a missing log. Fix: absolute paths.

## Not run, and open
- The bench's rows run at tt only (no_corners); the ss header run above is the only corner run, and ff was not run.
- No mutual inductance between the lines, and no loss of the coupling capacitances in the ladder (the model has it;
  about 0.001 dB).
- The near-end crosstalk shape in a lane-like environment is off by about a quarter of its own peak (1 % of the
  victim's); if the lane's crosstalk matters more than the 50 ohm pulse row's margin, a ladder of 8 sections with a
  small share (Python: pulse about 3 %, crosstalk shape about 2 %) is the alternative, at twice the elements.
- The model's frequency-independent tan_delta is not causal; with tan_delta = 0.005 the effect is below what the
  rows resolve.
