* halswing_slice: one data bit and its forwarded clock, TX chiplet and RX chiplet (the interposer, bumps and
* channel lie outside, on the bench). Each chiplet has supplies and a ground of its own: vddd_t, vddc_t, vss_t on
* the transmit chiplet, vddd_r, vddc_r, vss_r on the receive chiplet, each at {vdd} on its die. vddd_* feed the data
* bit's blocks, vddc_* the clock path's: energy per bit = (E(vddd_t + vddd_r) + E(vddc_t + vddc_r)/8) / bits. Every
* wire load returns to its own die's ground. iref is the receive chiplet's reference current; it biases the two
* rx_amp instances (data and clock replica), whose diodes share it.
* The group's resistor string and its taps' spine (tx_taps, spice/tx_taps.sp): one tx_rstring for the group's nine
* keepers, in the clock's column (4) on the clock supply, its taps along the group on M6. The slice's data bit is
* column 1 (a far-row bump, one column from the group's end: three spine segments from the string), its keeper on
* sh1 sm1 sl1; the clock's replica driver on sh4 sm4 sl4, at the string. The other seven columns' taps (shK smK slK,
* K = 0, 2, 3, 5, 6, 7, 8) are ports, for the bench's copies of the other lines' drivers. With the string on vddc_t
* the energy a bit above counts an eighth of it for the data bit: the eight data bits share it (the clock's replica
* keeper, one of its nine loads, is the clock path's, which the eight bits share the same way).
* The forwarded reference: the string's vmid at its own column (sm4) reaches the group's reference bump txrpad
* through its 48 um M5 pad wire (its resistance written, as the spine's is); the bench puts the reference's trace between
* txrpad and rxrpad; on the receive die rx_vref (spice/rx_vref.sp) low-passes it into vref, which reaches the data
* bit's rx_amp and the clock's replica (their port vref carries 0.15 fF and no device yet: rx_amp's notes).
* The clock path drives eight bits' worth of clock load: the real bit's flops and demuxes (in rx_slice) and, here,
* rx_clkload7, the clock pins of the seven other bits of the group: the clocked devices of their two rx_saff and two
* rx_demux2 each, with their other terminals on the rails, so each clock net sees the same gate capacitance (and the
* cells' 0.15 fF) as in seven whole bits, and the clock path's supply pays for charging it. Whole flops in their
* place would add the other bits' own switching to vddc_r (an over-count of the slice's energy) and made the lane's
* run three times slower. The seven bits' devices are one device per clocked position with seven times the fins
* (seven copies of a one-bit cell cost the lane 72 more device evaluations a time step for the same charge).
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   ck, ckb, rxck2, ck2b, ck2q, ck2qb  160 um M6 x 0.1761 = 28.183 fF each: the group's clock spine, from the
*                        clock's column in the middle to the four lanes on each side (20 um pitch), 80 um each way;
*                        each lane's flops and demuxes sit under it (via stacks)
*   iref    20 um M4 x 0.1894 = 3.789 fF  the bias's entry in the clock column to the data lane's amplifier
*   txrpad  48 um M5 x 0.1716 = 8.236 fF  the string's vmid (its column) to the reference's bump in the bump field's
*                        third row; its resistance 48 um x 0.0193 kohm/um = 926.4 ohm (setRC.tcl, set_layer_rc M5
*                        -resistance)
*   enref   20 um M4 x 0.1894 = 3.789 fF  the reference-mode control to the data lane's and the clock's drivers
.subckt halswing_slice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 txclk dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txpad txcpad txrpad
+ rxpad rxcpad rxrpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 rxd0 rxd1 rxd2 rxd3 rxck2
+ sh0 sh2 sh3 sh5 sh6 sh7 sh8 sm0 sm2 sm3 sm5 sm6 sm7 sm8 sl0 sl2 sl3 sl5 sl6 sl7 sl8 iref vddd_t vddc_t vss_t vddd_r vddc_r vss_r
xtx txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 enref txpad sh1 sm1 sl1 vddd_t vss_t tx_slice
xtxc txclk ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txcpad sh4 sm4 sl4 vddc_t vss_t tx_clock
xtaps sh0 sm0 sl0 sh1 sm1 sl1 sh2 sm2 sl2 sh3 sm3 sl3 sh4 sm4 sl4 sh5 sm5 sl5 sh6 sm6 sl6 sh7 sm7 sl7 sh8 sm8 sl8 vddc_t vss_t tx_taps
xrx rxpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 iref vref ck ckb rxck2 ck2b ck2q ck2qb rxd0 rxd1 rxd2 rxd3 vddd_r vss_r rx_slice
xrxc rxcpad crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 iref vref ck ckb rxck2 ck2b ck2q ck2qb vddc_r vss_r rx_clock
xrv rxrpad vref vss_r rx_vref
rwref sm4 txrpad {926.4*wire_scale}
cwtxr txrpad vss_t {8.236f*cap_scale*wire_scale}
xload ck ckb rxck2 ck2b ck2q ck2qb vddc_r vss_r rx_clkload7
cwck ck vss_r {28.183f*cap_scale*wire_scale}
cwckb ckb vss_r {28.183f*cap_scale*wire_scale}
cwck2 rxck2 vss_r {28.183f*cap_scale*wire_scale}
cwck2b ck2b vss_r {28.183f*cap_scale*wire_scale}
cwck2q ck2q vss_r {28.183f*cap_scale*wire_scale}
cwck2qb ck2qb vss_r {28.183f*cap_scale*wire_scale}
cwiref iref vss_r {3.789f*cap_scale*wire_scale}
cwenref enref vss_t {3.789f*cap_scale*wire_scale}
.ends halswing_slice

* rx_clkload7: the clock pins of seven bits of the group (see halswing_slice), from the leaves' netlists, per bit:
*   rx_saff, clock ck:    Ntl nmos_lvt 4 fins; Nra, Nrb pmos_lvt 1 fin each
*   rx_demux2, clock ck2: pmos_lvt 2 + 2 + 1 + 1 fins (NM0pc, NS1pc, NFS0pc, NFM1pc), nmos_lvt 2 + 2 + 1 + 1
*                         (NS0nc, NM1nc, NFM0nc, NFS1nc); clock ck2b the same counts (the other halves)
* Per bit one rx_saff on ck and one on ckb; one rx_demux2 on (ck2, ck2b) and one on (ck2q, ck2qb). Each device
* holds seven bits' fins with its source and drain on its own rail; tests/test_levels.py checks these counts
* against seven times the netlists'.
.subckt rx_clkload7 ck ckb ck2 ck2b ck2q ck2qb vdd vss
Nsat vss ck vss vss nmos_lvt l=20n nfin=28
Nsar vdd ck vdd vdd pmos_lvt l=20n nfin=14
Nsbt vss ckb vss vss nmos_lvt l=20n nfin=28
Nsbr vdd ckb vdd vdd pmos_lvt l=20n nfin=14
Nda1 vss ck2 vss vss nmos_lvt l=20n nfin=42
Nda2 vdd ck2 vdd vdd pmos_lvt l=20n nfin=42
Nda3 vss ck2b vss vss nmos_lvt l=20n nfin=42
Nda4 vdd ck2b vdd vdd pmos_lvt l=20n nfin=42
Ndb1 vss ck2q vss vss nmos_lvt l=20n nfin=42
Ndb2 vdd ck2q vdd vdd pmos_lvt l=20n nfin=42
Ndb3 vss ck2qb vss vss nmos_lvt l=20n nfin=42
Ndb4 vdd ck2qb vdd vdd pmos_lvt l=20n nfin=42
* the leaves' 0.15 fF on their clock ports, seven bits: one rx_saff ck each, one rx_demux2 ck2 and ck2b each
cck ck vss {1.05f*cap_scale*wire_scale}
cckb ckb vss {1.05f*cap_scale*wire_scale}
cck2 ck2 vss {1.05f*cap_scale*wire_scale}
cck2b ck2b vss {1.05f*cap_scale*wire_scale}
cck2q ck2q vss {1.05f*cap_scale*wire_scale}
cck2qb ck2qb vss {1.05f*cap_scale*wire_scale}
.ends rx_clkload7
