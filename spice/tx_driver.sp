* tx_driver: the dynamic low-swing driver of one line: tx_pulse fires a charge pulse on each edge of a,
* tx_drive delivers it (with its trim legs, codes c0..c11), tx_keeper holds the level between edges.
* Used for the data bit (in tx_slice) and, as a replica, for the forwarded clock (in tx_clock).
* Wire loads on the nets between leaves, {C*cap_scale*wire_scale} at 0.2 fF/um of local routing:
*   a      6 um  (mux output to the pulse gates and the keeper)   1.2 fF
*   pg, ng 4 um  (pulse gates to the output devices and legs)     0.8 fF each
*   pad    10 um (output devices and keeper to the bump)          2.0 fF
.subckt tx_driver a pad c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref vhi vmid vlo vdd vss
xpulse a pg ng vdd vss tx_pulse
xdrive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pad vdd vss tx_drive
xkeep a enref vhi vmid vlo pad vdd vss tx_keeper
cwa a vss {1.2f*cap_scale*wire_scale}
cwpg pg vss {0.8f*cap_scale*wire_scale}
cwng ng vss {0.8f*cap_scale*wire_scale}
cwpad pad vss {2.0f*cap_scale*wire_scale}
.ends tx_driver
