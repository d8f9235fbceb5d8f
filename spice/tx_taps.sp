* tx_taps: the group's one resistor string and the taps' spine. A group is nine columns on a 20 um pitch (the
* floorplan's, docs/floorplan.md "Bumps and the group"), the clock's in the middle (column 4) and four data columns
* either side; the string (tx_rstring) sits in the clock's column, and its three taps run along the group on a spine
* of M6, 80 um each way, to the nine keepers (eight data lines and the clock's replica driver). Port hK, mK, lK: the
* spine's vhi, vmid, vlo at column K (0..8), where column K's keeper takes them through its 8 um M2 drop (written in
* spice/tx_slice.sp or spice/tx_clock.sp, or by the bench for a neighbour's tx_driver copy). As bench
* block_tx_rstring_shared draws it: 20 um segments of 0.2372 kohm (0.011862 kohm/um; the OpenROAD flow's asap7
* platform, setRC.tcl, set_layer_rc M6 -resistance), scaled by wire_scale as every wire load is, and a segment's
* capacitance at each column node. The drops' own resistance (8 um of M2, one keeper's current each) is left out,
* as the levels leave out every wire's resistance but this spine's, which carries nine keepers' currents.
* Why one string a group and its value: blocks/tx_rstring/README.md.
* The taps' decoupling (1 pF on each of vhi, vmid, vlo) is tx_rstring's own, in the leaf at this string end: every
* deck that carries a tx_rstring sees it (bench block_tx_rstring_shared draws its own spine and takes the leaf).
* vmid, the group's forwarded reference too, comes from a divider of its own in the leaf (a 1.45 kohm source).
* Figures (transistors, schematic netlists): bench block_tx_rstring_shared draws this spine with nine keepers on it
* and moves vhi or vlo by at most 13.8 mV at the string and 16.3 mV at the far columns 0 and 8 (tt, ss, ff; 19.8 mV
* with every wire load doubled, ff), vmid by at most 0.0015 mV (run folders /work/runs/string/split_*; the leaf of
* 3e5fb43). Bench lane, on the leaf before vmid's divider (the keepers' string alone): the string's share 1.32 fJ a
* data bit at tt (energy_taps_str_fj); on this leaf 2.64 fJ from its current, the lane not run
* (tx_rstring's notes, "tx_rstring: the group's keepers' taps and the group's forwarded reference", sections
* "Why these values" and "Figures: the lane with the group's one string").
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   hK, mK, lK  20 um M6 x 0.1761 = 3.523 fF each, at every column K: the spine's segment into that column
*               (column 4's, the string's own column, the spine's first 20 um along it)
.subckt tx_taps h0 m0 l0 h1 m1 l1 h2 m2 l2 h3 m3 l3 h4 m4 l4 h5 m5 l5 h6 m6 l6 h7 m7 l7 h8 m8 l8 vdd vss
xstr h4 m4 l4 vdd vss tx_rstring
rsh0 h0 h1 {237.2*wire_scale}
rsh1 h1 h2 {237.2*wire_scale}
rsh2 h2 h3 {237.2*wire_scale}
rsh3 h3 h4 {237.2*wire_scale}
rsh4 h4 h5 {237.2*wire_scale}
rsh5 h5 h6 {237.2*wire_scale}
rsh6 h6 h7 {237.2*wire_scale}
rsh7 h7 h8 {237.2*wire_scale}
rsm0 m0 m1 {237.2*wire_scale}
rsm1 m1 m2 {237.2*wire_scale}
rsm2 m2 m3 {237.2*wire_scale}
rsm3 m3 m4 {237.2*wire_scale}
rsm4 m4 m5 {237.2*wire_scale}
rsm5 m5 m6 {237.2*wire_scale}
rsm6 m6 m7 {237.2*wire_scale}
rsm7 m7 m8 {237.2*wire_scale}
rsl0 l0 l1 {237.2*wire_scale}
rsl1 l1 l2 {237.2*wire_scale}
rsl2 l2 l3 {237.2*wire_scale}
rsl3 l3 l4 {237.2*wire_scale}
rsl4 l4 l5 {237.2*wire_scale}
rsl5 l5 l6 {237.2*wire_scale}
rsl6 l6 l7 {237.2*wire_scale}
rsl7 l7 l8 {237.2*wire_scale}
cwh0 h0 vss {3.523f*cap_scale*wire_scale}
cwh1 h1 vss {3.523f*cap_scale*wire_scale}
cwh2 h2 vss {3.523f*cap_scale*wire_scale}
cwh3 h3 vss {3.523f*cap_scale*wire_scale}
cwh4 h4 vss {3.523f*cap_scale*wire_scale}
cwh5 h5 vss {3.523f*cap_scale*wire_scale}
cwh6 h6 vss {3.523f*cap_scale*wire_scale}
cwh7 h7 vss {3.523f*cap_scale*wire_scale}
cwh8 h8 vss {3.523f*cap_scale*wire_scale}
cwm0 m0 vss {3.523f*cap_scale*wire_scale}
cwm1 m1 vss {3.523f*cap_scale*wire_scale}
cwm2 m2 vss {3.523f*cap_scale*wire_scale}
cwm3 m3 vss {3.523f*cap_scale*wire_scale}
cwm4 m4 vss {3.523f*cap_scale*wire_scale}
cwm5 m5 vss {3.523f*cap_scale*wire_scale}
cwm6 m6 vss {3.523f*cap_scale*wire_scale}
cwm7 m7 vss {3.523f*cap_scale*wire_scale}
cwm8 m8 vss {3.523f*cap_scale*wire_scale}
cwl0 l0 vss {3.523f*cap_scale*wire_scale}
cwl1 l1 vss {3.523f*cap_scale*wire_scale}
cwl2 l2 vss {3.523f*cap_scale*wire_scale}
cwl3 l3 vss {3.523f*cap_scale*wire_scale}
cwl4 l4 vss {3.523f*cap_scale*wire_scale}
cwl5 l5 vss {3.523f*cap_scale*wire_scale}
cwl6 l6 vss {3.523f*cap_scale*wire_scale}
cwl7 l7 vss {3.523f*cap_scale*wire_scale}
cwl8 l8 vss {3.523f*cap_scale*wire_scale}
.ends tx_taps
