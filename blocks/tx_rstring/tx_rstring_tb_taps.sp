* block_tx_rstring: tx_rstring in its level, spice/tx_slice.sp (its taps' wire loads), loaded by its keeper (tx_keeper
* in tx_driver, beside tx_pulse and tx_drive at the code, on one pad), the pad on a bump, the 2 mm channel (its
* neighbours at rest) and a bump. Transistors: the leaves' schematic netlists, which signoff supplies at the corner
* it is given, with the kit inverters' own netlists (ports VSS VDD A Y). Needs build/channel/channel.spice.
* The slice's tx_mux4 is fed as the transistor lane feeds it (halswing/lane.py): txd0..3 and ph0..3 from kit inverters
* (INVx2, INVx4) fed by PWLs with 15 ps edges, txd_i changing 1.5 UI before its window; 127 bits of PRBS7 (seed all
* ones), 64 ones, 64 zeros and a one at 8 Gb/s, bit n in [500 ps + n*125 ps, +125 ps). With dyn = 0 every PWL holds
* a static level: ph0 = ph3 = 1, ph1 = ph2 = 0 (the mux's cell 0 open), txd0 = abit, txd1..3 = 0, so a = abit.
* enref from a kit inverter (INVx1) at a static level. A tap "gives" the current of the resistor above it minus that
* of the resistor below it: what its load (the keeper, the wire) draws; the string's current is R1's.
* Operating points (dyn = 0), code 6:
*   string_ua                        the string's current, a = 1
*   tap_hi_mv, tap_lo_mv, tap_mid_mv vhi - vmid, vmid - vlo, vmid - vdd/2, a = 1
*   keep_hi_na                       current that vhi gives, a = 1
*   keep_lo_na                       current that vlo gives, a = 0
* (not reference mode: with the channel's T lines ngspice's operating point in that mode is wrong; bench
* block_tx_keeper runs it as a transient)
* and at codes 0 and 12 (suffix _cK):
*   keep_hi_na_cK, shift_hi_mv_cK    current that vhi gives and vhi's move from its value at code 6, a = 1
*   keep_lo_na_cK, shift_lo_mv_cK    the same for vlo, a = 0
* Transients (dyn = 1) at codes 6, 0 and 12 (suffix _cK), each bit's means over the whole pattern:
*   ik_hi_max_na_cK, ik_lo_max_na_cK  the largest bit-mean current that vhi / vlo gives
*   dev_hi_mv_cK, dev_mid_mv_cK, dev_lo_mv_cK  the largest bit-mean move of each tap from its resting value at
*                                     code 6 (a = 1)
*   pp_hi_mv_cK, pp_lo_mv_cK          each tap's peak-to-peak, a's edges included
*   string_ua_cK                     the string's mean current
.include ../../spice/tx_driver.sp
.include ../../spice/tx_slice.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice
.param dyn=1 abit=1 enbit=0 code=6
.param ahi={vdd*(dyn+(1-dyn)*(1-abit))} alo={vdd*(1-dyn)*(1-abit)}

* supplies: vddd feeds the slice, vbench the bench's kit inverters
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
* thermometer code k = {code}: c0..c(k-1) = 0, the rest = vdd (the register block's static outputs)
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
* enref: kit inverter from a static level
Venin enref_in 0 {vdd*(1-enbit)}
Xen 0 vbench enref_in enref INVx1_ASAP7_75t_R
* data and phases: PWL (the complement of the wanted level) into kit inverters
Vtxd0 txd0_in 0 pwl(
+ 0.0p {alo} 1305.0p {alo} 1320.0p {ahi} 2805.0p {ahi} 2820.0p {alo} 3305.0p {alo} 3320.0p {ahi} 4305.0p {ahi}
+ 4320.0p {alo} 4805.0p {alo} 4820.0p {ahi} 5805.0p {ahi} 5820.0p {alo} 6805.0p {alo} 6820.0p {ahi} 7305.0p {ahi}
+ 7320.0p {alo} 8305.0p {alo} 8320.0p {ahi} 8805.0p {ahi} 8820.0p {alo} 9305.0p {alo} 9320.0p {ahi} 9805.0p {ahi}
+ 9820.0p {alo} 10805.0p {alo} 10820.0p {ahi} 11305.0p {ahi} 11320.0p {alo} 13305.0p {alo} 13320.0p {ahi} 13805.0p {ahi}
+ 13820.0p {alo} 14805.0p {alo} 14820.0p {ahi} 16305.0p {ahi} 16320.0p {alo} 24305.0p {alo} 24320.0p {ahi})
Xtxd0 0 vbench txd0_in txd0 INVx2_ASAP7_75t_R
Vtxd1 txd1_in 0 pwl(
+ 0.0p {vdd*(1-dyn)} 1430.0p {vdd*(1-dyn)} 1445.0p {vdd} 1930.0p {vdd} 1945.0p {vdd*(1-dyn)} 2430.0p {vdd*(1-dyn)} 2445.0p {vdd} 3430.0p {vdd}
+ 3445.0p {vdd*(1-dyn)} 3930.0p {vdd*(1-dyn)} 3945.0p {vdd} 4430.0p {vdd} 4445.0p {vdd*(1-dyn)} 5930.0p {vdd*(1-dyn)} 5945.0p {vdd} 6430.0p {vdd}
+ 6445.0p {vdd*(1-dyn)} 7930.0p {vdd*(1-dyn)} 7945.0p {vdd} 8930.0p {vdd} 8945.0p {vdd*(1-dyn)} 9930.0p {vdd*(1-dyn)} 9945.0p {vdd} 10930.0p {vdd}
+ 10945.0p {vdd*(1-dyn)} 11430.0p {vdd*(1-dyn)} 11445.0p {vdd} 11930.0p {vdd} 11945.0p {vdd*(1-dyn)} 12430.0p {vdd*(1-dyn)} 12445.0p {vdd} 12930.0p {vdd}
+ 12945.0p {vdd*(1-dyn)} 13430.0p {vdd*(1-dyn)} 13445.0p {vdd} 13930.0p {vdd} 13945.0p {vdd*(1-dyn)} 24430.0p {vdd*(1-dyn)} 24445.0p {vdd})
Xtxd1 0 vbench txd1_in txd1 INVx2_ASAP7_75t_R
Vtxd2 txd2_in 0 pwl(
+ 0.0p {vdd*(1-dyn)} 1555.0p {vdd*(1-dyn)} 1570.0p {vdd} 4555.0p {vdd} 4570.0p {vdd*(1-dyn)} 5055.0p {vdd*(1-dyn)} 5070.0p {vdd} 7555.0p {vdd}
+ 7570.0p {vdd*(1-dyn)} 8555.0p {vdd*(1-dyn)} 8570.0p {vdd} 10555.0p {vdd} 10570.0p {vdd*(1-dyn)} 11055.0p {vdd*(1-dyn)} 11070.0p {vdd} 11555.0p {vdd}
+ 11570.0p {vdd*(1-dyn)} 12055.0p {vdd*(1-dyn)} 12070.0p {vdd} 13555.0p {vdd} 13570.0p {vdd*(1-dyn)} 15555.0p {vdd*(1-dyn)} 15570.0p {vdd} 16555.0p {vdd}
+ 16570.0p {vdd*(1-dyn)} 24555.0p {vdd*(1-dyn)} 24570.0p {vdd})
Xtxd2 0 vbench txd2_in txd2 INVx2_ASAP7_75t_R
Vtxd3 txd3_in 0 pwl(
+ 0.0p {vdd*(1-dyn)} 1180.0p {vdd*(1-dyn)} 1195.0p {vdd} 2680.0p {vdd} 2695.0p {vdd*(1-dyn)} 3180.0p {vdd*(1-dyn)} 3195.0p {vdd} 3680.0p {vdd}
+ 3695.0p {vdd*(1-dyn)} 4680.0p {vdd*(1-dyn)} 4695.0p {vdd} 5680.0p {vdd} 5695.0p {vdd*(1-dyn)} 7180.0p {vdd*(1-dyn)} 7195.0p {vdd} 7680.0p {vdd}
+ 7695.0p {vdd*(1-dyn)} 8180.0p {vdd*(1-dyn)} 8195.0p {vdd} 8680.0p {vdd} 8695.0p {vdd*(1-dyn)} 9180.0p {vdd*(1-dyn)} 9195.0p {vdd} 10180.0p {vdd}
+ 10195.0p {vdd*(1-dyn)} 12680.0p {vdd*(1-dyn)} 12695.0p {vdd} 13180.0p {vdd} 13195.0p {vdd*(1-dyn)} 13680.0p {vdd*(1-dyn)} 13695.0p {vdd} 15680.0p {vdd}
+ 15695.0p {vdd*(1-dyn)} 24180.0p {vdd*(1-dyn)} 24195.0p {vdd} 32180.0p {vdd} 32195.0p {vdd*(1-dyn)})
Xtxd3 0 vbench txd3_in txd3 INVx2_ASAP7_75t_R
Vph0 ph0_in 0 pwl(
+ 0.0p 0 242.5p 0 257.5p {vdd*dyn} 492.5p {vdd*dyn} 507.5p 0 742.5p 0 757.5p {vdd*dyn} 992.5p {vdd*dyn}
+ 1007.5p 0 1242.5p 0 1257.5p {vdd*dyn} 1492.5p {vdd*dyn} 1507.5p 0 1742.5p 0 1757.5p {vdd*dyn} 1992.5p {vdd*dyn}
+ 2007.5p 0 2242.5p 0 2257.5p {vdd*dyn} 2492.5p {vdd*dyn} 2507.5p 0 2742.5p 0 2757.5p {vdd*dyn} 2992.5p {vdd*dyn}
+ 3007.5p 0 3242.5p 0 3257.5p {vdd*dyn} 3492.5p {vdd*dyn} 3507.5p 0 3742.5p 0 3757.5p {vdd*dyn} 3992.5p {vdd*dyn}
+ 4007.5p 0 4242.5p 0 4257.5p {vdd*dyn} 4492.5p {vdd*dyn} 4507.5p 0 4742.5p 0 4757.5p {vdd*dyn} 4992.5p {vdd*dyn}
+ 5007.5p 0 5242.5p 0 5257.5p {vdd*dyn} 5492.5p {vdd*dyn} 5507.5p 0 5742.5p 0 5757.5p {vdd*dyn} 5992.5p {vdd*dyn}
+ 6007.5p 0 6242.5p 0 6257.5p {vdd*dyn} 6492.5p {vdd*dyn} 6507.5p 0 6742.5p 0 6757.5p {vdd*dyn} 6992.5p {vdd*dyn}
+ 7007.5p 0 7242.5p 0 7257.5p {vdd*dyn} 7492.5p {vdd*dyn} 7507.5p 0 7742.5p 0 7757.5p {vdd*dyn} 7992.5p {vdd*dyn}
+ 8007.5p 0 8242.5p 0 8257.5p {vdd*dyn} 8492.5p {vdd*dyn} 8507.5p 0 8742.5p 0 8757.5p {vdd*dyn} 8992.5p {vdd*dyn}
+ 9007.5p 0 9242.5p 0 9257.5p {vdd*dyn} 9492.5p {vdd*dyn} 9507.5p 0 9742.5p 0 9757.5p {vdd*dyn} 9992.5p {vdd*dyn}
+ 10007.5p 0 10242.5p 0 10257.5p {vdd*dyn} 10492.5p {vdd*dyn} 10507.5p 0 10742.5p 0 10757.5p {vdd*dyn} 10992.5p {vdd*dyn}
+ 11007.5p 0 11242.5p 0 11257.5p {vdd*dyn} 11492.5p {vdd*dyn} 11507.5p 0 11742.5p 0 11757.5p {vdd*dyn} 11992.5p {vdd*dyn}
+ 12007.5p 0 12242.5p 0 12257.5p {vdd*dyn} 12492.5p {vdd*dyn} 12507.5p 0 12742.5p 0 12757.5p {vdd*dyn} 12992.5p {vdd*dyn}
+ 13007.5p 0 13242.5p 0 13257.5p {vdd*dyn} 13492.5p {vdd*dyn} 13507.5p 0 13742.5p 0 13757.5p {vdd*dyn} 13992.5p {vdd*dyn}
+ 14007.5p 0 14242.5p 0 14257.5p {vdd*dyn} 14492.5p {vdd*dyn} 14507.5p 0 14742.5p 0 14757.5p {vdd*dyn} 14992.5p {vdd*dyn}
+ 15007.5p 0 15242.5p 0 15257.5p {vdd*dyn} 15492.5p {vdd*dyn} 15507.5p 0 15742.5p 0 15757.5p {vdd*dyn} 15992.5p {vdd*dyn}
+ 16007.5p 0 16242.5p 0 16257.5p {vdd*dyn} 16492.5p {vdd*dyn} 16507.5p 0 16742.5p 0 16757.5p {vdd*dyn} 16992.5p {vdd*dyn}
+ 17007.5p 0 17242.5p 0 17257.5p {vdd*dyn} 17492.5p {vdd*dyn} 17507.5p 0 17742.5p 0 17757.5p {vdd*dyn} 17992.5p {vdd*dyn}
+ 18007.5p 0 18242.5p 0 18257.5p {vdd*dyn} 18492.5p {vdd*dyn} 18507.5p 0 18742.5p 0 18757.5p {vdd*dyn} 18992.5p {vdd*dyn}
+ 19007.5p 0 19242.5p 0 19257.5p {vdd*dyn} 19492.5p {vdd*dyn} 19507.5p 0 19742.5p 0 19757.5p {vdd*dyn} 19992.5p {vdd*dyn}
+ 20007.5p 0 20242.5p 0 20257.5p {vdd*dyn} 20492.5p {vdd*dyn} 20507.5p 0 20742.5p 0 20757.5p {vdd*dyn} 20992.5p {vdd*dyn}
+ 21007.5p 0 21242.5p 0 21257.5p {vdd*dyn} 21492.5p {vdd*dyn} 21507.5p 0 21742.5p 0 21757.5p {vdd*dyn} 21992.5p {vdd*dyn}
+ 22007.5p 0 22242.5p 0 22257.5p {vdd*dyn} 22492.5p {vdd*dyn} 22507.5p 0 22742.5p 0 22757.5p {vdd*dyn} 22992.5p {vdd*dyn}
+ 23007.5p 0 23242.5p 0 23257.5p {vdd*dyn} 23492.5p {vdd*dyn} 23507.5p 0 23742.5p 0 23757.5p {vdd*dyn} 23992.5p {vdd*dyn}
+ 24007.5p 0 24242.5p 0 24257.5p {vdd*dyn} 24492.5p {vdd*dyn} 24507.5p 0 24742.5p 0 24757.5p {vdd*dyn} 24992.5p {vdd*dyn}
+ 25007.5p 0 25242.5p 0 25257.5p {vdd*dyn} 25492.5p {vdd*dyn} 25507.5p 0 25742.5p 0 25757.5p {vdd*dyn} 25992.5p {vdd*dyn}
+ 26007.5p 0 26242.5p 0 26257.5p {vdd*dyn} 26492.5p {vdd*dyn} 26507.5p 0 26742.5p 0 26757.5p {vdd*dyn} 26992.5p {vdd*dyn}
+ 27007.5p 0 27242.5p 0 27257.5p {vdd*dyn} 27492.5p {vdd*dyn} 27507.5p 0 27742.5p 0 27757.5p {vdd*dyn} 27992.5p {vdd*dyn}
+ 28007.5p 0 28242.5p 0 28257.5p {vdd*dyn} 28492.5p {vdd*dyn} 28507.5p 0 28742.5p 0 28757.5p {vdd*dyn} 28992.5p {vdd*dyn}
+ 29007.5p 0 29242.5p 0 29257.5p {vdd*dyn} 29492.5p {vdd*dyn} 29507.5p 0 29742.5p 0 29757.5p {vdd*dyn} 29992.5p {vdd*dyn}
+ 30007.5p 0 30242.5p 0 30257.5p {vdd*dyn} 30492.5p {vdd*dyn} 30507.5p 0 30742.5p 0 30757.5p {vdd*dyn} 30992.5p {vdd*dyn}
+ 31007.5p 0 31242.5p 0 31257.5p {vdd*dyn} 31492.5p {vdd*dyn} 31507.5p 0 31742.5p 0 31757.5p {vdd*dyn} 31992.5p {vdd*dyn}
+ 32007.5p 0 32242.5p 0 32257.5p {vdd*dyn} 32492.5p {vdd*dyn} 32507.5p 0)
Xph0 0 vbench ph0_in ph0 INVx4_ASAP7_75t_R
Vph1 ph1_in 0 pwl(
+ 0.0p {vdd} 117.5p {vdd} 132.5p {vdd*(1-dyn)} 367.5p {vdd*(1-dyn)} 382.5p {vdd} 617.5p {vdd} 632.5p {vdd*(1-dyn)} 867.5p {vdd*(1-dyn)}
+ 882.5p {vdd} 1117.5p {vdd} 1132.5p {vdd*(1-dyn)} 1367.5p {vdd*(1-dyn)} 1382.5p {vdd} 1617.5p {vdd} 1632.5p {vdd*(1-dyn)} 1867.5p {vdd*(1-dyn)}
+ 1882.5p {vdd} 2117.5p {vdd} 2132.5p {vdd*(1-dyn)} 2367.5p {vdd*(1-dyn)} 2382.5p {vdd} 2617.5p {vdd} 2632.5p {vdd*(1-dyn)} 2867.5p {vdd*(1-dyn)}
+ 2882.5p {vdd} 3117.5p {vdd} 3132.5p {vdd*(1-dyn)} 3367.5p {vdd*(1-dyn)} 3382.5p {vdd} 3617.5p {vdd} 3632.5p {vdd*(1-dyn)} 3867.5p {vdd*(1-dyn)}
+ 3882.5p {vdd} 4117.5p {vdd} 4132.5p {vdd*(1-dyn)} 4367.5p {vdd*(1-dyn)} 4382.5p {vdd} 4617.5p {vdd} 4632.5p {vdd*(1-dyn)} 4867.5p {vdd*(1-dyn)}
+ 4882.5p {vdd} 5117.5p {vdd} 5132.5p {vdd*(1-dyn)} 5367.5p {vdd*(1-dyn)} 5382.5p {vdd} 5617.5p {vdd} 5632.5p {vdd*(1-dyn)} 5867.5p {vdd*(1-dyn)}
+ 5882.5p {vdd} 6117.5p {vdd} 6132.5p {vdd*(1-dyn)} 6367.5p {vdd*(1-dyn)} 6382.5p {vdd} 6617.5p {vdd} 6632.5p {vdd*(1-dyn)} 6867.5p {vdd*(1-dyn)}
+ 6882.5p {vdd} 7117.5p {vdd} 7132.5p {vdd*(1-dyn)} 7367.5p {vdd*(1-dyn)} 7382.5p {vdd} 7617.5p {vdd} 7632.5p {vdd*(1-dyn)} 7867.5p {vdd*(1-dyn)}
+ 7882.5p {vdd} 8117.5p {vdd} 8132.5p {vdd*(1-dyn)} 8367.5p {vdd*(1-dyn)} 8382.5p {vdd} 8617.5p {vdd} 8632.5p {vdd*(1-dyn)} 8867.5p {vdd*(1-dyn)}
+ 8882.5p {vdd} 9117.5p {vdd} 9132.5p {vdd*(1-dyn)} 9367.5p {vdd*(1-dyn)} 9382.5p {vdd} 9617.5p {vdd} 9632.5p {vdd*(1-dyn)} 9867.5p {vdd*(1-dyn)}
+ 9882.5p {vdd} 10117.5p {vdd} 10132.5p {vdd*(1-dyn)} 10367.5p {vdd*(1-dyn)} 10382.5p {vdd} 10617.5p {vdd} 10632.5p {vdd*(1-dyn)} 10867.5p {vdd*(1-dyn)}
+ 10882.5p {vdd} 11117.5p {vdd} 11132.5p {vdd*(1-dyn)} 11367.5p {vdd*(1-dyn)} 11382.5p {vdd} 11617.5p {vdd} 11632.5p {vdd*(1-dyn)} 11867.5p {vdd*(1-dyn)}
+ 11882.5p {vdd} 12117.5p {vdd} 12132.5p {vdd*(1-dyn)} 12367.5p {vdd*(1-dyn)} 12382.5p {vdd} 12617.5p {vdd} 12632.5p {vdd*(1-dyn)} 12867.5p {vdd*(1-dyn)}
+ 12882.5p {vdd} 13117.5p {vdd} 13132.5p {vdd*(1-dyn)} 13367.5p {vdd*(1-dyn)} 13382.5p {vdd} 13617.5p {vdd} 13632.5p {vdd*(1-dyn)} 13867.5p {vdd*(1-dyn)}
+ 13882.5p {vdd} 14117.5p {vdd} 14132.5p {vdd*(1-dyn)} 14367.5p {vdd*(1-dyn)} 14382.5p {vdd} 14617.5p {vdd} 14632.5p {vdd*(1-dyn)} 14867.5p {vdd*(1-dyn)}
+ 14882.5p {vdd} 15117.5p {vdd} 15132.5p {vdd*(1-dyn)} 15367.5p {vdd*(1-dyn)} 15382.5p {vdd} 15617.5p {vdd} 15632.5p {vdd*(1-dyn)} 15867.5p {vdd*(1-dyn)}
+ 15882.5p {vdd} 16117.5p {vdd} 16132.5p {vdd*(1-dyn)} 16367.5p {vdd*(1-dyn)} 16382.5p {vdd} 16617.5p {vdd} 16632.5p {vdd*(1-dyn)} 16867.5p {vdd*(1-dyn)}
+ 16882.5p {vdd} 17117.5p {vdd} 17132.5p {vdd*(1-dyn)} 17367.5p {vdd*(1-dyn)} 17382.5p {vdd} 17617.5p {vdd} 17632.5p {vdd*(1-dyn)} 17867.5p {vdd*(1-dyn)}
+ 17882.5p {vdd} 18117.5p {vdd} 18132.5p {vdd*(1-dyn)} 18367.5p {vdd*(1-dyn)} 18382.5p {vdd} 18617.5p {vdd} 18632.5p {vdd*(1-dyn)} 18867.5p {vdd*(1-dyn)}
+ 18882.5p {vdd} 19117.5p {vdd} 19132.5p {vdd*(1-dyn)} 19367.5p {vdd*(1-dyn)} 19382.5p {vdd} 19617.5p {vdd} 19632.5p {vdd*(1-dyn)} 19867.5p {vdd*(1-dyn)}
+ 19882.5p {vdd} 20117.5p {vdd} 20132.5p {vdd*(1-dyn)} 20367.5p {vdd*(1-dyn)} 20382.5p {vdd} 20617.5p {vdd} 20632.5p {vdd*(1-dyn)} 20867.5p {vdd*(1-dyn)}
+ 20882.5p {vdd} 21117.5p {vdd} 21132.5p {vdd*(1-dyn)} 21367.5p {vdd*(1-dyn)} 21382.5p {vdd} 21617.5p {vdd} 21632.5p {vdd*(1-dyn)} 21867.5p {vdd*(1-dyn)}
+ 21882.5p {vdd} 22117.5p {vdd} 22132.5p {vdd*(1-dyn)} 22367.5p {vdd*(1-dyn)} 22382.5p {vdd} 22617.5p {vdd} 22632.5p {vdd*(1-dyn)} 22867.5p {vdd*(1-dyn)}
+ 22882.5p {vdd} 23117.5p {vdd} 23132.5p {vdd*(1-dyn)} 23367.5p {vdd*(1-dyn)} 23382.5p {vdd} 23617.5p {vdd} 23632.5p {vdd*(1-dyn)} 23867.5p {vdd*(1-dyn)}
+ 23882.5p {vdd} 24117.5p {vdd} 24132.5p {vdd*(1-dyn)} 24367.5p {vdd*(1-dyn)} 24382.5p {vdd} 24617.5p {vdd} 24632.5p {vdd*(1-dyn)} 24867.5p {vdd*(1-dyn)}
+ 24882.5p {vdd} 25117.5p {vdd} 25132.5p {vdd*(1-dyn)} 25367.5p {vdd*(1-dyn)} 25382.5p {vdd} 25617.5p {vdd} 25632.5p {vdd*(1-dyn)} 25867.5p {vdd*(1-dyn)}
+ 25882.5p {vdd} 26117.5p {vdd} 26132.5p {vdd*(1-dyn)} 26367.5p {vdd*(1-dyn)} 26382.5p {vdd} 26617.5p {vdd} 26632.5p {vdd*(1-dyn)} 26867.5p {vdd*(1-dyn)}
+ 26882.5p {vdd} 27117.5p {vdd} 27132.5p {vdd*(1-dyn)} 27367.5p {vdd*(1-dyn)} 27382.5p {vdd} 27617.5p {vdd} 27632.5p {vdd*(1-dyn)} 27867.5p {vdd*(1-dyn)}
+ 27882.5p {vdd} 28117.5p {vdd} 28132.5p {vdd*(1-dyn)} 28367.5p {vdd*(1-dyn)} 28382.5p {vdd} 28617.5p {vdd} 28632.5p {vdd*(1-dyn)} 28867.5p {vdd*(1-dyn)}
+ 28882.5p {vdd} 29117.5p {vdd} 29132.5p {vdd*(1-dyn)} 29367.5p {vdd*(1-dyn)} 29382.5p {vdd} 29617.5p {vdd} 29632.5p {vdd*(1-dyn)} 29867.5p {vdd*(1-dyn)}
+ 29882.5p {vdd} 30117.5p {vdd} 30132.5p {vdd*(1-dyn)} 30367.5p {vdd*(1-dyn)} 30382.5p {vdd} 30617.5p {vdd} 30632.5p {vdd*(1-dyn)} 30867.5p {vdd*(1-dyn)}
+ 30882.5p {vdd} 31117.5p {vdd} 31132.5p {vdd*(1-dyn)} 31367.5p {vdd*(1-dyn)} 31382.5p {vdd} 31617.5p {vdd} 31632.5p {vdd*(1-dyn)} 31867.5p {vdd*(1-dyn)}
+ 31882.5p {vdd} 32117.5p {vdd} 32132.5p {vdd*(1-dyn)} 32367.5p {vdd*(1-dyn)} 32382.5p {vdd})
Xph1 0 vbench ph1_in ph1 INVx4_ASAP7_75t_R
Vph2 ph2_in 0 pwl(
+ 0.0p {vdd} 242.5p {vdd} 257.5p {vdd*(1-dyn)} 492.5p {vdd*(1-dyn)} 507.5p {vdd} 742.5p {vdd} 757.5p {vdd*(1-dyn)} 992.5p {vdd*(1-dyn)}
+ 1007.5p {vdd} 1242.5p {vdd} 1257.5p {vdd*(1-dyn)} 1492.5p {vdd*(1-dyn)} 1507.5p {vdd} 1742.5p {vdd} 1757.5p {vdd*(1-dyn)} 1992.5p {vdd*(1-dyn)}
+ 2007.5p {vdd} 2242.5p {vdd} 2257.5p {vdd*(1-dyn)} 2492.5p {vdd*(1-dyn)} 2507.5p {vdd} 2742.5p {vdd} 2757.5p {vdd*(1-dyn)} 2992.5p {vdd*(1-dyn)}
+ 3007.5p {vdd} 3242.5p {vdd} 3257.5p {vdd*(1-dyn)} 3492.5p {vdd*(1-dyn)} 3507.5p {vdd} 3742.5p {vdd} 3757.5p {vdd*(1-dyn)} 3992.5p {vdd*(1-dyn)}
+ 4007.5p {vdd} 4242.5p {vdd} 4257.5p {vdd*(1-dyn)} 4492.5p {vdd*(1-dyn)} 4507.5p {vdd} 4742.5p {vdd} 4757.5p {vdd*(1-dyn)} 4992.5p {vdd*(1-dyn)}
+ 5007.5p {vdd} 5242.5p {vdd} 5257.5p {vdd*(1-dyn)} 5492.5p {vdd*(1-dyn)} 5507.5p {vdd} 5742.5p {vdd} 5757.5p {vdd*(1-dyn)} 5992.5p {vdd*(1-dyn)}
+ 6007.5p {vdd} 6242.5p {vdd} 6257.5p {vdd*(1-dyn)} 6492.5p {vdd*(1-dyn)} 6507.5p {vdd} 6742.5p {vdd} 6757.5p {vdd*(1-dyn)} 6992.5p {vdd*(1-dyn)}
+ 7007.5p {vdd} 7242.5p {vdd} 7257.5p {vdd*(1-dyn)} 7492.5p {vdd*(1-dyn)} 7507.5p {vdd} 7742.5p {vdd} 7757.5p {vdd*(1-dyn)} 7992.5p {vdd*(1-dyn)}
+ 8007.5p {vdd} 8242.5p {vdd} 8257.5p {vdd*(1-dyn)} 8492.5p {vdd*(1-dyn)} 8507.5p {vdd} 8742.5p {vdd} 8757.5p {vdd*(1-dyn)} 8992.5p {vdd*(1-dyn)}
+ 9007.5p {vdd} 9242.5p {vdd} 9257.5p {vdd*(1-dyn)} 9492.5p {vdd*(1-dyn)} 9507.5p {vdd} 9742.5p {vdd} 9757.5p {vdd*(1-dyn)} 9992.5p {vdd*(1-dyn)}
+ 10007.5p {vdd} 10242.5p {vdd} 10257.5p {vdd*(1-dyn)} 10492.5p {vdd*(1-dyn)} 10507.5p {vdd} 10742.5p {vdd} 10757.5p {vdd*(1-dyn)} 10992.5p {vdd*(1-dyn)}
+ 11007.5p {vdd} 11242.5p {vdd} 11257.5p {vdd*(1-dyn)} 11492.5p {vdd*(1-dyn)} 11507.5p {vdd} 11742.5p {vdd} 11757.5p {vdd*(1-dyn)} 11992.5p {vdd*(1-dyn)}
+ 12007.5p {vdd} 12242.5p {vdd} 12257.5p {vdd*(1-dyn)} 12492.5p {vdd*(1-dyn)} 12507.5p {vdd} 12742.5p {vdd} 12757.5p {vdd*(1-dyn)} 12992.5p {vdd*(1-dyn)}
+ 13007.5p {vdd} 13242.5p {vdd} 13257.5p {vdd*(1-dyn)} 13492.5p {vdd*(1-dyn)} 13507.5p {vdd} 13742.5p {vdd} 13757.5p {vdd*(1-dyn)} 13992.5p {vdd*(1-dyn)}
+ 14007.5p {vdd} 14242.5p {vdd} 14257.5p {vdd*(1-dyn)} 14492.5p {vdd*(1-dyn)} 14507.5p {vdd} 14742.5p {vdd} 14757.5p {vdd*(1-dyn)} 14992.5p {vdd*(1-dyn)}
+ 15007.5p {vdd} 15242.5p {vdd} 15257.5p {vdd*(1-dyn)} 15492.5p {vdd*(1-dyn)} 15507.5p {vdd} 15742.5p {vdd} 15757.5p {vdd*(1-dyn)} 15992.5p {vdd*(1-dyn)}
+ 16007.5p {vdd} 16242.5p {vdd} 16257.5p {vdd*(1-dyn)} 16492.5p {vdd*(1-dyn)} 16507.5p {vdd} 16742.5p {vdd} 16757.5p {vdd*(1-dyn)} 16992.5p {vdd*(1-dyn)}
+ 17007.5p {vdd} 17242.5p {vdd} 17257.5p {vdd*(1-dyn)} 17492.5p {vdd*(1-dyn)} 17507.5p {vdd} 17742.5p {vdd} 17757.5p {vdd*(1-dyn)} 17992.5p {vdd*(1-dyn)}
+ 18007.5p {vdd} 18242.5p {vdd} 18257.5p {vdd*(1-dyn)} 18492.5p {vdd*(1-dyn)} 18507.5p {vdd} 18742.5p {vdd} 18757.5p {vdd*(1-dyn)} 18992.5p {vdd*(1-dyn)}
+ 19007.5p {vdd} 19242.5p {vdd} 19257.5p {vdd*(1-dyn)} 19492.5p {vdd*(1-dyn)} 19507.5p {vdd} 19742.5p {vdd} 19757.5p {vdd*(1-dyn)} 19992.5p {vdd*(1-dyn)}
+ 20007.5p {vdd} 20242.5p {vdd} 20257.5p {vdd*(1-dyn)} 20492.5p {vdd*(1-dyn)} 20507.5p {vdd} 20742.5p {vdd} 20757.5p {vdd*(1-dyn)} 20992.5p {vdd*(1-dyn)}
+ 21007.5p {vdd} 21242.5p {vdd} 21257.5p {vdd*(1-dyn)} 21492.5p {vdd*(1-dyn)} 21507.5p {vdd} 21742.5p {vdd} 21757.5p {vdd*(1-dyn)} 21992.5p {vdd*(1-dyn)}
+ 22007.5p {vdd} 22242.5p {vdd} 22257.5p {vdd*(1-dyn)} 22492.5p {vdd*(1-dyn)} 22507.5p {vdd} 22742.5p {vdd} 22757.5p {vdd*(1-dyn)} 22992.5p {vdd*(1-dyn)}
+ 23007.5p {vdd} 23242.5p {vdd} 23257.5p {vdd*(1-dyn)} 23492.5p {vdd*(1-dyn)} 23507.5p {vdd} 23742.5p {vdd} 23757.5p {vdd*(1-dyn)} 23992.5p {vdd*(1-dyn)}
+ 24007.5p {vdd} 24242.5p {vdd} 24257.5p {vdd*(1-dyn)} 24492.5p {vdd*(1-dyn)} 24507.5p {vdd} 24742.5p {vdd} 24757.5p {vdd*(1-dyn)} 24992.5p {vdd*(1-dyn)}
+ 25007.5p {vdd} 25242.5p {vdd} 25257.5p {vdd*(1-dyn)} 25492.5p {vdd*(1-dyn)} 25507.5p {vdd} 25742.5p {vdd} 25757.5p {vdd*(1-dyn)} 25992.5p {vdd*(1-dyn)}
+ 26007.5p {vdd} 26242.5p {vdd} 26257.5p {vdd*(1-dyn)} 26492.5p {vdd*(1-dyn)} 26507.5p {vdd} 26742.5p {vdd} 26757.5p {vdd*(1-dyn)} 26992.5p {vdd*(1-dyn)}
+ 27007.5p {vdd} 27242.5p {vdd} 27257.5p {vdd*(1-dyn)} 27492.5p {vdd*(1-dyn)} 27507.5p {vdd} 27742.5p {vdd} 27757.5p {vdd*(1-dyn)} 27992.5p {vdd*(1-dyn)}
+ 28007.5p {vdd} 28242.5p {vdd} 28257.5p {vdd*(1-dyn)} 28492.5p {vdd*(1-dyn)} 28507.5p {vdd} 28742.5p {vdd} 28757.5p {vdd*(1-dyn)} 28992.5p {vdd*(1-dyn)}
+ 29007.5p {vdd} 29242.5p {vdd} 29257.5p {vdd*(1-dyn)} 29492.5p {vdd*(1-dyn)} 29507.5p {vdd} 29742.5p {vdd} 29757.5p {vdd*(1-dyn)} 29992.5p {vdd*(1-dyn)}
+ 30007.5p {vdd} 30242.5p {vdd} 30257.5p {vdd*(1-dyn)} 30492.5p {vdd*(1-dyn)} 30507.5p {vdd} 30742.5p {vdd} 30757.5p {vdd*(1-dyn)} 30992.5p {vdd*(1-dyn)}
+ 31007.5p {vdd} 31242.5p {vdd} 31257.5p {vdd*(1-dyn)} 31492.5p {vdd*(1-dyn)} 31507.5p {vdd} 31742.5p {vdd} 31757.5p {vdd*(1-dyn)} 31992.5p {vdd*(1-dyn)}
+ 32007.5p {vdd} 32242.5p {vdd} 32257.5p {vdd*(1-dyn)} 32492.5p {vdd*(1-dyn)} 32507.5p {vdd})
Xph2 0 vbench ph2_in ph2 INVx4_ASAP7_75t_R
Vph3 ph3_in 0 pwl(
+ 0.0p 0 117.5p 0 132.5p {vdd*dyn} 367.5p {vdd*dyn} 382.5p 0 617.5p 0 632.5p {vdd*dyn} 867.5p {vdd*dyn}
+ 882.5p 0 1117.5p 0 1132.5p {vdd*dyn} 1367.5p {vdd*dyn} 1382.5p 0 1617.5p 0 1632.5p {vdd*dyn} 1867.5p {vdd*dyn}
+ 1882.5p 0 2117.5p 0 2132.5p {vdd*dyn} 2367.5p {vdd*dyn} 2382.5p 0 2617.5p 0 2632.5p {vdd*dyn} 2867.5p {vdd*dyn}
+ 2882.5p 0 3117.5p 0 3132.5p {vdd*dyn} 3367.5p {vdd*dyn} 3382.5p 0 3617.5p 0 3632.5p {vdd*dyn} 3867.5p {vdd*dyn}
+ 3882.5p 0 4117.5p 0 4132.5p {vdd*dyn} 4367.5p {vdd*dyn} 4382.5p 0 4617.5p 0 4632.5p {vdd*dyn} 4867.5p {vdd*dyn}
+ 4882.5p 0 5117.5p 0 5132.5p {vdd*dyn} 5367.5p {vdd*dyn} 5382.5p 0 5617.5p 0 5632.5p {vdd*dyn} 5867.5p {vdd*dyn}
+ 5882.5p 0 6117.5p 0 6132.5p {vdd*dyn} 6367.5p {vdd*dyn} 6382.5p 0 6617.5p 0 6632.5p {vdd*dyn} 6867.5p {vdd*dyn}
+ 6882.5p 0 7117.5p 0 7132.5p {vdd*dyn} 7367.5p {vdd*dyn} 7382.5p 0 7617.5p 0 7632.5p {vdd*dyn} 7867.5p {vdd*dyn}
+ 7882.5p 0 8117.5p 0 8132.5p {vdd*dyn} 8367.5p {vdd*dyn} 8382.5p 0 8617.5p 0 8632.5p {vdd*dyn} 8867.5p {vdd*dyn}
+ 8882.5p 0 9117.5p 0 9132.5p {vdd*dyn} 9367.5p {vdd*dyn} 9382.5p 0 9617.5p 0 9632.5p {vdd*dyn} 9867.5p {vdd*dyn}
+ 9882.5p 0 10117.5p 0 10132.5p {vdd*dyn} 10367.5p {vdd*dyn} 10382.5p 0 10617.5p 0 10632.5p {vdd*dyn} 10867.5p {vdd*dyn}
+ 10882.5p 0 11117.5p 0 11132.5p {vdd*dyn} 11367.5p {vdd*dyn} 11382.5p 0 11617.5p 0 11632.5p {vdd*dyn} 11867.5p {vdd*dyn}
+ 11882.5p 0 12117.5p 0 12132.5p {vdd*dyn} 12367.5p {vdd*dyn} 12382.5p 0 12617.5p 0 12632.5p {vdd*dyn} 12867.5p {vdd*dyn}
+ 12882.5p 0 13117.5p 0 13132.5p {vdd*dyn} 13367.5p {vdd*dyn} 13382.5p 0 13617.5p 0 13632.5p {vdd*dyn} 13867.5p {vdd*dyn}
+ 13882.5p 0 14117.5p 0 14132.5p {vdd*dyn} 14367.5p {vdd*dyn} 14382.5p 0 14617.5p 0 14632.5p {vdd*dyn} 14867.5p {vdd*dyn}
+ 14882.5p 0 15117.5p 0 15132.5p {vdd*dyn} 15367.5p {vdd*dyn} 15382.5p 0 15617.5p 0 15632.5p {vdd*dyn} 15867.5p {vdd*dyn}
+ 15882.5p 0 16117.5p 0 16132.5p {vdd*dyn} 16367.5p {vdd*dyn} 16382.5p 0 16617.5p 0 16632.5p {vdd*dyn} 16867.5p {vdd*dyn}
+ 16882.5p 0 17117.5p 0 17132.5p {vdd*dyn} 17367.5p {vdd*dyn} 17382.5p 0 17617.5p 0 17632.5p {vdd*dyn} 17867.5p {vdd*dyn}
+ 17882.5p 0 18117.5p 0 18132.5p {vdd*dyn} 18367.5p {vdd*dyn} 18382.5p 0 18617.5p 0 18632.5p {vdd*dyn} 18867.5p {vdd*dyn}
+ 18882.5p 0 19117.5p 0 19132.5p {vdd*dyn} 19367.5p {vdd*dyn} 19382.5p 0 19617.5p 0 19632.5p {vdd*dyn} 19867.5p {vdd*dyn}
+ 19882.5p 0 20117.5p 0 20132.5p {vdd*dyn} 20367.5p {vdd*dyn} 20382.5p 0 20617.5p 0 20632.5p {vdd*dyn} 20867.5p {vdd*dyn}
+ 20882.5p 0 21117.5p 0 21132.5p {vdd*dyn} 21367.5p {vdd*dyn} 21382.5p 0 21617.5p 0 21632.5p {vdd*dyn} 21867.5p {vdd*dyn}
+ 21882.5p 0 22117.5p 0 22132.5p {vdd*dyn} 22367.5p {vdd*dyn} 22382.5p 0 22617.5p 0 22632.5p {vdd*dyn} 22867.5p {vdd*dyn}
+ 22882.5p 0 23117.5p 0 23132.5p {vdd*dyn} 23367.5p {vdd*dyn} 23382.5p 0 23617.5p 0 23632.5p {vdd*dyn} 23867.5p {vdd*dyn}
+ 23882.5p 0 24117.5p 0 24132.5p {vdd*dyn} 24367.5p {vdd*dyn} 24382.5p 0 24617.5p 0 24632.5p {vdd*dyn} 24867.5p {vdd*dyn}
+ 24882.5p 0 25117.5p 0 25132.5p {vdd*dyn} 25367.5p {vdd*dyn} 25382.5p 0 25617.5p 0 25632.5p {vdd*dyn} 25867.5p {vdd*dyn}
+ 25882.5p 0 26117.5p 0 26132.5p {vdd*dyn} 26367.5p {vdd*dyn} 26382.5p 0 26617.5p 0 26632.5p {vdd*dyn} 26867.5p {vdd*dyn}
+ 26882.5p 0 27117.5p 0 27132.5p {vdd*dyn} 27367.5p {vdd*dyn} 27382.5p 0 27617.5p 0 27632.5p {vdd*dyn} 27867.5p {vdd*dyn}
+ 27882.5p 0 28117.5p 0 28132.5p {vdd*dyn} 28367.5p {vdd*dyn} 28382.5p 0 28617.5p 0 28632.5p {vdd*dyn} 28867.5p {vdd*dyn}
+ 28882.5p 0 29117.5p 0 29132.5p {vdd*dyn} 29367.5p {vdd*dyn} 29382.5p 0 29617.5p 0 29632.5p {vdd*dyn} 29867.5p {vdd*dyn}
+ 29882.5p 0 30117.5p 0 30132.5p {vdd*dyn} 30367.5p {vdd*dyn} 30382.5p 0 30617.5p 0 30632.5p {vdd*dyn} 30867.5p {vdd*dyn}
+ 30882.5p 0 31117.5p 0 31132.5p {vdd*dyn} 31367.5p {vdd*dyn} 31382.5p 0 31617.5p 0 31632.5p {vdd*dyn} 31867.5p {vdd*dyn}
+ 31882.5p 0 32117.5p 0 32132.5p {vdd*dyn} 32367.5p {vdd*dyn} 32382.5p 0)
Xph3 0 vbench ph3_in ph3 INVx4_ASAP7_75t_R

Xslice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 enref txpad vddd 0 tx_slice

* the line (bench side): bump, the 2 mm channel (build/channel/channel.spice) between its two neighbours, bump; at
* the far end rx_slice's rxpad wire (its cwin in spice/rx_slice.sp) and 2 fF standing in for rx_amp's input
Xbt txpad 0 hs_bump
Xch txpad far na_t na_r nb_t nb_r 0 hs_channel
Xbr far 0 hs_bump
Cwin far 0 {5.148f*cap_scale*wire_scale}
Crxin far 0 {2f*cap_scale}
* the neighbours at rest: each line held by its own tx_keeper (a = 0 on line a, 1 on line b, from kit inverters) on
* its own tx_rstring, with the wire loads of spice/tx_slice.sp (taps), spice/tx_driver.sp (pad) and
* spice/rx_slice.sp (rxpad), and bumps at both ends; supply vnb
Vnb vnb 0 {vdd}
Vnain nain 0 {vdd}
Xna 0 vnb nain naa INVx2_ASAP7_75t_R
Vnbin nbin 0 0
Xnb 0 vnb nbin nba INVx2_ASAP7_75t_R
Xnakeep naa 0 nvhi nvmid nvlo na_t vnb 0 tx_keeper
Xnbkeep nba 0 nvhi nvmid nvlo nb_t vnb 0 tx_keeper
Xnstr nvhi nvmid nvlo vnb 0 tx_rstring
Cnwhi nvhi 0 {1.476f*cap_scale*wire_scale}
Cnwmid nvmid 0 {1.476f*cap_scale*wire_scale}
Cnwlo nvlo 0 {1.476f*cap_scale*wire_scale}
Cnapad na_t 0 {5.148f*cap_scale*wire_scale}
Cnbpad nb_t 0 {5.148f*cap_scale*wire_scale}
Xnabt na_t 0 hs_bump
Xnabr na_r 0 hs_bump
Cnawin na_r 0 {5.148f*cap_scale*wire_scale}
Xnbbt nb_t 0 hs_bump
Xnbbr nb_r 0 hs_bump
Cnbwin nb_r 0 {5.148f*cap_scale*wire_scale}

.control
set num_threads=1
* operating points, code 6
alterparam dyn=0
alterparam abit=1
alterparam enbit=0
alterparam code=6
reset
op
let string_ua = @r.xslice.xstr.r1[i] * 1e6
let tap_hi_mv = (v(xslice.vhi) - v(xslice.vmid)) * 1e3
let tap_lo_mv = (v(xslice.vmid) - v(xslice.vlo)) * 1e3
let tap_mid_mv = (v(xslice.vmid) - v(vddd) / 2) * 1e3
let keep_hi_na = (@r.xslice.xstr.r1[i] - @r.xslice.xstr.r2[i]) * 1e9
* the resting taps, kept as set variables (a let vector does not outlive its plot across reset)
let vr = v(xslice.vhi)
set vhi_rest = "$&vr"
let vr = v(xslice.vmid)
set vmid_rest = "$&vr"
let vr = v(xslice.vlo)
set vlo_rest = "$&vr"
echo "string_ua = $&string_ua"
echo "tap_hi_mv = $&tap_hi_mv"
echo "tap_lo_mv = $&tap_lo_mv"
echo "tap_mid_mv = $&tap_mid_mv"
echo "keep_hi_na = $&keep_hi_na"
alterparam abit=0
reset
op
let keep_lo_na = (@r.xslice.xstr.r3[i] - @r.xslice.xstr.r4[i]) * 1e9
let vr = v(xslice.vlo)
set vlo_rest0 = "$&vr"
echo "keep_lo_na = $&keep_lo_na"
* operating points at codes 0 and 12
alterparam enbit=0
foreach k 0 12
  alterparam code=$k
  alterparam abit=1
  reset
  op
  let ik = (@r.xslice.xstr.r1[i] - @r.xslice.xstr.r2[i]) * 1e9
  let sh = (v(xslice.vhi) - $vhi_rest) * 1e3
  echo "keep_hi_na_c$k = $&ik"
  echo "shift_hi_mv_c$k = $&sh"
  alterparam abit=0
  reset
  op
  let ik = (@r.xslice.xstr.r3[i] - @r.xslice.xstr.r4[i]) * 1e9
  let sh = (v(xslice.vlo) - $vlo_rest0) * 1e3
  echo "keep_lo_na_c$k = $&ik"
  echo "shift_lo_mv_c$k = $&sh"
end
* transients at codes 6, 0, 12
alterparam dyn=1
alterparam abit=1
foreach k 6 0 12
  alterparam code=$k
  reset
  save v(xslice.vhi) v(xslice.vmid) v(xslice.vlo) @r.xslice.xstr.r1[i] @r.xslice.xstr.r2[i] @r.xslice.xstr.r3[i] @r.xslice.xstr.r4[i]
  tran 0.5p 32500p 0 1p
  let ikhi = @r.xslice.xstr.r1[i] - @r.xslice.xstr.r2[i]
  let iklo = @r.xslice.xstr.r3[i] - @r.xslice.xstr.r4[i]
  let ihm = 0
  let ilm = 0
  let dhm = 0
  let dmm = 0
  let dlm = 0
  let n = 0
  while n < 256
    let t0 = 500e-12 + n * 125e-12
    let t1 = t0 + 125e-12
    meas tran mh avg ikhi from=$&t0 to=$&t1 > /dev/null
    meas tran ml avg iklo from=$&t0 to=$&t1 > /dev/null
    meas tran vh avg v(xslice.vhi) from=$&t0 to=$&t1 > /dev/null
    meas tran vm avg v(xslice.vmid) from=$&t0 to=$&t1 > /dev/null
    meas tran vl avg v(xslice.vlo) from=$&t0 to=$&t1 > /dev/null
    if abs(mh) > ihm
      let ihm = abs(mh)
    end
    if abs(ml) > ilm
      let ilm = abs(ml)
    end
    if abs(vh - $vhi_rest) > dhm
      let dhm = abs(vh - $vhi_rest)
    end
    if abs(vm - $vmid_rest) > dmm
      let dmm = abs(vm - $vmid_rest)
    end
    if abs(vl - $vlo_rest) > dlm
      let dlm = abs(vl - $vlo_rest)
    end
    let n = n + 1
  end
  let ihm = ihm * 1e9
  let ilm = ilm * 1e9
  let dhm = dhm * 1e3
  let dmm = dmm * 1e3
  let dlm = dlm * 1e3
  let pph = (vecmax(v(xslice.vhi)) - vecmin(v(xslice.vhi))) * 1e3
  let ppl = (vecmax(v(xslice.vlo)) - vecmin(v(xslice.vlo))) * 1e3
  let istr_v = @r.xslice.xstr.r1[i]
  meas tran istr avg istr_v from=500p to=32500p > /dev/null
  let istr_ua = istr * 1e6
  echo "ik_hi_max_na_c$k = $&ihm"
  echo "ik_lo_max_na_c$k = $&ilm"
  echo "dev_hi_mv_c$k = $&dhm"
  echo "dev_mid_mv_c$k = $&dmm"
  echo "dev_lo_mv_c$k = $&dlm"
  echo "pp_hi_mv_c$k = $&pph"
  echo "pp_lo_mv_c$k = $&ppl"
  echo "string_ua_c$k = $&istr_ua"
end
.endc
.end
