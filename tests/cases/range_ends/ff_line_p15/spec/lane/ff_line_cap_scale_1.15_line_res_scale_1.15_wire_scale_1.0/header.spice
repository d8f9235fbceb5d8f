* ff line_cap_scale=1.15 line_res_scale=1.15 wire_scale=1.0
.param vdd=0.735
