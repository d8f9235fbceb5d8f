* rx_clock: the forwarded clock's receiver: a replica rx_amp (codes crc0..11, bias from ib, the group's
* forwarded reference vref at its port as the data's) and rx_restore, as in
* the data path so that the clock's delay tracks the data's, then rx_clkbuf (ck, ckb for the eight bits of the
* group) and rx_div2 (2 GHz: ck2, ck2b for the ck flops' demuxes, ck2q, ck2qb for the ckb flops').
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   rxcpad 12 um M5 x 0.1716 = 2.059 fF  the clock's near-row bump to the amplifier
*   cao     3 um M2 x 0.1845 = 0.554 fF  amplifier to restore
*   cin     6 um M3 x 0.1540 = 0.924 fF  restore to the clock buffer
*   ck, ckb, ck2, ck2b, ck2q, ck2qb: the wire to the eight bits is written in halswing_slice, with their loads.
.subckt rx_clock rxcpad crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 ib vref ck ckb ck2 ck2b ck2q ck2qb vdd vss
xamp rxcpad cao crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 ib vref vdd vss rx_amp
xres cao cin vdd vss rx_restore
xbuf cin ck ckb vdd vss rx_clkbuf
xdiv ck ck2 ck2b ckb ck2q ck2qb vdd vss rx_div2
cwin rxcpad vss {2.059f*cap_scale*wire_scale}
cwao cao vss {0.554f*cap_scale*wire_scale}
cwci cin vss {0.924f*cap_scale*wire_scale}
.ends rx_clock
