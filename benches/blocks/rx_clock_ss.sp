* rx_clock block bench at corner ss: SS models, vdd 0.665 V, 100 C, res_scale = cap_scale = 1.15, wire_scale = 1.
* rx_clock (replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2) with eight bits' clock load, flop and demux
* figures; circuit and analysis in rx_clock_tran.sp. Run: scripts/ngspice.sh benches/blocks/rx_clock_ss.sp LOG
.param vdd=0.665 cap_scale=1.15 res_scale=1.15 wire_scale=1
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 100
.option reltol=1e-3
.include rx_clock_tran.sp
.end
