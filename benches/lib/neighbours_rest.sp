* The channel's two neighbours at rest: each line held by its own tx_keeper on one tx_rstring, with the wire loads of
* spice/tx_slice.sp (taps), spice/tx_driver.sp (pad) and spice/rx_slice.sp (rxpad), and bumps at both ends. The
* including deck holds the keepers' inputs still (a = 0 on line a, 1 on line b: naa, nba from kit inverters), feeds
* vnb at {vdd} and includes hs_bump and hs_channel (lines na_t/na_r and nb_t/nb_r).
xnakeep naa 0 nvhi nvmid nvlo na_t vnb 0 tx_keeper
xnbkeep nba 0 nvhi nvmid nvlo nb_t vnb 0 tx_keeper
xnstr nvhi nvmid nvlo vnb 0 tx_rstring
cnwhi nvhi 0 {1.476f*cap_scale*wire_scale}
cnwmid nvmid 0 {1.476f*cap_scale*wire_scale}
cnwlo nvlo 0 {1.476f*cap_scale*wire_scale}
cnapad na_t 0 {5.148f*cap_scale*wire_scale}
cnbpad nb_t 0 {5.148f*cap_scale*wire_scale}
xnabt na_t 0 hs_bump
xnabr na_r 0 hs_bump
cnawin na_r 0 {5.148f*cap_scale*wire_scale}
xnbbt nb_t 0 hs_bump
xnbbr nb_r 0 hs_bump
cnbwin nb_r 0 {5.148f*cap_scale*wire_scale}
