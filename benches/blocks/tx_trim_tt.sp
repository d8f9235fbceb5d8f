* tx_trim block bench at corner tt: TT models, vdd 0.7 V, 25 C, res_scale = cap_scale = 1.0.
* The same chain, the line DC level under PRBS7 at every code 0..12.
* Run: scripts/ngspice.sh benches/blocks/tx_trim_tt.sp LOG (needs build/netlist/tx_*.spice from
* scripts/netlist.sh and build/kit/kit_cells.spice from scripts/kitcells.py).
.param vdd=0.7 cap_scale=1.0 res_scale=1.0 wire_scale=1 code=6
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.include tx_circuit.sp
.include tx_trim_control.sp
.end
