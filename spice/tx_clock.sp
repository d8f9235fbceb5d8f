* tx_clock: the forwarded clock's transmitter. txclk (4 GHz, in quadrature to the data) passes through a tx_mux4
* whose first branch is held open (p0 = p3 = vdd, p1 = p2 = vss; d1..d3 tied low): the mux's own data-to-output delay, so
* that the clock leaves the mux as late as the data does. Then the replica tx_driver (codes ctc0..11) and a
* tx_rstring of its own on the clock supply.
* Wire loads, {C*cap_scale*wire_scale} at 0.2 fF/um:
*   txclk  15 um (from the clock tree)   3.0 fF
*   vhi, vmid, vlo  8 um each            1.6 fF
.subckt tx_clock txclk ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref txcpad vdd vss
xmux txclk vss vss vss vdd vss vss vdd yc vdd vss tx_mux4
xdrv yc txcpad ctc0 ctc1 ctc2 ctc3 ctc4 ctc5 ctc6 ctc7 ctc8 ctc9 ctc10 ctc11 enref vhi vmid vlo vdd vss tx_driver
xstr vhi vmid vlo vdd vss tx_rstring
cwck txclk vss {3f*cap_scale*wire_scale}
cwhi vhi vss {1.6f*cap_scale*wire_scale}
cwmid vmid vss {1.6f*cap_scale*wire_scale}
cwlo vlo vss {1.6f*cap_scale*wire_scale}
.ends tx_clock
