* rx_clock block bench at corner ff: FF models, vdd 0.735 V, 0 C, res_scale = cap_scale = 0.85, wire_scale = 1.
* rx_clock (replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2) with eight bits' clock load, flop and demux
* figures; circuit and analysis in rx_clock_tran.sp. Run: scripts/ngspice.sh benches/blocks/rx_clock_ff.sp LOG
.param vdd=0.735 cap_scale=0.85 res_scale=0.85 wire_scale=1
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 0
.option reltol=1e-3
.include rx_clock_tran.sp
.end
