// hs_sequencer: training of the 16-bit bus (two groups of eight bits, each with its forwarded clock), after
// "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems", Section 5, and the mission, reference and idle
// modes. Lines 0..15 are the data bits (group g = line / 8), lines 16 and 17 the two groups' forwarded clocks.
// It holds each line's training state: its codes, its error register, its window and its fail bits; the register
// block reads them.
//
// Steps, all lines of a step in lockstep on one shared code:
//   1 CRX   clock receivers' reference sweep. The clock transmitters are in reference mode (enref = 1: the line at
//           vmid, its clock still), so the clock receiver's output cannot be read through the data flops, whose
//           clock it is: each group's received clock level ck comes to the logic as ck_mon through a two-flop
//           synchroniser (hs_sync2), and that is what this step reads. The data transmitters are in reference mode
//           too, so the data lines stay quiet.
//   2 DRX   data receivers' reference sweep: data transmitters in reference mode (enref = 1, data held still), the
//           clock transmitters in mission mode so that the forwarded clock runs and the data flops sample; the
//           output is read from the deserialised stream.
//           Each code's reading is the majority of its last seven words' readings (a receiver whose threshold lies
//           within its noise of vmid reads either way, word by word).
//           Order: the clocks first, so that the data flops are clocked by a receiver already trimmed when the
//           data receivers are read.
//           Polarity: this slice's receive path is non-inverting (rx_amp inverts, rx_restore inverts back), and code
//           0 is the lowest threshold, code 12 the highest. With the line at vmid the output is 1 at low codes
//           (threshold below vmid) and 0 at high codes. So each receiver sweeps from code 12 downwards, monotonic,
//           and stops at the first code whose output is 1: the highest code whose threshold lies below vmid (the
//           paper's "as RXOUT transitions high"). A line whose output is 1 already at code 12, or still 0 at code
//           0, never turns: its rx fail bit is set and its code goes back to the receivers' reset code 6.
//   3 DTX1  data transmitters' sweep, codes 0 to 12, each group's clock at a fixed transmitter code, first the
//           transmitters' start code TX_START: per code a
//           settle wait (SETTLE word clocks, at least five of the line's ~10 ns time constant plus the loop's
//           latency), SYNC words to load the self-synchronising checker, then up to CHECK_D words counted; the
//           check of a code ends early once every line of the sweep has an error (a failing code shows in a word
//           or two, so the time goes to the codes that pass). A code with any
//           error word sets its bit of the line's 13-bit error register (1 = errors, as in the paper). The kept code
//           is the middle of the widest run of passing codes (the first such run on a tie); in a run of an even
//           count the two middle codes are equally far from the failing codes, and the one nearer code 6 (the trim
//           range's middle, where the legs balance) is kept; none
//           passing sets the tx fail bit and leaves the start code TX_START.
//           Clock retry: the clock's swing at the receiver bump is only a few tens of mV about its settled level, so
//           a clock transmitter code one or two codes off can leave the line never crossing the clock receiver's
//           threshold: no clock, the flops hold their last bit and no data code passes. So a group whose sweep
//           ends with no passing code on any of its eight bits sweeps again (its error registers and windows
//           cleared) with its clock at the next code of the order TX_START, TX_START-1, TX_START+1, TX_START-2,
//           TX_START+2, ... (clamped to 0..12), at most CK_TRIES sweeps in all, until some bit of the group passes.
//           Each group tries on its own: a group that has passed keeps its results and leaves the sweep while the
//           other retries (the lines still swept stay in lockstep on the data code). A group with no passing bit
//           after CK_TRIES sweeps keeps the tx fail bits of its eight bits, as without the retry. A try with no
//           clock fails every code in its first checked word, so the early end keeps it to about SETTLE + SYNC + 3
//           word clocks a code (about 0.9 us a try). ck_try and ck_dtx1 report each group's try and its clock code.
//   4 CTX   forwarded clocks' transmitter sweep, codes 0 to 12, the same settle and check, a clock code passing when
//           every bit of its group that passed in step 3 is error-free at its code of step 3 (a bit that found no
//           code there, such as a dead receiver, does not fail its group's clock; a group none of whose bits
//           passed fails its clock). A clock with no passing code keeps its step 3 code and sets its tx fail bit,
//           which CKC clears where it finds the clock a window (step 5): CKC checks the same group's bits under the
//           same PRBS7 at each clock receiver code, so a window there is a clock that samples the group error-free.
//           Why: on one set of the lane's block parameters at ff (a string2 lane run) group 0's bits at their DTX1
//           codes saw errors at every clock transmitter code in CTX's 2048 bits a bit, with the clock receiver at
//           CRX's code, and training failed; CKC's second sweep then found group 0 a window (5 to 7 at tx 9). Its check is longer,
//           CHECK_C words (8 x 2048 bits a group at 256): a clock level off by a code skews the sampling
//           instants of all eight bits and can leave error rates of 1e-4 to 1e-6 (a scratch run of the model's
//           statistical eye on tests/cases/params_tt.json put group 1's clock code 5 there), which a check of 256
//           bits a bit mostly passes; the early end keeps the failing codes short. No check of this length sees
//           a rate of 1e-6 reliably: the kept code is the window's middle.
//   5 CKC   clocks' centring: each group's clock receiver code (lines 16, 17) swept 0 to 12 under PRBS7 on its
//           group's bits, the data lines at their codes of step 3 (DTX1's transmitter codes, DRX's receiver codes),
//           the clock transmitters at their CTX codes. A clock receiver's threshold sets where its line crosses on
//           the way up and on the way down, so its clock's duty and the instants at which the group's ck and ckb
//           flops sample: the sweep reads the group's horizontal margins. A code passes, as a clock code in CTX,
//           when every bit of the group that passed in step 3 is error-free (a bit that found no code there does
//           not fail its group; a group none of whose bits passed fails every code). Each code is checked as in
//           RXC: after the receiver code's change MWAIT word clocks (the threshold moves at once), SYNC words, up
//           to CHECK_D words counted, the check ending early once both groups have an error; the first code waits
//           SETTLE instead (the clock transmitters have just moved from CTX's last code to their trained ones).
//           Each clock's widest run of passing codes (the first such run on a tie) is its window; a clock with no
//           passing code keeps its code of CRX and sets its cc_fail bit (register CKFAIL, bits 5:4), which sets
//           fail at the end like the rx, tx and rc fail bits. cw_lo, cw_hi and cw_found (register CKWIN) report the
//           first sweep's run, ck_pre the code of before.
//           Second sweep: a group whose window reaches one end of the receiver's codes and not the other (clipped:
//           the codes beyond would pass too, so the window's middle is not the middle of what passes) sweeps the
//           receiver codes 0 to 12 again with its clock transmitter one code inwards: one up where the window starts
//           at code 0 (a higher clock level moves the passing thresholds up), one down where it ends at code 12
//           (ck_need; c2_ran, c2_up). The clock's crossings depend on its level less its threshold, so a
//           transmitter code shifts the window along the receiver's codes by its level step, 12 to 18 mV, three to
//           five receiver codes. Its first code waits SETTLE (the clock line moves to its new level); the other
//           group, if it has no second sweep, sits at its kept code and its checks do not count (ck_sw). The group
//           then keeps the second window and its transmitter code where that window's middle has more passing codes
//           on its poorer side (radius: (hi - lo) / 2), or as many and the window reaches fewer ends of the code
//           range; else the first window and CTX's code (c2_kept; ck_tx0 the CTX code; c2_lo, c2_hi, c2_found,
//           register CKWIN2, the second window). A window reaching both ends, or none, keeps its middle with no
//           second sweep. The kept code is the kept window's middle: of two middle codes the lower, the upper where
//           the window reaches code 12 (mid_clip: the passing codes go on beyond the cut end).
//           Why the second sweep: in the CI-form run of 72895b0 the window started at code 0 at all six places of
//           bench model and bench lane (tt 0 to 10, ss 0 to 8), so the kept middle lay above the middle of the
//           passing thresholds: in the transistor lane ck was high 115.1 / 111.1 ps at tt / ss, and on the model
//           (halswing.training.train on that run's block parameters) the worst bit lost 7.5 ps at tt and 7.2 ps at
//           ss against the model's best clock receiver code. The receiver's codes cannot reach lower; the
//           transmitter's can move the window. Why the radius rule: a first rule kept the wider window; at tt with
//           doubled wire loads group 1 then kept 1 to 12 at tx 8 (one code wider than 0 to 10 at tx 7) and its
//           middle, code 7, lay four codes below the model's best at that transmitter code (the window is not
//           symmetric about the best code: the margin falls off slowly towards low thresholds), 35.5 against 38.1
//           ps. The radius is what a middle guarantees: the passing codes on its poorer side. Measured: "Notes: the
//           logic and its bench", section "Centring on the eye at 1e-12".
//           Why: CRX trims the clock receiver against vmid with the line still, and CTX then picks the clock's
//           level in the transmitter's coarse steps; nothing put the group's sampling instants in the middle of
//           its bits' eyes. In the transistor lane of the CI-form run of tree b3858ca (bench lane) the clock's bump
//           sat 12.5 mV below its receiver's threshold at tt and 6 to 20 mV below at ss with doubled wire loads,
//           where ck was high only 82.7 to 119.7 ps of its 250 (ck_high_min_ps, ck_high_max_ps) and the ck flop
//           sampled 4.2 ps after the data's last crossing and 7.7 ps before the next (ck_flop_after_ps,
//           ck_flop_before_ps; 2 bit errors in 383). The receiver's steps are a few mV, so the sweep moves the
//           crossings in steps finer than the clock transmitter's.
//           Place: after CTX, before DTX2, so that DTX2 and RXC choose the data codes at the sampling instants the
//           bus then runs with; after RXC the data codes would stay those trained at the clock of before, with the
//           clock moved under them. Measured (halswing.training.train, seed 1, model only; the worst bit's margin
//           from its decision instants to the edges of its statistical eye at 1e-12, and its eye width, at the
//           trained codes), without the step / here / after RXC: on tests/cases/params_tt.json 18.7 / 31.1 /
//           16.1 ps (0.315 / 0.447 / 0.307 UI; without the step and after RXC the worst is bit 15 at the receiver
//           code 6 that RXC kept at the clock of before, here RXC gave it another code and the worst is bit 13,
//           33.7 ps without the step); on the block parameters of the CI-form run's lanes (tt, ss, ff, then each
//           with doubled wire loads) 44.7 / 43.6 / 43.6, 36.3 / 35.7 / 35.7, 54.0 / 53.4 / 53.4, 38.6 / 38.5 /
//           38.5, 16.3 / 16.3 / 16.3, 48.6 / 48.2 / 48.2 ps. So on the model the step gains nothing: with the data
//           at their trained codes the model's clock at its CRX code lies within 2.7 ps of the margin of the
//           model's best clock receiver code, and the code the step keeps within 3.7 ps (the model's clock shows
//           no offset like the lane's 12.5 mV; the lane at the step's codes was not run).
//           Check length: CHECK_D words a code, 13 codes in about 0.7 us. The run's edges are steep: in the runs
//           above the group's worst BER goes from under 1e-12 to 2e-5 .. 1 within a code at the run's top, and
//           code 0 passes in every group (the run clipped there). A scratch copy with 64 words a code kept the same
//           runs and clock codes on all seven sets above and made training 0.23 to 0.42 us longer.
//           Tie-break: of two middle codes the lower (the step's first form: the run started at code 0 in all 14
//           groups of the runs above, and the lower code had the larger margin in every run of an even count), but
//           the upper where the window reaches code 12 (mid_clip), as in RXC.
//           Cost: SETTLE + SYNC + CHECK_D + JT for the first code and MWAIT + SYNC + CHECK_D + JT for each other,
//           and the window walk, for each sweep: LIM_CC = 2 LIM_SW + 4 word clocks at most (1.47 us). Measured
//           training time without / with the step's first form (the runs above): 7.65 / 8.33 us on
//           tests/cases/params_tt.json, 6.14 / 6.85 at tt, 5.22 / 5.89 at ss, 6.06 / 6.82 at ff, 6.09 / 6.83,
//           5.19 / 5.77, 6.41 / 7.15 with doubled wire loads; the second sweep adds about 0.7 us where it runs.
//           The window: the walk's level-1 tracker (it visits lines 0..17) reads at lines 16 and 17 the clocks'
//           receiver windows (cw_lo, cw_hi, cw_found and their runs; in the second sweep c2_lo, c2_hi, c2_found) in
//           place of their transmitter windows, which keep CTX's results; no tracker is added. The kept codes are
//           written when a sweep's walk has ended (ckc_fin), not by the walk's stage C.
//   6 DTX2  the data transmitters' sweep again, with the clocks' trained codes: this is what the data codes keep.
//           Margin: each code's check at the line's trained receiver code (phase 0, as in DTX1: the error register
//           and the window reported are this check's) is repeated, for the lines that passed it, with the line's
//           receiver code at rx-1, rx+1, rx-2, rx+2 (phases 1 to 4, in that order), each after MWAIT word clocks
//           (the receiver's code moves its threshold at once, without settling, so only the loop's latency is
//           waited; the harness's is 9 words at most, 11 with the code and lvl registers, RX_WAIT's bound 13), SYNC words and CHECK_D words checked;
//           a phase ends early once every line still passing has an error, and the code's checks end once none
//           passes. A receiver step is 2.7 to 7.9 mV (the block parameters of bench model at tt, ss and ff), so
//           rx+-2 is a vertical margin of about 6 to 15 mV on each side. Each line keeps three windows: level 1
//           error-free at rx (the plain window), level 2 also at rx-1 and rx+1, level 3 also at rx-2 and rx+2;
//           the kept code is the middle of the widest window at the highest level that has one (level 1 alone:
//           the middle as in DTX1), and m_level, m_lo, m_hi report which. A margin code past 0..12 can't be
//           checked and counts as failing. Of two middle codes in a margin window the upper one is kept.
//           Why: the PRBS7 check at one receiver code, with the neighbours at fixed PRBS7 phases (127 pattern
//           combinations), passes codes whose error rate in the model's statistical eye is 1e-2 to 1e-7, mostly
//           on the low side, so the plain window's middle lay a code low: scratch runs of halswing.training on
//           the block parameters of bench model (build/i-lane/spec/lane/*/params.json, model only) gave a worst
//           bit's statistical eye width (1e-12) of 0.140 UI at ss (bit 6 at code 7, its neighbours at 8), 0.237
//           at ff, 0.593 at tt, 0.409 at tt with doubled wire loads, 0.678 at ff doubled; with the margin checks
//           and the upper middle, 0.292, 0.761, 0.657, 0.465 and 0.678 (at ss bit 14's best code gives 0.29
//           at its receiver code: the eye, not the choice). In those runs every two-code margin window's upper
//           code had the wider eye (ss 0.41 to 0.44 UI against 0.06 to 0.10, tt 0.68 against 0.55 to 0.59,
//           ff 0.77 against 0.24). Cost: about 52 word clocks a margin check, run only on codes some line
//           passes: training 4.7 to 5.5 us on those sets (4.1 to 4.8 before), 7.44 us in the scratch worst case
//           of the clock retry (both groups on their fifth try; 7.2 before).
//           Order: the data window needs a clock level that samples well and the clock's window needs data codes
//           that pass; one pass at the clock's start code (or its retry), the clock's sweep, then the data again
//           breaks the loop.
//   7 RXC   data receivers' centring: every data line at its trained transmitter code (DTX2's) and the clocks at
//           theirs, the data receivers sweep one shared code 0 to 12 under PRBS7, each code checked as in DTX2's
//           margin phases: after the receiver code's change MWAIT word clocks (the loop's latency; the threshold
//           moves at once, with no settle), SYNC words to load the checker, then up to CHECK_D words counted,
//           the check ending early once every data line has an error. The first code waits SETTLE instead: the
//           transmitters have just moved from DTX2's last code to their trained ones. Each data line's widest run
//           of error-free receiver codes (the first such run on a tie) is its window (register RXWIN).
//           Stress check: a receiver code that some data line passes is checked once more (mph 1), each group's
//           clock receiver at its stress code, one code below its kept CKC window (ck_slo; the window's own end
//           where it starts at code 0). A clock receiver's threshold moves its line's rising and falling crossings
//           opposite ways, so the ck and ckb flops' sampling instants (section "The clock centring" of the notes):
//           below the window that CKC found the group's bits begin to fail, the even bits' instants pushed towards
//           one edge of their eye and the odd bits' towards the other, so that one check stresses both edges of
//           every line's eye (its even and odd bits share the line's eye). The check waits MWAIT word clocks (the
//           clock threshold moves at once), SYNC words, then CHECK_D words counted in full (no early end: the
//           counts are compared); each line's error words are the code's stress count, saturated at STR_SAT = 16
//           (sat_str). The window walk's RXC tracker keeps per line the least count so far among the codes that
//           pass the check at the trained clock codes (ts_best) and the widest run of such codes at that count
//           (tw_lo, tw_hi; a lower count starts a new run, an equal one extends the present run, the first widest
//           run kept on a tie; register RXSTR); the line keeps the middle of that run, of two middle codes the
//           lower, the upper where the run reaches code 12 (mid_clip). A code no line passes gets no stress check.
//           Where the stress check finds no error (tt and ff on the model: the eyes are wide against the clock's
//           whole code range) or saturates at every code, the run is the sweep's run and its middle is kept, as
//           before the stress check.
//           Why: the eye is not symmetric about the middle of the run of passing receiver codes: the inverter
//           receiver's crossings move with its threshold (the front end's rise and fall delays are equal only
//           near one threshold, and its delay spread over the pattern grows as the threshold moves off the line's
//           level), and the receiver's threshold steps are finer in the upper half of the codes, so the run reaches
//           further in codes above the widest eye than below it. On bench model's parameters at ss (the CI-form
//           run of e898443) every line kept a code one to two above that of its widest statistical eye (bit 0: rx
//           4, 0.44 UI, where rx 2 gives 0.54). A check at the trained clock passes the whole run, since the eye's
//           width is far more than the sampling instants need at the check's rate; pushed towards the edges by
//           the clock receiver, the instants fail first at the codes of narrower eyes. Scratch runs of the model
//           alone (bus.send, 256 PRBS7 bits a code, the clock receiver moved 6 codes each way, on 32 sets of block
//           parameters) chose the rule: the least count one code below the window kept every line's eye within
//           0.132 UI of its widest over every code pair on every set (0.244 before on the worst set); two checks, one
//           below and one above the window, did as well where they worked but failed where the stress code's
//           errors are the clock's, not the eyes' (every word wrong on a whole group at string2's lane parameters
//           at ff; 15 to 24 of 64 words at every code, alike across the codes, on tests/cases/params_tt.json with
//           its 1 mV rms noise, where bench logic's training case kept codes outside the model's error-free runs,
//           with mission errors); the saturation at 16 words makes such a
//           check a tie. A pass-fail rule (the middle of the run that passes at every clock offset up to the
//           highest that some code passes) gained nothing at ss (bench model's parameters: 0.22 UI short, as
//           before: at that stress most of the passing run still passes) and was not built. Measured: "Notes: the
//           logic and its bench", section "The receiver's widest eye".
//           The edge checks (isolated 1s and 0s at each run edge, up to four rounds, register RXTRIM) that came
//           before in this place trimmed the run to its 1e-12 edges and kept its middle: that middle is the one
//           the eye's asymmetry moves off the widest eye, so they are replaced (hs_lane's stress words stay, unused
//           by the sequencer).
//           The step's first form kept the sweep's run's middle, of two middle codes the lower one
//           (halswing.training.rx_middle). Why the lower then: the
//           check passes receiver codes whose BER in the model's statistical eye is about 1e-3 (at times 1e-2:
//           the neighbours' PRBS7 at fixed phases give 127 pattern combinations), and that BER falls off over
//           more receiver codes above the line's level than below it (a longer tail, and smaller threshold steps
//           there), so the run the check sees reaches further past the error-free run (1e-12) at its top than at
//           its bottom. In scratch runs (halswing.training.train, seed 1, on the model's block
//           parameters at ss and tt, on tests/cases/params_tt.json and on that set with the clock levels 135 mV
//           lower), the lower of two middle codes had the wider statistical eye at 1e-12 in 19 of the 23 runs of
//           an even count (the upper in three runs cut at code 0 or 12, and in one at ss by 0.374 to 0.357 UI).
//           A line with no error-free receiver code keeps its receiver code of DTX2 and sets its rc_fail bit
//           (register RCFAIL), which sets fail at the end like the rx and tx fail bits; rw_lo, rw_hi and rw_found
//           (register RXWIN) report the run, rx_pre the receiver code of before.
//           Why: DRX puts each receiver's threshold at vmid with the line still, and the transmitter sweeps then
//           bring the line's level onto it in the transmitter's steps, which are coarse against the eye. On the
//           model's block parameters at ss (the block simulations of the corner, halswing/blocks.py), bit 0's
//           settled level at tx codes 7, 8, 9, 10 lies -23, -5, +12, +51 mV from its threshold as DRX trimmed it
//           (rx code 4), while the eye at the receiver bump is only about +-25 mV tall: two codes pass, DTX2
//           keeps the upper middle one, 9, 12 mV above the threshold, and the transistor lane (bench lane) at
//           that code had 10 bit errors in 383, where a scratch run of it at code 8 (-5 mV), from an earlier model,
//           had none. The receiver's steps are 2.7 to 7.9 mV, so moving the threshold to the middle of the
//           receiver codes that pass at the level the transmitter code left puts it within a few mV of the eye's
//           middle: on those parameters bit 0 keeps tx 9 and its receiver goes from code 4 to 6 (error-free run
//           3 to 9, as the model's statistical eye has it at 1e-12; code 6's threshold lies 1.6 mV below the
//           level).
//           One shared code, not offsets about each line's code: a receiver code change costs the same check on
//           every line, one pass over 0..12 sees each line's whole run wherever it lies (offsets would need as
//           many steps to see as much, and clip at 0 and 12), and the step's code counter does it.
//           The clocks' receivers are not swept here: a clock receiver's threshold sets the sampling instants of
//           its group's eight bits, not a decision on data; CKC (step 5) centred them before DTX2, so moving them
//           now would undo DTX2's windows.
//           Cost: at most SETTLE + SYNC + CHECK_D + 2 = 100 word clocks for the first code and
//           MWAIT + SYNC + CHECK_D + 2 = 52 for each other (0.72 us), and a stress check of 52 word clocks a code
//           that some line passes (0.68 us for all 13; the bound LIM_RC, 1.43 us with the walk).
//           Measured, before the edge checks
//           (halswing.training.train, seed 1, model only), training without / with it: 4.37 / 4.99 us on the
//           model's block parameters at ss, 5.10 / 5.81 us at tt, 6.86 / 7.53 us on tests/cases/params_tt.json,
//           7.44 / 8.11 us in the scratch worst case of the clock retry (that set with the clock levels 135 mV
//           lower: both groups on their fifth try). The worst bit's statistical eye (1e-12) at the trained codes
//           went from 0.027 to 0.221 UI at ss and from 0.532 to 0.579 UI at tt (bit 0 from 0.101 to 0.421 UI at
//           ss, 0.697 to 0.648 at tt).
//   8 ALIGN the far side sends the framing word; each line's hs_aligner searches its bit slip (after FLUSH words for
//           the loop's latency). Every data line must align: a line that never does (its receiver never answers)
//           sets its bit in to_mask and timed_out.
//   9 FIN   done; fail if any fail bit is set (rx_fail, tx_fail, rc_fail, cc_fail).
// Each step has a time-out: a cycle counter from the step's start against the step's own bound. The sweeps have a
// fixed length and stay inside it; a step that outlasts it (the alignment, by design the one step that waits on
// the far side) sets timed_out and to_step and ends training.
//
// Pipeline stages (for the 1 GHz word clock at the kit's slow corner; "Notes: the logic and its bench", section
// Pipeline, has the timing before and after): the logic's function is unchanged, each stage only moves work a cycle earlier or a
// decision a cycle later, and the steps wait for it.
//   judge stage   q_r, hit_r, gt_r: a check is judged one word clock after its last counted word, on the passes
//                 registered from that word (every step with checks: DTX1, CTX, DTX2, RXC). Cuts the path from
//                 the checkers' counts through the early end and the margin phases' pick to every register of the
//                 step. Adds one word clock a check (the time-outs count it: JT).
//   window walk   one window tracker a kind (level 1, levels 2 and 3, RXC's run and its least-count run) visits
//                 the lines in turn after each judgement, in three stages (read, extend the run and the window,
//                 after the last code the kept code): the judgement only hands over the code and the passes; in
//                 RXC stage A reads each line's stress count from the checkers' counts, which hold through the
//                 next check's wait until its last word clock (chk_clr). The walk ends WK = 21 word clocks after
//                 the judgement, inside the next code's check; after a step's last code the step waits for it
//                 (fin_w): WK word clocks a step, four steps, and in CKC after each sweep.
//   check bounds  t_eval, t_clr from a register (no cycle: see there).
//   code register rx_code: the receiver codes to the pins a word clock after their source (inside the loop's
//                 waits). lvl is registered on clk in hs_deserialiser (one word clock more in the receiver sweeps'
//                 reading, inside RX_WAIT), and rst for the clk2 flops in hs_serialiser (no change after reset).
// A check costs one word clock more than before; training's time grows by one word clock a check (DTX1 13 a
// try, CTX 13, DTX2 13 to 65, RXC 13), and by WK = 21 word clocks at the end of DTX1, CTX, DTX2 and RXC.
//
// Start codes (parameters): TX_START = 8 for every transmitter (data and clock), the reset value of their codes and
// the code a line with no passing code falls back to. It is the code whose settled level lies nearest mid-supply
// with the present tx_drive (scratch runs of the lumped line on its transistors, codes 0..12: code 8 within 0 to
// +3 mV of vdd/2 at ss and tt, +19 mV at ff, where code 7 is +3 mV; code 6 lies 8 to 25 mV below vdd/2). The
// thermometer's middle code 6 is not where this driver's level is at mid-supply. The receivers' reset code
// RX_START = 6: their thresholds are near vmid there (the receiver front end's block bench, tt).
//
// Modes when not training (mode register): 0 mission (the core's words, trained codes), 1 reference (enref = 1 on
// the data transmitters, data held still, the clocks running, codes held), 2 idle (data held still: the line quiet,
// trained codes and word boundaries held, so mission resumes without retraining); 3 acts as idle.
module hs_sequencer #(
    parameter int RX_WAIT  = 20,   // word clocks per receiver code: the loop's latency, then VOTES reads
    parameter int SETTLE   = 64,   // word clocks after a transmitter code change before its check
    parameter int SYNC     = 2,    // words that load the checker
    parameter int CHECK_D  = 32,   // words checked per code, data sweeps
    parameter int CHECK_C  = 256,  // words checked per code, clock sweep
    parameter int FLUSH    = 16,   // word clocks for the framing word to arrive before the search
    parameter int ALIGN_TO = 256,  // word clocks the slip search may take
    parameter logic [3:0] TX_START = 4'd8,  // transmitters' start code: level nearest vdd/2 (see above)
    parameter logic [3:0] RX_START = 4'd6,  // receivers' reset code
    parameter int CK_TRIES = 5,    // DTX1 sweeps a group may take, each at its next clock code (1..13)
    parameter int MWAIT    = 16,   // DTX2: word clocks after a receiver code change (the loop's latency)
    parameter int STR_SAT  = 16    // RXC: a stress count saturates here (a check that most words fail: see the header)
) (
    input  logic              clk,
    input  logic              rst,
    input  logic              start,          // pulse from the register block
    input  logic [1:0]        mode,
    input  logic [15:0]       lvl,            // data receivers' newest bits
    input  logic [1:0]        ckm,            // groups' received clock levels, synchronised
    input  logic [15:0][7:0]  err_counts,     // data lines' checker counts
    input  logic [15:0]       aligned,
    output logic [2:0]        txsrc,          // to every data lane: 0 HOLD, 1 CORE, 2 PRBS, 3 FRAME, 4/5 STRESS_A/B
    output logic [1:0]        enref_d,        // per group: data transmitters in reference mode
    output logic [1:0]        enref_c,        // per group: clock transmitter in reference mode
    output logic              chk_clr,
    output logic              chk_en,
    output logic              align_start,
    output logic              align_search,
    output logic [17:0][3:0]  tx_code,        // trained (or, while sweeping, present) transmitter codes
    output logic [17:0][3:0]  rx_code,        // receiver codes
    output logic [17:0][3:0]  win_lo,         // widest error-free window of the last transmitter sweep
    output logic [17:0][3:0]  win_hi,
    output logic [17:0][12:0] err,            // error registers: bit k = code k had errors
    output logic [17:0]       rx_fail,        // receiver sweep never turned
    output logic [17:0]       tx_fail,        // no transmitter code passed
    output logic [15:0]       to_mask,        // lines whose word alignment timed out
    output logic              busy,
    output logic              done,
    output logic              fail,
    output logic              timed_out,
    output logic [3:0]        step,
    output logic [3:0]        to_step,
    output logic [15:0]       train_cycles,
    output logic [1:0][3:0]   ck_try,         // per group: DTX1's try (0 = the start code) that ended its sweeps
    output logic [1:0][3:0]   ck_dtx1,        // per group: its clock transmitter code in that try
    output logic [15:0][1:0]  m_level,        // DTX2: margin level of the kept code's window (see the header)
    output logic [15:0][3:0]  m_lo,           // DTX2: that window's low edge
    output logic [15:0][3:0]  m_hi,           //       and high edge
    output logic [15:0][3:0]  rw_lo,          // RXC: the receiver window's low edge (0 where none passed)
    output logic [15:0][3:0]  rw_hi,          //      and its high edge
    output logic [15:0]       rw_found,       // RXC: some receiver code passed (the window above holds)
    output logic [15:0][3:0]  rx_pre,         // RXC: the line's receiver code before it (DTX2's, from DRX)
    output logic [15:0]       rc_fail,        // RXC: no receiver code passed; the line kept its code of before
    output logic [1:0][3:0]   cw_lo,          // CKC: per group the clock receiver's window, low edge (0 where none)
    output logic [1:0][3:0]   cw_hi,          //      and high edge
    output logic [1:0]        cw_found,       // CKC: some clock receiver code passed (the window above holds)
    output logic [1:0][3:0]   ck_pre,         // CKC: the clock receiver's code before it (CRX's)
    output logic [1:0]        cc_fail,        // CKC: no clock receiver code passed; the clock kept its code of before
    output logic [15:0][3:0]  tw_lo,          // RXC: the widest run of receiver codes at the least stress count,
    output logic [15:0][3:0]  tw_hi,          //      low and high edge (the kept code is their middle)
    output logic [15:0][4:0]  ts_best,        // RXC: that least stress count (the stress check's error words)
    output logic [1:0][3:0]   c2_lo,          // CKC: per group the second sweep's window (0 where it did not run)
    output logic [1:0][3:0]   c2_hi,
    output logic [1:0]        c2_found,
    output logic [1:0]        c2_ran,         // CKC: the second sweep ran for the group
    output logic [1:0]        c2_up,          //      at the clock transmitter code one above CTX's (0: one below)
    output logic [1:0]        c2_kept,        //      and its window was kept (the clock stays at that code)
    output logic [1:0][3:0]   ck_tx0          // CKC: the clock transmitter code CTX kept (the first sweep's)
);
    localparam logic [3:0] S_IDLE = 4'd0, S_CRX = 4'd1, S_DRX = 4'd2, S_DTX1 = 4'd3, S_CTX = 4'd4,
                           S_DTX2 = 4'd5, S_RXC = 4'd6, S_ALIGN = 4'd7, S_FIN = 4'd8, S_CKC = 4'd9;
    // A check's cycles past its last counted word: the cycle at cyc == T_EVAL and the judge stage's cycle (below).
    localparam int JT     = 2;
    localparam int WKB    = 21;   // the window walk's word clocks after a sweep's last judgement (WK below)
    // The steps' bounds; each sweep's also holds the window walk after its last code (WK, below).
    localparam int LIM_RX = 13 * RX_WAIT + 4;
    localparam int LIM_TX = 13 * (SETTLE + SYNC + CHECK_D + JT + 4 * (MWAIT + SYNC + CHECK_D + JT)) + WKB + 4;  // DTX2
    localparam int LIM_T1 = CK_TRIES * 13 * (SETTLE + SYNC + CHECK_D + JT) + WKB + 4;   // DTX1 with every retry
    localparam int LIM_CK = 13 * (SETTLE + SYNC + CHECK_C + JT) + WKB + 4;
    // a receiver sweep of 13 codes (RXC's, CKC's): SETTLE before the first, the loop's latency before the others
    localparam int LIM_SW = (SETTLE + SYNC + CHECK_D + JT) + 12 * (MWAIT + SYNC + CHECK_D + JT) + WKB + 4;
    localparam int LIM_RC = LIM_SW + 13 * (MWAIT + SYNC + CHECK_D + JT);   // RXC: and a stress check a code
    localparam int LIM_CC = 2 * LIM_SW + 4;   // CKC: its sweep and the second sweep
    localparam int LIM_AL = FLUSH + 2 + ALIGN_TO;
    localparam int T_CLR  = SETTLE + SYNC;            // checker cleared at cyc == T_CLR - 1, counts from T_CLR
    localparam int T_EVAL_D = SETTLE + SYNC + CHECK_D;  // code judged at cyc == T_EVAL (or earlier: all failed)
    localparam int T_EVAL_C = SETTLE + SYNC + CHECK_C;
    localparam int T_CLR_M  = MWAIT + SYNC;            // DTX2's margin checks (and RXC's): cleared at T_CLR_M - 1
    localparam int T_EVAL_M = MWAIT + SYNC + CHECK_D;   // (and RXC's receiver codes after its first)
    localparam logic [3:0] MID_CODE = 4'd6;   // the thermometer's middle (the window's tie-break)

    // The middles of a window lo..hi (lo <= hi): of two middle codes the one nearer code 6 (DTX1, CTX, DTX2's
    // level 1), the upper one (DTX2's margin levels 2 and 3), the lower one (RXC). See the header for each choice.
    function automatic logic [3:0] mid_near6(input logic [3:0] lo, input logic [3:0] hi);
        logic [3:0] half;
        logic       odd;
        half = 4'(({1'b0, lo} + {1'b0, hi}) >> 1);
        odd  = ((lo ^ hi) & 4'd1) != 4'd0;
        return half + 4'((odd && half < MID_CODE) ? 1 : 0);
    endfunction
    function automatic logic [3:0] mid_upper(input logic [3:0] lo, input logic [3:0] hi);
        logic [3:0] half;
        logic       odd;
        half = 4'(({1'b0, lo} + {1'b0, hi}) >> 1);
        odd  = ((lo ^ hi) & 4'd1) != 4'd0;
        return half + 4'(odd ? 1 : 0);   // of two middle codes the upper
    endfunction
    // RXC and CKC: of two middle codes the lower, but the upper where the window reaches code 12 (the passing codes
    // go on above it, so the window's true middle lies higher; at code 0 the lower is the nearer one already)
    function automatic logic [3:0] mid_clip(input logic [3:0] lo, input logic [3:0] hi);
        logic [3:0] half;
        logic       odd;
        half = 4'(({1'b0, lo} + {1'b0, hi}) >> 1);
        odd  = ((lo ^ hi) & 4'd1) != 4'd0;
        return half + 4'((odd && hi == 4'd12) ? 1 : 0);
    endfunction
    // CKC: the passing codes a window's middle has at least on each side, less one: (hi - lo) / 2, rounded down
    function automatic logic [3:0] radius(input logic [3:0] lo, input logic [3:0] hi);
        return (hi - lo) >> 1;
    endfunction
    // an error count as RXC's stress count: saturated at STR_SAT (at most 31)
    function automatic logic [4:0] sat_str(input logic [7:0] n);
        return (n >= 8'(STR_SAT)) ? 5'(STR_SAT) : n[4:0];
    endfunction
    // a window's ends at the code range's ends (0 and 12): 0, 1 or 2
    function automatic logic [1:0] clips(input logic [3:0] lo, input logic [3:0] hi);
        return 2'(lo == 4'd0) + 2'(hi == 4'd12);
    endfunction

    // DTX1's clock code at try t: TX_START, TX_START-1, TX_START+1, TX_START-2, ... clamped to 0..12
    function automatic logic [3:0] try_code(input logic [3:0] t);
        int off, c;
        off = (int'(t) + 1) / 2;
        c   = t[0] ? int'(TX_START) - off : int'(TX_START) + off;
        if (c < 0)  c = 0;
        if (c > 12) c = 12;
        return 4'(c);
    endfunction

    logic [3:0]  state, nstate;
    logic        adv;
    logic [15:0] cyc, wd;
    logic [3:0]  cur;
    logic [17:0] found, have, in_run;
    logic [17:0][3:0] run_start;
    // the windows of levels 2 and 3 and of RXC, and their present runs (level 1's: have, in_run, run_start,
    // win_lo, win_hi above and in the ports)
    logic [15:0][3:0] w2_lo, w2_hi, rs2, w3_lo, w3_hi, rs3, rw_rs;
    logic [15:0]      have2, run2, have3, run3, rw_run;
    logic [1:0][3:0]  cw_rs;    // CKC's present runs of clock receiver codes (its windows: cw_lo, cw_hi, cw_found)
    logic [1:0]       cw_run;
    // CKC's second sweep: cks = 1 while it runs, ck_sw the groups that the present sweep counts, its runs c2_rs,
    // c2_run (its windows c2_lo, c2_hi, c2_found)
    logic             cks;
    logic [1:0]       ck_sw, c2_run, ck_need, take_b;
    logic [1:0][3:0]  c2_rs;
    logic             ckc_fin, ckc_again, ckc_end;
    // RXC's stress check: each group's clock receiver at its stress code (one below its kept CKC window, within
    // 0..12); per line the present run of codes at the least count (ts_in, ts_rs)
    logic             restart, rx_str;
    logic [1:0][3:0]  ck_slo;
    logic [15:0][3:0] ts_rs;
    logic [15:0]      ts_in;
    logic        fin_w;   // the step's last code is judged; the step waits for the window walk

    // DTX2's checks of a code: phase 0 at the trained receiver code, then 1..4 at rx-1, rx+1, rx-2, rx+2
    logic [2:0]  mph;
    logic [17:0] alive, ok1;           // passed every check of the present code so far; level 1 results
    logic [15:0] ok2;                  // the data lines' level 2 results
    logic [15:0] t_eval, t_clr, t_eval_nx, t_clr_nx;
    logic        short_wait;   // a receiver code change alone: the loop's latency, no settle
    assign short_wait = (mph != 3'd0) || ((state == S_RXC || state == S_CKC) && cur != 4'd0);
    assign t_eval_nx = (state == S_CTX) ? 16'(T_EVAL_C) : short_wait ? 16'(T_EVAL_M) : 16'(T_EVAL_D);
    assign t_clr_nx  = short_wait ? 16'(T_CLR_M) : 16'(T_CLR);
    // Check-length register: the check's bounds come from a register, so the compares of cyc with them (the
    // checkers' clear and count enables, the judge stage's flags) start at flops. state, mph and cur change only
    // on edges that also restart cyc at 0, so the registered bounds are those of the present check from cyc = 1 on,
    // and at cyc = 0 every compare gives the same answer with either check's bounds (each is at least T_CLR_M:
    // cleared, not counted, not judged).
    always_ff @(posedge clk) begin
        if (rst) begin
            t_eval <= 16'(T_EVAL_D);
            t_clr  <= 16'(T_CLR);
        end else begin
            t_eval <= t_eval_nx;
            t_clr  <= t_clr_nx;
        end
    end

    // which lines the present step sweeps
    logic [17:0] set_rx, set_tx, set_chk;
    assign set_rx = (state == S_CRX) ? 18'h30000 : (state == S_DRX) ? 18'h0FFFF : 18'h0;
    logic [1:0] grp_on;   // DTX1: the groups still sweeping (no bit passed in their earlier tries)
    assign set_tx = (state == S_CTX) ? 18'h30000 :
                    (state == S_DTX1) ? {2'b00, {8{grp_on[1]}}, {8{grp_on[0]}}} :
                    (state == S_DTX2) ? 18'h0FFFF : 18'h0;
    assign set_chk = set_tx | ((state == S_RXC) ? 18'h0FFFF : (state == S_CKC) ? {ck_sw, 16'h0} : 18'h0);   // whose checks count

    localparam int VOTES = 7;
    logic [17:0][2:0] votes;   // readings of 1 among the present code's last words
    logic rx_step, tx_step, chk_step, rx_sample, rx_vote, tx_eval, ph_eval, ph_next, more, wd_trip, all_aligned,
          all_failed;
    assign rx_step   = (state == S_CRX) || (state == S_DRX);
    assign tx_step   = (state == S_DTX1) || (state == S_CTX) || (state == S_DTX2);
    assign chk_step  = tx_step || (state == S_RXC) || (state == S_CKC);   // the steps of PRBS7 checks
    assign rx_sample = rx_step && (cyc == 16'(RX_WAIT - 1));
    assign rx_vote   = rx_step && (cyc >= 16'(RX_WAIT - VOTES));
    // Judge stage: the code's judgement (ph_eval) is taken one cycle after the check it judges, from registers:
    // q_r (each line's pass of the previous cycle), hit_r (the previous cycle was cyc == t_eval) and gt_r (it was
    // past t_clr). A check that ends at cyc == t_eval is judged at t_eval + 1 on the counts of t_eval (chk_en is
    // low from t_eval on, so they hold); an early end (every line of the check failing) is judged a cycle after
    // the original cycle on that cycle's passes. So each check takes one word clock more and every decision is
    // the one the passes of the same words give. hit_r and gt_r clear on every judgement and step change, so the
    // next check starts afresh.
    logic [17:0] q_r;
    logic        hit_r, gt_r;
    assign ph_eval   = chk_step && !fin_w && (hit_r || (gt_r && all_failed));
    assign ph_next   = ph_eval && more;    // the same code's next check
    assign tx_eval   = ph_eval && !more;   // the code's last check: on to the next code (RXC: receiver code)
    assign all_aligned = &aligned;

    always_comb begin
        case (state)
            S_CRX, S_DRX:         wd_trip = (wd >= 16'(LIM_RX));
            S_DTX1:               wd_trip = (wd >= 16'(LIM_T1));
            S_DTX2:               wd_trip = (wd >= 16'(LIM_TX));
            S_RXC:                wd_trip = (wd >= 16'(LIM_RC));
            S_CKC:                wd_trip = (wd >= 16'(LIM_CC));
            S_CTX:                wd_trip = (wd >= 16'(LIM_CK));
            S_ALIGN:              wd_trip = (wd >= 16'(LIM_AL));
            default:              wd_trip = 1'b0;
        endcase
    end

    // each line's reading in a receiver sweep, and its pass in a transmitter sweep
    logic [17:0] rnow, rbit, pass, nfound, roff_ok, q;
    logic [17:0][3:0] rxc;   // the receivers' trained codes (rx_code drives them, offset in DTX2's margin checks)
    logic [17:0][3:0] rx_nx; // the receiver codes of the next word clock (rx_code registers them)
    logic signed [4:0] roff;
    always_comb begin
        case (mph)
            3'd1:    roff = -5'sd1;
            3'd2:    roff =  5'sd1;
            3'd3:    roff = -5'sd2;
            3'd4:    roff =  5'sd2;
            default: roff =  5'sd0;
        endcase
        for (int i = 0; i < 18; i++) begin
            // a margin past the receiver's code range can't be checked, so it isn't claimed: the check fails
            roff_ok[i] = ($signed({1'b0, rxc[i]}) + roff >= 0) && ($signed({1'b0, rxc[i]}) + roff <= 12);
            rx_nx[i]   = (state == S_RXC && i < 16) ? cur :                    // RXC: the shared swept code
                         (rx_str && i >= 16) ? ck_slo[i % 2] :                  // RXC's stress check
                         (state == S_CKC && i >= 16 && ck_sw[i % 2]) ? cur :   // CKC: the clocks' swept code
                         (state == S_DTX2 && mph != 3'd0 && i < 16 && roff_ok[i]) ? 4'($signed({1'b0, rxc[i]}) + roff)
                                                                               : rxc[i];
        end
    end
    // Code register: the receiver codes reach the pins (drc, crc) and the register block from a register, one
    // word clock after the step's code, offset or trained code that sets them. Without it the margin offset's
    // add and range check, the pick and the pins' force mux and thermometer ran in one path with the output's
    // budget, which missed the slow corner. The word clock it adds lies inside every wait for the loop's latency
    // (RX_WAIT - VOTES = 13 words in the receiver sweeps, MWAIT = 16 in DTX2's margin checks and RXC, against the
    // harness's latency of at most 9 words, plus this register and lvl's in hs_deserialiser).
    always_ff @(posedge clk) begin
        for (int i = 0; i < 18; i++) begin
            if (rst) rx_code[i] <= RX_START;
            else     rx_code[i] <= rx_nx[i];
        end
    end
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            rnow[i] = lvl[i];
            pass[i] = (err_counts[i] == 8'd0);
        end
        // a clock code passes when every bit of its group that passed in DTX1 is error-free (a bit with no
        // passing code there, such as a dead receiver, does not fail its group's clock), and at least one did
        for (int g = 0; g < 2; g++) begin
            rnow[16+g] = ckm[g];
            pass[16+g] = ~(&tx_fail[8*g +: 8]);
            for (int j = 0; j < 8; j++)
                pass[16+g] = pass[16+g] & ((err_counts[8*g+j] == 8'd0) | tx_fail[8*g+j]);
        end
        for (int i = 0; i < 18; i++) rbit[i] = ((votes[i] + 3'(rnow[i])) >= 3'd4);   // majority of seven
        nfound = found | (set_rx & rbit);
        q          = pass & alive & roff_ok;          // passes this check and every earlier one of the code
        // judged on the registered passes (judge stage); a stress check of RXC counts all its words (no early end)
        all_failed = &(~q_r | ~set_chk) && !rx_str;
        more       = ((state == S_DTX2) && (mph < 3'd4) && |(q_r & set_tx)) ||
                     ((state == S_RXC) && (mph == 3'd0) && |q_r[15:0]);
    end
    always_ff @(posedge clk) begin
        if (rst) q_r <= '0;
        else     q_r <= q;
        if (rst || adv || ph_eval || restart) begin
            hit_r <= 1'b0;
            gt_r  <= 1'b0;
        end else begin
            hit_r <= chk_step && (cyc == t_eval);
            gt_r  <= chk_step && (cyc > t_clr);
        end
    end

    // The passes that a code's judgement hands to the window walk: the code's check at rx (level 1), also at rx-1 and
    // rx+1 (level 2), also at rx-2 and rx+2 (level 3); in RXC the receiver code's check (q_r).
    logic [17:0] p1, nhave;
    logic [15:0] lev2, lev3;
    logic [15:0] n2have, n3have, nrw_found;
    logic [1:0]  ncw_found;
    always_comb begin
        p1   = (mph == 3'd0) ? q_r : ok1;                                 // the code's check at rx
        lev2 = (mph == 3'd2) ? q_r[15:0] : (mph > 3'd2) ? ok2 : 16'h0;   // and at rx-1, rx+1
        lev3 = (mph == 3'd4) ? q_r[15:0] : 16'h0;                             // and at rx-2, rx+2
        // whether a line has a window once this code is counted (the walk of the code before has ended)
        nhave     = have | p1;
        n2have    = have2 | lev2;
        n3have    = have3 | lev3;
        nrw_found = rw_found | p1[15:0];
        ncw_found = cw_found | q_r[17:16];
    end

    // Window walk. Each line keeps the widest run of passing codes of the sweep so far (the first such run on a
    // tie): at level 1 (lines 0..17, DTX1, CTX, DTX2), at levels 2 and 3 (data lines, DTX2) and the receiver
    // window (data lines, RXC). A code's judgement extends or ends each line's present run, and a run wider than
    // the window kept becomes the window. The lines step in lockstep on one code and a code's check lasts at least
    // T_CLR_M + 2 = 20 word clocks, so one tracker a kind serves every line in turn: the judgement hands it the
    // code and each line's pass (wk_*), and the walk visits line j at wk_j = j, in three stages a word clock
    // apart: A reads the line's run and window, B computes the run's extension and the window and writes them
    // back, C (after the sweep's last code) writes the kept code, the middle of the window (of two middle codes:
    // the one nearer code 6 at level 1, the upper at levels 2 and 3, the lower in RXC; see the header). The walk
    // ends WK word clocks after the judgement, before the next code's; the step waits for it after its last code
    // (fin_w). One tracker a kind in place of one a line and kind: the 66 trackers were about three quarters of
    // the sequencer's cells ("Notes: the logic and its bench", section Pipeline, "The window walk").
    localparam int WK = WKB;  // word clocks from a judgement to the walk's end and the step's change
    logic        wk_on, wk_last, wk_mc;
    logic [4:0]  wk_j;
    logic [3:0]  wk_code;
    logic [17:0] wk_p1, wk_m1;
    logic [15:0] wk_p2, wk_p3, wk_pr, wk_m23, wk_mr;
    logic [17:0] retry_lines;
    logic [4:0]  wk_i;   // the line that stage A reads (0 past the last line)
    logic [3:0]  wk_k;   // its index among the data lines
    assign wk_i = (wk_j < 5'd18) ? wk_j : 5'd0;
    assign wk_k = wk_i[3:0];
    // stage A: the line's present run (in_run, its start rs) and its window (have, lo..hi) at each kind
    // RXC's least-count tracker: the line's least count so far (bs), its present run at that count (tin, trs) and
    // the widest such run (tlo..thi)
    logic        a_tin, u_tin, b_er, b_hr;
    logic [4:0]  a_sc, a_bs, u_bs;
    logic [3:0]  a_trs, u_trs, a_tlo, a_thi, b_tlo, b_thi, u_tlo, u_thi;
    logic        a_v, a_e1, a_b1, a_in1, a_h1, a_e2, a_b2, a_in2, a_h2, a_b3, a_in3, a_h3, a_er, a_br, a_inr, a_hr,
                 a_ec;
    logic [4:0]  a_j;
    logic [3:0]  a_rs1, a_lo1, a_hi1, a_rs2, a_lo2, a_hi2, a_rs3, a_lo3, a_hi3, a_rsr, a_lor, a_hir;
    // stage B's results: the run and window after the code
    logic        b_v, b_e1, b_e2, b_h1, b_h2, b_h3;
    logic [4:0]  b_j;
    logic [3:0]  b_lo1, b_hi1, b_lo2, b_hi2, b_lo3, b_hi3;
    logic        u_in1, u_h1, u_in2, u_h2, u_in3, u_h3, u_inr, u_hr;
    logic [3:0]  u_rs1, u_lo1, u_hi1, u_rs2, u_lo2, u_hi2, u_rs3, u_lo3, u_hi3, u_rsr, u_lor, u_hir;

    // one tracker: the run that code extends (its start rs, or the code itself), and the window after the code
    task automatic track(input logic b, input logic in_run_i, input logic [3:0] rs_i, input logic have_i,
                         input logic [3:0] lo_i, input logic [3:0] hi_i, input logic [3:0] code,
                         output logic in_run_o, output logic [3:0] rs_o, output logic have_o,
                         output logic [3:0] lo_o, output logic [3:0] hi_o);
        logic [3:0] rstart;
        logic       upd;
        rstart   = in_run_i ? rs_i : code;
        upd      = b && (!have_i || (code - rstart) > (hi_i - lo_i));   // the present run becomes the widest
        in_run_o = b;
        rs_o     = rstart;
        have_o   = have_i | b;
        lo_o     = upd ? rstart : lo_i;
        hi_o     = upd ? code : hi_i;
    endtask

    always_ff @(posedge clk) begin
        if (rst || adv) begin
            wk_on <= 1'b0;
            wk_j  <= '0;
        end else if (tx_eval) begin
            wk_on   <= 1'b1;
            wk_j    <= '0;
            wk_code <= cur;
            wk_last <= (cur == 4'd12);
            wk_p1   <= p1;
            wk_p2   <= lev2;
            wk_p3   <= lev3;
            wk_pr   <= p1[15:0];                 // RXC: the code's check at the trained clock codes
            wk_m1   <= set_tx & ~retry_lines;    // a group that retries starts its windows afresh
            wk_m23  <= (state == S_DTX2) ? 16'hFFFF : 16'h0;
            wk_mr   <= (state == S_RXC) ? 16'hFFFF : 16'h0;
            wk_mc   <= (state == S_CKC);           // the level-1 tracker on the clocks' receiver windows
        end else if (wk_on) begin
            wk_j <= wk_j + 5'd1;
            if (wk_j == 5'(WK - 2)) wk_on <= 1'b0;
        end
    end
    // stage A
    always_ff @(posedge clk) begin
        a_v  <= !(rst || adv) && wk_on && (wk_j < 5'd18);
        a_j  <= wk_i;
        a_e1 <= (wk_j < 5'd18) && wk_m1[wk_i];
        a_ec <= (wk_j == 5'd16 || wk_j == 5'd17) && wk_mc && ck_sw[wk_i[0]];
        a_b1 <= wk_p1[wk_i];
        // CKC: the level-1 tracker reads the clocks' receiver windows (the first sweep's, or the second's) in place
        // of their transmitter windows
        a_in1 <= !wk_mc ? in_run[wk_i]    : cks ? c2_run[wk_i[0]]   : cw_run[wk_i[0]];
        a_rs1 <= !wk_mc ? run_start[wk_i] : cks ? c2_rs[wk_i[0]]    : cw_rs[wk_i[0]];
        a_h1  <= !wk_mc ? have[wk_i]      : cks ? c2_found[wk_i[0]] : cw_found[wk_i[0]];
        a_lo1 <= !wk_mc ? win_lo[wk_i]    : cks ? c2_lo[wk_i[0]]    : cw_lo[wk_i[0]];
        a_hi1 <= !wk_mc ? win_hi[wk_i]    : cks ? c2_hi[wk_i[0]]    : cw_hi[wk_i[0]];
        a_e2  <= (wk_j < 5'd16) && wk_m23[wk_k];
        a_b2  <= wk_p2[wk_k];
        a_in2 <= run2[wk_k];
        a_rs2 <= rs2[wk_k];
        a_h2  <= have2[wk_k];
        a_lo2 <= w2_lo[wk_k];
        a_hi2 <= w2_hi[wk_k];
        a_b3  <= wk_p3[wk_k];
        a_in3 <= run3[wk_k];
        a_rs3 <= rs3[wk_k];
        a_h3  <= have3[wk_k];
        a_lo3 <= w3_lo[wk_k];
        a_hi3 <= w3_hi[wk_k];
        a_er  <= (wk_j < 5'd16) && wk_mr[wk_k];
        a_br  <= wk_pr[wk_k];
        // RXC: the code's stress count (the checker's count, which holds through the walk: chk_clr), the least so
        // far and its run
        a_sc  <= sat_str(err_counts[wk_k]);
        a_bs  <= ts_best[wk_k];
        a_tin <= ts_in[wk_k];
        a_trs <= ts_rs[wk_k];
        a_tlo <= tw_lo[wk_k];
        a_thi <= tw_hi[wk_k];
        a_inr <= rw_run[wk_k];
        a_rsr <= rw_rs[wk_k];
        a_hr  <= rw_found[wk_k];
        a_lor <= rw_lo[wk_k];
        a_hir <= rw_hi[wk_k];
    end
    // stage B (its write-back is in the per-line state below)
    always_comb begin
        track(a_b1, a_in1, a_rs1, a_h1, a_lo1, a_hi1, wk_code, u_in1, u_rs1, u_h1, u_lo1, u_hi1);
        track(a_b2, a_in2, a_rs2, a_h2, a_lo2, a_hi2, wk_code, u_in2, u_rs2, u_h2, u_lo2, u_hi2);
        track(a_b3, a_in3, a_rs3, a_h3, a_lo3, a_hi3, wk_code, u_in3, u_rs3, u_h3, u_lo3, u_hi3);
        track(a_br, a_inr, a_rsr, a_hr, a_lor, a_hir, wk_code, u_inr, u_rsr, u_hr, u_lor, u_hir);
        // RXC's least-count run: among the codes that pass at the trained clock codes, a count below the least
        // so far starts a new run (and window) at this code, an equal one extends the present run (the widest run
        // at the least count kept, the first on a tie), a larger count or a failing code ends the run
        u_bs  = a_bs;
        u_tin = 1'b0;
        u_trs = a_trs;
        u_tlo = a_tlo;
        u_thi = a_thi;
        if (a_br && (!a_hr || a_sc < a_bs)) begin
            u_bs  = a_sc;
            u_tin = 1'b1;
            u_trs = wk_code;
            u_tlo = wk_code;
            u_thi = wk_code;
        end else if (a_br && a_sc == a_bs) begin
            u_tin = 1'b1;
            u_trs = a_tin ? a_trs : wk_code;
            if ((wk_code - u_trs) > (a_thi - a_tlo)) begin
                u_tlo = u_trs;
                u_thi = wk_code;
            end
        end
    end
    always_ff @(posedge clk) begin
        b_v   <= !(rst || adv) && a_v && wk_last;   // stage C acts after the sweep's last code only
        b_j   <= a_j;
        b_e1  <= a_e1;
        b_e2  <= a_e2;
        b_er  <= a_er;
        b_hr  <= u_hr;
        b_tlo <= u_tlo;
        b_thi <= u_thi;
        b_h1  <= u_h1;
        b_lo1 <= u_lo1;
        b_hi1 <= u_hi1;
        b_h2  <= u_h2;
        b_lo2 <= u_lo2;
        b_hi2 <= u_hi2;
        b_h3  <= u_h3;
        b_lo3 <= u_lo3;
        b_hi3 <= u_hi3;
    end
    // DTX1's end of a sweep: a group still sweeping retries when none of its bits passed and tries remain
    logic [1:0] retry;
    always_comb begin
        for (int g = 0; g < 2; g++)
            retry[g] = (state == S_DTX1) && tx_eval && (cur == 4'd12) && grp_on[g] &&
                       !(|nhave[8*g +: 8]) && (ck_try[g] < 4'(CK_TRIES - 1));
    end
    assign retry_lines = {2'b00, {8{retry[1]}}, {8{retry[0]}}};
    // the step's last code is judged (a DTX1 sweep that a group retries is not its last): the step then waits for
    // the window walk to write the kept codes (fin_w)
    logic step_end;
    assign step_end = tx_eval && (cur == 4'd12) && !((state == S_DTX1) && (|retry));

    // CKC's sweeps end (the walk has written the windows): a second sweep for the groups whose window reached one
    // end of the codes, or the step's end. Per group, the window kept: the second sweep's where its middle has more
    // passing codes on its poorer side (radius), or as many and the window reaches fewer ends of the code range
    // (header, step 5).
    assign ckc_fin   = (state == S_CKC) && fin_w && !wk_on;
    always_comb begin
        for (int g = 0; g < 2; g++) begin
            ck_need[g] = cw_found[g] && (((cw_lo[g] == 4'd0) && (cw_hi[g] != 4'd12) && (tx_code[16+g] != 4'd12)) ||
                                         ((cw_hi[g] == 4'd12) && (cw_lo[g] != 4'd0) && (tx_code[16+g] != 4'd0)));
            take_b[g]  = cks && ck_sw[g] && c2_found[g] &&
                         ((radius(c2_lo[g], c2_hi[g]) > radius(cw_lo[g], cw_hi[g])) ||
                          ((radius(c2_lo[g], c2_hi[g]) == radius(cw_lo[g], cw_hi[g])) &&
                           (clips(c2_lo[g], c2_hi[g]) < clips(cw_lo[g], cw_hi[g]))));
        end
    end
    assign ckc_again = ckc_fin && !cks && (|ck_need);
    assign ckc_end   = ckc_fin && !ckc_again;

    assign restart = ckc_again;
    // RXC's stress check (header, step 7): phase 1 of a receiver code, each group's clock receiver at its stress
    // code, one below the group's kept CKC window (the window's own end where it starts at code 0)
    assign rx_str = (state == S_RXC) && (mph != 3'd0);
    always_comb begin
        for (int g = 0; g < 2; g++) begin
            ck_slo[g] = c2_kept[g] ? c2_lo[g] : cw_lo[g];
            ck_slo[g] = (ck_slo[g] == 4'd0) ? 4'd0 : ck_slo[g] - 4'd1;
        end
    end

    // next step
    always_comb begin
        nstate = state;
        case (state)
            S_IDLE:  if (start) nstate = S_CRX;
            S_CRX:   if (rx_sample && (cur == 4'd0 || &(nfound | ~set_rx))) nstate = S_DRX;
            S_DRX:   if (rx_sample && (cur == 4'd0 || &(nfound | ~set_rx))) nstate = S_DTX1;
            S_DTX1:  if (fin_w && !wk_on) nstate = S_CTX;
            S_CTX:   if (fin_w && !wk_on) nstate = S_CKC;
            S_CKC:   if (ckc_end) nstate = S_DTX2;
            S_DTX2:  if (fin_w && !wk_on) nstate = S_RXC;
            S_RXC:   if (fin_w && !wk_on) nstate = S_ALIGN;
            S_ALIGN: if (cyc > 16'(FLUSH + 1) && all_aligned) nstate = S_FIN;
            default: nstate = S_IDLE;   // S_FIN
        endcase
        if (wd_trip) nstate = S_FIN;
    end
    assign adv = (nstate != state);

    // step, counters, flags
    always_ff @(posedge clk) begin
        if (rst) begin
            state        <= S_IDLE;
            cyc          <= '0;
            wd           <= '0;
            cur          <= '0;
            fin_w        <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            timed_out    <= 1'b0;
            to_step      <= '0;
            to_mask      <= '0;
            train_cycles <= '0;
        end else begin
            state <= nstate;
            if (adv || restart) fin_w <= 1'b0;
            else if (step_end) fin_w <= 1'b1;
            if (adv) begin
                cyc <= '0;
                wd  <= '0;
                cur <= (nstate == S_CRX || nstate == S_DRX) ? 4'd12 : 4'd0;
            end else begin
                wd <= wd + 16'd1;
                if (rx_sample) begin
                    cyc <= '0;
                    cur <= cur - 4'd1;
                end else if (ph_next) begin
                    cyc <= '0;                                   // the same code's next margin check
                end else if (tx_eval) begin
                    cyc <= '0;
                    // code 12 ending the step: held while the step waits for the walk; without one: a retry
                    if (!step_end) cur <= (cur == 4'd12) ? 4'd0 : cur + 4'd1;
                end else if (restart) begin
                    cyc <= '0;                                   // CKC's second sweep
                    cur <= '0;
                end else begin
                    cyc <= cyc + 16'd1;
                end
            end
            if (busy && train_cycles != 16'hFFFF) train_cycles <= train_cycles + 16'd1;
            if (state == S_IDLE && start) begin
                busy         <= 1'b1;
                done         <= 1'b0;
                fail         <= 1'b0;
                timed_out    <= 1'b0;
                to_step      <= '0;
                to_mask      <= '0;
                train_cycles <= '0;
            end
            if (wd_trip) begin
                timed_out <= 1'b1;
                to_step   <= state;
                if (state == S_ALIGN) to_mask <= ~aligned;
            end
            if (state == S_FIN) begin
                busy <= 1'b0;
                done <= 1'b1;
                fail <= |(rx_fail | tx_fail) | |rc_fail | |cc_fail;
            end
        end
    end

    // per-line training state
    always_ff @(posedge clk) begin
        if (rst) begin
            for (int i = 0; i < 18; i++) begin
                tx_code[i]   <= TX_START;
                rxc[i]       <= RX_START;
                win_lo[i]    <= '0;
                win_hi[i]    <= '0;
                run_start[i] <= '0;
                err[i]       <= '0;
            end
            for (int i = 0; i < 16; i++) begin
                m_level[i] <= '0;
                m_lo[i]    <= '0;
                m_hi[i]    <= '0;
                w2_lo[i]   <= '0;
                w2_hi[i]   <= '0;
                rs2[i]     <= '0;
                w3_lo[i]   <= '0;
                w3_hi[i]   <= '0;
                rs3[i]     <= '0;
            end
            have2 <= '0;
            run2  <= '0;
            have3 <= '0;
            run3  <= '0;
            for (int i = 0; i < 16; i++) begin
                rw_lo[i]  <= '0;
                rw_hi[i]  <= '0;
                rw_rs[i]  <= '0;
                rx_pre[i] <= RX_START;
            end
            rw_found <= '0;
            rw_run   <= '0;
            rc_fail  <= '0;
            for (int g = 0; g < 2; g++) begin
                cw_lo[g]  <= '0;
                cw_hi[g]  <= '0;
                cw_rs[g]  <= '0;
                ck_pre[g] <= RX_START;
            end
            cw_found <= '0;
            cw_run   <= '0;
            cc_fail  <= '0;
            cks      <= 1'b0;
            ck_sw    <= '0;
            c2_run   <= '0;
            c2_found <= '0;
            c2_ran   <= '0;
            c2_up    <= '0;
            c2_kept  <= '0;
            for (int g = 0; g < 2; g++) begin
                c2_lo[g]  <= '0;
                c2_hi[g]  <= '0;
                c2_rs[g]  <= '0;
                ck_tx0[g] <= TX_START;
            end
            for (int i = 0; i < 16; i++) begin
                tw_lo[i]   <= '0;
                tw_hi[i]   <= '0;
                ts_rs[i]   <= '0;
                ts_best[i] <= '0;
            end
            ts_in   <= '0;
            found   <= '0;
            have    <= '0;
            in_run  <= '0;
            rx_fail <= '0;
            tx_fail <= '0;
            grp_on  <= '0;
            ck_try  <= '0;
            ck_dtx1 <= {TX_START, TX_START};
        end else begin
            // A code's reading or check, the step's last one included (the step may end on the same edge).
            if (rx_sample) begin
                for (int i = 0; i < 18; i++) begin
                    if (set_rx[i] && !found[i]) begin
                        if (rbit[i] && cur != 4'd12) begin
                            found[i] <= 1'b1;            // turned: keep this code
                        end else if (rbit[i] || cur == 4'd0) begin
                            found[i]   <= 1'b1;          // 1 at code 12 or 0 at code 0: never turns
                            rx_fail[i] <= 1'b1;
                            rxc[i]     <= RX_START;
                        end else begin
                            rxc[i]     <= cur - 4'd1;
                        end
                    end
                end
            end
            // A code's judgement: its error bit, the next code (the kept one comes from the walk's stage C), and
            // after the last code the tx fail bits (no window at any level) and RXC's rc fail bits.
            if (tx_eval) begin
                for (int i = 0; i < 18; i++) begin
                    if (set_tx[i] && i < 16 && retry[i / 8]) begin
                        tx_code[i] <= 4'd0;              // the group's sweep again, at its next clock code
                        err[i]     <= '0;
                        win_lo[i]  <= '0;
                        win_hi[i]  <= '0;
                        have[i]    <= 1'b0;
                        in_run[i]  <= 1'b0;
                        tx_fail[i] <= 1'b0;
                    end else if (set_tx[i]) begin
                        err[i] <= err[i] | ({12'd0, ~p1[i]} << cur);     // cleared at the step's start
                        if (cur == 4'd12)
                            tx_fail[i] <= (i < 16 && state == S_DTX2 && (n2have[i % 16] || n3have[i % 16])) ? 1'b0
                                                                                                       : ~nhave[i];
                        else
                            tx_code[i] <= cur + 4'd1;
                    end
                end
            end
            if (state == S_RXC && tx_eval && cur == 4'd12) begin
                for (int i = 0; i < 16; i++) rc_fail[i] <= ~nrw_found[i];
            end
            if (state == S_CKC && tx_eval && cur == 4'd12 && !cks) cc_fail <= ~ncw_found;
            // A clock that CTX found no passing code for (its tx fail bit) but whose CKC found a window passes:
            // CKC's check is the same PRBS7 check of the group's bits, at the clock receiver codes it keeps.
            if (ckc_end) begin
                for (int g = 0; g < 2; g++)
                    if (cw_found[g] || take_b[g]) tx_fail[16+g] <= 1'b0;
            end
            // The walk's stage B: line a_j's runs and windows after the code.
            if (a_v && a_e1) begin
                in_run[a_j]    <= u_in1;
                run_start[a_j] <= u_rs1;
                have[a_j]      <= u_h1;
                win_lo[a_j]    <= u_lo1;
                win_hi[a_j]    <= u_hi1;
            end
            if (a_v && a_ec && !cks) begin
                cw_run[a_j[0]]   <= u_in1;
                cw_rs[a_j[0]]    <= u_rs1;
                cw_found[a_j[0]] <= u_h1;
                cw_lo[a_j[0]]    <= u_lo1;
                cw_hi[a_j[0]]    <= u_hi1;
            end
            if (a_v && a_ec && cks) begin
                c2_run[a_j[0]]   <= u_in1;
                c2_rs[a_j[0]]    <= u_rs1;
                c2_found[a_j[0]] <= u_h1;
                c2_lo[a_j[0]]    <= u_lo1;
                c2_hi[a_j[0]]    <= u_hi1;
            end
            if (a_v && a_e2) begin
                run2[a_j[3:0]]  <= u_in2;
                rs2[a_j[3:0]]   <= u_rs2;
                have2[a_j[3:0]] <= u_h2;
                w2_lo[a_j[3:0]] <= u_lo2;
                w2_hi[a_j[3:0]] <= u_hi2;
                run3[a_j[3:0]]  <= u_in3;
                rs3[a_j[3:0]]   <= u_rs3;
                have3[a_j[3:0]] <= u_h3;
                w3_lo[a_j[3:0]] <= u_lo3;
                w3_hi[a_j[3:0]] <= u_hi3;
            end
            if (a_v && a_er) begin
                rw_run[a_j[3:0]]   <= u_inr;
                rw_rs[a_j[3:0]]    <= u_rsr;
                rw_found[a_j[3:0]] <= u_hr;
                rw_lo[a_j[3:0]]    <= u_lor;
                rw_hi[a_j[3:0]]    <= u_hir;
            end
            // The walk's stage C, after the sweep's last code: line b_j's kept code. DTX2 keeps the middle of the
            // widest window at the highest margin level found; with no window a data line falls back to the start
            // code, a clock to its code of DTX1 (where its group's bits passed, if any did). RXC: a line with an
            // error-free receiver code keeps its window's middle, one without keeps its code of before.
            if (b_v && b_e1 && b_e2 && (b_h2 || b_h3)) begin
                tx_code[b_j]      <= b_h3 ? mid_upper(b_lo3, b_hi3) : mid_upper(b_lo2, b_hi2);
                m_level[b_j[3:0]] <= b_h3 ? 2'd3 : 2'd2;
                m_lo[b_j[3:0]]    <= b_h3 ? b_lo3 : b_lo2;
                m_hi[b_j[3:0]]    <= b_h3 ? b_hi3 : b_hi2;
            end else if (b_v && b_e1) begin
                tx_code[b_j] <= b_h1 ? mid_near6(b_lo1, b_hi1) : (b_j >= 5'd16) ? ck_dtx1[b_j[0]] : TX_START;
                if (b_e2) begin
                    m_level[b_j[3:0]] <= b_h1 ? 2'd1 : 2'd0;
                    m_lo[b_j[3:0]]    <= b_h1 ? b_lo1 : 4'd0;
                    m_hi[b_j[3:0]]    <= b_h1 ? b_hi1 : 4'd0;
                end
            end
            // RXC: the walk's stage B writes each line's least-count run; stage C, after the sweep's last code,
            // keeps the middle of its widest run at the least count (mid_clip); a line with no passing code keeps
            // its code of before.
            if (a_v && a_er) begin
                ts_best[a_j[3:0]] <= u_bs;
                ts_in[a_j[3:0]]   <= u_tin;
                ts_rs[a_j[3:0]]   <= u_trs;
                tw_lo[a_j[3:0]]   <= u_tlo;
                tw_hi[a_j[3:0]]   <= u_thi;
            end
            if (b_v && b_er && b_hr) rxc[b_j] <= mid_clip(b_tlo, b_thi);
            // CKC: after the first sweep each clock with a window keeps its middle (mid_clip); a group whose window
            // reached one end of the codes (ck_need) sweeps again with its clock transmitter one code inwards (up
            // where the window starts at code 0, down where it ends at 12); after that sweep a group keeps the
            // second window's middle and its code if that middle has more passing codes on its poorer side
            // (radius; or as many and the window reaches fewer ends), else the first window's code and its CTX
            // transmitter code.
            if (ckc_fin && !cks) begin
                for (int g = 0; g < 2; g++) begin
                    if (cw_found[g]) rxc[16+g] <= mid_clip(cw_lo[g], cw_hi[g]);
                    if (ckc_again && ck_need[g]) begin
                        tx_code[16+g] <= (cw_lo[g] == 4'd0) ? tx_code[16+g] + 4'd1 : tx_code[16+g] - 4'd1;
                        c2_up[g]      <= (cw_lo[g] == 4'd0);
                        c2_ran[g]     <= 1'b1;
                    end
                end
                if (ckc_again) begin
                    cks   <= 1'b1;
                    ck_sw <= ck_need;
                end
            end
            if (ckc_end && cks) begin
                for (int g = 0; g < 2; g++) begin
                    if (take_b[g]) begin
                        rxc[16+g]  <= mid_clip(c2_lo[g], c2_hi[g]);
                        c2_kept[g] <= 1'b1;
                    end else if (ck_sw[g]) begin
                        tx_code[16+g] <= ck_tx0[g];            // back to CTX's code
                    end
                end
            end
            // DTX1's ends of sweeps: a group that passed (or ran out of tries) leaves; one that retries moves its
            // clock to the next code.
            if (state == S_DTX1 && tx_eval && cur == 4'd12) begin
                for (int g = 0; g < 2; g++) begin
                    if (retry[g]) begin
                        ck_try[g]      <= ck_try[g] + 4'd1;
                        ck_dtx1[g]     <= try_code(ck_try[g] + 4'd1);
                        tx_code[16+g]  <= try_code(ck_try[g] + 4'd1);
                    end else begin
                        grp_on[g] <= 1'b0;
                    end
                end
            end
            // The next step's lines start (they are never the lines of the step that ends).
            if (adv && state == S_IDLE) begin   // a new training run
                rx_fail <= '0;
                tx_fail <= '0;
                rc_fail <= '0;
                cc_fail <= '0;
            end
            if (adv && nstate == S_RXC) begin   // RXC starts: the receiver codes of DTX2 kept, the windows cleared
                for (int i = 0; i < 16; i++) begin
                    rx_pre[i] <= rxc[i];
                    rw_lo[i]  <= '0;
                    rw_hi[i]  <= '0;
                end
                rw_found <= '0;
                rw_run   <= '0;
                rc_fail  <= '0;
                for (int i = 0; i < 16; i++) begin
                    tw_lo[i]   <= '0;
                    tw_hi[i]   <= '0;
                    ts_rs[i]   <= '0;
                    ts_best[i] <= '0;
                end
                ts_in <= '0;
            end
            if (adv && nstate == S_CKC) begin   // CKC starts: the clock receiver codes of CRX kept, windows cleared
                for (int g = 0; g < 2; g++) begin
                    ck_pre[g] <= rxc[16+g];
                    cw_lo[g]  <= '0;
                    cw_hi[g]  <= '0;
                end
                cw_found <= '0;
                cw_run   <= '0;
                cc_fail  <= '0;
                cks      <= 1'b0;
                ck_sw    <= 2'b11;
                c2_run   <= '0;
                c2_found <= '0;
                c2_ran   <= '0;
                c2_up    <= '0;
                c2_kept  <= '0;
                for (int g = 0; g < 2; g++) begin
                    c2_lo[g]  <= '0;
                    c2_hi[g]  <= '0;
                    ck_tx0[g] <= tx_code[16+g];   // CTX's kept code (its walk wrote it before the step change)
                end
            end
            if (adv && nstate == S_DTX1) begin     // each group's first try: its clock at the start code
                grp_on  <= 2'b11;
                ck_try  <= '0;
                ck_dtx1 <= {TX_START, TX_START};
                tx_code[16] <= TX_START;
                tx_code[17] <= TX_START;
            end
            if (adv) for (int i = 0; i < 18; i++) begin
                if ((nstate == S_CRX && i >= 16) || (nstate == S_DRX && i < 16)) begin
                    rxc[i]     <= 4'd12;
                    found[i]   <= 1'b0;
                end
                if (((nstate == S_DTX1 || nstate == S_DTX2) && i < 16) || (nstate == S_CTX && i >= 16)) begin
                    tx_code[i] <= 4'd0;
                    err[i]     <= '0;
                    win_lo[i]  <= '0;
                    win_hi[i]  <= '0;
                    have[i]    <= 1'b0;
                    in_run[i]  <= 1'b0;
                    tx_fail[i] <= 1'b0;
                    if (nstate == S_DTX2 && i < 16) begin
                        m_level[i % 16] <= '0;
                        m_lo[i % 16]    <= '0;
                        m_hi[i % 16]    <= '0;
                        have2[i % 16] <= 1'b0;
                        run2[i % 16]  <= 1'b0;
                        w2_lo[i % 16] <= '0;
                        w2_hi[i % 16] <= '0;
                        have3[i % 16] <= 1'b0;
                        run3[i % 16]  <= 1'b0;
                        w3_lo[i % 16] <= '0;
                        w3_hi[i % 16] <= '0;
                    end
                end
            end
        end
    end

    always_ff @(posedge clk) begin
        for (int i = 0; i < 18; i++) begin
            if (rst || adv || rx_sample || !rx_vote) votes[i] <= '0;
            else if (rnow[i])                         votes[i] <= votes[i] + 3'd1;
        end
    end

    // DTX2's margin checks of a code: its phase, and which lines passed every check of the code so far
    always_ff @(posedge clk) begin
        if (rst || adv || tx_eval) begin
            mph   <= '0;
            alive <= '1;
            if (rst || adv) begin
                ok1 <= '0;
                ok2 <= '0;
            end
        end else if (ph_next) begin
            mph   <= mph + 3'd1;
            alive <= q_r;
            if (mph == 3'd0) ok1 <= q_r;
            if (mph == 3'd2) ok2 <= q_r[15:0];
        end
    end

    // what the lines do
    always_comb begin
        // the checkers' clear in the wait's last word clock alone: their counts hold through the first t_clr - 1
        // word clocks of the next check's wait, where the window walk reads RXC's stress counts (stage A, line j at
        // cyc = j <= 15 < T_CLR_M - 1), with no copy of their own; nothing else reads a count before the check
        chk_clr      = chk_step && (cyc == t_clr - 16'd1);
        chk_en       = chk_step && (cyc >= t_clr) && (cyc < t_eval);
        align_start  = (state == S_ALIGN) && (cyc == 16'(FLUSH));
        align_search = (state == S_ALIGN) && (cyc > 16'(FLUSH));
        case (state)
            S_CRX, S_DRX:                 txsrc = 3'd0;
            S_DTX1, S_CTX, S_DTX2, S_CKC: txsrc = 3'd2;
            S_RXC:                        txsrc = 3'd2;
            S_ALIGN:                      txsrc = 3'd3;
            default:                      txsrc = (mode == 2'd0) ? 3'd1 : 3'd0;
        endcase
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            enref_d <= '0;
            enref_c <= '0;
        end else begin
            enref_d <= (nstate == S_CRX || nstate == S_DRX || (nstate == S_IDLE && mode == 2'd1)) ? 2'b11 : 2'b00;
            enref_c <= (nstate == S_CRX) ? 2'b11 : 2'b00;
        end
    end

    assign step = state;
endmodule
