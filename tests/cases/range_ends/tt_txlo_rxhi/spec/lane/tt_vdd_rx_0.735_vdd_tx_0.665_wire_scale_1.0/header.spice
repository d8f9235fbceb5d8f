* tt vdd_rx=0.735 vdd_tx=0.665 wire_scale=1.0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
