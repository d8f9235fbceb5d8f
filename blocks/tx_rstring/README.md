# tx_rstring: the resistor string that gives the keepers their taps

Its home: this folder. `tx_rstring.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and the present figures of its benches.
Benches: `tx_rstring_tb_shared.sp` (block_tx_rstring_shared, the string as a group shares it) and
`tx_rstring_tb_taps.sp` (block_tx_rstring, the string under one keeper), plain ngspice decks run by `signoff sim
signoff/halswing.toml BENCH --corner c`. Level: spice/tx_slice.sp (and spice/tx_clock.sp), each with a string of its
own; the group's one string (below, "What the lane would need") is not yet a level.

From the transmitter leaves' notes (docs/notes-tx.md, which keep the benches' shared set-up): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp and spice/tx_slice.sp in the benches; no
layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_rstring | vhi vmid vlo vdd vss | 4 resistors (1.5k, 312.5, 312.5, 1.5k; the first cut's 24k, 5k, 5k, 24k divided by 16) |

## Why these values
The specification's overview leaves "sharing the resistor string across bits" for later, and its blocks page gives
the string as shareable across bits later. Shared by a group (eight data lines and the forwarded clock), one string feeds nine
keepers, each a 150 kohm from its pad to a tap. Each keeper then sees the tap's source resistance times nine. With the
first cut's string (a tap's source about 14 kohm) the nine keepers moved every tap by up to 99 mV (table below). The
move is nearly as large with every line toggling as in the runs (at tt, code 0: 82.9 against 92.7 mV; the taps give a
mean current, 6.2 uA against the runs' 6.7), so it comes from a mean current and not from a transient. A capacitor on
the taps holds only what changes faster than the tap's R*C, so it cannot hold this move, and it was not tried. A string
of lower resistance holds it. Dividing every resistor by 16 keeps the taps where they were (vmid = vdd/2, vhi and vlo
5/58 of vdd either side) and brings each tap's source to about 0.88 kohm (vhi, vlo: 1.5k || 2.125k) or 0.91 kohm
(vmid). Sixteen rather than nine: the taps' spine along the group adds its own 0.95 kohm each way (0.24 kohm for each
20 um of M6) and carries the far columns' currents, so at the far ends the taps move up to 3.5 mV more than at the
string (table below).

Cost: 0.7 V / 3.625 kohm = 193.1 uA, 135.2 uW at tt (159.3 uA at ss, 238.5 uA at ff; bench block_tx_rstring_shared,
static). The group's nine lines share it, 15.0 uW a line, which is 1.88 fJ a bit at 8 Gb/s, or 2.11 fJ a data bit with the
whole string on the eight data bits. The first cut's own string in each lane took 12.07 uA, 8.45 uW: 1.06 fJ a bit,
plus the clock's string at an eighth, 1.19 fJ a data bit. So a shared string costs 0.92 fJ a data bit more than a string
in each lane, against the energy row's 500 fJ. Area: four resistors and no capacitor. The kit has no resistor layout,
so there is no area figure.

## Benches
- `blocks/tx_rstring/tx_rstring_tb_shared.sp` (block_tx_rstring_shared): one tx_rstring and nine tx_driver copies
  (tx_pulse, tx_drive, tx_keeper), the group's eight data lines and the clock's replica driver, all at one code,
  enref low. Each driver is fed as the lane feeds its neighbours: a kit inverter (INVx4) on the bench supply, driven
  by a PWL with 15 ps edges, into tx_driver's input a. The nine pads run on three copies of the 2 mm channel (columns
  3m, 3m+1, 3m+2 are lines a, d, b of channel m, so the clock's line, column 4, is the middle channel's d). Each line
  has a bump (150 fF) at each end and a receiver's 8 fF at the far end, as the lane's neighbours have. The string
  sits in the clock's column, and the taps reach the nine keepers on a spine of 80 um of M6 each way (20 um segments,
  0.2372 kohm and 3.523 fF each, both scaled by wire_scale, from the OpenROAD flow's asap7 platform figures) with
  the 8 um M2 drop to each keeper. The bits (benches/stim/tx_rstring_shared_lines.sp): each line sends 127 bits of
  PRBS7 of its own phase (line j is the sequence from all ones shifted by 14*j bits), then all nine together send 64
  ones and 64 zeros at 8 Gb/s. At codes 0, 12 and 6 the bench takes the taps' static levels from an operating point
  with every input at a = 1, then runs the transient. For each of the three cases (prbs: bits 0..126, every line
  toggling; ones: 127..190; zeros: 191..254) it prints each tap's largest bit-mean move from its static level, at the
  string (dev_T_C_mv_cK) and at the spine's far ends (devfar_T_C_mv_cK, the larger of columns 0 and 8), and the
  largest bit-mean current each tap gives (ik_T_C_ua_cK). It also prints the string's static and mean currents.
  tests/test_rstring_shared.py reads the nine lines' bits back from the stimulus. It also runs the deck's own
  measurement in ngspice on a known answer (PWL taps on a string of known resistors, both orders at the far ends)
  and on a circuit without a node it reads, which must fail.
- `blocks/tx_rstring/tx_rstring_tb_taps.sp` (block_tx_rstring): one string under one keeper, in the slice
  (spice/tx_slice.sp, through its mux), on the channel with its neighbours at rest. It sends 127 bits of PRBS7, 64
  ones and 64 zeros. The bench takes operating points with every input held static (a = 1 and a = 0 at codes 6, 0
  and 12), then transients at codes 6, 0 and 12. It prints the current each tap gives (read from the string's own
  resistors) and each tap's bit-mean move from rest.

## Figures: the string shared by nine keepers
Bench block_tx_rstring_shared, transistors, `signoff sim ... --corner c`, one ngspice thread, about 12 minutes a
corner. "Before" is the first cut's string (24k / 5k / 5k / 24k), run on the tree of f860f35. "After" is the string
divided by 16, run on the tree of 905c970. Each cell gives the largest bit-mean move of any tap from its static level,
in mV, signed, with the tap that moved most. The target is one keeper's move on the first cut's string, 18.7 mV
(bench block_tx_rstring at ss, code 0).

| corner | case | code | before: at the string | before: far ends | after: at the string | after: far ends |
|---|---|---|---|---|---|---|
| tt | ones | 0 | -92.7 (vhi) | -94.5 (vhi) | -9.2 (vhi) | -12.3 (vhi) |
| tt | ones | 12 | +63.4 (vlo) | +64.4 (vlo) | +5.3 (vhi) | +6.9 (vhi) |
| tt | ones | 6 | -19.6 (vhi) | -20.0 (vhi) | -2.2 (vhi) | -3.2 (vhi) |
| tt | zeros | 0 | -86.2 (vhi) | -87.6 (vhi) | -5.6 (vmid) | -6.4 (vhi) |
| tt | zeros | 12 | +77.8 (vlo) | +79.3 (vlo) | +7.6 (vlo) | +9.9 (vlo) |
| tt | zeros | 6 | -19.2 (vhi) | -19.5 (vhi) | -0.7 (vhi) | -1.2 (vhi) |
| tt | toggling | 0 | -82.9 (vhi) | -84.6 (vhi) | -8.7 (vhi) | -11.8 (vhi) |
| tt | toggling | 12 | +70.4 (vlo) | +72.2 (vlo) | +7.1 (vlo) | +9.6 (vlo) |
| tt | toggling | 6 | -17.6 (vhi) | -18.3 (vhi) | -2.0 (vhi) | -3.0 (vhi) |
| ss | ones | 0 | -97.5 (vhi) | -99.1 (vhi) | -9.4 (vhi) | -11.8 (vhi) |
| ss | ones | 12 | +52.2 (vlo) | +53.1 (vlo) | +3.9 (vhi) | +4.8 (vhi) |
| ss | ones | 6 | -30.4 (vhi) | -30.9 (vhi) | -2.8 (vhi) | -3.9 (vhi) |
| ss | zeros | 0 | -92.8 (vhi) | -94.2 (vhi) | -6.2 (vhi) | -7.2 (vhi) |
| ss | zeros | 12 | +64.4 (vlo) | +65.7 (vlo) | +6.7 (vlo) | +8.6 (vlo) |
| ss | zeros | 6 | -30.0 (vhi) | -30.5 (vhi) | -1.6 (vhi) | -2.2 (vhi) |
| ss | toggling | 0 | -89.3 (vhi) | -90.8 (vhi) | -8.7 (vhi) | -11.3 (vhi) |
| ss | toggling | 12 | +57.3 (vlo) | +58.8 (vlo) | +6.0 (vlo) | +8.0 (vlo) |
| ss | toggling | 6 | -27.7 (vhi) | -28.5 (vhi) | -2.6 (vhi) | -3.6 (vhi) |
| ff | ones | 0 | -87.6 (vhi) | -89.6 (vhi) | -9.1 (vhi) | -12.6 (vhi) |
| ff | ones | 12 | +63.7 (vlo) | +64.8 (vlo) | +6.4 (vhi) | +8.6 (vhi) |
| ff | ones | 6 | -11.9 (vhi) | -12.2 (vhi) | -1.6 (vhi) | -2.5 (vhi) |
| ff | zeros | 0 | -78.8 (vhi) | -80.3 (vhi) | -5.0 (vmid) | -6.7 (vlo) |
| ff | zeros | 12 | +78.1 (vlo) | +79.8 (vlo) | +7.9 (vlo) | +10.8 (vlo) |
| ff | zeros | 6 | -11.8 (vhi) | -12.1 (vhi) | +0.8 (vlo) | +1.5 (vlo) |
| ff | toggling | 0 | -79.5 (vhi) | -81.3 (vhi) | -8.6 (vhi) | -12.1 (vhi) |
| ff | toggling | 12 | +72.7 (vlo) | +75.0 (vlo) | +7.4 (vlo) | +10.6 (vlo) |
| ff | toggling | 6 | -11.1 (vhi) | -11.8 (vhi) | -1.5 (vhi) | -2.5 (vhi) |

Worst over every case and code, at the string / at the far ends, in mV:
- Before: 92.7 / 94.5 at tt, 97.5 / 99.1 at ss, 87.6 / 89.6 at ff.
- After: 9.2 / 12.3 at tt, 9.4 / 11.8 at ss, 9.1 / 12.6 at ff.
- After, every wire load doubled (`--at wire_scale=2`: the spine's resistance and capacitance too), the leaf's netlist
  of 905c970: 9.4 / 14.7 at ss, 9.0 / 16.2 at ff (vhi, code 0, every line in a run of ones). tt was not run so. The
  spine's share grows with its resistance: a wider spine would keep the far ends near the string's figure.

The keepers pull the string as a whole. At code 0 they draw from vhi (after: up to 11.1 / 9.1 / 12.7 uA in all, bit
mean, at tt / ss / ff, every line in a run of ones), and at code 12 they draw from vlo (up to 9.3 / 7.6 / 11.1 uA, every line in a run of zeros). Static taps (every
input at a = 1) at ss: the first cut's vhi sat at 397.1 / 404.3 mV at codes 0 / 12, the new string's at 390.3 /
390.8 mV. The first cut's was 6.8 / 13.5 mV higher, pushed up by the nine output stages' leakage at 100 C. The string's mean current under the pattern after the change is 189.8 to 197.3 uA at tt
(static 193.1).

## Figures: one keeper (bench block_tx_rstring)
Bench block_tx_rstring with the new string (transistors, run on the tree of 905c970, tt / ss / ff; each under 7
minutes). At rest (code 6, inputs static) the string draws 193.1 / 159.5 / 238.5 uA. vhi - vmid = vmid - vlo =
60.3 / 57.3 / 63.4 mV, vmid - vdd/2 = 0.00 / 0.06 / -0.00 mV, and the keeper draws at most 2.3 / 77 / 0.5 nA (120 nA at
ss, code 12). Under PRBS7, 64 ones and 64 zeros (bit means): at code 0 the keeper draws up to 1.42 / 1.11 / 1.64 uA
from vhi, which moves by 1.28 / 1.24 / 1.25 mV (first cut: 17.5 / 18.7 / 16.4). At code 12 it draws up to 1.14 /
0.89 / 1.37 uA from vlo, which moves by 1.04 / 0.90 / 1.06 mV (first cut: 14.6 / 13.5 / 14.6). At code 6 a tap moves
at most 0.40 / 0.47 / 0.32 mV (first cut: 4.5 / 6.5 / 3.3). Within the bits (a's edges included), each tap's
peak-to-peak at code 6 is 2.1 to 2.6 mV (first cut: 10.9 to 12.0).

## Design failures met
- One string shared by the group's nine keepers, at the first cut's values, moved its taps by up to 99 mV. Cause: a
  tap's 14 kohm against nine keepers, whose current has a mean. Fix: every resistor divided by 16 (above, and
  docs/failures.md).

## What the lane would need
This change leaves the lane (halswing/lane.py, spice/) as it is. The lane still puts a string in each tx_slice and
tx_clock (spice/tx_slice.sp, spice/tx_clock.sp), and its neighbours get one string of their own (lane.py's xnstr).
With this leaf each of those strings now draws 193 uA, so until the lane changes, its tx_rstring energy is 16.9 fJ a
bit (data) and 2.1 fJ (the clock's, an eighth) in place of 1.06 and 0.13. To share the string, the lane would need:
tx_slice and tx_clock without their xstr, taking vhi, vmid and vlo as ports; one tx_rstring for the group at the
level above them (halswing_slice or a group level) with the taps' spine as this bench draws it (80 um of M6 each
way, or a wider wire, which would trim the up to 3.5 mV that the far columns add); the lane's data, clock and
neighbour drivers on that one string; and the floorplan's wire list given the spine. The model's block simulations
(halswing/blocks.py: each line its own tx_rstring), bench tx_trim and bench rx_trim (vmid through its source
resistance) take the leaf as it is now. None of these has been run with the new string. Bench block_tx_keeper has
been run with it: a long run's move at the receiver bump grows by 0.2 to 1.0 mV, since the taps no longer give way,
and reference mode settles in 11.1 ns in place of 21.8 at tt.

## Not run
- The lane, its energy row and the model's fits with the new string; benches tx_trim, rx_trim and block_tx_drive
  with it (their figures are from the first cut's string). block_tx_keeper was run with it at tt, ss and ff, and its
  figures are in tx_keeper's text.
- block_tx_rstring_shared at tt with doubled wire loads; at any corner with the lines at different codes, with a
  clock line that toggles 1010 (here it sends PRBS7 like the data lines), or with mismatch.
- Tap decoupling (not tried: see "Why these values").
