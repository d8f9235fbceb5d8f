* tx_keeper block bench at corner ss: SS models, vdd 0.665 V, 100 C, res_scale = cap_scale = 1.15.
* tx_keeper + tx_rstring: held levels, taps, string current, reference-mode settle.
* Run: scripts/ngspice.sh benches/blocks/tx_keeper_ss.sp LOG (needs build/netlist/tx_*.spice from
* scripts/netlist.sh and build/kit/kit_cells.spice from scripts/kitcells.py).
.param vdd=0.665 cap_scale=1.15 res_scale=1.15 wire_scale=1 code=6
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 100
.include tx_keeper_circuit.sp
.end
