* rx_slice: the data bit's receiver: rx_amp (the line's own DC level biases it; codes drc0..11; bias from ib),
* rx_restore to full swing, an rx_clkbuf as the data's matched buffer, two rx_saff (on ck and on ckb, both edges of
* the forwarded 4 GHz clock), each followed by an rx_demux2: rxd0, rxd2 from the ck flop (clocks ck2, ck2b), rxd1,
* rxd3 from the ckb flop (ck2q, ck2qb).
* Matched buffer: the forwarded clock reaches the flops through rx_amp, rx_restore and rx_clkbuf (spice/rx_clock.sp),
* so the data takes the same three leaves: its rx_clkbuf's ck output (non-inverting) drives the flops' d, and each of
* its outputs carries the clock spine's 32 fF (cload_d, cload_db), so that its delay tracks the clock buffer's over
* corners and wire loads and the clock, sent in quadrature, samples in the middle of the data's eye. Without it the
* flops sampled 88 ps after the data's crossings (25 ps past the middle) at tt, and 6 bits failed at tt with every
* wire load doubled (bench lane).
* Wire loads, {C*cap_scale*wire_scale} at 0.2 fF/um:
*   rxpad  10 um (bump to amplifier)             2.0 fF
*   ao     3 um  (amplifier to restore)          0.6 fF
*   dr     6 um  (restore to the matched buffer) 1.2 fF
*   d      10 um (buffer to both flops)          2.0 fF
*   d, db  the clock spine's 160 um again         32 fF each (the matched buffer's load)
*   qa, qb 6 um each (flop to demux)             1.2 fF
*   rxd0..3 15 um each (to the deserialiser)     3.0 fF
.subckt rx_slice rxpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 ib ck ckb ck2 ck2b ck2q ck2qb rxd0 rxd1 rxd2 rxd3 vdd vss
xamp rxpad ao drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 ib vdd vss rx_amp
xres ao dr vdd vss rx_restore
xbuf dr d db vdd vss rx_clkbuf
xsa d ck qa qab vdd vss rx_saff
xsb d ckb qb qbb vdd vss rx_saff
xdma qa ck2 ck2b rxd0 rxd2 vdd vss rx_demux2
xdmb qb ck2q ck2qb rxd1 rxd3 vdd vss rx_demux2
cwin rxpad vss {2f*cap_scale*wire_scale}
cwao ao vss {0.6f*cap_scale*wire_scale}
cwdr dr vss {1.2f*cap_scale*wire_scale}
cwd d vss {2f*cap_scale*wire_scale}
cload_d d vss {32f*cap_scale*wire_scale}
cload_db db vss {32f*cap_scale*wire_scale}
cwqa qa vss {1.2f*cap_scale*wire_scale}
cwqb qb vss {1.2f*cap_scale*wire_scale}
cwr0 rxd0 vss {3f*cap_scale*wire_scale}
cwr1 rxd1 vss {3f*cap_scale*wire_scale}
cwr2 rxd2 vss {3f*cap_scale*wire_scale}
cwr3 rxd3 vss {3f*cap_scale*wire_scale}
.ends rx_slice
