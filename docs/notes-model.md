# Notes: the model (halswing/model.py) and its block simulations (halswing/blocks.py)

The model is Python (NumPy, SciPy); its equations stand in the opening text of halswing/model.py. Its parameters
come from block simulations that benches `model` and `lane` (benches/link.py, one script) run at the corner that
signoff gives, through the corner's header and the leaves' netlists; no bench shares a result with another.

## Block simulations, each a plain ngspice deck written by halswing/blocks.py (transistors)
| figure | how |
|---|---|
| each receiver's threshold per code, data and clock replica | an operating point of 13 rx_amp (input tied to output) with their rx_restore loads, for each path |
| the settled line level per transmitter code, under PRBS7 with both neighbours driven, and the clock line's at the clock pattern | tx_driver, bump, channel, bump, rx_amp and rx_restore between two driven neighbours (each its own tx_driver and string, bumps, and its receiver's load on its far bump, as in the lane): two starts bracketing the level at codes 4, 7, 10 (and the clock's code 6), neighbours at code 6, the level where the drift is zero and the time constant from the drift's slope; then one start at each of codes 5 to 9 with both neighbours at the victim's own code (at codes 4 and 10 the pairs' levels stand) (as in a trained bus, the transmitter sweeps and the lane), from the pairs' levels and their interpolation, each fitted over 20 bits and moved by the bias of such fits that one more copy, at the code nearest vmid over a whole PRBS7 period, finds (that copy's first 29 bits stand for the 20-bit fit at its own code) (the level follows the pattern's local density of ones over about 20 bits: 5.1 mV at ss, 4.0 mV at ff in `signoff sim` runs of bench model); at 0, 2, 12 with neighbours at code 6; codes 1, 3, 11 interpolated (60 to 200 mV from any threshold) |
| the victim's edge responses at the receiver bump and each neighbour's crosstalk response | isolated edges through the slice's receive half (rx_slice clocked by rx_clock), 1 ns each |
| the front end's delays and how overdrive moves them | the same run with PRBS7 on the victim, three front ends at receiver codes rx-2, rx, rx+2 on one bump: the charge Q and fixed delay of each edge direction fitted (blocks.fit_front_end) |
| the clock path's delay to ck and ckb | the clock pattern on the neighbour line through rx_clock |
| the flop's aperture | a vernier of eight rx_saff probes clocked by a real rx_clkbuf, data edges walking across ck (after a pre-run that reads ck's and the data's delays): per data-edge direction the offset at which the captured bit flips and the setup and hold about it |
| the receiver's input-referred noise | .noise of rx_amp at its bias (sparse solver: KLU breaks .noise), 1 MHz to 100 GHz |
| the clock path's random jitter | that noise over the clock line's slope at its crossing |

## How the block simulations run
Every deck runs with one thread and takes a slot of the machine's pool first (halswing/slots.py: as many slots as
processors, shared by every bench that signoff runs side by side), so a bench never adds more processes than the
pool has room for. In one bench the groups follow their data: the thresholds (one operating point), then the
drivers' start states, the bracketing pairs (8 decks side by side), the single copies and the long copy (8), and
the edge run (one deck); the flop's vernier and the noise need neither the levels nor the edges and run beside
the level copies. Their CPU, in seconds, on this machine while other work ran on it (so within about 20 % from run
to run), before (bench lane at tt, wire scale 1, `signoff sim` of the tree of 45f5215) and after (bench
model at tt, `signoff sim`, the same block simulations):

| group | before | after | what changed |
|---|---|---|---|
| thresholds, drivers' start states | 6 | 8 | - |
| level pairs (8 copies) | 104 | 92 | the neighbours' receivers as their load (25 % less CPU on the same decks) |
| single and long copies | 200 (11 decks) | 119 (8 decks) | the long copy's first bits stand for its code's short copy; no singles at the outer pair codes 4 and 10; the neighbours' load |
| edge run | 130 | 62 | 3 ps, which runs through, in place of 4 ps, which stopped and went on at 2 ps |
| flop's vernier and its pre-run | 35 | 29 | at 3 ps (20 against 30 CPU-s on the same deck), beside the level copies |
| noise | 0.2 | 0.2 | beside the level copies |
| in all | 474 | 311 | |

## What the model assumes (printed by the benches as model_noise_mv_rms and model_jitter_ps_rms)
- Noise: the receiver's input-referred noise from .noise, Gaussian, added at each decision; no supply noise and no
  other source of noise.
- Jitter: the clock path's random jitter, Gaussian, from that noise over the clock's slope; no transmitter jitter and
  no supply-induced jitter.
- Mismatch: 15 mV of threshold offset for a one-fin device, over sqrt(fins), drawn per line of the bus from a fixed
  seed (bit 0 and group 0's clock draw none: they are the nominal ones that the transistor lane carries); the
  receiver's threshold moves by the fin-weighted mean of its input devices' offsets, the transmitter's level by the
  fin-weighted mean over its pad devices (a first-order stand-in for the current mismatch's effect on the level).
- The statistical eye at 1e-12: the victim's recent bits enumerated, older bits and every neighbour bit as
  independent equiprobable cursors, less the flop's aperture and the spread of the delays from the bump's crossings
  to the flop's decision, taken whole (an upper bound of the loss). The flop takes a falling data edge later than a
  rising one (its local inverter makes db from d: in the vernier at tt the flip lies 1.7 ps after ck for a rising
  edge and 10.7 ps for a falling one, at ss 3.1 and 17.0 ps: block runs of `signoff sim` of bench model at tt and
  of bench lane at ss, on the tree before this accounting), while the front end's falling edges come later (66.0 against 56.0 ps at tt): each edge's
  delay is taken less its own direction's flip, and the aperture lost is the larger direction's setup plus hold
  about its own flip (6.0 and 9.0 ps at ss), not the span over both directions' flips (24.4 ps at ss), which counted
  the flop's own duty-cycle offset as uncertainty and against the front end's, where the two cancel in part. Any error rate it gives is an estimate with this noise and jitter; the long runs
  (10^5 bits of PRBS7 through every bit of the bus) count errors of the bit-true model with the same noise and
  jitter drawn from fixed seeds.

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

### The model's clock against the lane's (scratch, model only)
A scratch reading of the model's clock on the block parameters (params.json) of each bench lane run of the CI-form
run of b3858ca, at the clock codes the logic trained there (halswing.model.clock_crossings on the clock pattern at
the clock's settled level and its receiver's threshold, no crosstalk): the spacing from ck's rising edge to ckb's,
125 ps + (the bump's downward crossing + clk_delay_fall_ps) - (its upward crossing + clk_delay_rise_ps), which is
ck's high time where ckb is ck's complement, against the lane's mean ck high time (transistors, the same run):

| place | clock tx / rx code | level / threshold (mV) | model (ps) | lane (ps) |
|---|---|---|---|---|
| tt | 7 / 5 | 331.6 / 347.4 | 120.8 | 115.4 |
| ss | 8 / 3 | 326.0 / 328.5 | 132.7 | 125.2 |
| ff | 6 / 7 | 354.0 / 366.5 | 123.3 | 121.0 |
| tt, wires x2 | 7 / 5 | 343.4 / 347.4 | 131.2 | 126.8 |
| ss, wires x2 | 7 / 3 | 322.4 / 328.5 | 132.0 | 101.9 |
| ff, wires x2 | 6 / 7 | 361.1 / 366.5 | 127.5 | 126.1 |

The model's spacing is 1.4 to 7.5 ps longer than the lane's ck high time everywhere but at ss with doubled wires,
where it is 30 ps longer: there the model's clock edges take one fixed delay a direction (clk_delay_rise_ps 103.4,
clk_delay_fall_ps 127.7), and the lane's ck, its receiver's threshold 6.1 mV above the clock line's level, is high
82.7 to 119.7 ps. Not run: the model's clock through the data's finite-speed front end.
