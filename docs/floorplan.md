# The slice's floorplan, and its wire loads

ASAP7 has no layout for analog blocks, so halswing's layout step is its wire loads: each estimated from where the
blocks sit on this floorplan, then all of them doubled (wire_scale = 2) for the rows `*_wire2x`. The floorplan is
data in `halswing/floorplan.py`; `scripts/floorplan.py docs/floorplan.png` draws it; each level of `spice/` writes
its nets' loads with the length, layer and figure in its comment; `tests/test_floorplan.py` holds every wire
capacitor of the levels to length x figure, checks that every net joining two or more blocks inside a level carries
one, and reads the kit's figures back from the flow's platform files.

![floorplan](floorplan.png)

Drawn by `scripts/floorplan.py docs/floorplan.png` from `halswing/floorplan.py` on the tree of the commit that put
the group's one string and its taps' spine in the TX side (the floorplan's data, no simulation).

## The kit's figures
Capacitance per micrometre of each routing layer, from the OpenROAD flow's asap7 platform, `setRC.tcl`
(`set_layer_rc -layer Mx ... -capacitance`, its correlation result, in the platform's liberty units, fF/um):

| layer | direction | fF/um |
|---|---|---|
| M2 | horizontal | 0.1845 |
| M3 | vertical | 0.1540 |
| M4 | horizontal | 0.1894 |
| M5 | vertical | 0.1716 |
| M6 | horizontal | 0.1761 |
| M7 | vertical | 0.1470 |

M1's figure in that file is a placeholder (1e-10, "fixed up from -4.8e-02"), so no wire of the floorplan runs on M1.
Directions are the technology LEF's of the same platform. One figure per layer is the file's whole-wire estimate
(ground and neighbours together); no coupling to a particular neighbour wire is modelled inside the slice.

## Bumps and the group
- Micro-bumps on a 40 um pitch in two staggered rows, so the lanes sit on a 20 um pitch along the die edge.
- A group is eight data lanes and their forwarded clock: nine columns of 20 um, the clock's column in the middle
  with four data lanes on each side. Even columns (the clock's among them) have their bump in the near row (centre
  12 um from the leaves' first pin), odd columns in the far row (30 um). The data lane that the lane benches
  simulate sits in column 0, the group's far column, whose clock pins are the clock spine's far tap and whose keeper
  is the taps' spine's far tap; it keeps a far-row lane's pad wires (tx_driver's pad, rx_slice's rxpad: the longer
  ones, 30 um of M5; column 0's own bump is in the near row, 12 um), so that the lane simulated carries the far
  column and the long pad together, the worse of each.
  The clock's receiver pad is 12 um. tx_driver is one level for the data and the clock, so the clock's replica
  driver carries the data's 30 um pad wire too and stays its replica.
- The group's forwarded reference has a bump of its own in the bump field's third row (48 um from the leaves' first
  pin), under the clock's column: on the TX chiplet its pad wire (48 um of M5, 8.2 fF and 926 ohm) runs from the
  group string's vmid in the clock column; on the RX chiplet from the bump to rx_vref's low pass (10 kohm, 1 pF),
  whose output vref runs along the group under the clock spine (160 um of M4, 30.3 fF) to the nine receivers. The
  rows behind the two signal rows hold the supply bumps; one site there is the group's reference. Between the
  chiplets its trace is shielded by a ground line on each side (the bench's hs_refline).
- Each column stacks its lane's leaves inward from the bump field in signal order. TX: tx_driver (tx_drive,
  tx_pulse, tx_keeper), tx_rstring (the clock's column alone: one string for the group), tx_mux4, then 15 um inward
  the serialiser's last flops. RX: rx_amp,
  rx_restore, the matched buffer rx_databuf, the two rx_saff side by side, the two rx_demux2, then 15 um inward the
  deserialiser. The clock's RX column: rx_amp, rx_restore, rx_clkbuf, rx_div2.

## Supply bumps and decoupling
- The group's supply bumps, on each chiplet: the two rows behind the signal rows hold nine sites over the group's
  180 um; one is the forwarded reference's, the other eight are vddd 3, vddc 2, vss 3 (halswing/floorplan.py,
  SUPPLY_BUMPS).
- On-die decoupling, on each chiplet for the group: the kit's DECAPx10_ASAP7_75t_R (1.188 x 0.27 um in the kit's LEF;
  3.956 fF with 258.6 ohm in series at 1 GHz, an AC run of its netlist at tt: `python3 scripts/decap.py`), 12.33
  fF/um^2 of cells, on the bump field (72 x 180 um less a 15 x 15 um keep-out under each of its 18 bumps: 8910 um^2;
  the cells use M1 and M2 only, under the pad wires and the bumps' straps) and on the strip between the leaves and
  the (de)serialiser's flops (9 um over the nine columns: 1620 um^2), 90 % filled, half on each supply: 58.4 pF on
  vddd and on vddc. The lane's supply networks take these (Notes: each chiplet on its own supply, and the ripple lane; the network is the bench's,
  benches/lib/supply.sp).

## The wires
- Local wires between leaves of one column: M2 along x, M3 along y, a few micrometres each (the levels' comments give
  each).
- The pads: M5, from the bump's centre down to the driver's output or the amplifier's input.
- The receive side's clock spine: six nets (ck, ckb from rx_clkbuf; ck2, ck2b, ck2q, ck2qb from rx_div2), each
  160 um of M6 along the edge over the flop row, 80 um each way from the clock's column: 28.2 fF each. Drawn as
  rx_spine (in spice/halswing_slice.sp), a ladder of 20 um segments from column to column: each segment 237.2 ohm
  (20 um x the kit's M6 resistance, 0.011862 kohm/um, setRC.tcl, set_layer_rc M6 -resistance) x wire_scale, the taps'
  spine's rule (metal: no res_scale), and half its 3.523 fF at each of its two columns' nodes (the end columns 1.761
  fF, the root and the others 3.523 fF), x cap_scale x wire_scale. Each lane's flops and demuxes sit under the spine
  at their own column's node and reach it through via stacks (no length counted): the slice's own bit (rx_slice) at
  column 0, the seven others' clock pins (rx_clkload1) at columns 1, 2, 3, 5, 6, 7, 8. The block simulations' clock
  copies lump each net's 28.183 fF at the root (floorplan.load of halswing_slice's net gives it so). Its delays and
  skew: "Receiver clock and flop leaves: notes", section "The group's clock spine and its skew".
- The matched buffer: rx_databuf drives the flops' d over its 10 um of M2, with no wire replica outside the leaf;
  inside it, 40 um of M6 (two of the clock spine's 20 um segments, with their resistance) between its output stage
  and d put the clock spine's delay into the data's path. It
  was an rx_clkbuf with a replica of one spine on d (160 um of M6 folded in the lane's column, 28.2 fF); rx_databuf,
  that cell's chain A at a half, holds its load replica inside the leaf: 7.5 fF for half the spine's wire (a
  capacitor that scales as the wires do) and gate-only devices for the pins, so that d's edges follow the buffer
  before's over corners and with doubled wires (blocks/rx_databuf/README.md).
- The TX phase tree: each lane's four phases come down 15 um of M3 from the group's phase spine; the spine's own
  share is not in the slice's levels (it is the phase generator's load, outside the slice).
- Static nets of the group inside halswing_slice: iref (the bias) and enref (the reference mode), 20 um of M4 each.
- The taps' spine (spice/tx_taps.sp, in halswing_slice): the group's one tx_rstring sits in the clock's column and
  its three taps run along the group on M6, 80 um each way, 20 um a column (0.2372 kohm and 3.523 fF a segment, the
  kit's M6 resistance and capacitance), to each column's keeper through its 8 um M2 drop (tx_slice's and tx_clock's
  vhi, vmid, vlo). The data lane simulated is column 0 (its far end); the lane bench's other seven drivers sit on
  the other columns (the data line's neighbour a at column 1). Its resistance, the clock spine's and rx_databuf's 30
  um of M6 are the wire resistances in the levels: the taps' spine carries nine keepers' currents, the clock spine
  and its replica set the clock's delay to each column and the data's to its flops.

Every net inside a leaf carries at least 0.15 fF (the leaves' own capacitors, scaled by wire_scale like the wires).

## Energy by block, and what the wires cost
Bench lane meters each block's supply at tt (a 0 V source in each leaf instance's supply, halswing/lane.py,
meter_level_text; the blocks' energies must add up to the two supplies' within 1 %) and prints energy_BLOCK_fj, the
clock path's blocks counted an eighth (eight bits a clock), as in the energy row. Figures of the release check
(`signoff run -j 32 --release`) on a clean clone of f848e37, bench lane at tt on the floorplan's loads (transistors,
fJ a bit, 383 checked bits; the energy by block of the datasheet, summed here by leaf; the keepers and the clock
load rx_clkload7 draw under 0.0001 fJ and are left out). That run had a string in each lane (the data's and the
clock's own); the group's one string in its place is blocks/tx_rstring/README.md's (bench lane prints its share as
energy_taps_str_fj):

| block | wires as estimated | wires doubled |
|---|---|---|
| tx_drive (data) | 7.12 | 7.86 |
| tx_pulse (data) | 2.50 | 2.94 |
| tx_rstring (data) | 1.06 | 1.06 |
| tx_mux4 (data) | 0.68 | 0.95 |
| the clock's tx_drive, tx_pulse, tx_mux4, tx_rstring (/ 8) | 3.84 | 4.30 |
| rx_amp (data) | 4.15 | 4.15 |
| rx_clkbuf, the data's matched buffer | 5.06 | 7.72 |
| rx_restore, two rx_saff, two rx_demux2 (data) | 1.55 | 2.43 |
| the clock's rx_clkbuf (/ 8) | 2.86 | 4.73 |
| rx_div2 (/ 8) | 2.37 | 4.21 |
| the clock's rx_amp and rx_restore (/ 8) | 0.62 | 0.68 |
| total (the energy row) | 31.8 | 41.0 |

- tx_drive and tx_pulse charge the line (bumps, channel, pad wires) and the output devices' gates: 9.6 fJ, which
  the doubled wires raise by 1.2 fJ (of their loads only the pad wire and the pulse gates' wires are wires).
- The wires' cost sits in the receive side's buffers: the matched buffer's replica of the spine and the clock spine
  itself (six nets of 28.2 fF, two at 4 GHz and four at 2 GHz, an eighth each to a bit). Doubled, the matched
  buffer pays 2.7 fJ more, the clock buffer and the divider 3.7 fJ more (an eighth of their supplies' rise).
- Cut: the matched buffer's second output db no longer carries a replica of the spine. The data's delay does not
  depend on it (rx_slice's comment), and it cost C V^2 a rising edge, 2.3 fJ a bit at tt (computed from the replica's
  28.2 fF and the pattern's 0.167 rising edges a bit). The slice's energy at tt was 0.0338 pJ/bit (0.0466 with
  doubled wires) in the CI run of 28e59e4, with that replica and the earlier 0.2 fF/um loads; it is 0.0318 (0.0410)
  in the run above, with rx_amp biased from iref. The full-swing inverter on the same line takes 0.0672 pJ/bit
  (computed, not simulated: the same run's full_swing_energy).
- Over the pattern's PRBS7 bits alone (the first 255 of the 383 checked bits: 0.251 rising edges a bit against
  the whole pattern's 0.167; the same run's windows, no second simulation), bench lane at tt (`signoff sim` on the
  tree of 58f5b84, transistors; every figure of its rows equal to the last digit to a run of 167cc27's tree just
  before it): 0.0399 pJ/bit (the data bit 0.0302, an eighth of the clock path 0.0097) against the full-swing
  inverter's 0.1009, a gain of 2.53x, where the whole pattern's is 2.11x (0.0318 against 0.0672). With doubled
  wires 0.0515 pJ/bit and 1.96x (the whole pattern's 0.0410 and 1.64x). The blocks that the transitions drive rise
  with the density (tx_drive 7.12 to 10.7 fJ, the matched buffer 5.06 to 7.56, tx_pulse 2.50 to 3.73), those that
  draw whatever the bits hold (rx_amp 4.15 to 4.21, the string 1.06, the clock path's 9.7 fJ).
- Cut since: the d replica outside the leaf. The data's matched buffer is rx_databuf (rx_clkbuf's chain A at a half,
  with 7.5 fF for the spine's wire and gate-only devices for its pins on d, inside the leaf), whose edges follow the
  buffer before's over corners and wire loads (blocks/rx_databuf/README.md). Bench lane at tt on 8c3c654
  (transistors, 383 checked bits): the data's buffer 1.57 fJ a bit in place of 5.06 in the table above, the slice
  0.0284 pJ/bit in place of 0.0318 (at its trained data rx code 7, main's 6); with doubled wires see the README. A
  quarter (the first rx_databuf) drew 0.73 fJ but lost up to 0.86 ps of margin at ss with doubled wires. That run is
  not a release check: the table above stays the release check's.
- Left as it is: the spine (its length is the group's width).
