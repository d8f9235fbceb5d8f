# The margin scan against the receiver's current

Run: make scan-iref on commit 2304c95 (its ten lane runs 2026-12-22 14:28 to 15:02 UTC), then make scan-iref-model SCAN_MODEL_SCALE=1 and make scan-run-ff_1 (15:04 to 15:14 UTC) on later commits of branch scan whose benches, circuits and limits are 2304c95's; tree 2304c95d4d48 (clean); started 2026-12-22T14:28:54Z, last run ended 2026-12-22T15:13:50Z. Made by scripts/scan_iref.py from the runs' own folders. Every figure below is from the transistors (bench lane: the one data bit and its forwarded clock in ngspice at the codes the logic trained on the model at that place), but the statistical eye, which is the model's (bench model).

Each run is `signoff sim signoff/halswing.toml lane --corner C --at wire_scale=W --at iref_scale=S`: the bench's reference current into the slice's iref pin is iref_bench times S for the lane, its block simulations and the model alike (the project's deck toolkit, IREF); the block decks that read {iref_bench} themselves are not part of the scan. Places: tt with wire loads as estimated, and ss with every wire load doubled. iref below is read from each run's lane deck; the receiver currents are the data and clock rx_amp's mean supply current over the checked bits; the codes are those the logic trained on the model at that place and scale (transmitter and receiver code of the data line, dtc and drc, and of the clock line, ctc and crc), at which the lane then ran.

| S | iref uA | place | data rx_amp uA | clock rx_amp uA | eye UI | ck after ps | ck before ps | ckb after ps | ckb before ps | worst margin ps | energy pJ/bit | PRBS7 energy pJ/bit | bit errors | bits | rx swing mV | codes dtc/drc/ctc/crc | rows |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 10 | tt | 47.4 | 50.38 | 0.8928 | 48.64 | 58.2 | 54.97 | 52.54 | 48.64 (ck_after) | 0.03181 | 0.03993 | 0 | 383 | 106.7 | 8/6/8/6 | all hold |
| 1 | 10 | ss, wires x2 | 54.79 | 53.72 | 0.7056 | 49.95 | 36.86 | 41.36 | 46.62 | 36.86 (ck_before) | 0.03995 | 0.04988 | 0 | 383 | 97.17 | 7/2/8/6 | all hold |
| 1 | 10 | ff | 50.09 | 51.19 | 0.92 | 52.76 | 60.32 | 56.07 | 55.48 | 52.76 (ck_after) | 0.0346 | 0.04335 | 0 | 383 | 159.1 | 7/5/7/6 | all hold |
| 0.75 | 7.5 | tt | 37.87 | 40.23 | 0.9024 | 49.86 | 58.15 | 54.9 | 53.66 | 49.86 (ck_after) | 0.03086 | 0.03896 | 0 | 383 | 106.7 | 8/6/8/6 | all hold |
| 0.75 | 7.5 | ss, wires x2 | 40.21 | 43.9 | 0.5496 | 38.54 | 27.25 | 28.33 | 39.48 | 27.25 (ck_before) | 0.03877 | 0.04877 | 0 | 383 | 98.71 | 8/5/8/6 | fails eye_width_ui 0.5496 < 0.6 UI |
| 0.5 | 5 | tt | 28.39 | 30.36 | 0.8871 | 48.3 | 58.18 | 54.74 | 51.9 | 48.3 (ck_after) | 0.02992 | 0.03801 | 0 | 383 | 106.7 | 8/6/8/6 | all hold |
| 0.5 | 5 | ss, wires x2 | 29.97 | 33.11 | 0.5953 | 38.2 | 30.87 | 31.53 | 43.27 | 30.87 (ck_before) | 0.03781 | 0.04777 | 0 | 383 | 98.76 | 8/5/8/5 | fails eye_width_ui 0.5953 < 0.6 UI |
| 0.35 | 3.5 | tt | 27.35 | 29.31 | 0.8873 | 48.11 | 58.18 | 54.71 | 51.86 | 48.11 (ck_after) | 0.02982 | 0.03791 | 0 | 383 | 106.7 | 8/6/8/6 | all hold |
| 0.35 | 3.5 | ss, wires x2 | 26.52 | 29.43 | 0.5653 | 36.4 | 30.13 | 31.23 | 38.67 | 30.13 (ck_before) | 0.03749 | 0.04745 | 0 | 383 | 98.78 | 8/5/8/5 | fails eye_width_ui 0.5653 < 0.6 UI |
| 0.25 | 2.5 | tt | 26.95 | 28.91 | 0.8873 | 48.1 | 58.18 | 54.71 | 51.86 | 48.1 (ck_after) | 0.02978 | 0.03787 | 0 | 383 | 106.7 | 8/6/8/6 | all hold |
| 0.25 | 2.5 | ss, wires x2 | 25.75 | 28.64 | 0.559 | 36.44 | 30 | 31.15 | 38 | 30 (ck_before) | 0.03742 | 0.04738 | 0 | 383 | 98.79 | 8/5/8/5 | fails eye_width_ui 0.559 < 0.6 UI |

The rows each run is held against (the locked limits at its place; a stretch row is shown and does not bound the scan), and the scan's own bound: the flop-input eye at ss with doubled wires at least 0.6 UI.

| S | place | prbs_tt | prbs_corners | prbs_bits | rx_swing | eye_width | energy | energy_stretch | full_swing_energy | model_height_agree | model_width_agree | prbs_wire2x | prbs_bits_wire2x | rx_swing_wire2x | eye_width_wire2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 0 (<= 0) holds | 0 (<= 0) holds | 383 (>= 383) holds | 106.7 (80 to 170) holds | 0.8928 (>= 0.5) holds | 0.03181 (<= 0.5) holds | 0.03181 (<= 0.3) holds (stretch) | 0.06718 (printed) holds (stretch) | 6.165 (<= 20) holds | 5.331 (<= 20) holds |  |  |  |  |
| 1 | ss, wires x2 |  |  |  |  |  |  |  |  |  |  | 0 (<= 0) holds | 383 (>= 383) holds | 97.17 (80 to 170) holds | 0.7056 (>= 0.5) holds |
| 1 | ff |  | 0 (<= 0) holds | 383 (>= 383) holds | 159.1 (80 to 170) holds | 0.92 (>= 0.5) holds |  |  |  | 2.017 (<= 20) holds | 3.272 (<= 20) holds |  |  |  |  |
| 0.75 | tt | 0 (<= 0) holds | 0 (<= 0) holds | 383 (>= 383) holds | 106.7 (80 to 170) holds | 0.9024 (>= 0.5) holds | 0.03086 (<= 0.5) holds | 0.03086 (<= 0.3) holds (stretch) | 0.06718 (printed) holds (stretch) | 7.106 (<= 20) holds | 5.558 (<= 20) holds |  |  |  |  |
| 0.75 | ss, wires x2 |  |  |  |  |  |  |  |  |  |  | 0 (<= 0) holds | 383 (>= 383) holds | 98.71 (80 to 170) holds | 0.5496 (>= 0.5) holds |
| 0.5 | tt | 0 (<= 0) holds | 0 (<= 0) holds | 383 (>= 383) holds | 106.7 (80 to 170) holds | 0.8871 (>= 0.5) holds | 0.02992 (<= 0.5) holds | 0.02992 (<= 0.3) holds (stretch) | 0.06718 (printed) holds (stretch) | 5.969 (<= 20) holds | 5.1 (<= 20) holds |  |  |  |  |
| 0.5 | ss, wires x2 |  |  |  |  |  |  |  |  |  |  | 0 (<= 0) holds | 383 (>= 383) holds | 98.76 (80 to 170) holds | 0.5953 (>= 0.5) holds |
| 0.35 | tt | 0 (<= 0) holds | 0 (<= 0) holds | 383 (>= 383) holds | 106.7 (80 to 170) holds | 0.8873 (>= 0.5) holds | 0.02982 (<= 0.5) holds | 0.02982 (<= 0.3) holds (stretch) | 0.06718 (printed) holds (stretch) | 5.9 (<= 20) holds | 5.194 (<= 20) holds |  |  |  |  |
| 0.35 | ss, wires x2 |  |  |  |  |  |  |  |  |  |  | 0 (<= 0) holds | 383 (>= 383) holds | 98.78 (80 to 170) holds | 0.5653 (>= 0.5) holds |
| 0.25 | tt | 0 (<= 0) holds | 0 (<= 0) holds | 383 (>= 383) holds | 106.7 (80 to 170) holds | 0.8873 (>= 0.5) holds | 0.02978 (<= 0.5) holds | 0.02978 (<= 0.3) holds (stretch) | 0.06718 (printed) holds (stretch) | 5.9 (<= 20) holds | 5.199 (<= 20) holds |  |  |  |  |
| 0.25 | ss, wires x2 |  |  |  |  |  |  |  |  |  |  | 0 (<= 0) holds | 383 (>= 383) holds | 98.79 (80 to 170) holds | 0.559 (>= 0.5) holds |

## The lowest scale

Lowest scale at which every lane row holds at both places and the eye at ss with doubled wires is at least 0.6 UI, at it and at every scanned scale above it: S = 1 (iref 10 uA); the data rx_amp draws 47.4 uA at tt and 54.79 uA at ss with doubled wires, 50.09 uA at ff.
The scales below it: S = 0.75: eye_width_ui 0.5496 < 0.6 UI; S = 0.5: eye_width_ui 0.5953 < 0.6 UI; S = 0.35: eye_width_ui 0.5653 < 0.6 UI; S = 0.25: eye_width_ui 0.559 < 0.6 UI.
At ss, wires x2 the codes that the logic trained differ between the scales (dtc/drc/ctc/crc): S = 1: 7/2/8/6, S = 0.75: 8/5/8/6, S = 0.5: 8/5/8/5, S = 0.35: 8/5/8/5, S = 0.25: 8/5/8/5; the lane's figures at each scale are at its own codes.

## The model at ss

| S | stat eye UI | rows | run |
|---|---|---|---|
| 1 | 0.3378 (bit 8) | stat_eye_width 0.3378 (>= 0.3) holds, training_time 6.654 (<= 10) holds, tx_window 2 (>= 3) fails (stretch) | model_ss_1, 2026-12-22T15:04:37Z to 2026-12-22T15:08:36Z, exit 0 |

## Not run

- Points of the scan: none left out.
- Bench lane at ff: at S = 1 alone (shown, not the scan's bound).
- Bench model at ss: at S = 1 alone.
- Not part of the scan, not run with a scale: the block benches whose decks read {iref_bench} themselves (block_rx_amp, block_rx_bias, block_rx_frontend, block_rx_sizes, block_rx_restore), benches rx_trim and tx_trim (which take the scaled IREF when given the scale), the other corners, temperatures and supplies, and ss with wire loads as estimated.

## The runs

In the order started (scales 1 0.5 0.25 0.35 0.75, both places each).

| run | start | end | exit status | rows signoff sim printed as missed |
|---|---|---|---|---|
| tt_1 | 2026-12-22T14:28:54Z | 2026-12-22T14:38:01Z | 0 | none |
| ss_wire2_1 | 2026-12-22T14:28:54Z | 2026-12-22T14:36:02Z | 1 | model_width_agree |
| ff_1 | 2026-12-22T15:04:37Z | 2026-12-22T15:13:50Z | 0 | none |
| tt_0.5 | 2026-12-22T14:28:54Z | 2026-12-22T14:37:08Z | 0 | none |
| ss_wire2_0.5 | 2026-12-22T14:36:02Z | 2026-12-22T14:46:41Z | 1 | model_width_agree |
| tt_0.25 | 2026-12-22T14:37:08Z | 2026-12-22T14:50:07Z | 0 | none |
| ss_wire2_0.25 | 2026-12-22T14:38:01Z | 2026-12-22T14:47:10Z | 1 | model_width_agree |
| tt_0.35 | 2026-12-22T14:46:41Z | 2026-12-22T14:56:20Z | 0 | none |
| ss_wire2_0.35 | 2026-12-22T14:47:10Z | 2026-12-22T14:55:09Z | 1 | model_width_agree |
| tt_0.75 | 2026-12-22T14:50:07Z | 2026-12-22T14:58:24Z | 0 | none |
| ss_wire2_0.75 | 2026-12-22T14:55:09Z | 2026-12-22T15:02:24Z | 1 | model_width_agree |

signoff sim exits 1 when a row it holds fails. It holds every lane row at the run's one point (the run's --at wire_scale stands in for each row's own), so with doubled wires it holds rows that the sign-off holds with wire loads as estimated alone (model_width_agree, model_height_agree, energy, ...), and at tt the *_wire2x rows at wire loads as estimated; the scan holds each run against the rows of its own place alone (the table of rows above).

![eye, worst sampling margin and energy against the data rx_amp's current](scan_iref.png)

scan_iref.png: the flop-input eye, the least of the four sampling margins and the energy a bit against the data rx_amp's current, at both places (transistors, the runs above). Dashed: the row eye_width's 0.5 UI; dotted: the scan's 0.6 UI at ss with doubled wires; each point is marked with its scale S (the energy row's limit, 0.5 pJ/bit at tt, is off the plot's scale).
