* rx_amp DC bench: switching threshold for each trim code 0..12, the amplifier's current and gain there
*
* What it measures, per thermometer code k (c0..c(k-1) = 0, the rest 1; code 0 = all six n legs on, code 12 =
* all six p legs on):
*   vth_codeK_mv   the switching threshold, defined as in "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated
*                  Systems", Section 4: the crossover of input and output on the DC transfer curve. It is read
*                  as the operating point of an rx_amp whose input is tied to its output (xfb), one .op a code.
* and then, as figures for the specification's trim rows:
*   range_lo_mv / range_hi_mv  threshold at code 0 / code 12 minus vdd/2 (the trim range about the line level)
*   vth_min_mv / vth_max_mv    lowest / highest threshold over the 13 codes (absolute, mV)
*   lsb_min_mv / lsb_max_mv    smallest / largest step between neighbouring codes; lsb_min_mv > 0 means the
*                              threshold rises monotonically with the code
*   lsb_mid_mv                 mean of the two steps either side of code 6 (5->6 and 6->7)
*   code_at_mid                the code whose threshold is nearest vdd/2; vth_mid_err_mv is that threshold - vdd/2
*   idd_ua                     DC current that the amplifier draws from its vdd at its threshold, code 6
*                              (idd_max_ua: the largest over the codes); the bias diode's current comes from iref
*   gain_vv                    small-signal gain (magnitude, V/V) at the threshold, code 6, of a second rx_amp
*                              (xol) whose input sits at that threshold (.tf); gain_min_vv: the smallest over codes
*
* Bench: vdd and the amplifier's own supply (vdda, to read its current) are ideal; iref (10 uA) is the bench's
* reference current, shared by the two rx_amp instances as in the lane (each has its own diode: about 5 uA each).
* The codes are ideal DC levels at 0 or vdd (static register bits). Each rx_amp drives an rx_restore, its next
* stage, and xol's restore drives the stand-in flop load (two kit INVx2 and 2 fF of wire; 0.6 fF between amplifier
* and restore), the wire loads of spice/rx_slice.sp.
* Corners: the header of signoff supplies models, temperature and the corner's params; the .param line below
* holds the typical defaults for a run by hand. No .measure is used, so no figure can keep a stale value.

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include build/netlist/rx_amp.spice
.include build/netlist/rx_restore.spice
.include build/kit/kit_cells.spice

.param vdd=0.7 cap_scale=1 res_scale=1 wire_scale=1 kcode=6

vdd vdd 0 {vdd}
vss vss 0 0
vdda vdda 0 {vdd}
iref vdd ib 10u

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

* xfb: input tied to output, so its operating point is its switching threshold
xfb fb fb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdda vss rx_amp
xfr fb fbr vdd vss rx_restore
* xol: open loop, input from vin (set to the threshold found by xfb) for the gain
vin vin vss {vdd/2}
xol vin ol c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ib vdd vss rx_amp
xolr ol rout vdd vss rx_restore
* wires as in spice/rx_slice.sp (0.2 fF/um): amplifier to restore 3 um, restore to both flops 10 um;
* the stand-in flop load on the restore output: two kit INVx2 gates
cwa ol vss {0.6f*cap_scale*wire_scale}
cw rout vss {2f*cap_scale*wire_scale}
xl1 rout vdd vss l1 INVx2_ASAP7_75t_R
xl2 rout vdd vss l2 INVx2_ASAP7_75t_R

.control
let vth = 0*vector(13)
let idd = 0*vector(13)
let gain = 0*vector(13)
let vmid = 0
let k = 0
while k < 13
  alterparam kcode = $&k
  reset
  op
  let vth[k] = v(fb)
  let idd[k] = -i(vdda)
  let vmid[0] = v(vdd)/2
  let vt = v(fb)
  alter vin dc = $&vt
  tf v(ol) vin
  let gain[k] = abs(transfer_function)
  let k = k + 1
end
setplot const
let vth_code0_mv = 1000*vth[0]
let vth_code1_mv = 1000*vth[1]
let vth_code2_mv = 1000*vth[2]
let vth_code3_mv = 1000*vth[3]
let vth_code4_mv = 1000*vth[4]
let vth_code5_mv = 1000*vth[5]
let vth_code6_mv = 1000*vth[6]
let vth_code7_mv = 1000*vth[7]
let vth_code8_mv = 1000*vth[8]
let vth_code9_mv = 1000*vth[9]
let vth_code10_mv = 1000*vth[10]
let vth_code11_mv = 1000*vth[11]
let vth_code12_mv = 1000*vth[12]
print vth_code0_mv vth_code1_mv vth_code2_mv vth_code3_mv vth_code4_mv vth_code5_mv vth_code6_mv
print vth_code7_mv vth_code8_mv vth_code9_mv vth_code10_mv vth_code11_mv vth_code12_mv
let lsb = 1000*(vth[1,12] - vth[0,11])
let lsb_min_mv = vecmin(lsb)
let lsb_max_mv = vecmax(lsb)
let lsb_mid_mv = (lsb[5] + lsb[6])/2
let range_lo_mv = 1000*(vth[0] - vmid)
let range_hi_mv = 1000*(vth[12] - vmid)
let vth_min_mv = 1000*vecmin(vth)
let vth_max_mv = 1000*vecmax(vth)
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
let gain_vv = gain[6]
let gain_min_vv = vecmin(gain)
let vmid_mv = 1000*vmid
print vmid_mv range_lo_mv range_hi_mv vth_min_mv vth_max_mv lsb_min_mv lsb_max_mv lsb_mid_mv
print code_at_mid vth_mid_err_mv idd_ua idd_max_ua gain_vv gain_min_vv
.endc
.end
