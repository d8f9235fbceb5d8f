* rx_div2 block bench: the divider behind the real rx_clkbuf, with eight bits' clock load
*
* Run through signoff: signoff sim signoff/halswing.toml block_rx_div2 --corner tt (ss, ff). signoff supplies the
* corner's models, temperature, vdd, res_scale, cap_scale, wire_scale, the leaves' schematic netlists and the kit's
* cells (INVx1, INVx2: the kit's own netlists, pins VSS VDD A Y).
*
* Chain, as transistors (the leaves' schematic netlists), as in spice/rx_clock.sp, spice/rx_slice.sp and
* spice/halswing_slice.sp:
*   a 4 GHz clock: PULSE 0 / vdd, 15 ps edges -> kit INVx1 -> kit INVx2 (the stand-in for rx_restore) -> cin,
*   0.924 fF of wire (rx_clock's cin) -> rx_clkbuf -> ck, ckb -> rx_div2 -> ck2, ck2b, ck2q, ck2qb.
* Load, as in halswing_slice and rx_slice:
*   ck, ckb        28.183 fF of spine each (the levels' wire loads); the real bit's two rx_saff (one on ck, one
*                  on ckb, d at vss); rx_clkload7
*                  (the clocked devices of the seven other bits, from spice/halswing_slice.sp); rx_div2's inputs.
*   ck2 .. ck2qb   28.183 fF of spine each; the real bit's two rx_demux2 (on ck2/ck2b and ck2q/ck2qb, d from the
*                  real flops' q with their 1.107 fF, each rxd with 2.309 fF and a kit INVx1, the deserialiser's input);
*                  rx_clkload7's seven bits of demux clock pins.
* Supplies, all at {vdd}: vdiv feeds rx_div2 alone (its current), vddc rx_clkbuf and rx_clkload7, vddd the real
* bit's flops and demuxes, vbench the kit inverters.
* The divider's loop nodes, as the netlist of blocks/rx_div2/rx_div2.sch names them: xa = net2 (latch A's output), xab =
* net11, xb = net7 (latch B's output), xbb = net12. probe_ok checks that these follow ck2, ck2b, ck2qb, ck2q.
*
* Runs (tran 0.5 ps, from t = 0 with uic: the divider has no reset, so each run starts from the state set at t = 0):
*   run 0  every node at 0 V at t = 0 (a power-up), the clock running: the figures over 1.5 .. 5.5 ns (16 ck
*          periods).
*   run 1  the loop set at t = 0 to xa = vdd, xab = 0, xb = 0, xbb = vdd (by .ic); the clock stops low after 12
*          periods (last fall at 2.98 ns at the source) for 2 ns, and starts again at 5.1 ns.
*   run 2  the opposite state (xa = 0, xab = vdd, xb = vdd, xbb = 0); the clock stops high from 3.1 ns to 4.98 ns.
*   The clock of runs 1 and 2 is the sum of three bench sources in series ahead of the kit inverters (a PULSE of 12
*   periods, a level for the stop, a PULSE from 5.1 ns); its edges stay on the 250 ps grid.
* Crossings at vdd/2 (10 % and 90 % of vdd for edge times), interpolated on the 0.5 ps grid. No .measure is used, so
* no figure can keep a stale value. Printed (name = number):
*   div_missing            edges of ck2, ck2b, ck2q, ck2qb missing or extra against one a ck period (0 = divides by
*                          two), run 0
*   ck2_rise_delay_ps, ck2_fall_delay_ps    ck falling to ck2 rising / falling (mean over the window)
*   ck2b_rise_delay_ps, ck2b_fall_delay_ps  ck falling to ck2b rising / falling
*   ck2q_rise_delay_ps, ck2q_fall_delay_ps  ck rising to ck2q rising / falling
*   ck2qb_rise_delay_ps, ck2qb_fall_delay_ps  ck rising to ck2qb rising / falling
*   ck2_duty, ck2b_duty, ck2q_duty, ck2qb_duty   fraction of the window above vdd/2
*   quad_rise_err_ps, quad_fall_err_ps   ck2q rising - ck2 rising - 125 ps, the same for falling (mean)
*   ck2_ck2b_skew_ps       the larger |mean| of ck2b falling - ck2 rising and ck2b rising - ck2 falling
*   ck2q_ck2qb_skew_ps     the same for ck2qb against ck2q
*   ck2_rise_ps, ck2_fall_ps   the slowest 10-90 % rise and fall of the four outputs (mean over the window's edges)
*   hold_droop_mv          worst distance from its rail of xa while latch A is opaque (ck high) and of xb while
*                          latch B is opaque (ck low), from 30 ps after the closing edge to the next edge
*   i_div_ua               rx_div2's mean supply current over the window (its own nodes and its output loads)
*   ck_rise_ps, ck_fall_ps, ck_duty   the rx_clkbuf's ck as it reaches the divider: 10-90 % times, duty
*   phase_0, phase_1, phase_2   ck2's phase in runs 0, 1, 2: 0 if ck2 rises after the ck fall of the first window
*                          period (the ck rise at or after 1.5 ns), 1 if after the next one
*   quad_sign_1, quad_sign_2   1 if ck2q lags ck2 by a quarter period (not three quarters) in that run
*   phase_defined          1 if runs 1 and 2 give the same phase (the start state does not matter), else 0
*   stop_low_errors, stop_high_errors   in runs 1 and 2, over 18 ck periods from 1.5 ns: ck falls after which ck2 does not make
*                          the edge opposite to its last one, and ck rises after which ck2q does not (0 = the
*                          divider kept its state through the stop and went on dividing)
*   stop_low_droop_mv      run 1: worst distance of xb (held by latch B's feedback, ck low) from its rail over the stop
*   stop_high_droop_mv     run 2: the same for xa (held by latch A's feedback, ck high)
*   probe_ok               1 if in run 0 the probed loop nodes agree with the outputs they drive (above) at least 75 %
*                          of the window (the rest is the drivers' delay)

.include ../../spice/halswing_slice.sp

.param sa=0 sab=0 sb=0 sbb=0 np1=1000 tres=1 hs=0 tg0=3.1n tg1=4.975n

vss vss 0 0
vdiv vdiv 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* the 4 GHz clock: PULSE 0 / vdd with 15 ps edges, first rising edge at 100 ps, through two kit inverters; in
* runs 1 and 2 a train of np1 periods, a level hs*vdd from tg0 to tg1, and a train from tres (in series)
vcks cks ck1s pulse(0 {vdd} 100p 15p 15p 110p 250p {np1})
vckr ck1s ck2s pulse(0 {vdd} {tres} 15p 15p 110p 250p)
vckh ck2s vss pwl(0 0 {tg0} 0 {tg0+15p} {hs*vdd} {tg1} {hs*vdd} {tg1+15p} 0)
xck1 vss vbench cks cks1 INVx1_ASAP7_75t_R
xck2 vss vbench cks1 cin INVx2_ASAP7_75t_R
cwcin cin vss {0.924f*cap_scale*wire_scale}

* the clock path: rx_clkbuf and the divider under test
xbuf cin ck ckb vddc vss rx_clkbuf
xdiv ck ck2 ck2b ckb ck2q ck2qb vdiv vss rx_div2

* clock spine, 160 um of M6 each (28.183 fF), as in halswing_slice
cwck ck vss {28.183f*cap_scale*wire_scale}
cwckb ckb vss {28.183f*cap_scale*wire_scale}
cwck2 ck2 vss {28.183f*cap_scale*wire_scale}
cwck2b ck2b vss {28.183f*cap_scale*wire_scale}
cwck2q ck2q vss {28.183f*cap_scale*wire_scale}
cwck2qb ck2qb vss {28.183f*cap_scale*wire_scale}
* the seven other bits' clock pins
xload ck ckb ck2 ck2b ck2q ck2qb vddc vss rx_clkload7
* the real bit: two flops (d held at vss) and their demuxes, with rx_slice's wire loads and the deserialiser's input
xsa vss ck qa qab vddd vss rx_saff
xsb vss ckb qb qbb vddd vss rx_saff
cwqa qa vss {1.107f*cap_scale*wire_scale}
cwqb qb vss {1.107f*cap_scale*wire_scale}
xdma qa ck2 ck2b rxd0 rxd2 vddd vss rx_demux2
xdmb qb ck2q ck2qb rxd1 rxd3 vddd vss rx_demux2
cwr0 rxd0 vss {2.309f*cap_scale*wire_scale}
cwr1 rxd1 vss {2.309f*cap_scale*wire_scale}
cwr2 rxd2 vss {2.309f*cap_scale*wire_scale}
cwr3 rxd3 vss {2.309f*cap_scale*wire_scale}
xdr0 vss vbench rxd0 dr0 INVx1_ASAP7_75t_R
xdr1 vss vbench rxd1 dr1 INVx1_ASAP7_75t_R
xdr2 vss vbench rxd2 dr2 INVx1_ASAP7_75t_R
xdr3 vss vbench rxd3 dr3 INVx1_ASAP7_75t_R

* the divider's loop at t = 0 (all 0 in run 0)
.ic v(xdiv.net2)={sa*vdd} v(xdiv.net11)={sab*vdd} v(xdiv.net7)={sb*vdd} v(xdiv.net12)={sbb*vdd}

.control
set num_threads=1
* results that must outlast the analyses live in the const plot, set by index
let phase = 0*vector(3)
let qsign = 0*vector(3)
let serr = 0*vector(3)
let sdroop = 0*vector(3)
let dly = 0*vector(8)
let duty = 0*vector(4)
let skw = 0*vector(4)
let qerr = 0*vector(2)
let trise = 0*vector(4)
let tfall = 0*vector(4)
let ckf = 0*vector(3)
let droop = 0*vector(2)
let misc = 0*vector(4)
let nkv = 0*vector(2)
let per = 250p
let ta = 1.5n
let big = 1
let r = 0
while r < 3
  if r eq 1
    alterparam sa = 1
    alterparam sab = 0
    alterparam sb = 0
    alterparam sbb = 1
    alterparam np1 = 12
    alterparam tres = 5.1n
    alterparam hs = 0
    reset
  end
  if r eq 2
    alterparam sa = 0
    alterparam sab = 1
    alterparam sb = 1
    alterparam sbb = 0
    alterparam np1 = 12
    alterparam tres = 5.1n
    alterparam hs = 1
    reset
  end
  if r eq 0
    let nkv[0] = 16
    tran 0.5p 6n 0 0.5p uic
  else
    let nkv[0] = 5
    tran 0.5p 6.5n 0 0.5p uic
  end
  linearize v(ck) v(ckb) v(ck2) v(ck2b) v(ck2q) v(ck2qb) v(xdiv.net2) v(xdiv.net11) v(xdiv.net7) v(xdiv.net12) v(vdiv) vdiv#branch
  let n = length(time)
  let nk = nkv[0]
  let vd = mean(v(vdiv))
  let lv = vd/2
  let lo = 0.1*vd
  let hi = 0.9*vd
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  * ck: its first rise at or after ta, then rise k and its fall in each 250 ps period k (the grid of the source)
  let w = v(ck)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let cup = (w0 lt lv) and (w1 ge lv)
  let cdn = (w0 ge lv) and (w1 lt lv)
  let ckt = wt
  let m = cup and (wt ge ta)
  let tr0 = vecmin(wt*m + (1 - m)*big)
  let ckr = 0*vector(nk + 1)
  let ckfl = 0*vector(nk + 1)
  let k = 0
  while k < nk + 1
    let a = tr0 + k*per - per/2
    let m = cup and (wt ge a) and (wt lt a + per)
    let c = floor(mean(m)*length(m) + 0.5)
    let ckr[k] = mean(wt*m)*length(m)/(c + (c eq 0))
    let m = cdn and (wt ge ckr[k]) and (wt lt ckr[k] + per)
    let c = floor(mean(m)*length(m) + 0.5)
    let ckfl[k] = mean(wt*m)*length(m)/(c + (c eq 0))
    let k = k + 1
  end
  let tb = ckr[nk]
  let iw = (time ge ckr[0]) and (time lt tb)
  let iw1 = iw[0,n-2]
  * per output: its rising and falling crossing in each ck period, counted from ck falling (ck2, ck2b) or ck
  * rising (ck2q, ck2qb); the delays, and the count against one edge a period
  let er = 0*vector(4*nk)
  let ef = 0*vector(4*nk)
  let hr = 0*vector(4*nk)
  let hf = 0*vector(4*nk)
  let miss = 0
  let i = 0
  foreach o ck2 ck2b ck2q ck2qb
    let w = v($o)
    let w0 = w[0,n-2]
    let w1 = w[1,n-1]
    let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
    let wl = t0 + (t1 - t0)*(lo - w0)/(w1 - w0 + (w1 eq w0))
    let wh = t0 + (t1 - t0)*(hi - w0)/(w1 - w0 + (w1 eq w0))
    let up = (w0 lt lv) and (w1 ge lv)
    let dn = (w0 ge lv) and (w1 lt lv)
    let ul = (w0 lt lo) and (w1 ge lo)
    let uh = (w0 lt hi) and (w1 ge hi)
    let dl = (w0 ge lo) and (w1 lt lo)
    let dh = (w0 ge hi) and (w1 lt hi)
    let dr = 0
    let df = 0
    let nr = 0
    let nf = 0
    let sr = 0
    let sf = 0
    let k = 0
    while k < nk
      if i < 2
        let a = ckfl[k]
      else
        let a = ckr[k]
      end
      let ix = i*nk + k
      let m = up and (wt ge a) and (wt lt a + per)
      let c1 = floor(mean(m)*length(m) + 0.5)
      let x = mean(wt*m)*length(m)/(c1 + (c1 eq 0))
      let er[ix] = x*(c1 eq 1)
      let hr[ix] = (c1 eq 1)
      if c1 eq 1
        let dr = dr + x - a
        let nr = nr + 1
        let m = ul and (wl gt x - 100p) and (wl le x)
        let c = floor(mean(m)*length(m) + 0.5)
        let xl = mean(wl*m)*length(m)/(c + (c eq 0))
        let m = uh and (wh ge x) and (wh lt x + 100p)
        let c = floor(mean(m)*length(m) + 0.5)
        let xh = mean(wh*m)*length(m)/(c + (c eq 0))
        let sr = sr + xh - xl
      end
      let m = dn and (wt ge a) and (wt lt a + per)
      let c2 = floor(mean(m)*length(m) + 0.5)
      let x = mean(wt*m)*length(m)/(c2 + (c2 eq 0))
      let ef[ix] = x*(c2 eq 1)
      let hf[ix] = (c2 eq 1)
      if c2 eq 1
        let df = df + x - a
        let nf = nf + 1
        let m = dh and (wh gt x - 100p) and (wh le x)
        let c = floor(mean(m)*length(m) + 0.5)
        let xh = mean(wh*m)*length(m)/(c + (c eq 0))
        let m = dl and (wl ge x) and (wl lt x + 100p)
        let c = floor(mean(m)*length(m) + 0.5)
        let xl = mean(wl*m)*length(m)/(c + (c eq 0))
        let sf = sf + xl - xh
      end
      let miss = miss + abs(c1 + c2 - 1)
      let k = k + 1
    end
    if r eq 0
      let i2 = 2*i
      let i3 = 2*i + 1
      let dly[i2] = dr/(nr + (nr eq 0))
      let dly[i3] = df/(nf + (nf eq 0))
      let duty[i] = mean((w gt lv)*iw)/mean(iw)
      let trise[i] = sr/(nr + (nr eq 0))
      let tfall[i] = sf/(nf + (nf eq 0))
    end
    let i = i + 1
  end
  * phase: 0 if ck2 rises after the ck fall of the first window period, 1 if after the next
  let phase[r] = 1 - hr[0]
  * quadrature: ck2q rising after each ck2 rising within a ck period (a quarter of ck2's); sign 1 when so
  let sq = 0
  let nq = 0
  let sf = 0
  let nff = 0
  let k = 0
  while k < nk - 1
    let j1 = 2*nk + k
    let j2 = 2*nk + k + 1
    if hr[k] gt 0.5
      let y = er[j1]*hr[j1] + er[j2]*hr[j2]
      let c = hr[j1] + hr[j2]
      if c eq 1
        let sq = sq + y - er[k]
        let nq = nq + 1
      end
    end
    if hf[k] gt 0.5
      let y = ef[j1]*hf[j1] + ef[j2]*hf[j2]
      let c = hf[j1] + hf[j2]
      if c eq 1
        let sf = sf + y - ef[k]
        let nff = nff + 1
      end
    end
    let k = k + 1
  end
  let qr = sq/(nq + (nq eq 0))
  let qf = sf/(nff + (nff eq 0))
  let qsign[r] = (qr gt 0) and (qr lt 250p) and (nq gt 0.5)
  if r eq 0
    let misc[0] = miss
    let qerr[0] = qr - 125p
    let qerr[1] = qf - 125p
    * complement skews: ck2b falling against ck2 rising in the same period, ck2b rising against ck2 falling
    let s1 = 0
    let s2 = 0
    let s3 = 0
    let s4 = 0
    let c1 = 0
    let c2 = 0
    let c3 = 0
    let c4 = 0
    let k = 0
    while k < nk
      let j1 = nk + k
      let j2 = 2*nk + k
      let j3 = 3*nk + k
      if hr[k]*hf[j1] gt 0.5
        let s1 = s1 + ef[j1] - er[k]
        let c1 = c1 + 1
      end
      if hf[k]*hr[j1] gt 0.5
        let s2 = s2 + er[j1] - ef[k]
        let c2 = c2 + 1
      end
      if hr[j2]*hf[j3] gt 0.5
        let s3 = s3 + ef[j3] - er[j2]
        let c3 = c3 + 1
      end
      if hf[j2]*hr[j3] gt 0.5
        let s4 = s4 + er[j3] - ef[j2]
        let c4 = c4 + 1
      end
      let k = k + 1
    end
    let skw[0] = s1/(c1 + (c1 eq 0))
    let skw[1] = s2/(c2 + (c2 eq 0))
    let skw[2] = s3/(c3 + (c3 eq 0))
    let skw[3] = s4/(c4 + (c4 eq 0))
    * ck as it reaches the divider: 10-90 % times of each edge of the window, duty
    let w = v(ck)
    let w0 = w[0,n-2]
    let w1 = w[1,n-1]
    let wl = t0 + (t1 - t0)*(lo - w0)/(w1 - w0 + (w1 eq w0))
    let wh = t0 + (t1 - t0)*(hi - w0)/(w1 - w0 + (w1 eq w0))
    let ul = (w0 lt lo) and (w1 ge lo)
    let uh = (w0 lt hi) and (w1 ge hi)
    let dl = (w0 ge lo) and (w1 lt lo)
    let dh = (w0 ge hi) and (w1 lt hi)
    let sr = 0
    let sf = 0
    let k = 0
    while k < nk
      let x = ckr[k]
      let m = ul and (wl gt x - 100p) and (wl le x)
      let c = floor(mean(m)*length(m) + 0.5)
      let xl = mean(wl*m)*length(m)/(c + (c eq 0))
      let m = uh and (wh ge x) and (wh lt x + 100p)
      let c = floor(mean(m)*length(m) + 0.5)
      let xh = mean(wh*m)*length(m)/(c + (c eq 0))
      let sr = sr + xh - xl
      let x = ckfl[k]
      let m = dh and (wh gt x - 100p) and (wh le x)
      let c = floor(mean(m)*length(m) + 0.5)
      let xh = mean(wh*m)*length(m)/(c + (c eq 0))
      let m = dl and (wl ge x) and (wl lt x + 100p)
      let c = floor(mean(m)*length(m) + 0.5)
      let xl = mean(wl*m)*length(m)/(c + (c eq 0))
      let sf = sf + xl - xh
      let k = k + 1
    end
    let ckf[0] = sr/nk
    let ckf[1] = sf/nk
    let ckf[2] = mean((w gt lv)*iw)/mean(iw)
    * held nodes: xa while ck is high (latch A opaque), xb while ck is low, from 30 ps after the closing edge
    let ph = time*0
    let pl = time*0
    let k = 0
    while k < nk
      let k1 = k + 1
      let ph = ph + ((time ge ckr[k] + 30p) and (time lt ckfl[k]))
      let pl = pl + ((time ge ckfl[k] + 30p) and (time lt ckr[k1]))
      let k = k + 1
    end
    let w = v(xdiv.net2)
    let droop[0] = vecmax((ph gt 0.5)*((w lt lv)*w + (w ge lv)*(vd - w)))
    let w = v(xdiv.net7)
    let droop[1] = vecmax((pl gt 0.5)*((w lt lv)*w + (w ge lv)*(vd - w)))
    let misc[1] = -mean(vdiv#branch*iw)/mean(iw)
    * the probed loop nodes against the outputs they drive: xa ~ ck2, xab ~ ck2b, xb ~ ck2qb, xbb ~ ck2q
    let a1 = mean((((v(xdiv.net2) gt lv) eq (v(ck2) gt lv)))*iw)/mean(iw)
    let a2 = mean((((v(xdiv.net11) gt lv) eq (v(ck2b) gt lv)))*iw)/mean(iw)
    let a3 = mean((((v(xdiv.net7) gt lv) eq (v(ck2qb) gt lv)))*iw)/mean(iw)
    let a4 = mean((((v(xdiv.net12) gt lv) eq (v(ck2q) gt lv)))*iw)/mean(iw)
    let misc[2] = (a1 gt 0.75) and (a2 gt 0.75) and (a3 gt 0.75) and (a4 gt 0.75)
  else
    * the stop: ck falls (rises) on the grid from ta to 6.3 ns; after each, ck2 (ck2q) must make the edge
    * opposite to its last one within the period; periods without a ck edge (the stop) are skipped
    let e = 0
    foreach o 0 1
      if $o eq 0
        let w = v(ck2)
      else
        let w = v(ck2q)
      end
      let w0 = w[0,n-2]
      let w1 = w[1,n-1]
      let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
      let up = (w0 lt lv) and (w1 ge lv)
      let dn = (w0 ge lv) and (w1 lt lv)
      if $o eq 0
        let ce = cdn
      else
        let ce = cup
      end
      let last = 0
      let k = 0
      while k < 18
        let a = tr0 + k*per - per/2
        let m = ce and (ckt ge a) and (ckt lt a + per)
        let c = floor(mean(m)*length(m) + 0.5)
        if c eq 1
          let x = mean(ckt*m)*length(m)
          let m = up and (wt ge x) and (wt lt x + per)
          let cr = floor(mean(m)*length(m) + 0.5)
          let m = dn and (wt ge x) and (wt lt x + per)
          let cf = floor(mean(m)*length(m) + 0.5)
          let dirn = (cr eq 1)*(cf eq 0) - (cf eq 1)*(cr eq 0)
          let bad = (dirn eq 0) or (dirn eq last)
          let e = e + bad
          let last = dirn
        end
        if c gt 1
          let e = e + 1
        end
        let k = k + 1
      end
    end
    let serr[r] = e
    * the held node over the stop: xb (ck low, run 1) from 3.2 to 5.1 ns, xa (ck high, run 2) from 3.25 to 4.95 ns
    if r eq 1
      let w = v(xdiv.net7)
      let hw = (time ge 3.2n) and (time lt 5.1n)
    else
      let w = v(xdiv.net2)
      let hw = (time ge 3.25n) and (time lt 4.95n)
    end
    let sdroop[r] = vecmax(hw*((w lt lv)*w + (w ge lv)*(vd - w)))
  end
  let r = r + 1
end
let div_missing = misc[0]
let ck2_rise_delay_ps = 1e12*dly[0]
let ck2_fall_delay_ps = 1e12*dly[1]
let ck2b_rise_delay_ps = 1e12*dly[2]
let ck2b_fall_delay_ps = 1e12*dly[3]
let ck2q_rise_delay_ps = 1e12*dly[4]
let ck2q_fall_delay_ps = 1e12*dly[5]
let ck2qb_rise_delay_ps = 1e12*dly[6]
let ck2qb_fall_delay_ps = 1e12*dly[7]
let ck2_duty = duty[0]
let ck2b_duty = duty[1]
let ck2q_duty = duty[2]
let ck2qb_duty = duty[3]
let quad_rise_err_ps = 1e12*qerr[0]
let quad_fall_err_ps = 1e12*qerr[1]
let a = abs(skw[0])
let b = abs(skw[1])
let ck2_ck2b_skew_ps = 1e12*((a gt b)*a + (a le b)*b)
let a = abs(skw[2])
let b = abs(skw[3])
let ck2q_ck2qb_skew_ps = 1e12*((a gt b)*a + (a le b)*b)
let ck2_rise_ps = 1e12*vecmax(trise)
let ck2_fall_ps = 1e12*vecmax(tfall)
let hold_droop_mv = 1000*vecmax(droop)
let i_div_ua = 1e6*misc[1]
let ck_rise_ps = 1e12*ckf[0]
let ck_fall_ps = 1e12*ckf[1]
let ck_duty = ckf[2]
let phase_0 = phase[0]
let phase_1 = phase[1]
let phase_2 = phase[2]
let quad_sign_1 = qsign[1]
let quad_sign_2 = qsign[2]
let phase_defined = phase[1] eq phase[2]
let stop_low_errors = serr[1]
let stop_high_errors = serr[2]
let stop_low_droop_mv = 1000*sdroop[1]
let stop_high_droop_mv = 1000*sdroop[2]
let probe_ok = misc[2]
echo "div_missing = $&div_missing"
echo "ck2_rise_delay_ps = $&ck2_rise_delay_ps"
echo "ck2_fall_delay_ps = $&ck2_fall_delay_ps"
echo "ck2b_rise_delay_ps = $&ck2b_rise_delay_ps"
echo "ck2b_fall_delay_ps = $&ck2b_fall_delay_ps"
echo "ck2q_rise_delay_ps = $&ck2q_rise_delay_ps"
echo "ck2q_fall_delay_ps = $&ck2q_fall_delay_ps"
echo "ck2qb_rise_delay_ps = $&ck2qb_rise_delay_ps"
echo "ck2qb_fall_delay_ps = $&ck2qb_fall_delay_ps"
echo "ck2_duty = $&ck2_duty"
echo "ck2b_duty = $&ck2b_duty"
echo "ck2q_duty = $&ck2q_duty"
echo "ck2qb_duty = $&ck2qb_duty"
echo "quad_rise_err_ps = $&quad_rise_err_ps"
echo "quad_fall_err_ps = $&quad_fall_err_ps"
echo "ck2_ck2b_skew_ps = $&ck2_ck2b_skew_ps"
echo "ck2q_ck2qb_skew_ps = $&ck2q_ck2qb_skew_ps"
echo "ck2_rise_ps = $&ck2_rise_ps"
echo "ck2_fall_ps = $&ck2_fall_ps"
echo "hold_droop_mv = $&hold_droop_mv"
echo "i_div_ua = $&i_div_ua"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ck_duty = $&ck_duty"
echo "phase_0 = $&phase_0"
echo "phase_1 = $&phase_1"
echo "phase_2 = $&phase_2"
echo "quad_sign_1 = $&quad_sign_1"
echo "quad_sign_2 = $&quad_sign_2"
echo "phase_defined = $&phase_defined"
echo "stop_low_errors = $&stop_low_errors"
echo "stop_high_errors = $&stop_high_errors"
echo "stop_low_droop_mv = $&stop_low_droop_mv"
echo "stop_high_droop_mv = $&stop_high_droop_mv"
echo "probe_ok = $&probe_ok"
.endc
.end
