* rx_demux2 block bench: the demux after a real rx_saff on PRBS7, clocked by the real rx_div2, and its margins
*
* Run through signoff: signoff sim signoff/halswing.toml block_rx_demux2 --corner tt (ss, ff). signoff supplies the
* corner's models, temperature, vdd, res_scale, cap_scale, wire_scale, the leaves' schematic netlists and the kit's
* cells (INVx1, INVx2: the kit's own netlists, pins VSS VDD A Y).
*
* Chain, as transistors (the leaves' schematic netlists), as in spice/rx_slice.sp, spice/rx_clock.sp and
* spice/halswing_slice.sp:
*   clock tree  a 4 GHz clock, PULSE 0 / vdd with 15 ps edges -> kit INVx1 -> kit INVx2 -> cin (0.924 fF) -> rx_clkbuf
*               -> ck, ckb -> rx_div2 -> ck2, ck2b, ck2q, ck2qb; on ck, ckb: 28.183 fF of spine each, rx_clkload7 (the
*               seven other bits' clock pins), the divider and two rx_saff in the real bit's flops' place (d at vss);
*               on ck2 .. ck2qb: 28.183 fF of spine each, rx_clkload7, and the two demuxes below.
*   flop tree   the same from its own PULSE, delayed by sh: kit INVx1 -> INVx2 -> rx_clkbuf -> ckf, ckbf with the
*               same load (28.183 fF each, rx_clkload7's flop pins, a second rx_div2, its outputs with 28.183 fF).
*               At sh = 0 ckf and ckbf are ck and ckb; sh moves the flops, and so the demuxes' data, against ck2.
*   data        PRBS7 at 8 Gb/s: PWL (0 / vdd, 15 ps edges, delayed by tdat + sh) -> kit INVx1 -> kit INVx2 -> d,
*               1.845 fF of wire -> the real bit's two rx_saff, xsa on ckf (q = qa) and xsb on ckbf (q = qb),
*               1.107 fF each -> xdma (qa, ck2, ck2b: q0 = rxd0, q1 = rxd2) and xdmb (qb, ck2q, ck2qb: rxd1,
*               rxd3), each rxd with 2.309 fF of wire and a kit INVx1 (the deserialiser's input), as in rx_slice.
* Supplies, all at {vdd}: vdm feeds the two demuxes alone, vddc the clock trees, vddd the four flops, vbench the kit
* inverters. xdma's held nodes, as the netlist of blocks/rx_demux2/rx_demux2.sch names them: m0 = net3, s0 = net8, m1 = net14,
* s1 = net19.
*
* Runs (tran 0.5 ps from t = 0 with uic; the divider starts in the state that power-up gives it):
*   cal      1.5 ns, sh = 0: the ck rise's phase and the data's source-to-d delay; tdat then puts d's crossings midway
*            between consecutive sampling edges (ckf rising, ckbf rising), as the trained link does.
*   nominal  6 ns, sh = 0: the figures below over 1.7 .. 5.7 ns (8 ck2 periods: 8 bits on each of rxd0 .. rxd3).
*   sweep    5 ns each, 1.7 .. 4.7 ns checked (6 bits on each of rxd0 and rxd2): sh later by a bisection from
*            0 .. 160 ps (5 runs, to 5 ps), then earlier from 0 .. 140 ps (5 runs, to 4.4 ps); a run passes when every bit of xdma
*            (q0 and q1) is the bit its flop took at the sampling edge of the nominal order.
* Checking a bit: for each ck2 edge te (rising: q0 = rxd0, falling: q1 = rxd2) the flop's edge is the ckf rise at
* sh after the last ck rise at least 125 ps before te; the bit expected is d there, the bit got is the output 250 ps
* after te. The same with ck2q, ckb and ckbf for xdmb in the nominal run. Crossings at vdd/2, on the 0.5 ps grid.
* No .measure is used, so no figure can keep a stale value. Printed (name = number):
*   bits_checked, bit_errors        nominal run, rxd0 .. rxd3 (32 bits)
*   flop_errors                     nominal and sweep runs: qa or qb, 150 ps after its edge, against d at that edge
*   q0_setup_avail_ps, q1_setup_avail_ps   nominal, xdma: smallest time from qa's last crossing to the capturing
*                                   ck2 edge (rising for q0, falling for q1)
*   q0_hold_avail_ps, q1_hold_avail_ps     nominal, xdma: smallest time from the capturing ck2 edge to qa's next
*                                   crossing
*   b_setup_avail_ps, b_hold_avail_ps      the same for xdmb (qb against ck2q), worse of its q0 and q1
*   setup_margin_ps                 the latest shift of the flops (and so of qa) at which xdma still takes every bit
*   hold_margin_ps                  the earliest shift (as a positive number) at which it still does
*   setup_first, hold_first         which of xdma's outputs failed first at the end of each sweep: 0 q0, 1 q1, 2 both
*   setup_req_ps, hold_req_ps       the demux's own setup and hold time: setup_avail - setup_margin, hold_avail -
*                                   hold_margin, for the output that failed first (the worse one if both)
*   tcq_q0_ps, tcq_q1_ps            nominal, xdma: capturing ck2 edge to rxd0 / rxd2 crossing (mean of the edges
*                                   where the bit changed); tcq_max_ps the worst of both demuxes
*   hold_droop_mv                   nominal, xdma: worst distance from its rail of m0, s1 (held while ck2 is high)
*                                   and s0, m1 (held while ck2 is low), from 30 ps after the closing edge
*   i_demux_ua                      nominal: mean supply current of the two demuxes
*   probe_ok                        1 if the probed held nodes follow the outputs they drive (s0 ~ not q0,
*                                   s1 ~ not q1) at least 75 % of the window
*   data_delay_ps, tdat_ps          the calibration: data source to d, and the data's delay that centres it
*   runs_short                      runs that ended before their stop time (0; a short sweep run counts as failing)

.include ../../spice/halswing_slice.sp

.param sh=0 tdat=250p
* Gear integration: with the default trapezoidal rule one sweep run at tt (sh = -131.25 ps) stopped with "timestep
* too small" at a clock edge; Gear ran it through.
.option method=gear

vss vss 0 0
vdm vdm 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* clock tree: first source rising edge at 200 ps
vcks cks vss pulse(0 {vdd} 200p 15p 15p 110p 250p)
xck1 vss vbench cks cks1 INVx1_ASAP7_75t_R
xck2 vss vbench cks1 cin INVx2_ASAP7_75t_R
cwcin cin vss {0.924f*cap_scale*wire_scale}
xbuf cin ck ckb vddc vss rx_clkbuf
xdiv ck ck2 ck2b ckb ck2q ck2qb vddc vss rx_div2
cwck ck vss {28.183f*cap_scale*wire_scale}
cwckb ckb vss {28.183f*cap_scale*wire_scale}
cwck2 ck2 vss {28.183f*cap_scale*wire_scale}
cwck2b ck2b vss {28.183f*cap_scale*wire_scale}
cwck2q ck2q vss {28.183f*cap_scale*wire_scale}
cwck2qb ck2qb vss {28.183f*cap_scale*wire_scale}
xload ck ckb ck2 ck2b ck2q ck2qb vddc vss rx_clkload7
* the real bit's flops' clock load on ck and ckb (they sit on the flop tree here)
xsad vss ck qad qadb vddd vss rx_saff
xsbd vss ckb qbd qbdb vddd vss rx_saff
cwqad qad vss {1.107f*cap_scale*wire_scale}
cwqbd qbd vss {1.107f*cap_scale*wire_scale}

* flop tree: the same, delayed by sh
vckf cksf vss pulse(0 {vdd} {200p+sh} 15p 15p 110p 250p)
xcf1 vss vbench cksf cksf1 INVx1_ASAP7_75t_R
xcf2 vss vbench cksf1 cinf INVx2_ASAP7_75t_R
cwcinf cinf vss {0.924f*cap_scale*wire_scale}
xbuff cinf ckf ckbf vddc vss rx_clkbuf
xdivf ckf f2 f2b ckbf f2q f2qb vddc vss rx_div2
cwckf ckf vss {28.183f*cap_scale*wire_scale}
cwckbf ckbf vss {28.183f*cap_scale*wire_scale}
cwf2 f2 vss {28.183f*cap_scale*wire_scale}
cwf2b f2b vss {28.183f*cap_scale*wire_scale}
cwf2q f2q vss {28.183f*cap_scale*wire_scale}
cwf2qb f2qb vss {28.183f*cap_scale*wire_scale}
xloadf ckf ckbf vss vss vss vss vddc vss rx_clkload7

* data: PRBS7 (x^7 + x^6 + 1 from state 0x35, 64 bits) at 8 Gb/s, 15 ps edges, through two kit inverters
.include ../../benches/stim/rx_demux2_data.sp
xdi1 vss vbench dsrc dm INVx1_ASAP7_75t_R
xdi2 vss vbench dm d INVx2_ASAP7_75t_R
cwd d vss {1.845f*cap_scale*wire_scale}

* the real bit: two flops on the flop tree, their demuxes on the divider, rx_slice's wire loads
xsa d ckf qa qab vddd vss rx_saff
xsb d ckbf qb qbb vddd vss rx_saff
cwqa qa vss {1.107f*cap_scale*wire_scale}
cwqb qb vss {1.107f*cap_scale*wire_scale}
xdma qa ck2 ck2b rxd0 rxd2 vdm vss rx_demux2
xdmb qb ck2q ck2qb rxd1 rxd3 vdm vss rx_demux2
cwr0 rxd0 vss {2.309f*cap_scale*wire_scale}
cwr1 rxd1 vss {2.309f*cap_scale*wire_scale}
cwr2 rxd2 vss {2.309f*cap_scale*wire_scale}
cwr3 rxd3 vss {2.309f*cap_scale*wire_scale}
xdr0 vss vbench rxd0 dr0 INVx1_ASAP7_75t_R
xdr1 vss vbench rxd1 dr1 INVx1_ASAP7_75t_R
xdr2 vss vbench rxd2 dr2 INVx1_ASAP7_75t_R
xdr3 vss vbench rxd3 dr3 INVx1_ASAP7_75t_R

.control
set num_threads=1
* results that must outlast the analyses live in the const plot, set by index
let res = 0*vector(40)
let cal = 0*vector(4)
let bis = 0*vector(8)
let par = 0*vector(4)
let big = 1
let tw0 = 1.7n
* bisection state: bis[0] lo, bis[1] hi (setup side), bis[2] lo, bis[3] hi (hold side), bis[4] setup_first,
* bis[5] hold_first, bis[6] the flops' errors over the sweeps
let bis[1] = 160p
let bis[3] = 140p
let bis[4] = -1
let bis[5] = -1
let nrun = 12
let r = 0
while r < nrun
  * the run's shift and length
  * par: the run's shift, length, number of checked 500 ps windows and last time point (in the const plot, so that
  * the analysis's own plots see them)
  let par[0] = 0
  let par[1] = 6n
  let par[2] = 8
  if r eq 0
    let par[1] = 1.5n
    let par[2] = 0
  end
  if r ge 2
    let par[1] = 5n
    let par[2] = 6
    if r lt 7
      let par[0] = (bis[0] + bis[1])/2
    else
      let par[0] = -(bis[2] + bis[3])/2
    end
  end
  if r ge 1
    let tdv = cal[0]
    let shp = par[0]
    alterparam tdat = $&tdv
    alterparam sh = $&shp
    reset
  end
  let tend = par[1]
  tran 0.5p $&tend 0 0.5p uic
  * the run's last time point, before linearize (which fills the grid to the stop time even after an abort)
  let nt = length(time)
  let par[3] = time[nt-1]
  linearize v(ck) v(ckb) v(ckf) v(ckbf) v(ck2) v(ck2q) v(d) v(qa) v(qb) v(rxd0) v(rxd1) v(rxd2) v(rxd3) v(xdma.net3) v(xdma.net8) v(xdma.net14) v(xdma.net19) v(vdm) vdm#branch
  let n = length(time)
  let shv = par[0]
  let short = par[3] lt par[1] - 1p
  let res[17] = res[17] + short
  let nj = par[2]
  let dt = time[1] - time[0]
  let vd = mean(v(vdm))
  let lv = vd/2
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  * crossings: main ck and ckb rising, flop ckf and ckbf rising
  let w = v(ck)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let tck = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let uck = (w0 lt lv) and (w1 ge lv)
  let w = v(ckb)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let tckb = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let uckb = (w0 lt lv) and (w1 ge lv)
  let w = v(ckf)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let tcf = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let ucf = (w0 lt lv) and (w1 ge lv)
  let w = v(ckbf)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let tcbf = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let ucbf = (w0 lt lv) and (w1 ge lv)
  let w = v(d)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let td = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let xd = (w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)
  if r eq 0
    * calibration: the ckf rise's phase after 1 ns, the first d crossing after 0.5 ns against its source time
    let m = ucf and (tcf ge 1n)
    let f1 = vecmin(tcf*m + (1 - m)*big)
    let m = xd and (td ge 500p)
    let f2 = vecmin(td*m + (1 - m)*big)
    * source boundaries lie at tdat + k*125 ps (tdat = 250 ps here): the delay to d is f2 - that boundary
    let x = f2 - 250p
    let tinv = x - 125p*floor(x/125p + 0.5)
    let x = f1 - 62.5p - tinv
    let cal[0] = 250p + x - 125p*floor(x/125p)
    let cal[1] = tinv
  else
    * the checked edges: per 500 ps window j from tw0, ck2's rising and falling crossing (one each), and the same
    * for ck2q in the nominal run
    let er0 = 0
    let er1 = 0
    let fe = 0
    let nb = 0
    let sa0 = big
    let sa1 = big
    let ha0 = big
    let ha1 = big
    let sab = big
    let hab = big
    let tq0 = 0
    let nq0 = 0
    let tq1 = 0
    let nq1 = 0
    let tqm = 0
    let eb = 0
    foreach side 0 1
      if $side eq 0
        let w2 = v(ck2)
        let wq = v(qa)
        let ra = v(rxd0)
        let rb = v(rxd2)
        let tcm = tck
        let ucm = uck
        let tfl = tcf
        let ufl = ucf
      else
        let w2 = v(ck2q)
        let wq = v(qb)
        let ra = v(rxd1)
        let rb = v(rxd3)
        let tcm = tckb
        let ucm = uckb
        let tfl = tcbf
        let ufl = ucbf
      end
      let w0 = w2[0,n-2]
      let w1 = w2[1,n-1]
      let t2 = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
      let u2 = (w0 lt lv) and (w1 ge lv)
      let d2 = (w0 ge lv) and (w1 lt lv)
      let w0 = wq[0,n-2]
      let w1 = wq[1,n-1]
      let tq = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
      let xq = (w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)
      let nside = 1 + (r eq 1)
      if $side lt nside
        let j = 0
        while j < nj
          foreach edge 0 1
            let a = tw0 + j*500p
            if $edge eq 0
              let m = u2 and (t2 ge a) and (t2 lt a + 500p)
              let wo = ra
            else
              let m = d2 and (t2 ge a) and (t2 lt a + 500p)
              let wo = rb
            end
            let c = floor(mean(m)*length(m) + 0.5)
            let te = mean(t2*m)*length(m)/(c + (c eq 0))
            * the flop edge: last main rise at least 125 ps before te, moved by sh, found on the flop tree
            let m2 = ucm and (tcm le te - 125p) and (tcm gt te - 375p)
            let c2 = floor(mean(m2)*length(m2) + 0.5)
            let tm = mean(tcm*m2)*length(m2)/(c2 + (c2 eq 0))
            let m3 = ufl and (tfl gt tm + shv - 60p) and (tfl lt tm + shv + 60p)
            let c3 = floor(mean(m3)*length(m3) + 0.5)
            let ts = mean(tfl*m3)*length(m3)/(c3 + (c3 eq 0))
            let ok = (c eq 1) and (c2 eq 1) and (c3 eq 1)
            let i1 = floor((ts - time[0])/dt + 0.5)
            let i2 = floor((te + 250p - time[0])/dt + 0.5)
            let i3 = floor((ts + 150p - time[0])/dt + 0.5)
            let wd = v(d)
            let ex = wd[i1] gt lv
            let got = wo[i2] gt lv
            let fq = wq[i3] gt lv
            let bad = (got ne ex) or (ok eq 0)
            let fe = fe + (fq ne ex)
            let nb = nb + 1
            if $side eq 0
              if $edge eq 0
                let er0 = er0 + bad
              else
                let er1 = er1 + bad
              end
            else
              let eb = eb + bad
            end
            if r eq 1
              * in-situ times: the data's last crossing before te and next after it; the output's delay
              let m = xq and (tq lt te) and (tq ge te - 250p)
              let c = floor(mean(m)*length(m) + 0.5)
              let xs = vecmax(tq*m - (1 - m)*big)
              let s = (c gt 0)*(te - xs) + (c eq 0)*big
              let m = xq and (tq ge te) and (tq lt te + 250p)
              let c = floor(mean(m)*length(m) + 0.5)
              let xh = vecmin(tq*m + (1 - m)*big)
              let h = (c gt 0)*(xh - te) + (c eq 0)*big
              let w0 = wo[0,n-2]
              let w1 = wo[1,n-1]
              let tout = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
              let xo = (w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)
              let m = xo and (tout gt te) and (tout lt te + 200p)
              let c = floor(mean(m)*length(m) + 0.5)
              let dq = mean(tout*m)*length(m)/(c + (c eq 0)) - te
              if c eq 1
                let tqm = (dq gt tqm)*dq + (dq le tqm)*tqm
              end
              if $side eq 0
                if $edge eq 0
                  let sa0 = (s lt sa0)*s + (s ge sa0)*sa0
                  let ha0 = (h lt ha0)*h + (h ge ha0)*ha0
                  if c eq 1
                    let tq0 = tq0 + dq
                    let nq0 = nq0 + 1
                  end
                else
                  let sa1 = (s lt sa1)*s + (s ge sa1)*sa1
                  let ha1 = (h lt ha1)*h + (h ge ha1)*ha1
                  if c eq 1
                    let tq1 = tq1 + dq
                    let nq1 = nq1 + 1
                  end
                end
              else
                let sab = (s lt sab)*s + (s ge sab)*sab
                let hab = (h lt hab)*h + (h ge hab)*hab
              end
            end
          end
          let j = j + 1
        end
      end
    end
    let bis[6] = bis[6] + fe
    if r eq 1
      let res[0] = nb
      let res[1] = er0 + er1 + eb
      let res[2] = fe
      let res[3] = sa0
      let res[4] = sa1
      let res[5] = ha0
      let res[6] = ha1
      let res[7] = sab
      let res[8] = hab
      let res[9] = tq0/(nq0 + (nq0 eq 0))
      let res[10] = tq1/(nq1 + (nq1 eq 0))
      let res[11] = tqm
      * held nodes of xdma: m0 and s1 while ck2 is high, s0 and m1 while ck2 is low, 30 ps after each edge
      let w = v(ck2)
      let w0 = w[0,n-2]
      let w1 = w[1,n-1]
      let t2 = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
      let u2 = (w0 lt lv) and (w1 ge lv)
      let d2 = (w0 ge lv) and (w1 lt lv)
      let hi2 = 0*time
      let lo2 = 0*time
      let j = 0
      while j < nj
        let a = tw0 + j*500p
        let m = u2 and (t2 ge a) and (t2 lt a + 500p)
        let x = vecmax(t2*m - (1 - m)*big)
        let m = d2 and (t2 gt x) and (t2 lt x + 500p)
        let y = vecmax(t2*m - (1 - m)*big)
        let hi2 = hi2 + ((time ge x + 30p) and (time lt y))
        let lo2 = lo2 + ((time ge y + 30p) and (time lt x + 500p))
        let j = j + 1
      end
      let hi2 = hi2 gt 0.5
      let lo2 = lo2 gt 0.5
      let w = v(xdma.net3)
      let g1 = vecmax(hi2*((w lt lv)*w + (w ge lv)*(vd - w)))
      let w = v(xdma.net19)
      let g2 = vecmax(hi2*((w lt lv)*w + (w ge lv)*(vd - w)))
      let w = v(xdma.net8)
      let g3 = vecmax(lo2*((w lt lv)*w + (w ge lv)*(vd - w)))
      let w = v(xdma.net14)
      let g4 = vecmax(lo2*((w lt lv)*w + (w ge lv)*(vd - w)))
      let g = (g1 gt g2)*g1 + (g1 le g2)*g2
      let g = (g gt g3)*g + (g le g3)*g3
      let res[12] = (g gt g4)*g + (g le g4)*g4
      let iw = (time ge tw0) and (time lt tw0 + nj*500p)
      let res[13] = -mean(vdm#branch*iw)/mean(iw)
      let a1 = mean(((v(xdma.net8) gt lv) ne (v(rxd0) gt lv))*iw)/mean(iw)
      let a2 = mean(((v(xdma.net19) gt lv) ne (v(rxd2) gt lv))*iw)/mean(iw)
      let res[14] = (a1 gt 0.75) and (a2 gt 0.75)
      let res[15] = cal[1]
      let res[16] = cal[0]
    end
    * the bisections
    if r ge 2
      let fail = ((er0 + er1) gt 0) or short
      let which = (er0 gt 0)*(er1 eq 0)*0 + (er1 gt 0)*(er0 eq 0)*1 + (er0 gt 0)*(er1 gt 0)*2
      if r lt 7
        if fail
          let bis[1] = -shv*0 + shv
          let bis[4] = which
        else
          let bis[0] = shv
        end
      else
        if fail
          let bis[3] = -shv
          let bis[5] = which
        else
          let bis[2] = -shv
        end
      end
    end
  end
  let r = r + 1
end
let bits_checked = res[0]
let bit_errors = res[1]
let flop_errors = res[2] + bis[6]
let q0_setup_avail_ps = 1e12*res[3]
let q1_setup_avail_ps = 1e12*res[4]
let q0_hold_avail_ps = 1e12*res[5]
let q1_hold_avail_ps = 1e12*res[6]
let b_setup_avail_ps = 1e12*res[7]
let b_hold_avail_ps = 1e12*res[8]
let setup_margin_ps = 1e12*bis[0]
let hold_margin_ps = 1e12*bis[2]
let setup_first = bis[4]
let hold_first = bis[5]
let sav = (bis[4] eq 1)*res[4] + (bis[4] ne 1)*res[3]
let hav = (bis[5] eq 1)*res[6] + (bis[5] ne 1)*res[5]
let sav = (bis[4] eq 2)*((res[3] lt res[4])*res[3] + (res[3] ge res[4])*res[4]) + (bis[4] ne 2)*sav
let hav = (bis[5] eq 2)*((res[5] lt res[6])*res[5] + (res[5] ge res[6])*res[6]) + (bis[5] ne 2)*hav
let setup_req_ps = 1e12*(sav - bis[0])
let hold_req_ps = 1e12*(hav - bis[2])
let tcq_q0_ps = 1e12*res[9]
let tcq_q1_ps = 1e12*res[10]
let tcq_max_ps = 1e12*res[11]
let hold_droop_mv = 1000*res[12]
let i_demux_ua = 1e6*res[13]
let probe_ok = res[14]
let data_delay_ps = 1e12*res[15]
let tdat_ps = 1e12*res[16]
let runs_short = res[17]
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&bit_errors"
echo "flop_errors = $&flop_errors"
echo "q0_setup_avail_ps = $&q0_setup_avail_ps"
echo "q1_setup_avail_ps = $&q1_setup_avail_ps"
echo "q0_hold_avail_ps = $&q0_hold_avail_ps"
echo "q1_hold_avail_ps = $&q1_hold_avail_ps"
echo "b_setup_avail_ps = $&b_setup_avail_ps"
echo "b_hold_avail_ps = $&b_hold_avail_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "setup_first = $&setup_first"
echo "hold_first = $&hold_first"
echo "setup_req_ps = $&setup_req_ps"
echo "hold_req_ps = $&hold_req_ps"
echo "tcq_q0_ps = $&tcq_q0_ps"
echo "tcq_q1_ps = $&tcq_q1_ps"
echo "tcq_max_ps = $&tcq_max_ps"
echo "hold_droop_mv = $&hold_droop_mv"
echo "i_demux_ua = $&i_demux_ua"
echo "probe_ok = $&probe_ok"
echo "data_delay_ps = $&data_delay_ps"
echo "tdat_ps = $&tdat_ps"
echo "runs_short = $&runs_short"
.endc
.end
