* rx_slice: the data bit's receiver: rx_amp (codes drc0..11; bias from ib; the group's forwarded reference vref at its
* port, which carries no device yet: rx_amp's notes),
* rx_restore to full swing, rx_databuf as the data's matched buffer, two rx_saff (on ck and on ckb, both edges of
* the forwarded 4 GHz clock), each followed by an rx_demux2: rxd0, rxd2 from the ck flop (clocks ck2, ck2b), rxd1,
* rxd3 from the ckb flop (ck2q, ck2qb).
* Matched buffer: the forwarded clock reaches the flops through rx_amp, rx_restore and rx_clkbuf (spice/rx_clock.sp),
* so the data takes rx_amp, rx_restore and a buffer whose delay from the restore to the flops' d equals rx_clkbuf's
* from its restore to ck and ckb at the flops, so that its delay tracks the clock buffer's over corners and wire loads
* and the clock, sent in quadrature, samples in the middle of the data's eye. Without a matched buffer the flops
* sampled 88 ps after the data's crossings (25 ps past the middle) at tt, and 6 bits failed at tt with every wire
* load doubled (bench lane, first lane). The buffer is rx_databuf (blocks/rx_databuf: rx_clkbuf's chain A at a
* half, d loaded by 7.5 fF for the spine's wire and gate-only devices for its pins, both inside the leaf), in place of
* the rx_clkbuf with a 28.2 fF replica of one clock spine on d that it was first: each of d's edges within 0.45 ps of
* that buffer's at tt, ss, ff and with every wire doubled, at a third of its supply current (bench
* block_rx_databuf). d carries only its wire outside the leaf. Inside it, 40 um of M6 (two of the clock spine's
* segments) between its output stage and d put the group's clock spine's delay into the data's path:
* the spine makes each column's clock later than the lumped clock by up to 5 ps (19 ps with doubled wires) at the
* far columns, and at the far column the lane lost a bit at ss with doubled wires ("Receiver clock and flop leaves:
* notes", section "The group's clock spine and its skew"). The clock pins ck ... ck2qb are the bit's own column's
* tap of the spine (halswing_slice's rx_spine).
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   rxpad   30 um M5 x 0.1716 =  5.148 fF  a far-row bump to the amplifier
*   ao       3 um M2 x 0.1845 =  0.554 fF  amplifier to restore
*   dr       6 um M3 x 0.1540 =  0.924 fF  restore to the matched buffer
*   d       10 um M2 x 0.1845 =  1.845 fF  matched buffer to both flops, side by side
*   qa, qb   6 um M2 x 0.1845 =  1.107 fF each  flop to its demux
*   rxd0..3 15 um M3 x 0.1540 =  2.309 fF each  demux to the deserialiser's flops inward
.subckt rx_slice rxpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 ib vref ck ckb ck2 ck2b ck2q ck2qb rxd0 rxd1 rxd2 rxd3 vdd vss
xamp rxpad ao drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 ib vref vdd vss rx_amp
xres ao dr vdd vss rx_restore
xbuf dr d vdd vss rx_databuf
xsa d ck qa qab vdd vss rx_saff
xsb d ckb qb qbb vdd vss rx_saff
xdma qa ck2 ck2b rxd0 rxd2 vdd vss rx_demux2
xdmb qb ck2q ck2qb rxd1 rxd3 vdd vss rx_demux2
cwin rxpad vss {5.148f*cap_scale*wire_scale}
cwao ao vss {0.554f*cap_scale*wire_scale}
cwdr dr vss {0.924f*cap_scale*wire_scale}
cwd d vss {1.845f*cap_scale*wire_scale}
cwqa qa vss {1.107f*cap_scale*wire_scale}
cwqb qb vss {1.107f*cap_scale*wire_scale}
cwr0 rxd0 vss {2.309f*cap_scale*wire_scale}
cwr1 rxd1 vss {2.309f*cap_scale*wire_scale}
cwr2 rxd2 vss {2.309f*cap_scale*wire_scale}
cwr3 rxd3 vss {2.309f*cap_scale*wire_scale}
.ends rx_slice
