* Vtxd3: txd3's input (data, the complement of the wanted level; 254 bits of PRBS7 and two zeros at 8 Gb/s, 15 ps
* edges); PWL written as text, included by blocks/tx_mux4/tx_mux4_tb_delay.sp.
Vtxd3 txd3_in 0 pwl(
+ 0.0p 0 1180.0p 0 1195.0p {vdd} 2680.0p {vdd} 2695.0p 0 3180.0p 0 3195.0p {vdd} 3680.0p {vdd}
+ 3695.0p 0 4680.0p 0 4695.0p {vdd} 5680.0p {vdd} 5695.0p 0 7180.0p 0 7195.0p {vdd} 7680.0p {vdd}
+ 7695.0p 0 8180.0p 0 8195.0p {vdd} 8680.0p {vdd} 8695.0p 0 9180.0p 0 9195.0p {vdd} 10180.0p {vdd}
+ 10195.0p 0 12680.0p 0 12695.0p {vdd} 13180.0p {vdd} 13195.0p 0 13680.0p 0 13695.0p {vdd} 15680.0p {vdd}
+ 15695.0p 0 17180.0p 0 17195.0p {vdd} 18680.0p {vdd} 18695.0p 0 19180.0p 0 19195.0p {vdd} 20180.0p {vdd}
+ 20195.0p 0 20680.0p 0 20695.0p {vdd} 21680.0p {vdd} 21695.0p 0 22680.0p 0 22695.0p {vdd} 23180.0p {vdd}
+ 23195.0p 0 24180.0p 0 24195.0p {vdd} 24680.0p {vdd} 24695.0p 0 25180.0p 0 25195.0p {vdd} 25680.0p {vdd}
+ 25695.0p 0 26680.0p 0 26695.0p {vdd} 27180.0p {vdd} 27195.0p 0 29180.0p 0 29195.0p {vdd} 29680.0p {vdd}
+ 29695.0p 0 30680.0p 0 30695.0p {vdd})
