* block_tx_keeper: tx_keeper's figures, the held levels, reference mode and the long runs, through the slice's transmitter
* Run by signoff sim (signoff/halswing.toml, bench block_tx_keeper): signoff supplies the models, the corner's .params
* (vdd, res_scale, cap_scale, wire_scale), the leaves' netlists (build/netlist, `make netlists`) and the kit's
* standard cells, whose port order is (VSS VDD A Y). Needs build/channel/channel.spice (`make channel`).
* The circuit: txd0..3 and ph0..3 through kit inverters (INVx2 and INVx4, PWL and PULSE inputs with 15 ps edges) into
* the slice's transmitter as spice/tx_slice.sp builds it (tx_mux4, whose y drives tx_driver, spice/tx_driver.sp:
* tx_pulse, tx_drive, tx_keeper; tx_rstring; their wire loads); enref from a kit inverter (INVx1); the pad into a bump
* (150 fF), the 2 mm channel and a bump; at the far end rx_slice's rxpad wire and 2 fF for rx_amp's input. The
* channel's two neighbours rest, each held by its own tx_keeper (input still) on its own tx_rstring, with bumps at
* both ends. Supplies (each at {vdd}): vddd the slice's transmitter, vnb the neighbours, vbench the kit inverters.
* The data: with still = 1 every txd holds abit (the phases run, so the mux holds y = abit); with still = 0 the
* pattern: 96 bits of PRBS7 (x^7 + x^6 + 1 from all ones), 64 ones (bits 96..159), 64 zeros (160..223), 4 bits of
* PRBS7, at 8 Gb/s, bit n in the window [500 ps + n*125 ps, +125 ps) (halswing/lane.py's timing).
* Printed, as name = number. At rest (operating points at code 6): keep_hi_mv = pad - vhi (a = 1), keep_lo_mv =
* pad - vlo (a = 0), the string's taps as the keeper loads them (tap_hi_mv = vhi - vmid, tap_lo_mv = vmid - vlo,
* tap_mid_mv = vmid - vdd/2). Reference mode, a transient: from a = 0 at rest, enref rises at 1 ns; ref_settle_ns,
* from then until the receiver bump stays within 3 mV of vmid; at 60 ns, ref_vmid_mv = receiver bump - vmid,
* ref_pad_vmid_mv = pad - vmid and ref_offset_mv = receiver bump - vdd/2. (Not an operating point: with the channel's
* T lines, ngspice's operating point in reference mode came out wrong, vmid pulled far below vdd/2, where the same
* deck with the T lines as small resistors put pad and vmid at vdd/2; in the modes that the keeper holds the two
* agreed.) Then the pattern at
* codes 0, 6 and 12: droop_ones_code<k>_mv, the receiver bump's mean over bits 100..103 minus that over bits 156..159
* (the run of ones: positive when it sags), droop_zeros_code<k>_mv, its mean over bits 220..223 minus that over
* bits 164..167 (the run of zeros: positive when it rises), run_ones_start_code<k>_mv and run_zeros_start_code<k>_mv
* (the first of those means minus vdd/2), and the taps' move under the PRBS7 bits 32..95 from their values at rest
* (tap_hi_move_code<k>_mv, tap_mid_move_code<k>_mv, tap_lo_move_code<k>_mv). (ngspice's meas also prints each
* measure it takes under its own name.)
.param abit=1 enbit=0 enstep=0 still=1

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
.include ../../benches/stim/tx_keeper_txin.sp
Xtxd0 0 vbench txin0 txd0 INVx2_ASAP7_75t_R
Xtxd1 0 vbench txin1 txd1 INVx2_ASAP7_75t_R
Xtxd2 0 vbench txin2 txd2 INVx2_ASAP7_75t_R
Xtxd3 0 vbench txin3 txd3 INVx2_ASAP7_75t_R
* enref from a kit inverter: enbit = 1 sets it; enstep = 1 makes it rise at 1 ns
Venin enin 0 dc {vdd*(1-enbit)} pwl(0 {vdd*(1-enbit)} 992.5p {vdd*(1-enbit)} 1007.5p {vdd*(1-max(enbit,enstep))})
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
* at rest (operating points, code 6, the data still): a = 1, then a = 0, then reference mode
alterparam abit=1
alterparam enbit=0
alterparam still=1
alterparam enstep=0
alterparam code=6
reset
op
let hv = v(vddd) / 2
let keep_hi_mv = (v(txpad) - v(vhi)) * 1000
let vhi_rest = v(vhi)
let vmid_rest = v(vmid)
let vlo_rest = v(vlo)
let tap_hi_mv = (v(vhi) - v(vmid)) * 1000
let tap_lo_mv = (v(vmid) - v(vlo)) * 1000
let tap_mid_mv = (v(vmid) - hv) * 1000
echo "keep_hi_mv = $&keep_hi_mv"
echo "tap_hi_mv = $&tap_hi_mv"
echo "tap_lo_mv = $&tap_lo_mv"
echo "tap_mid_mv = $&tap_mid_mv"
set vhi0 = $&vhi_rest
set vmid0 = $&vmid_rest
set vlo0 = $&vlo_rest
set hv0 = $&hv
alterparam abit=0
reset
op
let keep_lo_mv = (v(txpad) - v(vlo)) * 1000
echo "keep_lo_mv = $&keep_lo_mv"
* reference mode: a = 0 (still), enref rises at 1 ns; the receiver bump to within 3 mV of vmid, and the levels at 60 ns
alterparam enstep=1
reset
tran 1p 60n 0 1p
let dv = abs(v(rxpad) - v(vmid))
meas tran tset when dv=3m fall=last
meas tran fin find v(rxpad) at=60n
meas tran fpad find v(txpad) at=60n
meas tran fmid find v(vmid) at=60n
let ref_settle_ns = (tset - 1n) * 1e9
let ref_vmid_mv = (fin - fmid) * 1000
let ref_pad_vmid_mv = (fpad - fmid) * 1000
let ref_offset_mv = (fin - $hv0) * 1000
echo "ref_settle_ns = $&ref_settle_ns"
echo "ref_vmid_mv = $&ref_vmid_mv"
echo "ref_pad_vmid_mv = $&ref_pad_vmid_mv"
echo "ref_offset_mv = $&ref_offset_mv"
* PRBS7 (bits 0..95), 64 ones (96..159), 64 zeros (160..223) at codes 0, 6 and 12
alterparam enstep=0
alterparam still=0
alterparam code=0
reset
tran 1p 29000p 0 1p
meas tran h0 avg v(vhi) from=4500p to=12500p
meas tran m0 avg v(vmid) from=4500p to=12500p
meas tran l0 avg v(vlo) from=4500p to=12500p
meas tran os0 avg v(rxpad) from=13000p to=13500p
meas tran oe0 avg v(rxpad) from=20000p to=20500p
meas tran zs0 avg v(rxpad) from=21000p to=21500p
meas tran ze0 avg v(rxpad) from=28000p to=28500p
let dro0 = (os0 - oe0) * 1000
let drz0 = (ze0 - zs0) * 1000
let th0 = (h0 - $vhi0) * 1000
let tm0 = (m0 - $vmid0) * 1000
let tl0 = (l0 - $vlo0) * 1000
let lo0 = (os0 - $hv0) * 1000
let lz0 = (zs0 - $hv0) * 1000
echo "droop_ones_code0_mv = $&dro0"
echo "droop_zeros_code0_mv = $&drz0"
echo "run_ones_start_code0_mv = $&lo0"
echo "run_zeros_start_code0_mv = $&lz0"
echo "tap_hi_move_code0_mv = $&th0"
echo "tap_mid_move_code0_mv = $&tm0"
echo "tap_lo_move_code0_mv = $&tl0"
alterparam code=6
reset
tran 1p 29000p 0 1p
meas tran h6 avg v(vhi) from=4500p to=12500p
meas tran m6 avg v(vmid) from=4500p to=12500p
meas tran l6 avg v(vlo) from=4500p to=12500p
meas tran os6 avg v(rxpad) from=13000p to=13500p
meas tran oe6 avg v(rxpad) from=20000p to=20500p
meas tran zs6 avg v(rxpad) from=21000p to=21500p
meas tran ze6 avg v(rxpad) from=28000p to=28500p
let dro6 = (os6 - oe6) * 1000
let drz6 = (ze6 - zs6) * 1000
let th6 = (h6 - $vhi0) * 1000
let tm6 = (m6 - $vmid0) * 1000
let tl6 = (l6 - $vlo0) * 1000
let lo6 = (os6 - $hv0) * 1000
let lz6 = (zs6 - $hv0) * 1000
echo "droop_ones_code6_mv = $&dro6"
echo "droop_zeros_code6_mv = $&drz6"
echo "run_ones_start_code6_mv = $&lo6"
echo "run_zeros_start_code6_mv = $&lz6"
echo "tap_hi_move_code6_mv = $&th6"
echo "tap_mid_move_code6_mv = $&tm6"
echo "tap_lo_move_code6_mv = $&tl6"
alterparam code=12
reset
tran 1p 29000p 0 1p
meas tran h12 avg v(vhi) from=4500p to=12500p
meas tran m12 avg v(vmid) from=4500p to=12500p
meas tran l12 avg v(vlo) from=4500p to=12500p
meas tran os12 avg v(rxpad) from=13000p to=13500p
meas tran oe12 avg v(rxpad) from=20000p to=20500p
meas tran zs12 avg v(rxpad) from=21000p to=21500p
meas tran ze12 avg v(rxpad) from=28000p to=28500p
let dro12 = (os12 - oe12) * 1000
let drz12 = (ze12 - zs12) * 1000
let th12 = (h12 - $vhi0) * 1000
let tm12 = (m12 - $vmid0) * 1000
let tl12 = (l12 - $vlo0) * 1000
let lo12 = (os12 - $hv0) * 1000
let lz12 = (zs12 - $hv0) * 1000
echo "droop_ones_code12_mv = $&dro12"
echo "droop_zeros_code12_mv = $&drz12"
echo "run_ones_start_code12_mv = $&lo12"
echo "run_zeros_start_code12_mv = $&lz12"
echo "tap_hi_move_code12_mv = $&th12"
echo "tap_mid_move_code12_mv = $&tm12"
echo "tap_lo_move_code12_mv = $&tl12"
.endc
.end
