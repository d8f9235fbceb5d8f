# Notes: each chiplet on its own supply, and the ripple lane

Bench lane's transistor lane puts the transmit and the receive chiplet each on a supply network of its own
(halswing/lane.py, supply_network; the network is `hs_chiplet_supply` in benches/lib/supply.sp, whose header gives
every value and its source). Before, both chiplets' ports (halswing_slice's vddd_t vddc_t vss_t and vddd_r vddc_r
vss_r) were joined to one set of ideal sources.

## The network
For each chiplet, from the bench's ideal supply at that chiplet's level and the bench's ground:

| part | each of vddd, vddc, vss | source |
|---|---|---|
| package and interposer, the group's share | 0.1 ohm, 100 pH | stated (the kit has no package) |
| micro-bumps | 0.03 ohm, 15 pH each; vddd 3, vddc 2, vss 3 in parallel | stated; the count from the floorplan's supply rows |
| on-die decoupling, vddd and vddc each to vss | 58.438 pF x cap_scale behind 0.01751 ohm | the kit's DECAPx10 cells on the floorplan's area |

The decoupling: the kit's DECAPx10_ASAP7_75t_R is 1.188 x 0.27 um (the kit's LEF in the OpenROAD flow's asap7
platform) and 3.956 fF with 258.6 ohm in series at 1 GHz (an ngspice AC run of its netlist from the kit's CDL at tt,
25 C, 0.7 V: `python3 scripts/decap.py`): 12.33 fF/um^2 of cells (DECAPx1 gives 6.78). The area for it, on each die
for the group (halswing/floorplan.py, DECAP_AREA_UM2): the bump field (72 x 180 um less a 15 x 15 um keep-out under
each of its 18 bumps, 8910 um^2; the cells use M1 and M2 only) and the strip between the leaves and the
(de)serialiser's flops (9 um deep over the nine columns, 1620 um^2), 90 % of it filled with cells, split half and half
between the two supplies: 14772 cells, 58.4 pF, on each. The die's grid between the cells and the loads is not
counted. tests/test_supply.py holds the LEF size, the AC figures, the area arithmetic and the netlist's values to
each other.

The receive die's data supply carries one bit's receiver of the group's eight in the lane, so the lane gives it the
group's eighth of its network (R and L times 8, C over 8: share_d = 8), and the bit sees the drop and the ripple that
eight bits make on the whole; the transmit die's data supply carries all eight lines' drivers (the slice's and the
seven tx_driver copies) and the clock paths are the group's own on both dies (share 1). The bumps' pads and the
channels return to the interposer's ground (the bench's).

What each die carries: on the transmit die the slice's transmit blocks, the serialiser's stand-ins (the kit
inverters of txd0..3 and ph0..3 on its data supply, txclk's on its clock supply: the logic's last stages on that die),
the group's other lines' tx_driver copies on the data supply through their own meter (vmnb) and their kit inverters,
and the code bits (static register outputs on the die's supply and ground); on the receive die the slice's receive
blocks, the deserialiser's load inverters (data supply) and the reference current: an ideal source from the die's
clock supply (the bias's entry is in the clock column) with 1 Mohm across it, a plain mirror output's resistance,
stated and not simulated, its source less what that resistance carries at the operating point, so that iref is the
bench's at DC and moves only 14 nA at 14 mV of the die's supply (0.14 %, against rx_amp's threshold's own
0.5 mV a mV of that supply).

## Energy
The energy rows read the slice's own supplies: four 0 V meters between the on-die nodes and the slice's ports
(vddd_t, vddc_t, vddd_r, vddc_r), each meter's charge times its chiplet's level, (E(data) + E(clock)/8)/bits as
before. What the networks dissipate, the group's other lines' drivers and the bench's stand-ins are not the slice's.
The block meters (each times its chiplet's level) still add up to their supply within 1 %.

## The start
The lane starts from initial conditions: the on-die nodes, the decoupling and the networks' inner nodes at the level
that the bench holds at t = 0, the ground nodes at 0 V, the inductors at 0 A. The transmit start's operating points
and the receive states hold the die's supplies at that level with ideal sources: the networks' IR drop that this
leaves out is lane_supply_*_drop_mv of the run (under 1 mV in the runs below). The lane prints each on-die supply's
mean over the first and the last 64 checked bits (lane_supply_RAIL_first_mv, _last_mv; lane_supply_settle_mv the
largest difference), its mean, least and greatest over the checked bits.

## Each chiplet's level
`signoff sim signoff/halswing.toml lane ... --at vdd_tx=0.735 --at vdd_rx=0.665` sets each chiplet's bench supply
(signoff writes them into the corner's header as .param vdd_tx and .param vdd_rx, which lane.chiplet_levels reads, the model's supply offsets too); both default to the corner's vdd. The
transmit die's stand-ins swing to its level, the receive states are taken at the receive die's, and the lane prints
lane_vdd_tx_v and lane_vdd_rx_v. The block simulations and the model's training stay at the corner's vdd.

## The ripple lane
Beside the rows' lane, at the places of RIPPLE_PLACES (benches/link.py; every corner and wire scale but ff with
doubled wires, where its deck ran over its 55 minutes),
bench lane runs a second deck of the whole run (folder ripple) with the same networks and:
- on each chiplet's bench supply a sine in series, of the budget's peak (model.Budget: 14 mV) at the budget's worst
  frequency at that place (model.stat_eye_budget's worst_f_hz, which bench lane computes before its lanes), the two
  chiplets in opposite phase: the transmit chiplet's at -14 mV at the first checked bit's window and rising, so that
  over the 383 checked bits (47.9 ns, 0.48 of a period at 10 MHz) the two sweep from one extreme to the other, the
  chiplets' difference from -28 to +28 mV. The network filters the sine as the die sees it (at 10 MHz its inductance
  and the decoupling hardly act): the lane prints the sine that each on-die supply carries (a fit at the frequency,
  ripple_supply_RAIL_sine_mv) beside its extremes;
- 0.5 ps rms of random jitter on every bench edge (txd, ph, txclk, the neighbours' and the group lines' drives), each
  edge moved as a whole by its own Gaussian draw from numpy's default_rng(20261223), drawn in the deck's order.
It prints ripple_bit_errors, ripple_bits_checked, ripple_eye_width_ui, ripple_least_margin_ps and _which, the on-die
supplies, cpu_ripple_lane_s, and beside them the model's budget eye at the same place (ripple_stat_eye_budget_width_ui
and ripple_stat_eye_budget_width_bit0_ui, as budget_figures gives them). No row reads them. The ripple lane carries
no energy split (its meters are the rx_amp ones), so it keeps KLU at every corner. A ripple lane that fails prints
ripple_ran = 0 and a note, and the rows' figures stand.

## The least sampling margin
Both lanes print least_margin_ps, the least of ck_flop_after_ps, ck_flop_before_ps, ckb_flop_after_ps and
ckb_flop_before_ps, and least_margin_which (1 to 4 in that order).

## Runs
The figures of the CI-form run of a669027 (both lanes at every place, the on-die supplies, the model's budget eye
beside them) are in the datasheet, section 3, and the ripple lane's misses in signoff/pending (ripple_lane). The
table below is bench lane on the tree that first put the networks in (before the group's clock spine was drawn as its
ladder and the model took the serialiser's ramps; `signoff sim signoff/halswing.toml lane --corner C`, each corner
with both wire scales, and ff with doubled wires again after the fix of the design failures' "The two chiplets on
their own supplies, in this tree"; transistors), the rows' lane on its networks and, beside it, the ripple lane:

| place | bits wrong | eye (UI) | swing (mV) | energy (pJ/bit) | least margin (ps) | ripple lane: bits wrong, eye, least margin | on-die sine (mV) | CPU rows / ripple (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.901 | 106.7 | 0.02976 | 49.4 | 0, 0.846, 43.0 | 13.97 to 14.03 | 434 / 483 |
| tt, doubled wires | 0 | 0.912 | 103.2 | 0.03709 | 52.2 | 0, 0.723, 26.9 | 13.96 to 14.03 | 382 / 443 |
| ss | 0 | 0.808 | 89.7 | 0.02811 | 44.7 | 0, 0.550, 13.1 | 13.97 to 14.03 | 347 / 435 |
| ss, doubled wires | 0 | 0.557 | 96.7 | 0.03606 | 25.3 | 25, 0.609, 4.4 | 13.96 to 14.03 | 324 / 421 |
| ff | 0 | 0.933 | 159.6 | 0.03252 | 53.4 | 0, 0.900, 50.5 | 13.97 to 14.03 | 493 / 619 |
| ff, doubled wires | 0 | 0.894 | 161.0 | 0.03943 | 52.2 | did not end (ran over its 55 minutes) | | 575 in its three tries (the last, without KLU, 519 s wall) / over 3300 |

Every row of bench lane was met at all six places. At ff with doubled wires (`--corner ff --at wire_scale=2`) the
rows' lane ran on its last try without KLU (the design failures, "The two chiplets on their own supplies, in this
tree"), and its ripple lane ran over run_lane's 55 minutes and was stopped (ripple_ran = 0), so RIPPLE_PLACES leaves
that place out. The same figures on ideal sources (the CI-form run of 1b1115f, same codes):
eye 0.899 / 0.921 / 0.807 / 0.550 / 0.933 UI, energy 0.02977 / 0.03711 / 0.02812 / 0.03608 / 0.03255 pJ/bit,
least margin 49.0 / 52.8 / 43.5 / 25.0 / 53.4 ps. The on-die supplies less their grounds: their mean over the
checked bits 0.13 to 0.39 mV under the bench's level, their first and last 64 bits' means within 0.09 mV, their
extremes within 4.5 mV of the level on the transmit die and 3.9 mV on the receive die. The model's budget eye at the
same places is 0 UI (bit 0: 0.366 / 0 / 0 / 0 / 0.054 UI at tt, tt doubled, ss, ss doubled, ff).
