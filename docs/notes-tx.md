# Notes: the transmitter leaves (tx_mux4, tx_pulse, tx_drive, tx_keeper, tx_rstring)

First-cut transistors on ASAP7 (ngspice 45, BSIM-CMG OSDI), schematic level with 0.15 fF on every leaf net and the
wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches. What was run, the figures, and the design
failures met. Every figure below is from the schematic netlists (no layout), from the block benches named.

## Cells (ports in order)
| leaf | ports | devices |
|---|---|---|
| tx_mux4 | d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss | 34 (four 3-stack tri-state cells, 4 phase inverters, output inverter) |
| tx_pulse | a pg ng vdd vss | 24 (input inverter, 5-stage rvt delay line, NOR, NAND, pg and ng drivers) |
| tx_drive | pg ng c0 .. c11 pad vdd vss | 26 (main PMOS 34 fins, NMOS 27 fins, 6 + 6 graded trim legs; first cut 76 / 60, scaled by 0.45 after the lane, see below) |
| tx_keeper | a enref vhi vmid vlo pad vdd vss | 8 devices + 150 kohm |
| tx_rstring | vhi vmid vlo vdd vss | 4 resistors (24k, 5k, 5k, 24k) |

No leaf adds a port. tx_mux4 drives y while p(i) = 1 and p(i+1) = 0 from those two phases alone (local
inverters make the complements), so it works with the clock replica's tie-offs (p0 = vdd, p1 = p2 = vss, p3 either
level; a scratch run gave 27 ps from d0 to y with p3 = vdd and 22 ps with p3 = vss, at tt).

## Benches (benches/blocks/)
- `tx_drive_{tt,ss,ff}.sp` (circuit `tx_circuit.sp`, analysis `tx_drive_control.sp`): phases and data from kit
  inverters (PWL, 18 ps edges; txd_i changes at i*125+375 ps mod 500 ps), tx_mux4 -> tx_pulse -> tx_drive +
  tx_keeper + tx_rstring into the lumped line (150 fF, 12.5 ohm, 0.4 pF + 2 x 0.06 pF to quiet neighbours held at
  vdd/2 through 1 kohm, 12.5 ohm, 150 fF) and 5 fF at the far end. 384 bits: two periods of PRBS7, 64 ones, 64
  zeros (and two padding zeros). Codes 6, 0 and 12. Figures over the second PRBS7 period (bits 127..253).
- `tx_trim_{tt,ss,ff}.sp` (analysis `tx_trim_control.sp`): the same chain, every code 0..12 over bits 0..253;
  far-end mean minus vdd/2 per code, the smallest step and a monotonic flag.
- `tx_keeper_{tt,ss,ff}.sp` (`tx_keeper_circuit.sp`): keeper, string and drive at rest on the line; operating
  points for a = 1, a = 0, enref = 1, then a 60 ns transient of the reference-mode settle.
- The decks include build/netlist/tx_*.spice (scripts/netlist.sh) and build/kit/kit_cells.spice; run them as
  `scripts/ngspice.sh benches/blocks/tx_drive_tt.sp LOG`.

## Figures
The figures of these benches are in each cell's text (cells/tx_*.sch), each with the bench that made it; no
separate table was kept.

## Design failures met
- Pulse too short: a delay line of three lvt inverters gave TD of about 25 ps and only 53 mV of far-end swing
  with 72/90-fin output devices. Cause: an ASAP7 inverter stage is 5-8 ps. Fix: five rvt stages (44.6 ps at tt).
- Swing first came out 170-185 mV with 96/126-fin output devices once TD was 45 ps. Part of it is the quiet
  neighbours: their 0.06 pF couplings, held through 1 kohm, first follow the line and relax in about 60 ps, so the
  far end overshoots its settled step by about 10 mV. Fix: output devices down to 60/76 fins (117 mV at tt,
  peak-to-peak including that overshoot).
- Mux first drawn with p(i+2) and p(i+3) standing in for the complements of p(i) and p(i+1) (no inverters). Cause
  of failure: it relies on 50 % duty and on all four phases running; with the clock replica's tie-offs (p0 = vdd,
  p1..p3 = vss) the pull-down stack of cell 0 never opens. Fix: four local phase inverters (8 devices).
- The inverters made the pull-up open one inverter delay after the pull-down: y fell 6 ps later than it rose.
  Fix: output inverter skewed N7/P4 (rise and fall now within 0.5 ps of each other); 6 ps peak-to-peak of y
  timing is left, mostly charge kept on the off stack's inner nodes (it depends on the cell's previous bit).
- Keeper without a series resistor (pass devices only, rvt 2-stack): its current grew with the pad's distance from
  the tap, since the pass device's gate-source voltage grows with it: about 9 uA at 200 mV at tt. A 64-ones run
  at code 0 rose by 59 mV, and that current would pull a tap (about 14 kohm) by 100 mV. Longer channels did not
  help (l = 60n and 100n cut it by only 2-3 times). Fix: 150 kohm from the switch node to the pad; lvt 1-fin
  switches beside it.
- Equal trim legs (13 fins n, 18 fins p, each with a switch twice its size) gave a level range of -189/+196 mV
  but steps from 64 mV (the first leg from code 6) down to 13 mV (the last): the level moves about as the log of
  the added strength. Fix: graded legs, smallest nearest code 6 (n: c0..c5 = 23 17 13 11 8 6 fins; p: c6..c11 =
  8 11 15 18 24 32 fins), same totals: steps 25 to 39 mV at tt.
- Bench: after `reset` and a second `tran`, vectors made by `let` in the earlier plot were not found ("no such
  variable"). Fix: each run prints its own figures right away; the trim bench keeps per-code values as `set`
  variables.
- Bench: `let m = x > 0` in ngspice control does not compare (it gave x's value); `gt` does.
- Bench: run levels first sampled at bit start + 70 ps, which is mid-transition at tt (the far end crosses
  about 75 ps after the phase edge). Fix: sample a bit's level at its start + 130 ps (after its own edge, before
  the next one reaches the far end, at all three corners).

## After these benches
The figures above are of the first cut. In the transistor lane on the channel model its far end rang to 225 mV
peak-to-peak at tt, and every device of tx_drive was scaled by 0.45 (cells/tx_drive.sch gives the sizes and the
scratch run behind them). The tx_drive, tx_trim and tx_keeper benches were not rerun with the new sizes.

## Open
- Reference mode needs the data still: tx_pulse has no enable, so a toggling a moves the pad off vmid. The logic
  must hold txd (or tx_pulse gets an enable) while enref = 1.
- At ss (100 C) the output stage's leakage holds a resting pad 43-49 mV above vhi / vlo against the 150 kohm
  keeper; within a 64-bit run the level moves by under 3 mV, so the PRBS is not affected, but a long idle line
  rests above its keeper taps at ss.
- Away from code 6 the keeper pulls the levels toward vmid +- 60 mV during long runs (up to 8.5 mV in 64 bits at
  codes 0 and 12 at tt), and the swing grows (137 mV at code 0, 133 mV at code 12 at tt; 173 and 167 mV at ff):
  a trained code far from 6 at ff could pass the 170 mV row.
- The mux keeps about 6 ps peak-to-peak of data-dependent timing at y; the far end's crossings spread 7 ps at tt.
- The channel model is not in these benches: a lumped line stands in for it.
- Not run: mismatch (the kit has none; the specification's 15 mV per fin is left to the lane's seeded runs), the
  doubled wire loads, and the clock replica's level (spice/tx_clock.sp) beyond the scratch check above.
