* block_tx_drive: tx_drive's figures, the line's DC level at every code 0..12 under PRBS7, through the slice's transmitter
* Run by signoff sim (signoff/halswing.toml, bench block_tx_drive): signoff supplies the models, the corner's .params
* (vdd, res_scale, cap_scale, wire_scale), the leaves' netlists (build/netlist, `make netlists`) and the kit's
* standard cells, whose port order is (VSS VDD A Y). Needs build/channel/channel.spice (`make channel`).
* The circuit: txd0..3 and ph0..3 through kit inverters (INVx2 and INVx4, PWL and PULSE inputs with 15 ps edges) into
* the slice's transmitter as spice/tx_slice.sp builds it (tx_mux4, whose y drives tx_driver, spice/tx_driver.sp:
* tx_pulse, tx_drive, tx_keeper; tx_rstring; their wire loads); the pad into a bump (150 fF), the 2 mm channel and a bump;
* at the far end rx_slice's rxpad wire and 2 fF for rx_amp's input. The channel's two neighbours rest, each held by
* its own tx_keeper (input still) on its own tx_rstring, with bumps at both ends.
* Supplies (each at {vdd}): vddd the slice's transmitter (mux, driver and string: its energy is a figure), vnb the
* neighbours, vbench the kit inverters.
* Pattern: 2311 bits of PRBS7 (x^7 + x^6 + 1 from all ones) at 8 Gb/s, bit n in the window [500 ps + n*125 ps,
* +125 ps); the phases (ph_i high for 250 ps from i*125 ps, period 500 ps) run from t = 0; txd_i carries bits 4k + i
* and changes 1.5 UI before its window (halswing/lane.py's timing). One run from an operating point (the keeper
* holds the line at vhi): code 0 from the start, then each code k = 1..12 from bit 32 + 175 k (the codes below).
* Code k's level is the mean over one whole PRBS7 period, bits 80 + 175 k .. 206 + 175 k: 48 bits after its code
* began (80 bits from the start for code 0); settle_code<k>_mv below shows how far it still moves.
* Printed, as name = number, per code k: dc_code<k>_mv, the receiver bump's (rxpad) mean over code k's window minus
* vdd/2; settle_code<k>_mv, that mean minus the mean over the period 32 bits earlier (about 3 times the error left
* in dc_code<k>_mv after an exponential settling). Then min_step_mv and max_step_mv (the smallest and the largest
* rise from one code to the next), monotonic (1 when every step rises), dc_down_mv (vdd/2 minus code 0's level) and
* dc_up_mv (code 12's), and at codes 0, 6 and 12 the receiver bump's peak-to-peak over the window (swing_code<k>_mv)
* and the energy that vddd delivers over the window, per bit (energy_code<k>_fj). (ngspice's meas also prints each
* measure it takes under its own name.)

.include ../../spice/tx_driver.sp
.include ../../spice/tx_slice.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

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
.include ../../benches/stim/tx_drive_txin.sp
Xtxd0 0 vbench txin0 txd0 INVx2_ASAP7_75t_R
Xtxd1 0 vbench txin1 txd1 INVx2_ASAP7_75t_R
Xtxd2 0 vbench txin2 txd2 INVx2_ASAP7_75t_R
Xtxd3 0 vbench txin3 txd3 INVx2_ASAP7_75t_R
* enref from a kit inverter
Venin enin 0 {vdd}
Xen 0 vbench enin enref INVx1_ASAP7_75t_R
* the transmitter's code steps from 0 to 12, one code each 175 bits: c_i falls (15 ps edge) when code i + 1 begins,
* at bit 32 + 175 (i + 1) (static levels between, as the registers hold them)
.include ../../benches/stim/tx_drive_codes.sp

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
tran 1p 289000p 0 1p
meas tran vdd_v avg v(vddd) from=10500p to=26375p
let hv = vdd_v / 2
* code 0: window bits 80..206
meas tran la0 avg v(rxpad) from=10500p to=26375p
meas tran lb0 avg v(rxpad) from=6500p to=22375p
let dc0 = (la0 - hv) * 1000
let st0 = (la0 - lb0) * 1000
echo "dc_code0_mv = $&dc0"
echo "settle_code0_mv = $&st0"
meas tran pp0 pp v(rxpad) from=10500p to=26375p
meas tran q0 integ i(Vddd) from=10500p to=26375p
let sw0 = pp0 * 1000
let en0 = -q0 * vdd_v / 127 * 1e15
echo "swing_code0_mv = $&sw0"
echo "energy_code0_fj = $&en0"
* code 1: window bits 255..381
meas tran la1 avg v(rxpad) from=32375p to=48250p
meas tran lb1 avg v(rxpad) from=28375p to=44250p
let dc1 = (la1 - hv) * 1000
let st1 = (la1 - lb1) * 1000
echo "dc_code1_mv = $&dc1"
echo "settle_code1_mv = $&st1"
* code 2: window bits 430..556
meas tran la2 avg v(rxpad) from=54250p to=70125p
meas tran lb2 avg v(rxpad) from=50250p to=66125p
let dc2 = (la2 - hv) * 1000
let st2 = (la2 - lb2) * 1000
echo "dc_code2_mv = $&dc2"
echo "settle_code2_mv = $&st2"
* code 3: window bits 605..731
meas tran la3 avg v(rxpad) from=76125p to=92000p
meas tran lb3 avg v(rxpad) from=72125p to=88000p
let dc3 = (la3 - hv) * 1000
let st3 = (la3 - lb3) * 1000
echo "dc_code3_mv = $&dc3"
echo "settle_code3_mv = $&st3"
* code 4: window bits 780..906
meas tran la4 avg v(rxpad) from=98000p to=113875p
meas tran lb4 avg v(rxpad) from=94000p to=109875p
let dc4 = (la4 - hv) * 1000
let st4 = (la4 - lb4) * 1000
echo "dc_code4_mv = $&dc4"
echo "settle_code4_mv = $&st4"
* code 5: window bits 955..1081
meas tran la5 avg v(rxpad) from=119875p to=135750p
meas tran lb5 avg v(rxpad) from=115875p to=131750p
let dc5 = (la5 - hv) * 1000
let st5 = (la5 - lb5) * 1000
echo "dc_code5_mv = $&dc5"
echo "settle_code5_mv = $&st5"
* code 6: window bits 1130..1256
meas tran la6 avg v(rxpad) from=141750p to=157625p
meas tran lb6 avg v(rxpad) from=137750p to=153625p
let dc6 = (la6 - hv) * 1000
let st6 = (la6 - lb6) * 1000
echo "dc_code6_mv = $&dc6"
echo "settle_code6_mv = $&st6"
meas tran pp6 pp v(rxpad) from=141750p to=157625p
meas tran q6 integ i(Vddd) from=141750p to=157625p
let sw6 = pp6 * 1000
let en6 = -q6 * vdd_v / 127 * 1e15
echo "swing_code6_mv = $&sw6"
echo "energy_code6_fj = $&en6"
* code 7: window bits 1305..1431
meas tran la7 avg v(rxpad) from=163625p to=179500p
meas tran lb7 avg v(rxpad) from=159625p to=175500p
let dc7 = (la7 - hv) * 1000
let st7 = (la7 - lb7) * 1000
echo "dc_code7_mv = $&dc7"
echo "settle_code7_mv = $&st7"
* code 8: window bits 1480..1606
meas tran la8 avg v(rxpad) from=185500p to=201375p
meas tran lb8 avg v(rxpad) from=181500p to=197375p
let dc8 = (la8 - hv) * 1000
let st8 = (la8 - lb8) * 1000
echo "dc_code8_mv = $&dc8"
echo "settle_code8_mv = $&st8"
* code 9: window bits 1655..1781
meas tran la9 avg v(rxpad) from=207375p to=223250p
meas tran lb9 avg v(rxpad) from=203375p to=219250p
let dc9 = (la9 - hv) * 1000
let st9 = (la9 - lb9) * 1000
echo "dc_code9_mv = $&dc9"
echo "settle_code9_mv = $&st9"
* code 10: window bits 1830..1956
meas tran la10 avg v(rxpad) from=229250p to=245125p
meas tran lb10 avg v(rxpad) from=225250p to=241125p
let dc10 = (la10 - hv) * 1000
let st10 = (la10 - lb10) * 1000
echo "dc_code10_mv = $&dc10"
echo "settle_code10_mv = $&st10"
* code 11: window bits 2005..2131
meas tran la11 avg v(rxpad) from=251125p to=267000p
meas tran lb11 avg v(rxpad) from=247125p to=263000p
let dc11 = (la11 - hv) * 1000
let st11 = (la11 - lb11) * 1000
echo "dc_code11_mv = $&dc11"
echo "settle_code11_mv = $&st11"
* code 12: window bits 2180..2306
meas tran la12 avg v(rxpad) from=273000p to=288875p
meas tran lb12 avg v(rxpad) from=269000p to=284875p
let dc12 = (la12 - hv) * 1000
let st12 = (la12 - lb12) * 1000
echo "dc_code12_mv = $&dc12"
echo "settle_code12_mv = $&st12"
meas tran pp12 pp v(rxpad) from=273000p to=288875p
meas tran q12 integ i(Vddd) from=273000p to=288875p
let sw12 = pp12 * 1000
let en12 = -q12 * vdd_v / 127 * 1e15
echo "swing_code12_mv = $&sw12"
echo "energy_code12_fj = $&en12"
let steps = vector(12)
let steps[0] = dc1 - dc0
let steps[1] = dc2 - dc1
let steps[2] = dc3 - dc2
let steps[3] = dc4 - dc3
let steps[4] = dc5 - dc4
let steps[5] = dc6 - dc5
let steps[6] = dc7 - dc6
let steps[7] = dc8 - dc7
let steps[8] = dc9 - dc8
let steps[9] = dc10 - dc9
let steps[10] = dc11 - dc10
let steps[11] = dc12 - dc11
let min_step_mv = minimum(steps)
let max_step_mv = maximum(steps)
let monotonic = min_step_mv gt 0
let dc_down_mv = -dc0
let dc_up_mv = dc12
echo "min_step_mv = $&min_step_mv"
echo "max_step_mv = $&max_step_mv"
echo "monotonic = $&monotonic"
echo "dc_down_mv = $&dc_down_mv"
echo "dc_up_mv = $&dc_up_mv"
.endc
.end
