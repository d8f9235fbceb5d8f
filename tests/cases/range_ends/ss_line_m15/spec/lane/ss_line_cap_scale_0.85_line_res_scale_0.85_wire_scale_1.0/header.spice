* ss line_cap_scale=0.85 line_res_scale=0.85 wire_scale=1.0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
