* rx front end transient bench (block_rx_frontend): the line, rx_amp, rx_restore and its real load, PRBS7 at 8 Gb/s
*
* Run by signoff sim (signoff/halswing.toml, bench block_rx_frontend) at the corner it is given: its header supplies
* the models, temperature, vdd and the corner's res_scale, cap_scale and wire_scale (wire loads: --at wire_scale=2
* doubles them), the leaves' netlists (rx_amp, rx_restore, rx_clkbuf, rx_saff as netlisted from xschem: transistors)
* and the kit's own netlists of the inverters (by name; their pins VSS VDD A Y). No .measure is used, so no figure keeps a stale value.
*
* The line (bench side, not IP), as the lane has it (halswing/blocks.py): three lines of the generated channel
* (build/channel/channel.spice, `make channel`: the 2 mm trace d between its neighbours a and b), a 150 fF bump
* (benches/lib/bump.sp) at each end of each line. Each line is driven through a real source impedance with real
* edges: a PWL of its bits (0 / vdd, 15 ps edges centred on the bit boundaries) into a kit INVx2, then four kit INVx8
* in parallel, then 220 ohm to the near bump, which two 120 ohm resistors (to vbench and vss) hold at vdd/2. That
* is a source of about 50 ohm (the trace's impedance) swinging about +-60 mV (rx_swing_mv: what reaches rxpad). Bits: the victim d PRBS7 from state 0x7F, neighbours a and b their own PRBS7 phases (0x11,
* 0x5A, as the lane's neighbours of the data line), 200 bits each, bit k in [k*125, k*125 + 125) ps.
* The neighbours' far ends each carry rxpad's 5.148 fF of wire, an rx_amp at code 6 and its rx_restore (their own receivers, on
* their own 10 uA reference).
*
* The slice's receive half on the victim's far bump (rxpad), as spice/rx_slice.sp connects it, with its wire loads:
*   rxpad 5.148 fF -> rx_amp (xamp, own supply vdda: its current) -> ao 0.554 fF -> rx_restore -> dr 0.924 fF ->
*   rx_clkbuf (the data's matched buffer, rx_restore's real load) -> d 1.845 fF + 28.183 fF (the spine's replica),
*   db nothing; d -> two rx_saff (on ck and on ckb), q 1.107 fF and a kit INVx1 each (in rx_demux2's place).
* The flops are the buffer's real load: ck and ckb, 4 GHz, each a PULSE into a kit INVx2 and a kit INVx4, rise at
* tck0 + m*250 ps and tck0 + 125 ps + m*250 ps, near the middle of the eye at d at tt (flop_phase_ui below).
* The clock replica's rx_amp (xrep) shares iref (10 uA) with xamp, as in spice/halswing_slice.sp (each through its
* own diode, about 5 uA each); its input is tied to its output, so before the transient its operating point gives
* each code's threshold; its rx_restore and 0.554 / 0.924 fF as in spice/rx_clock.sp. The transient runs at the code
* nearest vdd/2 (code_used; vth_used_mv is that threshold minus vdd/2). (The lane's trim stops at the first code
* whose threshold lies above the reference, which can leave up to one step of offset.)
*
* Figures (edges of bits 9 to 196 of 200; bits_simulated counts all), crossings of vdd/2 on every node:
*   delay_ps, delay_rise_ps, delay_fall_ps  rxpad to the restore output dr, mean over the edges (rise / fall: of the
*                   line); dcd_ps = delay_rise_ps - delay_fall_ps (the front end's duty-cycle distortion)
*   eye_width_ui    eye width at dr: its crossings folded on the 125 ps UI about the source's bit grid,
*                   1 - (latest - earliest)/UI; 0 if any edge is missing or extra; jitter_pp_ps: latest - earliest
*   d_delay_ps, d_dcd_ps, d_eye_width_ui, d_jitter_pp_ps   the same from rxpad to the flop input d (through the
*                   matched buffer rx_clkbuf, which is not one of this bench's leaves: a figure of the chain)
*   flop_phase_ui   where ck's and ckb's rising edges fall in the fold at d (0.5 = the middle between crossings)
*   far_jitter_pp_ps, far_eye_width_ui   the same fold at rxpad (what the line leaves)
*   rx_swing_mv     highest minus lowest rxpad voltage in the window; rx_level_mv: its mean minus vdd/2
*   edges_checked, edges_missing   source edges in the window; edges missing or extra at dr, d and rxpad
*   idd_avg_ua      mean current of the data rx_amp from its supply over the window
*   eyecheck_fail   known-answer checks of this deck's own eye measurement that failed (must be 0): the same
*                   code run on sine waves whose crossings are known (a delay, a duty-cycle offset of either sign, one
*                   late and one early group of edges in both orders) and on a flat and a half-flat signal, which
*                   must read as missing edges and eye 0.

.include ../../benches/lib/iref.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/refline.sp
.include ../../spice/rx_vref.sp
* the receivers' forwarded reference: the transmit die's vmid as benches/lib/refline.sp's bench_vref gives it, from
* the bench's supply (the receivers' supply here too: this deck does not move it)
xvref vref vdd vss bench_vref
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

.param kcode=6 kamp=6 tck0=198e-12

vss vss 0 0
vddd vdd 0 {vdd}
vdda vdda 0 {vdd}
vrep vrep 0 {vdd}
vbench vbench 0 {vdd}
iref vdd ib {iref_bench}
inbr vdd ibn {iref_bench}

* thermometer code k: ci = 0 for i < k, else vdd (static register bits); c0..c11 (kcode) the replica's, a0..a11
* (kamp) the data amplifier's. While the replica steps through the codes the data amplifier stays at code 6: with
* both stepping, the operating point at code 10 failed at ff (nan on every node).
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
va0 a0 vss {kamp > 0 ? 0 : vdd}
va1 a1 vss {kamp > 1 ? 0 : vdd}
va2 a2 vss {kamp > 2 ? 0 : vdd}
va3 a3 vss {kamp > 3 ? 0 : vdd}
va4 a4 vss {kamp > 4 ? 0 : vdd}
va5 a5 vss {kamp > 5 ? 0 : vdd}
va6 a6 vss {kamp > 6 ? 0 : vdd}
va7 a7 vss {kamp > 7 ? 0 : vdd}
va8 a8 vss {kamp > 8 ? 0 : vdd}
va9 a9 vss {kamp > 9 ? 0 : vdd}
va10 a10 vss {kamp > 10 ? 0 : vdd}
va11 a11 vss {kamp > 11 ? 0 : vdd}

* ---- the three lines: sources, bumps, channel ----
.include ../../benches/stim/rx_lines_prbs7_200.sp

xkd vss vbench pd kd INVx2_ASAP7_75t_R
xkd1 vss vbench kd sd INVx8_ASAP7_75t_R
xkd2 vss vbench kd sd INVx8_ASAP7_75t_R
xkd3 vss vbench kd sd INVx8_ASAP7_75t_R
xkd4 vss vbench kd sd INVx8_ASAP7_75t_R
rsd sd txd {220*res_scale}
rhd vbench txd {120*res_scale}
rld txd vss {120*res_scale}
xka vss vbench pa ka INVx2_ASAP7_75t_R
xka1 vss vbench ka sa INVx8_ASAP7_75t_R
xka2 vss vbench ka sa INVx8_ASAP7_75t_R
xka3 vss vbench ka sa INVx8_ASAP7_75t_R
xka4 vss vbench ka sa INVx8_ASAP7_75t_R
rsa sa txa {220*res_scale}
rha vbench txa {120*res_scale}
rla txa vss {120*res_scale}
xkb vss vbench pb kb INVx2_ASAP7_75t_R
xkb1 vss vbench kb sb INVx8_ASAP7_75t_R
xkb2 vss vbench kb sb INVx8_ASAP7_75t_R
xkb3 vss vbench kb sb INVx8_ASAP7_75t_R
xkb4 vss vbench kb sb INVx8_ASAP7_75t_R
rsb sb txb {220*res_scale}
rhb vbench txb {120*res_scale}
rlb txb vss {120*res_scale}
xbnd txd vss hs_bump
xbna txa vss hs_bump
xbnb txb vss hs_bump
xch txd rxpad txa rxa txb rxb vss hs_channel
xbfd rxpad vss hs_bump
xbfa rxa vss hs_bump
xbfb rxb vss hs_bump

* ---- the neighbours' receivers: code 6 (c0..c5 = 0, c6..c11 = 1), their own reference ----
cwina rxa vss {5.148f*cap_scale*wire_scale}
xana rxa oa vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd ibn vref vdd vss rx_amp
cwoa oa vss {0.554f*cap_scale*wire_scale}
xrna oa qna vdd vss rx_restore
cwinb rxb vss {5.148f*cap_scale*wire_scale}
xanb rxb ob vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd ibn vref vdd vss rx_amp
cwob ob vss {0.554f*cap_scale*wire_scale}
xrnb ob qnb vdd vss rx_restore

* ---- the slice's receive half on rxpad (spice/rx_slice.sp) ----
cwin rxpad vss {5.148f*cap_scale*wire_scale}
xamp rxpad ao a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 ib vref vdda vss rx_amp
cwao ao vss {0.554f*cap_scale*wire_scale}
xres ao dr vdd vss rx_restore
cwdr dr vss {0.924f*cap_scale*wire_scale}
xbuf dr d db vdd vss rx_clkbuf
cwd d vss {1.845f*cap_scale*wire_scale}
cload_d d vss {28.183f*cap_scale*wire_scale}
xsa d ck qa qab vdd vss rx_saff
xsb d ckb qb qbb vdd vss rx_saff
cwqa qa vss {1.107f*cap_scale*wire_scale}
cwqb qb vss {1.107f*cap_scale*wire_scale}
xlqa vss vbench qa lqa INVx1_ASAP7_75t_R
xlqb vss vbench qb lqb INVx1_ASAP7_75t_R
* the flops' clocks, 4 GHz: PULSE (15 ps edges) -> kit INVx2 -> kit INVx4
vck cki vss pulse(0 {vdd} {tck0 - 7.5e-12} 15p 15p 110p 250p)
xck1 vss vbench cki ck1 INVx2_ASAP7_75t_R
xck2 vss vbench ck1 ck INVx4_ASAP7_75t_R
vckb ckbi vss pulse(0 {vdd} {tck0 + 117.5e-12} 15p 15p 110p 250p)
xckb1 vss vbench ckbi ckb1 INVx2_ASAP7_75t_R
xckb2 vss vbench ckb1 ckb INVx4_ASAP7_75t_R

* ---- the clock replica's rx_amp on the same iref net, input tied to output (spice/rx_clock.sp's loads) ----
xrep fb fb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vref vrep vss rx_amp
cwfb fb vss {0.554f*cap_scale*wire_scale}
xrepr fb fbr vdd vss rx_restore
cwfbr fbr vss {0.924f*cap_scale*wire_scale}

.control
set num_threads=1
* --- 1. threshold of each code (the replica xrep), and the code nearest vdd/2
let vth = 0*vector(13)
let vmid = 0
let k = 0
while k < 13
  alterparam kcode = $&k
  reset
  op
  let vth[k] = v(fb)
  let vmid[0] = v(vdd)/2
  let k = k + 1
end
setplot const
let code_used = 0
let best = 1e9
let k = 0
while k < 13
  let e = abs(vth[k] - vmid)
  if e < best
    let best = e
    let code_used = k
  end
  let k = k + 1
end
let vth_used_mv = 1000*(vth[code_used] - vmid)
* --- 2. the transient at that code (time step 1 ps at most)
alterparam kcode = $&code_used
alterparam kamp = $&code_used
reset
tran 1p 25n 0 1p
linearize v(pd) v(rxpad) v(dr) v(d) v(ck) v(ckb) vdda#branch
* --- 3. crossings, folded on the UI; case 1 = restore output dr, 2 = line far end rxpad, 10 = flop input d,
* 3..9 = checks of this code on known signals
let ui = 125p
let ta = 8.5*ui
let tb = 196.5*ui
let big = 1
let lv = vmid
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let amp = 0.1
let om = 2*pi*4e9
let sref = lv + amp*sin(om*time)
let wina = (time gt 24.5*ui + 30p) and (time lt 28.5*ui + 30p)
let winb = (time gt 150.5*ui + 30p) and (time lt 154.5*ui + 30p)
let res_eye = 0*vector(11)
let res_dly = 0*vector(11)
let res_dr = 0*vector(11)
let res_df = 0*vector(11)
let res_jpp = 0*vector(11)
let res_miss = 0*vector(11)
let res_edges = 0*vector(11)
foreach c 1 2 3 4 5 6 7 8 9 10
  let cs = $c
  let r = sref
  if cs eq 1
    let r = v(pd)
    let w = v(dr)
  end
  if cs eq 2
    let r = v(pd)
    let w = v(rxpad)
  end
  if cs eq 10
    let r = v(pd)
    let w = v(d)
  end
  if cs eq 3
    let w = lv + amp*sin(om*(time - 30p))
  end
  if cs eq 4
    let w = lv + amp*sin(om*(time - 30p)) + amp*sin(om*10p)
  end
  if cs eq 5
    let w = lv + amp*sin(om*(time - 30p)) - amp*sin(om*10p)
  end
  if cs eq 6
    let w = lv + amp*sin(om*(time - 30p - 15p*wina + 10p*winb))
  end
  if cs eq 7
    let w = lv + amp*sin(om*(time - 30p + 10p*wina - 15p*winb))
  end
  if cs eq 8
    let w = 0*time + lv - 0.05
  end
  if cs eq 9
    let w = (time lt 12n)*(lv + amp*sin(om*(time - 30p))) + (time ge 12n)*(lv - 0.05)
  end
  let r0 = r[0,n-2]
  let r1 = r[1,n-1]
  let rt = t0 + (t1 - t0)*(lv - r0)/(r1 - r0 + (r1 eq r0))
  let rw = (rt ge ta) and (rt le tb)
  let ru = (r0 lt lv) and (r1 ge lv) and rw
  let rd = (r0 ge lv) and (r1 lt lv) and rw
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let wu = (w0 lt lv) and (w1 ge lv)
  let wd = (w0 ge lv) and (w1 lt lv)
  let ts1 = vecmin(rt*ru + (1 - ru)*big)
  let m1 = wu and (wt gt ts1)
  let to1 = vecmin(wt*m1 + (1 - m1)*big)
  let d0 = to1 - ts1
  let ww = (wt ge ta + d0) and (wt le tb + d0)
  let wu = wu and ww
  let wd = wd and ww
  let nru = mean(ru)*length(ru)
  let nrd = mean(rd)*length(rd)
  let nwu = mean(wu)*length(wu)
  let nwd = mean(wd)*length(wd)
  let miss = abs(nwu - nru) + abs(nwd - nrd)
  let good = (miss lt 0.5) and (nru gt 0.5) and (nrd gt 0.5)
  let res_miss[cs] = miss + (1 - good)
  let res_edges[cs] = nru + nrd
  if good gt 0.5
    let sru = mean(rt*ru)*length(ru)
    let srd = mean(rt*rd)*length(rd)
    let swu = mean(wt*wu)*length(wu)
    let swd = mean(wt*wd)*length(wd)
    let res_dr[cs] = (swu - sru)/nru
    let res_df[cs] = (swd - srd)/nrd
    let dm = (swu + swd - sru - srd)/(nru + nrd)
    let res_dly[cs] = dm
    let x = wt - dm + ui/2
    let ph = x - ui*floor(x/ui)
    let we = wu or wd
    let phmax = vecmax(ph*we - (1 - we)*big)
    let phmin = vecmin(ph*we + (1 - we)*big)
    let res_jpp[cs] = phmax - phmin
    let ey = (ui - (phmax - phmin))/ui
    let res_eye[cs] = ey*(ey gt 0)
  else
    let res_eye[cs] = 0
    let res_jpp[cs] = ui
  end
end
* --- 4. the checks of the measurement (known answers; tolerances 0.5 ps and 0.005 UI)
let chk = 0*vector(11)
let chk[3] = (abs(res_dly[3] - 30p) gt 0.5p) or (abs(res_dr[3] - res_df[3]) gt 0.5p) or (res_eye[3] lt 0.995) or (res_miss[3] gt 0)
let chk[4] = (abs(res_dr[4] - res_df[4] + 20p) gt 0.5p) or (abs(res_eye[4] - 0.84) gt 0.005) or (abs(res_dly[4] - 30p) gt 0.5p)
let chk[5] = (abs(res_dr[5] - res_df[5] - 20p) gt 0.5p) or (abs(res_eye[5] - 0.84) gt 0.005) or (abs(res_dly[5] - 30p) gt 0.5p)
let chk[6] = (abs(res_eye[6] - 0.8) gt 0.005) or (res_miss[6] gt 0)
let chk[7] = (abs(res_eye[7] - 0.8) gt 0.005) or (res_miss[7] gt 0)
let chk[8] = (res_miss[8] lt 1) or (res_eye[8] gt 0)
let chk[9] = (res_miss[9] lt 1) or (res_eye[9] gt 0)
let eyecheck_fail = mean(chk)*length(chk)
* --- 5. where the flops' clock edges fall in the fold at d: 0.5 = the middle between d's crossings
let c0v = v(ck)
let c1v = v(ckb)
let cu0 = (c0v[0,n-2] lt lv) and (c0v[1,n-1] ge lv) and (t0 ge ta) and (t0 le tb)
let cu1 = (c1v[0,n-2] lt lv) and (c1v[1,n-1] ge lv) and (t0 ge ta) and (t0 le tb)
let ct0 = t0 + (t1 - t0)*(lv - c0v[0,n-2])/(c0v[1,n-1] - c0v[0,n-2] + (c0v[1,n-1] eq c0v[0,n-2]))
let ct1 = t0 + (t1 - t0)*(lv - c1v[0,n-2])/(c1v[1,n-1] - c1v[0,n-2] + (c1v[1,n-1] eq c1v[0,n-2]))
let xq0 = ct0 - res_dly[10]
let xq1 = ct1 - res_dly[10]
let q0 = (xq0 - ui*floor(xq0/ui))/ui
let q1 = (xq1 - ui*floor(xq1/ui))/ui
let flop_phase_ui = (mean(q0*cu0)*length(cu0) + mean(q1*cu1)*length(cu1))/(mean(cu0)*length(cu0) + mean(cu1)*length(cu1))
* --- 6. figures
let delay_ps = 1e12*(res_dly[1] - res_dly[2])
let delay_rise_ps = 1e12*(res_dr[1] - res_dr[2])
let delay_fall_ps = 1e12*(res_df[1] - res_df[2])
let dcd_ps = delay_rise_ps - delay_fall_ps
let eye_width_ui = res_eye[1]*(res_miss[2] lt 0.5)
let jitter_pp_ps = 1e12*res_jpp[1]
let d_delay_ps = 1e12*(res_dly[10] - res_dly[2])
let d_dcd_ps = 1e12*(res_dr[10] - res_dr[2] - res_df[10] + res_df[2])
let d_eye_width_ui = res_eye[10]*(res_miss[2] lt 0.5)
let d_jitter_pp_ps = 1e12*res_jpp[10]
let far_jitter_pp_ps = 1e12*res_jpp[2]
let far_eye_width_ui = res_eye[2]
let edges_checked = res_edges[1]
let edges_missing = res_miss[1] + res_miss[2] + res_miss[10]
let iw = (time ge ta) and (time le tb)
let vp = v(rxpad)
let rx_swing_mv = 1000*(vecmax(vp*iw - (1 - iw)*big) - vecmin(vp*iw + (1 - iw)*big))
let rx_level_mv = 1000*(mean(vp*iw)/mean(iw) - lv)
let idd_avg_ua = -1e6*mean(vdda#branch*iw)/mean(iw)
let bits_simulated = 200
print code_used vth_used_mv delay_ps delay_rise_ps delay_fall_ps dcd_ps eye_width_ui jitter_pp_ps
print d_delay_ps d_dcd_ps d_eye_width_ui d_jitter_pp_ps flop_phase_ui far_jitter_pp_ps far_eye_width_ui
print rx_swing_mv rx_level_mv edges_checked edges_missing idd_avg_ua bits_simulated eyecheck_fail
.endc
.end
