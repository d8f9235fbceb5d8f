* block_tx_rstring_shared: one tx_rstring shared by a group, loaded by the group's nine keepers (eight data lines
* and the forwarded clock's), each in its own tx_driver (tx_pulse, tx_drive, tx_keeper, spice/tx_driver.sp) on its own
* line. Transistors: the leaves' schematic netlists, which signoff supplies at the corner it is given, with the kit
* inverters' own netlists (ports VSS VDD A Y). Needs build/channel/channel.spice.
* The group (the floorplan's, docs/floorplan.md "Bumps and the group"): nine columns on a 20 um pitch, the clock's in
* the middle (column 4) with the string beside its driver, four data columns either side. The taps reach the nine
* keepers on a spine along the group, 80 um of M6 each way from the string: 20 um segments of 0.2372 kohm
* (0.011862 kohm/um) and 3.523 fF (0.176146 fF/um; the OpenROAD flow's asap7 platform, setRC.tcl, set_layer_rc
* M6), with the 8 um M2 drop to each keeper (1.476 fF, as spice/tx_slice.sp) at each column; the segments'
* resistance and capacitance scale with wire_scale. The drops' own 0.37 kohm (one keeper's current each) is left
* out, as the levels leave out every wire's resistance.
* The lines: every driver is fed as the lane feeds its neighbours (halswing/lane.py): a kit inverter (INVx4) on the
* bench supply from a PWL with 15 ps edges into tx_driver's input a, all nine at the one code, enref low from a kit
* inverter (INVx1) for the group. The nine pads on three copies of the 2 mm channel (build/channel/channel.spice,
* three coupled lines each): columns 3m, 3m+1, 3m+2 are lines a, d, b of channel m, so the clock's line (column 4)
* is the middle channel's d. Each line has a bump at each end (150 fF) and at its far end a receiver's load of
* 8 fF (halswing/deck.py's NEIGHBOUR_RX_C, as the lane loads its neighbours).
* The bits (benches/stim/tx_rstring_shared_lines.sp): every line 127 bits of PRBS7 of its own phase (line j the
* sequence from all ones shifted by 14*j bits), then 64 ones and 64 zeros on all nine at once, and a one; 8 Gb/s,
* bit n at the inverters' outputs from 500 ps + n*125 ps. With dyn = 0 every input holds abit.
* Per code k (0, 12, 6; suffix _cK): an operating point with every input static at a = 1 (the taps' static levels,
* which the keepers hardly load: their pads have no other DC path), then the transient. A tap "gives" the current
* of the resistor above it minus that of the resistor below it (the nine keepers' and the wires' sum): vhi R1 - R2,
* vlo R3 - R4 on the keepers' string, vmid R5 - R6 on its own divider; the string's current is R1's plus R5's. Printed, as name = number:
*   static_hi_mv_cK, static_mid_mv_cK, static_lo_mv_cK   the static taps at the string, mV
*   static_string_ua_cK                                  the string's current, static
* and, from each bit's means (bits 0..254) in three cases: prbs (bits 0..126, every line toggling on its own
* phase), ones (127..190, every line in a run of ones), zeros (191..254, every line in a run of zeros):
*   dev_T_C_mv_cK      T = hi, mid, lo: the largest move of the tap at the string from its static level, signed
*                      (the bit mean farthest from it), case C
*   devfar_T_C_mv_cK   the same at the spine's far ends (columns 0 and 8, the larger)
*   ik_T_C_ua_cK       the largest bit-mean current that tap T gives, signed, case C
*   string_ua_cK       the string's mean current over bits 0..254
* and for vmid, the group's forwarded reference (the receivers decide against it):
*   vmid_worst_mv_cK, vmidfar_worst_mv_cK   vmid's largest move over the three cases, signed, at the string and at
*                                           the spine's far ends (the larger of columns 0 and 8)
*   vmid_span_mv_cK, vmidfar_span_mv_cK     the span of vmid's bit means over bits 0..254 (highest less lowest; at
*                                           the far ends each column's move from its own static level, both columns)
* (ngspice's meas also prints each measure it takes under its own name.)
.include ../../spice/tx_driver.sp
.include ../../benches/lib/line_scales.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice
.param dyn=1 abit=1 code=0
.param ahi={vdd*(dyn+(1-dyn)*(1-abit))} alo={vdd*(1-dyn)*(1-abit)}

* supplies: vddd feeds the group's string and its nine drivers, vbench the bench's kit inverters
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
* thermometer code k = {code} for all nine drivers: c0..c(k-1) = 0, the rest = vdd (the register block's static outputs)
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
* enref low for the group, from a kit inverter; its wire along the group as the spine's (160 um of M6)
Venin enref_in 0 {vdd}
Xen 0 vbench enref_in enref INVx1_ASAP7_75t_R
Cwen enref 0 {28.18f*cap_scale*wire_scale}

* the nine lines' inputs: PWLs (the complement of each line's bits) into kit inverters
.include ../../benches/stim/tx_rstring_shared_lines.sp
Xa0 0 vbench l0_in a0 INVx4_ASAP7_75t_R
Xa1 0 vbench l1_in a1 INVx4_ASAP7_75t_R
Xa2 0 vbench l2_in a2 INVx4_ASAP7_75t_R
Xa3 0 vbench l3_in a3 INVx4_ASAP7_75t_R
Xa4 0 vbench l4_in a4 INVx4_ASAP7_75t_R
Xa5 0 vbench l5_in a5 INVx4_ASAP7_75t_R
Xa6 0 vbench l6_in a6 INVx4_ASAP7_75t_R
Xa7 0 vbench l7_in a7 INVx4_ASAP7_75t_R
Xa8 0 vbench l8_in a8 INVx4_ASAP7_75t_R

* the group's nine drivers, each keeper on its column's taps (column 4: the clock's replica driver)
Xdrv0 a0 p0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi0 mid0 lo0 vddd 0 tx_driver
Xdrv1 a1 p1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi1 mid1 lo1 vddd 0 tx_driver
Xdrv2 a2 p2 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi2 mid2 lo2 vddd 0 tx_driver
Xdrv3 a3 p3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi3 mid3 lo3 vddd 0 tx_driver
Xdrv4 a4 p4 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref vhi vmid vlo vddd 0 tx_driver
Xdrv5 a5 p5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi5 mid5 lo5 vddd 0 tx_driver
Xdrv6 a6 p6 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi6 mid6 lo6 vddd 0 tx_driver
Xdrv7 a7 p7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi7 mid7 lo7 vddd 0 tx_driver
Xdrv8 a8 p8 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref hi8 mid8 lo8 vddd 0 tx_driver

* the string, in column 4
Xstr vhi vmid vlo vddd 0 tx_rstring

* the taps' spine: 20 um M6 segments between columns (0.2372 kohm, 3.523 fF at each column) and each column's 8 um M2
* drop to its keeper (1.476 fF): 4.999 fF at each column's node
Rshi0 hi0 hi1 {237.2*wire_scale}
Rshi1 hi1 hi2 {237.2*wire_scale}
Rshi2 hi2 hi3 {237.2*wire_scale}
Rshi3 hi3 vhi {237.2*wire_scale}
Rshi5 vhi hi5 {237.2*wire_scale}
Rshi6 hi5 hi6 {237.2*wire_scale}
Rshi7 hi6 hi7 {237.2*wire_scale}
Rshi8 hi7 hi8 {237.2*wire_scale}
Rsmid0 mid0 mid1 {237.2*wire_scale}
Rsmid1 mid1 mid2 {237.2*wire_scale}
Rsmid2 mid2 mid3 {237.2*wire_scale}
Rsmid3 mid3 vmid {237.2*wire_scale}
Rsmid5 vmid mid5 {237.2*wire_scale}
Rsmid6 mid5 mid6 {237.2*wire_scale}
Rsmid7 mid6 mid7 {237.2*wire_scale}
Rsmid8 mid7 mid8 {237.2*wire_scale}
Rslo0 lo0 lo1 {237.2*wire_scale}
Rslo1 lo1 lo2 {237.2*wire_scale}
Rslo2 lo2 lo3 {237.2*wire_scale}
Rslo3 lo3 vlo {237.2*wire_scale}
Rslo5 vlo lo5 {237.2*wire_scale}
Rslo6 lo5 lo6 {237.2*wire_scale}
Rslo7 lo6 lo7 {237.2*wire_scale}
Rslo8 lo7 lo8 {237.2*wire_scale}
Cshi0 hi0 0 {4.999f*cap_scale*wire_scale}
Cshi1 hi1 0 {4.999f*cap_scale*wire_scale}
Cshi2 hi2 0 {4.999f*cap_scale*wire_scale}
Cshi3 hi3 0 {4.999f*cap_scale*wire_scale}
Cshi4 vhi 0 {4.999f*cap_scale*wire_scale}
Cshi5 hi5 0 {4.999f*cap_scale*wire_scale}
Cshi6 hi6 0 {4.999f*cap_scale*wire_scale}
Cshi7 hi7 0 {4.999f*cap_scale*wire_scale}
Cshi8 hi8 0 {4.999f*cap_scale*wire_scale}
Csmid0 mid0 0 {4.999f*cap_scale*wire_scale}
Csmid1 mid1 0 {4.999f*cap_scale*wire_scale}
Csmid2 mid2 0 {4.999f*cap_scale*wire_scale}
Csmid3 mid3 0 {4.999f*cap_scale*wire_scale}
Csmid4 vmid 0 {4.999f*cap_scale*wire_scale}
Csmid5 mid5 0 {4.999f*cap_scale*wire_scale}
Csmid6 mid6 0 {4.999f*cap_scale*wire_scale}
Csmid7 mid7 0 {4.999f*cap_scale*wire_scale}
Csmid8 mid8 0 {4.999f*cap_scale*wire_scale}
Cslo0 lo0 0 {4.999f*cap_scale*wire_scale}
Cslo1 lo1 0 {4.999f*cap_scale*wire_scale}
Cslo2 lo2 0 {4.999f*cap_scale*wire_scale}
Cslo3 lo3 0 {4.999f*cap_scale*wire_scale}
Cslo4 vlo 0 {4.999f*cap_scale*wire_scale}
Cslo5 lo5 0 {4.999f*cap_scale*wire_scale}
Cslo6 lo6 0 {4.999f*cap_scale*wire_scale}
Cslo7 lo7 0 {4.999f*cap_scale*wire_scale}
Cslo8 lo8 0 {4.999f*cap_scale*wire_scale}

* the lines: bump, the 2 mm channel (lines a, d, b = columns 3m, 3m+1, 3m+2), bump, a receiver's 8 fF
Xch0 p1 f1 p0 f0 p2 f2 0 hs_channel
Xch1 p4 f4 p3 f3 p5 f5 0 hs_channel
Xch2 p7 f7 p6 f6 p8 f8 0 hs_channel
Xbt0 p0 0 hs_bump
Xbt1 p1 0 hs_bump
Xbt2 p2 0 hs_bump
Xbt3 p3 0 hs_bump
Xbt4 p4 0 hs_bump
Xbt5 p5 0 hs_bump
Xbt6 p6 0 hs_bump
Xbt7 p7 0 hs_bump
Xbt8 p8 0 hs_bump
Xbr0 f0 0 hs_bump
Xbr1 f1 0 hs_bump
Xbr2 f2 0 hs_bump
Xbr3 f3 0 hs_bump
Xbr4 f4 0 hs_bump
Xbr5 f5 0 hs_bump
Xbr6 f6 0 hs_bump
Xbr7 f7 0 hs_bump
Xbr8 f8 0 hs_bump
Crx0 f0 0 {8f*cap_scale}
Crx1 f1 0 {8f*cap_scale}
Crx2 f2 0 {8f*cap_scale}
Crx3 f3 0 {8f*cap_scale}
Crx4 f4 0 {8f*cap_scale}
Crx5 f5 0 {8f*cap_scale}
Crx6 f6 0 {8f*cap_scale}
Crx7 f7 0 {8f*cap_scale}
Crx8 f8 0 {8f*cap_scale}

.control
set num_threads=1
foreach k 0 12 6
  * the static taps at code k, every input at a = 1
  alterparam dyn=0
  alterparam abit=1
  alterparam code=$k
  reset
  op
  let vr = v(vhi)
  set shi = "$&vr"
  let vr = v(vmid)
  set smid = "$&vr"
  let vr = v(vlo)
  set slo = "$&vr"
  let vr = v(hi0)
  set shi0 = "$&vr"
  let vr = v(mid0)
  set smid0 = "$&vr"
  let vr = v(lo0)
  set slo0 = "$&vr"
  let vr = v(hi8)
  set shi8 = "$&vr"
  let vr = v(mid8)
  set smid8 = "$&vr"
  let vr = v(lo8)
  set slo8 = "$&vr"
  let pr = v(vhi) * 1e3
  echo "static_hi_mv_c$k = $&pr"
  let pr = v(vmid) * 1e3
  echo "static_mid_mv_c$k = $&pr"
  let pr = v(vlo) * 1e3
  echo "static_lo_mv_c$k = $&pr"
  let pr = (@r.xstr.r1[i] + @r.xstr.r5[i]) * 1e6
  echo "static_string_ua_c$k = $&pr"
  * the transient
  alterparam dyn=1
  reset
  save v(vhi) v(vmid) v(vlo) v(hi0) v(mid0) v(lo0) v(hi8) v(mid8) v(lo8) @r.xstr.r1[i] @r.xstr.r2[i] @r.xstr.r3[i] @r.xstr.r4[i] @r.xstr.r5[i] @r.xstr.r6[i]
  tran 0.5p 32500p 0 1p
  let ihi = @r.xstr.r1[i] - @r.xstr.r2[i]
  let imid = @r.xstr.r5[i] - @r.xstr.r6[i]
  let ilo = @r.xstr.r3[i] - @r.xstr.r4[i]
  * worst of each case (index 0 prbs, 1 ones, 2 zeros), signed: d* at the string, f* at the far ends, i* currents
  let dh = vector(3) * 0
  let dm = vector(3) * 0
  let dl = vector(3) * 0
  let fh = vector(3) * 0
  let fm = vector(3) * 0
  let fl = vector(3) * 0
  let ih = vector(3) * 0
  let im = vector(3) * 0
  let il = vector(3) * 0
  * vmid's bit means over bits 0..254: highest and lowest at the string (mx, mn) and at the far ends (fx, fn)
  let mx = -1
  let mn = 2
  let fx = -1
  let fn = 2
  let n = 0
  while n < 255
    let c = 0
    if n > 126
      let c = 1
    end
    if n > 190
      let c = 2
    end
    let t0 = 500e-12 + n * 125e-12
    let t1 = t0 + 125e-12
    meas tran mh avg v(vhi) from=$&t0 to=$&t1 > /dev/null
    meas tran mm avg v(vmid) from=$&t0 to=$&t1 > /dev/null
    meas tran ml avg v(vlo) from=$&t0 to=$&t1 > /dev/null
    meas tran mh0 avg v(hi0) from=$&t0 to=$&t1 > /dev/null
    meas tran mm0 avg v(mid0) from=$&t0 to=$&t1 > /dev/null
    meas tran ml0 avg v(lo0) from=$&t0 to=$&t1 > /dev/null
    meas tran mh8 avg v(hi8) from=$&t0 to=$&t1 > /dev/null
    meas tran mm8 avg v(mid8) from=$&t0 to=$&t1 > /dev/null
    meas tran ml8 avg v(lo8) from=$&t0 to=$&t1 > /dev/null
    meas tran qh avg ihi from=$&t0 to=$&t1 > /dev/null
    meas tran qm avg imid from=$&t0 to=$&t1 > /dev/null
    meas tran ql avg ilo from=$&t0 to=$&t1 > /dev/null
    let x = mh - $shi
    if abs(x) > abs(dh[c])
      let dh[c] = x
    end
    let x = mm - $smid
    if abs(x) > abs(dm[c])
      let dm[c] = x
    end
    let x = ml - $slo
    if abs(x) > abs(dl[c])
      let dl[c] = x
    end
    let x = mh0 - $shi0
    let y = mh8 - $shi8
    if abs(y) > abs(x)
      let x = y
    end
    if abs(x) > abs(fh[c])
      let fh[c] = x
    end
    let x = mm0 - $smid0
    let y = mm8 - $smid8
    if abs(y) > abs(x)
      let x = y
    end
    if abs(x) > abs(fm[c])
      let fm[c] = x
    end
    let x = ml0 - $slo0
    let y = ml8 - $slo8
    if abs(y) > abs(x)
      let x = y
    end
    if abs(x) > abs(fl[c])
      let fl[c] = x
    end
    if abs(qh) > abs(ih[c])
      let ih[c] = qh
    end
    if abs(qm) > abs(im[c])
      let im[c] = qm
    end
    if abs(ql) > abs(il[c])
      let il[c] = ql
    end
    if mm > mx
      let mx = mm
    end
    if mm < mn
      let mn = mm
    end
    if mm0 - $smid0 > fx
      let fx = mm0 - $smid0
    end
    if mm0 - $smid0 < fn
      let fn = mm0 - $smid0
    end
    if mm8 - $smid8 > fx
      let fx = mm8 - $smid8
    end
    if mm8 - $smid8 < fn
      let fn = mm8 - $smid8
    end
    let n = n + 1
  end
  let dh = dh * 1e3
  let dm = dm * 1e3
  let dl = dl * 1e3
  let fh = fh * 1e3
  let fm = fm * 1e3
  let fl = fl * 1e3
  let ih = ih * 1e6
  let im = im * 1e6
  let il = il * 1e6
  let pr = dh[0]
  echo "dev_hi_prbs_mv_c$k = $&pr"
  let pr = dm[0]
  echo "dev_mid_prbs_mv_c$k = $&pr"
  let pr = dl[0]
  echo "dev_lo_prbs_mv_c$k = $&pr"
  let pr = fh[0]
  echo "devfar_hi_prbs_mv_c$k = $&pr"
  let pr = fm[0]
  echo "devfar_mid_prbs_mv_c$k = $&pr"
  let pr = fl[0]
  echo "devfar_lo_prbs_mv_c$k = $&pr"
  let pr = ih[0]
  echo "ik_hi_prbs_ua_c$k = $&pr"
  let pr = im[0]
  echo "ik_mid_prbs_ua_c$k = $&pr"
  let pr = il[0]
  echo "ik_lo_prbs_ua_c$k = $&pr"
  let pr = dh[1]
  echo "dev_hi_ones_mv_c$k = $&pr"
  let pr = dm[1]
  echo "dev_mid_ones_mv_c$k = $&pr"
  let pr = dl[1]
  echo "dev_lo_ones_mv_c$k = $&pr"
  let pr = fh[1]
  echo "devfar_hi_ones_mv_c$k = $&pr"
  let pr = fm[1]
  echo "devfar_mid_ones_mv_c$k = $&pr"
  let pr = fl[1]
  echo "devfar_lo_ones_mv_c$k = $&pr"
  let pr = ih[1]
  echo "ik_hi_ones_ua_c$k = $&pr"
  let pr = im[1]
  echo "ik_mid_ones_ua_c$k = $&pr"
  let pr = il[1]
  echo "ik_lo_ones_ua_c$k = $&pr"
  let pr = dh[2]
  echo "dev_hi_zeros_mv_c$k = $&pr"
  let pr = dm[2]
  echo "dev_mid_zeros_mv_c$k = $&pr"
  let pr = dl[2]
  echo "dev_lo_zeros_mv_c$k = $&pr"
  let pr = fh[2]
  echo "devfar_hi_zeros_mv_c$k = $&pr"
  let pr = fm[2]
  echo "devfar_mid_zeros_mv_c$k = $&pr"
  let pr = fl[2]
  echo "devfar_lo_zeros_mv_c$k = $&pr"
  let pr = ih[2]
  echo "ik_hi_zeros_ua_c$k = $&pr"
  let pr = im[2]
  echo "ik_mid_zeros_ua_c$k = $&pr"
  let pr = il[2]
  echo "ik_lo_zeros_ua_c$k = $&pr"
  * vmid, the group's forwarded reference: its worst move over the three cases at the string and at the far ends
  * (signed), and the span of its bit means over the whole pattern (highest less lowest: its move with the pattern)
  let pr = dm[0]
  if abs(dm[1]) > abs(pr)
    let pr = dm[1]
  end
  if abs(dm[2]) > abs(pr)
    let pr = dm[2]
  end
  echo "vmid_worst_mv_c$k = $&pr"
  let pr = fm[0]
  if abs(fm[1]) > abs(pr)
    let pr = fm[1]
  end
  if abs(fm[2]) > abs(pr)
    let pr = fm[2]
  end
  echo "vmidfar_worst_mv_c$k = $&pr"
  let pr = (mx - mn) * 1e3
  echo "vmid_span_mv_c$k = $&pr"
  let pr = (fx - fn) * 1e3
  echo "vmidfar_span_mv_c$k = $&pr"
  let istr_v = @r.xstr.r1[i] + @r.xstr.r5[i]
  meas tran istr avg istr_v from=500p to=32375p > /dev/null
  let pr = istr * 1e6
  echo "string_ua_c$k = $&pr"
end
.endc
.end
