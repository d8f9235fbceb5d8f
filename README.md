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
      dtc/drc/ctc/crc and enref: receiver sweeps against vmid, transmitter sweeps with a PRBS7 check per code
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

Every figure below is from the schematic netlists (transistors, 0.15 fF on every leaf net and the estimated wire
loads; no layout exists), simulated in ngspice 45 with the ASAP7 BSIM-CMG models, unless it says otherwise. The
lane's figures come from bench `lane` (benches/lane.py): 32 preamble bits, then the 383 checked bits (255 PRBS7,
64 ones, 64 zeros), then 24 tail bits at 8 Gb/s, both neighbours driven with their own PRBS7, codes from the
block-level sweeps at the same corner (all four codes came out 6 at tt). They were made by `signoff run signoff/halswing.toml` in .ci/run on a
clean clone on 2026-12-19 (verdict SIGNOFF OPEN: everything that failed is in signoff/pending). The channel's come from bench `channel` at tt.

| row (the specification's limit) | figure | source |
|---|---|---|
| bit errors at tt (0) / bits checked (at least 383) | 0 / 383 | lane, tt, transistors |
| receiver bump swing (80 to 170 mV peak-to-peak) | 110.2 mV | lane, tt, transistors |
| eye width at the flop input (at least 0.5 UI) | 0.859 UI | lane, tt, transistors |
| energy per bit (at most 0.5 pJ/bit; stretch 0.3) | 0.0298 pJ/bit (data 0.0210, clock / 8 0.0089) | lane, tt, transistors |
| a full-swing inverter on the same channel (printed) | 0.0672 pJ/bit (0.820 pF at the pattern's transition density) | lane, tt, from the channel's capacitance |
| bit errors at tt with every wire load doubled (0) | 0 / 383; swing 122.5 mV, eye 0.841 UI, 0.0436 pJ/bit | lane, tt, wire_scale 2, transistors |
| latency, first checked bit's window to its rxd sample | 685 ps | lane, tt, transistors |
| channel loss at 4 GHz (1.9 to 2.1 dB) | 1.958 dB | channel, ladder in ngspice |
| channel fit error, DC to 16 GHz (at most 0.25 dB) | 0.080 dB | channel, ladder against the scikit-rf model |
| channel 125 ps pulse error (at most 5 %) | 1.78 % | channel, ngspice against the model's inverse FFT |
| channel capacitance to ground / to a neighbour | 0.4004 pF / 0.0600 pF | channel, ngspice .ac |

Not met yet, or not built (signoff/pending lists each with its reason; figures from the same CI run of
`signoff run signoff/halswing.toml`, transistors): at ss the lane stops, its data line sitting 302 mV against a
threshold of 332 mV at the codes the block-level sweeps pick (the sweep read 334 mV); at ff 10 of 383 bits fail for
the same reason (347 mV against 369 mV; eye 0.296 UI, swing 160.8 mV); at ff with every wire load doubled the
swing is 175.2 mV (0 errors, eye 0.846 UI); the same rows at ss with doubled wire loads; the model and its
agreement rows; the trim benches; the logic, its flow and the four faults.

![eye at the flop input, tt](docs/eye_tt.png)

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
docs/notes-ms.md the measurements' conventions, docs/notes-logic.md the logic. docs/channel_loss.png is the
channel's loss (model and ladder).
