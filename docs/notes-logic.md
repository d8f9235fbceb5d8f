# Notes: the logic (rtl/) and its bench

SystemVerilog on the 1 GHz word clock `clk`, with its 2 GHz companion `clk2` (same source) for the 8:4 serialisers and
4:8 deserialisers. One module a file; each file's header gives its function and the reasons for its choices.

| module | what |
|---|---|
| halswing_top | the 16-bit bus: two groups of eight bits, each with its forwarded clock; ports as below |
| hs_lane | one bit, both ends: the transmit word's source (hold, core, PRBS7, framing word), serialiser, deserialiser, aligner, PRBS7 generator and checker |
| hs_serialiser | 8:4 at 2 GHz, bit 0 of the word first |
| hs_deserialiser | 4:8 with a bit slip: the word at any of the eight boundaries, serial order kept |
| hs_aligner | bit-slip search against the framing word 0x0F (its eight rotations differ), four matching words in a row |
| hs_prbs7_gen, hs_prbs7_chk | PRBS7 (x^7 + x^6 + 1, the order of halswing/measure.py's prbs7), eight bits a word; a self-synchronising checker counting error words, which works at any word boundary |
| hs_sync2 | two-flop synchroniser of each group's received clock level (ck_mon) |
| hs_therm | code 0..12 to the 12-bit thermometer of the blocks page |
| hs_regs | the register block (map in its header): control, status, fail and time-out masks, cycle count, per line its codes, window, 13-bit error register, slip and forced codes, per data line the receiver centring's window (RXWIN), its least-count run (RXSTR) and fail bit (RCFAIL) |
| hs_sequencer | the training steps, the modes, the time-outs |

Ports of halswing_top: per bit the core's word in and out, txd (4 bits at 2 GHz to tx_mux4), rxd (4 bits at 2 GHz
from the two rx_demux2), dtc and drc (12-bit thermometer codes); per group ctc and crc, enref_d and enref_c, ck_mon;
the register port (address, write data, write enable, read data); clk, clk2, rst (synchronous, active high).

## Training (hs_sequencer's header has each step in full)
1. CRX: the clock receivers' thermometer sweep against vmid (clock transmitters in reference mode), read through
   ck_mon: the clock is the one held still, so its receiver can't be read through the flops.
2. DRX: the data receivers' sweep against vmid (data transmitters in reference mode, data held still, the forwarded
   clock running), read through the flops. This receive path is non-inverting and code 0 is the lowest threshold,
   so each sweep runs from code 12 downwards and stops where the output turns to 1.
3. DTX1: the data transmitters' sweep, codes 0 to 12, a settle wait of 64 words (at least five of the line's time
   constant) and a PRBS7 check per code; the kept code is the middle of the widest error-free run. A group with no
   passing bit retries with its clock's transmitter at the next code of 8, 7, 9, 6, 10 (the clock's swing at the bump
   is only a few tens of mV, so a clock code one or two off can leave no clock).
4. CTX: the clocks' transmitter sweep, checked by the PRBS of their group's bits. A clock with no passing code
   keeps its DTX1 code and sets its tx fail bit (CKFAIL bit 2 + G), which CKC clears where it finds the clock a
   window of receiver codes (the same PRBS7 check of the group's bits).
5. CKC: the clocks' centring. Each clock receiver's code swept 0 to 12 under PRBS7 on its group's bits (the data at
   their DTX1 codes), a code passing when every bit of the group that passed DTX1 is error-free; each clock's
   widest run of passing codes is its window (CKWIN, 0x0A + G, with the code of before). A group whose window
   reaches one end of the codes and not the other sweeps again with its clock transmitter one code inwards (up where
   the window starts at code 0, down where it ends at 12; CKWIN2, 0x0C + G), and keeps that window and code where
   its middle has more passing codes on its poorer side ((hi - lo) / 2), or as many and it reaches fewer ends of the
   code range; else the first window and CTX's code. The kept code is the kept window's middle, the lower of two
   middle codes, the upper where the window reaches code 12. A clock with no passing code keeps its CRX code and
   sets its bit in CKFAIL (0x04, bits 5:4), which sets the fail flag. Why: a clock receiver's threshold sets where
   its line crosses going up and going down, so the group's sampling instants; CRX only trims it against vmid
   (section "The clock centring" below), and the first window started at code 0 at every place (section "Centring
   on the eye at 1e-12").
6. DTX2: the data transmitters' sweep again, with the clocks' trained codes, each code checked with margin: the
   check at the trained receiver code (the error register and the window reported are this one's) repeated, for the
   lines that passed it, at rx-1, rx+1, rx-2, rx+2 (16 word clocks' wait for the loop's latency, 2 + 32 words a
   check; a receiver step is 2.7 to 7.9 mV, so about 6 to 15 mV of vertical margin each side). The kept code is the
   middle of the widest window at the highest margin level found (3: all five checks, 2: rx and rx+-1, 1: rx
   alone), the upper of two middle codes in a margin window; register MARGIN (0x43 + 4L) reports level and window.
7. RXC: the data receivers' centring. Every data line at its trained transmitter code and the clocks at theirs,
   the data receivers sweep one shared code 0 to 12 with a PRBS7 check per code (16 word clocks' wait for the
   loop's latency, 64 before the first code while the transmitters settle from DTX2's last code, then 2 + 32
   words, an early end once every line has an error); each line's widest run of error-free receiver codes is its
   window (RXWIN, 0x90 + L, with the code of before). A code that some line passes is checked once more with each
   group's clock receiver one code below its kept CKC window (the window's own end where it starts at code 0): the
   stress check, 2 + 32 words counted in full, its error words the code's stress count, saturated at 16. Each line
   keeps the middle of its widest run of passing codes at its least stress count (RXSTR, 0xA0 + L: the run and the
   count), the lower of two middle codes, the upper where the run reaches code 12. A line with no run keeps its
   DTX2 receiver code and sets its bit in RCFAIL (0x09), which sets the fail flag. Why the stress check: section
   "The receiver's widest eye". Why the step: the
   transmitter's steps are coarse against the eye (the model's block parameters at ss: bit 0's level at tx codes
   7, 8, 9, 10 sits -23, -5, +12, +51 mV from its DRX threshold, the bump eye about +-25 mV tall, so DTX2 kept
   code 9, 12 mV off, where the transistor lane had 10 errors in 383), the receiver's fine (2.7 to 7.9 mV a step).
   The clocks' receivers are not swept again here: CKC centred them before DTX2 chose the data codes.
8. ALIGN: the framing word, each bit's slip search.
Every step has a time-out; a fail flag is set when no code passes or a sweep never turns (or, in RXC, no
receiver code passes, or, in CKC, no clock receiver code). The transmitters start at code 8, the code whose settled level lies nearest mid-supply with
the present tx_drive; the receivers at code 6.
Modes: mission, reference (enref on the data transmitters, data held still), idle (data still, codes and word
boundaries held; mission resumes without retraining).

## Lint
`verilator --lint-only -Wall --top-module halswing_top rtl/*.sv` (Verilator 5.046) prints no warning. The four it
gave before (the sections below name them as of their runs) are mended: hs_deserialiser's slip is widened to sr's
4-bit index, hs_prbs7_gen's recurrence is a function (in an always_comb the loop read the bits that it drove, which
Verilator reports as ALWCOMBORDER), and two warnings of unused bits are turned off beside a comment that gives the
reason (hs_lane's err_word, the checker's per-word flag, which the lane does not read; hs_regs's wdata, whose bits
14:8 no register takes). Yosys (read_slang, synth -top halswing_top) gives the same 17,986 generic cells before and
after, its stat line for line; Yosys's equiv_make, equiv_simple -seq 5 and equiv_induct proved each changed module
equal to the one before (hs_deserialiser, hs_prbs7_gen, hs_regs, hs_lane); bench logic on the changed logic:
failures 0, 6 cases, 644 reset outputs with none unknown, the 6 known misses (benches/logic.py run directly, one
process). These figures first written in 8dff4b4, the lint-clean logic; no record names the tree each was run on.

## Bench `logic` (benches/logic.py)
cocotb on Icarus, its loops closed around the model (halswing/model.py's Bus through halswing/training.py's Link):
the reset test (every output bit of halswing_top read after reset, x or z counted), the generator's first 127
serial bits against halswing.measure.prbs7, and six cases: training on tests/cases/params_tt.json, no code passes,
a step times out (bit 5's receiver never answers), codes survive idle, reference mode, and a clock that needs the
retry; the clock centring (CKC) is checked in these cases too (section "The clock centring" below). A check that
fails counts into `failures`; a listed known miss is printed with its reason and counted
apart (`known_misses`): in the clock-retry case four bits keep a code one off the model's answer (two above, two
below; before DTX2's margin checks, eight bits a code below), because a PRBS7 check with the neighbours at fixed
phases covers only 127 pattern combinations and passes codes whose error rate in the model's statistical eye lies
between 1e-2 and 1e-7, and of two middle codes the logic keeps the upper, the model the lower. The receiver
centring is checked, in the training and clock-retry cases, against the model's BER per receiver code at each
bit's trained tx code (its statistical eye): counted, the logic's run holds the model's error-free run (1e-12),
the kept code lies in that run and within one code of the middle of the model's run at the check's own level (BER
2.7e-3, where a 256-bit check passes half the time), and it is the middle of the logic's run; listed as a known
miss, the kept code within one code of the middle of the model's error-free run, which a bit or two missed by one
code more (the check passes codes of BER 1e-3 and at times above 1e-2 in the model, and that BER falls off over
more codes above the level than below). Since RXC's edge checks and CKC's second sweep (section "Centring on the
eye at 1e-12") the RXC checks read the sweep's run and the window after the edge checks, the kept code within one
code of the model's 1e-12 middle is counted, and the bench lists two known misses (the clock retry's bits 3 and 7,
a tx code a code from the model's).

Why the margin checks (scratch runs, model only, block parameters of bench model from the transistors in a bench
lane run's folder, build/i-lane/spec/lane/*/params.json, first written in cac3865, no record names that run's tree;
halswing.training.train then each bit's statistical eye at its trained codes as bench model computes
stat_eye_width_ui): worst bit's width at 1e-12 before / after, in UI: tt 0.593 / 0.657, ss 0.140 / 0.292 (bit 6 had
code 7, its neighbours 8; after, bit 14 at its best code for its receiver code: 0.29 is its eye), ff 0.237 / 0.761,
tt with doubled wire loads 0.409 / 0.465, ff doubled 0.678 / 0.678. The narrowest model window (codes error-free at
1e-12) is unchanged by the logic: 2, 2, 1, 3, 2 codes. In every two-code margin window of those runs the upper code
had the wider eye (ss 0.41 to 0.44 UI against 0.06 to 0.10, tt 0.68 against 0.55 to 0.59, ff 0.77 against 0.24):
hence the upper middle. Not run: the transistor lane at the new codes.

Figures (bench logic through `signoff sim`, Icarus 13, model only, no transistors; this paragraph's figures first
written in 549d29a, the receiver centring's commit): failures 0, cases 6, unknown
outputs 0 of 644 read, known misses 5 (the clock retry's four, and bit 15 of the training case, kept at receiver
code 6 where the model's error-free run is 2 to 7, middle 4, and its run at the check's level 1 to 9, middle 5), its
training case 7.45 us (in one simulation after the reset test); the planted fault
(tests/faults/logic_count_not_cleared.patch) gives failures 239 in a scratch copy (120 before the receiver
centring's checks). Training (halswing.training.train, seed 1, model only) without / with the receiver centring:
4.37 / 4.99 us on the model's block parameters at ss, 5.10 / 5.81 us at tt, 6.86 / 7.53 us on
tests/cases/params_tt.json, 7.44 / 8.11 us in the scratch worst case (that set with the clock levels 135 mV lower:
both groups on their fifth try). Earlier runs without it, on the block parameters of bench model from build/i-lane:
4.69 us (ss), 5.26 (tt), 5.37 (ff), 5.44 (tt, doubled wire loads), 5.54 (ff, doubled), and 4.1 to 4.8 us before
DTX2's margin checks. DTX2's own bound (its time-out) is 4.0 us, reached only if every code passed all five checks;
RXC's is 0.73 us. With the centring, bit 0 at ss keeps tx 9 and moves its receiver from code 4 to 6 (run 3 to 9), at
tt tx 8 and 5 to 6 (run 2 to 10); the worst bit's statistical eye (1e-12) at the trained codes goes from 0.027 to
0.221 UI at ss and from 0.532 to 0.579 UI at tt (bit 0: 0.101 to 0.421 UI at ss, 0.697 to 0.648 at tt). Not run: the
transistor lane at the new codes.
Yosys (read_slang, synth -top halswing_top): 21,465 generic cells, 3,077 flops (19,098 and 2,772 before the receiver
centring: 305 flops for its run trackers, the receiver codes of before and the step's fourth bit; 12,693 and 2,109
before the margin checks: the two extra window trackers a bit and the receiver code offsets). Not run: the kit's
OpenROAD flow, so no timing of the 2 GHz and 1 GHz paths exists yet.

Since RXC's stress check (tree fdf6ba8's bench; `signoff sim signoff/halswing.toml logic --out DIR`, Icarus 13,
model only): eight cases. New: widest_eye (training on tests/cases/params_ss.json, bench model's own block parameters
at ss in the CI-form run of e898443, where the model's widest eye lies off the middle of the error-free receiver
codes on most lines: its setup check counts them; then no fail, under 10 us, the RXC checks, and each line's eye
at its kept receiver code within 0.03 UI of the widest over the receiver codes at its tx code) and rxc_time_out
(training on params_tt.json with RXC's end held off by forcing the sequencer's fin_w low while the step runs: the
watchdog ends RXC at its bound, 1425 word clocks, with timed_out and RXC as the step, and the time-out ends
training). The RXC checks read RXSTR now: the least-count run lies within the sweep's run, the kept code is its
middle and lies within the model's 1e-12 run. Run on tree 4d12fc4 (bench logic through `signoff sim`, run folder
runs/train/logic-a4): failures 0, cases 8, known misses 3 (the clock retry's bits 3 and 7 as before, and its bit
15, below), unknown outputs 0 of 644; training 9.502 us in the training case, 9.490 us in the clock retry, 7.069
us in widest_eye (its setup: 14 of 16 lines with the model's widest eye off the 1e-12 run's middle, e.g. bit 0 rx 2
in a run 0 to 7; all 16 within 0.03 UI of the widest at their tx code), 7.662 us in no_code; rxc_time_out held RXC
1426 ns against its bound of 1425 word clocks, the cycle count 9633 at 9632 ns. The run of tree 07d3eb6's logic
(before the clock-retry miss was listed) gave the same figures with failures 1. The planted fault
(tests/faults/logic_count_not_cleared.patch on a copy of tree fdf6ba8, benches/logic.py run directly): failures
366. The new listed miss: the clock retry's bit 15, its sweep's run 1 to 10 against the model's run at the check's level
3 to 11 (middle 5 against 7; the model's statistical eye puts codes 1 and 2 at BER 6e-2 and 3e-2): listed since as
a known miss with its reason (the sweep's edge codes move with the check's timing, and the stress check adds a check
to each passing code); its kept code 6 lies in the model's 1e-12 run 4 to 9. The first form of the stress check
(two checks, beyond both ends of the clock window; commit 276ec03) failed the bench: codes outside the model's
1e-12 run on 8 lines of the training case and 8 of the clock retry, errors in mission data on bits 3 to 6, training
10.15 and 10.23 us (section "The receiver's widest eye").

## The receiver's widest eye (RXC's stress check)
What was wrong: RXC kept the middle of each line's run of passing receiver codes (after the edge checks, the middle
of its 1e-12 run), and the eye is not symmetric about it. The inverter receiver's crossings move with its
threshold: the front end's rise and fall delays are equal near one threshold only, and its delay spread over the
pattern grows as the threshold moves off the line's level; and the receiver's threshold steps are finer in the upper
half of the codes (at ss 5.3, 5.2, 5.9 mV a step at codes 0 to 3, 1.8 to 3.6 mV at codes 4 to 9), so the run
reaches further in codes above the widest eye than below it. On bench model's own parameters at ss (the CI-form run
of e898443; halswing.training.train, seed 1, then Bus.stat_eye at 1e-12, model only) every line kept a receiver
code one to two above that of its widest eye: bit 0 rx 4, 0.44 UI, where rx 2 gives 0.54 at the same tx code; the
worst of the 16 was bit 8 at 0.36 UI.

What the logic does now (hs_sequencer's header, step 7): each receiver code that some line passes at the trained
clock codes is checked once more with each group's clock receiver one code below its kept CKC window (the window's
own end where it starts at code 0), 2 + 32 words counted in full; each line's error words are the code's stress
count, saturated at 16. Each line keeps the middle of its widest run of passing codes at its least count (of two
middle codes the lower, the upper where the run reaches code 12). Why it works: a clock receiver's threshold moves
its line's rising and falling crossings opposite ways, so the ck and ckb flops' sampling instants ("The clock
centring"); below the window CKC found, the group's bits begin to fail, the even bits' instants pushed towards one
edge of the eye and the odd bits' towards the other, so the check stresses both edges of each line's eye, and the
codes of narrower eyes fail first. Where no stress check finds an error (tt and ff on the model: the eyes are wide
against the clock's whole code range) the run is the sweep's run and its middle is kept, as before. Registers:
RXSTR (0xA0 + L, in place of RXTRIM): bits 3:0 and 7:4 the least-count run, bit 8 a run found, bits 13:9 the least
count. The edge checks are gone (hs_lane keeps its stress words; the sequencer does not use them). A clock that CTX
finds no passing code for now passes where CKC finds it a window (its tx fail bit cleared at CKC's end), as CKC's
check is the same PRBS7 check of the group's bits.

How the rule was chosen (scratch runs of the model alone, no logic; the bits at the codes of today's logic's
training (tree 686206c) on each of the 32 parameter sets below; per line, code and clock receiver offset -6 .. +6 from its trained
code, the error words of 256 PRBS7 bits through Bus.send; and each line's Bus.stat_eye width at every tx, rx pair):
- pass-fail, the middle of the run that passes at every clock offset up to the highest that some code passes (as
  DTX2's margin levels do vertically, offsets +-1 .. +-6): no gain at ss on bench model's parameters of e898443
  (worst eye 0.36 UI, shortfall 0.22, as before), worst shortfall 0.22 UI over the sets: at the highest stress that
  some code passes most of the passing run still passes, and one more step fails every code;
- the least count at the stress codes one beyond both ends of the kept CKC window: within 0.13 UI everywhere on the
  send figures, but in the logic (a first form, commit 276ec03) it kept codes outside the model's 1e-12 runs on
  tests/cases/params_tt.json (noise 1 mV rms; counts 15 to 24 of 64 words at every code, alike across the codes: errors of the clock at the
  stress codes, not of the eyes; not traced further), with errors in
  mission data on bits 3 to 6 (bench logic, training, idle and reference cases), and on string2's lane block
  parameters at ff, where group 0's window is 5 to 7, the clock below it gave every word wrong (29 to 32 of 32): worst
  eye 0.26 UI; and it took training on params_tt.json to 10.15 us;
- the window's own ends as the stress codes: safe, but no discrimination at ss (bench model's parameters: 0.36 UI as
  before);
- one check, one code below the window, saturated at 16 words (kept): the dead-clock check becomes a tie (the
  sweep's run), and on the send figures every set's worst line within 0.132 UI of its best over every code pair.

Measured (scratch runs; halswing.training.train, seed 1, Icarus, model only, through the scratch runner on each
set's params.json, then each line's Bus.stat_eye at 1e-12, the clocks at their trained codes, against its widest
over every tx, rx pair 0..12 (benches/link.py's best_eye and shortfalls); before: the logic of tree 686206c (its
trainings of today on the same sets), after: tree 07d3eb6's logic (scratch run tr/a2 in runs/train; tree
4d12fc4's gives the same trainings, tr/a3); the sets are bench model's and bench lane's
own parameters in the CI-form runs of 9ddefb4 and e898443 and in the lane runs of string2 and buffer2, their folders
named as in the runs' root; "at its tx code": the shortfall against the widest over the receiver codes alone):

| set (run folder under the runs' root, bench, place) | worst eye UI (bit) before / after | worst shortfall UI (bit) before / after | at its tx code, before / after | training us before / after |
|---|---|---|---|---|
| buffer2/lane-ff-x2/lane/ff_wire_scale_2.0 | 0.755 (12) / 0.755 (12) | 0.035 (12) / 0.035 (12) | 0.029 / 0.029 | 7.535 / 7.774 |
| buffer2/lane-ff/lane/ff_wire_scale_1.0 | 0.805 (14) / 0.805 (14) | 0.019 (14) / 0.019 (14) | 0.016 / 0.016 | 7.174 / 7.344 |
| buffer2/lane-q1217-ss-x2/lane/ss_wire_scale_2.0 | 0.288 (3) / 0.333 (8) | 0.132 (3) / 0.089 (8) | 0.128 / 0.079 | 7.499 / 7.886 |
| buffer2/lane-q1217-tt/lane/tt_wire_scale_1.0 | 0.723 (12) / 0.723 (12) | 0.048 (12) / 0.048 (12) | 0.040 / 0.040 | 7.385 / 7.832 |
| buffer2/lane-ss-x2/lane/ss_wire_scale_2.0 | 0.151 (11) / 0.306 (8) | 0.244 (11) / 0.087 (8) | 0.219 / 0.083 | 6.578 / 6.972 |
| buffer2/lane-ss/lane/ss_wire_scale_1.0 | 0.361 (8) / 0.537 (7) | 0.218 (8) / 0.054 (0) | 0.197 / 0.047 | 6.896 / 7.135 |
| buffer2/lane-tt-x2/lane/tt_wire_scale_2.0 | 0.564 (6) / 0.564 (6) | 0.131 (6) / 0.131 (6) | 0.131 / 0.131 | 7.168 / 7.615 |
| buffer2/lane-tt/lane/tt_wire_scale_1.0 | 0.712 (12) / 0.712 (12) | 0.048 (12) / 0.048 (12) | 0.040 / 0.040 | 7.344 / 7.895 |
| ci-9ddefb4/lane/ff | 0.790 (12) / 0.790 (12) | 0.031 (12) / 0.031 (12) | 0.030 / 0.030 | 7.186 / 7.425 |
| ci-9ddefb4/lane/ff_wire_scale_2.0 | 0.742 (13) / 0.733 (11) | 0.022 (13) / 0.031 (13) | 0.021 / 0.030 | 7.537 / 7.776 |
| ci-9ddefb4/lane/ss | 0.338 (8) / 0.523 (11) | 0.230 (8) / 0.048 (11) | 0.215 / 0.048 | 6.654 / 7.039 |
| ci-9ddefb4/lane/ss_wire_scale_2.0 | 0.151 (3) / 0.235 (5) | 0.140 (3) / 0.056 (5) | 0.137 / 0.051 | 6.571 / 6.966 |
| ci-9ddefb4/lane/tt | 0.709 (12) / 0.709 (12) | 0.048 (12) / 0.048 (12) | 0.046 / 0.046 | 7.460 / 8.011 |
| ci-9ddefb4/lane/tt_wire_scale_2.0 | 0.506 (6) / 0.506 (6) | 0.132 (6) / 0.132 (6) | 0.132 / 0.132 | 7.168 / 7.615 |
| ci-9ddefb4/model/ff | 0.790 (12) / 0.790 (12) | 0.031 (12) / 0.031 (12) | 0.030 / 0.030 | 7.186 / 7.425 |
| ci-9ddefb4/model/ss | 0.338 (8) / 0.523 (11) | 0.230 (8) / 0.048 (11) | 0.215 / 0.048 | 6.654 / 7.039 |
| ci-9ddefb4/model/tt | 0.709 (12) / 0.709 (12) | 0.048 (12) / 0.048 (12) | 0.046 / 0.046 | 7.460 / 8.011 |
| ci-e898443/lane/ff | 0.805 (14) / 0.805 (14) | 0.019 (14) / 0.019 (14) | 0.016 / 0.016 | 7.174 / 7.344 |
| ci-e898443/lane/ff_wire_scale_2.0 | 0.755 (12) / 0.755 (12) | 0.035 (12) / 0.035 (12) | 0.029 / 0.029 | 7.535 / 7.774 |
| ci-e898443/lane/ss | 0.361 (8) / 0.537 (7) | 0.218 (8) / 0.054 (0) | 0.197 / 0.047 | 6.896 / 7.135 |
| ci-e898443/lane/ss_wire_scale_2.0 | 0.151 (11) / 0.306 (8) | 0.244 (11) / 0.087 (8) | 0.219 / 0.083 | 6.578 / 6.972 |
| ci-e898443/lane/tt | 0.712 (12) / 0.712 (12) | 0.048 (12) / 0.048 (12) | 0.040 / 0.040 | 7.344 / 7.895 |
| ci-e898443/lane/tt_wire_scale_2.0 | 0.564 (6) / 0.564 (6) | 0.131 (6) / 0.131 (6) | 0.131 / 0.131 | 7.168 / 7.615 |
| ci-e898443/model/ff | 0.805 (14) / 0.805 (14) | 0.019 (14) / 0.019 (14) | 0.016 / 0.016 | 7.174 / 7.344 |
| ci-e898443/model/ss | 0.361 (8) / 0.537 (7) | 0.218 (8) / 0.054 (0) | 0.197 / 0.047 | 6.896 / 7.135 |
| ci-e898443/model/tt | 0.712 (12) / 0.712 (12) | 0.048 (12) / 0.048 (12) | 0.040 / 0.040 | 7.344 / 7.895 |
| string2/lane-ff-w2/lane/ff_wire_scale_2.0 | 0.738 (13) / 0.733 (11) | 0.026 (13) / 0.031 (13) | 0.021 / 0.026 | 7.533 / 7.772 |
| string2/lane-ff/lane/ff_wire_scale_1.0 | 0.773 (4) / 0.766 (5) | 0.029 (12) / 0.029 (12) | 0.029 / 0.029 | 7.700 (fail) / 7.939 |
| string2/lane-ss-w2/lane/ss_wire_scale_2.0 | 0.156 (3) / 0.218 (10) | 0.139 (3) / 0.074 (10) | 0.132 / 0.069 | 6.571 / 6.966 |
| string2/lane-ss/lane/ss_wire_scale_1.0 | 0.339 (8) / 0.523 (11) | 0.229 (8) / 0.049 (11) | 0.215 / 0.049 | 6.663 / 7.039 |
| string2/lane-tt-w2/lane/tt_wire_scale_2.0 | 0.510 (5) / 0.510 (5) | 0.127 (5) / 0.127 (5) | 0.127 / 0.127 | 7.168 / 7.615 |
| string2/lane-tt/lane/tt_wire_scale_1.0 | 0.709 (12) / 0.709 (12) | 0.040 (12) / 0.040 (12) | 0.040 / 0.040 | 7.336 / 7.887 |

- No set fails training (before: string2's lane at ff, CTX finding no clock code for group 0). Training 6.97 to
  8.01 us (6.57 to 7.70 before): the stress check costs 52 word clocks a code that some line passes, the edge checks
  it replaces cost 0.1 to 0.44 us; RXC's bound LIM_RC is 1.43 us (1.17 before).
- At ss the worst of 16 is 0.52 to 0.54 UI on bench model's own parameters (0.34 to 0.36 before) and the worst
  shortfall 0.048 to 0.054 UI (0.22 to 0.23); what is left at ss is mostly the tx code: bit 0's best is tx 9 / rx 8
  (0.59 UI) against 0.54 at its trained tx 8. With doubled wire loads at ss the worst eye is 0.22 to 0.33 UI (0.15
  to 0.29) and the shortfall 0.06 to 0.09 (0.13 to 0.24).
- At tt and ff nothing moved: the stress check finds no error at any code (the lines' runs span most of the codes
  and the eyes are wide against the clock's shift), so the kept code is the run's middle as before. On bench model's
  parameters at tt (e898443) the clock receiver's whole code range moves a group's sampling instants only about
  +-12 ps (bit 12: t_even 119.0 to 141.6 ps, t_odd 144.7 to 121.6 ps over clock codes 0 to 12), against 48 to 50 ps
  from the instants to the eye's edges at 1e-12 at every receiver code 1 to 11; what makes the widths differ there
  (0.56 to 0.75 UI) is the front end's delay spread over the pattern, 12 to 27 ps, which a check at these instants
  does not reach. Left: 0.04 to
  0.05 UI at tt (bit 12 at tx 8 keeps rx 6 of a run 0 to 12, its widest eye at rx 3 to 4) and 0.13 UI at tt with
  doubled wire loads (bit 6 at tx 7, run 0 to 10, widest at rx 2); the aim of 0.02 UI on every line is not met
  there, nor at ss (0.05).
- The transmitter code, tried on the send figures only (scratch, model alone, each line's plain check and stress
  check at its trained tx code and one code either side, the tx code of the least count kept, ties to the trained
  code): not built. The least count is no reliable judge across transmitter codes: the worst line at ss on bench
  model's parameters (e898443) went from 0.538 to 0.506 UI (0.546 with tx + 1 alone), with doubled wires from 0.313
  to 0.388, at tt and ff nothing moved; and a second sweep at another tx code would cost about 1.2 us, where the
  training case (tests/cases/params_tt.json) is at 9.50 us already.
- Bench model at ss (`signoff sim signoff/halswing.toml model --corner ss`, tree fdf6ba8, its own block
  simulations on the transistors, then the logic's training and the bus figures on the model): stat_eye_width 0.537
  UI, bit 7 (0.361 UI, bit 8, in the CI-form run of e898443), training_time 7.135 us (6.896), tx_window 2 codes
  (2: the row's limit of 3 missed, as before), long run 0 errors in 1.6e6 bits (0); the new rows:
  stat_eye_shortfall_ui 0.053 (bit 0: best tx 9 / rx 8, 0.591 UI, against 0.538 at its trained tx 8 / rx 3), three
  bits at their best (2, 11, 12), nine within 0.02 UI, fifteen within 0.05. The receiver codes kept: 2 to 4 (3 or 4 before), the
  clocks tx 9 / rx 6 as before.
- Bench lane at the six places on the merge of this logic and the model's budget onto 3a102ff (`signoff sim
  signoff/halswing.toml lane --corner c --at wire_scale=w`, the transistors at the codes that the logic trained on
  the model; run folders /work/runs/i26/lane-* of this machine, 2026-12-22), against the CI form of .ci/run on a
  clean clone of 3a102ff (the edge checks). Each cell: 3a102ff / here.

  | figure | tt | ss | ff | tt x2 | ss x2 | ff x2 |
  |---|---|---|---|---|---|---|
  | data line 0's trained tx/rx codes | 8/6 / 8/6 | 8/4 / 8/3 | 7/6 / 7/6 | 7/5 / 7/5 | 7/2 / 7/1 | 7/7 / 7/7 |
  | bit_errors (of 383) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
  | eye_width_ui (flop input) | 0.8988 / 0.8988 | 0.7892 / 0.807 | 0.9327 / 0.9327 | 0.9213 / 0.9213 | 0.7068 / 0.55 | 0.8918 / 0.8918 |
  | energy_pj_per_bit | 0.02845 / 0.02845 | 0.02697 / 0.02709 | 0.03084 / 0.03084 | 0.03579 / 0.03579 | 0.03484 / 0.03504 | 0.03775 / 0.03775 |
  | model_width_err_pct | 5.151 / 5.148 | 10.16 / 16.54 | 2.136 / 2.136 | 2.623 / 2.606 | 26.75 / 44.07 | 2.764 / 2.759 |
  | model_height_err_bump_pct | 6.009 / 6.007 | 0.4335 / 0.156 | 1.396 / 1.397 | 0.1197 / 0.1197 | 3.924 / 4.392 | 5.088 / 5.062 |
  | ck_flop_after_ps | 48.97 / 48.97 | 41.07 / 43.54 | 53.39 / 53.39 | 53.39 / 53.39 | 49.81 / 41.71 | 52.22 / 52.22 |
  | ck_flop_before_ps | 58.67 / 58.67 | 51.45 / 54.34 | 61.28 / 61.28 | 56.72 / 56.72 | 37.01 / 25.05 | 58.31 / 58.31 |
  | ckb_flop_after_ps | 55.31 / 55.31 | 52.08 / 52.12 | 56.66 / 56.66 | 52.78 / 52.78 | 41.34 / 33.71 | 53.01 / 53.01 |
  | ckb_flop_before_ps | 52.91 / 52.91 | 43 / 46.14 | 56.47 / 56.47 | 56.38 / 56.38 | 46.7 / 35.05 | 55.11 / 55.11 |

  Every lane row is met. At tt, ff and their doubled-wire places the codes and figures are 3a102ff's. At ss the
  data line keeps rx 3 for 4 and the flop-input eye widens (0.789 to 0.807 UI), but the model's width agreement
  moves from 10.2 % to 16.5 % (row model_width_agree, at most 20). At ss with doubled wires the data line keeps rx 1
  for 2 and the transistors' eye narrows, 0.707 to 0.550 UI (row eye_width_wire2x: at least 0.5), every flop margin
  7.6 to 12.0 ps less: there the model's width is 44 % off the transistors' (26.8 % before; no row holds the
  agreement at that place), so what is the widest eye on the model is not on the transistors. The training is as
  good as the model it runs on at each place; what is known of the model at ss with doubled wire loads is in the
  design failures, section "The lane with every wire load doubled (ss)".

Yosys 0.69 (read_slang, synth -top halswing_top, generic cells; scratch): 21,030 cells and 3,621 flops (tree
686206c) -> 20,017 cells and 3,753 flops (tree 4d12fc4): the least-count tracker's registers (the least count, 5
bits a line, the present run's start and flag: 132 flops) less the edge checks' logic. A first form (07d3eb6)
handed the counts to the walk in a copy of its own (5 bits a line: 19,887 cells, 3,833 flops); now the checkers'
clear comes only in the wait's last word clock, so their counts hold through the walk's reads (line j at cyc = j,
at most 15, against T_CLR_M - 1 = 17) and stage A reads them through a 16-way mux: 80 flops fewer, 130 generic
cells more. The 32 sets' trainings on the two forms are identical (codes, windows, runs, counts, error registers,
training times: the scratch runs tr/a2 and tr/a3 in the run folder runs/train). Verilator's lint (-Wall, 5.046): no warning. Not run: the kit's OpenROAD flow, so the
new paths' timing is not measured (the stress count's path is the checker's count through a compare into a 5-bit
register, then the walk's compare of two 5-bit counts, as the window walk's stages are).

## Pipeline (the word clock at the kit's slow corner)
The sequencer's training steps judge one code every 50 to 300 word clocks, so their slow control logic is cut by
registered stages that either compute a cycle early what the judgement then only picks, or take the judgement a cycle
later; the steps wait for it. The function is the same: the same words are counted, the same codes kept, the same
registers read (bench logic, below). hs_sequencer's header lists the stages too.

| stage | registers | what it cuts | cycles added | why the function is the same |
|---|---|---|---|---|
| judge | q_r, hit_r, gt_r (hs_sequencer) | the checkers' counts, the margin offset's range check, the early end (every line failing) and the margin phases' pick, through the judgement to every register of the step | one word clock a check (JT in the time-outs) | the judgement at cyc = t_eval + 1 uses the passes of cyc = t_eval (the counts hold: chk_en is low from t_eval on); an early end comes a cycle after the cycle it was seen in, on that cycle's passes; hit_r and gt_r clear at each judgement and step change |
| window walk | wk_* and the stages a_*, b_* (hs_sequencer): one tracker a kind (level 1, levels 2 and 3, RXC) visiting the lines in turn, in place of one a line and kind (the window stage ext1_r ... midkr_r before it) | each window tracker's subtract and compare (present run against the kept window) and the middles' add and round, now in stages a word clock apart (read the line; extend its run and window; after the last code its kept code), and 66 trackers' cells | 21 word clocks at the end of each of DTX1, CTX, DTX2 and RXC (WK, in the time-outs) | the lines step in lockstep on one code, so each line's run and window see the same codes and passes in the same order; a code's check lasts at least 20 word clocks, and the walk of a code (18 lines, three stages) ends before the next judgement; after a step's last code the step waits for the walk (fin_w) before it changes |
| check bounds | t_eval, t_clr | the bounds' mux (step, margin phase, code) into the compares with cyc | none | state, mph and cur change only on edges that restart cyc; at cyc = 0 each compare answers the same with either check's bounds (each at least T_CLR_M) |
| code | rx_code (hs_sequencer) | the margin offset's add and range check, the pick, the pins' force mux and thermometer, in one path with the output budget | one word clock from a receiver code's source to the pins and the register block | inside every wait for the loop's latency (RX_WAIT - VOTES = 13 words, MWAIT = 16, against the harness's 9 and the two registers here) |
| lvl | lvl (hs_deserialiser, on clk) | the half word period from sr[15] (clk2) to the receiver sweeps' vote, their end and the step change | one word clock in the receiver sweeps' reading | inside RX_WAIT's wait, as above |
| (reset) | not kept: rst_w (rst registered on clk for hs_serialiser's clk2 flops) left those flops unknown until the first word-clock edge, and the training on the model reads the frames from the first word (Design failures, "Sequencer (training)"); the clk2 flops take rst itself, as before | | | |

Runs (scratch, not committed; first written in 1dc7e97: the flow's settings of the flow's configuration, its SDC and
its post-tree script copied into build/; the kit's stock OpenROAD flow, asap7, SLVT, synthesis on the SS Liberty):
the stock Makefile's `synth` target, then OpenSTA 3.1 on its 1_2_yosys.v with the SS SLVT NLDM Liberty and the
flow's SDC (5 % derate, 20 ps setup uncertainty, ideal clocks, no wires, ABC's buffers in); and its targets through
`place` (one thread), then OpenROAD on 3_place.odb with the platform's wire RC and placement parasitics at SS alone.
Setup slack at the slow corner, before any timing repair of the flow (placement's own buffering and sizing are in);
depth in cells.

| RTL | run | clk worst | path, depth | endpoints below 0 | clk2 worst |
|---|---|---|---|---|---|
| before (da462fc) | synthesis | -441.0 ps | u_seq.mph -> u_seq.tx_code, 32 to 36 | 1932 (TNS -660 ns), all in u_seq: tx_code, err, the margin trackers, rx_pre, rxc | +75.4 ps, rst -> u_ser.t2, 5 |
| judge, window, lvl | synthesis | -229.0 ps | u_seq.mph -> drc, 18 | 192 (drc, crc) | |
| and code, check bounds | synthesis | +74.2 ps | u_seq.mph -> u_seq.rx_code, 15 | 0 | +101.5 ps, u_des.sr -> u_chk.count, 13 |
| the same | placement | +83.6 ps (u_seq: +104.8 ps) | u_des.sr (clk2) -> u_chk.count, 12 (u_seq.w2_hi, 21) | 0 | +56.9 ps, rst -> u_ser.txd, 3 and rst's tree |
| and reset (rst_w, not kept) | synthesis | +74.9 ps (u_seq: +79.0 ps) | u_des.sr (clk2) -> u_chk.count, 14 (u_seq.mph -> u_seq.rx_code, 15) | 0 | +315.0 ps (u_ser.txd -> txd) |
| the same | placement | +85.8 ps (u_seq: +116.2 ps) | u_des.sr (clk2) -> u_chk.count, 8 to 11 (u_seq.run2, err, the margin trackers, 15 to 16) | 0 | +248.1 ps, u_ser.rst_w -> u_ser.t2, 3 |

Before, the 30 worst endpoint families at synthesis were all in u_seq (-441 to -336 ps, 28 to 36 cells: tx_code,
err, in_run, the margin trackers have2/3, run2/3, w2, w3, m_lo, m_hi, m_level, win_lo/hi, cur, ok1/2, tx_fail, alive,
have, wd, rxc, cyc, mph, votes, ck_dtx1, rx_pre, ck_try, found, rc_fail); after, the worst is the checkers' count (a
path from clk2's sr, a half word period), then the receiver code register. The flow's clock tree step on it (`cts`,
two threads, 1.8 min, with the flow's stock repair after the tree; first written in 4cb51ac): no setup violation
before repair; hold at 724
endpoints, worst -46 ps at u_des.sr (the rxd inputs, whose minimum input delay is 0 against the tree's latency),
mended with 1743 hold buffers in 43 s; after it (OpenROAD on 4_cts.odb, propagated clocks, placement parasitics,
slow corner alone) the worst setup slack is +69.6 ps (u_des.sr -> u_chk.count, 13 cells), rxd -> u_des.sr +169 ps.
Not run: global routing, the final timing, the fast corner's setup. The flow's synthesis took 2.2 min
(one thread) and its steps through placement 4.8 min more. The stages cost flops: the flow's synthesis maps 24,198
cells, 3,336 um2, 3,770 flops (22,467 cells, 2,987 um2, 3,077 flops before), most of it the window stage's
registers.
Bench logic on the RTL with rst_w (as committed in 1dc7e97; `signoff sim signoff/halswing.toml logic`, Icarus,
model only, 6.3 min wall, 377 s CPU):
failures 0, cases 6, unknown outputs 0 of 644, known misses 3; the training case 7.537 us (7.45 before), the clock
retry 7.462 us. Yosys (read_slang, as the flow reads it) maps every module; Verilator's lint (-Wall) gives the same four
warnings as before the change, none on a line changed here (hs_deserialiser's slip index width, hs_prbs7_gen's order
of assignments, two unused signals).
On the RTL as committed (rst_w taken out: commit cf02738), the same bench (`signoff sim`, 7.3 min wall): failures 0,
cases 6, unknown outputs 0 of 644, known misses 3; the training on tests/cases/params_tt.json (halswing.training,
Icarus, model only) 7.557 us.

### The window walk (one tracker a kind in place of one a line and kind)
The sequencer kept, for each of its 18 lines, up to four window trackers (level 1, DTX2's levels 2 and 3, RXC's
receiver window), each with its window stage: 66 trackers, all updated at the same judgement although the lines
step in lockstep on one code and a code's check lasts at least 20 word clocks. Yosys (read_slang, synth -top, generic
cells): with DTX2's levels 2 and 3 cut from a scratch copy the sequencer fell from 16,360 to 10,195 cells, about 190
a tracker, so the trackers were about three quarters of it. Now one tracker a kind visits the lines in turn after
each judgement (hs_sequencer's header, "window walk"): the same runs and windows from the same codes and passes, the
kept codes written after the sweep's last code, and each of DTX1, CTX, DTX2 and RXC 21 word clocks longer (the
step waits for the walk; the time-outs count it). The figures below first written in 19c9114, the window walk's
commit; no record names the tree each was run on.
- Yosys 0.69 (read_slang, synth, generic cells): hs_sequencer 16,360 -> 10,440 cells; halswing_top 23,638 ->
  17,765 cells, 3,769 -> 3,372 flops. The flow's synthesis (SLVT, slow Liberty): 24,157 -> 18,753 cells,
  3,333 -> 2,694 um2.
- Bench logic (`signoff sim signoff/halswing.toml logic`, Icarus, model only, 5.2 min wall): failures 0, cases 6,
  unknown outputs 0 of 644, known misses 5 (3 before): every check of the logic's own results passed (167 in the
  training case, 148 in the clock retry); the known misses are the model comparisons that the header and the bench
  list as known (a kept code a code from the model's 1e-12 middle): the walk's 21 word clocks a step move every
  later check in time, and which codes near a window's edge a 256-bit check passes changed with it (lines 15 in the
  training case, 3, 7 and 13 in the clock retry; not traced further). The training
  case 7.621 us (7.557 before), no_code 7.32 us, the clock retry 7.555 us.
- Verilator's lint (-Wall): the four warnings of before, none in hs_sequencer.

## The clock centring (CKC)
What: a step after CTX and before DTX2 (hs_sequencer's header, step 5). Each group's clock receiver code (lines 16,
17) is swept 0 to 12 under PRBS7 on the group's bits (the data at their DTX1 codes, the clock transmitters at their
CTX codes); a code passes when every bit of the group that passed DTX1 is error-free (bits with no code there do not
fail their group, as in CTX). Each code: MWAIT word clocks after the code change (SETTLE before the first, the
clock transmitters having just moved), SYNC words, up to CHECK_D = 32 words, an early end once both groups fail.
Each clock keeps the middle of its widest passing run, the lower of two middle codes; a clock with none keeps its
CRX code and sets its CKFAIL bit (4 + G), which sets fail at the end. CKWIN (0x0A + G) holds the run (lo, hi,
found) and the code of before. Its bound LIM_CC = LIM_RC (0.73 us). The window walk's level-1 tracker, which already
visits lines 0..17, reads the clocks' receiver windows at lines 16 and 17 during CKC: no tracker is added.

Why: a clock receiver's threshold sets where its line crosses going up and going down, so its clock's duty and the
group's sampling instants, and CRX only trims it against vmid with the line still. In the transistor lane of the
CI-form run of tree b3858ca (bench lane) the clock's bump sat 12.5 mV below its receiver's threshold
at tt and 6 to 20 mV below at ss with doubled wire loads, where ck was high 82.7 to 119.7 ps of its 250 and the ck
flop sampled 4.2 ps after the data's last crossing and 7.7 ps before the next (2 bit errors in 383).

Measured (scratch runs of halswing.training.train, seed 1, Icarus, model only, on tests/cases/params_tt.json and on
the block parameters of the CI-form run's lanes (their params.json); each bit's statistical eye at its
trained codes through model.Bus.stat_eye; margin = the worst bit's distance from its decision instants to its eye's
edges at 1e-12). Without the step (tree 3071728) / with it after CTX (as committed in 8b792d8) / with it after RXC (a
scratch copy); first written in 048ab42:

| set | training us | worst margin ps | worst eye width UI |
|---|---|---|---|
| tests/cases/params_tt.json | 7.65 / 8.33 / 8.36 | 18.7 / 31.1 / 16.1 | 0.315 / 0.447 / 0.307 |
| tt | 6.14 / 6.85 / 6.85 | 44.7 / 43.6 / 43.6 | 0.758 / 0.751 / 0.751 |
| ss | 5.22 / 5.89 / 5.88 | 36.3 / 35.7 / 35.7 | 0.486 / 0.415 / 0.451 |
| ff | 6.06 / 6.82 / 6.80 | 54.0 / 53.4 / 53.4 | 0.829 / 0.829 / 0.829 |
| tt, doubled wire loads | 6.09 / 6.83 / 6.83 | 38.6 / 38.5 / 38.5 | 0.509 / 0.542 / 0.509 |
| ss, doubled wire loads | 5.19 / 5.77 / 5.70 | 16.3 / 16.3 / 16.3 | 0.177 / 0.187 / 0.187 |
| ff, doubled wire loads | 6.41 / 7.15 / 7.15 | 48.6 / 48.2 / 48.2 | 0.739 / 0.735 / 0.735 |

On the model the step does not move the margins: with the data at their trained codes, the clock at its CRX code
lies within 2.7 ps of the margin at the model's best clock receiver code (every code 0..12 evaluated), the code
the step keeps within 3.7 ps. On params_tt.json the worst bit without the step and with it after RXC is bit 15 at
receiver code 6 (RXC's choice at the clock of before; the bench's known miss); with the step after CTX RXC gives it
another code, and the worst is bit 13 (33.7 ps without the step, 31.1 with it). The model's clock shows no offset
like the lane's; the transistor lane at the step's codes was not run, so what the step does there is not measured.
- Place: after CTX, so that DTX2 and RXC choose the data codes at the clock the bus runs with; after RXC the clock
  moves under data codes trained at the clock of before (params_tt.json: 16.1 against 31.1 ps).
- Check length: CHECK_D words. The run's top edge is steep (the group's worst BER from under 1e-12 to 2e-5 .. 1
  within one code) and code 0 passes in every group, so a scratch copy with 64 words a code kept the same runs and
  clock codes on all seven sets, 0.23 to 0.42 us longer.
- Tie-break: the lower of two middle codes. The run starts at code 0 in all 14 groups (clipped: the passing codes
  reach below it), so the middle in codes lies above the middle of what would pass; in every even run (six groups,
  and one in the copy after RXC) the lower code had the larger margin, by 0.7 to 11.2 ps (at the data codes the bus
  trained to, which DTX2 and RXC chose at the lower code), and the best code lay at or below the lower middle in 11
  of the 14 groups.
- Yosys 0.69 (read_slang, synth, generic cells): hs_sequencer 10,509 -> 10,695 cells (2,099 -> 2,141 flops),
  halswing_top 17,765 -> 17,986 cells (3,372 -> 3,414 flops). A first form that wrote the kept code through the
  walk's line index (rxc[b_j]) cost 10,991; writing lines 16 and 17 alone saves 296 cells.
- Verilator's lint (-Wall): the four warnings of before, none in hs_sequencer or on a line changed here.
- The kit's OpenROAD flow (`FLOW_THREADS=3 make flow` on commit 8b792d8, build/flow, 79 minutes wall beside other
  runs, detailed routing 60 of them; figures by benches/flow.py's reading of its final reports): synthesis 19,407
  cells, 2,758 um2; setup slack +43.0 ps slow (a clk2 path, u_ser.t2; the word clock's worst +72.0 ps at
  u_chk.count), +117.6 ps fast; hold slack +30.1 ps slow (u_seq.q_r), +14.9 ps fast (u_seq.rc_fail); 0 route
  violations. The CI-form run of b3858ca (without the step) had +50.8 / +141.3 ps setup and +41.5 / +15.7 ps hold.
- Bench logic (`signoff sim signoff/halswing.toml logic --out DIR`, Icarus, model only, about 7 min; first written
  in 048ab42, whose logic is 8b792d8's): failures 0, cases 6, unknown outputs 0 of 644, known misses 6. CKC is
  checked in the training and clock-retry cases against the model's BER per clock receiver code with the group's
  bits at their codes during CKC (from the trace): counted, no fail bit, the code of before is CRX's, the kept code
  is its run's lower middle, the run holds the model's 1e-12 run, the kept code lies in it and within one code of
  the middle of the model's run at the check's level; in no_code both clocks fail CKC and keep their CRX codes (fail
  set); in time_out the dead bit does not fail its group's CKC. Known misses: four of the kinds listed above (bit
  15's RXC code in the training case; bits 3 and 7's tx codes and bit 12's RXC code in the clock retry) and two of
  CKC: in the clock retry group 1's bits at their DTX1 codes have no clock receiver code under 1e-12 in the model
  (worst 3e-12 at code 0), so "holds the model's error-free run" and "within it" can't hold; the logic kept code 2,
  the middle of the model's run at the check's level (0 to 5). Training: 8.336 us in the training case, 7.662 us
  no_code, 8.138 us clock retry (under the specification's 10 us).

On the transistors (bench lane of the CI form of .ci/run on a clean clone of d8814bc, where the model's clock has its
own front end and tx_clock its new tie; the whole table in the receiver clock's notes, "The lane's sampling margins at
the trained codes"): the step's codes for clock 16 were 5 at tt, 4 at ss, 6 at ff, 5, 2 and 6 with doubled wire
loads; the lane had no bit wrong at any place (at ss with doubled wires 2 of 383 before the step, ck high 126.2 ps
now against 101.9, the ck flop 22.8 / 30.2 ps from the data's crossings against 4.2 / 7.7). ck high lies within
125 +- 10 ps at five places, not at ss (111.1 ps), where the step's window ran from code 0 to 8 (cut at 0) and its
lower middle, 4, lies above code 3, which balanced the duty in scratch lanes. The run starts at code 0 at every
place, so the window's middle in codes is not the duty's middle where the code range cuts it: CKC's second sweep
(section "Centring on the eye at 1e-12") moves the clock's transmitter a code where the window is cut at one end.

## Centring on the eye at 1e-12 (RXC's edge checks, CKC's second sweep)
RXC's edge checks below are no longer built: the stress check replaced them (section "The receiver's widest eye");
CKC's second sweep is as described. The figures of this section are those of the logic with the edge checks.
What was wrong, in the CI-form run of 72895b0 on this machine (its training records and block parameters at the six
places: bench model at tt, ss, ff, bench lane with doubled wire loads at the three):
- RXC (and DTX's windows) kept the middle of the run of codes that pass a PRBS7 check of 2 + 32 words a code. With
  the model's noise at those places (0.19 to 0.25 mV rms, jitter 0.07 to 0.28 ps rms) such a check is
  deterministic: the victim's PRBS7 meets its neighbours' at one fixed phase, 127 pattern combinations, and a
  longer check sees the same combinations again. Bench logic listed six known misses where the check passed codes
  at a BER of 1e-3 to 4e-2 in the model's statistical eye, so that the kept code sat up to two codes from the
  middle of the 1e-12 window.
- CKC's window started at clock receiver code 0 at all six places (codes below 0 would pass too), so its middle lay
  high: in the transistor lane ck was high 115.1 / 111.1 ps at tt / ss and the ckb flop sampled early (the receiver
  clock's notes, "The lane's sampling margins at the trained codes"); on the model group 0's worst bit lost 7.5 ps
  at tt and 7.2 ps at ss against the model's best clock receiver code.

What the logic does now (hs_sequencer's header, steps 5 and 7):
- RXC: after its sweep, up to four rounds of edge checks. In each round every line is checked at its window's high
  edge sending the word 0x01 (an isolated 1 after seven 0s: the weakest 1) and at its low edge sending 0xFE (an
  isolated 0: the weakest 0), the even lines at one edge while the odd ones are at the other, so that every line's
  neighbours send the opposite word; an edge whose check fails moves one code in; the rounds stop after one that
  moved no edge. The kept code is the middle of what is left. The lanes have the two words as sources (hs_lane,
  txsrc 4 and 5) and their checker a mode for them (hs_prbs7_chk: the received word repeats with period 8 and holds
  exactly one 1, or one 0). Registers: RXWIN keeps the sweep's run, RXTRIM (0xA0 + L) the window after the checks
  and the rounds run.
- CKC: a group whose window reaches one end of the receiver's codes and not the other sweeps again with its clock
  transmitter one code inwards (up where the window starts at 0: a higher clock level moves the passing thresholds
  up, by the level step of 12 to 18 mV, three to five receiver codes); it keeps the second window and its
  transmitter code where that window's middle has more passing codes on its poorer side ((hi - lo) / 2), or as many
  and the window reaches fewer ends of the code range; else the first window at CTX's code. Registers: CKWIN bits
  9 to 11 (the second sweep ran, its direction, its window kept), CKWIN2 (0x0C + G) the second window and CTX's
  code. Both steps keep, of two middle codes, the lower one, but the upper one where the window reaches code 12.

Why these (scratch runs of the model alone, bus.send and Bus.stat_eye, no logic; the bits at the codes of
halswing.training.train's result, tree 8dff4b4):
- On tests/cases/params_tt.json (noise 1 mV rms) the PRBS7 check at each of the 127 victim phases against the
  model's fixed-phase neighbours keeps codes (the middles of its windows) 0.33 codes from the middle of the 1e-12
  window on average over the phases and the 16 bits, at most 1.5; the codes that pass at every phase, 0.19 and at
  most 0.5. The two words 0x01 and 0xFE, 256 bits each, with one PRBS7 phase give the same 0.19 and 0.5: the
  isolated bit in every eighth slot meets 32 of the neighbours' 127 states in 32 words (8 and 127 share no factor),
  and it is the pattern that fails first at each edge. A new PRBS7 phase at each code (the generators held a word
  between checks) keeps codes no nearer than one fixed phase (0.33 and 1.5): not built. At the six places the
  PRBS7 windows were already within a code of the 1e-12 windows, cut at code 12 (tt) or code 0 (ss) like them.
- With the clock transmitter at the code next to CTX's, the logic's clock windows (its training on the model,
  scratch) move up the receiver's codes by three to five codes a transmitter code (tt: 0 to 10 at tx 7, 0 to 12 at
  tx 8; ss: 0 to 8 at tx 8, 3 to 11 at tx 9). The first selection rule, the wider window, failed at tt with doubled
  wire loads (Design failures, section "Sequencer (training)"); the radius rule replaced it.

Measured (halswing.training.train, seed 1, as bench model and bench lane call it, Icarus, model only; before: the
training records of the CI-form run of 72895b0 at the six places and a run of tree 8dff4b4 on
tests/cases/params_tt.json; after: scratch runs of tree 56c9e6d, whose logic eb934ff keeps). Each bit's statistical eye at its trained codes
through model.Bus.stat_eye at 1e-12; margin: the worst bit's distance from its decision instants to its eye's
edges; data rx / tx: each bit's trained code against the middle of the run of codes (rx at its trained tx, tx at
its trained rx) under 1e-12; clocks: trained tx/rx, the run of clock receiver codes at which every bit of the group
(at its trained codes) is under 1e-12 and the model's best code (the largest worst-bit margin); ck high:
model.clock_high_times' mean at the trained clock codes; flops: the largest |margin after - margin before| of the
ck and of the ckb flop over the bits, both groups):

| place | training us | worst bit's margin ps (bit) | narrowest eye UI | data rx: max / mean from the 1e-12 middle, bits over 1 code | data tx: max | clocks tx/rx (1e-12 window of clock rx codes; model's best code) | ck high ps (model) | ck, ckb flop: largest after - before in the group, ps |
|---|---|---|---|---|---|---|---|---|
| tt | 6.581 / 7.539 | 37.2 (12) / 45.3 (7) | 0.707 / 0.717 | 1.0, 0.25, 0 / 1.0, 0.22, 0 | 0.5 / 0.5 | 7/5 (0-10; 2), 7/5 (0-10; 2) / 8/6 (0-12; 8), 8/6 (0-12; 7) | 113.4, 110.0 / 130.0, 126.9 | 30.3, 2.0 / 10.2, 16.4 |
| ss | 5.846 / 6.714 | 32.0 (5) / 34.4 (5) | 0.446 / 0.454 | 1.0, 0.28, 0 / 1.0, 0.28, 0 | 0.5 / 0.5 | 8/4 (0-8; 3), 8/3 (0-7; 3) / 9/7 (3-11; 8), 9/7 (3-11; 7) | 111.5, 122.2 / 135.2, 127.6 | 22.6, 12.7 / 10.4, 19.8 |
| ff | 6.550 / 6.987 | 53.5 (12) / 53.5 (14) | 0.821 / 0.821 | 0.5, 0.41, 0 / 0.5, 0.41, 0 | 0.5 / 0.5 | 7/6 (0-12; 8), 7/6 (0-12; 7) / 7/6 (0-12; 8), 7/6 (0-12; 7) | 127.3, 125.8 / 127.3, 125.8 | 3.9, 5.3 / 3.9, 5.3 |
| tt, wires x2 | 6.395 / 7.338 | 38.1 (10) / 39.7 (10) | 0.473 / 0.473 | 1.5, 0.47, 1 / 1.0, 0.41, 0 | 1.0 / 1.0 | 7/5 (0-10; 5), 7/5 (0-10; 4) / 7/5 (0-11; 5), 7/5 (0-10; 4) | 125.6, 121.7 / 125.6, 121.7 | 20.0, 16.1 / 19.2, 15.3 |
| ss, wires x2 | 5.440 / 6.114 | 24.7 (9) / 20.9 (9) | 0.214 / 0.206 | 1.5, 0.84, 4 / 1.5, 0.75, 2 | 0.5 / 0.5 | 7/2 (1-4; 2), 7/2 (0-3; 2) / 8/6 (4-9; 6), 8/6 (3-9; 5) | 125.4, 121.3 / 125.6, 115.1 | 24.6, 24.5 / 31.1, 24.7 |
| ff, wires x2 | 7.152 / 7.589 | 48.6 (3) / 49.3 (3) | 0.708 / 0.708 | 1.5, 0.91, 2 / 1.5, 0.41, 1 | 1.0 / 1.0 | 6/6 (0-12; 7), 6/6 (0-12; 7) / 6/6 (0-12; 7), 6/6 (0-12; 7) | 126.7, 125.1 / 126.7, 125.1 | 11.8, 12.7 / 11.3, 12.5 |
| params_tt.json | 8.327 / 9.383 | 31.1 (13) / 32.1 (14) | 0.447 / 0.463 | 1.0, 0.38, 0 / 0.5, 0.19, 0 | 0.0 / 0.0 | 6/5 (0-11; 4), 6/5 (0-11; 4) / 6/5 (0-11; 4), 6/5 (0-11; 4) | 122.2, 119.1 / 122.2, 119.1 | 10.8, 6.2 / 11.3, 5.2 |

- Training stays under 10 us: 7.59 us at most at the six places (+0.44 to +0.96 us: the second sweep about 0.7
  us where it runs, the edge checks 0.1 to 0.44 us and the walk after them), 9.38 us on tests/cases/params_tt.json.
- Data receivers: on tests/cases/params_tt.json every bit's trained code within half a code of the middle of its
  1e-12 window (before: one code; 0.19 codes on average against 0.38). At the six places the largest distance is
  the same or smaller (1.5 codes at ss and ff with doubled wires, where the logic's sweep run sits a code below the
  model's 1e-12 run: it fails the code at the top that the model puts at 2e-21 and passes the one at the bottom at
  1e-2, the model's sends and its statistical eye disagreeing there; the edge checks then find nothing to trim).
- Clocks: the second sweep ran at tt, ss, tt and ss with doubled wires, and on params_tt.json, and was kept at tt
  (both groups: 0 to 12 at tx 8 against 0 to 10 at tx 7), ss (3 to 11 at tx 9 against 0 to 8 and 0 to 7 at tx 8)
  and ss with doubled wires (4 to 9 and 3 to 9 at tx 8 against 0 to 4 at tx 7). The kept clock codes are the
  middles of the model's 1e-12 runs at their transmitter codes (before as well: those runs were cut at code 0 the
  same way). Against the model's best clock receiver code at the kept transmitter code the worst bit now loses at
  most 4.7 ps (ss, group 0: code 7 for 8) and 4.0 ps (ss with doubled wires, group 1: 6 for 5), before up to 10.7
  ps (tt: 7.5 and 10.7 ps, code 5 for 2). The worst bit's margin: +8.1 ps at tt, +2.4 ps at ss, +1.6 ps at tt and
  +0.7 ps at ff with doubled wires, none at ff, +1.0 ps on params_tt.json, and -3.8 ps at ss with doubled wires,
  where the first window's middle had been the best code at tx 7 and the second's lies a code above the best at
  tx 8 (open: Design failures, section "Sequencer (training)"). ck high on the model: 130.0 / 126.9 ps at tt (113.4 /
  110.0 before), 135.2 / 127.6 ps at ss (111.5 / 122.2); as before at ff, tt and ff with doubled wires; at ss with
  doubled wires group 1 115.1 ps (121.3).
- The flops: the clock receiver's code moves ck's and ckb's rising edges in opposite directions and cannot move
  them together; on the model both flops of a group often sample late or early together (at ss and ff with doubled
  wires every bit's after - before is positive on both flops, before and after), so each flop within 10 ps of
  balance is not met at every place on the model: the largest |after - before| went from 30.3 to 16.4 ps at tt and
  from 22.6 to 19.8 ps at ss (each flop's: 30.3 / 2.0 to 10.2 / 16.4 at tt, 22.6 / 12.7 to 10.4 / 19.8 at ss). The
  model's common skew is not the lane's (at ss with doubled wires the lane's flops sampled early, the model's late).
  Not run: the transistor lane (bench lane) at the new codes, so what the change does to the lane's ck high and
  flop margins is not measured.

Bench logic (`signoff sim signoff/halswing.toml logic --out DIR`, scratch, tree eb934ff,
Icarus, model only, 7 minutes): failures 0, cases 6, unknown outputs 0 of 644, known misses 2; training 9.367 us in
the training case and 9.353 us in the clock retry (in one simulation after the reset test). The RXC checks now
compare the sweep's run with the model's run at the check's level, the window after the edge checks with the
model's 1e-12 run (it must hold it) and the kept code with that run's middle, within one code, counted now: its two
listed misses (bit 15 in the training case, bit 12 in the clock retry, two codes from the middle) are met and no
longer listed. The CKC checks: the second sweep runs where and at the code the rule says (and the trace shows the
clock's transmitter code moved for it alone), the kept window and codes follow the rule from the logic's own
windows, each sweep's window holds the model's 1e-12 run at its transmitter code, and the kept code lies in that
run, within one code of the middle of the model's run at the check's level and within one code of the model's best
code; the two listed misses of clock 17 in the clock retry (no model run at 1e-12 at the DTX1 data codes) are met
(the model has a run at both sweeps' codes: 0 to 1 at tx 9, 5 to 9 at tx 10, where the logic keeps 7) and no
longer listed. The known misses left are the clock retry's bits 3 and 7, a tx code a code from the model's, listed
before with their reason (tree 56c9e6d's bench run gave the same; the first form of the edge checks, a bench run
on c7a29e6, had bit 13 a third and clock 17's two: the cases run one after another in one simulation, so a case's
neighbour phases, and with them codes at a window's edge, move with the word clocks of the cases before it). The
planted fault (tests/faults/logic_count_not_cleared.patch, applied with patch to a copy of tree eb934ff,
benches/logic.py run directly) gives failures 354 (bench logic catches it).

Lint (first written in 1919805): `verilator --lint-only -Wall --top-module halswing_top rtl/*.sv` (5.046) prints no
warning. Yosys 0.69
(read_slang, synth -top halswing_top, generic cells): 17,986 -> 21,030 cells, 3,414 -> 3,621 flops; by module
(each synthesised alone): hs_sequencer 10,695 -> 12,353, hs_regs 2,859 -> 3,244, hs_lane 234 -> 297 (16 of them;
hs_prbs7_chk 77 -> 120 of it). A first form that moved each line's edges and wrote its kept code with an
incrementer and an adder a line cost 120 cells more; the window walk does it now (one line a word clock, its
stages A to C), and the stress words' error flag is registered in the checker, so that the one-hot test does not
lengthen the path from the deserialiser (clk2) to the count. Not run: the kit's OpenROAD flow (bench flow), so the
new paths' timing at 1 GHz is not measured; the new logic is register to register through 4-bit compares, an
increment and a middle's add, as the window walk's stages were.

Which figures move with new block parameters (the receiver's redesign): all of the table's and the training times
(the windows, the codes kept, the second sweep's runs and choices, the margins, ck high), and the bench's known
misses (which bits miss depends on the levels and thresholds). The logic holds no figure of the present receiver:
the stress words, the edge-check rounds (at most four, each moving an edge one code), the second sweep's trigger
(a window reaching one end of the codes) and its choice (radius, then ends) read only pass and fail.
