* rx front end transient bench: rx_amp + rx_restore behind the lumped line, PRBS7 at 8 Gb/s, 200 bits
*
* Input: a PWL source of vdd/2 +- 60 mV with 20 ps edges (the PRBS7 below), behind 50 ohm, then the lumped line
* (the channel's stand-in until its model lands; its two neighbours quiet, held at vdd/2 through 1 kohm); its far
* end is the rx_amp input. rx_amp drives rx_restore (0.6 fF of wire between them), which drives the stand-in flop
* load: two kit INVx2 gates and 2 fF of wire (the wire loads of spice/rx_slice.sp). A second rx_amp (xfb, input tied to output) on the same iref net stands where the lane's clock
* replica is (each rx_amp has its own diode, so each takes about half of the 10 uA); before the transient its
* operating point gives the threshold of each code, and the transient runs at the code nearest vdd/2
* (code_used; vth_used_mv is that threshold minus vdd/2). The lane's trim instead stops at the first code whose
* threshold lies above the reference, which can leave up to one step of offset.
*
* Figures (edges of bits 9 to 196 of 200; bits_simulated counts all):
*   delay_ps, delay_rise_ps, delay_fall_ps  rx_amp input (line far end) crossing vdd/2 to restore output crossing
*                                           vdd/2, mean over the edges (rise/fall: edges of the input)
*   dcd_ps          delay_rise_ps - delay_fall_ps (duty-cycle distortion of the front end, signed)
*   eye_width_ui    eye width at the restore output at vdd/2: its crossings folded on the 125 ps UI about the
*                   source's bit grid, 1 - (latest - earliest)/UI; 0 if any edge is missing or extra
*   jitter_pp_ps    latest - earliest crossing of the restore output in the fold
*   far_jitter_pp_ps the same at the line's far end (what the line alone leaves)
*   edges_checked, edges_missing   source edges in the window; output edges missing or extra against them
*   idd_avg_ua      mean current of the data rx_amp from its supply over the window
*   eyecheck_fail   known-answer checks of this deck's own eye measurement that failed (must be 0): the same
*                   code run on sine waves whose crossings are known (a delay, a duty-cycle offset of either
*                   sign, one late and one early group of edges in both orders) and on a flat and a half-flat
*                   signal, which must read as missing edges and eye 0.
* No .measure is used, so no figure can keep a stale value.
*
* PRBS7 (x^7 + x^6 + 1, register all ones at the start), 200 bits, bit i in [i*125, i*125+125) ps:
* 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001
* 0111011100110010101011111110000001000001100001010001111001000101100111010100111110100001110001001001

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include build/netlist/rx_amp.spice
.include build/netlist/rx_restore.spice
.include build/kit/kit_cells.spice

.param vdd=0.7 cap_scale=1 res_scale=1 wire_scale=1 kcode=6

vdd vdd 0 {vdd}
vss vss 0 0
vdda vdda 0 {vdd}
iref vdd ib 10u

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

* source: vdd/2 plus the +-60 mV PRBS7 with 20 ps edges, behind 50 ohm
vdc srcdc vss {vdd/2}
vsrc src srcdc pwl(
+ 0p -0.06 740p -0.06 760p 0.06 865p 0.06 885p -0.06 1490p -0.06 1510p 0.06 1740p 0.06 1760p -0.06 2240p -0.06
+ 2260p 0.06 2365p 0.06 2385p -0.06 2490p -0.06 2510p 0.06 2615p 0.06 2635p -0.06 2990p -0.06 3010p 0.06 3490p 0.06
+ 3510p -0.06 3740p -0.06 3760p 0.06 3865p 0.06 3885p -0.06 4240p -0.06 4260p 0.06 4365p 0.06 4385p -0.06 4490p -0.06
+ 4510p 0.06 4740p 0.06 4760p -0.06 4990p -0.06 5010p 0.06 5365p 0.06 5385p -0.06 5490p -0.06 5510p 0.06 5615p 0.06
+ 5635p -0.06 5740p -0.06 5760p 0.06 5865p 0.06 5885p -0.06 6115p -0.06 6135p 0.06 6740p 0.06 6760p -0.06 6865p -0.06
+ 6885p 0.06 6990p 0.06 7010p -0.06 7490p -0.06 7510p 0.06 7865p 0.06 7885p -0.06 8240p -0.06 8260p 0.06 8365p 0.06
+ 8385p -0.06 8615p -0.06 8635p 0.06 8740p 0.06 8760p -0.06 8990p -0.06 9010p 0.06 9240p 0.06 9260p -0.06 9365p -0.06
+ 9385p 0.06 9615p 0.06 9635p -0.06 9740p -0.06 9760p 0.06 9865p 0.06 9885p -0.06 9990p -0.06 10010p 0.06 10240p 0.06
+ 10260p -0.06 10365p -0.06 10385p 0.06 10865p 0.06 10885p -0.06 10990p -0.06 11010p 0.06 11240p 0.06 11260p -0.06
+ 11615p -0.06 11635p 0.06 11865p 0.06 11885p -0.06 11990p -0.06 12010p 0.06 12115p 0.06 12135p -0.06 12365p -0.06
+ 12385p 0.06 12490p 0.06 12510p -0.06 12615p -0.06 12635p 0.06 12990p 0.06 13010p -0.06 13115p -0.06 13135p 0.06
+ 13490p 0.06 13510p -0.06 13740p -0.06 13760p 0.06 13990p 0.06 14010p -0.06 14240p -0.06 14260p 0.06 14365p 0.06
+ 14385p -0.06 14490p -0.06 14510p 0.06 14615p 0.06 14635p -0.06 14740p -0.06 14760p 0.06 14865p 0.06 14885p -0.06
+ 14990p -0.06 15010p 0.06 15865p 0.06 15885p -0.06 16615p -0.06 16635p 0.06 16740p 0.06 16760p -0.06 17365p -0.06
+ 17385p 0.06 17615p 0.06 17635p -0.06 18115p -0.06 18135p 0.06 18240p 0.06 18260p -0.06 18365p -0.06 18385p 0.06
+ 18490p 0.06 18510p -0.06 18865p -0.06 18885p 0.06 19365p 0.06 19385p -0.06 19615p -0.06 19635p 0.06 19740p 0.06
+ 19760p -0.06 20115p -0.06 20135p 0.06 20240p 0.06 20260p -0.06 20365p -0.06 20385p 0.06 20615p 0.06 20635p -0.06
+ 20865p -0.06 20885p 0.06 21240p 0.06 21260p -0.06 21365p -0.06 21385p 0.06 21490p 0.06 21510p -0.06 21615p -0.06
+ 21635p 0.06 21740p 0.06 21760p -0.06 21990p -0.06 22010p 0.06 22615p 0.06 22635p -0.06 22740p -0.06 22760p 0.06
+ 22865p 0.06 22885p -0.06 23365p -0.06 23385p 0.06 23740p 0.06 23760p -0.06 24115p -0.06 24135p 0.06 24240p 0.06
+ 24260p -0.06 24490p -0.06 24510p 0.06 24615p 0.06 24635p -0.06 24865p -0.06 24885p 0.06)
rs src near {50*res_scale}
* lumped line: bump, 2 mm trace (25 ohm, 0.4 pF to ground, 0.06 pF to each neighbour), bump
cb1 near vss {150f*cap_scale}
r1 near mid {12.5*res_scale}
cg mid vss {0.4p*cap_scale}
cn1 mid nb1 {0.06p*cap_scale}
cn2 mid nb2 {0.06p*cap_scale}
r2 mid far {12.5*res_scale}
cb2 far vss {150f*cap_scale}
vnb nbq vss {vdd/2}
rnb1 nb1 nbq 1k
rnb2 nb2 nbq 1k

* the front end under test
xa far a c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdda vss rx_amp
xr a rout vdd vss rx_restore
* wires as in spice/rx_slice.sp (0.2 fF/um): amplifier to restore 3 um, restore to both flops 10 um;
* stand-in flop load: two kit INVx2 gates
cwa a vss {0.6f*cap_scale*wire_scale}
cw rout vss {2f*cap_scale*wire_scale}
xl1 rout vdd vss l1 INVx2_ASAP7_75t_R
xl2 rout vdd vss l2 INVx2_ASAP7_75t_R
* the second rx_amp on iref, input tied to output: the threshold of each code
xfb fb fb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss rx_amp
xfr fb fbr vdd vss rx_restore

.control
* --- 1. threshold of each code (xfb), and the code nearest vdd/2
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
reset
tran 1p 25n 0 1p
linearize v(src) v(far) v(rout) vdda#branch
* --- 3. crossings, folded on the UI; case 1 = restore output, 2 = line far end, 3..9 = checks of this code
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
let res_eye = 0*vector(10)
let res_dly = 0*vector(10)
let res_dr = 0*vector(10)
let res_df = 0*vector(10)
let res_jpp = 0*vector(10)
let res_miss = 0*vector(10)
let res_edges = 0*vector(10)
foreach c 1 2 3 4 5 6 7 8 9
  let cs = $c
  let r = sref
  if cs eq 1
    let r = v(src)
    let w = v(rout)
  end
  if cs eq 2
    let r = v(src)
    let w = v(far)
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
let chk = 0*vector(10)
let chk[3] = (abs(res_dly[3] - 30p) gt 0.5p) or (abs(res_dr[3] - res_df[3]) gt 0.5p) or (res_eye[3] lt 0.995) or (res_miss[3] gt 0)
let chk[4] = (abs(res_dr[4] - res_df[4] + 20p) gt 0.5p) or (abs(res_eye[4] - 0.84) gt 0.005) or (abs(res_dly[4] - 30p) gt 0.5p)
let chk[5] = (abs(res_dr[5] - res_df[5] - 20p) gt 0.5p) or (abs(res_eye[5] - 0.84) gt 0.005) or (abs(res_dly[5] - 30p) gt 0.5p)
let chk[6] = (abs(res_eye[6] - 0.8) gt 0.005) or (res_miss[6] gt 0)
let chk[7] = (abs(res_eye[7] - 0.8) gt 0.005) or (res_miss[7] gt 0)
let chk[8] = (res_miss[8] lt 1) or (res_eye[8] gt 0)
let chk[9] = (res_miss[9] lt 1) or (res_eye[9] gt 0)
let eyecheck_fail = mean(chk)*length(chk)
* --- 5. figures
let delay_ps = 1e12*(res_dly[1] - res_dly[2])
let delay_rise_ps = 1e12*(res_dr[1] - res_dr[2])
let delay_fall_ps = 1e12*(res_df[1] - res_df[2])
let dcd_ps = delay_rise_ps - delay_fall_ps
let eye_width_ui = res_eye[1]*(res_miss[2] lt 0.5)
let jitter_pp_ps = 1e12*res_jpp[1]
let far_jitter_pp_ps = 1e12*res_jpp[2]
let edges_checked = res_edges[1]
let edges_missing = res_miss[1] + res_miss[2]
let iw = (time ge ta) and (time le tb)
let idd_avg_ua = -1e6*mean(vdda#branch*iw)/mean(iw)
let bits_simulated = 200
print code_used vth_used_mv delay_ps delay_rise_ps delay_fall_ps dcd_ps eye_width_ui jitter_pp_ps
print far_jitter_pp_ps edges_checked edges_missing idd_avg_ua bits_simulated eyecheck_fail
print res_eye res_dly res_dr res_df res_miss
.endc
.end
