* tx_keeper bench: tx_keeper + tx_rstring on the lumped line, with tx_drive at code 6 held off by tx_pulse
* (its input static). The keeper's a and tx_pulse's a come from a kit inverter; enref from another.
* Operating points (abit, enbit static): keep_hi_mv = pad - vhi (a = 1), keep_lo_mv = pad - vlo (a = 0),
* ref_offset_mv = pad - vdd/2 (enref = 1), the taps (vhi - vdd/2, vmid - vdd/2, vlo - vdd/2) and the string's
* current string_ua; then a transient: a = 0, enref rises at 1 ns, ref_settle_ns = time for the far end to
* come within 3 mV of vmid; ref_final_mv = far - vmid at the end (60 ns).

.include ../../build/kit/kit_cells.spice
.subckt tx_mux4 d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss
.include ../../build/netlist/tx_mux4.spice
.ends
.subckt tx_pulse a pg ng vdd vss
.include ../../build/netlist/tx_pulse.spice
.ends
.subckt tx_drive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pad vdd vss
.include ../../build/netlist/tx_drive.spice
.ends
.subckt tx_keeper a enref vhi vmid vlo pad vdd vss
.include ../../build/netlist/tx_keeper.spice
.ends
.subckt tx_rstring vhi vmid vlo vdd vss
.include ../../build/netlist/tx_rstring.spice
.ends

Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
Vhalf half 0 {vdd/2}
.param abit=1 enbit=0 enstep=0
* a: kit inverter from a static level; enref: kit inverter from a level, or a rising step at 1 ns
Vain ain 0 {vdd*(1-abit)}
Xa ain vbench 0 y INVx2_ASAP7_75t_R
Venin enin 0 pwl(0 {vdd*(1-enbit)} 991p {vdd*(1-enbit)} 1009p {vdd*(1-max(enbit, enstep))})
Xen enin vbench 0 enref INVx1_ASAP7_75t_R
.param code=6
* thermometer code k = {code}: c0..c(k-1) = 0, the rest = vdd (static bench levels)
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
Xpulse y pg ng vddd 0 tx_pulse
Xdrive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 txpad vddd 0 tx_drive
Xkeep y enref vhi vmid vlo txpad vddd 0 tx_keeper
Xstring vhi vmid vlo vstr 0 tx_rstring
Vstr vstr vddd 0
* wire loads between the leaves, 0.2 fF/um of local routing: txd0..3 and ph0..3 15 um (3 fF), y 6 um
* (1.2 fF), pg/ng 4 um (0.8 fF), pad 10 um (2 fF), vhi/vmid/vlo 8 um (1.6 fF)
Cwy y 0 {1.2f*cap_scale*wire_scale}
Cwpg pg 0 {0.8f*cap_scale*wire_scale}
Cwng ng 0 {0.8f*cap_scale*wire_scale}
Cwpad txpad 0 {2f*cap_scale*wire_scale}
Cwhi vhi 0 {1.6f*cap_scale*wire_scale}
Cwmid vmid 0 {1.6f*cap_scale*wire_scale}
Cwlo vlo 0 {1.6f*cap_scale*wire_scale}
* lumped line (until the channel model lands): bump, 2 mm trace as a T of 2 x 12.5 ohm, bump; quiet neighbours
* held at vdd/2 through 1 kohm; the far end carries 5 fF for the receiver's input
Cb1 txpad 0 {150f*cap_scale}
R1 txpad mid {12.5*res_scale}
Cg mid 0 {0.4p*cap_scale}
Cn1 mid nb1 {0.06p*cap_scale}
Cn2 mid nb2 {0.06p*cap_scale}
R2 mid far {12.5*res_scale}
Cb2 far 0 {150f*cap_scale}
Crx far 0 {5f*cap_scale}
Rnb1 nb1 half 1k
Rnb2 nb2 half 1k
.control
set num_threads=1
alterparam abit=1
alterparam enbit=0
reset
op
let keep_hi_mv = (v(txpad) - v(vhi)) * 1000
let vhi_mv = (v(vhi) - v(half)) * 1000
let vmid_mv = (v(vmid) - v(half)) * 1000
let vlo_mv = (v(vlo) - v(half)) * 1000
let string_ua = -i(Vstr) * 1e6
let static_ua = -i(Vddd) * 1e6
echo "keep_hi_mv = $&keep_hi_mv"
echo "vhi_mv = $&vhi_mv"
echo "vmid_mv = $&vmid_mv"
echo "vlo_mv = $&vlo_mv"
echo "string_ua = $&string_ua"
echo "static_ua = $&static_ua"
alterparam abit=0
alterparam enbit=0
reset
op
let keep_lo_mv = (v(txpad) - v(vlo)) * 1000
echo "keep_lo_mv = $&keep_lo_mv"
alterparam abit=0
alterparam enbit=1
reset
op
let ref_offset_mv = (v(txpad) - v(half)) * 1000
let ref_vmid_mv = (v(txpad) - v(vmid)) * 1000
echo "ref_offset_mv = $&ref_offset_mv"
echo "ref_vmid_mv = $&ref_vmid_mv"
alterparam abit=0
alterparam enbit=0
alterparam enstep=1
reset
tran 1p 60n 0 1p
let dv = abs(v(far) - v(vmid))
meas tran tset when dv=3m fall=last
meas tran fin find v(far) at=60n
meas tran fmid find v(vmid) at=60n
let ref_settle_ns = (tset - 1n) * 1e9
let ref_final_mv = (fin - fmid) * 1000
echo "ref_settle_ns = $&ref_settle_ns"
echo "ref_final_mv = $&ref_final_mv"
.endc
