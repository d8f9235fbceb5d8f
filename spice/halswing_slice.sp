* halswing_slice: one data bit and its forwarded clock, TX chiplet and RX chiplet (the interposer, bumps and
* channel lie outside, on the bench). vddd feeds the data bit's blocks on both chiplets, vddc the clock path's, both
* at {vdd}: energy per bit = (E(vddd) + E(vddc)/8) / bits. iref is the bench's reference current; it biases the
* two rx_amp instances (data and clock replica), whose diodes share it.
* The clock path drives eight bits' worth of clock load: the real bit's flops and demuxes (in rx_slice) and, here,
* seven more bits' flop clock inputs on ck and ckb and their demuxes' clock inputs on the divider's outputs. The
* seven load bits hold d low; they sit on vddc, so their own switching is counted, at one eighth, with the clock
* path's (a slight over-count of the slice's energy).
* Wire loads of the group's clock spine, {C*cap_scale*wire_scale} at 0.2 fF/um: 160 um (eight bits at a 20 um
* pitch) on each of ck, ckb, ck2, ck2b, ck2q, ck2qb: 32 fF each.
.subckt halswing_slice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 txclk dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txpad txcpad
+ rxpad rxcpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 rxd0 rxd1 rxd2 rxd3 rxck2 iref vddd vddc vss
xtx txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 enref txpad vddd vss tx_slice
xtxc txclk ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txcpad vddc vss tx_clock
xrx rxpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 iref ck ckb rxck2 ck2b ck2q ck2qb rxd0 rxd1 rxd2 rxd3 vddd vss rx_slice
xrxc rxcpad crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 iref ck ckb rxck2 ck2b ck2q ck2qb vddc vss rx_clock
xlsa1 vss ck ls1a lsb1a vddc vss rx_saff
xlsb1 vss ckb ls1b lsb1b vddc vss rx_saff
xlsa2 vss ck ls2a lsb2a vddc vss rx_saff
xlsb2 vss ckb ls2b lsb2b vddc vss rx_saff
xlsa3 vss ck ls3a lsb3a vddc vss rx_saff
xlsb3 vss ckb ls3b lsb3b vddc vss rx_saff
xlsa4 vss ck ls4a lsb4a vddc vss rx_saff
xlsb4 vss ckb ls4b lsb4b vddc vss rx_saff
xlsa5 vss ck ls5a lsb5a vddc vss rx_saff
xlsb5 vss ckb ls5b lsb5b vddc vss rx_saff
xlsa6 vss ck ls6a lsb6a vddc vss rx_saff
xlsb6 vss ckb ls6b lsb6b vddc vss rx_saff
xlsa7 vss ck ls7a lsb7a vddc vss rx_saff
xlsb7 vss ckb ls7b lsb7b vddc vss rx_saff
xlda1 vss rxck2 ck2b ld1a0 ld1a1 vddc vss rx_demux2
xldb1 vss ck2q ck2qb ld1b0 ld1b1 vddc vss rx_demux2
xlda2 vss rxck2 ck2b ld2a0 ld2a1 vddc vss rx_demux2
xldb2 vss ck2q ck2qb ld2b0 ld2b1 vddc vss rx_demux2
xlda3 vss rxck2 ck2b ld3a0 ld3a1 vddc vss rx_demux2
xldb3 vss ck2q ck2qb ld3b0 ld3b1 vddc vss rx_demux2
xlda4 vss rxck2 ck2b ld4a0 ld4a1 vddc vss rx_demux2
xldb4 vss ck2q ck2qb ld4b0 ld4b1 vddc vss rx_demux2
xlda5 vss rxck2 ck2b ld5a0 ld5a1 vddc vss rx_demux2
xldb5 vss ck2q ck2qb ld5b0 ld5b1 vddc vss rx_demux2
xlda6 vss rxck2 ck2b ld6a0 ld6a1 vddc vss rx_demux2
xldb6 vss ck2q ck2qb ld6b0 ld6b1 vddc vss rx_demux2
xlda7 vss rxck2 ck2b ld7a0 ld7a1 vddc vss rx_demux2
xldb7 vss ck2q ck2qb ld7b0 ld7b1 vddc vss rx_demux2
cwck ck vss {32f*cap_scale*wire_scale}
cwckb ckb vss {32f*cap_scale*wire_scale}
cwck2 rxck2 vss {32f*cap_scale*wire_scale}
cwck2b ck2b vss {32f*cap_scale*wire_scale}
cwck2q ck2q vss {32f*cap_scale*wire_scale}
cwck2qb ck2qb vss {32f*cap_scale*wire_scale}
.ends halswing_slice
