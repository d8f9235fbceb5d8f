* rx_clock block bench at corner tt: TT models, vdd 0.7 V, 25 C, res_scale = cap_scale = 1.0, wire_scale = 1.
* rx_clock (replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2) with eight bits' clock load, flop and demux
* figures; circuit and analysis in rx_clock_tran.sp. Run: scripts/ngspice.sh benches/blocks/rx_clock_tt.sp LOG
.param vdd=0.7 cap_scale=1.0 res_scale=1.0 wire_scale=1
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.option reltol=1e-3
.include rx_clock_tran.sp
.end
