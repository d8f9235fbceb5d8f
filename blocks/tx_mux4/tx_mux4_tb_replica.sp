* block_tx_mux4_replica: tx_mux4 as the forwarded clock's level uses it, spice/tx_clock.sp (with the wire loads
* written there and in spice/tx_driver.sp): tied as that level ties it (txclk on d3 and p0, d0 = p3 = vdd, the rest
* low; its text gives the reasons), into the replica tx_driver (code 6) with its own tx_rstring, on a bump, the 2 mm
* channel (its neighbours at rest) and a bump. Transistors: the leaves' schematic netlists, which signoff supplies at
* the corner it is given, with the kit inverters' own netlists (ports VSS VDD A Y). Needs build/channel/channel.spice.
* txclk: the 4 GHz clock as the transistor lane sends it (halswing/lane.py), a kit inverter (INVx4) fed by a PWL
* with 15 ps edges, one edge every 125 ps. Figures over 16 rising and 16 falling edges from 3 ns on:
*   clk_delay_rise_ps, clk_delay_fall_ps  mean delay from txclk's crossing of vdd/2 (at the mux's pins) to the mux
*                                         output's, rising / falling
*   clk_delay_pp_ps                       the spread of both (max - min)
*   yc_rise_ps, yc_fall_ps                the mux output's 20-80 % edge times, mean
.include ../../spice/tx_driver.sp
.include ../../spice/tx_clock.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

* supplies: vddc feeds the clock path, vbench the bench's kit inverter; chi is the code rail; enref = 0
Vddc vddc 0 {vdd}
Vbench vbench 0 {vdd}
Vchi chi 0 {vdd}
Venref enref 0 0

* txclk: PWL (15 ps edges, the complement) into a kit inverter
.include ../../benches/stim/tx_mux4_replica_txclk.sp
Xtxclk 0 vbench txclk_in txclk INVx4_ASAP7_75t_R

* the clock's transmitter at code 6 (c0..c5 = 0, c6..c11 = 1)
Xclk txclk 0 0 0 0 0 0 chi chi chi chi chi chi enref txcpad vhi vmid vlo vddc 0 tx_clock
* the keeper's taps: the group's one tx_rstring gives them in the lane (spice/tx_taps.sp, nine keepers on it);
* here the clock's replica alone has a tx_rstring of its own at the group's value, which stands for the group's string
* (the taps' move under the group's nine keepers is bench block_tx_rstring_shared's)
Xstr vhi vmid vlo vddc 0 tx_rstring

* the line (bench side): bump, the 2 mm channel (build/channel/channel.spice) between its two neighbours, bump; at
* the far end rx_slice's rxpad wire (its cwin in spice/rx_slice.sp) and 2 fF standing in for rx_amp's input
Xbt txcpad 0 hs_bump
Xch txcpad far na_t na_r nb_t nb_r 0 hs_channel
Xbr far 0 hs_bump
Cwin far 0 {5.148f*cap_scale*wire_scale}
Crxin far 0 {2f*cap_scale}
* the neighbours at rest: each line held by its own tx_keeper (a = 0 on line a, 1 on line b, from kit inverters) on
* its own tx_rstring, with the wire loads of spice/tx_slice.sp (taps), spice/tx_driver.sp (pad) and
* spice/rx_slice.sp (rxpad), and bumps at both ends; supply vnb
Vnb vnb 0 {vdd}
Vnain nain 0 {vdd}
Xna 0 vnb nain naa INVx2_ASAP7_75t_R
Vnbin nbin 0 0
Xnb 0 vnb nbin nba INVx2_ASAP7_75t_R
.include ../../benches/lib/neighbours_rest.sp

.control
set num_threads=1
tran 0.5p 9000p 0 1p
meas tran vdd_v find v(vddc) at=100p > /dev/null
let v50 = 0.5 * vdd_v
let v20 = 0.2 * vdd_v
let v80 = 0.8 * vdd_v
let sr = 0
let sf = 0
let er = 0
let ef = 0
let lo = 1
let hi = -1
let k = 1
while k <= 16
  meas tran ti when v(txclk)=$&v50 rise=$&k td=3000p > /dev/null
  meas tran to when v(xclk.yc)=$&v50 rise=1 td=$&ti > /dev/null
  meas tran t20 when v(xclk.yc)=$&v20 rise=1 td=$&ti > /dev/null
  meas tran t80 when v(xclk.yc)=$&v80 rise=1 td=$&ti > /dev/null
  let d = to - ti
  let sr = sr + d
  let er = er + t80 - t20
  if d < lo
    let lo = d
  end
  if d > hi
    let hi = d
  end
  meas tran ti when v(txclk)=$&v50 fall=$&k td=3000p > /dev/null
  meas tran to when v(xclk.yc)=$&v50 fall=1 td=$&ti > /dev/null
  meas tran t80 when v(xclk.yc)=$&v80 fall=1 td=$&ti > /dev/null
  meas tran t20 when v(xclk.yc)=$&v20 fall=1 td=$&ti > /dev/null
  let d = to - ti
  let sf = sf + d
  let ef = ef + t20 - t80
  if d < lo
    let lo = d
  end
  if d > hi
    let hi = d
  end
  let k = k + 1
end
let clk_delay_rise_ps = sr / 16 * 1e12
let clk_delay_fall_ps = sf / 16 * 1e12
let clk_delay_pp_ps = (hi - lo) * 1e12
let yc_rise_ps = er / 16 * 1e12
let yc_fall_ps = ef / 16 * 1e12
echo "clk_delay_rise_ps = $&clk_delay_rise_ps"
echo "clk_delay_fall_ps = $&clk_delay_fall_ps"
echo "clk_delay_pp_ps = $&clk_delay_pp_ps"
echo "yc_rise_ps = $&yc_rise_ps"
echo "yc_fall_ps = $&yc_fall_ps"
.endc
.end
