# halswing

halswing is a single-ended, low-swing die-to-die data slice at 8 Gb/s per bit, between two compute chiplets on a
passive silicon interposer, designed pre-layout on the ASAP7 FinFET models at 0.7 V. One data bit and its forwarded
4 GHz clock are transistors: a quarter-rate 4:1 mux and a dynamic pulsed driver (its pulse timed by a replica of its
own output devices, so that the charge it puts on the line follows the corner) with switched trim legs and a weak
keeper on the transmit side; across a micro-bump, the 2 mm trace and a micro-bump, a self-biased inverter amplifier
with switched threshold-trim legs, a restoring inverter, a buffer matched to the clock's, two StrongARM flops on both
clock edges, a divide-by-two and two 1:2 demultiplexers on the receive side. The line rests near mid-supply and swings
about 100 mV. The 16-bit bus, two groups of eight bits each with its forwarded clock, is SystemVerilog logic
(serialisers, deserialisers with word alignment, PRBS7, registers and the training sequencer, in rtl/) and a Python
model built from block simulations at each corner (halswing/model.py); the logic trains the link on the model, and
the transistor lane runs at the codes it found.

The project needs **signoff**, its sign-off tool (`signoff help`): `signoff run signoff/halswing.toml` judges every
row of the specification, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on the list of open items, signoff/pending; nothing here is signed off yet.

## Block diagram

```
 core (1 GHz words) -> rtl: serialiser 8:4 (2 GHz), PRBS7 generator, framing word ---------------------------------------------+
 TX chiplet                                                      RX chiplet                                                   |
 txd0..3 (2 GHz) -> tx_mux4 -> tx_pulse -> tx_drive -+-> bump = channel = bump -> rx_amp -> rx_restore -> rx_clkbuf (matched) -+-> rx_saff(ck)  -> rx_demux2 -> rxd0 rxd2
 ph0..3 (2 GHz, 0/90/180/270) ^          tx_keeper -+   (2 mm, 2 neighbours)     ^ drc0..11                                     +-> rx_saff(ckb) -> rx_demux2 -> rxd1 rxd3
                  dtc0..11 -> tx_drive    ^ tx_rstring (vhi vmid vlo), enref                                          ck, ckb ^  ck2, ck2q ^   rxck2
 txclk (4 GHz, quadrature) -> tx_mux4 replica -> tx_driver replica -> bump = channel = bump -> rx_amp replica -> rx_restore -> rx_clkbuf -> rx_div2
                  ctc0..11 ^                                                          crc0..11 ^                       ck_mon (ck, synchronised)
 rxd0..3 -> rtl: deserialiser 4:8 with bit-slip word alignment, PRBS7 checker -> core (1 GHz words)
 rtl: registers (codes, windows, error registers, status, mode, forced codes) and the sequencer, which drives
      dtc/drc/ctc/crc and enref: receiver sweeps against vmid, transmitter sweeps with a PRBS7 check per code,
      then each data receiver centred on its line's level by a sweep of its codes under PRBS7
 16-bit bus = two groups of eight such bits, each group with its forwarded clock (logic and model; one bit and its
      clock are transistors)
```

- Leaves (xschem, one a file): `cells/` — tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring, rx_amp, rx_restore,
  rx_saff, rx_div2, rx_demux2, rx_clkbuf. Each schematic's text gives its topology and the reasons for its sizes.
- Levels above (hand-written SPICE): `spice/` — tx_driver, tx_slice, tx_clock, rx_slice, rx_clock, halswing_slice,
  each net between leaves with its estimated wire load and the length it assumes.
- Logic (SystemVerilog, one module a file): `rtl/` — halswing_top and its modules; docs/notes-logic.md.
- Model (Python): `halswing/model.py` (its equations in its opening text), its parameters from the block
  simulations of `halswing/blocks.py` at the corner; the logic's training on it: `halswing/training.py` (cocotb on
  Icarus).
- Channel (bench side): `halswing/channel.py` (the scikit-rf RLGC model) and `scripts/make_channel.py` (its fitted
  ladder, generated at build); `benches/lib/bump.sp` (150 fF of pad and ESD).
- Benches of the sign-off: `benches/link.py` (benches `model` and `lane`: block simulations, model, the logic's
  training, then for `lane` the whole transistor lane and the model against it), `benches/logic.py` (the logic's
  self-checking bench and reset test), `benches/rx_trim.py`, `benches/tx_trim.py`, `benches/channel.py`; design
  benches of the first-cut blocks in `benches/blocks/` (not part of the sign-off).
- Measurements: `halswing/measure.py`, `halswing/waves.py`, `halswing/trim.py`, with tests in `tests/`. Faults:
  `tests/faults/` (each a patch whose first lines say it is a deliberate test bug).

## Results

The table holds every row of the specification at every corner, with wire loads as estimated and with every one of
them doubled (wire_scale 2), as `scripts/results_table.py` made it from the figures (spec/values.csv) of one run:
`.ci/run` on a clean clone of commit 949b360 with shared/ beside it and an empty HOME, on 2026-12-19 (.ci/run took 40.7 minutes on 8 cores, its
sign-off's rows 29 minutes of that and the faults 9.5; the run ended SIGNOFF FAIL because signoff/pending at that commit
still listed six rows that the run met and lacked the model fault's row, and the list has been set to that run's
failures since; no figure changed). "transistors" is ngspice 45 on the schematic netlists with the
ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and the estimated wire loads (no layout exists); "model" is
halswing/model.py on block figures that the same bench simulated at that corner; "logic" is the RTL in Icarus.
The lane (bench lane): 32 preamble bits, the 383 checked bits (255 PRBS7, 64 ones, 64 zeros), 12 tail bits at
8 Gb/s, both neighbours driven with their own PRBS7, every line started at the settled level that the block
simulations measured at its code, at the codes that the logic found on the model for bit 0 and its clock
(tx / rx: tt 8 / 5, clock 7 / 5; ss 9 / 4, clock 8 / 4; ff 7 / 6, clock 8 / 6). A short run proves no low error
rate: the lane checks 383 bits a corner; the model's long runs sent 10^5 bits of PRBS7 through each of the 16 bits
at every corner (1.6e6 bits, 0 errors at tt, ss and ff: an estimate with the noise and jitter below).

| row | limit | unit | tt | ss | ff | tt wires x2 | ss wires x2 | ff wires x2 | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | bits | 0 | - | - | - | - | - | transistors |
| prbs_corners | <= 0 | bits | 0 | 10 | 0 | - | - | - | transistors |
| prbs_bits | >= 383 | bits | 383 | 383 | 383 | - | - | - | transistors |
| rx_swing | 80 to 170 | mV | 110.8 | 90.05 | 160.4 | - | - | - | transistors |
| eye_width | >= 0.5 | UI | 0.7943 | 0.2816 | 0.8905 | - | - | - | transistors |
| energy | <= 0.5 | pJ/bit | 0.03376 | - | - | - | - | - | transistors |
| energy_stretch (stretch) | <= 0.3 | pJ/bit | 0.03376 | - | - | - | - | - | transistors |
| full_swing_energy (stretch) | printed | pJ/bit | 0.06718 | - | - | - | - | - | transistors |
| model_height_agree | <= 20 | % | 0.07986 | 8.89 | 0.1171 | - | - | - | model against transistors |
| model_width_agree | <= 20 | % | 13.12 | 80.69 | 3.272 | - | - | - | model against transistors |
| prbs_wire2x | <= 0 | bits | - | - | - | 0 | 27 | 0 | transistors |
| prbs_bits_wire2x | >= 383 | bits | - | - | - | 383 | 383 | 383 | transistors |
| rx_swing_wire2x | 80 to 170 | mV | - | - | - | 107.5 | 97.41 | 160.1 | transistors |
| eye_width_wire2x | >= 0.5 | UI | - | - | - | 0.8168 | 0.1979 | 0.8326 | transistors |
| energy_wire2x | <= 0.5 | pJ/bit | - | - | - | 0.04651 | - | - | transistors |
| rx_trim_offset | -15 to 15 | mV | -5.005 to 0.1725 (30) | -6.165 to 0.189 (30) | -3.658 to -0.282 (30) | - | - | - | transistors |
| rx_trim_seeds | >= 30 | seeds | 30 | 30 | 30 | - | - | - | transistors |
| rx_pretrim_offset (stretch) | printed | mV | -5.081 to 6.636 (30) | 2.66 to 14.47 (30) | -8.04 to 3.505 (30) | - | - | - | transistors |
| tx_trim_up | >= 150 | mV | 184.6 | 175.2 | 189.2 | - | - | - | transistors |
| tx_trim_down | >= 150 | mV | 205.9 | 199.6 | 199.2 | - | - | - | transistors |
| channel_loss | 1.9 to 2.1 | dB | 1.958 | - | - | - | - | - | channel ladder in ngspice |
| channel_fit | <= 0.25 | dB | 0.08 | - | - | - | - | - | channel ladder in ngspice |
| channel_pulse | <= 5 | % | 1.777 | - | - | - | - | - | channel ladder in ngspice |
| channel_cap_ground | 0.36 to 0.44 | pF | 0.4004 | - | - | - | - | - | channel ladder in ngspice |
| channel_cap_neighbour | 0.054 to 0.066 | pF | 0.06 | - | - | - | - | - | channel ladder in ngspice |
| stat_eye_width | >= 0.3 | UI | 0.5318 | 0.02686 | 0.6969 | - | - | - | model |
| training_time | <= 10 | us | 5.097 | 4.369 | 5.335 | - | - | - | model |
| tx_window (stretch) | >= 3 | codes | 2 | 2 | 1 | - | - | - | model |
| logic_bench | <= 0 | checks | 0 | - | - | - | - | - | logic (Icarus) |
| logic_cases | >= 5 | cases | 6 | - | - | - | - | - | logic (Icarus) |
| logic_reset | <= 0 | bits | 0 | - | - | - | - | - | logic (Icarus) |
| logic_reset_outputs | >= 128 | bits | 644 | - | - | - | - | - | logic (Icarus) |
| flow_setup_slow | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_hold_slow | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_setup_fast | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_hold_fast | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_route | <= 0 | violations | - | - | - | - | - | - | the logic's flow (not built) |

Further figures of the same run: latency from the first checked bit's window to its rxd sample 688 / 811 / 631 ps
(tt / ss / ff, transistors); energy at tt 0.0338 pJ/bit = data 0.0238 + clock / 8 0.0100, against 0.0672 pJ/bit
for a full-swing inverter on the same 0.820 pF line at the pattern's transition density (from the channel's
capacitance); bump eye at the receiver's threshold 0.878 UI / 50.2 mV at tt (transistors); the model's noise 0.188 /
0.250 / 0.191 mV rms (input-referred, from .noise) and clock jitter 0.065 / 0.242 / 0.038 ps rms (tt / ss / ff).

Not met (signoff/pending has each with its figure and what was tried): at ss the logic trained bit 0 on the model to
transmitter code 9, where the line's level sits 12 mV above the threshold and the transistor lane's bump eye (0.487
UI) is far narrower than the model's (0.755 UI), so 10 of 383 bits fail and the flop-input eye is 0.282 UI (a
scratch run of bench lane at code 8, from an earlier model, had 0 errors and 0.707 UI); the model's flop-input
width is then 80.7 % off; at ss with doubled wire loads 27 bits fail (eye 0.198 UI); the statistical eye at ss is
0.027 UI (model), so the model fault, which takes that row from 0.532 to 0 UI at tt, can't count as caught
yet; the logic's flow (five rows) and the layout fault are not built. The stretch rows: energy is met
(0.034 against 0.3 pJ/bit), the transmitter window is 1 to 2 codes against 3.

![eye at the flop input, tt (transistors, bench lane of that run)](docs/eye_tt.png)

![margin scan, tt: statistical eye width against threshold offset (model, bench model of that run)](docs/margin_scan_tt.png)

## Set-up and the two commands

Needs ngspice 45 (with the kit's BSIM-CMG OSDI model), xschem, Icarus Verilog, Python 3 (3.11 here) with its venv
module, the ASAP7 kit under `$PDK_ROOT`, and signoff (above). The Python packages of requirements.txt (NumPy, SciPy,
scikit-rf, Matplotlib, pytest, cocotb) need no step of their own: the first `make` makes a virtual environment in
`.venv` and installs them there, and every target runs with that Python first on PATH (the benches' `python3` too).

    make lane      # makes .venv, the netlists, the channel and the kit cells, then runs bench lane at tt
    make test      # makes the same, then runs the project's tests (pytest)

`make help` lists the rest (`make model` runs bench model at tt; `make signoff` runs the whole sign-off, as CI does
in `.ci/run`).

## Open items

signoff/pending is the one list of what is not met or not built yet; CI prints it. docs/failures.md holds each
design failure met, with its cause and fix; docs/conventions.md the design conventions; docs/notes-tx.md,
notes-rx.md, notes-ck.md and notes-ch.md the block benches' figures per block (first cuts; the transmitter's
tx_pulse and tx_drive have been redesigned since, and their cells' texts hold their present figures),
docs/notes-ms.md the measurements' conventions, docs/notes-logic.md the logic, docs/notes-model.md the model and
its block simulations. docs/channel_loss.png is the
channel's loss (model and ladder).
