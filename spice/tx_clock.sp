* tx_clock: the forwarded clock's transmitter. txclk (4 GHz, in quadrature to the data) passes through a tx_mux4
* whose first branch is held open (p0 = p3 = vdd, p1 = p2 = vss; d1..d3 tied low): the mux's own data-to-output delay, so
* that the clock leaves the mux as late as the data does. Then the replica tx_driver (codes ctc0..11) and a
* tx_rstring of its own on the clock supply.
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   txclk  15 um M3 x 0.1540 = 2.309 fF  from the group's clock tree
*   vhi, vmid, vlo  8 um M2 x 0.1845 = 1.476 fF each  string to keeper
.subckt tx_clock txclk ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txcpad vdd vss
xmux txclk vss vss vss vdd vss vss vdd yc vdd vss tx_mux4
xdrv yc txcpad ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref vhi vmid vlo vdd vss tx_driver
xstr vhi vmid vlo vdd vss tx_rstring
cwck txclk vss {2.309f*cap_scale*wire_scale}
cwhi vhi vss {1.476f*cap_scale*wire_scale}
cwmid vmid vss {1.476f*cap_scale*wire_scale}
cwlo vlo vss {1.476f*cap_scale*wire_scale}
.ends tx_clock
