* tx_drive bench analysis: codes 6, 0 and 12 over the whole pattern (see tx_circuit.sp).
* Prints, as name = number: td_ps (pg pulse width at vdd/2, the 60th pulse, code 6), tdn_ps (the same for ng),
* swing_mv (far-end peak-to-peak from bit 127 to the end, code 6), dc_mid_mv (far-end mean over bits 127..253
* minus vdd/2, code 6), dc_up_mv (the same at code 12), dc_down_mv (vdd/2 minus the mean at code 0),
* droop_mv (far-end level of the 2nd bit of the 64-ones run minus that of its last bit; positive = sags),
* droop_zeros_mv (the zeros run's last bit minus its 2nd bit; positive = rises), energy_pj_per_bit (vddd
* energy over bits 127..253 / 127, string included), the same swing/droop/energy at codes 0 and 12, and the
* string taps' mean offsets during the PRBS (keeper load): tap_hi_mv = vhi - vmid, tap_lo_mv = vmid - vlo,
* tap_mid_mv = vmid - vdd/2. Measures have unique names per run; a failed one stops the run (Error).
.control
set num_threads=1
alterparam code=6
reset
tran 1p 48800p 0 1p
meas tran vh_c6 avg v(half) from=16445.0p to=32320.0p
meas tran avg_c6 avg v(far) from=16445.0p to=32320.0p
meas tran pp_c6 pp v(far) from=16445.0p to=48320.0p
meas tran q_c6 integ i(Vddd) from=16445.0p to=32320.0p
meas tran r1s_c6 find v(far) at=32505.0p
meas tran r1e_c6 find v(far) at=40255.0p
meas tran r0s_c6 find v(far) at=40505.0p
meas tran r0e_c6 find v(far) at=48255.0p
meas tran hi_c6 avg v(vhi) from=16445.0p to=32320.0p
meas tran md_c6 avg v(vmid) from=16445.0p to=32320.0p
meas tran lo_c6 avg v(vlo) from=16445.0p to=32320.0p
let dc_c6 = (avg_c6 - vh_c6) * 1000
let e_c6 = -q_c6 * 2 * vh_c6 / 127 * 1e12
let sw_c6 = pp_c6 * 1000
let dr1_c6 = (r1s_c6 - r1e_c6) * 1000
let dr0_c6 = (r0e_c6 - r0s_c6) * 1000
let th_c6 = (hi_c6 - md_c6) * 1000
let tl_c6 = (md_c6 - lo_c6) * 1000
let tm_c6 = (md_c6 - vh_c6) * 1000
meas tran pgf when v(pg)=v(half) fall=60
meas tran pgr when v(pg)=v(half) rise=60
meas tran ngr when v(ng)=v(half) rise=60
meas tran ngf when v(ng)=v(half) fall=60
let td_ps = (pgr - pgf) * 1e12
let tdn_ps = (ngf - ngr) * 1e12
echo "td_ps = $&td_ps"
echo "tdn_ps = $&tdn_ps"
echo "swing_mv = $&sw_c6"
echo "dc_mid_mv = $&dc_c6"
echo "droop_mv = $&dr1_c6"
echo "droop_zeros_mv = $&dr0_c6"
echo "energy_pj_per_bit = $&e_c6"
echo "tap_hi_c6_mv = $&th_c6"
echo "tap_lo_c6_mv = $&tl_c6"
echo "tap_mid_c6_mv = $&tm_c6"
alterparam code=0
reset
tran 1p 48800p 0 1p
meas tran vh_c0 avg v(half) from=16445.0p to=32320.0p
meas tran avg_c0 avg v(far) from=16445.0p to=32320.0p
meas tran pp_c0 pp v(far) from=16445.0p to=48320.0p
meas tran q_c0 integ i(Vddd) from=16445.0p to=32320.0p
meas tran r1s_c0 find v(far) at=32505.0p
meas tran r1e_c0 find v(far) at=40255.0p
meas tran r0s_c0 find v(far) at=40505.0p
meas tran r0e_c0 find v(far) at=48255.0p
meas tran hi_c0 avg v(vhi) from=16445.0p to=32320.0p
meas tran md_c0 avg v(vmid) from=16445.0p to=32320.0p
meas tran lo_c0 avg v(vlo) from=16445.0p to=32320.0p
let dc_c0 = (avg_c0 - vh_c0) * 1000
let e_c0 = -q_c0 * 2 * vh_c0 / 127 * 1e12
let sw_c0 = pp_c0 * 1000
let dr1_c0 = (r1s_c0 - r1e_c0) * 1000
let dr0_c0 = (r0e_c0 - r0s_c0) * 1000
let th_c0 = (hi_c0 - md_c0) * 1000
let tl_c0 = (md_c0 - lo_c0) * 1000
let tm_c0 = (md_c0 - vh_c0) * 1000
let dc_down_mv = -dc_c0
echo "dc_down_mv = $&dc_down_mv"
echo "swing_c0_mv = $&sw_c0"
echo "droop_c0_mv = $&dr1_c0"
echo "droop_zeros_c0_mv = $&dr0_c0"
echo "energy_c0_pj_per_bit = $&e_c0"
echo "tap_hi_c0_mv = $&th_c0"
echo "tap_lo_c0_mv = $&tl_c0"
echo "tap_mid_c0_mv = $&tm_c0"
alterparam code=12
reset
tran 1p 48800p 0 1p
meas tran vh_c12 avg v(half) from=16445.0p to=32320.0p
meas tran avg_c12 avg v(far) from=16445.0p to=32320.0p
meas tran pp_c12 pp v(far) from=16445.0p to=48320.0p
meas tran q_c12 integ i(Vddd) from=16445.0p to=32320.0p
meas tran r1s_c12 find v(far) at=32505.0p
meas tran r1e_c12 find v(far) at=40255.0p
meas tran r0s_c12 find v(far) at=40505.0p
meas tran r0e_c12 find v(far) at=48255.0p
meas tran hi_c12 avg v(vhi) from=16445.0p to=32320.0p
meas tran md_c12 avg v(vmid) from=16445.0p to=32320.0p
meas tran lo_c12 avg v(vlo) from=16445.0p to=32320.0p
let dc_c12 = (avg_c12 - vh_c12) * 1000
let e_c12 = -q_c12 * 2 * vh_c12 / 127 * 1e12
let sw_c12 = pp_c12 * 1000
let dr1_c12 = (r1s_c12 - r1e_c12) * 1000
let dr0_c12 = (r0e_c12 - r0s_c12) * 1000
let th_c12 = (hi_c12 - md_c12) * 1000
let tl_c12 = (md_c12 - lo_c12) * 1000
let tm_c12 = (md_c12 - vh_c12) * 1000
echo "dc_up_mv = $&dc_c12"
echo "swing_c12_mv = $&sw_c12"
echo "droop_c12_mv = $&dr1_c12"
echo "droop_zeros_c12_mv = $&dr0_c12"
echo "energy_c12_pj_per_bit = $&e_c12"
echo "tap_hi_c12_mv = $&th_c12"
echo "tap_lo_c12_mv = $&tl_c12"
echo "tap_mid_c12_mv = $&tm_c12"
echo "bits = 384"
.endc
