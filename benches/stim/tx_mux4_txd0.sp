* Vtxd0: txd0's input (data, the complement of the wanted level; 254 bits of PRBS7 and two zeros at 8 Gb/s, 15 ps
* edges); PWL written as text, included by blocks/tx_mux4/tx_mux4_tb_delay.sp.
Vtxd0 txd0_in 0 pwl(
+ 0.0p 0 1305.0p 0 1320.0p {vdd} 2805.0p {vdd} 2820.0p 0 3305.0p 0 3320.0p {vdd} 4305.0p {vdd}
+ 4320.0p 0 4805.0p 0 4820.0p {vdd} 5805.0p {vdd} 5820.0p 0 6805.0p 0 6820.0p {vdd} 7305.0p {vdd}
+ 7320.0p 0 8305.0p 0 8320.0p {vdd} 8805.0p {vdd} 8820.0p 0 9305.0p 0 9320.0p {vdd} 9805.0p {vdd}
+ 9820.0p 0 10805.0p 0 10820.0p {vdd} 11305.0p {vdd} 11320.0p 0 13305.0p 0 13320.0p {vdd} 13805.0p {vdd}
+ 13820.0p 0 14805.0p 0 14820.0p {vdd} 16305.0p {vdd} 16320.0p 0 17305.0p 0 17320.0p {vdd} 17805.0p {vdd}
+ 17820.0p 0 18305.0p 0 18320.0p {vdd} 19305.0p {vdd} 19320.0p 0 19805.0p 0 19820.0p {vdd} 20305.0p {vdd}
+ 20320.0p 0 21805.0p 0 21820.0p {vdd} 22305.0p {vdd} 22320.0p 0 23805.0p 0 23820.0p {vdd} 24805.0p {vdd}
+ 24820.0p 0 25805.0p 0 25820.0p {vdd} 26805.0p {vdd} 26820.0p 0 27305.0p 0 27320.0p {vdd} 27805.0p {vdd}
+ 27820.0p 0 28305.0p 0 28320.0p {vdd} 28805.0p {vdd} 28820.0p 0 29305.0p 0 29320.0p {vdd} 29805.0p {vdd}
+ 29820.0p 0)
