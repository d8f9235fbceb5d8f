* tx_slice: the data bit's transmitter: tx_mux4 serialises txd0..3 (2 GHz) into 8 Gb/s CMOS with the quarter-rate
* phases ph0..3, tx_driver sends it at low swing. The keeper's taps vhi, vmid, vlo are ports: the group's one
* tx_rstring gives them, in the clock's column, on the taps' spine (spice/tx_taps.sp, placed by halswing_slice).
* Wire loads, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   txd0..3  15 um M3 x 0.1540 = 2.309 fF each  from the serialiser's last flops, 15 um inward
*   ph0..3   15 um M3 x 0.1540 = 2.309 fF each  this bit's branch, down from the group's phase spine
*   y        is tx_driver's input a (its wire is written there)
*   vhi, vmid, vlo  8 um M2 x 0.1845 = 1.476 fF each  the taps' spine to the keeper
.subckt tx_slice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 enref txpad vhi vmid vlo vdd vss
xmux txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 y vdd vss tx_mux4
xdrv y txpad dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 enref vhi vmid vlo vdd vss tx_driver
cwd0 txd0 vss {2.309f*cap_scale*wire_scale}
cwd1 txd1 vss {2.309f*cap_scale*wire_scale}
cwd2 txd2 vss {2.309f*cap_scale*wire_scale}
cwd3 txd3 vss {2.309f*cap_scale*wire_scale}
cwp0 ph0 vss {2.309f*cap_scale*wire_scale}
cwp1 ph1 vss {2.309f*cap_scale*wire_scale}
cwp2 ph2 vss {2.309f*cap_scale*wire_scale}
cwp3 ph3 vss {2.309f*cap_scale*wire_scale}
cwhi vhi vss {1.476f*cap_scale*wire_scale}
cwmid vmid vss {1.476f*cap_scale*wire_scale}
cwlo vlo vss {1.476f*cap_scale*wire_scale}
.ends tx_slice
