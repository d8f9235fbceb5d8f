* tx_clock: the forwarded clock's transmitter. txclk (4 GHz, in quadrature to the data) passes through a tx_mux4,
* then the replica tx_driver (codes ctc0..11). The keeper's taps vhi, vmid, vlo are ports: the group's one
* tx_rstring, in this column, gives them (spice/tx_taps.sp, placed by halswing_slice).
* The mux's ties, d0 d1 d2 d3 p0 p1 p2 p3 = vdd vss vss txclk txclk vss vss vdd: cell 0 (d0 while p0 = 1, p1 = 0)
* pulls yb low while txclk is high, cell 3 (d3 while p3 = 1, p0 = 0) pulls it high while txclk is low, cells 1 and 2
* stay off (p1 = p2 = 0), so yc = txclk. Each rising clock edge opens cell 0 through its phase device (p0, next to
* yb; its data device d0 held on), as a data bit's phase opens its cell with the data device set 1.5 UI before;
* each falling edge opens cell 3's pull-up through its phase device and its data device together (p0 and d3).
* Why: the first form (txclk on d0 of a cell held open: p0 = p3 = vdd, p1 = p2 = vss) sent each clock edge through
* the data device alone, the slower path: from txclk to the mux output 32.4 / 33.4 ps (rising / falling) at tt where a
* data bit takes 26.3 / 26.8 ps from its phase (blocks block_tx_mux4_replica and block_tx_mux4), and the clock
* reached the receiver bump 3 to 8 ps after the data eye's middle at every corner and wire scale, the flops sampling
* as late (scratch lane runs; Receiver clock and flop leaves notes, section "The lane's sampling margins"). With these
* ties, from txclk to the mux output (block_tx_mux4_replica, tt / ss / ff / tt with every wire load doubled):
* rising 24.2 / 33.9 / 18.6 / 33.5 ps, falling 26.4 / 38.5 / 19.7 / 36.3 ps, against the data's 26.3-26.8 /
* 36.9-38.9 / 20.0-20.3 / 36.3-36.9 ps and the first form's 32.4-33.4 / 45.4-49.0 / 24.9-25.0 / 45.1-46.2 ps.
* d3 on txclk: with d3 = vss (p0 alone carrying the clock, both edges through phase devices alone) y rose 23.6 and
* fell 22.5 ps after txclk at tt, 2.7 and 4.3 ps ahead of the data, and the clock line's level at ss with doubled
* wires moved 7.8 mV; with d0 on txclk as well (each edge through a data and a phase device) the replica was 2 to 3 ps
* slower than the data (mean of both edges) and the level moved by 6.4 mV at ss and 11.7 mV at ss with doubled wires.
* These ties kept the clock line's level within 0.6 mV of the first form's at every corner and wire scale (scratch
* lanes), and the clock's mux took 0.145 fJ a bit against 0.159 (lane's meters, tt).
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   txclk  15 um M3 x 0.1540 = 2.309 fF  from the group's clock tree
*   vhi, vmid, vlo  8 um M2 x 0.1845 = 1.476 fF each  the taps' spine to the keeper
.subckt tx_clock txclk ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txcpad vhi vmid vlo vdd vss
xmux vdd vss vss txclk txclk vss vss vdd yc vdd vss tx_mux4
xdrv yc txcpad ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref vhi vmid vlo vdd vss tx_driver
cwck txclk vss {2.309f*cap_scale*wire_scale}
cwhi vhi vss {1.476f*cap_scale*wire_scale}
cwmid vmid vss {1.476f*cap_scale*wire_scale}
cwlo vlo vss {1.476f*cap_scale*wire_scale}
.ends tx_clock
