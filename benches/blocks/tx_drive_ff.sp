* tx_drive block bench at corner ff: FF models, vdd 0.735 V, 0 C, res_scale = cap_scale = 0.85.
* tx_mux4 -> tx_pulse -> tx_drive + tx_keeper + tx_rstring, PRBS7 + runs at codes 6, 0, 12.
* Run: scripts/ngspice.sh benches/blocks/tx_drive_ff.sp LOG (needs build/netlist/tx_*.spice from
* scripts/netlist.sh and build/kit/kit_cells.spice from scripts/kitcells.py).
.param vdd=0.735 cap_scale=0.85 res_scale=0.85 wire_scale=1 code=6
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 0
.include tx_circuit.sp
.include tx_drive_control.sp
.end
