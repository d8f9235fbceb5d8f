* rx_clock block bench (circuit and analysis; the corner wrappers rx_clock_{tt,ss,ff}.sp set models, vdd, temp and
* scales, then include this file). Run: scripts/ngspice.sh benches/blocks/rx_clock_tt.sp LOG from the project root
* (needs build/netlist/rx_*.spice from scripts/netlist.sh and build/kit/kit_cells.spice from scripts/kitcells.py).
*
* Chain under test: spice/rx_clock.sp as drawn (replica rx_amp -> rx_restore -> rx_clkbuf -> rx_div2), from a
* low-swing 4 GHz clock: a PULSE of vdd/2 +- 60 mV with 20 ps edges, behind 150 ohm (res_scale), with a 150 fF bump
* (cap_scale) at rxcpad. 5 uA into ib (its half of the shared 10 uA iref). Nine more rx_amp copies, at codes 2..10
* with input tied to output, give the threshold of each code; the clock runs at the code nearest vdd/2.
* Load, as in spice/halswing_slice.sp and spice/rx_slice.sp: 32 fF of spine on each of ck ckb ck2 ck2b ck2q ck2qb;
* the real bit (rx_saff on ck and one on ckb, each with its rx_demux2 on ck2/ck2b and ck2q/ck2qb, the rx_slice wire
* loads: d 2 fF, flop outputs 1.2 fF, rxd0..3 3 fF) and seven load bits (7 rx_saff on ck, 7 on ckb, 7 rx_demux2 on
* each divider pair). The seven ck load flops are the setup/hold probes (below); the other load cells hold d low.
* Supplies: vddc feeds rx_clock only (its current is the clock-path figure), vddd the real bit, vddl the load bits,
* vbench the kit inverters, vfb the code-finding amplifiers and iref.
* Data: a PRBS7 (x^7 + x^6 + 1, all ones at start; 108 bits) at 8 Gb/s, from a PWL (0 / vdd, 18 ps edges) through kit
* INVx1 -> INVx2 (stand-in for rx_restore) onto d. Its delay tdat is set after a first 1.6 ns run so that each rising
* edge of ck lies at the centre of a bit at d (the trained, centred link).
* Probes: load flop j (j = 0..6) on ck gets d from its own kit INVx1 -> INVx2 fed by a square wave whose edges come
* every 250 ps + 0.6 ps (a vernier): the data edge walks 0.6 ps a cycle against ck, and probe j covers data-minus-ck
* offsets from about -42 + 12 j to -30 + 12 j ps over the 20 cycles of the window.
*
* Analysis (both runs from zero, uic): tran 0.5 ps to 1.6 ns (codes, phases), tran 0.5 ps to 8.4 ns; figures over
* 2.6 .. 7.6 ns (20 ck periods, 40 bits). Crossings at vdd/2, interpolated on the 0.5 ps grid. Prints (name = number):
*   code_used, vth_used_mv        code of the clock rx_amp and its threshold - vdd/2; code_at_end = 1 if 2 or 10
*   ck_duty, ckb_duty             fraction of the window above vdd/2
*   skew_rise_ps, skew_fall_ps    ckb fall - ck rise, ckb rise - ck fall (mean; the complement's skew)
*   skew_max_ps                   the larger of their magnitudes
*   ck_ckb_spacing_err_ps         (ckb rise - ck rise) - 125 ps: how far the odd sampling instant is from mid-period
*   ck_delay_ps                   rxcpad rising through vdd/2 to ck rising
*   ck2_duty, ck2q_duty, quad_err_ps   ck2, ck2q high fraction; |ck2q rise - ck2 rise| - 125 ps (modulo 500 ps)
*   ck2_ck2b_skew_ps, ck2q_ck2qb_skew_ps   complement skews (rise of one minus fall of the other, worst sign)
*   div_delay_ps, divq_delay_ps   ck fall to ck2 rise; ck rise to ck2q rise (modulo 250 ps)
*   clk_missing, div_missing      edges of rxcpad/ck/ckb, of ck2/ck2b/ck2q/ck2qb, missing or extra against one rise
*                                 and one fall a period over the window (0 = divides by two)
*   tcq_ps, tcq_max_ps, tcqb_ps   real flops' clock-to-q (ck rise to q at vdd/2), mean and worst; ckb flop mean
*   setup_ps, hold_ps, window_ps  probes: setup = -(latest data-minus-ck offset still captured as the new bit with
*                                 clock-to-q within 10 % of tcq_ps), hold = earliest offset captured as the old bit
*                                 within 10 %; window = setup + hold; flip_ps = offset where capture flips;
*                                 setup/hold_rise/fall_ps the same for rising / falling data edges alone;
*                                 probe_inversions = cycles taking the new bit above the first offset that took
*                                 the old one (the two directions flip at different offsets)
*   probe_tcq_max_ps              worst probe clock-to-q over the sweep (metastability)
*   bits_checked, bit_errors      rxd0..3 against the bit on d at the sampling ck/ckb edge (d_sent_errors: that bit
*                                 against the PRBS7 sent, a check of the bench's own centring, must be 0)
*   dyn_droop_mv                  worst distance from its rail of a held dynamic node (real bit's ck demux m0 s0 m1
*                                 s1, divider xa xb) during its hold phase, 30 ps after its clock edge to the next
*   i_clock_ua, i_bit_ua, i_load_ua    mean supply current of rx_clock, of the real bit, of the seven load bits
* No .measure is used, so no figure can keep a stale value.

.include ../../build/kit/kit_cells.spice
.subckt rx_amp in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss
.include ../../build/netlist/rx_amp.spice
.ends
.subckt rx_restore in out vdd vss
.include ../../build/netlist/rx_restore.spice
.ends
.subckt rx_clkbuf in ck ckb vdd vss
.include ../../build/netlist/rx_clkbuf.spice
.ends
.subckt rx_div2 ck ck2 ck2b ckb ck2q ck2qb vdd vss
.include ../../build/netlist/rx_div2.spice
.ends
.subckt rx_saff d ck q qb vdd vss
.include ../../build/netlist/rx_saff.spice
.ends
.subckt rx_demux2 d ck2 ck2b q0 q1 vdd vss
.include ../../build/netlist/rx_demux2.spice
.ends
.include ../../spice/rx_clock.sp

.param kcode=6 tdat=0 tdp0=0 tdp1=0 tdp2=0 tdp3=0 tdp4=0 tdp5=0 tdp6=0 tck=250p dvern=0.6p

vss vss 0 0
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}
vbench vbench 0 {vdd}
vfb vddfb 0 {vdd}
iref vddfb ib 5u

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

* the forwarded clock: vdd/2 +- 60 mV, 20 ps edges, first rising edge mid at 110 ps; 150 ohm, 150 fF bump
vcks cksrc vss pulse({vdd/2-0.06} {vdd/2+0.06} 100p 20p 20p 105p 250p)
rcks cksrc rxcpad {150*res_scale}
cbump rxcpad vss {150f*cap_scale}
xclk rxcpad c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib ck ckb ck2 ck2b ck2q ck2qb vddc vss rx_clock
* the code finder: rx_amp copies at codes 2..10, each with its input tied to its output (its threshold), on vfb
xfb2 fb2 fb2 vss vss vfbh vfbh vfbh vfbh vfbh vfbh vfbh vfbh vfbh vfbh ibf2 vddfb vss rx_amp
ireff2 vddfb ibf2 5u
xfb3 fb3 fb3 vss vss vss vfbh vfbh vfbh vfbh vfbh vfbh vfbh vfbh vfbh ibf3 vddfb vss rx_amp
ireff3 vddfb ibf3 5u
xfb4 fb4 fb4 vss vss vss vss vfbh vfbh vfbh vfbh vfbh vfbh vfbh vfbh ibf4 vddfb vss rx_amp
ireff4 vddfb ibf4 5u
xfb5 fb5 fb5 vss vss vss vss vss vfbh vfbh vfbh vfbh vfbh vfbh vfbh ibf5 vddfb vss rx_amp
ireff5 vddfb ibf5 5u
xfb6 fb6 fb6 vss vss vss vss vss vss vfbh vfbh vfbh vfbh vfbh vfbh ibf6 vddfb vss rx_amp
ireff6 vddfb ibf6 5u
xfb7 fb7 fb7 vss vss vss vss vss vss vss vfbh vfbh vfbh vfbh vfbh ibf7 vddfb vss rx_amp
ireff7 vddfb ibf7 5u
xfb8 fb8 fb8 vss vss vss vss vss vss vss vss vfbh vfbh vfbh vfbh ibf8 vddfb vss rx_amp
ireff8 vddfb ibf8 5u
xfb9 fb9 fb9 vss vss vss vss vss vss vss vss vss vfbh vfbh vfbh ibf9 vddfb vss rx_amp
ireff9 vddfb ibf9 5u
xfb10 fb10 fb10 vss vss vss vss vss vss vss vss vss vss vfbh vfbh ibf10 vddfb vss rx_amp
ireff10 vddfb ibf10 5u
vfbh vfbh 0 {vdd}
* clock spine, 160 um each (eight bits at 20 um pitch, 0.2 fF/um)
cwck ck vss {32f*cap_scale*wire_scale}
cwckb ckb vss {32f*cap_scale*wire_scale}
cwck2 ck2 vss {32f*cap_scale*wire_scale}
cwck2b ck2b vss {32f*cap_scale*wire_scale}
cwck2q ck2q vss {32f*cap_scale*wire_scale}
cwck2qb ck2qb vss {32f*cap_scale*wire_scale}

* the real bit: PRBS7 through kit INVx1 -> INVx2 onto d, two flops and two demuxes (rx_slice's wire loads)
vdat dsrc vss pwl(
+ 0p 0 741p 0 759p {vdd} 866p {vdd} 884p 0 1491p 0 1509p {vdd} 1741p {vdd} 1759p 0 2241p 0 2259p {vdd}
+ 2366p {vdd} 2384p 0 2491p 0 2509p {vdd} 2616p {vdd} 2634p 0 2991p 0 3009p {vdd} 3491p {vdd} 3509p 0 3741p 0
+ 3759p {vdd} 3866p {vdd} 3884p 0 4241p 0 4259p {vdd} 4366p {vdd} 4384p 0 4491p 0 4509p {vdd} 4741p {vdd}
+ 4759p 0 4991p 0 5009p {vdd} 5366p {vdd} 5384p 0 5491p 0 5509p {vdd} 5616p {vdd} 5634p 0 5741p 0 5759p {vdd}
+ 5866p {vdd} 5884p 0 6116p 0 6134p {vdd} 6741p {vdd} 6759p 0 6866p 0 6884p {vdd} 6991p {vdd} 7009p 0 7491p 0
+ 7509p {vdd} 7866p {vdd} 7884p 0 8241p 0 8259p {vdd} 8366p {vdd} 8384p 0 8616p 0 8634p {vdd} 8741p {vdd}
+ 8759p 0 8991p 0 9009p {vdd} 9241p {vdd} 9259p 0 9366p 0 9384p {vdd} 9616p {vdd} 9634p 0 9741p 0 9759p {vdd}
+ 9866p {vdd} 9884p 0 9991p 0 10009p {vdd} 10241p {vdd} 10259p 0 10366p 0 10384p {vdd} 10866p {vdd} 10884p 0
+ 10991p 0 11009p {vdd} 11241p {vdd} 11259p 0 11616p 0 11634p {vdd} 11866p {vdd} 11884p 0 11991p 0 12009p {vdd}
+ 12116p {vdd} 12134p 0 12366p 0 12384p {vdd} 12491p {vdd} 12509p 0 12616p 0 12634p {vdd} 12991p {vdd} 13009p 0
+ 13116p 0 13134p {vdd}) td={tdat}
xdi1 dsrc vbench vss dm INVx1_ASAP7_75t_R
xdi2 dm vbench vss d INVx2_ASAP7_75t_R
cwd d vss {2f*cap_scale*wire_scale}
xsa d ck qa qab vddd vss rx_saff
xsb d ckb qb qbb vddd vss rx_saff
xdma qa ck2 ck2b rxd0 rxd2 vddd vss rx_demux2
xdmb qb ck2q ck2qb rxd1 rxd3 vddd vss rx_demux2
cwqa qa vss {1.2f*cap_scale*wire_scale}
cwqb qb vss {1.2f*cap_scale*wire_scale}
cwr0 rxd0 vss {3f*cap_scale*wire_scale}
cwr1 rxd1 vss {3f*cap_scale*wire_scale}
cwr2 rxd2 vss {3f*cap_scale*wire_scale}
cwr3 rxd3 vss {3f*cap_scale*wire_scale}

* seven load bits; the ck flops are the probes: vernier square wave (half period tck + dvern) -> INVx1 -> INVx2
vp0 ps0 vss pulse(0 {vdd} {tdp0} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
vp1 ps1 vss pulse(0 {vdd} {tdp1} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
vp2 ps2 vss pulse(0 {vdd} {tdp2} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
vp3 ps3 vss pulse(0 {vdd} {tdp3} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
vp4 ps4 vss pulse(0 {vdd} {tdp4} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
vp5 ps5 vss pulse(0 {vdd} {tdp5} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
vp6 ps6 vss pulse(0 {vdd} {tdp6} 18p 18p {tck+dvern-18p} {2*(tck+dvern)})
xpi0 ps0 vbench vss pm0 INVx1_ASAP7_75t_R
xpi1 ps1 vbench vss pm1 INVx1_ASAP7_75t_R
xpi2 ps2 vbench vss pm2 INVx1_ASAP7_75t_R
xpi3 ps3 vbench vss pm3 INVx1_ASAP7_75t_R
xpi4 ps4 vbench vss pm4 INVx1_ASAP7_75t_R
xpi5 ps5 vbench vss pm5 INVx1_ASAP7_75t_R
xpi6 ps6 vbench vss pm6 INVx1_ASAP7_75t_R
xpj0 pm0 vbench vss pd0 INVx2_ASAP7_75t_R
xpj1 pm1 vbench vss pd1 INVx2_ASAP7_75t_R
xpj2 pm2 vbench vss pd2 INVx2_ASAP7_75t_R
xpj3 pm3 vbench vss pd3 INVx2_ASAP7_75t_R
xpj4 pm4 vbench vss pd4 INVx2_ASAP7_75t_R
xpj5 pm5 vbench vss pd5 INVx2_ASAP7_75t_R
xpj6 pm6 vbench vss pd6 INVx2_ASAP7_75t_R
cpd0 pd0 vss {2f*cap_scale*wire_scale}
cpd1 pd1 vss {2f*cap_scale*wire_scale}
cpd2 pd2 vss {2f*cap_scale*wire_scale}
cpd3 pd3 vss {2f*cap_scale*wire_scale}
cpd4 pd4 vss {2f*cap_scale*wire_scale}
cpd5 pd5 vss {2f*cap_scale*wire_scale}
cpd6 pd6 vss {2f*cap_scale*wire_scale}
xlsa1 pd0 ck pq0 pqb0 vddl vss rx_saff
xlsa2 pd1 ck pq1 pqb1 vddl vss rx_saff
xlsa3 pd2 ck pq2 pqb2 vddl vss rx_saff
xlsa4 pd3 ck pq3 pqb3 vddl vss rx_saff
xlsa5 pd4 ck pq4 pqb4 vddl vss rx_saff
xlsa6 pd5 ck pq5 pqb5 vddl vss rx_saff
xlsa7 pd6 ck pq6 pqb6 vddl vss rx_saff
cpq0 pq0 vss {1.2f*cap_scale*wire_scale}
cpq1 pq1 vss {1.2f*cap_scale*wire_scale}
cpq2 pq2 vss {1.2f*cap_scale*wire_scale}
cpq3 pq3 vss {1.2f*cap_scale*wire_scale}
cpq4 pq4 vss {1.2f*cap_scale*wire_scale}
cpq5 pq5 vss {1.2f*cap_scale*wire_scale}
cpq6 pq6 vss {1.2f*cap_scale*wire_scale}
xlsb1 vss ckb ls1b lsb1b vddl vss rx_saff
xlsb2 vss ckb ls2b lsb2b vddl vss rx_saff
xlsb3 vss ckb ls3b lsb3b vddl vss rx_saff
xlsb4 vss ckb ls4b lsb4b vddl vss rx_saff
xlsb5 vss ckb ls5b lsb5b vddl vss rx_saff
xlsb6 vss ckb ls6b lsb6b vddl vss rx_saff
xlsb7 vss ckb ls7b lsb7b vddl vss rx_saff
xlda1 vss ck2 ck2b ld1a0 ld1a1 vddl vss rx_demux2
xlda2 vss ck2 ck2b ld2a0 ld2a1 vddl vss rx_demux2
xlda3 vss ck2 ck2b ld3a0 ld3a1 vddl vss rx_demux2
xlda4 vss ck2 ck2b ld4a0 ld4a1 vddl vss rx_demux2
xlda5 vss ck2 ck2b ld5a0 ld5a1 vddl vss rx_demux2
xlda6 vss ck2 ck2b ld6a0 ld6a1 vddl vss rx_demux2
xlda7 vss ck2 ck2b ld7a0 ld7a1 vddl vss rx_demux2
xldb1 vss ck2q ck2qb ld1b0 ld1b1 vddl vss rx_demux2
xldb2 vss ck2q ck2qb ld2b0 ld2b1 vddl vss rx_demux2
xldb3 vss ck2q ck2qb ld3b0 ld3b1 vddl vss rx_demux2
xldb4 vss ck2q ck2qb ld4b0 ld4b1 vddl vss rx_demux2
xldb5 vss ck2q ck2qb ld5b0 ld5b1 vddl vss rx_demux2
xldb6 vss ck2q ck2qb ld6b0 ld6b1 vddl vss rx_demux2
xldb7 vss ck2q ck2qb ld7b0 ld7b1 vddl vss rx_demux2

.control
set num_threads=1
* results that must outlast the analyses live in the const plot, set by index
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1
let vth = 0*vector(13)
let vmid = 0
let ph_ck = 0
let tinv = 0
let tdat_v = 0
let tdp_v = 0*vector(7)
let code_used = 0
let vth_used_mv = 0
let code_at_end = 0
* --- 1. a 1.6 ns run from zero (uic; an .op of the whole bench does not converge): the thresholds of codes 2..10
* (each copy's output, mean of its last 200 ps), the phase of ck and the delay of the data's kit inverters
tran 0.5p 1.6n 0 0.5p uic
linearize v(ck) v(d) v(vddc) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10)
let n = length(time)
let hw = time ge 1.4n
let vmid[0] = mean(v(vddc)*hw)/mean(hw)/2
let k = 2
foreach c 2 3 4 5 6 7 8 9 10
  let vth[k] = mean(v(fb$c)*hw)/mean(hw)
  let k = k + 1
end
let code_used[0] = 2
let best = 1e9
let k = 2
while k < 11
  let e = abs(vth[k] - vmid)
  if e < best
    let best = e
    let code_used[0] = k
  end
  let k = k + 1
end
let vth_used_mv[0] = 1000*(vth[code_used] - vmid)
let code_at_end[0] = (code_used eq 2) or (code_used eq 10)
let lv = vmid
let big = 1
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let w = v(ck)
let w0 = w[0,n-2]
let w1 = w[1,n-1]
let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
let m = (w0 lt lv) and (w1 ge lv) and (wt ge 1n)
let f1 = vecmin(wt*m + (1 - m)*big)
let ph_ck[0] = f1 - 250p*floor(f1/250p)
let w = v(d)
let w0 = w[0,n-2]
let w1 = w[1,n-1]
let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
let m = (w0 lt lv) and (w1 ge lv) and (wt ge 700p)
let f1 = vecmin(wt*m + (1 - m)*big)
let tinv[0] = f1 - 750p
let x = ph_ck - tinv - 62.5p
let tdat_v[0] = x - 125p*floor(x/125p)
let n0 = floor((2.6n - ph_ck)/250p) + 1
let j = 0
while j < 7
  let x = ph_ck - 42p + 12p*j - 9p - tinv - n0*0.6p
  let tdp_v[j] = x - 250p*floor(x/250p)
  let j = j + 1
end
let tp0 = tdp_v[0]
let tp1 = tdp_v[1]
let tp2 = tdp_v[2]
let tp3 = tdp_v[3]
let tp4 = tdp_v[4]
let tp5 = tdp_v[5]
let tp6 = tdp_v[6]
let cu = code_used
alterparam kcode = $&cu
alterparam tdat = $&tdat_v
alterparam tdp0 = $&tp0
alterparam tdp1 = $&tp1
alterparam tdp2 = $&tp2
alterparam tdp3 = $&tp3
alterparam tdp4 = $&tp4
alterparam tdp5 = $&tp5
alterparam tdp6 = $&tp6
* --- 3. the main run
reset
tran 0.5p 8.4n 0 0.5p uic
linearize v(rxcpad) v(ck) v(ckb) v(ck2) v(ck2b) v(ck2q) v(ck2qb) v(d) v(qa) v(qb) v(rxd0) v(rxd1) v(rxd2) v(rxd3) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pq0) v(pq1) v(pq2) v(pq3) v(pq4) v(pq5) v(pq6) v(xdma.m0) v(xdma.s0) v(xdma.m1) v(xdma.s1) v(xclk.xdiv.xa) v(xclk.xdiv.xb) vddc#branch vddd#branch vddl#branch
let lv = vmid
let big = 1
let ta = 2.6n
let tb = 7.6n
let n = length(time)
let dt = time[1] - time[0]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let iw = (time ge ta) and (time lt tb)
* --- 4. edge phases: 0 rxcpad, 1 ck, 2 ckb (250 ps), 3 ck2, 4 ck2b, 5 ck2q, 6 ck2qb (500 ps). For each signal the
* mean of its rising (falling) crossings over nn whole periods starting half a period before its first edge after
* ta, referred back to that first edge; miss counts edges missing or extra against nn.
let phr = 0*vector(7)
let phf = 0*vector(7)
let duty = 0*vector(7)
let miss = 0*vector(7)
let i = 0
foreach s rxcpad ck ckb ck2 ck2b ck2q ck2qb
  let per = 250p
  if i > 2
    let per = 500p
  end
  let nn = floor((tb - ta)/per + 0.5)
  let w = v($s)
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let wu = (w0 lt lv) and (w1 ge lv)
  let wd = (w0 ge lv) and (w1 lt lv)
  let m = wu and (wt ge ta)
  let f1 = vecmin(wt*m + (1 - m)*big)
  let ra = f1 - per/2
  let rb = ra + nn*per
  let m = wu and (wt ge ra) and (wt lt rb)
  let c = mean(m)*length(m)
  let phr[i] = mean(wt*m)*length(m)/(c + (c eq 0)) - (nn - 1)*per/2
  let miss[i] = abs(c - nn)
  let m = wd and (wt ge ta)
  let f1 = vecmin(wt*m + (1 - m)*big)
  let fa = f1 - per/2
  let m = wd and (wt ge fa) and (wt lt fa + nn*per)
  let c = mean(m)*length(m)
  let phf[i] = mean(wt*m)*length(m)/(c + (c eq 0)) - (nn - 1)*per/2
  let miss[i] = miss[i] + abs(c - nn)
  let hw = (time ge ra) and (time lt rb)
  let duty[i] = mean((w gt lv)*hw)/mean(hw)
  let i = i + 1
end
let ck_duty = duty[1]
let ckb_duty = duty[2]
let ck2_duty = duty[3]
let ck2q_duty = duty[5]
let x = phf[2] - phr[1]
let skew_rise_ps = 1e12*(x - 250p*floor(x/250p + 0.5))
let x = phr[2] - phf[1]
let skew_fall_ps = 1e12*(x - 250p*floor(x/250p + 0.5))
let a = abs(skew_rise_ps)
let b = abs(skew_fall_ps)
let skew_max_ps = (a gt b)*a + (a le b)*b
let x = phr[2] - phr[1]
let ck_ckb_spacing_err_ps = 1e12*(x - 250p*floor(x/250p)) - 125
let x = phr[1] - phr[0]
let ck_delay_ps = 1e12*(x - 250p*floor(x/250p))
let x = phr[5] - phr[3]
let y = x - 500p*floor(x/500p + 0.5)
let quad_err_ps = 1e12*(abs(y) - 125p)
let x = phf[4] - phr[3]
let a = abs(1e12*(x - 500p*floor(x/500p + 0.5)))
let x = phr[4] - phf[3]
let b = abs(1e12*(x - 500p*floor(x/500p + 0.5)))
let ck2_ck2b_skew_ps = (a gt b)*a + (a le b)*b
let x = phf[6] - phr[5]
let a = abs(1e12*(x - 500p*floor(x/500p + 0.5)))
let x = phr[6] - phf[5]
let b = abs(1e12*(x - 500p*floor(x/500p + 0.5)))
let ck2q_ck2qb_skew_ps = (a gt b)*a + (a le b)*b
let x = phr[3] - phf[1]
let div_delay_ps = 1e12*(x - 250p*floor(x/250p))
let x = phr[5] - phr[1]
let divq_delay_ps = 1e12*(x - 250p*floor(x/250p))
let clk_missing = miss[0] + miss[1] + miss[2]
let div_missing = miss[3] + miss[4] + miss[5] + miss[6]
* --- 5. clock-to-q of the real flops (every q crossing in the window, from the ck or ckb rise before it)
let ckr = phr[1]
let ckbr = phr[2]
let w = v(qa)
let w0 = w[0,n-2]
let w1 = w[1,n-1]
let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
let m = ((w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)) and (wt ge ta) and (wt lt tb)
let tq = wt - (ckr + 250p*floor((wt - ckr)/250p))
let c = mean(m)*length(m)
let tcq_ps = 1e12*mean(tq*m)*length(m)/(c + (c eq 0))
let tcq_max_ps = 1e12*vecmax(tq*m)
let q_edges = c
let w = v(qb)
let w0 = w[0,n-2]
let w1 = w[1,n-1]
let wt = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
let m = ((w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)) and (wt ge ta) and (wt lt tb)
let tq = wt - (ckbr + 250p*floor((wt - ckbr)/250p))
let c = mean(m)*length(m)
let tcqb_ps = 1e12*mean(tq*m)*length(m)/(c + (c eq 0))
let tcqb_max_ps = 1e12*vecmax(tq*m)
* --- 6. probes: per ck rise k of the window, the data edge offset e (d crossing within +-125 ps of the ck rise,
* minus the ck rise), clock-to-q (q crossing 1..160 ps after it; none if q kept its value) and which bit was taken
* (q at +200 ps against d at +100 ps: equal = the new bit, after the data edge)
let pe = 0*vector(140)
let pt = 0*vector(140)
let pn = 0*vector(140)
let pv = 0*vector(140)
let j = 0
foreach p 0 1 2 3 4 5 6
  let wdd = v(pd$p)
  let w0 = wdd[0,n-2]
  let w1 = wdd[1,n-1]
  let dtv = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let dm = (w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)
  let wq = v(pq$p)
  let w0 = wq[0,n-2]
  let w1 = wq[1,n-1]
  let qtv = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let qm = (w0 lt lv) and (w1 ge lv) or (w0 ge lv) and (w1 lt lv)
  let k = 0
  while k < 20
    let tc = ckr + k*250p
    let mm = dm and (dtv gt tc - 125p) and (dtv lt tc + 125p)
    let nde = mean(mm)*length(mm)
    let e = mean(dtv*mm)*length(mm)/(nde + (nde eq 0)) - tc
    let mq = qm and (qtv gt tc + 1p) and (qtv lt tc + 160p)
    let nq = mean(mq)*length(mq)
    let tqq = mean(qtv*mq)*length(mq)/(nq + (nq eq 0)) - tc
    let iq = floor((tc + 200p)/dt + 0.5)
    let idn = floor((tc + 100p)/dt + 0.5)
    let qv = wq[iq]
    let dv = wdd[idn]
    let ix = j*20 + k
    let pe[ix] = e
    let pt[ix] = tqq
    let pn[ix] = ((qv gt lv) eq (dv gt lv))
    let pv[ix] = (abs(nq - 1) lt 0.5) and (abs(nde - 1) lt 0.5)
    let k = k + 1
  end
  let j = j + 1
end
let lim = 1.1e-12*tcq_ps
let gn = pv and (pn gt 0.5) and (pt le lim)
let es = vecmax(pe*gn - (1 - gn)*big)
let go = pv and (pn lt 0.5) and (pt le lim)
let eh = vecmin(pe*go + (1 - go)*big)
* the same per data-edge direction (rising = the new bit is 1): the pseudo-differential pair sees d and db both
* high (rising d) or both low (falling d) for the local inverter's delay, so the two directions differ
let pr = 0*vector(140)
let j = 0
foreach p 0 1 2 3 4 5 6
  let wdd = v(pd$p)
  let k = 0
  while k < 20
    let idn = floor((ckr + k*250p + 100p)/dt + 0.5)
    let pr[j*20 + k] = wdd[idn] gt lv
    let k = k + 1
  end
  let j = j + 1
end
let gr = gn and (pr gt 0.5)
let setup_rise_ps = -1e12*vecmax(pe*gr - (1 - gr)*big)
let gr = go and (pr gt 0.5)
let hold_rise_ps = 1e12*vecmin(pe*gr + (1 - gr)*big)
let gr = gn and (pr lt 0.5)
let setup_fall_ps = -1e12*vecmax(pe*gr - (1 - gr)*big)
let gr = go and (pr lt 0.5)
let hold_fall_ps = 1e12*vecmin(pe*gr + (1 - gr)*big)
let setup_ps = -1e12*es
let hold_ps = 1e12*eh
let window_ps = setup_ps + hold_ps
let an = pn gt 0.5
let ao = pn lt 0.5
let lastnew = vecmax(pe*an - (1 - an)*big)
let firstold = vecmin(pe*ao + (1 - ao)*big)
let flip_ps = 0.5e12*(lastnew + firstold)
let x = an and (pe gt firstold)
let probe_inversions = mean(x)*length(x)
let probe_tcq_max_ps = 1e12*vecmax(pt*pv)
let probe_lo_ps = 1e12*vecmin(pe)
let probe_hi_ps = 1e12*vecmax(pe)
let probe_cycles = mean(pv)*length(pv)
* --- 7. the demuxes' bits: for each ck (ckb) rise of the window, the ck2 (ck2q) edge 30..280 ps after it; a
* rising edge loads rxd0 (rxd1), a falling one rxd2 (rxd3), read 300 ps after that edge, against d at the ck (ckb)
* rise; and d there against the PRBS7 bit sent (the bit whose window at d holds the rise)
let bits_checked = 0
let bit_errors = 0
let d_sent_errors = 0
let wdv = v(d)
foreach side 0 1
  if $side eq 0
    let w2 = v(ck2)
    let ra0 = v(rxd0)
    let ra1 = v(rxd2)
    let cr = ckr
  else
    let w2 = v(ck2q)
    let ra0 = v(rxd1)
    let ra1 = v(rxd3)
    let cr = ckbr
  end
  let w0 = w2[0,n-2]
  let w1 = w2[1,n-1]
  let w2t = t0 + (t1 - t0)*(lv - w0)/(w1 - w0 + (w1 eq w0))
  let w2u = (w0 lt lv) and (w1 ge lv)
  let w2a = w2u or (w0 ge lv) and (w1 lt lv)
  let k = 0
  while k < 20
    let tc = cr + k*250p
    let m2 = w2a and (w2t gt tc + 30p) and (w2t lt tc + 280p)
    let n2 = mean(m2)*length(m2)
    let t2 = mean(w2t*m2)*length(m2)/(n2 + (n2 eq 0))
    let isr = mean(w2u*m2)*length(m2)
    let is = floor((t2 + 300p)/dt + 0.5)
    let got = isr*(ra0[is] gt lv) + (1 - isr)*(ra1[is] gt lv)
    let id = floor(tc/dt + 0.5)
    let expb = wdv[id] gt lv
    let bi = floor((tc - tdat_v - tinv)/125p)
    let sent = prbs[bi]
    let bits_checked = bits_checked + 1
    let bit_errors = bit_errors + (got ne expb) + (abs(n2 - 1) gt 0.5)
    let d_sent_errors = d_sent_errors + (expb ne sent)
    let k = k + 1
  end
end
* --- 8. dynamic nodes in their hold phases (30 ps after the clock edge that closes them to the next edge)
let vd = 2*lv
let x = phf[3] - phr[3]
let h2 = x - 500p*floor(x/500p)
let x = time - phr[3]
let sr = x - 500p*floor(x/500p)
let hi2 = (sr gt 30p) and (sr lt h2) and iw
let x = time - phf[3]
let sf = x - 500p*floor(x/500p)
let lo2 = (sf gt 30p) and (sf lt 500p - h2) and iw
let x = phf[1] - phr[1]
let h1 = x - 250p*floor(x/250p)
let x = time - phr[1]
let sr = x - 250p*floor(x/250p)
let hi1 = (sr gt 30p) and (sr lt h1) and iw
let x = time - phf[1]
let sf = x - 250p*floor(x/250p)
let lo1 = (sf gt 30p) and (sf lt 250p - h1) and iw
let dn = 0*vector(6)
let w = v(xdma.m0)
let dn[0] = vecmax(hi2*((w lt lv)*w + (w ge lv)*(vd - w)))
let w = v(xdma.s1)
let dn[1] = vecmax(hi2*((w lt lv)*w + (w ge lv)*(vd - w)))
let w = v(xdma.s0)
let dn[2] = vecmax(lo2*((w lt lv)*w + (w ge lv)*(vd - w)))
let w = v(xdma.m1)
let dn[3] = vecmax(lo2*((w lt lv)*w + (w ge lv)*(vd - w)))
let w = v(xclk.xdiv.xa)
let dn[4] = vecmax(hi1*((w lt lv)*w + (w ge lv)*(vd - w)))
let w = v(xclk.xdiv.xb)
let dn[5] = vecmax(lo1*((w lt lv)*w + (w ge lv)*(vd - w)))
let dn = 1000*dn
let dyn_droop_mv = vecmax(dn)
* --- 9. supply currents over the window
let i_clock_ua = -1e6*mean(vddc#branch*iw)/mean(iw)
let i_bit_ua = -1e6*mean(vddd#branch*iw)/mean(iw)
let i_load_ua = -1e6*mean(vddl#branch*iw)/mean(iw)
let tdat_ps = 1e12*tdat_v
let tinv_ps = 1e12*tinv
echo "code_used = $&code_used"
echo "vth_used_mv = $&vth_used_mv"
echo "code_at_end = $&code_at_end"
echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_duty = $&ck_duty"
echo "ckb_duty = $&ckb_duty"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "ck_ckb_spacing_err_ps = $&ck_ckb_spacing_err_ps"
echo "ck2_duty = $&ck2_duty"
echo "ck2q_duty = $&ck2q_duty"
echo "quad_err_ps = $&quad_err_ps"
echo "ck2_ck2b_skew_ps = $&ck2_ck2b_skew_ps"
echo "ck2q_ck2qb_skew_ps = $&ck2q_ck2qb_skew_ps"
echo "div_delay_ps = $&div_delay_ps"
echo "divq_delay_ps = $&divq_delay_ps"
echo "clk_missing = $&clk_missing"
echo "div_missing = $&div_missing"
echo "tcq_ps = $&tcq_ps"
echo "tcq_max_ps = $&tcq_max_ps"
echo "tcqb_ps = $&tcqb_ps"
echo "tcqb_max_ps = $&tcqb_max_ps"
echo "q_edges = $&q_edges"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_ps = $&window_ps"
echo "setup_rise_ps = $&setup_rise_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_fall_ps = $&hold_fall_ps"
echo "flip_ps = $&flip_ps"
echo "probe_tcq_max_ps = $&probe_tcq_max_ps"
echo "probe_inversions = $&probe_inversions"
echo "probe_lo_ps = $&probe_lo_ps"
echo "probe_hi_ps = $&probe_hi_ps"
echo "probe_cycles = $&probe_cycles"
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&bit_errors"
echo "d_sent_errors = $&d_sent_errors"
echo "dyn_droop_mv = $&dyn_droop_mv"
echo "i_clock_ua = $&i_clock_ua"
echo "i_bit_ua = $&i_bit_ua"
echo "i_load_ua = $&i_load_ua"
echo "tdat_ps = $&tdat_ps"
echo "tinv_ps = $&tinv_ps"
print dn
let pe_ps = 1e12*pe
let pt_ps = 1e12*pt
print pe_ps pt_ps pn pv pr
.endc
.end
