* rx_amp DC bench (block_rx_amp): threshold of each trim code, steps, range, current and gain; alternatives
*
* Run by signoff sim (signoff/halswing.toml, bench block_rx_amp) at the corner it is given: its header supplies the
* models, temperature, vdd and the corner's res_scale, cap_scale and wire_scale, and the leaves' netlists (rx_amp and
* rx_restore as netlisted from xschem: transistors). No .measure is used, so no figure keeps a stale value.
*
* The slice's receive half as spice/rx_slice.sp and spice/halswing_slice.sp connect it:
*   xamp   the data rx_amp, its input from vin (set to each code's threshold, for the gain), on its own supply vdda;
*          then 0.554 fF of wire (ao), rx_restore and 0.924 fF (dr), spice/rx_slice.sp's wire loads. The matched
*          buffer rx_clkbuf that rx_restore drives in the slice is left out here: at DC its gates draw nothing, so it
*          changes no figure of this deck, and at the threshold (input = output) the cascade of amplifier, restore
*          and the buffer's inverters all near their switching points made the operating point fail to converge
*          at several codes (the gain read as nan). Bench block_rx_frontend runs the whole chain.
*   xrep   the clock replica's rx_amp on the same iref net (halswing_slice: iref biases both rx_amp instances, each
*          through its own diode, about 5 uA each; each rx_amp's bias generator sets its current from its half), its
*          input tied to its output: its operating point is its
*          switching threshold, the crossover of input and output on the DC transfer curve ("Ultra-Low Swing CMOS
*          Transceiver for 2.5-D Integrated Systems", Section 4); its rx_restore, 0.554 and 0.924 fF as in spice/rx_clock.sp.
*          Its supply vrep gives the amplifier's current at its threshold.
* The codes are static register bits: DC levels at 0 or vdd. Thermometer code k: c0..c(k-1) = 0, the rest = 1.
*
* Figures, code k = 0 .. 12 (one .op a code, no sweep):
*   vth_codeK_mv              threshold at code k minus vdd/2 (vmid_mv = vdd/2)
*   range_lo_mv, range_hi_mv  the same at codes 0 and 12: the trim range about the line's level
*   lsb_min_mv, lsb_max_mv    smallest and largest step between neighbouring codes (> 0: monotonic)
*   lsb_mid_mv                mean of the steps 5-6 and 6-7
*   code_at_mid, vth_mid_err_mv   the code nearest vdd/2 and its threshold minus vdd/2
*   idd_ua, idd_max_ua        the amplifier's current from its supply at its threshold, code 6 / the largest code
*                             (the whole cell: inverter, legs and bias generator; iref comes from the bench's vdd)
*   idd_codeK_ua              the same at each code k = 0 .. 12
*   idd_iref_half_ua, idd_iref_double_ua, vth6_iref_half_mv, vth6_iref_double_mv   code 6's current and threshold
*                             (minus vdd/2) with the bench's iref at 5 and at 20 uA in place of 10 (the current
*                             follows iref while the bias generator is in its range; the threshold should not)
*   gain_vv, gain_min_vv      |v(ao)/v(in)| of xamp at its threshold (.tf), code 6 / the lowest over the codes
*
* ALTERNATIVES (clearly not the design; each on its own nets, sharing only the rails and the code bits):
*   alt_self_*  the self-biased inverter that rx_amp was before its bias generator (main 10 n / 14 p fins, the legs
*          of that cut, a 1-fin diode at ib that only draws iref), input tied to output on its own supply, its own
*          5 uA into ib: alt_self_idd_codeK_ua (K = 0, 6, 12), alt_self_vth_codeK_mv (minus vdd/2). Its current is
*          its devices' own (at every corner), against which the design's currents are compared.
*   alt_f4_*, alt_f12_*  the mirrored footer that the design does not use: the earlier cut's devices with the sources
*          of all n devices (main nmos and the six n switches) on a node nf, and an nmos_lvt footer of 4 (f4) or 12
*          (f12) fins from nf to vss mirrored from the 1-fin ib diode; two such instances (input tied to output)
*          share an iref of 10 uA (irefalt), as xamp and xrep do. Printed: idd_ua (one instance, code 6), code0_mv
*          (code 0 minus vdd/2), nstep_min_mv / nstep_max_mv (steps over codes 0..6, the n legs' part), vth6_mv,
*          and shift2x_mv: code 6's threshold with irefalt doubled to 20 uA minus that at 10 uA.
*   alt_inv_lvt_*, alt_inv_rvt_*, alt_inv_slvt_*  a plain inverter of one 2-fin n and one 2-fin p device of each
*          flavour, input tied to output (vth_mv minus vdd/2, idd_ua) and an open-loop copy at that input (gain_vv).

* 10 Gohm from every node to ground (35 pA at vdd/2, against uA in every branch): without a shunt, code 2's operating
* point at ff failed after gmin stepping, source stepping and the transient op (/work/runs/rxref2/dc_ff, the second
* cut's replica loop); with 1 Tohm codes 0, 1, 3 and 4 failed there (dc_ff2); with 10 Gohm all 13 ran.
.option rshunt=1e10
.include ../../benches/lib/iref.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/refline.sp
.include ../../spice/rx_vref.sp
.param kcode=6 irefalt={iref_bench} irefd={iref_bench} dvrep=0 dvtx=0

vss vss 0 0
vddd vdd 0 {vdd}
vdda vdda 0 {vdd}
vrep vrep 0 {vdd+dvrep}
* the forwarded reference (benches/lib/refline.sp's bench_vref: the transmit die's vmid through the trace and the
* receive die's rx_vref); its second port is the transmit supply vtx, its own source, which stays put while the
* replica's supply vrep moves (dvrep) and moves alone for the threshold against vref (dvtx)
vtx vtx 0 {vdd+dvtx}
xvref vref vtx vss bench_vref
iref vdd ib {irefd}

* thermometer code k: ci = 0 for i < k, else vdd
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

* the data amplifier and its loads (spice/rx_slice.sp)
vin vin vss {vdd/2}
xamp vin ao c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vref vdda vss rx_amp
cwao ao vss {0.554f*cap_scale*wire_scale}
xres ao dr vdd vss rx_restore
cwdr dr vss {0.924f*cap_scale*wire_scale}

* the clock replica's amplifier on the same iref net, input tied to output (spice/rx_clock.sp's loads)
xrep fb fb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vref vrep vss rx_amp
cwfb fb vss {0.554f*cap_scale*wire_scale}
xrepr fb fbr vdd vss rx_restore
cwfbr fbr vss {0.924f*cap_scale*wire_scale}

* the supply's move at AC (as the model's block simulations measure it): two more data amplifiers at code 6, each on
* its own supply and iref (5 uA, half of the bench's), their input held at the code-6 threshold through 50 ohm and
* the bump's 150 fF and rxpad's wire; xsa with 1 V of AC on its supply, xsb with 1 V of AC on its input; the move of
* the threshold a volt of supply at f is |v(aosa)| / |v(aosb)|
vssa ssa 0 dc {vdd} ac 1
vssb ssb 0 dc {vdd} ac 0
vins ins 0 dc {vdd/2}
vinsb insb 0 dc {vdd/2} ac 1
rinsa ins ina {50*res_scale}
rinsb insb inb {50*res_scale}
cbsa ina vss {150f*cap_scale}
cbsb inb vss {150f*cap_scale}
cwsa ina vss {5.148f*cap_scale*wire_scale}
cwsb inb vss {5.148f*cap_scale*wire_scale}
vsc0 s0 vss 0
vsc1 s1 vss {vdd}
xsa ina aosa s0 s0 s0 s0 s0 s0 s1 s1 s1 s1 s1 s1 ibsa vref ssa vss rx_amp
xsb inb aosb s0 s0 s0 s0 s0 s0 s1 s1 s1 s1 s1 s1 ibsb vref ssb vss rx_amp
irsa ssa ibsa {iref_bench/2}
irsb ssb ibsb {iref_bench/2}
xrsa aosa rosa ssa vss rx_restore
xrsb aosb rosb ssb vss rx_restore
cwsao aosa vss {0.554f*cap_scale*wire_scale}
cwsbo aosb vss {0.554f*cap_scale*wire_scale}
cwsar rosa vss {0.924f*cap_scale*wire_scale}
cwsbr rosb vss {0.924f*cap_scale*wire_scale}

* ---- ALTERNATIVE (not the design): rx_amp with a mirrored footer under all n devices, nff fins ----
* Devices as in the earlier cut of blocks/rx_amp/rx_amp.sch (main 10 n / 14 p, its legs; no bias generator); only the n
* sources move from vss to nf.
.subckt alt_rx_amp_footer in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss nff=4
Na1 out in vdd vdd pmos_lvt l=20n nfin=14
Na2 out in nf vss nmos_lvt l=20n nfin=10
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
Na16 xn0 c0 nf vss nmos_lvt l=20n nfin=2
Na17 out in xn1 vss nmos_lvt l=20n nfin=3
Na18 xn1 c1 nf vss nmos_lvt l=20n nfin=2
Na19 out in xn2 vss nmos_lvt l=20n nfin=3
Na20 xn2 c2 nf vss nmos_lvt l=20n nfin=2
Na21 out in xn3 vss nmos_lvt l=20n nfin=2
Na22 xn3 c3 nf vss nmos_lvt l=20n nfin=1
Na23 out in xn4 vss nmos_lvt l=20n nfin=2
Na24 xn4 c4 nf vss nmos_lvt l=20n nfin=1
Na25 out in xn5 vss nmos_lvt l=20n nfin=1
Na26 xn5 c5 nf vss nmos_lvt l=20n nfin=1
Na27 ib ib vss vss nmos_lvt l=20n nfin=1
Nafoot nf ib vss vss nmos_lvt l=20n nfin={nff}
.ends alt_rx_amp_footer
ifa4 vdd ibf4 {irefalt}
vf4 vf4 0 {vdd}
xf4a f4a f4a c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ibf4 vf4 vss alt_rx_amp_footer nff=4
xf4b f4b f4b c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ibf4 vdd vss alt_rx_amp_footer nff=4
ifa12 vdd ibf12 {irefalt}
vf12 vf12 0 {vdd}
xf12a f12a f12a c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ibf12 vf12 vss alt_rx_amp_footer nff=12
xf12b f12b f12b c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ibf12 vdd vss alt_rx_amp_footer nff=12

* ---- ALTERNATIVE (not the design): the self-biased inverter before the bias generator ----
* The earlier cut's devices: main 10 n / 14 p, the legs as they were; its ib diode only draws its 5 uA.
.subckt alt_rx_amp_self in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss
Ns1 out in vdd vdd pmos_lvt l=20n nfin=14
Ns2 out in vss vss nmos_lvt l=20n nfin=10
Ns3 xp0 c6 vdd vdd pmos_lvt l=20n nfin=1
Ns4 out in xp0 vdd pmos_lvt l=20n nfin=1
Ns5 xp1 c7 vdd vdd pmos_lvt l=20n nfin=1
Ns6 out in xp1 vdd pmos_lvt l=20n nfin=2
Ns7 xp2 c8 vdd vdd pmos_lvt l=20n nfin=1
Ns8 out in xp2 vdd pmos_lvt l=20n nfin=2
Ns9 xp3 c9 vdd vdd pmos_lvt l=20n nfin=2
Ns10 out in xp3 vdd pmos_lvt l=20n nfin=3
Ns11 xp4 c10 vdd vdd pmos_lvt l=20n nfin=2
Ns12 out in xp4 vdd pmos_lvt l=20n nfin=3
Ns13 xp5 c11 vdd vdd pmos_lvt l=20n nfin=2
Ns14 out in xp5 vdd pmos_lvt l=20n nfin=4
Ns15 out in xn0 vss nmos_lvt l=20n nfin=4
Ns16 xn0 c0 vss vss nmos_lvt l=20n nfin=2
Ns17 out in xn1 vss nmos_lvt l=20n nfin=3
Ns18 xn1 c1 vss vss nmos_lvt l=20n nfin=2
Ns19 out in xn2 vss nmos_lvt l=20n nfin=3
Ns20 xn2 c2 vss vss nmos_lvt l=20n nfin=2
Ns21 out in xn3 vss nmos_lvt l=20n nfin=2
Ns22 xn3 c3 vss vss nmos_lvt l=20n nfin=1
Ns23 out in xn4 vss nmos_lvt l=20n nfin=2
Ns24 xn4 c4 vss vss nmos_lvt l=20n nfin=1
Ns25 out in xn5 vss nmos_lvt l=20n nfin=1
Ns26 xn5 c5 vss vss nmos_lvt l=20n nfin=1
Ns27 ib ib vss vss nmos_lvt l=20n nfin=1
.ends alt_rx_amp_self
ifs vdd ibs 5u
vself vself 0 {vdd}
xself fself fself c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ibs vself vss alt_rx_amp_self

* ---- ALTERNATIVE (not the design): 2+2-fin inverters of each flavour ----
* self-biased (input tied to output) on its own supply, and an open-loop copy whose input is set to that threshold
vsl svl 0 {vdd}
Nsl1 fl fl svl svl pmos_lvt l=20n nfin=2
Nsl2 fl fl vss vss nmos_lvt l=20n nfin=2
vsr svr 0 {vdd}
Nsr1 fr fr svr svr pmos_rvt l=20n nfin=2
Nsr2 fr fr vss vss nmos_rvt l=20n nfin=2
vsls svs 0 {vdd}
Nss1 fs fs svs svs pmos_slvt l=20n nfin=2
Nss2 fs fs vss vss nmos_slvt l=20n nfin=2
vgl gl vss {vdd/2}
Ngl1 ql gl vdd vdd pmos_lvt l=20n nfin=2
Ngl2 ql gl vss vss nmos_lvt l=20n nfin=2
vgr gr vss {vdd/2}
Ngr1 qr gr vdd vdd pmos_rvt l=20n nfin=2
Ngr2 qr gr vss vss nmos_rvt l=20n nfin=2
vgs gs vss {vdd/2}
Ngs1 qs gs vdd vdd pmos_slvt l=20n nfin=2
Ngs2 qs gs vss vss nmos_slvt l=20n nfin=2

.control
set num_threads=1
* results are kept in vectors of the const plot made before the first analysis (assigned by index)
let vth = 0*vector(13)
let idd = 0*vector(13)
let gain = 0*vector(13)
let f4 = 0*vector(13)
let f12 = 0*vector(13)
* alt: 0 f4 current, 1 f12 current, 2 f4 code 6 at 2x iref, 3 f12 the same, 4..6 lvt/rvt/slvt vth,
* 7..9 their currents, 10..12 their gains
let alt = 0*vector(13)
let vmid = 0*vector(1)
let selfv = 0*vector(13)
let selfi = 0*vector(13)
* the design's code-6 current and threshold at iref 5 and 20 uA: 0 current, 1 threshold at 5 uA, 2 and 3 at 20 uA
let ir = 0*vector(4)
* code 6 against the replica's supply and against vref: 0, 1 threshold and vref at vrep - 20 / + 20 mV; 2..5 the
* same at vtx - 40 / + 40 mV (vref - 20 / + 20 mV)
let sv = 0*vector(8)
let k = 0
while k < 13
  alterparam kcode = $&k
  reset
  op
  let vth[k] = v(fb)
  let idd[k] = -i(vrep)
  let f4[k] = v(f4a)
  let f12[k] = v(f12a)
  let selfv[k] = v(fself)
  let selfi[k] = -i(vself)
  if k eq 6
    let alt[0] = -i(vf4)
    let alt[1] = -i(vf12)
    let alt[4] = v(fl)
    let alt[5] = v(fr)
    let alt[6] = v(fs)
    let alt[7] = -i(vsl)
    let alt[8] = -i(vsr)
    let alt[9] = -i(vsls)
  end
  let vmid[0] = v(vref)
  let vt = v(fb)
  alter vin dc = $&vt
  tf v(ao) vin
  let gain[k] = abs(transfer_function)
  let k = k + 1
end
* ALTERNATIVES: code 6 with the footers' iref doubled
alterparam kcode = 6
alterparam irefalt = 2*iref_bench
reset
op
let alt[2] = v(f4a)
let alt[3] = v(f12a)
alterparam irefalt = iref_bench
* the design with the bench's iref halved and doubled (code 6)
alterparam irefd = iref_bench/2
reset
op
let ir[0] = -i(vrep)
let ir[1] = v(fb)
alterparam irefd = 2*iref_bench
reset
op
let ir[2] = -i(vrep)
let ir[3] = v(fb)
alterparam irefd = iref_bench
* code 6 against the replica's own supply (vref held: vtx stays) and against vref (vtx moved)
alterparam dvrep = -0.02
reset
op
let sv[0] = v(fb)
alterparam dvrep = 0.02
reset
op
let sv[1] = v(fb)
alterparam dvrep = 0
alterparam dvtx = -0.04
reset
op
let sv[2] = v(fb)
let sv[3] = v(vref)
alterparam dvtx = 0.04
reset
op
let sv[4] = v(fb)
let sv[5] = v(vref)
alterparam dvtx = 0
reset
op
let th6 = v(fb)
alter vins dc = $&th6
alter vinsb dc = $&th6
ac lin 991 10e6 1e9
let hs = mag(v(aosa))/mag(v(aosb))
let sv[6] = sqrt(mean(hs*hs))
let sv[7] = hs[90]
setplot const
* the flavours' open-loop copies at their thresholds
let vt = alt[4]
alter vgl dc = $&vt
let vt = alt[5]
alter vgr dc = $&vt
let vt = alt[6]
alter vgs dc = $&vt
tf v(ql) vgl
let alt[10] = abs(transfer_function)
tf v(qr) vgr
let alt[11] = abs(transfer_function)
tf v(qs) vgs
let alt[12] = abs(transfer_function)
setplot const
let vmid_mv = 1000*vmid
let vth_code0_mv = 1000*(vth[0] - vmid)
let vth_code1_mv = 1000*(vth[1] - vmid)
let vth_code2_mv = 1000*(vth[2] - vmid)
let vth_code3_mv = 1000*(vth[3] - vmid)
let vth_code4_mv = 1000*(vth[4] - vmid)
let vth_code5_mv = 1000*(vth[5] - vmid)
let vth_code6_mv = 1000*(vth[6] - vmid)
let vth_code7_mv = 1000*(vth[7] - vmid)
let vth_code8_mv = 1000*(vth[8] - vmid)
let vth_code9_mv = 1000*(vth[9] - vmid)
let vth_code10_mv = 1000*(vth[10] - vmid)
let vth_code11_mv = 1000*(vth[11] - vmid)
let vth_code12_mv = 1000*(vth[12] - vmid)
print vmid_mv vth_code0_mv vth_code1_mv vth_code2_mv vth_code3_mv vth_code4_mv vth_code5_mv vth_code6_mv
print vth_code7_mv vth_code8_mv vth_code9_mv vth_code10_mv vth_code11_mv vth_code12_mv
let lsb = 1000*(vth[1,12] - vth[0,11])
let lsb_min_mv = vecmin(lsb)
let lsb_max_mv = vecmax(lsb)
let lsb_mid_mv = (lsb[5] + lsb[6])/2
let range_lo_mv = vth_code0_mv
let range_hi_mv = vth_code12_mv
let code_at_mid = 0
let best = 1e9
let k = 0
while k < 13
  let e = abs(vth[k] - vmid)
  if e < best
    let best = e
    let code_at_mid = k
  end
  let k = k + 1
end
let vth_mid_err_mv = 1000*(vth[code_at_mid] - vmid)
let idd_ua = 1e6*idd[6]
let idd_max_ua = 1e6*vecmax(idd)
let idd_code0_ua = 1e6*idd[0]
let idd_code1_ua = 1e6*idd[1]
let idd_code2_ua = 1e6*idd[2]
let idd_code3_ua = 1e6*idd[3]
let idd_code4_ua = 1e6*idd[4]
let idd_code5_ua = 1e6*idd[5]
let idd_code6_ua = 1e6*idd[6]
let idd_code7_ua = 1e6*idd[7]
let idd_code8_ua = 1e6*idd[8]
let idd_code9_ua = 1e6*idd[9]
let idd_code10_ua = 1e6*idd[10]
let idd_code11_ua = 1e6*idd[11]
let idd_code12_ua = 1e6*idd[12]
print idd_code0_ua idd_code1_ua idd_code2_ua idd_code3_ua idd_code4_ua idd_code5_ua idd_code6_ua
print idd_code7_ua idd_code8_ua idd_code9_ua idd_code10_ua idd_code11_ua idd_code12_ua
let idd_iref_half_ua = 1e6*ir[0]
let vth6_iref_half_mv = 1000*(ir[1] - vmid)
let idd_iref_double_ua = 1e6*ir[2]
let vth6_iref_double_mv = 1000*(ir[3] - vmid)
print idd_iref_half_ua vth6_iref_half_mv idd_iref_double_ua vth6_iref_double_mv
let alt_self_idd_code0_ua = 1e6*selfi[0]
let alt_self_idd_code6_ua = 1e6*selfi[6]
let alt_self_idd_code12_ua = 1e6*selfi[12]
let alt_self_vth_code0_mv = 1000*(selfv[0] - vmid)
let alt_self_vth_code6_mv = 1000*(selfv[6] - vmid)
let alt_self_vth_code12_mv = 1000*(selfv[12] - vmid)
print alt_self_idd_code0_ua alt_self_idd_code6_ua alt_self_idd_code12_ua alt_self_vth_code0_mv alt_self_vth_code6_mv alt_self_vth_code12_mv
let gain_vv = gain[6]
let gain_min_vv = vecmin(gain)
print range_lo_mv range_hi_mv lsb_min_mv lsb_max_mv lsb_mid_mv code_at_mid vth_mid_err_mv
print idd_ua idd_max_ua gain_vv gain_min_vv
let dvth_dvdd_mv_per_mv = (sv[1] - sv[0])/0.04
let dvth_dvref = (sv[4] - sv[2])/(sv[5] - sv[3])
let dvth_dvdd_ac_rms = sv[6]
let dvth_dvdd_ac_100mhz = sv[7]
print dvth_dvdd_mv_per_mv dvth_dvref dvth_dvdd_ac_rms dvth_dvdd_ac_100mhz
* ALTERNATIVES
let f4s = 1000*(f4[1,6] - f4[0,5])
let f12s = 1000*(f12[1,6] - f12[0,5])
let alt_f4_idd_ua = 1e6*alt[0]
let alt_f4_code0_mv = 1000*(f4[0] - vmid)
let alt_f4_vth6_mv = 1000*(f4[6] - vmid)
let alt_f4_nstep_min_mv = vecmin(f4s)
let alt_f4_nstep_max_mv = vecmax(f4s)
let alt_f4_shift2x_mv = 1000*(alt[2] - f4[6])
let alt_f12_idd_ua = 1e6*alt[1]
let alt_f12_code0_mv = 1000*(f12[0] - vmid)
let alt_f12_vth6_mv = 1000*(f12[6] - vmid)
let alt_f12_nstep_min_mv = vecmin(f12s)
let alt_f12_nstep_max_mv = vecmax(f12s)
let alt_f12_shift2x_mv = 1000*(alt[3] - f12[6])
print alt_f4_idd_ua alt_f4_code0_mv alt_f4_vth6_mv alt_f4_nstep_min_mv alt_f4_nstep_max_mv alt_f4_shift2x_mv
print alt_f12_idd_ua alt_f12_code0_mv alt_f12_vth6_mv alt_f12_nstep_min_mv alt_f12_nstep_max_mv alt_f12_shift2x_mv
let alt_inv_lvt_vth_mv = 1000*(alt[4] - vmid)
let alt_inv_rvt_vth_mv = 1000*(alt[5] - vmid)
let alt_inv_slvt_vth_mv = 1000*(alt[6] - vmid)
let alt_inv_lvt_idd_ua = 1e6*alt[7]
let alt_inv_rvt_idd_ua = 1e6*alt[8]
let alt_inv_slvt_idd_ua = 1e6*alt[9]
let alt_inv_lvt_gain_vv = alt[10]
let alt_inv_rvt_gain_vv = alt[11]
let alt_inv_slvt_gain_vv = alt[12]
print alt_inv_lvt_vth_mv alt_inv_lvt_idd_ua alt_inv_lvt_gain_vv
print alt_inv_rvt_vth_mv alt_inv_rvt_idd_ua alt_inv_rvt_gain_vv
print alt_inv_slvt_vth_mv alt_inv_slvt_idd_ua alt_inv_slvt_gain_vv
.endc
.end
