* block_tx_pulse: tx_pulse's figures, its pulses as tx_drive and the line load them, through the slice's transmitter
* Run by signoff sim (signoff/halswing.toml, bench block_tx_pulse): signoff supplies the models, the corner's .params
* (vdd, res_scale, cap_scale, wire_scale), the leaves' netlists (build/netlist, `make netlists`) and the kit's
* standard cells, whose port order is (VSS VDD A Y). Needs build/channel/channel.spice (`make channel`).
* The circuit: txd0..3 and ph0..3 through kit inverters (INVx2 and INVx4, PWL and PULSE inputs with 15 ps edges) into
* the slice's transmitter as spice/tx_slice.sp builds it (tx_mux4, whose y drives tx_driver, spice/tx_driver.sp:
* tx_pulse, tx_drive, tx_keeper; tx_rstring; their wire loads) at code 6; the pad into a bump (150 fF), the 2 mm channel
* and a bump; at the far end rx_slice's rxpad wire and 2 fF for rx_amp's input. The channel's two neighbours rest,
* each held by its own tx_keeper (input still) on its own tx_rstring, with bumps at both ends.
* Supplies (each at {vdd}): vddd the slice's transmitter, vnb the neighbours, vbench the kit inverters.
* Pattern: 195 bits of PRBS7 (x^7 + x^6 + 1 from all ones) at 8 Gb/s, bit n in the window [500 ps + n*125 ps,
* +125 ps); the phases (ph_i high for 250 ps from i*125 ps, period 500 ps) run from t = 0; txd_i carries bits 4k + i
* and changes 1.5 UI before its window (halswing/lane.py's timing). From an operating point (the keeper holds the line
* at vhi); bits 0..63 let the level settle, bits 64..190 (one whole period) are measured.
* Printed, as name = number: td_pg_ps, the mean width of pg's low pulses at vdd/2 over the 32 that start in the
* window (pulses 14..45), and its smallest and largest (td_pg_min_ps, td_pg_max_ps); td_ng_ps and the same for ng's
* high pulses (15..46); pg_start_ps, pg's fall from 80 to 20 % of vdd at the start of pulse 14, pg_end_ps its rise
* from 20 to 80 % at the end, ng_start_ps and ng_end_ps the same for ng's pulse 15; delay_y_pg_ps, from y rising
* through vdd/2 to pg falling through it (pulse 14); swing_rx_mv and swing_tx_mv, the peak-to-peak of the receiver
* bump (rxpad) and of the pad over the window; dc_mv, the receiver bump's mean over the window minus vdd/2.
* (ngspice's meas also prints each measure it takes, pgf, pgr, ngr, ngf and the others, under its own name.)

.include ../../spice/tx_driver.sp
.include ../../spice/tx_slice.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

.param code=6
Vddd vddd 0 {vdd}
Vnb vnb 0 {vdd}
Vbench vbench 0 {vdd}

* the phases: ph_i high for 250 ps from i*125 ps, period 500 ps (the PULSE inputs carry the complement)
Vphin0 phin0 0 pulse(0 {vdd} 242.5p 15p 15p 235p 500p)
Vphin1 phin1 0 pulse({vdd} 0 117.5p 15p 15p 235p 500p)
Vphin2 phin2 0 pulse({vdd} 0 242.5p 15p 15p 235p 500p)
Vphin3 phin3 0 pulse(0 {vdd} 117.5p 15p 15p 235p 500p)
Xph0 0 vbench phin0 ph0 INVx4_ASAP7_75t_R
Xph1 0 vbench phin1 ph1 INVx4_ASAP7_75t_R
Xph2 0 vbench phin2 ph2 INVx4_ASAP7_75t_R
Xph3 0 vbench phin3 ph3 INVx4_ASAP7_75t_R
* the data: txd_i carries bits 4k + i (the PWL inputs carry the complement)
.include ../../benches/stim/tx_pulse_txin.sp
Xtxd0 0 vbench txin0 txd0 INVx2_ASAP7_75t_R
Xtxd1 0 vbench txin1 txd1 INVx2_ASAP7_75t_R
Xtxd2 0 vbench txin2 txd2 INVx2_ASAP7_75t_R
Xtxd3 0 vbench txin3 txd3 INVx2_ASAP7_75t_R
* enref from a kit inverter
Venin enin 0 {vdd}
Xen 0 vbench enin enref INVx1_ASAP7_75t_R
* the transmitter's code k = {code}: c0..c(k-1) = 0, the rest 1 (static, as the registers hold them)
Vc0 c0 0 {(code > 0) ? 0 : vdd}
Vc1 c1 0 {(code > 1) ? 0 : vdd}
Vc2 c2 0 {(code > 2) ? 0 : vdd}
Vc3 c3 0 {(code > 3) ? 0 : vdd}
Vc4 c4 0 {(code > 4) ? 0 : vdd}
Vc5 c5 0 {(code > 5) ? 0 : vdd}
Vc6 c6 0 {(code > 6) ? 0 : vdd}
Vc7 c7 0 {(code > 7) ? 0 : vdd}
Vc8 c8 0 {(code > 8) ? 0 : vdd}
Vc9 c9 0 {(code > 9) ? 0 : vdd}
Vc10 c10 0 {(code > 10) ? 0 : vdd}
Vc11 c11 0 {(code > 11) ? 0 : vdd}

* the slice's transmitter, spice/tx_slice.sp: tx_mux4, tx_driver (spice/tx_driver.sp), tx_rstring and their wire loads
xslice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref txpad vhi vmid vlo vddd 0 tx_slice
* the keeper's taps: the group's one tx_rstring gives them in the lane (spice/tx_taps.sp, nine keepers on it);
* here the slice alone has a tx_rstring of its own at the group's value, which stands for the group's string
* (the taps' move under the group's nine keepers is bench block_tx_rstring_shared's)
Xstr vhi vmid vlo vddd 0 tx_rstring

* the line: bump, the 2 mm channel between its two neighbours, bump
xbt txpad 0 hs_bump
xch txpad rxpad na_t na_r nb_t nb_r 0 hs_channel
xbr rxpad 0 hs_bump
* the receiver's input at the far end: rx_slice's rxpad wire (its cwin in spice/rx_slice.sp) and 2 fF standing in
* for rx_amp's input (the gates of its input devices, 17 fins, and of its trim legs' inputs)
cwin rxpad 0 {5.148f*cap_scale*wire_scale}
crxin rxpad 0 {2f*cap_scale}

* the neighbours at rest: each line held by its own tx_keeper (input still: a = 0 on line a, 1 on line b, from kit
* inverters) on its own tx_rstring, with the wire loads of spice/tx_slice.sp (taps), spice/tx_driver.sp (pad) and
* spice/rx_slice.sp (rxpad), and bumps at both ends
Vnain nain 0 {vdd}
Xna 0 vbench nain naa INVx2_ASAP7_75t_R
Vnbin nbin 0 0
Xnb 0 vbench nbin nba INVx2_ASAP7_75t_R
.include ../../benches/lib/neighbours_rest.sp
.control
set num_threads=1
tran 1p 24500p 0 1p
* the window: bits 64..190 (one PRBS7 period), 8500 ps to 24375 ps
meas tran vdd_v avg v(vddd) from=8500p to=24375p
let hv = vdd_v / 2
let lo20 = vdd_v * 0.2
let hi80 = vdd_v * 0.8
* pg pulses (pg low for TD after a rises): pulses 14..45 fall in the window; ng pulses (high after a falls): 15..46
let k = 14
let pg_sum = 0
let pg_min = 1
let pg_max = 0
while k <= 45
  meas tran pgf when v(xslice.xdrv.pg)=$&hv fall=$&k
  meas tran pgr when v(xslice.xdrv.pg)=$&hv rise=$&k
  let w = pgr - pgf
  let pg_sum = pg_sum + w
  if w < pg_min
    let pg_min = w
  end
  if w > pg_max
    let pg_max = w
  end
  let k = k + 1
end
let k = 15
let ng_sum = 0
let ng_min = 1
let ng_max = 0
while k <= 46
  meas tran ngr when v(xslice.xdrv.ng)=$&hv rise=$&k
  meas tran ngf when v(xslice.xdrv.ng)=$&hv fall=$&k
  let w = ngf - ngr
  let ng_sum = ng_sum + w
  if w < ng_min
    let ng_min = w
  end
  if w > ng_max
    let ng_max = w
  end
  let k = k + 1
end
let td_pg_ps = pg_sum / 32 * 1e12
let td_pg_min_ps = pg_min * 1e12
let td_pg_max_ps = pg_max * 1e12
let td_ng_ps = ng_sum / 32 * 1e12
let td_ng_min_ps = ng_min * 1e12
let td_ng_max_ps = ng_max * 1e12
echo "td_pg_ps = $&td_pg_ps"
echo "td_pg_min_ps = $&td_pg_min_ps"
echo "td_pg_max_ps = $&td_pg_max_ps"
echo "td_ng_ps = $&td_ng_ps"
echo "td_ng_min_ps = $&td_ng_min_ps"
echo "td_ng_max_ps = $&td_ng_max_ps"
* the edges of pulse 14 of pg and pulse 15 of ng: the start (80 to 20 % of vdd for pg, 20 to 80 % for ng) and the end
meas tran pg_start trig v(xslice.xdrv.pg) val=$&hi80 fall=14 targ v(xslice.xdrv.pg) val=$&lo20 fall=14
meas tran pg_end trig v(xslice.xdrv.pg) val=$&lo20 rise=14 targ v(xslice.xdrv.pg) val=$&hi80 rise=14
meas tran ng_start trig v(xslice.xdrv.ng) val=$&lo20 rise=15 targ v(xslice.xdrv.ng) val=$&hi80 rise=15
meas tran ng_end trig v(xslice.xdrv.ng) val=$&hi80 fall=15 targ v(xslice.xdrv.ng) val=$&lo20 fall=15
let pg_start_ps = pg_start * 1e12
let pg_end_ps = pg_end * 1e12
let ng_start_ps = ng_start * 1e12
let ng_end_ps = ng_end * 1e12
echo "pg_start_ps = $&pg_start_ps"
echo "pg_end_ps = $&pg_end_ps"
echo "ng_start_ps = $&ng_start_ps"
echo "ng_end_ps = $&ng_end_ps"
* a (tx_mux4's y) to the pulse: y rising through vdd/2 to pg falling through vdd/2, pulse 14
meas tran pgf14 when v(xslice.xdrv.pg)=$&hv fall=14
meas tran yr14 when v(xslice.y)=$&hv rise=14
let delay_y_pg_ps = (pgf14 - yr14) * 1e12
echo "delay_y_pg_ps = $&delay_y_pg_ps"
* the line over the window: the receiver bump's and the pad's peak-to-peak, the receiver bump's mean
meas tran rx_pp pp v(rxpad) from=8500p to=24375p
meas tran tx_pp pp v(txpad) from=8500p to=24375p
meas tran rx_avg avg v(rxpad) from=8500p to=24375p
let swing_rx_mv = rx_pp * 1000
let swing_tx_mv = tx_pp * 1000
let dc_mv = (rx_avg - hv) * 1000
echo "swing_rx_mv = $&swing_rx_mv"
echo "swing_tx_mv = $&swing_tx_mv"
echo "dc_mv = $&dc_mv"
.endc
.end
