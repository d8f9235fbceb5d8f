* tx_keeper block bench at corner ff: FF models, vdd 0.735 V, 0 C, res_scale = cap_scale = 0.85.
* tx_keeper + tx_rstring: held levels, taps, string current, reference-mode settle.
* Run: scripts/ngspice.sh benches/blocks/tx_keeper_ff.sp LOG (needs build/netlist/tx_*.spice from
* scripts/netlist.sh and build/kit/kit_cells.spice from scripts/kitcells.py).
.param vdd=0.735 cap_scale=0.85 res_scale=0.85 wire_scale=1 code=6
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 0
.include tx_keeper_circuit.sp
.end
