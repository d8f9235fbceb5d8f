# Notes: the lane's measurements (halswing/measure.py, halswing/sim/waves.py, halswing/lane.py)

What the code does, the conventions it fixes, what was run, and the failures met while writing it.

## Conventions
- `read_wrdata` reads the table `wrdata` writes with `set wr_singlescale` and `set wr_vecnames`. Names match
  case-insensitively and in both spellings: `rxd0` finds `v(rxd0)` and the reverse, `i(vdd)` finds `vdd#branch`;
  an exact name wins over a folded one, and a name that folds onto two columns is refused.
- PRBS7 (x^7 + x^6 + 1): the sequence is the seed's seven bits MSB first, then a[k] = a[k-6] XOR a[k-7]
  (shift register form: send the MSB, shift left, new LSB = bit 6 XOR bit 5). From 0x7F it starts
  1111111 0000001 0000011 0000101 0001111. The logic's generator and checker must use the same order.
- `sample_phase` and the eye plot measure phase from t = 0 (sample at phase + k * period).
- `align`: latency is in UI from the first received bit (sample 0 of the stream in serial slot 0) to the received
  copy of the first checked bit; `order[p]` is the stream that carries sent bits n with n % 4 == p, n counted from
  the start of `sent`. One latency and one permutation hold for all four streams. By default (max_skew = 0) a
  stream whose samples are one frame off the others' is not re-aligned on its own: its PRBS bits show as errors.
  `max_skew = 1` allows dropping one leading sample of any stream, for streams sampled at different instants, and
  reports which (`skew`).
- `eye_height` splits the samples at the threshold, so it is positive by construction; a closed eye shows as bit
  errors in `align`, not as a negative height.
- `energy_pj_per_bit` takes the currents the supplies deliver (positive when delivering power): pass -i(vsource)
  from ngspice. It returns pJ a bit: `per_bit = data + clock`, `data = E_data / nbits`,
  `clock = E_clock / 8 / nbits`. A non-positive energy on either supply (a wrong sign) raises.
- Every measure raises ValueError on a window that is empty or outside the record, and on input it cannot
  measure (no crossing, no sample on one side of the threshold, fewer than half the checked bits received).

## Where the flops sample (bench lane: halswing/lane.py, sampling_margins)
Bench lane prints these at every corner and wire scale, over the checked bits of every segment pooled as the eye is
(each segment's window at the flop input, from the first checked bit's mux window plus the flop input's delay, for
the checked bits' length), from the waveforms at the flops' own pins: d at `xdut.xrx.d` (rx_slice's net d, the
data's matched rx_clkbuf output, both flops' d), the ck flop's clock pin at `xdut.ck` and the ckb flop's at
`xdut.ckb` (halswing_slice's nets ck and ckb, rx_clock's rx_clkbuf outputs on the spine). rx_saff samples at the
rising edge of its ck pin, so the ck flop samples at ck's rising edges and the ckb flop at ckb's rising edges
(ck's falling ones). Every crossing is at vdd/2, linearly interpolated; the flop's own sampling offset (the block
simulations' flip, a few ps after the clock's edge) is not counted.

| figure | meaning |
|---|---|
| `ck_high_mean_ps`, `ck_high_min_ps`, `ck_high_max_ps` | ck's high time, from each rising edge in the windows to the falling edge after it: mean, least, most (of a 250 ps period); `ckb_high_*` the same for ckb |
| `ck_flop_after_ps`, `ck_flop_before_ps` | the ck flop: the least time from the data's last crossing before a sampling edge to that edge, and the least from a sampling edge to the data's next crossing |
| `ckb_flop_after_ps`, `ckb_flop_before_ps` | the same for the ckb flop |
| `ck_flop_edges`, `ckb_flop_edges` | sampling edges in the windows (about 192 each for 383 checked bits) |
| `ck_missing_pulses`, `ckb_missing_pulses` | clock pulses that did not cross vdd/2 in the windows: a gap of n periods between two rising edges lacks n - 1 (n rounded), and each end of a window lacks floor(its gap to the nearest edge / 250 ps) |
| `ck_flop_open_after`, `ck_flop_open_before` (and `ckb_`) | sampling edges with no data crossing before (after) them in the record: they bound nothing on that side and are left out of that least time |

The data's crossings are read over the whole record from the first bit's passage at the flop input, so an edge at
a window's start is bounded by the crossing just before the window. A clock that never rises in any window prints
its edges (0) and missing pulses only; a record without `v(xdut.ck)` or `v(xdut.ckb)`, a garbled trace, an edge
set of which none is bounded on one side, and a clock whose rising edges have no falling edge after them fail the
measure (ValueError), and with it the bench. A clock whose pulses go missing shows as missing pulses, fewer edges
and a small `ck_high_min_ps`. No row reads these figures.
Run on the transistors: bench lane at tt, wire loads as estimated (`signoff sim signoff/halswing.toml lane --corner
tt --at wire_scale=1`, from this tree just before commit 64ad46a, its measure as committed there, 13.9 minutes wall;
codes tx 8 / rx 7, clock 7 / 5; 0 errors in 383 bits): ck high 115.3 ps mean (109.7 to 121.3), ckb high 134.4 ps
(127.9 to 140.5); the ck flop 65.9 ps after the data's last crossing and 44.7 ps before its next, the ckb flop 55.6
and 53.3 ps; 192 and 191 sampling edges, no pulse missing, none unbounded. Read on that run's first segment from 4
to 12 ns alone, the same measure gives ck high 115.7 ps (110.1 to 120.8), the ck flop 66.2 / 45.9 ps and the ckb
flop 58.5 / 56.8 ps.

## What was run
Figures of this section and the next first written in 8a9ccf0; no record names the commit these runs were made on.
- `pytest tests/test_measure.py`: 62 tests, all pass (about 1 s, no simulator).
- A mutation check in a scratch folder (not committed): 22 single-line changes to the two modules (argmin for
  argmax, the wrap gap dropped, the interpolation's end swapped, clock energy not divided by 8, sign check
  removed, order formula shifted, coverage left out of the score, row-length check loosened, and others); the
  tests fail on every one.
- ngspice 45 was run on two small RC decks in a scratch folder, only to see the `wrdata` format (header, column
  spacing, how an expression is named) and that time strictly increases in a 56 ns run with 1 ps steps.
- Not run: any measurement on a lane or block waveform from the project's own circuits (none existed yet).

## Failures met
- `wrdata f v(a) -i(vdd)` wrote one column named `v(a) -i(vdd)`: ngspice read `v(a) - i(vdd)` as one
  expression, and the name's space split the header into more names than columns. Fix: the reader refuses a
  header whose length differs from the rows'; name such a vector with `let` first (`let idd = -i(vdd)`).
- A first test expected `align` to raise when one stream was a frame late. It did not: the runs of 64 ones and
  64 zeros still match, so the best single interleave had 29 errors in 383 bits (under the 10% limit) and was
  reported with those errors. Fix: the test now expects the errors, and the skewed case is found without errors
  only with max_skew = 1.
- The mutation check found two gaps in the first tests: nothing pinned the refusal of a file whose every row is
  one field longer than its header, nor the counting of unreceived bits in `align`'s score (without it, a search
  whose latency runs past the end of the streams compares nothing and scores no errors). The code already did
  both; a test now covers each.
