* Vtxd2: txd2's input (data, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
Vtxd2 txd2_in 0 pwl(
+ 0.0p {vdd*(1-dyn)} 1555.0p {vdd*(1-dyn)} 1570.0p {vdd} 4555.0p {vdd} 4570.0p {vdd*(1-dyn)} 5055.0p {vdd*(1-dyn)} 5070.0p {vdd} 7555.0p {vdd}
+ 7570.0p {vdd*(1-dyn)} 8555.0p {vdd*(1-dyn)} 8570.0p {vdd} 10555.0p {vdd} 10570.0p {vdd*(1-dyn)} 11055.0p {vdd*(1-dyn)} 11070.0p {vdd} 11555.0p {vdd}
+ 11570.0p {vdd*(1-dyn)} 12055.0p {vdd*(1-dyn)} 12070.0p {vdd} 13555.0p {vdd} 13570.0p {vdd*(1-dyn)} 15555.0p {vdd*(1-dyn)} 15570.0p {vdd} 16555.0p {vdd}
+ 16570.0p {vdd*(1-dyn)} 24555.0p {vdd*(1-dyn)} 24570.0p {vdd})
