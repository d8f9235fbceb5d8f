* halswing_slice: one data bit and its forwarded clock, TX chiplet and RX chiplet (the interposer, bumps and
* channel lie outside, on the bench). Each chiplet has supplies and a ground of its own: vddd_t, vddc_t, vss_t on
* the transmit chiplet, vddd_r, vddc_r, vss_r on the receive chiplet, each at {vdd} on its die. vddd_* feed the data
* bit's blocks, vddc_* the clock path's: energy per bit = (E(vddd_t + vddd_r) + E(vddc_t + vddc_r)/8) / bits. Every
* wire load returns to its own die's ground. iref is the receive chiplet's reference current; it biases the two
* rx_amp instances (data and clock replica), whose diodes share it.
* The group's resistor string and its taps' spine (tx_taps, spice/tx_taps.sp): one tx_rstring for the group's nine
* keepers, in the clock's column (4) on the clock supply, its taps along the group on M6. The slice's data bit is
* column 0 (the group's far column: four spine segments from the string, and the clock spine's far tap on the
* receive die), its keeper on sh0 sm0 sl0; the clock's replica driver on sh4 sm4 sl4, at the string. The other seven
* columns' taps (shK smK slK, K = 1, 2, 3, 5, 6, 7, 8) are ports, for the bench's copies of the other lines' drivers. With the string on vddc_t
* the energy a bit above counts an eighth of it for the data bit: the eight data bits share it (the clock's replica
* keeper, one of its nine loads, is the clock path's, which the eight bits share the same way).
* The forwarded reference: the string's vmid at its own column (sm4) reaches the group's reference bump txrpad
* through its 48 um M5 pad wire (its resistance written, as the spine's is); the bench puts the reference's trace between
* txrpad and rxrpad; on the receive die rx_vref (spice/rx_vref.sp) low-passes it into vref, which reaches the data
* bit's rx_amp and the clock's replica (their port vref carries 0.15 fF and no device yet: rx_amp's notes).
* The group's clock spine (rx_spine, below): rx_clock's six clock nets (ck, ckb, rxck2, ck2b, ck2q, ck2qb at the
* root, the clock's column 4) run on M6 to the eight data columns, each an RC ladder of 20 um segments, and each
* column's bit takes its clocks at its own column's tap: the real bit's flops and demuxes (rx_slice) at column 0,
* the far tap (nets ck_0 ... ck2qb_0), and at columns 1, 2, 3, 5, 6, 7, 8 the clock pins of the seven other bits
* (rx_clkload1: the clocked devices of a bit's two rx_saff and two rx_demux2, with their other terminals on the
* rails, so each tap sees one bit's gate capacitance and the cells' 0.15 fF, and the clock path's supply pays for
* charging it). Whole flops in their place would add the other bits' own switching to vddc_r (an over-count of the
* slice's energy) and made the lane's run three times slower. Each tap holds its own bit's devices (84 devices where
* the lumped rx_clkload7 held 12): bench lane's CPU in the notes, "Receiver clock and flop leaves: notes", section
* "The group's clock spine and its skew", with each column's delay (bench block_rx_spine). rx_clkload7 (the seven
* bits lumped) stays for the block simulations, whose clock copies lump the group's load at the root.
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   ck, ckb, rxck2, ck2b, ck2q, ck2qb  the group's clock spine, 160 um of M6 a net: written in rx_spine (below)
*   iref    20 um M4 x 0.1894 = 3.789 fF  the bias's entry in the clock column to the data lane's amplifier
*   txrpad  48 um M5 x 0.1716 = 8.236 fF  the string's vmid (its column) to the reference's bump in the bump field's
*                        third row; its resistance 48 um x 0.0193 kohm/um = 926.4 ohm (setRC.tcl, set_layer_rc M5
*                        -resistance)
*   enref   20 um M4 x 0.1894 = 3.789 fF  the reference-mode control to the data lane's and the clock's drivers
.subckt halswing_slice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 txclk dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txpad txcpad txrpad
+ rxpad rxcpad rxrpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 rxd0 rxd1 rxd2 rxd3 rxck2
+ sh1 sh2 sh3 sh5 sh6 sh7 sh8 sm1 sm2 sm3 sm5 sm6 sm7 sm8 sl1 sl2 sl3 sl5 sl6 sl7 sl8 iref vddd_t vddc_t vss_t vddd_r vddc_r vss_r
xtx txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 enref txpad sh0 sm0 sl0 vddd_t vss_t tx_slice
xtxc txclk ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txcpad sh4 sm4 sl4 vddc_t vss_t tx_clock
xtaps sh0 sm0 sl0 sh1 sm1 sl1 sh2 sm2 sl2 sh3 sm3 sl3 sh4 sm4 sl4 sh5 sm5 sl5 sh6 sm6 sl6 sh7 sm7 sl7 sh8 sm8 sl8 vddc_t vss_t tx_taps
xrx rxpad drc0 drc1 drc2 drc3 drc4 drc5 drc6 drc7 drc8 drc9 drc10 drc11 iref vref ck_0 ckb_0 ck2_0 ck2b_0 ck2q_0 ck2qb_0 rxd0 rxd1 rxd2 rxd3 vddd_r vss_r rx_slice
xrxc rxcpad crc0 crc1 crc2 crc3 crc4 crc5 crc6 crc7 crc8 crc9 crc10 crc11 iref vref ck ckb rxck2 ck2b ck2q ck2qb vddc_r vss_r rx_clock
xrv rxrpad vref vss_r rx_vref
rwref sm4 txrpad {926.4*wire_scale}
cwtxr txrpad vss_t {8.236f*cap_scale*wire_scale}
xspine ck ckb rxck2 ck2b ck2q ck2qb ck_0 ckb_0 ck2_0 ck2b_0 ck2q_0 ck2qb_0 vddc_r vss_r rx_spine
cwiref iref vss_r {3.789f*cap_scale*wire_scale}
cwenref enref vss_t {3.789f*cap_scale*wire_scale}
.ends halswing_slice

* rx_spine: the group's clock spine, six nets (ck, ckb, ck2, ck2b, ck2q, ck2qb: halswing_slice's ck, ckb, rxck2,
* ck2b, ck2q, ck2qb) from the root (the clock's column 4, NET, where rx_clock's rx_clkbuf and rx_div2 drive them) to
* the data columns 0..3 and 5..8 (NET_K) on M6 over the flop row, 20 um a column (floorplan, "The wires"). Each net a
* ladder: between columns K and K+1 one 20 um segment, 237.2 ohm (20 um x the kit's M6 resistance, 0.011862
* kohm/um: the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc M6 -resistance) x wire_scale, as the taps'
* spine (spice/tx_taps.sp) scales it (metal: no res_scale); half of each segment's capacitance at each of its two
* columns' nodes, {C*cap_scale*wire_scale}:
*   NET_0, NET_8           10 um M6 x 0.1761 = 1.761 fF  the end columns (half a segment)
*   NET (column 4), NET_1..NET_3, NET_5..NET_7  20 um M6 x 0.1761 = 3.523 fF  (two halves)
* 28.183 fF a net in all. Each column's clock pins at its node (via stacks, no length): rx_clkload1 at columns 1, 2,
* 3, 5, 6, 7, 8; column 0's are ports (NET_0), for the slice's own bit (rx_slice).
.subckt rx_spine ck ckb ck2 ck2b ck2q ck2qb ck_0 ckb_0 ck2_0 ck2b_0 ck2q_0 ck2qb_0 vdd vss
rck_s0 ck_0 ck_1 {237.2*wire_scale}
rck_s1 ck_1 ck_2 {237.2*wire_scale}
rck_s2 ck_2 ck_3 {237.2*wire_scale}
rck_s3 ck_3 ck {237.2*wire_scale}
rck_s4 ck ck_5 {237.2*wire_scale}
rck_s5 ck_5 ck_6 {237.2*wire_scale}
rck_s6 ck_6 ck_7 {237.2*wire_scale}
rck_s7 ck_7 ck_8 {237.2*wire_scale}
cwck_0 ck_0 vss {1.761f*cap_scale*wire_scale}
cwck_1 ck_1 vss {3.523f*cap_scale*wire_scale}
cwck_2 ck_2 vss {3.523f*cap_scale*wire_scale}
cwck_3 ck_3 vss {3.523f*cap_scale*wire_scale}
cwck_4 ck vss {3.523f*cap_scale*wire_scale}
cwck_5 ck_5 vss {3.523f*cap_scale*wire_scale}
cwck_6 ck_6 vss {3.523f*cap_scale*wire_scale}
cwck_7 ck_7 vss {3.523f*cap_scale*wire_scale}
cwck_8 ck_8 vss {1.761f*cap_scale*wire_scale}
rckb_s0 ckb_0 ckb_1 {237.2*wire_scale}
rckb_s1 ckb_1 ckb_2 {237.2*wire_scale}
rckb_s2 ckb_2 ckb_3 {237.2*wire_scale}
rckb_s3 ckb_3 ckb {237.2*wire_scale}
rckb_s4 ckb ckb_5 {237.2*wire_scale}
rckb_s5 ckb_5 ckb_6 {237.2*wire_scale}
rckb_s6 ckb_6 ckb_7 {237.2*wire_scale}
rckb_s7 ckb_7 ckb_8 {237.2*wire_scale}
cwckb_0 ckb_0 vss {1.761f*cap_scale*wire_scale}
cwckb_1 ckb_1 vss {3.523f*cap_scale*wire_scale}
cwckb_2 ckb_2 vss {3.523f*cap_scale*wire_scale}
cwckb_3 ckb_3 vss {3.523f*cap_scale*wire_scale}
cwckb_4 ckb vss {3.523f*cap_scale*wire_scale}
cwckb_5 ckb_5 vss {3.523f*cap_scale*wire_scale}
cwckb_6 ckb_6 vss {3.523f*cap_scale*wire_scale}
cwckb_7 ckb_7 vss {3.523f*cap_scale*wire_scale}
cwckb_8 ckb_8 vss {1.761f*cap_scale*wire_scale}
rck2_s0 ck2_0 ck2_1 {237.2*wire_scale}
rck2_s1 ck2_1 ck2_2 {237.2*wire_scale}
rck2_s2 ck2_2 ck2_3 {237.2*wire_scale}
rck2_s3 ck2_3 ck2 {237.2*wire_scale}
rck2_s4 ck2 ck2_5 {237.2*wire_scale}
rck2_s5 ck2_5 ck2_6 {237.2*wire_scale}
rck2_s6 ck2_6 ck2_7 {237.2*wire_scale}
rck2_s7 ck2_7 ck2_8 {237.2*wire_scale}
cwck2_0 ck2_0 vss {1.761f*cap_scale*wire_scale}
cwck2_1 ck2_1 vss {3.523f*cap_scale*wire_scale}
cwck2_2 ck2_2 vss {3.523f*cap_scale*wire_scale}
cwck2_3 ck2_3 vss {3.523f*cap_scale*wire_scale}
cwck2_4 ck2 vss {3.523f*cap_scale*wire_scale}
cwck2_5 ck2_5 vss {3.523f*cap_scale*wire_scale}
cwck2_6 ck2_6 vss {3.523f*cap_scale*wire_scale}
cwck2_7 ck2_7 vss {3.523f*cap_scale*wire_scale}
cwck2_8 ck2_8 vss {1.761f*cap_scale*wire_scale}
rck2b_s0 ck2b_0 ck2b_1 {237.2*wire_scale}
rck2b_s1 ck2b_1 ck2b_2 {237.2*wire_scale}
rck2b_s2 ck2b_2 ck2b_3 {237.2*wire_scale}
rck2b_s3 ck2b_3 ck2b {237.2*wire_scale}
rck2b_s4 ck2b ck2b_5 {237.2*wire_scale}
rck2b_s5 ck2b_5 ck2b_6 {237.2*wire_scale}
rck2b_s6 ck2b_6 ck2b_7 {237.2*wire_scale}
rck2b_s7 ck2b_7 ck2b_8 {237.2*wire_scale}
cwck2b_0 ck2b_0 vss {1.761f*cap_scale*wire_scale}
cwck2b_1 ck2b_1 vss {3.523f*cap_scale*wire_scale}
cwck2b_2 ck2b_2 vss {3.523f*cap_scale*wire_scale}
cwck2b_3 ck2b_3 vss {3.523f*cap_scale*wire_scale}
cwck2b_4 ck2b vss {3.523f*cap_scale*wire_scale}
cwck2b_5 ck2b_5 vss {3.523f*cap_scale*wire_scale}
cwck2b_6 ck2b_6 vss {3.523f*cap_scale*wire_scale}
cwck2b_7 ck2b_7 vss {3.523f*cap_scale*wire_scale}
cwck2b_8 ck2b_8 vss {1.761f*cap_scale*wire_scale}
rck2q_s0 ck2q_0 ck2q_1 {237.2*wire_scale}
rck2q_s1 ck2q_1 ck2q_2 {237.2*wire_scale}
rck2q_s2 ck2q_2 ck2q_3 {237.2*wire_scale}
rck2q_s3 ck2q_3 ck2q {237.2*wire_scale}
rck2q_s4 ck2q ck2q_5 {237.2*wire_scale}
rck2q_s5 ck2q_5 ck2q_6 {237.2*wire_scale}
rck2q_s6 ck2q_6 ck2q_7 {237.2*wire_scale}
rck2q_s7 ck2q_7 ck2q_8 {237.2*wire_scale}
cwck2q_0 ck2q_0 vss {1.761f*cap_scale*wire_scale}
cwck2q_1 ck2q_1 vss {3.523f*cap_scale*wire_scale}
cwck2q_2 ck2q_2 vss {3.523f*cap_scale*wire_scale}
cwck2q_3 ck2q_3 vss {3.523f*cap_scale*wire_scale}
cwck2q_4 ck2q vss {3.523f*cap_scale*wire_scale}
cwck2q_5 ck2q_5 vss {3.523f*cap_scale*wire_scale}
cwck2q_6 ck2q_6 vss {3.523f*cap_scale*wire_scale}
cwck2q_7 ck2q_7 vss {3.523f*cap_scale*wire_scale}
cwck2q_8 ck2q_8 vss {1.761f*cap_scale*wire_scale}
rck2qb_s0 ck2qb_0 ck2qb_1 {237.2*wire_scale}
rck2qb_s1 ck2qb_1 ck2qb_2 {237.2*wire_scale}
rck2qb_s2 ck2qb_2 ck2qb_3 {237.2*wire_scale}
rck2qb_s3 ck2qb_3 ck2qb {237.2*wire_scale}
rck2qb_s4 ck2qb ck2qb_5 {237.2*wire_scale}
rck2qb_s5 ck2qb_5 ck2qb_6 {237.2*wire_scale}
rck2qb_s6 ck2qb_6 ck2qb_7 {237.2*wire_scale}
rck2qb_s7 ck2qb_7 ck2qb_8 {237.2*wire_scale}
cwck2qb_0 ck2qb_0 vss {1.761f*cap_scale*wire_scale}
cwck2qb_1 ck2qb_1 vss {3.523f*cap_scale*wire_scale}
cwck2qb_2 ck2qb_2 vss {3.523f*cap_scale*wire_scale}
cwck2qb_3 ck2qb_3 vss {3.523f*cap_scale*wire_scale}
cwck2qb_4 ck2qb vss {3.523f*cap_scale*wire_scale}
cwck2qb_5 ck2qb_5 vss {3.523f*cap_scale*wire_scale}
cwck2qb_6 ck2qb_6 vss {3.523f*cap_scale*wire_scale}
cwck2qb_7 ck2qb_7 vss {3.523f*cap_scale*wire_scale}
cwck2qb_8 ck2qb_8 vss {1.761f*cap_scale*wire_scale}
xload1 ck_1 ckb_1 ck2_1 ck2b_1 ck2q_1 ck2qb_1 vdd vss rx_clkload1
xload2 ck_2 ckb_2 ck2_2 ck2b_2 ck2q_2 ck2qb_2 vdd vss rx_clkload1
xload3 ck_3 ckb_3 ck2_3 ck2b_3 ck2q_3 ck2qb_3 vdd vss rx_clkload1
xload5 ck_5 ckb_5 ck2_5 ck2b_5 ck2q_5 ck2qb_5 vdd vss rx_clkload1
xload6 ck_6 ckb_6 ck2_6 ck2b_6 ck2q_6 ck2qb_6 vdd vss rx_clkload1
xload7 ck_7 ckb_7 ck2_7 ck2b_7 ck2q_7 ck2qb_7 vdd vss rx_clkload1
xload8 ck_8 ckb_8 ck2_8 ck2b_8 ck2q_8 ck2qb_8 vdd vss rx_clkload1
.ends rx_spine

* rx_clkload7: the clock pins of seven bits of the group lumped on one node, for the block simulations' clock copies
* (halswing/blocks.py), which lump the group's load at the spine's root; from the leaves' netlists, per bit:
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

* rx_clkload1: the clock pins of one bit of the group at its column's tap of the spine (rx_spine): the clocked
* devices of its two rx_saff (one on ck, one on ckb) and two rx_demux2 (one on ck2, ck2b, one on ck2q, ck2qb), each
* with its source and drain on its own rail, per bit as rx_clkload7 lists them, and the leaves' 0.15 fF on those
* clock ports; tests/test_levels.py checks these counts against the leaves' netlists.
.subckt rx_clkload1 ck ckb ck2 ck2b ck2q ck2qb vdd vss
Nsat vss ck vss vss nmos_lvt l=20n nfin=4
Nsar vdd ck vdd vdd pmos_lvt l=20n nfin=2
Nsbt vss ckb vss vss nmos_lvt l=20n nfin=4
Nsbr vdd ckb vdd vdd pmos_lvt l=20n nfin=2
Nda1 vss ck2 vss vss nmos_lvt l=20n nfin=6
Nda2 vdd ck2 vdd vdd pmos_lvt l=20n nfin=6
Nda3 vss ck2b vss vss nmos_lvt l=20n nfin=6
Nda4 vdd ck2b vdd vdd pmos_lvt l=20n nfin=6
Ndb1 vss ck2q vss vss nmos_lvt l=20n nfin=6
Ndb2 vdd ck2q vdd vdd pmos_lvt l=20n nfin=6
Ndb3 vss ck2qb vss vss nmos_lvt l=20n nfin=6
Ndb4 vdd ck2qb vdd vdd pmos_lvt l=20n nfin=6
cck ck vss {0.15f*cap_scale*wire_scale}
cckb ckb vss {0.15f*cap_scale*wire_scale}
cck2 ck2 vss {0.15f*cap_scale*wire_scale}
cck2b ck2b vss {0.15f*cap_scale*wire_scale}
cck2q ck2q vss {0.15f*cap_scale*wire_scale}
cck2qb ck2qb vss {0.15f*cap_scale*wire_scale}
.ends rx_clkload1
