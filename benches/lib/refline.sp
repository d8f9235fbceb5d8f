* hs_refline: the forwarded reference's interposer trace, bench side (not IP), 2 mm as the data lines: shielded by a
* ground line on each side, so it carries DC and the transmitter's slow moves, no neighbour's crosstalk. Four RC
* sections of the channel model's figures (halswing/channel.py, TraceParams): 9.0 ohm/mm (2 um x 1 um copper),
* 0.2 pF/mm to ground and 0.03 pF/mm to each shield, 0.26 pF/mm in all: 4.5 ohm and 0.13 pF a section. Its
* inductance is left out (no current flows but the line's own charging). Its R and C are the interposer's, scaled by
* line_res_scale and line_cap_scale (halswing/deck.py, line_scale_lines), as the channel and the bumps are.
.subckt hs_refline a b vss
rl1 a n1 {4.5*line_res_scale}
cl1 n1 vss {0.13p*line_cap_scale}
rl2 n1 n2 {4.5*line_res_scale}
cl2 n2 vss {0.13p*line_cap_scale}
rl3 n2 n3 {4.5*line_res_scale}
cl3 n3 vss {0.13p*line_cap_scale}
rl4 n3 b {4.5*line_res_scale}
cl4 b vss {0.13p*line_cap_scale}
.ends hs_refline
* bench_vref: the reference as a receive block's bench gets it, for the decks that have no transmitter: the transmit
* die's vmid as the group's string gives it (tx_rstring's vmid divider: two 2.9 kohm from the transmit supply vtx and
* its 1 pF of decoupling, as the leaf draws them), the reference's bump (150 fF) at each end of hs_refline, and the
* receive die's rx_vref (spice/rx_vref.sp, which the deck includes). The string's resistors and decoupling are the
* die's (res_scale, cap_scale); the two bumps and the trace are the interposer's (line_res_scale, line_cap_scale).
* vtx is the transmit die's supply: a deck that moves the receiver's supply keeps vtx where it is. tests/test_reference.py holds these values to the leaf's.
.subckt bench_vref vref vtx vss
rtu vtx tm {2.9k*res_scale}
rtd tm vss {2.9k*res_scale}
ctd tm vss {1p*cap_scale}
ctb tm vss {150f*line_cap_scale}
xl tm rm vss hs_refline
crb rm vss {150f*line_cap_scale}
xrv rm vref vss rx_vref
.ends bench_vref
