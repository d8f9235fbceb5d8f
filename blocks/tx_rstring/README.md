# tx_rstring: the group's keepers' taps and the group's forwarded reference

Its home: this folder. `tx_rstring.sch` is the leaf, a schematic drawn in xschem (netlisted at build by
`scripts/netlist.sh`); its text gives the topology, the reason for each size and where its figures are.
Benches: `tx_rstring_tb_shared.sp` (block_tx_rstring_shared, the string as a group shares it) and
`tx_rstring_tb_taps.sp` (block_tx_rstring, the string under one keeper), plain ngspice decks run by `signoff sim
signoff/halswing.toml BENCH --corner c`.

Level: spice/tx_taps.sp, the group's one string in the clock's column with the taps' spine to the group's nine
columns, placed by spice/halswing_slice.sp on the clock supply. tx_slice and tx_clock take the taps (vhi, vmid, vlo)
as ports. The transistor lane (bench lane) puts nine keepers on that one string: the data bit's (column 1), the
clock's replica (column 4), the four neighbours' tx_driver copies (columns 0, 2, 3, 5) and three more on a third
copy of the channel (columns 6, 7, 8), each its own PRBS7 phase. The benches of one slice alone (block_tx_rstring,
block_tx_keeper, block_tx_pulse, block_tx_drive, block_tx_mux4, block_tx_mux4_replica, bench tx_trim, and the
model's block simulations in halswing/blocks.py) give the slice a string of its own at this value. That string
stands for the group's; the taps' move under nine keepers is block_tx_rstring_shared's and the lane's.

The string's vmid also gives the group's forwarded reference (a bump, a 2 mm shielded trace and the receive die's
10 kohm / 1 pF low pass, spice/rx_vref.sp), against which every receiver of the group decides.

From the transmitter leaves' notes (docs/notes-tx.md, which keep the benches' shared set-up): schematic netlists
with 0.15 fF on every leaf net and the wire loads of spice/tx_driver.sp, spice/tx_slice.sp and spice/tx_taps.sp in
the benches; no layout.

## Ports and devices
| leaf | ports | devices |
|---|---|---|
| tx_rstring | vhi vmid vlo vdd vss | the keepers' string, 4 resistors (2.4k, 500, 500, 2.4k: the first cut's 24k, 5k, 5k, 24k divided by 10; its middle vc no tap); vmid's divider, 2 resistors (2.9k, 2.9k); 3 capacitors of 1 pF (ideal, {1p*cap_scale}), one on each tap |

## Why these values
vmid now also gives the group's forwarded reference, so the leaf was set by three aims: the keepers' taps move no
more than on the tenth (its worst bit-mean move under the nine keepers, at the string / at the spine's far ends:
14.3 / 17.0 mV at tt, 14.4 / 16.8 at ss, 13.9 / 17.2 at ff), vmid's worst bit-mean move at most 2 mV, and the least
current that meets both. The figure chosen: 241.4 uA at tt (the keepers' string 120.7 uA and vmid's divider 120.7
uA), 2.64 fJ a data bit.

On one string vmid cannot be quiet at a current worth paying. vmid carries no keeper's current in the data modes
(each keeper takes vhi or vlo; vmid only in reference mode), but on the string it sits between the two loaded taps:
its transfer resistance from vhi or vlo is R1 (R3 + R4) / (R1 + R2 + R3 + R4) = 1.2 kohm on the tenth, beside vhi's
own 1.41 kohm, so it moves 0.85 of vhi's move. Bench block_tx_rstring_shared on the tenth (transistors, tt, run
folder /work/runs/string/base10_tt, this branch's tree before its leaf commit): vmid -12.2 mV at code 0 (every line
in a run of ones), +9.8 at code 12, -2.7 at code 6, at the string and at the far ends alike. Tap capacitors cannot
take that away: the keepers' current has a mean (the string's mean current over the pattern rises 4.1 uA at code 0),
and a capacitor holds only what changes faster than its time constant. The move scales with the string's resistance
(a linear network fed by the keepers' currents, which their 150 kohm sets): the first cut divided by 80 (300 / 62.5
/ 62.5 / 300 ohm, 965.5 uA, 2 pF on each tap; a scratch run of the bench's deck at tt through code 0, transistors,
/work/runs/string/scratch/s80c2) moved vmid by -1.55 mV, against -12.17 / 8 = -1.52 scaled from the tenth. So one
string meets 2 mV at about that current: 10.56 fJ a data bit, eight times the tenth's 1.32.

| one string, with decoupling | current at tt | fJ a data bit | vmid, worst, tt | worst tap at the string / far ends, tt |
|---|---|---|---|---|
| the first cut, 24k / 5k / 5k / 24k | 12.07 uA | 0.13 | about -122 mV (scaled) | -92.7 / -94.5 mV (measured on f860f35, no decap) |
| a half of it, 12k / 2.5k / 2.5k / 12k | 24.1 uA | 0.26 | about -61 mV (scaled) | about -71 / -74 mV (scaled) |
| a quarter, 6k / 1.25k / 1.25k / 6k | 48.3 uA | 0.53 | about -30 mV (scaled) | about -36 / -38 mV (scaled) |
| a tenth, 2.4k / 500 / 500 / 2.4k (without decap) | 120.7 uA | 1.32 | -12.2 mV | -14.3 / -17.0 mV |
| an eightieth, 300 / 62.5 / 62.5 / 300, 2 pF a tap | 965.5 uA | 10.56 | -1.55 mV (code 0) | -1.8 / -5.2 mV (code 0) |

"Scaled": the tenth's measured figure times the ratio of the resistances (the far ends add the spine's 2.7 mV at tt,
which the string's value does not change). The settled moves are the same with or without decoupling; on the bench's
32 ns pattern a weak string with decoupling reads smaller, because its taps' common-mode time constant (R1 || R4 on
two taps' capacitors: 6 ns for a quarter with 1 pF a tap, 24 ns for the first cut) is longer than the bench's runs
(the design failures below, and "Why the tenth" below for the scratch run that showed it).

vmid on a divider of its own. The leaf keeps the keepers' string at the tenth for vhi and vlo (its middle vc is no
tap) and gives vmid two resistors of its own, R5 and R6 of 2.9 kohm from vdd and vss: vmid stays at vdd / 2 (the
same ratio at every corner, res_scale scaling all six), its source stays 1.45 kohm as on the tenth, and no keeper's
current reaches it in the data modes. Measured (block_tx_rstring_shared, transistors, run folders
/work/runs/string/split_tt, split_ss, split_ff, on the leaf of 3e5fb43): vmid's worst bit-mean move at most 0.0015
mV at the far ends (ss, code 12), against the tenth's 12.2 mV at tt; the span of its bit means over the whole
pattern at most 0.0020 mV. The keepers' taps: vhi's or vlo's worst move at the string / far ends 13.7 / 16.3 mV at
tt, 13.8 / 16.1 at ss, 13.3 / 16.2 at ff, each under the tenth's.
- The keepers' string stays at the tenth. vhi's and vlo's source (R1 || (R2 + R3 + R4) = 1.41 kohm) is what the
  first aim needs: a ninth would move them 10 / 9 as far (about 15.3 / 17.9 mV at tt, the leaf's figures below
  scaled, the spine's 2.6 mV unscaled), over the aim. The leaf's figures came out 0.5 to 0.9 mV under the tenth's:
  the capacitors smooth the bit means' peaks over a bit or two, the settled level is the same.
- vmid's divider keeps the tenth's 1.45 kohm: reference mode (the nine pads on vmid through their keepers' gates)
  and the forwarded reference see the source they saw, and the reference bench's Thevenin (two 2.9 kohm) is now
  the leaf's own two resistors. Its current is not set by a move (it carries none in the data modes); a weaker
  divider would save up to 1.32 fJ a data bit against a slower reference mode. Not tried.
- The cost: 0.7 V x 241.4 uA = 169.0 uW at tt on the clock supply, an eighth to each data bit at 8 Gb/s: 2.64 fJ a
  data bit against the tenth's 1.32 (199.1 uA at ss, 298.2 uA at ff, static). The lane's energy a bit that it
  implies, the string's share alone: 28.45 - 1.32 + 2.64 = 29.77 fJ at tt (bench lane not run on this leaf); one
  string at an eightieth would give 37.69.

The decoupling: 1 pF on each tap (CD1, CD2, CD3, ideal, {1p*cap_scale}, the corners' +-15 %), in the leaf. What it
is for: what changes within a bit or a few (the keepers' switching, the transmit supply's ripple) no longer reaches
all nine lines and the reference unfiltered: without it each tap's time constant was near 65 ps (about 45 fF of
spine and drops on 1.4 kohm). With it, one keeper's taps' peak-to-peak within the bits at code 6 falls from 3.0 to
3.6 mV to 0.43 mV at tt and 0.54 at ss (bench block_tx_rstring, "Figures: one keeper" below). Why 1 pF and no more
(the leaf's R and C with the spine, computed from the netlist's values, no transistors): the taps' time constants
are 2.5 / 1.5 / 0.43 ns at tt (vhi and vlo together through R1 || R4, vmid, vhi against vlo; 3.3 / 2.0 / 0.57 at ss,
1.8 / 1.1 / 0.31 at ff). A code change (a step of the keepers' mean current) settles within 1 % in 11.2 ns at tt,
14.8 at ss, 8.1 at ff, where without the capacitors it took under 1 ns; a training holds each code far longer. A
64-bit run (8 ns) sees 96 % (tt) to 91 % (ss) of its settled step, and the runs start from the pattern's mean, which
the taps have reached by then: the bench's figures are the settled ones to about 0.1 mV. Ten times the capacitance
would put the time constants past the bench's runs, which then no longer show the settled move (the design failures
below). Reference mode settles through vmid's 1.45 kohm as before: bench block_tx_keeper with this leaf (one keeper,
transistors, tt, run folder /work/runs/string/keeper_tt) settles it in 12.0 ns (tx_keeper's text: 11.9 on the
tenth), with the runs' droop at code 0 -10.1 mV as there and vmid's move 0.0 mV at codes 0, 6, 12 (1.2 mV at code 0
on the tenth). The nine pads on vmid at once were not run (below).

Why in the leaf and not at the spine's string end in spice/tx_taps.sp: the capacitors sit with the string in the
clock's column either way; in the leaf every deck that carries a tx_rstring sees them, bench block_tx_rstring_shared
(which draws its own spine and takes the leaf, not tx_taps) and the benches of one slice, whose string of its own
stands for the group's.

Area: the kit has no capacitor; a MOS capacitor of 1 pF. The kit's nmos_lvt at l = 20 nm gives 0.052 fF of gate
capacitance a fin (an AC run of the model at 0.35 V, 0.044 to 0.057 over the taps' 0.29 to 0.41 V; gate leakage 0.04
pA a fin); 1 pF is about 19,200 fins, which on the kit's 27 nm fin pitch and 54 nm gate pitch take 28 um2 of fins,
about 55 um2 drawn (fin cuts, diffusion breaks, contacts and taps about double it). The three: about 170 um2. They
fit the clock's column: the floorplan's transmit stack leaves 9 um between tx_mux4 (to y = 18 um) and the
serialiser's last flops (from y = 27 um), 20 x 9 = 180 um2, in the clock's column as in every column, right above
the string (y = 8 to 12 um) and the taps' spine (y = 10 um).

## Why the tenth (the keepers' string, set before vmid had a divider of its own)
The specification's overview leaves "sharing the resistor string across bits" for later, and its blocks page gives
the string as shareable across bits later. Shared by a group (eight data lines and the forwarded clock), one string
feeds nine keepers, each a 150 kohm from its pad to a tap, so each keeper sees the tap's source resistance times
nine. With the first cut's string (a tap's source about 14 kohm) the nine keepers moved every tap by up to 99 mV
(table below). The division keeps the taps where they were (vmid = vdd/2, vhi and vlo 5/58 of vdd either side) and
divides each tap's source by the same factor. The string was chosen by two aims:
- the worst tap move under the nine keepers no larger than one keeper's move on the first cut's string, 18.7 mV
  (bench block_tx_rstring at ss, code 0), at the string and at the spine's far ends;
- the string's energy a data bit no more than the first cut's string in each lane plus the clock's own string at an
  eighth: 1.06 + 0.13 = 1.19 fJ (bench lane's energy_tx_str_fj and energy_txc_str_fj at tt, before this change).

| string | current at tt | fJ a data bit (an eighth of the string) | worst move at the string / at the far ends, tt | the same at ss | at ff |
|---|---|---|---|---|---|
| first cut, 24k / 5k / 5k / 24k | 12.07 uA | 0.13 (1.19 with a string in each lane) | 92.7 / 94.5 mV | 97.5 / 99.1 mV | 87.6 / 89.6 mV |
| a sixteenth, 1.5k / 312.5 / 312.5 / 1.5k | 193.1 uA | 2.11 | 9.2 / 12.3 mV | 9.4 / 11.8 mV | 9.1 / 12.6 mV |
| a tenth, 2.4k / 500 / 500 / 2.4k (kept) | 120.7 uA | 1.32 | 14.3 / 17.0 mV | 14.4 / 16.8 mV | 13.9 / 17.2 mV |
| an eighth with 4 pF on each tap (scratch) | 96.6 uA | 1.06 (and the capacitors' area) | 12.4 / 14.9 mV (code 0 only) | not run | not run |

No division meets both aims. An eighth of the first cut's resistance is the largest current that stays within the
energy aim (1.06 fJ), and a ninth would just meet it (1.19 fJ). But the move scales with the tap's source
resistance: the sixteenth's 9.1 to 9.4 mV at the string would be about 18.4 to 18.8 mV at an eighth and 16.4 to
16.7 at a ninth, and the spine adds 2.4 to 3.5 mV at the far ends. Both would miss the move aim at the far ends
(about 21 to 22 mV at an eighth, 19 to 20 at a ninth).
The move aim is the one the line feels (a tap's move is the level the keeper holds a long run at), while the
string's whole share is 4 % of the lane's 31.8 fJ at tt. So the move aim decides, and the string is the smallest
current that meets it with a margin: a tenth (predicted 14.7 / 17.8 mV at tt from the sixteenth's figures,
measured 14.3 / 17.0). It costs 0.13 fJ a data bit more than the strings in each lane did (1.32 against 1.19), and
0.79 fJ less than a sixteenth.

Why no tap capacitors then (the argument stands for the mean; this leaf's 1 pF a tap is for what changes within a
few bits, sized so that the bench still reads the settled move: "Why these values"). The keepers' current has a mean: with every line toggling the taps move nearly as far as
with every line in a run (a tenth at tt, code 0: 13.2 against 14.3 mV at the string; the string's mean current
over the whole pattern is 124.8 uA against 120.7 static, 4.1 uA more). A capacitor on the taps holds only what
changes faster than the string's R*C, and the mean is not such a change. The scratch run with an eighth and 4 pF on
each tap (transistors, bench block_tx_rstring_shared at tt on a copy of this tree whose leaf netlist had 3k / 625 /
625 / 3k and 4 pF * cap_scale on each tap; stopped after code 0) read smaller moves than the tenth without
capacitors: 12.4 / 14.9 mV in a run of ones, 8.3 / 11.2 mV toggling. The capacitors did not hold the move, though.
The string's mean current over the pattern rose by only 2.5 uA (99.0 against 96.6 uA static). Settled, it would
rise by about 4 uA, as the tenth's did (4.1 uA): the keepers' mean current is the same at any division, and it
comes out of R1 whatever R1 is. The three taps move together (all down at code 0), and their common mode charges
12 pF through R1 || R4 = 1.5 kohm, a time constant of about 18 ns. Over the bench's 32 ns pattern, started from the
static taps, such a step reaches about half its end on average (1 - (18/32)(1 - e^(-32/18)) = 0.53), as the 2.5 of
4 uA shows. A line that runs on sends its mean for good, and the taps go on to the whole mean move. The bench's
pattern is too short to show it, so the capacitors' figures flatter them. Not kept: a tap capacitor would have to be judged on a run many times
18 ns long, and it cannot take away a mean.

## Benches
- `blocks/tx_rstring/tx_rstring_tb_shared.sp` (block_tx_rstring_shared): one tx_rstring and nine tx_driver copies
  (tx_pulse, tx_drive, tx_keeper), the group's eight data lines and the clock's replica driver, all at one code,
  enref low. Each driver is fed as the lane feeds its neighbours: a kit inverter (INVx4) on the bench supply, driven
  by a PWL with 15 ps edges, into tx_driver's input a. The nine pads run on three copies of the 2 mm channel (columns
  3m, 3m+1, 3m+2 are lines a, d, b of channel m, so the clock's line, column 4, is the middle channel's d). Each line
  has a bump (150 fF) at each end and a receiver's 8 fF at the far end, as the lane's neighbours have. The string
  sits in the clock's column, and the taps reach the nine keepers on a spine of 80 um of M6 each way (20 um segments,
  0.2372 kohm and 3.523 fF each, both scaled by wire_scale, from the OpenROAD flow's asap7 platform figures) with
  the 8 um M2 drop to each keeper: spice/tx_taps.sp draws the same spine for the lane. The bits
  (benches/stim/tx_rstring_shared_lines.sp): each line sends 127 bits of PRBS7 of its own phase (line j is the
  sequence from all ones shifted by 14*j bits), then all nine together send 64 ones and 64 zeros at 8 Gb/s. At
  codes 0, 12 and 6 the bench takes the taps' static levels from an operating point with every input at a = 1,
  then runs the transient. For each of the three cases (prbs: bits 0..126, every line toggling; ones: 127..190;
  zeros: 191..254) it prints each tap's largest bit-mean move from its static level, at the string
  (dev_T_C_mv_cK) and at the spine's far ends (devfar_T_C_mv_cK, the larger of columns 0 and 8), and the largest
  bit-mean current each tap gives (ik_T_C_ua_cK: vhi R1 - R2, vlo R3 - R4, vmid R5 - R6). It also prints the
  string's static and mean currents (R1's plus R5's) and, for vmid, the reference: its worst move over the three
  cases at the string and at the far ends (vmid_worst_mv_cK, vmidfar_worst_mv_cK) and the span of its bit means
  over the whole pattern, highest less lowest (vmid_span_mv_cK, vmidfar_span_mv_cK).
  tests/test_rstring_shared.py reads the nine lines' bits back from the stimulus. It also runs the deck's own
  measurement in ngspice on a known answer (PWL taps on the leaf's own resistors, read from the leaf's netlist
  that the build writes, with the taps' currents and static levels solved from them, so the test follows the leaf;
  both orders at the far ends and for vmid's span) and on a circuit without a node it reads, which must fail.
- `blocks/tx_rstring/tx_rstring_tb_taps.sp` (block_tx_rstring): one string under one keeper, in the slice
  (spice/tx_slice.sp, through its mux, the slice's taps on a string of the bench's own), on the channel with its
  neighbours at rest. It sends 127 bits of PRBS7, 64 ones and 64 zeros. The bench takes operating points with every
  input held static (a = 1 and a = 0 at codes 6, 0 and 12), then transients at codes 6, 0 and 12. It prints the
  current each tap gives (read from the string's own resistors), each tap's bit-mean move from rest and each tap's
  peak-to-peak, a's edges included (pp_hi, pp_lo, pp_mid).

## Figures: this leaf (the keepers' string, vmid's divider, 1 pF on each tap)
Bench block_tx_rstring_shared, transistors (the leaves' schematic netlists), `signoff sim signoff/halswing.toml
block_tx_rstring_shared --corner c --out /work/runs/string/split_c`, on the leaf of 3e5fb43 with the bench as
committed there; one ngspice thread, about 17 minutes a corner. Each cell gives the largest bit-mean move of any tap
from its static level, in mV, signed, with the tap that moved most; the last column vmid's own.

| corner | case | code | at the string | far ends | vmid at the string / far ends |
|---|---|---|---|---|---|
| tt | ones | 0 | -13.7 (vhi) | -16.3 (vhi) | +0.0001 / +0.0003 |
| tt | ones | 12 | +9.3 (vlo) | +10.6 (vhi) | +0.0001 / +0.0004 |
| tt | ones | 6 | -2.9 (vhi) | -3.4 (vhi) | +0.0001 / +0.0003 |
| tt | zeros | 0 | -13.3 (vhi) | -13.8 (vhi) | -0.0003 / -0.0007 |
| tt | zeros | 12 | +10.9 (vlo) | +12.9 (vlo) | -0.0003 / -0.0006 |
| tt | zeros | 6 | -2.8 (vhi) | -3.1 (vhi) | -0.0002 / -0.0006 |
| tt | toggling | 0 | -11.4 (vhi) | -14.8 (vhi) | -0.0002 / -0.0006 |
| tt | toggling | 12 | +9.8 (vlo) | +12.0 (vlo) | -0.0002 / -0.0005 |
| tt | toggling | 6 | -2.2 (vhi) | -3.4 (vhi) | -0.0002 / -0.0004 |
| ss | ones | 0 | -13.8 (vhi) | -16.1 (vhi) | -0.0006 / -0.0007 |
| ss | ones | 12 | +7.7 (vlo) | +8.1 (vlo) | +0.0013 / +0.0015 |
| ss | ones | 6 | -4.0 (vhi) | -4.6 (vhi) | +0.0001 / +0.0003 |
| ss | zeros | 0 | -13.6 (vhi) | -14.2 (vhi) | -0.0011 / -0.0012 |
| ss | zeros | 12 | +9.4 (vlo) | +11.1 (vlo) | +0.0011 / +0.0015 |
| ss | zeros | 6 | -3.9 (vhi) | -4.3 (vhi) | -0.0002 / -0.0006 |
| ss | toggling | 0 | -11.7 (vhi) | -14.6 (vhi) | -0.0007 / -0.0011 |
| ss | toggling | 12 | +8.0 (vlo) | +9.9 (vlo) | +0.0007 / +0.0010 |
| ss | toggling | 6 | -3.2 (vhi) | -4.4 (vhi) | -0.0001 / -0.0005 |
| ff | ones | 0 | -13.3 (vhi) | -16.2 (vhi) | +0.0002 / +0.0003 |
| ff | ones | 12 | +10.4 (vhi) | +12.5 (vhi) | +0.0002 / +0.0003 |
| ff | ones | 6 | -1.8 (vhi) | -2.4 (vhi) | +0.0001 / +0.0002 |
| ff | zeros | 0 | -12.4 (vhi) | -13.0 (vhi) | -0.0004 / -0.0008 |
| ff | zeros | 12 | +11.0 (vlo) | +13.5 (vlo) | -0.0004 / -0.0007 |
| ff | zeros | 6 | -1.8 (vhi) | -2.0 (vhi) | -0.0003 / -0.0006 |
| ff | toggling | 0 | -11.3 (vhi) | -15.1 (vhi) | -0.0003 / -0.0006 |
| ff | toggling | 12 | +10.5 (vlo) | +13.3 (vlo) | -0.0003 / -0.0005 |
| ff | toggling | 6 | -1.4 (vhi) | -2.5 (vhi) | -0.0002 / -0.0005 |

Worst over every case and code, at the string / at the far ends, in mV (the tenth's in brackets):
- vhi or vlo: 13.7 / 16.3 at tt (14.3 / 17.0), 13.8 / 16.1 at ss (14.4 / 16.8), 13.3 / 16.2 at ff (13.9 / 17.2),
  each vhi at code 0, every line in a run of ones. With every wire load doubled (`--at wire_scale=2`, ff, run
  folder /work/runs/string/split_ff_w2): 13.0 / 19.8 mV (vhi, code 0, every line toggling; the tenth's 13.8 / 20.6), vmid at most 0.0013 mV at the far ends.
- vmid: at most 0.0013 / 0.0015 mV (ss, code 12; tt 0.0003 / 0.0007, ff 0.0004 / 0.0008), where the tenth moved it
  by 12.2 mV at tt (run folder /work/runs/string/base10_tt). The span of vmid's bit means over the whole pattern
  (vmid_span_mv, vmidfar_span_mv) at most 0.0014 / 0.0020 mV (ss, code 12): a few microvolts. The bench does not
  couple the spine's three wires to each other, which a layout would (not modelled).
- With every line in a run of zeros at code 0 vhi now moves 12.4 to 13.6 mV, where on the tenth it moved 9.6 to
  10.6: the zeros follow the ones at once, and the capacitors carry the ones' move into the zeros' first bits
  (time constant 2.5 ns at tt); the worst of the pattern stays the ones'.
- The keepers' current (bit means read at the string's resistors, which the capacitors smooth): at code 0 up to
  9.8 / 8.1 / 11.2 uA from vhi at tt / ss / ff (every line in a run of ones), at code 12 up to 7.8 / 6.5 / 9.2 uA
  into vlo (a run of zeros). The string's current, static: 241.4 / 199.1 / 298.2 uA at tt / ss / ff (the keepers'
  string and vmid's divider alike); its mean over the pattern 245.3 / 238.5 / 242.1 uA at tt, 202.6 / 197.1 /
  200.0 at ss and 302.7 / 294.3 / 298.7 at ff, at codes 0 / 12 / 6.

## Figures: the string shared by nine keepers (the keepers' string alone, before vmid's divider)
Bench block_tx_rstring_shared, transistors, `signoff sim ... --corner c`, one ngspice thread, about 12 to 16 minutes a
corner. "First cut" is the first cut's string (24k / 5k / 5k / 24k), run on the tree of f860f35; "a sixteenth" is
the string divided by 16, run on the tree of 905c970; "a tenth" is this leaf, run on this branch's tree before its
first commit (the leaf and the bench as committed; run folders shared10-tt, shared10-ss, shared10-ff). Each cell
gives the largest bit-mean move of any tap from its static level, in mV, signed, with the tap that moved most
(where two taps tie to 0.1 mV, the first of vhi, vmid, vlo).

| corner | case | code | first cut: at the string | far ends | a sixteenth: at the string | far ends | a tenth: at the string | far ends |
|---|---|---|---|---|---|---|---|---|
| tt | ones | 0 | -92.7 (vhi) | -94.5 (vhi) | -9.2 (vhi) | -12.3 (vhi) | -14.3 (vhi) | -17.0 (vhi) |
| tt | ones | 12 | +63.4 (vlo) | +64.4 (vlo) | +5.3 (vhi) | +6.9 (vhi) | +8.4 (vhi) | +9.8 (vhi) |
| tt | ones | 6 | -19.6 (vhi) | -20.0 (vhi) | -2.2 (vhi) | -3.2 (vhi) | -3.1 (vhi) | -4.1 (vhi) |
| tt | zeros | 0 | -86.2 (vhi) | -87.6 (vhi) | -5.6 (vmid) | -6.4 (vhi) | -9.6 (vhi) | -10.7 (vhi) |
| tt | zeros | 12 | +77.8 (vlo) | +79.3 (vlo) | +7.6 (vlo) | +9.9 (vlo) | +11.5 (vlo) | +13.7 (vlo) |
| tt | zeros | 6 | -19.2 (vhi) | -19.5 (vhi) | -0.7 (vhi) | -1.2 (vhi) | -1.7 (vhi) | -2.2 (vhi) |
| tt | toggling | 0 | -82.9 (vhi) | -84.6 (vhi) | -8.7 (vhi) | -11.8 (vhi) | -13.2 (vhi) | -16.2 (vhi) |
| tt | toggling | 12 | +70.4 (vlo) | +72.2 (vlo) | +7.1 (vlo) | +9.6 (vlo) | +10.9 (vlo) | +13.1 (vlo) |
| tt | toggling | 6 | -17.6 (vhi) | -18.3 (vhi) | -2.0 (vhi) | -3.0 (vhi) | -2.9 (vhi) | -3.9 (vhi) |
| ss | ones | 0 | -97.5 (vhi) | -99.1 (vhi) | -9.4 (vhi) | -11.8 (vhi) | -14.4 (vhi) | -16.8 (vhi) |
| ss | ones | 12 | +52.2 (vlo) | +53.1 (vlo) | +3.9 (vhi) | +4.8 (vhi) | +6.3 (vmid) | +7.1 (vhi) |
| ss | ones | 6 | -30.4 (vhi) | -30.9 (vhi) | -2.8 (vhi) | -3.9 (vhi) | -4.3 (vhi) | -5.2 (vhi) |
| ss | zeros | 0 | -92.8 (vhi) | -94.2 (vhi) | -6.2 (vhi) | -7.2 (vhi) | -10.6 (vhi) | -11.8 (vhi) |
| ss | zeros | 12 | +64.4 (vlo) | +65.7 (vlo) | +6.7 (vlo) | +8.6 (vlo) | +9.9 (vlo) | +11.8 (vlo) |
| ss | zeros | 6 | -30.0 (vhi) | -30.5 (vhi) | -1.6 (vhi) | -2.2 (vhi) | -3.1 (vhi) | -3.7 (vhi) |
| ss | toggling | 0 | -89.3 (vhi) | -90.8 (vhi) | -8.7 (vhi) | -11.3 (vhi) | -13.3 (vhi) | -15.9 (vhi) |
| ss | toggling | 12 | +57.3 (vlo) | +58.8 (vlo) | +6.0 (vlo) | +8.0 (vlo) | +9.1 (vlo) | +11.0 (vlo) |
| ss | toggling | 6 | -27.7 (vhi) | -28.5 (vhi) | -2.6 (vhi) | -3.6 (vhi) | -3.9 (vhi) | -4.9 (vhi) |
| ff | ones | 0 | -87.6 (vhi) | -89.6 (vhi) | -9.1 (vhi) | -12.6 (vhi) | -13.9 (vhi) | -17.2 (vhi) |
| ff | ones | 12 | +63.7 (vlo) | +64.8 (vlo) | +6.4 (vhi) | +8.6 (vhi) | +9.8 (vhi) | +11.9 (vhi) |
| ff | ones | 6 | -11.9 (vhi) | -12.2 (vhi) | -1.6 (vhi) | -2.5 (vhi) | -2.2 (vhi) | -3.1 (vhi) |
| ff | zeros | 0 | -78.8 (vhi) | -80.3 (vhi) | -5.0 (vmid) | -6.7 (vlo) | -8.7 (vmid) | -9.6 (vlo) |
| ff | zeros | 12 | +78.1 (vlo) | +79.8 (vlo) | +7.9 (vlo) | +10.8 (vlo) | +11.9 (vlo) | +14.5 (vlo) |
| ff | zeros | 6 | -11.8 (vhi) | -12.1 (vhi) | +0.8 (vlo) | +1.5 (vlo) | +0.8 (vlo) | +1.4 (vlo) |
| ff | toggling | 0 | -79.5 (vhi) | -81.3 (vhi) | -8.6 (vhi) | -12.1 (vhi) | -13.2 (vhi) | -16.5 (vhi) |
| ff | toggling | 12 | +72.7 (vlo) | +75.0 (vlo) | +7.4 (vlo) | +10.6 (vlo) | +11.5 (vlo) | +14.4 (vlo) |
| ff | toggling | 6 | -11.1 (vhi) | -11.8 (vhi) | -1.5 (vhi) | -2.5 (vhi) | -2.1 (vhi) | -3.0 (vhi) |

Worst over every case and code, at the string / at the far ends, in mV:
- First cut: 92.7 / 94.5 at tt, 97.5 / 99.1 at ss, 87.6 / 89.6 at ff.
- A sixteenth: 9.2 / 12.3 at tt, 9.4 / 11.8 at ss, 9.1 / 12.6 at ff; with every wire load doubled (`--at
  wire_scale=2`: the spine's resistance and capacitance too) 9.4 / 14.7 at ss, 9.0 / 16.2 at ff.
- A tenth: 14.3 / 17.0 at tt, 14.4 / 16.8 at ss, 13.9 / 17.2 at ff. With every wire load doubled (run folders
  shared10-tt-w2, shared10-ss-w2, shared10-ff-w2): 14.2 / 19.8 at tt, 14.3 / 19.5 at ss, 13.8 / 20.6 at ff (vhi,
  code 0, every line in a run of ones), the far ends over the 18.7 mV aim. The spine's share at the far ends
  doubles with its resistance (2.4 to 3.3 mV at wire scale 1, 5.2 to 6.8 at 2). A spine of twice the width would
  halve it, about 17 mV at the far ends with doubled wires. Not tried.

The keepers pull the string as a whole: at code 0 they draw from vhi (a tenth: up to 10.6 / 8.7 / 12.2 uA in all, bit mean, at
tt / ss / ff, every line in a run of ones), at code 12 they push into vlo (up to 8.6 / 7.1 / 10.4 uA, every line in a run of zeros). The
string's current, static: 120.7 / 99.3 / 149.1 uA at tt / ss / ff; its mean over the pattern 124.8 / 117.5 / 121.4 uA
at tt, 103.1 / 97.1 / 100.3 at ss and 153.8 / 144.9 / 149.6 at ff, at codes 0 / 12 / 6.

## Figures: the lane with the group's one string
Bench lane (`signoff sim signoff/halswing.toml lane --corner c --at wire_scale=w`, transistors for the lane, the
model for the training's codes), on the tree of 686206c (the string at a tenth, the lane's nine keepers, with the
data's matched buffer rx_databuf), against the CI form of .ci/run on a clean clone of e898443 (a string in each
slice, the first cut's values; main's datasheet). Run folders /work/runs/s3/lane-* of this machine, 2026-12-22, each
place run once. Each cell: e898443 / here.

| figure | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| bit_errors (of 383) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| rx_swing_mv | 106.7 / 106.7 | 90.02 / 90.02 | 159.1 / 159.0 | 102.5 / 102.5 | 97.17 / 97.17 | 159.9 / 159.9 |
| eye_width_ui (flop input) | 0.9128 / 0.8988 | 0.7891 / 0.7892 | 0.925 / 0.9327 | 0.9213 / 0.9213 | 0.7069 / 0.7068 | 0.8918 / 0.8918 |
| energy_pj_per_bit | 0.02837 / 0.02845 | 0.02686 / 0.02697 | 0.03073 / 0.03084 | 0.03566 / 0.03579 | 0.03474 / 0.03484 | 0.03758 / 0.03775 |
| energy_prbs_pj_per_bit | 0.03475 / 0.03483 | 0.03282 / 0.03292 | 0.03757 / 0.03768 | 0.04345 / 0.04358 | 0.04213 / 0.04224 | 0.0458 / 0.04597 |
| the string's share, fJ a data bit | 1.057 + 0.1325 / 1.323 | | | 1.06 + 0.1329 / 1.326 | | |
| model_width_err_pct | 4.258 / 5.151 | 10.06 / 10.16 | 2.893 / 2.136 | 2.733 / 2.623 | 26.54 / 26.75 | 2.851 / 2.764 |
| model_height_err_bump_pct | 7.127 / 6.009 | 0.3751 / 0.4335 | 0.3472 / 1.396 | 0.05218 / 0.1197 | 3.929 / 3.924 | 5.075 / 5.088 |
| ck_flop_after_ps | 50.21 / 48.97 | 41.06 / 41.07 | 53.07 / 53.39 | 53.4 / 53.39 | 49.81 / 49.81 | 52.23 / 52.22 |
| ck_flop_before_ps | 59.17 / 58.67 | 51.45 / 51.45 | 60.68 / 61.28 | 56.71 / 56.72 | 37.02 / 37.01 | 58.31 / 58.31 |
| ckb_flop_after_ps | 56.43 / 55.31 | 52.08 / 52.08 | 56.38 / 56.66 | 52.78 / 52.78 | 41.34 / 41.34 | 53 / 53.01 |
| ckb_flop_before_ps | 53.46 / 52.91 | 42.99 / 43 | 55.8 / 56.47 | 56.38 / 56.38 | 46.7 / 46.7 | 55.12 / 55.11 |
| cpu_lane_segment0_s | 368.7 / 414.4 | 332.8 / 374.2 | 413.3 / 449.3 | 360.4 / 399.3 | 301.5 / 348.4 | 402.4 / 442.7 |
| cpu_lane_s_per_bit (CPU-s a checked bit) | 0.9625 / 1.082 | 0.8691 / 0.9769 | 1.079 / 1.173 | 0.9411 / 1.042 | 0.7873 / 0.9097 | 1.051 / 1.156 |

- Every lane row is met at the six places. The model's width agreement at ss with doubled wires (26.75 %) is not a
  row there (row model_width_agree is held at tt, ss and ff), as it was not before (26.54 %).
- The string's share (energy_taps_str_fj at tt, the meter in tx_taps' tx_rstring on the clock supply, an eighth
  of it a data bit, as the energy row counts the clock supply): 1.323 fJ a data bit at tt (1.326 with doubled
  wires), against 1.057 + 0.133 = 1.190 for the data's and the clock's own strings. An eighth and not a ninth each
  with the clock's ninth in the clock's eighth: the two give the same total (1/9 + 1/72 = 1/8). Putting the string
  on the clock supply, where it sits, lets the energy row's own formula count it, with no share of its own to keep.
  The whole energy a bit rises by 0.08 fJ at tt (28.45 against 28.37): the string's 0.13 and the lane's four
  neighbours and three more lines, on their own supply, loading the taps. The row's limit is 500 fJ.
- The CPU: the lane's transient takes 36 to 47 CPU-s more a run (9 to 16 % a checked bit: 0.96 to 1.08 s at tt).
  The three more tx_driver copies and the third copy of the channel cost that; the taps' spine itself is 24
  resistors. The sign-off runs six lanes, so it takes about 4 CPU-minutes more. Not tried: a shorter line for the
  three more copies, which block_tx_rstring_shared would first have to show draws the same current from the taps.
- The codes: the training on the model kept other codes than e898443's at tt (the eye width 0.899 against 0.913
  UI), from block simulations whose fits moved by fractions of a millivolt with the new string in each line copy.
  The rows' figures at ss and at the three corners with doubled wires are e898443's to 0.5 % or better.
- ff: the training on the model kept group 0's data and clock at tx 7 (the data line's rx 6, its clock's rx 6) and
  group 1's clock at tx 5 / rx 5 after its second clock sweep (window 0 to 10 there; the transistor lane runs
  group 0 alone, so group 1's clock code is the model's alone). The lane had no error (eye 0.933 UI).
- The first run of this change, on the tree before rx_databuf (string2's branch, 2026-12-22): every row met at tt,
  ss and the three corners with doubled wires, but at ff all 383 bits in error: the training on the model at ff
  left group 0's clock untrained (tx_fail [16]: CTX read errors at every clock code with the group's data at
  their DTX1 codes, where line 0 kept tx 6 of a window 6 to 7), and CKC moved the clock to tx 9, where the ck
  flop sampled 1.1 ps before the data's next crossing. Scratch trainings on that run's parameters: with the former
  crosstalk responses (at most 0.018 mV apart of 8.2 to 8.7 mV) the training passed. The training at ff sits on a
  knife edge (the data's transmitter windows at ff one or two codes wide, a window of two keeping the code nearer
  6): the tree with rx_databuf moved it back to a pass, but the edge is the training's and stays; it is not fixed
  here.

## Figures: one keeper (bench block_tx_rstring)
Bench block_tx_rstring with this leaf (transistors, the leaf of 3e5fb43 and the bench as committed with it, run
folders /work/runs/string/taps_tt, taps_ss, taps_ff; each under 8 minutes), tt / ss / ff; the tenth's figures
(without vmid's divider and the capacitors, run folders taps10-*) in brackets. At rest (code 6, inputs static) the
string draws 241.4 / 199.4 / 298.2 uA, vhi - vmid = 60.3 / 57.4 / 63.4 mV, vmid - vlo = 60.3 / 57.3 / 63.4 mV,
vmid - vdd/2 = 0.000 / 0.000 / 0.000 mV (0.00 / 0.09 / -0.00: vmid no longer feels the keepers' leakage at ss), and
the keeper draws at most 2.3 / 77 / 0.5 nA. Under PRBS7, 64 ones and 64 zeros (bit means): at code 0 the keeper
draws up to 1.17 / 0.97 / 1.34 uA from vhi (read at the string's resistors, which the capacitors smooth; 1.41 /
1.10 / 1.64), which moves by 1.63 / 1.67 / 1.60 mV (2.02 / 1.94 / 1.98). At code 12 vlo moves by 1.30 / 1.15 /
1.33 mV (1.64 / 1.42 / 1.69). At code 6 a tap moves at most 0.36 / 0.49 / 0.23 mV (0.63 / 0.72 / 0.50). vmid
moves at most 0.0001 mV at every code. Within the bits (a's edges included), each tap's peak-to-peak at code 6 is
0.43 / 0.54 / 0.34 mV, where on the tenth it was 3.0 to 3.6 mV: the capacitors hold what the keeper's switching
puts on the taps; vmid's peak-to-peak is 0.0002 mV at most.

## Design failures met
- One string shared by the group's nine keepers, at the first cut's values, moved its taps by up to 99 mV. Cause: a
  tap's 14 kohm against nine keepers, whose current has a mean. Fix: every resistor divided (by 16 first, then by
  10 as the least division that meets the move aim at the far ends; above, and docs/failures.md).
- A sixteenth, kept as the string of each lane before the lane carried one string a group, would have cost every
  lane 16 times its string's energy (16.9 fJ a bit). Fix: the lane carries the group's one string (spice/tx_taps.sp
  in halswing_slice), and the energy counts an eighth of it a data bit.
- Tap capacitors looked as though they held the move (an eighth with 4 pF: 14.9 mV at the far ends), but only because
  the bench's pattern is shorter than the taps' common-mode time constant (about 18 ns). Not kept (above).
- Bench lane at ff with the group's string, on the tree before rx_databuf: all 383 bits in error, because the
  training on the model at ff left group 0's clock untrained, on a knife edge of the fitted crosstalk (0.02 mV);
  at that run's former codes the transistors passed. On the tree with rx_databuf the training at ff passes and the
  lane has no error (above); the knife edge is the training's and stays open (docs/failures.md).
- vmid, now the group's forwarded reference, moved by up to 12.2 mV on the tenth's string (tt, code 0), against an
  aim of 2 mV. Cause: on the string vmid sits between vhi and vlo, 1.2 kohm from each, and the keepers' current
  has a mean, which no capacitor holds. One string at the first cut divided by 80 met it (1.55 mV, scratch run at
  tt) at 10.56 fJ a data bit. Fix: vmid on a divider of its own (2.9k / 2.9k), 2.64 fJ in all; vmid's move at most
  0.0015 mV at tt, ss and ff ("Why these values").
- Decoupling whose time constant passes the bench's 8 ns runs would show less than the settled move (the eighth
  with 4 pF above). Fix: 1 pF a tap, time constants 2.5 ns at tt and 3.3 ns at ss, the runs 91 to 96 % settled.

## Not run
- This leaf in bench lane (the main developer's: the lane's energy a bit is 29.77 fJ by the string's share alone,
  not measured), in block_tx_keeper at ss and ff, in reference mode with nine pads on vmid at once, or in the
  block benches of one slice other than block_tx_rstring and block_tx_keeper (tt); block_tx_rstring_shared with
  doubled wires at tt and ss; the forwarded reference's trace and low pass on vmid (the main developer's: CD2
  then carries the trace too).
- One string with decoupling at a quarter, a half and the first cut's values: their figures above are the tenth's
  scaled; the eightieth ran at tt through code 0 only (stopped there to free the machine).
- block_tx_rstring_shared at any corner with the lines at different codes, with a clock line that toggles 1010 (here it sends PRBS7 like the data
  lines), or with mismatch.
- The eighth with tap capacitors at ss and ff, at codes 12 and 6, or on a pattern long enough for its taps to
  settle.
- The block benches of one slice at ss and ff, but block_tx_keeper (tt, ss and ff, tx_keeper's text). (Bench
  model, bench rx_trim and bench tx_trim did run with this leaf at tt, ss and ff, in the CI form of .ci/run on a
  clean clone of 3a102ff: every row met, stat_eye_width 0.712 / 0.362 / 0.785 UI, tx_trim 184.1 / 174.9 / 188.7 mV
  up and 205.9 / 199.6 / 198.3 mV down.) block_tx_mux4, block_tx_mux4_replica and block_tx_pulse ran at tt only (their decks now give the slice its
  own string): y's delay 26.3 / 26.8 ps, the replica's 24.2 / 26.4 ps, pg's pulses 71.1 ps and the bump's 100.9 mV
  peak-to-peak, as their leaves' texts give them to 0.1. block_tx_drive ran at tt too: its levels at codes 0 to 12 (-205.4 to
  +184.9 mV from vdd/2) within 0.1 mV of its text's.
- The make targets starts and fits (every start and fit at 24 places): the lane's transmit start is now one
  operating point of the nine transmitters on one string (it was three parts); at tt, ss and ff it converged.
