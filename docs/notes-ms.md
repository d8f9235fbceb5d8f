# Notes: the lane's measurements (halswing/measure.py, halswing/waves.py)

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

## What was run
- `pytest tests/test_measure.py`: 62 tests, all pass (about 1 s, no simulator).
- A mutation check in the run folder (not committed): 22 single-line changes to the two modules (argmin for
  argmax, the wrap gap dropped, the interpolation's end swapped, clock energy not divided by 8, sign check
  removed, order formula shifted, coverage left out of the score, row-length check loosened, and others); the
  tests fail on every one.
- ngspice 45 was run on two small RC decks in the run folder, only to see the `wrdata` format (header, column
  spacing, how an expression is named) and that time strictly increases in a 56 ns run with 1 ps steps.
- Not run: any measurement on a lane or block waveform from the project's own circuits (none existed here yet).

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
