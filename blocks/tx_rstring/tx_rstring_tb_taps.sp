* block_tx_rstring: tx_rstring in its level, spice/tx_slice.sp (its taps' wire loads), loaded by its keeper (tx_keeper
* in tx_driver, beside tx_pulse and tx_drive at the code, on one pad), the pad on a bump, the 2 mm channel (its
* neighbours at rest) and a bump. Transistors: the leaves' schematic netlists, which signoff supplies at the corner
* it is given, with the kit inverters' own netlists (ports VSS VDD A Y). Needs build/channel/channel.spice.
* The slice's tx_mux4 is fed as the transistor lane feeds it (halswing/lane.py): txd0..3 and ph0..3 from kit inverters
* (INVx2, INVx4) fed by PWLs with 15 ps edges, txd_i changing 1.5 UI before its window; 127 bits of PRBS7 (seed all
* ones), 64 ones, 64 zeros and a one at 8 Gb/s, bit n in [500 ps + n*125 ps, +125 ps). With dyn = 0 every PWL holds
* a static level: ph0 = ph3 = 1, ph1 = ph2 = 0 (the mux's cell 0 open), txd0 = abit, txd1..3 = 0, so a = abit.
* enref from a kit inverter (INVx1) at a static level. A tap "gives" the current of the resistor above it minus that
* of the resistor below it: what its load (the keeper, the wire) draws (vhi R1 - R2, vlo R3 - R4 on the keepers'
* string); the string's current is R1's plus R5's (vmid's own divider).
* Operating points (dyn = 0), code 6:
*   string_ua                        the string's current, a = 1
*   tap_hi_mv, tap_lo_mv, tap_mid_mv vhi - vmid, vmid - vlo, vmid - vdd/2, a = 1
*   keep_hi_na                       current that vhi gives, a = 1
*   keep_lo_na                       current that vlo gives, a = 0
* (not reference mode: with the channel's T lines ngspice's operating point in that mode is wrong; bench
* block_tx_keeper runs it as a transient)
* and at codes 0 and 12 (suffix _cK):
*   keep_hi_na_cK, shift_hi_mv_cK    current that vhi gives and vhi's move from its value at code 6, a = 1
*   keep_lo_na_cK, shift_lo_mv_cK    the same for vlo, a = 0
* Transients (dyn = 1) at codes 6, 0 and 12 (suffix _cK), each bit's means over the whole pattern:
*   ik_hi_max_na_cK, ik_lo_max_na_cK  the largest bit-mean current that vhi / vlo gives
*   dev_hi_mv_cK, dev_mid_mv_cK, dev_lo_mv_cK  the largest bit-mean move of each tap from its resting value at
*                                     code 6 (a = 1)
*   pp_hi_mv_cK, pp_lo_mv_cK, pp_mid_mv_cK   each tap's peak-to-peak, a's edges included
*   string_ua_cK                     the string's mean current
.include ../../spice/tx_driver.sp
.include ../../spice/tx_slice.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice
.param dyn=1 abit=1 enbit=0 code=6
.param ahi={vdd*(dyn+(1-dyn)*(1-abit))} alo={vdd*(1-dyn)*(1-abit)}

* supplies: vddd feeds the slice, vbench the bench's kit inverters
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
* thermometer code k = {code}: c0..c(k-1) = 0, the rest = vdd (the register block's static outputs)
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
* enref: kit inverter from a static level
Venin enref_in 0 {vdd*(1-enbit)}
Xen 0 vbench enref_in enref INVx1_ASAP7_75t_R
* data and phases: PWL (the complement of the wanted level) into kit inverters
.include ../../benches/stim/tx_rstring_txd0.sp
Xtxd0 0 vbench txd0_in txd0 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_txd1.sp
Xtxd1 0 vbench txd1_in txd1 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_txd2.sp
Xtxd2 0 vbench txd2_in txd2 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_txd3.sp
Xtxd3 0 vbench txd3_in txd3 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_ph0.sp
Xph0 0 vbench ph0_in ph0 INVx4_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_ph1.sp
Xph1 0 vbench ph1_in ph1 INVx4_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_ph2.sp
Xph2 0 vbench ph2_in ph2 INVx4_ASAP7_75t_R
.include ../../benches/stim/tx_rstring_ph3.sp
Xph3 0 vbench ph3_in ph3 INVx4_ASAP7_75t_R

Xslice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref txpad vhi vmid vlo vddd 0 tx_slice
* the keeper's taps: the group's one tx_rstring gives them in the lane (spice/tx_taps.sp, nine keepers on it);
* here the slice alone has a tx_rstring of its own at the group's value, which stands for the group's string
* (the taps' move under the group's nine keepers is bench block_tx_rstring_shared's)
Xstr vhi vmid vlo vddd 0 tx_rstring

* the line (bench side): bump, the 2 mm channel (build/channel/channel.spice) between its two neighbours, bump; at
* the far end rx_slice's rxpad wire (its cwin in spice/rx_slice.sp) and 2 fF standing in for rx_amp's input
Xbt txpad 0 hs_bump
Xch txpad far na_t na_r nb_t nb_r 0 hs_channel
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
* operating points, code 6
alterparam dyn=0
alterparam abit=1
alterparam enbit=0
alterparam code=6
reset
op
let string_ua = (@r.xstr.r1[i] + @r.xstr.r5[i]) * 1e6
let tap_hi_mv = (v(vhi) - v(vmid)) * 1e3
let tap_lo_mv = (v(vmid) - v(vlo)) * 1e3
let tap_mid_mv = (v(vmid) - v(vddd) / 2) * 1e3
let keep_hi_na = (@r.xstr.r1[i] - @r.xstr.r2[i]) * 1e9
* the resting taps, kept as set variables (a let vector does not outlive its plot across reset)
let vr = v(vhi)
set vhi_rest = "$&vr"
let vr = v(vmid)
set vmid_rest = "$&vr"
let vr = v(vlo)
set vlo_rest = "$&vr"
echo "string_ua = $&string_ua"
echo "tap_hi_mv = $&tap_hi_mv"
echo "tap_lo_mv = $&tap_lo_mv"
echo "tap_mid_mv = $&tap_mid_mv"
echo "keep_hi_na = $&keep_hi_na"
alterparam abit=0
reset
op
let keep_lo_na = (@r.xstr.r3[i] - @r.xstr.r4[i]) * 1e9
let vr = v(vlo)
set vlo_rest0 = "$&vr"
echo "keep_lo_na = $&keep_lo_na"
* operating points at codes 0 and 12
alterparam enbit=0
foreach k 0 12
  alterparam code=$k
  alterparam abit=1
  reset
  op
  let ik = (@r.xstr.r1[i] - @r.xstr.r2[i]) * 1e9
  let sh = (v(vhi) - $vhi_rest) * 1e3
  echo "keep_hi_na_c$k = $&ik"
  echo "shift_hi_mv_c$k = $&sh"
  alterparam abit=0
  reset
  op
  let ik = (@r.xstr.r3[i] - @r.xstr.r4[i]) * 1e9
  let sh = (v(vlo) - $vlo_rest0) * 1e3
  echo "keep_lo_na_c$k = $&ik"
  echo "shift_lo_mv_c$k = $&sh"
end
* transients at codes 6, 0, 12
alterparam dyn=1
alterparam abit=1
foreach k 6 0 12
  alterparam code=$k
  reset
  save v(vhi) v(vmid) v(vlo) @r.xstr.r1[i] @r.xstr.r2[i] @r.xstr.r3[i] @r.xstr.r4[i] @r.xstr.r5[i]
  tran 0.5p 32500p 0 1p
  let ikhi = @r.xstr.r1[i] - @r.xstr.r2[i]
  let iklo = @r.xstr.r3[i] - @r.xstr.r4[i]
  let ihm = 0
  let ilm = 0
  let dhm = 0
  let dmm = 0
  let dlm = 0
  let n = 0
  while n < 256
    let t0 = 500e-12 + n * 125e-12
    let t1 = t0 + 125e-12
    meas tran mh avg ikhi from=$&t0 to=$&t1 > /dev/null
    meas tran ml avg iklo from=$&t0 to=$&t1 > /dev/null
    meas tran vh avg v(vhi) from=$&t0 to=$&t1 > /dev/null
    meas tran vm avg v(vmid) from=$&t0 to=$&t1 > /dev/null
    meas tran vl avg v(vlo) from=$&t0 to=$&t1 > /dev/null
    if abs(mh) > ihm
      let ihm = abs(mh)
    end
    if abs(ml) > ilm
      let ilm = abs(ml)
    end
    if abs(vh - $vhi_rest) > dhm
      let dhm = abs(vh - $vhi_rest)
    end
    if abs(vm - $vmid_rest) > dmm
      let dmm = abs(vm - $vmid_rest)
    end
    if abs(vl - $vlo_rest) > dlm
      let dlm = abs(vl - $vlo_rest)
    end
    let n = n + 1
  end
  let ihm = ihm * 1e9
  let ilm = ilm * 1e9
  let dhm = dhm * 1e3
  let dmm = dmm * 1e3
  let dlm = dlm * 1e3
  let pph = (vecmax(v(vhi)) - vecmin(v(vhi))) * 1e3
  let ppl = (vecmax(v(vlo)) - vecmin(v(vlo))) * 1e3
  let ppm = (vecmax(v(vmid)) - vecmin(v(vmid))) * 1e3
  let istr_v = @r.xstr.r1[i] + @r.xstr.r5[i]
  meas tran istr avg istr_v from=500p to=32500p > /dev/null
  let istr_ua = istr * 1e6
  echo "ik_hi_max_na_c$k = $&ihm"
  echo "ik_lo_max_na_c$k = $&ilm"
  echo "dev_hi_mv_c$k = $&dhm"
  echo "dev_mid_mv_c$k = $&dmm"
  echo "dev_lo_mv_c$k = $&dlm"
  echo "pp_hi_mv_c$k = $&pph"
  echo "pp_lo_mv_c$k = $&ppl"
  echo "pp_mid_mv_c$k = $&ppm"
  echo "string_ua_c$k = $&istr_ua"
end
.endc
.end
