* tx_driver: the dynamic low-swing driver of one line: tx_pulse fires a charge pulse on each edge of a,
* tx_drive delivers it (with its trim legs, codes c0..c11), tx_keeper holds the level between edges.
* Used for the data bit (in tx_slice) and, as a replica, for the forwarded clock (in tx_clock).
* Wire loads on the nets between leaves, {C*cap_scale*wire_scale}, from the floorplan (halswing/floorplan.py, docs/floorplan.md): length on its layer times the
* kit's capacitance per um of that layer (the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc -capacitance, fF/um):
*   a       6 um M2 x 0.1845 =  1.107 fF  mux output to the pulse gates and the keeper
*   pg      4 um M2 x 0.1845 =  0.738 fF  pulse gate to the output pull-up and its legs
*   ng      4 um M2 x 0.1845 =  0.738 fF  pulse gate to the output pull-down and its legs
*   pad    30 um M5 x 0.1716 =  5.148 fF  output devices and keeper to a far-row bump; the clock's replica takes the
*                                         same (its bump is in the near row) so that it stays the data driver's replica
.subckt tx_driver a pad c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref vhi vmid vlo vdd vss
xpulse a pg ng vdd vss tx_pulse
xdrive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pad vdd vss tx_drive
xkeep a enref vhi vmid vlo pad vdd vss tx_keeper
cwa a vss {1.107f*cap_scale*wire_scale}
cwpg pg vss {0.738f*cap_scale*wire_scale}
cwng ng vss {0.738f*cap_scale*wire_scale}
cwpad pad vss {5.148f*cap_scale*wire_scale}
.ends tx_driver
