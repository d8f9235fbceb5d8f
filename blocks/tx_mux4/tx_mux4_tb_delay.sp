* block_tx_mux4: tx_mux4 in its level, spice/tx_slice.sp (with the wire loads written there and in
* spice/tx_driver.sp), driving tx_driver (tx_pulse, tx_drive at code 6, tx_keeper) with its tx_rstring, on a bump,
* the 2 mm channel (its neighbours at rest) and a bump. Transistors: the leaves' schematic netlists, which signoff
* supplies at the corner it is given, with the kit inverters' own netlists. Needs build/channel/channel.spice
* (`make channel`).
* Stimulus as the transistor lane sends it (halswing/lane.py): 254 bits of PRBS7 (x^7+x^6+1, seed all ones; two
* periods) and two zeros at 8 Gb/s, bit n in the window [500 ps + n*125 ps, +125 ps). txd_i carries bits 4k+i and
* changes 1.5 UI before its window opens; ph_i is high for 2 UI from 500 ps + i*125 ps (period 500 ps, running from
* t = 0). Each enters through a kit inverter (INVx2 for txd0..3, INVx4 for ph0..3) fed by a PWL with 15 ps edges.
* Figures over the second PRBS7 period (bits 127..253: 32 rising and 32 falling edges of y), thresholds at fractions
* of vdd:
*   mux_delay_rise_ps, mux_delay_fall_ps  mean delay from the opening phase's rising crossing of vdd/2 (ph_i for
*                                         bit n, i = n mod 4) to y's crossing of vdd/2, y rising / falling
*   mux_delay_rise_pp_ps, mux_delay_fall_pp_ps, mux_delay_pp_ps  their spreads (max - min; both edges together)
*   mux_skew_ps                           mean rising minus mean falling delay
*   y_rise_ps, y_fall_ps (and _max)       y's 20-80 % edge times, mean and largest
*   ph_rise_ps                            the phases' 20-80 % rise at the mux (kit INVx4 into its wire and the mux)
*   data_lead_ps                          txd0's crossing of vdd/2 ahead of its window's ph0 crossing
*   y_edges                               the edges measured (64)
*   mux_delay_cell0_ps .. cell3_ps        mean delay (both edges) of the bits that cell i sends (n mod 4 = i)
*   mux_rise_b4is1_ps, mux_rise_b4is0_ps  mean rising delay when the bit 4 UI before (the same cell's previous
*                                         bit) was 1 / 0; mux_fall_b4is1_ps, _b4is0_ps the same for falling
*   mux_rise_b3is1_ps .. mux_fall_b3is0_ps  the same split by the bit 3 UI before (the next cell's previous bit)
.include ../../spice/tx_driver.sp
.include ../../spice/tx_slice.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

* supplies: vddd feeds the slice, vbench the bench's kit inverters; chi is the code rail (the register block's
* static outputs); enref = 0 (data mode)
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
Vchi chi 0 {vdd}
Venref enref 0 0

* data and phases: PWL (15 ps edges, the complement of the wanted level) into kit inverters. signoff gives each
* kit cell its own netlist, whose ports are VSS VDD A Y (not the order of build/kit/kit_cells.spice).
.include ../../benches/stim/tx_mux4_txd0.sp
Xtxd0 0 vbench txd0_in txd0 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_txd1.sp
Xtxd1 0 vbench txd1_in txd1 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_txd2.sp
Xtxd2 0 vbench txd2_in txd2 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_txd3.sp
Xtxd3 0 vbench txd3_in txd3 INVx2_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_ph0.sp
Xph0 0 vbench ph0_in ph0 INVx4_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_ph1.sp
Xph1 0 vbench ph1_in ph1 INVx4_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_ph2.sp
Xph2 0 vbench ph2_in ph2 INVx4_ASAP7_75t_R
.include ../../benches/stim/tx_mux4_ph3.sp
Xph3 0 vbench ph3_in ph3 INVx4_ASAP7_75t_R

* the slice at code 6 (c0..c5 = 0, c6..c11 = 1)
Xslice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 0 0 0 0 0 0 chi chi chi chi chi chi enref txpad vhi vmid vlo vddd 0 tx_slice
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
tran 0.5p 32500p 0 1p
meas tran vdd_v find v(vddd) at=100p > /dev/null
let v50 = 0.5 * vdd_v
let v20 = 0.2 * vdd_v
let v80 = 0.8 * vdd_v
* y before and after each window opens: an edge where they differ by more than vdd/2
let nr = 0
let nf = 0
let sr = 0
let sf = 0
let rmin = 1
let rmax = -1
let fmin = 1
let fmax = -1
let er = 0
let ef = 0
let ermax = 0
let efmax = 0
let sc0 = 0
let sc1 = 0
let sc2 = 0
let sc3 = 0
let nc0 = 0
let nc1 = 0
let nc2 = 0
let nc3 = 0
let r41 = 0
let r40 = 0
let f41 = 0
let f40 = 0
let r31 = 0
let r30 = 0
let f31 = 0
let f30 = 0
let nr41 = 0
let nr40 = 0
let nf41 = 0
let nf40 = 0
let nr31 = 0
let nr30 = 0
let nf31 = 0
let nf30 = 0
let n = 127
while n < 254
  let tn = 500e-12 + n * 125e-12
  let tb = tn - 2e-12
  let ta = tn + 110e-12
  let tp = tn - 30e-12
  meas tran ybef find v(xslice.y) at=$&tb > /dev/null
  meas tran yaft find v(xslice.y) at=$&ta > /dev/null
  let got = 0
  let ph = n - 4 * floor(n / 4)
  if ph = 0
    meas tran tph when v(ph0)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if ph = 1
    meas tran tph when v(ph1)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if ph = 2
    meas tran tph when v(ph2)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if ph = 3
    meas tran tph when v(ph3)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if yaft - ybef > v50
    meas tran ty when v(xslice.y)=$&v50 rise=1 td=$&tn > /dev/null
    meas tran t20 when v(xslice.y)=$&v20 rise=1 td=$&tn > /dev/null
    meas tran t80 when v(xslice.y)=$&v80 rise=1 td=$&tn > /dev/null
    let d = ty - tph
    let e = t80 - t20
    let nr = nr + 1
    let got = 1
    let up = 1
    let sr = sr + d
    let er = er + e
    if d < rmin
      let rmin = d
    end
    if d > rmax
      let rmax = d
    end
    if e > ermax
      let ermax = e
    end
  end
  if ybef - yaft > v50
    meas tran ty when v(xslice.y)=$&v50 fall=1 td=$&tn > /dev/null
    meas tran t80 when v(xslice.y)=$&v80 fall=1 td=$&tn > /dev/null
    meas tran t20 when v(xslice.y)=$&v20 fall=1 td=$&tn > /dev/null
    let d = ty - tph
    let e = t20 - t80
    let nf = nf + 1
    let got = 1
    let up = 0
    let sf = sf + d
    let ef = ef + e
    if d < fmin
      let fmin = d
    end
    if d > fmax
      let fmax = d
    end
    if e > efmax
      let efmax = e
    end
  end
  if got = 1
    let t4 = tn - 390e-12
    let t3 = tn - 265e-12
    meas tran y4 find v(xslice.y) at=$&t4 > /dev/null
    meas tran y3 find v(xslice.y) at=$&t3 > /dev/null
    if up = 1
      if y4 > v50
        let r41 = r41 + d
        let nr41 = nr41 + 1
      else
        let r40 = r40 + d
        let nr40 = nr40 + 1
      end
      if y3 > v50
        let r31 = r31 + d
        let nr31 = nr31 + 1
      else
        let r30 = r30 + d
        let nr30 = nr30 + 1
      end
    else
      if y4 > v50
        let f41 = f41 + d
        let nf41 = nf41 + 1
      else
        let f40 = f40 + d
        let nf40 = nf40 + 1
      end
      if y3 > v50
        let f31 = f31 + d
        let nf31 = nf31 + 1
      else
        let f30 = f30 + d
        let nf30 = nf30 + 1
      end
    end
    if ph = 0
      let sc0 = sc0 + d
      let nc0 = nc0 + 1
    end
    if ph = 1
      let sc1 = sc1 + d
      let nc1 = nc1 + 1
    end
    if ph = 2
      let sc2 = sc2 + d
      let nc2 = nc2 + 1
    end
    if ph = 3
      let sc3 = sc3 + d
      let nc3 = nc3 + 1
    end
  end
  let n = n + 1
end
let cell0_ps = sc0 / nc0 * 1e12
let cell1_ps = sc1 / nc1 * 1e12
let cell2_ps = sc2 / nc2 * 1e12
let cell3_ps = sc3 / nc3 * 1e12
let rise_b4is1_ps = r41 / nr41 * 1e12
let rise_b4is0_ps = r40 / nr40 * 1e12
let fall_b4is1_ps = f41 / nf41 * 1e12
let fall_b4is0_ps = f40 / nf40 * 1e12
let rise_b3is1_ps = r31 / nr31 * 1e12
let rise_b3is0_ps = r30 / nr30 * 1e12
let fall_b3is1_ps = f31 / nf31 * 1e12
let fall_b3is0_ps = f30 / nf30 * 1e12
let mux_delay_rise_ps = sr / nr * 1e12
let mux_delay_fall_ps = sf / nf * 1e12
let mux_delay_rise_pp_ps = (rmax - rmin) * 1e12
let mux_delay_fall_pp_ps = (fmax - fmin) * 1e12
let lo = rmin
if fmin < lo
  let lo = fmin
end
let hi = rmax
if fmax > hi
  let hi = fmax
end
let mux_delay_pp_ps = (hi - lo) * 1e12
let mux_skew_ps = mux_delay_rise_ps - mux_delay_fall_ps
let y_rise_ps = er / nr * 1e12
let y_fall_ps = ef / nf * 1e12
let y_rise_max_ps = ermax * 1e12
let y_fall_max_ps = efmax * 1e12
let y_edges = nr + nf
* the phases' edges at the mux and the data's lead, in the measured period
meas tran p20 when v(ph0)=$&v20 rise=1 td=16300p > /dev/null
meas tran p80 when v(ph0)=$&v80 rise=1 td=16300p > /dev/null
let ph_rise_ps = (p80 - p20) * 1e12
meas tran td0 when v(txd0)=$&v50 cross=1 td=16300p > /dev/null
let tw = td0 + 100e-12
meas tran tw0 when v(ph0)=$&v50 rise=1 td=$&tw > /dev/null
let data_lead_ps = (tw0 - td0) * 1e12
echo "mux_delay_rise_ps = $&mux_delay_rise_ps"
echo "mux_delay_fall_ps = $&mux_delay_fall_ps"
echo "mux_delay_rise_pp_ps = $&mux_delay_rise_pp_ps"
echo "mux_delay_fall_pp_ps = $&mux_delay_fall_pp_ps"
echo "mux_delay_pp_ps = $&mux_delay_pp_ps"
echo "mux_skew_ps = $&mux_skew_ps"
echo "y_rise_ps = $&y_rise_ps"
echo "y_fall_ps = $&y_fall_ps"
echo "y_rise_max_ps = $&y_rise_max_ps"
echo "y_fall_max_ps = $&y_fall_max_ps"
echo "ph_rise_ps = $&ph_rise_ps"
echo "data_lead_ps = $&data_lead_ps"
echo "y_edges = $&y_edges"
echo "mux_delay_cell0_ps = $&cell0_ps"
echo "mux_delay_cell1_ps = $&cell1_ps"
echo "mux_delay_cell2_ps = $&cell2_ps"
echo "mux_delay_cell3_ps = $&cell3_ps"
echo "mux_rise_b4is1_ps = $&rise_b4is1_ps"
echo "mux_rise_b4is0_ps = $&rise_b4is0_ps"
echo "mux_fall_b4is1_ps = $&fall_b4is1_ps"
echo "mux_fall_b4is0_ps = $&fall_b4is0_ps"
echo "mux_rise_b3is1_ps = $&rise_b3is1_ps"
echo "mux_rise_b3is0_ps = $&rise_b3is0_ps"
echo "mux_fall_b3is1_ps = $&fall_b3is1_ps"
echo "mux_fall_b3is0_ps = $&fall_b3is0_ps"
.endc
.end
