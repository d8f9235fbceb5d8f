* rx_restore block bench (block_rx_restore): the restore behind its real source rx_amp, into its real load rx_databuf
*
* Run by signoff sim (signoff/halswing.toml, bench block_rx_restore) at the corner it is given: its header supplies
* the models, temperature, vdd and the corner's res_scale, cap_scale and wire_scale (--at wire_scale=2 doubles the
* wire loads), the leaves' netlists (rx_amp, rx_restore, rx_databuf, rx_saff as netlisted from xschem: transistors)
* and the kit's own netlists of the inverters (by name; their pins VSS VDD A Y).
*
* The source: rx_amp, the restore's real driver, with its input on a bump driven through a real source impedance with
* real edges. A 4 GHz square wave (the clock path's pattern, and the data's alternating bits at 8 Gb/s): a PULSE
* vdd / 0 with 15 ps edges, crossing vdd/2 at 125 ps + m*125 ps, into a kit INVx2 and four kit INVx8 in parallel
* (rxpad starts high: started low, with rx_amp's output high, the operating point failed at ff, 0 C),
* then 270 ohm to rxpad, which two 120 ohm resistors (to vbench and vss) hold at vdd/2: about 49 ohm, +-64 mV when
* settled (rx_swing_mv: what the square wave reaches; the lane's swing at the bump is 90 to 159 mV peak to peak over
* the corners), on a 150 fF bump
* (benches/lib/bump.sp) and rxpad's 5.148 fF of wire. No channel: block_rx_frontend (blocks/rx_amp/) runs the
* restore behind the channel on PRBS7.
*
* The chain, as spice/rx_slice.sp connects it, with its wire loads:
*   rxpad -> rx_amp (xamp at code kcode = 6, own supply vamp) -> ao 0.554 fF -> rx_restore (xres, the cell under
*   test, alone on its supply vres) -> dr 0.924 fF -> rx_databuf (the data's matched buffer, the restore's real load)
*   -> d 1.845 fF (its load replica is inside the leaf); d -> two rx_saff (on ck and on ckb), q 1.107 fF and a
*   kit INVx1 each (in rx_demux2's place). The flops' clocks, 4 GHz, each a PULSE into a kit INVx2 and a kit INVx4.
* The clock replica's rx_amp (xrep) shares iref with xamp, as in spice/halswing_slice.sp (each through its own
* diode), its input tied to its output, with its rx_restore and 0.554 / 0.924 fF as in spice/rx_clock.sp.
* The transient starts from the operating point (rx_amp's bias generator settled) and runs 4.5 ns at 0.5 ps steps;
* the figures come from the 8 periods of 2.1875 to 4.1875 ns (source crossings 2.25 to 4.125 ns).
*
* Printed (name = number); crossings of vdd/2 unless said, edge times at 10 % and 90 % of vdd:
*   delay_rise_ps, delay_fall_ps   ao crossing to dr crossing, dr rising (ao falling) / dr falling (ao rising), mean
*   delay_ps                       their mean; dcd_ps = delay_rise_ps - delay_fall_ps (the restore's own distortion
*                                  of the duty cycle: > 0 makes dr's high time shorter)
*   chain_rise_ps, chain_fall_ps   rxpad crossing to dr crossing (rx_amp and rx_restore), dr rising / falling
*   dr_rise_ps, dr_fall_ps         dr's 10-90 % rise and fall times, mean (the edges rx_databuf receives)
*   ao_rise_ps, ao_fall_ps         ao's rise and fall times between 10 % and 90 % of its own swing (the restore's input)
*   ao_low_mv, ao_high_mv          ao's lowest and highest voltage in the window (rx_amp's output swing)
*   duty_ao, duty_dr               high time over the period: the mean time from a rise to the next fall at vdd/2
*   rx_swing_mv                    rxpad's peak to peak in the window
*   i_res_ua                       mean current of rx_restore from its own supply vres over the window; e_res_fj:
*                                  its charge times vdd a clock period (two edges)
*   i_amp_ua                       the data rx_amp's mean current (its whole supply) over the window
*   edges_checked, edges_missing   ao's crossings in the window; crossings missing or extra at dr and at ao against
*                                  the source's (0 = every edge followed)
*   restore_check_fail             known-answer checks of this deck's own measurement that failed (must be 0): the
*                                  same code on sine waves whose answers are known: an inverting 20 ps delay (duty
*                                  0.5, 10-90 % time 73.79 ps at full swing), a duty offset of each sign (rising
*                                  10 / falling 30 ps, and 30 / 10), and a flat output, which must read as missing.

.include ../../benches/lib/iref.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/refline.sp
.include ../../spice/rx_vref.sp
* the receivers' forwarded reference: the transmit die's vmid as benches/lib/refline.sp's bench_vref gives it, from
* the bench's supply (the receivers' supply here too: this deck does not move it)
xvref vref vdd vss bench_vref
.include ../../benches/lib/bump.sp

.param kcode=6

vss vss 0 0
vddd vdd 0 {vdd}
vamp vamp 0 {vdd}
vres vres 0 {vdd}
vrep vrep 0 {vdd}
vbench vbench 0 {vdd}
iref vdd ib {iref_bench}
vc0 c0 vss {kcode > 0 ? 0 : vdd}
vc1 c1 vss {kcode > 1 ? 0 : vdd}
vc2 c2 vss {kcode > 2 ? 0 : vdd}
vc3 c3 vss {kcode > 3 ? 0 : vdd}
vc4 c4 vss {kcode > 4 ? 0 : vdd}
vc5 c5 vss {kcode > 5 ? 0 : vdd}
vc6 c6 vss {kcode > 6 ? 0 : vdd}
vc7 c7 vss {kcode > 7 ? 0 : vdd}
vc8 c8 vss {kcode > 8 ? 0 : vdd}
vc9 c9 vss {kcode > 9 ? 0 : vdd}
vc10 c10 vss {kcode > 10 ? 0 : vdd}
vc11 c11 vss {kcode > 11 ? 0 : vdd}

* ---- the source: a 4 GHz square wave through kit inverters and a 49 ohm divider onto the bump ----
vps ps vss pulse({vdd} 0 117.5p 15p 15p 110p 250p)
xk vss vbench ps k INVx2_ASAP7_75t_R
xk1 vss vbench k s INVx8_ASAP7_75t_R
xk2 vss vbench k s INVx8_ASAP7_75t_R
xk3 vss vbench k s INVx8_ASAP7_75t_R
xk4 vss vbench k s INVx8_ASAP7_75t_R
rs s rxpad {270*res_scale}
rh vbench rxpad {120*res_scale}
rl rxpad vss {120*res_scale}
xbump rxpad vss hs_bump

* ---- the receive half (spice/rx_slice.sp): rx_amp, the restore under test, its real load ----
cwin rxpad vss {5.148f*cap_scale*wire_scale}
xamp rxpad ao c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vref vamp vss rx_amp
cwao ao vss {0.554f*cap_scale*wire_scale}
xres ao dr vres vss rx_restore
cwdr dr vss {0.924f*cap_scale*wire_scale}
xbuf dr d vdd vss rx_databuf
cwd d vss {1.845f*cap_scale*wire_scale}
xsa d ck qa qab vdd vss rx_saff
xsb d ckb qb qbb vdd vss rx_saff
cwqa qa vss {1.107f*cap_scale*wire_scale}
cwqb qb vss {1.107f*cap_scale*wire_scale}
xlqa vss vbench qa lqa INVx1_ASAP7_75t_R
xlqb vss vbench qb lqb INVx1_ASAP7_75t_R
* the flops' clocks, 4 GHz: PULSE (15 ps edges) -> kit INVx2 -> kit INVx4
vck cki vss pulse(0 {vdd} 30p 15p 15p 110p 250p)
xck1 vss vbench cki ck1 INVx2_ASAP7_75t_R
xck2 vss vbench ck1 ck INVx4_ASAP7_75t_R
vckb ckbi vss pulse(0 {vdd} 155p 15p 15p 110p 250p)
xckb1 vss vbench ckbi ckb1 INVx2_ASAP7_75t_R
xckb2 vss vbench ckb1 ckb INVx4_ASAP7_75t_R

* ---- the clock replica's rx_amp on the same iref net, input tied to output (spice/rx_clock.sp's loads) ----
xrep fb fb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vref vrep vss rx_amp
cwfb fb vss {0.554f*cap_scale*wire_scale}
xrepr fb fbr vdd vss rx_restore
cwfbr fbr vss {0.924f*cap_scale*wire_scale}

.control
set num_threads=1
tran 0.5p 4.5n 0 0.5p
linearize v(rxpad) v(ao) v(dr) vres#branch vamp#branch v(vdd)
* results by case, set by index (1 ao -> dr, 2 rxpad -> dr, 3..6 the checks, 7 ao's own edges from rxpad)
let res_miss = 0*vector(8)
let res_edges = 0*vector(8)
let res_dr = 0*vector(8)
let res_df = 0*vector(8)
let res_tr = 0*vector(8)
let res_tf = 0*vector(8)
let res_duty = 0*vector(8)
let vv = v(vdd)
let lv = vv[0]/2
let period = 250p
let ta = 2.1875n
let tb = 2.5n
let big = 1
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let om = 2*pi*4e9
let amp = 0.1
let iw = (time ge ta) and (time lt ta + 8*period)
let vao = v(ao)
let ao_lo = vecmin(vao*iw + (1 - iw)*big)
let ao_hi = vecmax(vao*iw - (1 - iw)*big)
* the checks' input: a sine about lv crossing it at 125 ps + m*125 ps, as the source does
let sref = lv + amp*sin(om*(time - 125p))
foreach c 1 2 3 4 5 6 7
  let cs = $c
  let r = sref
  let w = 0*time + lv - 0.05
  let wl = 0
  let wh = 2*lv
  if cs eq 1
    let r = v(ao)
    let w = v(dr)
  end
  if cs eq 2
    let r = v(rxpad)
    let w = v(dr)
  end
  if cs eq 3
    let w = lv - lv*sin(om*(time - 145p))
  end
  if cs eq 4
    let w = lv - amp*sin(om*(time - 145p)) + amp*sin(om*10p)
    let wl = lv + amp*sin(om*10p) - amp
    let wh = wl + 2*amp
  end
  if cs eq 5
    let w = lv - amp*sin(om*(time - 145p)) - amp*sin(om*10p)
    let wl = lv - amp*sin(om*10p) - amp
    let wh = wl + 2*amp
  end
  if cs eq 7
    let r = v(rxpad)
    let w = 2*lv - v(ao)
    let wl = 2*lv - ao_hi
    let wh = 2*lv - ao_lo
  end
* the window: 8 periods from a quarter period before the input's first crossing after ta; the output's window is
* the same shifted by d0, the time from that crossing to the output's next one (its ends lie midway between edges)
  let r0 = r[0,n-2]
  let r1 = r[1,n-1]
  let rt = t0 + (t1 - t0)*(lv - r0)/(r1 - r0 + (r1 eq r0))
  let rup = (r0 lt lv) and (r1 ge lv)
  let rdn = (r0 ge lv) and (r1 lt lv)
  let rx = (rup or rdn) and (rt ge ta)
  let ts1 = vecmin(rt*rx + (1 - rx)*big)
  let tac = ts1 - period/4
  let tbc = tac + 8*period
  let rw = (rt ge tac) and (rt lt tbc)
  let ru = rup and rw
  let rd = rdn and rw
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let wu = (w0 lt lv) and (w1 ge lv)
  let wd = (w0 ge lv) and (w1 lt lv)
  let m1 = (wu or wd) and (wt gt ts1)
  let to1 = vecmin(wt*m1 + (1 - m1)*big)
  let d0 = to1 - ts1
  let ww = (wt ge tac + d0) and (wt lt tbc + d0)
  let wu = wu and ww
  let wd = wd and ww
  let nru = mean(ru)*length(ru)
  let nrd = mean(rd)*length(rd)
  let nwu = mean(wu)*length(wu)
  let nwd = mean(wd)*length(wd)
* an inverting path (every case but 2 and 7): each input fall is followed by an output rise, each rise by a fall
  let inv = (cs ne 2) and (cs ne 7)
  let rf = ru*(1 - inv) + rd*inv
  let rr = rd*(1 - inv) + ru*inv
  let nrf = nru*(1 - inv) + nrd*inv
  let nrr = nrd*(1 - inv) + nru*inv
  let miss = abs(nwu - nrf) + abs(nwd - nrr)
  let good = (miss lt 0.5) and (nru gt 0.5) and (nrd gt 0.5) and (ts1 lt tb)
* 10 % and 90 % of [wl, wh], in the output's window
  let l10 = wl + 0.1*(wh - wl)
  let l90 = wl + 0.9*(wh - wl)
  let a10 = t0 + (t1 - t0)*(l10 - w0)/(w1 - w0 + (w1 eq w0))
  let a90 = t0 + (t1 - t0)*(l90 - w0)/(w1 - w0 + (w1 eq w0))
  let e10 = (a10 ge tac + d0) and (a10 lt tbc + d0)
  let e90 = (a90 ge tac + d0) and (a90 lt tbc + d0)
  let u10 = (w0 lt l10) and (w1 ge l10) and e10
  let u90 = (w0 lt l90) and (w1 ge l90) and e90
  let f10 = (w0 ge l10) and (w1 lt l10) and e10
  let f90 = (w0 ge l90) and (w1 lt l90) and e90
  let nu10 = mean(u10)*length(u10)
  let nu90 = mean(u90)*length(u90)
  let nf10 = mean(f10)*length(f10)
  let nf90 = mean(f90)*length(f90)
  let same = (abs(nu10 - nu90) lt 0.5) and (abs(nf10 - nf90) lt 0.5) and (abs(nu10 - nwu) lt 0.5)
  let good = good and same and (abs(nf10 - nwd) lt 0.5)
  let res_miss[cs] = miss + (1 - good)
  let res_edges[cs] = nru + nrd
  if good gt 0.5
    let res_dr[cs] = (mean(wt*wu) - mean(rt*rf))*length(wu)/nwu
    let res_df[cs] = (mean(wt*wd) - mean(rt*rr))*length(wd)/nwd
    let res_tr[cs] = (mean(a90*u90) - mean(a10*u10))*length(u10)/nwu
    let res_tf[cs] = (mean(a10*f10) - mean(a90*f90))*length(f10)/nwd
* duty: the mean time from each rise to the next fall, over the period (the window holds whole periods)
    let hx = (mean(wt*wd) - mean(wt*wu))*length(wd)/nwd
    let res_duty[cs] = (hx - period*floor(hx/period))/period
  end
end
* the checks of the measurement (known answers; tolerances 0.3 ps and 0.001 of duty, 0.25 ps)
let chk = 0*vector(8)
let chk[3] = (abs(res_dr[3] - 20p) gt 0.3p) or (abs(res_df[3] - 20p) gt 0.3p) or (abs(res_duty[3] - 0.5) gt 0.001)
let chk[3] = chk[3] or (abs(res_tr[3] - 73.79p) gt 0.3p) or (abs(res_tf[3] - 73.79p) gt 0.3p) or (res_miss[3] gt 0)
let chk[4] = (abs(res_dr[4] - 10p) gt 0.3p) or (abs(res_df[4] - 30p) gt 0.3p) or (abs(res_duty[4] - 0.58) gt 0.001)
let chk[4] = chk[4] or (res_miss[4] gt 0)
let chk[5] = (abs(res_dr[5] - 30p) gt 0.3p) or (abs(res_df[5] - 10p) gt 0.3p) or (abs(res_duty[5] - 0.42) gt 0.001)
let chk[5] = chk[5] or (res_miss[5] gt 0)
let chk[6] = res_miss[6] lt 1
let restore_check_fail = mean(chk)*length(chk)
* figures
let delay_rise_ps = 1e12*res_dr[1]
let delay_fall_ps = 1e12*res_df[1]
let delay_ps = (delay_rise_ps + delay_fall_ps)/2
let dcd_ps = delay_rise_ps - delay_fall_ps
let chain_rise_ps = 1e12*res_dr[2]
let chain_fall_ps = 1e12*res_df[2]
let dr_rise_ps = 1e12*res_tr[1]
let dr_fall_ps = 1e12*res_tf[1]
let ao_rise_ps = 1e12*res_tf[7]
let ao_fall_ps = 1e12*res_tr[7]
let duty_dr = res_duty[1]
let duty_ao = 1 - res_duty[7]
let edges_checked = res_edges[1]
let edges_missing = res_miss[1] + res_miss[2] + res_miss[7]
let iw = (time ge ta) and (time lt ta + 8*period)
let ao_low_mv = 1000*ao_lo
let ao_high_mv = 1000*ao_hi
let vp = v(rxpad)
let rx_swing_mv = 1000*(vecmax(vp*iw - (1 - iw)*big) - vecmin(vp*iw + (1 - iw)*big))
let i_res_ua = -1e6*mean(vres#branch*iw)/mean(iw)
let e_res_fj = 1e15*i_res_ua*1e-6*period*2*lv
let i_amp_ua = -1e6*mean(vamp#branch*iw)/mean(iw)
print delay_ps delay_rise_ps delay_fall_ps dcd_ps chain_rise_ps chain_fall_ps dr_rise_ps dr_fall_ps
print ao_rise_ps ao_fall_ps ao_low_mv ao_high_mv duty_ao duty_dr rx_swing_mv i_res_ua e_res_fj i_amp_ua
print edges_checked edges_missing restore_check_fail
.endc
.end
