* Vtxclk: txclk's input (the complement of the 4 GHz clock as the transistor lane sends it, 15 ps edges); PWL
* written as text, included by blocks/tx_mux4/tx_mux4_tb_replica.sp.
Vtxclk txclk_in 0 pwl(
+ 0.0p 0 -320.0p 0 -305.0p {vdd} -195.0p {vdd} -180.0p 0 -70.0p 0 -55.0p {vdd} 55.0p {vdd}
+ 70.0p 0 180.0p 0 195.0p {vdd} 305.0p {vdd} 320.0p 0 430.0p 0 445.0p {vdd} 555.0p {vdd}
+ 570.0p 0 680.0p 0 695.0p {vdd} 805.0p {vdd} 820.0p 0 930.0p 0 945.0p {vdd} 1055.0p {vdd}
+ 1070.0p 0 1180.0p 0 1195.0p {vdd} 1305.0p {vdd} 1320.0p 0 1430.0p 0 1445.0p {vdd} 1555.0p {vdd}
+ 1570.0p 0 1680.0p 0 1695.0p {vdd} 1805.0p {vdd} 1820.0p 0 1930.0p 0 1945.0p {vdd} 2055.0p {vdd}
+ 2070.0p 0 2180.0p 0 2195.0p {vdd} 2305.0p {vdd} 2320.0p 0 2430.0p 0 2445.0p {vdd} 2555.0p {vdd}
+ 2570.0p 0 2680.0p 0 2695.0p {vdd} 2805.0p {vdd} 2820.0p 0 2930.0p 0 2945.0p {vdd} 3055.0p {vdd}
+ 3070.0p 0 3180.0p 0 3195.0p {vdd} 3305.0p {vdd} 3320.0p 0 3430.0p 0 3445.0p {vdd} 3555.0p {vdd}
+ 3570.0p 0 3680.0p 0 3695.0p {vdd} 3805.0p {vdd} 3820.0p 0 3930.0p 0 3945.0p {vdd} 4055.0p {vdd}
+ 4070.0p 0 4180.0p 0 4195.0p {vdd} 4305.0p {vdd} 4320.0p 0 4430.0p 0 4445.0p {vdd} 4555.0p {vdd}
+ 4570.0p 0 4680.0p 0 4695.0p {vdd} 4805.0p {vdd} 4820.0p 0 4930.0p 0 4945.0p {vdd} 5055.0p {vdd}
+ 5070.0p 0 5180.0p 0 5195.0p {vdd} 5305.0p {vdd} 5320.0p 0 5430.0p 0 5445.0p {vdd} 5555.0p {vdd}
+ 5570.0p 0 5680.0p 0 5695.0p {vdd} 5805.0p {vdd} 5820.0p 0 5930.0p 0 5945.0p {vdd} 6055.0p {vdd}
+ 6070.0p 0 6180.0p 0 6195.0p {vdd} 6305.0p {vdd} 6320.0p 0 6430.0p 0 6445.0p {vdd} 6555.0p {vdd}
+ 6570.0p 0 6680.0p 0 6695.0p {vdd} 6805.0p {vdd} 6820.0p 0 6930.0p 0 6945.0p {vdd} 7055.0p {vdd}
+ 7070.0p 0 7180.0p 0 7195.0p {vdd} 7305.0p {vdd} 7320.0p 0 7430.0p 0 7445.0p {vdd} 7555.0p {vdd}
+ 7570.0p 0 7680.0p 0 7695.0p {vdd} 7805.0p {vdd} 7820.0p 0 7930.0p 0 7945.0p {vdd} 8055.0p {vdd}
+ 8070.0p 0 8180.0p 0 8195.0p {vdd} 8305.0p {vdd} 8320.0p 0 8430.0p 0 8445.0p {vdd})
