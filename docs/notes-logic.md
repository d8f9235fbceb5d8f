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
| hs_regs | the register block (map in its header): control, status, fail and time-out masks, cycle count, per line its codes, window, 13-bit error register, slip and forced codes |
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
4. CTX: the clocks' transmitter sweep, checked by the PRBS of their group's bits.
5. DTX2: the data transmitters' sweep again, with the clocks' trained codes.
6. ALIGN: the framing word, each bit's slip search.
Every step has a time-out; a fail flag is set when no code passes or a sweep never turns. The transmitters start at
code 8, the code whose settled level lies nearest mid-supply with the present tx_drive; the receivers at code 6.
Modes: mission, reference (enref on the data transmitters, data held still), idle (data still, codes and word
boundaries held; mission resumes without retraining).

## Bench `logic` (benches/logic.py)
cocotb on Icarus, its loops closed around the model (halswing/model.py's Bus through halswing/training.py's Link):
the reset test (every output bit of halswing_top read after reset, x or z counted), the generator's first 127
serial bits against halswing.measure.prbs7, and six cases: training on tests/cases/params_tt.json, no code passes,
a step times out (bit 5's receiver never answers), codes survive idle, reference mode, and a clock that needs the
retry. A check that fails counts into `failures`; a listed known miss is printed with its reason and counted
apart (`known_misses`): in the clock-retry case eight bits keep a code one below the model's answer, because a
PRBS7 check with the neighbours at fixed phases covers only 127 pattern combinations and passes codes whose error
rate in the model's statistical eye lies between 1e-2 and 1e-7; a longer pattern would be the fix.

Figures of the runs of this session (bench logic through `signoff sim`, Icarus 13, model only, no transistors):
failures 0, cases 6, unknown outputs 0 of 644 read, known misses 8; training 4.1 us (ss) and 4.6 us (tt) on the
block parameters of bench model with the present cells, 6.0 to 6.6 us in the bench's retry cases, 7.2 us measured in
a scratch worst case (both groups on their fifth try). Yosys (read_slang, synth): about 12.7k generic cells, 2,109
flops. Not run: the kit's OpenROAD flow, so no timing of the 2 GHz and 1 GHz paths exists yet.
