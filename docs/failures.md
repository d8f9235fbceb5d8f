# Design failures

Each failure met while designing the slice and its benches: what failed, its cause, its fix. Figures are from
transistor runs of the schematic netlists (0.15 fF on every leaf net, estimated wire loads) unless a line says
model or Python. "Scratch" marks a run whose deck is not committed.

## Transmitter (tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring)
- Pulse too short. Three lvt inverters in the delay line gave a pulse of about 25 ps and only 53 mV of far-end swing
  with 72/90-fin output devices. Cause: an ASAP7 inverter stage is 5 to 8 ps. Fix: five rvt stages (44.6 ps at tt,
  tx_drive bench).
- Swing 170 to 185 mV with 96/126-fin output devices once the pulse was 45 ps. Cause: the devices were sized for a
  longer pulse; part of it is the neighbours' coupling following the line and relaxing. Fix: output devices 60/76
  fins (117 mV at tt on the lumped line of the tx_drive bench).
- The mux first used p(i+2) and p(i+3) as the complements of p(i) and p(i+1). Cause: that relies on 50 % duty and on
  all four phases running; with the clock replica's tie-offs the pull-down stack of cell 0 never opens. Fix: four
  local phase inverters in tx_mux4.
- Those inverters opened the pull-up one inverter delay after the pull-down: y fell 6 ps later than it rose. Fix:
  output inverter skewed N7/P4 (rise and fall within 0.5 ps).
- Keeper of pass devices alone: its current grew with the pad's distance from the tap (the pass device's gate-source
  voltage grows with it), about 9 uA at 200 mV at tt; a 64-ones run at code 0 rose 59 mV. Longer channels cut it by
  only 2 to 3 times. Fix: 150 kohm in series from the switch node to the pad.
- Equal trim legs gave steps from 64 mV (first leg) down to 13 mV (last). Cause: the level moves about as the log of
  the added strength. Fix: graded legs, smallest nearest code 6 (steps 25 to 39 mV at tt, tx_trim bench).
- Clock replica tie-off: spice/tx_clock.sp first tied the replica mux's phase p3 low. With the mux of that time
  (cell 0's pull-down gated by p0 and p3, its pull-up by the complements p1 and p2) cell 0 never pulled down, so the
  clock line sat at its keeper level and the lane's receiver saw no clock. Fix: p0 = p3 = vdd, p1 = p2 = vss; the
  present mux (local phase inverters) passes txclk through cell 0 with p3 at either level.

- Swing 225 mV peak-to-peak at the receiver bump in the transistor lane at tt (the row: 80 to 170 mV), with the
  sizes that gave 117 mV on the lumped line of the tx_drive bench. Cause: the trace is an RLC line between
  high-impedance ends; its far end overshoots a lumped line's step. Fix: every device of tx_drive scaled by 0.45,
  which keeps the up/down strength ratios that set the DC level (scratch on the channel: 116 mV at code 6, levels
  -172 / +180 mV at codes 0 / 12).

## Receiver front end (rx_amp, rx_restore)
- A mirrored NMOS footer of iref under rx_amp's n devices killed the n-side trim (steps 0.2 to 1.5 mV, code 0 still
  56 to 72 mV above vdd/2) and moved the threshold 7 to 26 mV per doubling of iref (scratch). Cause: a saturated
  tail fixes the n current, so the n legs stop mattering. Fix: ib is a diode that only draws iref; the amplifier's
  current is the inverter's own.
- A footer under the main nmos only gave a 15 to 53 mV step between codes 5 and 6 (scratch). Cause: the first n leg
  adds unlimited current beside a current-limited device. Fix: as above.
- Threshold from a DC sweep with a `meas when` crossing read one code 116 mV off in one mismatch seed (scratch).
  Cause: ngspice fell into gmin stepping in the middle of the sweep. Fix: the block bench reads each code's threshold
  as the operating point of an amplifier with its input tied to its output.
- First cut (main 3 n / 4 p fins): 0.73 UI at ss at the restore output. Cause: a coarse trim left -3.8 mV of offset
  (about 3 ps of duty-cycle distortion per mV at ss) and the amplifier was slow. Fix: a larger main inverter (7 n /
  10 p) with graded legs; 0.815 UI at ss (rx_frontend_tran bench).
- 5 n / 7 p fins: 0.61 UI at ss with the wire loads doubled. Cause: the 0.6 fF wire at the amplifier's output is as
  large as the node's own capacitance. Fix: 7 n / 10 p and a 6/4-fin restore (0.73 UI doubled).
- A 2 p / 1 n restore gave 0.66 UI at ss. Cause: too weak for two flop inputs and the wire. Fix: 6/4 fins.

## Receiver clock and flops (rx_saff, rx_div2, rx_demux2, rx_clkbuf)
- Dynamic C2MOS latches in rx_div2 and rx_demux2: held nodes of the demux drooped by up to 114.5 mV at ss, 100 C,
  within their 250 ps (rx_clock_tran bench; no bit error), and their floating nodes made the DC operating point of
  any deck holding them singular or nearly so. Fix: a clocked feedback inverter on every latch (1-fin stacks, on
  only while the latch is opaque), so every node is driven at DC.
- The operating point of the rx_clock bench did not converge (gmin and source stepping failed; the transient op
  ran for over 10 minutes). Cause: the dynamic latches above, and rx_saff's cross-coupled pair. Fix: that bench
  starts from zero (uic).
- ngspice control language: a vector named `ne` is read as the operator "not equal". Fix: renamed.

## Channel (bench side)
- An RC ladder with the trace's own capacitance and no inductance was 3.3 dB off the scikit-rf model at 16 GHz
  (Python). Cause: at 4 GHz the trace's wL (11 ohm/mm) is as large as its R: an RLC line between 50 ohm ports. Fix:
  inductance in every section of the ladder.
- Fitting the T line's delay on complex S21 gave about 0 ps and a 125 ps pulse error of 5 to 9 % (Python). Cause:
  lumped LC sections ring at the pulse's 10 ps edges. Fix: the T line holds a share of the trace's L and C, fitted
  on the pulse response (1.78 % in ngspice, bench channel at tt).
- Batched numpy solves ran for minutes. Cause: OpenBLAS started a thread per core on a shared machine. Fix: one BLAS
  thread unless the caller sets one.
- pytest.approx's default absolute tolerance (1e-12) swallowed picofarads: a doubled ground capacitance passed.
  Fix: abs=0 on every comparison of such values.

## Lane bench and measurements
- The code sweeps' rails were tied to a node named vss that the deck never defined: ngspice stopped on a singular
  matrix. Fix: the code nets tie to the bench's supply net or to ground (node 0).
- `read_wrdata` refused the table of a DC sweep (its scale is not time). Fix: the receiver sweep is a quasi-static
  transient ramp (0.1 vdd to 0.9 vdd in 40 ns through 1 kohm).
- The analog delay picked the first of many equally good shifts, at the early edge of the eye. Fix: the middle of the
  widest run of best-agreeing shifts.
- `wrdata f v(a) -i(vdd)` wrote one column named `v(a) -i(vdd)`. Cause: ngspice read it as one expression. Fix: the
  reader refuses a header whose length differs from the rows'; currents are negated in Python.
- A test expected `align` to fail on a stream one frame late; it did not (the 64-ones and 64-zeros runs still match,
  29 errors in 383). Fix: the test expects the errors; the skewed case is found without errors only with
  max_skew = 1.

## Benches: ngspice control language
- After `reset` and a second analysis, vectors made by `let` in the earlier plot were not found. Fix: print each run's
  figures right away, or `setplot const` before making results that must last.
- `let m = x > 0` does not compare; `gt` does. `vector(n)` holds 0 .. n-1, not zeros. `$&name` takes no index.
- Run levels first sampled at bit start + 70 ps, mid-transition at tt. Fix: sample at bit start + 130 ps.

## The transistor lane
- No operating point of the whole lane: gmin stepping, source stepping and the transient op all failed (7 to 8
  minutes each time). Causes found by cutting the deck down: the dynamic latches (above); the bench's phases all
  high before their first edge, which left every branch of tx_mux4 off and its output floating; and, with both
  fixed, the whole deck found none within 10 minutes (the transmit and the receive half alone converged). 1 Gohm from every node to ground
  (`.option rshunt=1e9`) did not help; 100 Mohm did, but would pull the line's DC level about 15 mV (some 25
  nodes a line against the keeper's 150 kohm), so it was not kept. Fix: the phases run from t = 0 with exactly one
  branch open, the latches are static, and the lane starts from initial conditions (uic): every node of every line,
  bump and pad at the level its keeper holds for the first bit sent, every other node at 0 V, settling in the bits
  before the preamble.
- The seven load bits of the clock path as whole rx_saff and rx_demux2 cells made the lane three times slower
  (5.4 against 15 ps of simulated time a second, tt, first nanoseconds), and added those bits' own switching to
  vddc. Fix: rx_clkload, the clocked devices of one bit with their other terminals on the rails (a test checks
  its fins against the netlists).
- A largest time step of 0.5 ps made the lane run about 60 minutes. Fix: 2 ps (ngspice's error control at
  reltol 1e-3 still takes smaller steps at the edges), about 2.5 times faster on the same deck.

- 6 bit errors in 383 at tt with every wire load doubled (bench lane), with an eye of 0.84 UI at the flop input.
  Cause: the clock reached the flops through rx_clkbuf and the data did not, so the clock, sent in quadrature,
  sampled 88 ps after the data's crossings at tt (25 ps past the eye's middle) and later still with the doubled
  spine. Fix: the data takes an rx_clkbuf of its own in rx_slice, loaded like the clock spine (32 fF on each
  output), so its delay tracks the clock buffer's.
- CI ran the six lane runs one after another (six runs of about 35 minutes each, stopped after the first). Cause: `.ci/run` sets OMP_NUM_THREADS=1 for
  numpy, and GNU `nproc` obeys it, so `signoff run -j "$(nproc)"` got -j 1. Fix: the core count is read with
  `getconf _NPROCESSORS_ONLN` before the thread variables are set.
