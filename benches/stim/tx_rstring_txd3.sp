* Vtxd3: txd3's input (data, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
Vtxd3 txd3_in 0 pwl(
+ 0.0p {vdd*(1-dyn)} 1180.0p {vdd*(1-dyn)} 1195.0p {vdd} 2680.0p {vdd} 2695.0p {vdd*(1-dyn)} 3180.0p {vdd*(1-dyn)} 3195.0p {vdd} 3680.0p {vdd}
+ 3695.0p {vdd*(1-dyn)} 4680.0p {vdd*(1-dyn)} 4695.0p {vdd} 5680.0p {vdd} 5695.0p {vdd*(1-dyn)} 7180.0p {vdd*(1-dyn)} 7195.0p {vdd} 7680.0p {vdd}
+ 7695.0p {vdd*(1-dyn)} 8180.0p {vdd*(1-dyn)} 8195.0p {vdd} 8680.0p {vdd} 8695.0p {vdd*(1-dyn)} 9180.0p {vdd*(1-dyn)} 9195.0p {vdd} 10180.0p {vdd}
+ 10195.0p {vdd*(1-dyn)} 12680.0p {vdd*(1-dyn)} 12695.0p {vdd} 13180.0p {vdd} 13195.0p {vdd*(1-dyn)} 13680.0p {vdd*(1-dyn)} 13695.0p {vdd} 15680.0p {vdd}
+ 15695.0p {vdd*(1-dyn)} 24180.0p {vdd*(1-dyn)} 24195.0p {vdd} 32180.0p {vdd} 32195.0p {vdd*(1-dyn)})
