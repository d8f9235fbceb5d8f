* Vtxd1: txd1's input (data, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
Vtxd1 txd1_in 0 pwl(
+ 0.0p {vdd*(1-dyn)} 1430.0p {vdd*(1-dyn)} 1445.0p {vdd} 1930.0p {vdd} 1945.0p {vdd*(1-dyn)} 2430.0p {vdd*(1-dyn)} 2445.0p {vdd} 3430.0p {vdd}
+ 3445.0p {vdd*(1-dyn)} 3930.0p {vdd*(1-dyn)} 3945.0p {vdd} 4430.0p {vdd} 4445.0p {vdd*(1-dyn)} 5930.0p {vdd*(1-dyn)} 5945.0p {vdd} 6430.0p {vdd}
+ 6445.0p {vdd*(1-dyn)} 7930.0p {vdd*(1-dyn)} 7945.0p {vdd} 8930.0p {vdd} 8945.0p {vdd*(1-dyn)} 9930.0p {vdd*(1-dyn)} 9945.0p {vdd} 10930.0p {vdd}
+ 10945.0p {vdd*(1-dyn)} 11430.0p {vdd*(1-dyn)} 11445.0p {vdd} 11930.0p {vdd} 11945.0p {vdd*(1-dyn)} 12430.0p {vdd*(1-dyn)} 12445.0p {vdd} 12930.0p {vdd}
+ 12945.0p {vdd*(1-dyn)} 13430.0p {vdd*(1-dyn)} 13445.0p {vdd} 13930.0p {vdd} 13945.0p {vdd*(1-dyn)} 24430.0p {vdd*(1-dyn)} 24445.0p {vdd})
