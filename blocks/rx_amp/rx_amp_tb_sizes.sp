* rx front end size comparison (block_rx_sizes): the design and ALTERNATIVE sizes side by side on one line, PRBS7
*
* Run by signoff sim (signoff/halswing.toml, bench block_rx_sizes) at the corner it is given, as block_rx_frontend
* (the same header, leaves and kit inverters; --at wire_scale=2 doubles every wire load). No .measure is used.
*
* What it compares: the sizes that the leaves' texts give reasons for. Five receive halves hang on one line's far
* bump (rxpad), each the slice's chain of spice/rx_slice.sp with its wire loads: rxpad -> amplifier (own supply:
* its current) -> 0.554 fF -> restore -> 0.924 fF -> rx_clkbuf (the restore's real load) -> d 1.845 + 28.183 fF,
* and on d two kit INVx1 gates (here in the place of the two rx_saff d inputs, to keep the deck small):
*   d0  the design: rx_amp and rx_restore as drawn (the leaves' netlists)
*   a57 ALTERNATIVE amplifier: alt_rx_amp, rx_amp's devices with the main inverter at 5 n / 7 p fins (an earlier cut)
*   a710 ALTERNATIVE amplifier: the main inverter at 7 n / 10 p fins (the cut before 10 n / 14 p); both with
*        rx_restore as drawn
*   r43 ALTERNATIVE restore: alt_rx_restore at 3 n / 4 p fins, behind rx_amp as drawn
*   r86 ALTERNATIVE restore: 6 n / 8 p fins, behind rx_amp as drawn
* Each copy has its own clock-replica amplifier of its own kind (input tied to output, with its restore) on its own
* 10 uA iref, shared with its data amplifier as in spice/halswing_slice.sp; before the transient the replicas'
* operating points give each copy's thresholds, and each copy runs at its own code nearest vdd/2. The replicas take
* their own code bits: while they step through the codes the data amplifiers stay at code 6 (with every copy's
* data amplifier stepping too, the operating point at code 12 failed at ss: nan on every node).
* The five amplifiers' inputs all load rxpad (its 5.148 fF of wire is written once), so the line here carries four more
* amplifier inputs than in the slice: the copies are compared with each other, on the same edges; block_rx_frontend
* gives the design's own figures with the flops as the real load.
* The line: as in block_rx_frontend (channel, bumps, the same sources and bits); the neighbours' far ends carry 5.148 fF,
* an rx_amp at code 6 and its rx_restore.
*
* Figures, each with the copy's name as prefix (d0_, a57_, a710_, r43_, r86_), edges of bits 9 to 196 of 200:
*   X_code, X_vth_mv        the copy's code (nearest vdd/2) and its threshold minus vdd/2
*   X_eye_ui, X_jpp_ps      eye width and jitter p-p at the restore output (fold on the UI, as block_rx_frontend)
*   X_delay_ps, X_dcd_ps    rxpad to the restore output: mean delay, rise minus fall delay
*   X_d_eye_ui              eye width at the buffer's output d (the flop input)
*   X_idd_ua                the copy's amplifier's mean current over the window
*   edges_missing           edges missing or extra over every copy's restore output and d (must be 0)
*   eyecheck_fail           the measurement's known-answer checks that failed (must be 0), as in block_rx_frontend

.include ../../benches/lib/iref.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/refline.sp
.include ../../spice/rx_vref.sp
* the receivers' forwarded reference: the transmit die's vmid as benches/lib/refline.sp's bench_vref gives it, from
* the bench's supply (the receivers' supply here too: this deck does not move it)
xvref vref vdd vss bench_vref
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

.param kd0=6 ka57=6 ka710=6 kr43=6 kr86=6 kpd0=6 kpa57=6 kpa710=6 kpr43=6 kpr86=6

vss vss 0 0
vddd vdd 0 {vdd}
vbench vbench 0 {vdd}
inbr vdd ibn {iref_bench}

* ---- ALTERNATIVE (not the design): rx_amp's devices and caps as drawn, the main inverter's fins as parameters ----
.subckt alt_rx_amp in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss nn=7 np=10
Na1 out in vdd vdd pmos_lvt l=20n nfin={np}
Na2 out in vss vss nmos_lvt l=20n nfin={nn}
Na3 xp0 c6 vdd vdd pmos_lvt l=20n nfin=1
Na4 out in xp0 vdd pmos_lvt l=20n nfin=1
Na5 xp1 c7 vdd vdd pmos_lvt l=20n nfin=1
Na6 out in xp1 vdd pmos_lvt l=20n nfin=2
Na7 xp2 c8 vdd vdd pmos_lvt l=20n nfin=1
Na8 out in xp2 vdd pmos_lvt l=20n nfin=2
Na9 xp3 c9 vdd vdd pmos_lvt l=20n nfin=2
Na10 out in xp3 vdd pmos_lvt l=20n nfin=3
Na11 xp4 c10 vdd vdd pmos_lvt l=20n nfin=2
Na12 out in xp4 vdd pmos_lvt l=20n nfin=3
Na13 xp5 c11 vdd vdd pmos_lvt l=20n nfin=2
Na14 out in xp5 vdd pmos_lvt l=20n nfin=4
Na15 out in xn0 vss nmos_lvt l=20n nfin=4
Na16 xn0 c0 vss vss nmos_lvt l=20n nfin=2
Na17 out in xn1 vss nmos_lvt l=20n nfin=3
Na18 xn1 c1 vss vss nmos_lvt l=20n nfin=2
Na19 out in xn2 vss nmos_lvt l=20n nfin=3
Na20 xn2 c2 vss vss nmos_lvt l=20n nfin=2
Na21 out in xn3 vss nmos_lvt l=20n nfin=2
Na22 xn3 c3 vss vss nmos_lvt l=20n nfin=1
Na23 out in xn4 vss nmos_lvt l=20n nfin=2
Na24 xn4 c4 vss vss nmos_lvt l=20n nfin=1
Na25 out in xn5 vss nmos_lvt l=20n nfin=1
Na26 xn5 c5 vss vss nmos_lvt l=20n nfin=1
Na27 ib ib vss vss nmos_lvt l=20n nfin=1
Ca1 in vss {0.15f*cap_scale*wire_scale}
Ca2 out vss {0.15f*cap_scale*wire_scale}
Ca3 c0 vss {0.15f*cap_scale*wire_scale}
Ca4 c1 vss {0.15f*cap_scale*wire_scale}
Ca5 c2 vss {0.15f*cap_scale*wire_scale}
Ca6 c3 vss {0.15f*cap_scale*wire_scale}
Ca7 c4 vss {0.15f*cap_scale*wire_scale}
Ca8 c5 vss {0.15f*cap_scale*wire_scale}
Ca9 c6 vss {0.15f*cap_scale*wire_scale}
Ca10 c7 vss {0.15f*cap_scale*wire_scale}
Ca11 c8 vss {0.15f*cap_scale*wire_scale}
Ca12 c9 vss {0.15f*cap_scale*wire_scale}
Ca13 c10 vss {0.15f*cap_scale*wire_scale}
Ca14 c11 vss {0.15f*cap_scale*wire_scale}
Ca15 ib vss {0.15f*cap_scale*wire_scale}
Ca16 xp0 vss {0.15f*cap_scale*wire_scale}
Ca17 xp1 vss {0.15f*cap_scale*wire_scale}
Ca18 xp2 vss {0.15f*cap_scale*wire_scale}
Ca19 xp3 vss {0.15f*cap_scale*wire_scale}
Ca20 xp4 vss {0.15f*cap_scale*wire_scale}
Ca21 xp5 vss {0.15f*cap_scale*wire_scale}
Ca22 xn0 vss {0.15f*cap_scale*wire_scale}
Ca23 xn1 vss {0.15f*cap_scale*wire_scale}
Ca24 xn2 vss {0.15f*cap_scale*wire_scale}
Ca25 xn3 vss {0.15f*cap_scale*wire_scale}
Ca26 xn4 vss {0.15f*cap_scale*wire_scale}
Ca27 xn5 vss {0.15f*cap_scale*wire_scale}
.ends alt_rx_amp
* ---- ALTERNATIVE (not the design): rx_restore's inverter with its fins as parameters ----
.subckt alt_rx_restore in out vdd vss nn=4 np=6
Nr1 out in vdd vdd pmos_lvt l=20n nfin={np}
Nr2 out in vss vss nmos_lvt l=20n nfin={nn}
Cr1 in vss {0.15f*cap_scale*wire_scale}
Cr2 out vss {0.15f*cap_scale*wire_scale}
.ends alt_rx_restore

.include ../../benches/stim/rx_lines_prbs7_200.sp

* ---- code bits of one copy: thermometer code k (ci = 0 for i < k, else vdd), static register bits ----
.subckt codebits c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vss k=6
vc0 c0 vss {k > 0 ? 0 : vdd}
vc1 c1 vss {k > 1 ? 0 : vdd}
vc2 c2 vss {k > 2 ? 0 : vdd}
vc3 c3 vss {k > 3 ? 0 : vdd}
vc4 c4 vss {k > 4 ? 0 : vdd}
vc5 c5 vss {k > 5 ? 0 : vdd}
vc6 c6 vss {k > 6 ? 0 : vdd}
vc7 c7 vss {k > 7 ? 0 : vdd}
vc8 c8 vss {k > 8 ? 0 : vdd}
vc9 c9 vss {k > 9 ? 0 : vdd}
vc10 c10 vss {k > 10 ? 0 : vdd}
vc11 c11 vss {k > 11 ? 0 : vdd}
.ends codebits

* ---- the line: sources, bumps, channel (as block_rx_frontend) ----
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
cwina rxa vss {5.148f*cap_scale*wire_scale}
xana rxa oa vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd ibn vref vdd vss rx_amp
cwoa oa vss {0.554f*cap_scale*wire_scale}
xrna oa qna vdd vss rx_restore
cwinb rxb vss {5.148f*cap_scale*wire_scale}
xanb rxb ob vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd ibn vref vdd vss rx_amp
cwob ob vss {0.554f*cap_scale*wire_scale}
xrnb ob qnb vdd vss rx_restore
cwin rxpad vss {5.148f*cap_scale*wire_scale}

* ---- copy d0: the design ----
xkd0 d0c0 d0c1 d0c2 d0c3 d0c4 d0c5 d0c6 d0c7 d0c8 d0c9 d0c10 d0c11 vss codebits k={kd0}
xkpd0 d0p0 d0p1 d0p2 d0p3 d0p4 d0p5 d0p6 d0p7 d0p8 d0p9 d0p10 d0p11 vss codebits k={kpd0}
ird0 vdd ibd0 {iref_bench}
vad0 vad0 0 {vdd}
xad0 rxpad aod0 d0c0 d0c1 d0c2 d0c3 d0c4 d0c5 d0c6 d0c7 d0c8 d0c9 d0c10 d0c11 ibd0 vref vad0 vss rx_amp
cwad0 aod0 vss {0.554f*cap_scale*wire_scale}
xrd0 aod0 drd0 vdd vss rx_restore
cwrd0 drd0 vss {0.924f*cap_scale*wire_scale}
xbd0 drd0 dd0 dbd0 vdd vss rx_clkbuf
cwdd0 dd0 vss {1.845f*cap_scale*wire_scale}
cldd0 dd0 vss {28.183f*cap_scale*wire_scale}
xl1d0 vss vbench dd0 l1d0 INVx1_ASAP7_75t_R
xl2d0 vss vbench dd0 l2d0 INVx1_ASAP7_75t_R
xpd0 fbd0 fbd0 d0p0 d0p1 d0p2 d0p3 d0p4 d0p5 d0p6 d0p7 d0p8 d0p9 d0p10 d0p11 ibd0 vref vdd vss rx_amp
cwpd0 fbd0 vss {0.554f*cap_scale*wire_scale}
xprd0 fbd0 fbrd0 vdd vss rx_restore
cwprd0 fbrd0 vss {0.924f*cap_scale*wire_scale}

* ---- copy a57: ALTERNATIVE amplifier, main inverter 5 n / 7 p fins ----
xka57 a57c0 a57c1 a57c2 a57c3 a57c4 a57c5 a57c6 a57c7 a57c8 a57c9 a57c10 a57c11 vss codebits k={ka57}
xkpa57 a57p0 a57p1 a57p2 a57p3 a57p4 a57p5 a57p6 a57p7 a57p8 a57p9 a57p10 a57p11 vss codebits k={kpa57}
ira57 vdd iba57 {iref_bench}
vaa57 vaa57 0 {vdd}
xaa57 rxpad aoa57 a57c0 a57c1 a57c2 a57c3 a57c4 a57c5 a57c6 a57c7 a57c8 a57c9 a57c10 a57c11 iba57 vaa57 vss alt_rx_amp nn=5 np=7
cwaa57 aoa57 vss {0.554f*cap_scale*wire_scale}
xra57 aoa57 dra57 vdd vss rx_restore
cwra57 dra57 vss {0.924f*cap_scale*wire_scale}
xba57 dra57 da57 dba57 vdd vss rx_clkbuf
cwda57 da57 vss {1.845f*cap_scale*wire_scale}
clda57 da57 vss {28.183f*cap_scale*wire_scale}
xl1a57 vss vbench da57 l1a57 INVx1_ASAP7_75t_R
xl2a57 vss vbench da57 l2a57 INVx1_ASAP7_75t_R
xpa57 fba57 fba57 a57p0 a57p1 a57p2 a57p3 a57p4 a57p5 a57p6 a57p7 a57p8 a57p9 a57p10 a57p11 iba57 vdd vss alt_rx_amp nn=5 np=7
cwpa57 fba57 vss {0.554f*cap_scale*wire_scale}
xpra57 fba57 fbra57 vdd vss rx_restore
cwpra57 fbra57 vss {0.924f*cap_scale*wire_scale}

* ---- copy a710: ALTERNATIVE amplifier, main inverter 7 n / 10 p fins ----
xka710 a710c0 a710c1 a710c2 a710c3 a710c4 a710c5 a710c6 a710c7 a710c8 a710c9 a710c10 a710c11 vss codebits k={ka710}
xkpa710 a710p0 a710p1 a710p2 a710p3 a710p4 a710p5 a710p6 a710p7 a710p8 a710p9 a710p10 a710p11 vss codebits k={kpa710}
ira710 vdd iba710 {iref_bench}
vaa710 vaa710 0 {vdd}
xaa710 rxpad aoa710 a710c0 a710c1 a710c2 a710c3 a710c4 a710c5 a710c6 a710c7 a710c8 a710c9 a710c10 a710c11 iba710 vaa710 vss alt_rx_amp nn=7 np=10
cwaa710 aoa710 vss {0.554f*cap_scale*wire_scale}
xra710 aoa710 dra710 vdd vss rx_restore
cwra710 dra710 vss {0.924f*cap_scale*wire_scale}
xba710 dra710 da710 dba710 vdd vss rx_clkbuf
cwda710 da710 vss {1.845f*cap_scale*wire_scale}
clda710 da710 vss {28.183f*cap_scale*wire_scale}
xl1a710 vss vbench da710 l1a710 INVx1_ASAP7_75t_R
xl2a710 vss vbench da710 l2a710 INVx1_ASAP7_75t_R
xpa710 fba710 fba710 a710p0 a710p1 a710p2 a710p3 a710p4 a710p5 a710p6 a710p7 a710p8 a710p9 a710p10 a710p11 iba710 vdd vss alt_rx_amp nn=7 np=10
cwpa710 fba710 vss {0.554f*cap_scale*wire_scale}
xpra710 fba710 fbra710 vdd vss rx_restore
cwpra710 fbra710 vss {0.924f*cap_scale*wire_scale}

* ---- copy r43: ALTERNATIVE restore, 3 n / 4 p fins ----
xkr43 r43c0 r43c1 r43c2 r43c3 r43c4 r43c5 r43c6 r43c7 r43c8 r43c9 r43c10 r43c11 vss codebits k={kr43}
xkpr43 r43p0 r43p1 r43p2 r43p3 r43p4 r43p5 r43p6 r43p7 r43p8 r43p9 r43p10 r43p11 vss codebits k={kpr43}
irr43 vdd ibr43 {iref_bench}
var43 var43 0 {vdd}
xar43 rxpad aor43 r43c0 r43c1 r43c2 r43c3 r43c4 r43c5 r43c6 r43c7 r43c8 r43c9 r43c10 r43c11 ibr43 vref var43 vss rx_amp
cwar43 aor43 vss {0.554f*cap_scale*wire_scale}
xrr43 aor43 drr43 vdd vss alt_rx_restore nn=3 np=4
cwrr43 drr43 vss {0.924f*cap_scale*wire_scale}
xbr43 drr43 dr43 dbr43 vdd vss rx_clkbuf
cwdr43 dr43 vss {1.845f*cap_scale*wire_scale}
cldr43 dr43 vss {28.183f*cap_scale*wire_scale}
xl1r43 vss vbench dr43 l1r43 INVx1_ASAP7_75t_R
xl2r43 vss vbench dr43 l2r43 INVx1_ASAP7_75t_R
xpr43 fbr43 fbr43 r43p0 r43p1 r43p2 r43p3 r43p4 r43p5 r43p6 r43p7 r43p8 r43p9 r43p10 r43p11 ibr43 vref vdd vss rx_amp
cwpr43 fbr43 vss {0.554f*cap_scale*wire_scale}
xprr43 fbr43 fbrr43 vdd vss alt_rx_restore nn=3 np=4
cwprr43 fbrr43 vss {0.924f*cap_scale*wire_scale}

* ---- copy r86: ALTERNATIVE restore, 6 n / 8 p fins ----
xkr86 r86c0 r86c1 r86c2 r86c3 r86c4 r86c5 r86c6 r86c7 r86c8 r86c9 r86c10 r86c11 vss codebits k={kr86}
xkpr86 r86p0 r86p1 r86p2 r86p3 r86p4 r86p5 r86p6 r86p7 r86p8 r86p9 r86p10 r86p11 vss codebits k={kpr86}
irr86 vdd ibr86 {iref_bench}
var86 var86 0 {vdd}
xar86 rxpad aor86 r86c0 r86c1 r86c2 r86c3 r86c4 r86c5 r86c6 r86c7 r86c8 r86c9 r86c10 r86c11 ibr86 vref var86 vss rx_amp
cwar86 aor86 vss {0.554f*cap_scale*wire_scale}
xrr86 aor86 drr86 vdd vss alt_rx_restore nn=6 np=8
cwrr86 drr86 vss {0.924f*cap_scale*wire_scale}
xbr86 drr86 dr86 dbr86 vdd vss rx_clkbuf
cwdr86 dr86 vss {1.845f*cap_scale*wire_scale}
cldr86 dr86 vss {28.183f*cap_scale*wire_scale}
xl1r86 vss vbench dr86 l1r86 INVx1_ASAP7_75t_R
xl2r86 vss vbench dr86 l2r86 INVx1_ASAP7_75t_R
xpr86 fbr86 fbr86 r86p0 r86p1 r86p2 r86p3 r86p4 r86p5 r86p6 r86p7 r86p8 r86p9 r86p10 r86p11 ibr86 vref vdd vss rx_amp
cwpr86 fbr86 vss {0.554f*cap_scale*wire_scale}
xprr86 fbr86 fbrr86 vdd vss alt_rx_restore nn=6 np=8
cwprr86 fbrr86 vss {0.924f*cap_scale*wire_scale}

.control
set num_threads=1
* --- 1. each copy's thresholds (its replica), codes 0..12, and its code nearest vdd/2
* th[13*i + k]: copy i (0 d0, 1 a57, 2 a710, 3 r43, 4 r86) at code k
let th = 0*vector(65)
let vmid = 0
let k = 0
while k < 13
  alterparam kpd0 = $&k
  alterparam kpa57 = $&k
  alterparam kpa710 = $&k
  alterparam kpr43 = $&k
  alterparam kpr86 = $&k
  reset
  op
  let th[k] = v(fbd0)
  let th[13 + k] = v(fba57)
  let th[26 + k] = v(fba710)
  let th[39 + k] = v(fbr43)
  let th[52 + k] = v(fbr86)
  let vmid[0] = v(vdd)/2
  let k = k + 1
end
setplot const
let code = 0*vector(5)
let vthu = 0*vector(5)
let i = 0
while i < 5
  let best = 1e9
  let k = 0
  while k < 13
    let e = abs(th[13*i + k] - vmid)
    if e < best
      let best = e
      let code[i] = k
      let vthu[i] = 1000*(th[13*i + k] - vmid)
    end
    let k = k + 1
  end
  let i = i + 1
end
let kk = code[0]
alterparam kd0 = $&kk
alterparam kpd0 = $&kk
let kk = code[1]
alterparam ka57 = $&kk
alterparam kpa57 = $&kk
let kk = code[2]
alterparam ka710 = $&kk
alterparam kpa710 = $&kk
let kk = code[3]
alterparam kr43 = $&kk
alterparam kpr43 = $&kk
let kk = code[4]
alterparam kr86 = $&kk
alterparam kpr86 = $&kk
* --- 2. the transient, every copy at its own code (time step 1 ps at most)
reset
tran 1p 25n 0 1p
linearize v(pd) v(rxpad) v(drd0) v(dra57) v(dra710) v(drr43) v(drr86) v(dd0) v(da57) v(da710) v(dr43) v(dr86) vad0#branch vaa57#branch vaa710#branch var43#branch var86#branch
* --- 3. crossings folded on the UI: case 1 rxpad; 2..6 the copies' restore outputs, 7..11 their d (order d0 a57
* a710 r43 r86); 12..18 checks of this code on known signals (as block_rx_frontend's 3..9)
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
let res_eye = 0*vector(19)
let res_dly = 0*vector(19)
let res_dr = 0*vector(19)
let res_df = 0*vector(19)
let res_jpp = 0*vector(19)
let res_miss = 0*vector(19)
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let cs = $c
  let r = v(pd)
  if cs eq 1
    let w = v(rxpad)
  end
  if cs eq 2
    let w = v(drd0)
  end
  if cs eq 3
    let w = v(dra57)
  end
  if cs eq 4
    let w = v(dra710)
  end
  if cs eq 5
    let w = v(drr43)
  end
  if cs eq 6
    let w = v(drr86)
  end
  if cs eq 7
    let w = v(dd0)
  end
  if cs eq 8
    let w = v(da57)
  end
  if cs eq 9
    let w = v(da710)
  end
  if cs eq 10
    let w = v(dr43)
  end
  if cs eq 11
    let w = v(dr86)
  end
  if cs ge 12
    let r = sref
  end
  if cs eq 12
    let w = lv + amp*sin(om*(time - 30p))
  end
  if cs eq 13
    let w = lv + amp*sin(om*(time - 30p)) + amp*sin(om*10p)
  end
  if cs eq 14
    let w = lv + amp*sin(om*(time - 30p)) - amp*sin(om*10p)
  end
  if cs eq 15
    let w = lv + amp*sin(om*(time - 30p - 15p*wina + 10p*winb))
  end
  if cs eq 16
    let w = lv + amp*sin(om*(time - 30p + 10p*wina - 15p*winb))
  end
  if cs eq 17
    let w = 0*time + lv - 0.05
  end
  if cs eq 18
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
let chk = 0*vector(19)
let chk[12] = (abs(res_dly[12] - 30p) gt 0.5p) or (abs(res_dr[12] - res_df[12]) gt 0.5p) or (res_eye[12] lt 0.995) or (res_miss[12] gt 0)
let chk[13] = (abs(res_dr[13] - res_df[13] + 20p) gt 0.5p) or (abs(res_eye[13] - 0.84) gt 0.005) or (abs(res_dly[13] - 30p) gt 0.5p)
let chk[14] = (abs(res_dr[14] - res_df[14] - 20p) gt 0.5p) or (abs(res_eye[14] - 0.84) gt 0.005) or (abs(res_dly[14] - 30p) gt 0.5p)
let chk[15] = (abs(res_eye[15] - 0.8) gt 0.005) or (res_miss[15] gt 0)
let chk[16] = (abs(res_eye[16] - 0.8) gt 0.005) or (res_miss[16] gt 0)
let chk[17] = (res_miss[17] lt 1) or (res_eye[17] gt 0)
let chk[18] = (res_miss[18] lt 1) or (res_eye[18] gt 0)
let eyecheck_fail = mean(chk)*length(chk)
* --- 5. figures
let iw = (time ge ta) and (time le tb)
let ok = res_miss[1] lt 0.5
let d0_code = code[0]
let d0_vth_mv = vthu[0]
let d0_eye_ui = res_eye[2]*ok
let d0_jpp_ps = 1e12*res_jpp[2]
let d0_delay_ps = 1e12*(res_dly[2] - res_dly[1])
let d0_dcd_ps = 1e12*(res_dr[2] - res_dr[1] - res_df[2] + res_df[1])
let d0_d_eye_ui = res_eye[7]*ok
let d0_idd_ua = -1e6*mean(vad0#branch*iw)/mean(iw)
let a57_code = code[1]
let a57_vth_mv = vthu[1]
let a57_eye_ui = res_eye[3]*ok
let a57_jpp_ps = 1e12*res_jpp[3]
let a57_delay_ps = 1e12*(res_dly[3] - res_dly[1])
let a57_dcd_ps = 1e12*(res_dr[3] - res_dr[1] - res_df[3] + res_df[1])
let a57_d_eye_ui = res_eye[8]*ok
let a57_idd_ua = -1e6*mean(vaa57#branch*iw)/mean(iw)
let a710_code = code[2]
let a710_vth_mv = vthu[2]
let a710_eye_ui = res_eye[4]*ok
let a710_jpp_ps = 1e12*res_jpp[4]
let a710_delay_ps = 1e12*(res_dly[4] - res_dly[1])
let a710_dcd_ps = 1e12*(res_dr[4] - res_dr[1] - res_df[4] + res_df[1])
let a710_d_eye_ui = res_eye[9]*ok
let a710_idd_ua = -1e6*mean(vaa710#branch*iw)/mean(iw)
let r43_code = code[3]
let r43_vth_mv = vthu[3]
let r43_eye_ui = res_eye[5]*ok
let r43_jpp_ps = 1e12*res_jpp[5]
let r43_delay_ps = 1e12*(res_dly[5] - res_dly[1])
let r43_dcd_ps = 1e12*(res_dr[5] - res_dr[1] - res_df[5] + res_df[1])
let r43_d_eye_ui = res_eye[10]*ok
let r43_idd_ua = -1e6*mean(var43#branch*iw)/mean(iw)
let r86_code = code[4]
let r86_vth_mv = vthu[4]
let r86_eye_ui = res_eye[6]*ok
let r86_jpp_ps = 1e12*res_jpp[6]
let r86_delay_ps = 1e12*(res_dly[6] - res_dly[1])
let r86_dcd_ps = 1e12*(res_dr[6] - res_dr[1] - res_df[6] + res_df[1])
let r86_d_eye_ui = res_eye[11]*ok
let r86_idd_ua = -1e6*mean(var86#branch*iw)/mean(iw)
let edges_missing = res_miss[1] + res_miss[2] + res_miss[3] + res_miss[4] + res_miss[5] + res_miss[6] + res_miss[7] + res_miss[8] + res_miss[9] + res_miss[10] + res_miss[11]
let bits_simulated = 200
print d0_code d0_vth_mv d0_eye_ui d0_jpp_ps d0_delay_ps d0_dcd_ps d0_d_eye_ui d0_idd_ua
print a57_code a57_vth_mv a57_eye_ui a57_jpp_ps a57_delay_ps a57_dcd_ps a57_d_eye_ui a57_idd_ua
print a710_code a710_vth_mv a710_eye_ui a710_jpp_ps a710_delay_ps a710_dcd_ps a710_d_eye_ui a710_idd_ua
print r43_code r43_vth_mv r43_eye_ui r43_jpp_ps r43_delay_ps r43_dcd_ps r43_d_eye_ui r43_idd_ua
print r86_code r86_vth_mv r86_eye_ui r86_jpp_ps r86_delay_ps r86_dcd_ps r86_d_eye_ui r86_idd_ua
print edges_missing bits_simulated eyecheck_fail
.endc
.end
