* Vtxd2: txd2's input (data, the complement of the wanted level; 254 bits of PRBS7 and two zeros at 8 Gb/s, 15 ps
* edges); PWL written as text, included by blocks/tx_mux4/tx_mux4_tb_delay.sp.
Vtxd2 txd2_in 0 pwl(
+ 0.0p 0 1555.0p 0 1570.0p {vdd} 4555.0p {vdd} 4570.0p 0 5055.0p 0 5070.0p {vdd} 7555.0p {vdd}
+ 7570.0p 0 8555.0p 0 8570.0p {vdd} 10555.0p {vdd} 10570.0p 0 11055.0p 0 11070.0p {vdd} 11555.0p {vdd}
+ 11570.0p 0 12055.0p 0 12070.0p {vdd} 13555.0p {vdd} 13570.0p 0 15555.0p 0 15570.0p {vdd} 16555.0p {vdd}
+ 16570.0p 0 17055.0p 0 17070.0p {vdd} 18555.0p {vdd} 18570.0p 0 19055.0p 0 19070.0p {vdd} 19555.0p {vdd}
+ 19570.0p 0 20555.0p 0 20570.0p {vdd} 21555.0p {vdd} 21570.0p 0 23055.0p 0 23070.0p {vdd} 23555.0p {vdd}
+ 23570.0p 0 24055.0p 0 24070.0p {vdd} 24555.0p {vdd} 24570.0p 0 25055.0p 0 25070.0p {vdd} 26055.0p {vdd}
+ 26070.0p 0 28555.0p 0 28570.0p {vdd} 29055.0p {vdd} 29070.0p 0 29555.0p 0 29570.0p {vdd} 31555.0p {vdd}
+ 31570.0p 0 32055.0p 0 32070.0p {vdd})
