* rx_clock: the forwarded clock's receiver: a replica rx_amp (codes crc0..11, bias from ib) and rx_restore, as in
* the data path so that the clock's delay tracks the data's, then rx_clkbuf (ck, ckb for the eight bits of the
* group) and rx_div2 (2 GHz: ck2, ck2b for the ck flops' demuxes, ck2q, ck2qb for the ckb flops').
* Wire loads, {C*cap_scale*wire_scale} at 0.2 fF/um:
*   rxcpad 10 um (bump to amplifier)       2.0 fF
*   cao    3 um  (amplifier to restore)    0.6 fF
*   cin    6 um  (restore to buffer)       1.2 fF
*   ck, ckb, ck2, ck2b, ck2q, ck2qb: the wire to the eight bits is written in halswing_slice, with their loads.
.subckt rx_clock rxcpad crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 ib ck ckb ck2 ck2b ck2q ck2qb vdd vss
xamp rxcpad cao crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 ib vdd vss rx_amp
xres cao cin vdd vss rx_restore
xbuf cin ck ckb vdd vss rx_clkbuf
xdiv ck ck2 ck2b ckb ck2q ck2qb vdd vss rx_div2
cwin rxcpad vss {2f*cap_scale*wire_scale}
cwao cao vss {0.6f*cap_scale*wire_scale}
cwci cin vss {1.2f*cap_scale*wire_scale}
.ends rx_clock
