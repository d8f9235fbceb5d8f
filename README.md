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
  rx_saff, rx_div2, rx_demux2, rx_clkbuf. Each is drawn by hand (devices by function, wires, ports at the edges);
  its text gives its topology, the reasons for its sizes and its block benches' figures. tests/test_schematics.py
  holds each leaf's netlist to its reference (the leaf as netlisted before it was redrawn).
- Levels above (hand-written SPICE): `spice/` — tx_driver, tx_slice, tx_clock, rx_slice, rx_clock, halswing_slice,
  each net between leaves with its wire load from the floorplan: its length and metal layer, times the kit's
  capacitance per micrometre of that layer (the OpenROAD flow's asap7 platform, setRC.tcl).
- Floorplan: `docs/floorplan.md` and `docs/floorplan.png` (drawn by `scripts/floorplan.py` from
  `halswing/floorplan.py`): bumps on a 40 um pitch in two staggered rows, lanes on 20 um, eight lanes and their
  clock a group with the clock's column in the middle and its 160 um spine on M6; the energy by block.
- Logic (SystemVerilog, one module a file): `rtl/` — halswing_top and its modules; docs/notes-logic.md.
- Model (Python): `halswing/model.py` (its equations in its opening text), its parameters from the block
  simulations of `halswing/blocks.py` at the corner; the logic's training on it: `halswing/training.py` (cocotb on
  Icarus).
- Channel (bench side): `halswing/channel.py` (the scikit-rf RLGC model) and `scripts/make_channel.py` (its fitted
  ladder, generated at build); `benches/lib/bump.sp` (150 fF of pad and ESD).
- Benches of the sign-off: `benches/link.py` (benches `model` and `lane`: block simulations, model, the logic's
  training, then for `lane` the whole transistor lane and the model against it), `benches/logic.py` (the logic's
  self-checking bench and reset test), `benches/rx_trim.py`, `benches/tx_trim.py`, `benches/channel.py`.
- Block benches: `benches/blocks/`, one `[[bench]]` named `block_*` each in signoff/halswing.toml, run through
  `signoff sim` at the corner given (`make blocks CORNER=c` runs them all). No row reads them, so `signoff run`
  leaves them out; they make the figures in the leaves' texts.
- Measurements: `halswing/measure.py`, `halswing/waves.py`, `halswing/trim.py`, with tests in `tests/`. Faults:
  `tests/faults/` (each a patch whose first lines say it is a deliberate test bug).

## Results

The table holds every row of the specification at every corner, with wire loads as estimated and with every one of
them doubled (wire_scale 2), as `scripts/results_table.py` made it from the figures (spec/values.csv) of one run:
`.ci/run` on a clean clone of commit 28e59e4 with shared/ beside it and an empty HOME, on 2026-12-19 (.ci/run took
28.1 minutes on 8 cores, its sign-off's rows 19.9 minutes of that and the faults 7.0; the run ended SIGNOFF OPEN, exit 0: everything that failed is on signoff/pending, and all three faults were caught).
"transistors" is ngspice 45 on the schematic netlists with the ASAP7 BSIM-CMG models, 0.15 fF on every leaf net and
the estimated wire loads (no layout exists); "model" is halswing/model.py on block figures that the same bench
simulated at that corner; "logic" is the RTL in Icarus.
The lane (bench lane): the 383 checked bits (255 PRBS7, 64 ones, 64 zeros) at 8 Gb/s, run as two segments side by
side (checked bits 0-191 and 192-382; at ff, whose lane takes a 2 ps step, three: 0-127, 128-255, 256-382; each with the 16 bits that come before it as its preamble and 12 tail bits,
their eyes pooled and their errors summed), both neighbours driven with their own PRBS7, every line started at the
settled level that the block simulations measured at its code, at the codes that the logic found on the model for
bit 0 and its clock (tx / rx: tt 8 / 7, clock 7 / 5; ss 8 / 3, clock 8 / 4; ff 7 / 6, clock 6 / 6; with doubled
wires tt 8 / 7, clock 7 / 5; ss 8 / 6, clock 7 / 4; ff 7 / 8, clock 6 / 6). A short run proves no low error rate:
the lane checks 383 bits a corner; the model's long runs sent 10^5 bits of PRBS7 through each of the 16 bits at
every corner (1.6e6 bits, 0 errors at tt, ss and ff: an estimate with the noise and jitter below).

| row | limit | unit | tt | ss | ff | tt wires x2 | ss wires x2 | ff wires x2 | source |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | bits | 0 | - | - | - | - | - | transistors |
| prbs_corners | <= 0 | bits | 0 | 0 | 0 | - | - | - | transistors |
| prbs_bits | >= 383 | bits | 383 | 383 | 383 | - | - | - | transistors |
| rx_swing | 80 to 170 | mV | 107 | 91.9 | 161.8 | - | - | - | transistors |
| eye_width | >= 0.5 | UI | 0.9065 | 0.561 | 0.9232 | - | - | - | transistors |
| energy | <= 0.5 | pJ/bit | 0.03378 | - | - | - | - | - | transistors |
| energy_stretch (stretch) | <= 0.3 | pJ/bit | 0.03378 | - | - | - | - | - | transistors |
| full_swing_energy (stretch) | printed | pJ/bit | 0.06718 | - | - | - | - | - | transistors |
| model_height_agree | <= 20 | % | 0.05905 | 0.1911 | 0.02819 | - | - | - | model against transistors |
| model_width_agree | <= 20 | % | 4.804 | 27.64 | 1.958 | - | - | - | model against transistors |
| prbs_wire2x | <= 0 | bits | - | - | - | 0 | 4 | 0 | transistors |
| prbs_bits_wire2x | >= 383 | bits | - | - | - | 383 | 383 | 383 | transistors |
| rx_swing_wire2x | 80 to 170 | mV | - | - | - | 104.8 | 101.2 | 162.4 | transistors |
| eye_width_wire2x | >= 0.5 | UI | - | - | - | 0.7188 | 0.3497 | 0.9113 | transistors |
| energy_wire2x | <= 0.5 | pJ/bit | - | - | - | 0.04663 | - | - | transistors |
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
| stat_eye_width | >= 0.3 | UI | 0.7036 | 0.3997 | 0.8161 | - | - | - | model |
| training_time | <= 10 | us | 5.858 | 5.046 | 5.878 | - | - | - | model |
| tx_window (stretch) | >= 3 | codes | 2 | 1 | 1 | - | - | - | model |
| logic_bench | <= 0 | checks | 0 | - | - | - | - | - | logic (Icarus) |
| logic_cases | >= 5 | cases | 6 | - | - | - | - | - | logic (Icarus) |
| logic_reset | <= 0 | bits | 0 | - | - | - | - | - | logic (Icarus) |
| logic_reset_outputs | >= 128 | bits | 644 | - | - | - | - | - | logic (Icarus) |
| flow_setup_slow | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_hold_slow | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_setup_fast | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_hold_fast | >= 0 | ns | - | - | - | - | - | - | the logic's flow (not built) |
| flow_route | <= 0 | violations | - | - | - | - | - | - | the logic's flow (not built) |

Further figures of the same run: latency from the first checked bit's window to its rxd sample 689 / 812 / 623 ps
(tt / ss / ff, transistors); energy at tt 0.0338 pJ/bit = data 0.0238 + clock / 8 0.0100, against 0.0672 pJ/bit
for a full-swing inverter on the same 0.820 pF line at the pattern's transition density (from the channel's
capacitance); bump eye at the receiver's threshold 0.949 UI / 55.2 mV at tt (transistors); the model's noise 0.188 /
0.250 / 0.191 mV rms (input-referred, from .noise) and clock jitter 0.065 / 0.243 / 0.039 ps rms, the flop's
aperture 7.5 / 9.0 / 4.5 ps (tt / ss / ff).

Not met (signoff/pending has each with its figure and what was tried): at ss the model's flop-input eye is 27.6 %
wider than the transistors' (0.716 against 0.561 UI: the transistors' threshold crossings spread wider than the
model's isolated-edge responses give); at ss with doubled wire loads 4 of 383 bits fail (flop-input eye 0.350 UI);
the logic's flow (five rows) and the layout fault are not built. The stretch rows: energy is met (0.034 against 0.3
pJ/bit), the transmitter window is 1 to 2 codes against 3.

![eye at the flop input, tt, checked bits 0-191 (transistors, bench lane of that run)](docs/eye_tt.png)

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
notes-rx.md, notes-ck.md and notes-ch.md the blocks' notes and their block benches (each leaf's text holds its
present figures, made by those benches), docs/floorplan.md the floorplan, its wire loads and the energy by block,
docs/notes-ms.md the measurements' conventions, docs/notes-logic.md the logic, docs/notes-model.md the model and
its block simulations. docs/channel_loss.png is the
channel's loss (model and ladder).
