* Vtxd1: txd1's input (data, the complement of the wanted level; 254 bits of PRBS7 and two zeros at 8 Gb/s, 15 ps
* edges); PWL written as text, included by blocks/tx_mux4/tx_mux4_tb_delay.sp.
Vtxd1 txd1_in 0 pwl(
+ 0.0p 0 1430.0p 0 1445.0p {vdd} 1930.0p {vdd} 1945.0p 0 2430.0p 0 2445.0p {vdd} 3430.0p {vdd}
+ 3445.0p 0 3930.0p 0 3945.0p {vdd} 4430.0p {vdd} 4445.0p 0 5930.0p 0 5945.0p {vdd} 6430.0p {vdd}
+ 6445.0p 0 7930.0p 0 7945.0p {vdd} 8930.0p {vdd} 8945.0p 0 9930.0p 0 9945.0p {vdd} 10930.0p {vdd}
+ 10945.0p 0 11430.0p 0 11445.0p {vdd} 11930.0p {vdd} 11945.0p 0 12430.0p 0 12445.0p {vdd} 12930.0p {vdd}
+ 12945.0p 0 13430.0p 0 13445.0p {vdd} 13930.0p {vdd} 13945.0p 0 17430.0p 0 17445.0p {vdd} 20430.0p {vdd}
+ 20445.0p 0 20930.0p 0 20945.0p {vdd} 23430.0p {vdd} 23445.0p 0 24430.0p 0 24445.0p {vdd} 26430.0p {vdd}
+ 26445.0p 0 26930.0p 0 26945.0p {vdd} 27430.0p {vdd} 27445.0p 0 27930.0p 0 27945.0p {vdd} 29430.0p {vdd}
+ 29445.0p 0 31430.0p 0 31445.0p {vdd})
