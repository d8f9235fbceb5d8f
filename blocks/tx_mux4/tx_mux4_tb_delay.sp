* block_tx_mux4: tx_mux4 in its level, spice/tx_slice.sp (with the wire loads written there and in
* spice/tx_driver.sp), driving tx_driver (tx_pulse, tx_drive at code 6, tx_keeper) with its tx_rstring, on a bump,
* the 2 mm channel (its neighbours at rest) and a bump. Transistors: the leaves' schematic netlists, which signoff
* supplies at the corner it is given, with the kit inverters' own netlists. Needs build/channel/channel.spice
* (`make channel`).
* Stimulus as the transistor lane sends it (halswing/lane.py): 254 bits of PRBS7 (x^7+x^6+1, seed all ones; two
* periods) and two zeros at 8 Gb/s, bit n in the window [500 ps + n*125 ps, +125 ps). txd_i carries bits 4k+i and
* changes 1.5 UI before its window opens; ph_i is high for 2 UI from 500 ps + i*125 ps (period 500 ps, running from
* t = 0). Each enters through a kit inverter (INVx2 for txd0..3, INVx4 for ph0..3) fed by a PWL with 15 ps edges.
* Figures over the second PRBS7 period (bits 127..253: 32 rising and 32 falling edges of y), thresholds at fractions
* of vdd:
*   mux_delay_rise_ps, mux_delay_fall_ps  mean delay from the opening phase's rising crossing of vdd/2 (ph_i for
*                                         bit n, i = n mod 4) to y's crossing of vdd/2, y rising / falling
*   mux_delay_rise_pp_ps, mux_delay_fall_pp_ps, mux_delay_pp_ps  their spreads (max - min; both edges together)
*   mux_skew_ps                           mean rising minus mean falling delay
*   y_rise_ps, y_fall_ps (and _max)       y's 20-80 % edge times, mean and largest
*   ph_rise_ps                            the phases' 20-80 % rise at the mux (kit INVx4 into its wire and the mux)
*   data_lead_ps                          txd0's crossing of vdd/2 ahead of its window's ph0 crossing
*   y_edges                               the edges measured (64)
*   mux_delay_cell0_ps .. cell3_ps        mean delay (both edges) of the bits that cell i sends (n mod 4 = i)
*   mux_rise_b4is1_ps, mux_rise_b4is0_ps  mean rising delay when the bit 4 UI before (the same cell's previous
*                                         bit) was 1 / 0; mux_fall_b4is1_ps, _b4is0_ps the same for falling
*   mux_rise_b3is1_ps .. mux_fall_b3is0_ps  the same split by the bit 3 UI before (the next cell's previous bit)
.include ../../spice/tx_driver.sp
.include ../../spice/tx_slice.sp
.include ../../benches/lib/bump.sp
.include ../../build/channel/channel.spice

* supplies: vddd feeds the slice, vbench the bench's kit inverters; chi is the code rail (the register block's
* static outputs); enref = 0 (data mode)
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
Vchi chi 0 {vdd}
Venref enref 0 0

* data and phases: PWL (15 ps edges, the complement of the wanted level) into kit inverters. signoff gives each
* kit cell its own netlist, whose ports are VSS VDD A Y (not the order of build/kit/kit_cells.spice).
Vtxd0 txd0_in 0 pwl(
+ 0.0p 0 1305.0p 0 1320.0p {vdd} 2805.0p {vdd} 2820.0p 0 3305.0p 0 3320.0p {vdd} 4305.0p {vdd}
+ 4320.0p 0 4805.0p 0 4820.0p {vdd} 5805.0p {vdd} 5820.0p 0 6805.0p 0 6820.0p {vdd} 7305.0p {vdd}
+ 7320.0p 0 8305.0p 0 8320.0p {vdd} 8805.0p {vdd} 8820.0p 0 9305.0p 0 9320.0p {vdd} 9805.0p {vdd}
+ 9820.0p 0 10805.0p 0 10820.0p {vdd} 11305.0p {vdd} 11320.0p 0 13305.0p 0 13320.0p {vdd} 13805.0p {vdd}
+ 13820.0p 0 14805.0p 0 14820.0p {vdd} 16305.0p {vdd} 16320.0p 0 17305.0p 0 17320.0p {vdd} 17805.0p {vdd}
+ 17820.0p 0 18305.0p 0 18320.0p {vdd} 19305.0p {vdd} 19320.0p 0 19805.0p 0 19820.0p {vdd} 20305.0p {vdd}
+ 20320.0p 0 21805.0p 0 21820.0p {vdd} 22305.0p {vdd} 22320.0p 0 23805.0p 0 23820.0p {vdd} 24805.0p {vdd}
+ 24820.0p 0 25805.0p 0 25820.0p {vdd} 26805.0p {vdd} 26820.0p 0 27305.0p 0 27320.0p {vdd} 27805.0p {vdd}
+ 27820.0p 0 28305.0p 0 28320.0p {vdd} 28805.0p {vdd} 28820.0p 0 29305.0p 0 29320.0p {vdd} 29805.0p {vdd}
+ 29820.0p 0)
Xtxd0 0 vbench txd0_in txd0 INVx2_ASAP7_75t_R
Vtxd1 txd1_in 0 pwl(
+ 0.0p 0 1430.0p 0 1445.0p {vdd} 1930.0p {vdd} 1945.0p 0 2430.0p 0 2445.0p {vdd} 3430.0p {vdd}
+ 3445.0p 0 3930.0p 0 3945.0p {vdd} 4430.0p {vdd} 4445.0p 0 5930.0p 0 5945.0p {vdd} 6430.0p {vdd}
+ 6445.0p 0 7930.0p 0 7945.0p {vdd} 8930.0p {vdd} 8945.0p 0 9930.0p 0 9945.0p {vdd} 10930.0p {vdd}
+ 10945.0p 0 11430.0p 0 11445.0p {vdd} 11930.0p {vdd} 11945.0p 0 12430.0p 0 12445.0p {vdd} 12930.0p {vdd}
+ 12945.0p 0 13430.0p 0 13445.0p {vdd} 13930.0p {vdd} 13945.0p 0 17430.0p 0 17445.0p {vdd} 20430.0p {vdd}
+ 20445.0p 0 20930.0p 0 20945.0p {vdd} 23430.0p {vdd} 23445.0p 0 24430.0p 0 24445.0p {vdd} 26430.0p {vdd}
+ 26445.0p 0 26930.0p 0 26945.0p {vdd} 27430.0p {vdd} 27445.0p 0 27930.0p 0 27945.0p {vdd} 29430.0p {vdd}
+ 29445.0p 0 31430.0p 0 31445.0p {vdd})
Xtxd1 0 vbench txd1_in txd1 INVx2_ASAP7_75t_R
Vtxd2 txd2_in 0 pwl(
+ 0.0p 0 1555.0p 0 1570.0p {vdd} 4555.0p {vdd} 4570.0p 0 5055.0p 0 5070.0p {vdd} 7555.0p {vdd}
+ 7570.0p 0 8555.0p 0 8570.0p {vdd} 10555.0p {vdd} 10570.0p 0 11055.0p 0 11070.0p {vdd} 11555.0p {vdd}
+ 11570.0p 0 12055.0p 0 12070.0p {vdd} 13555.0p {vdd} 13570.0p 0 15555.0p 0 15570.0p {vdd} 16555.0p {vdd}
+ 16570.0p 0 17055.0p 0 17070.0p {vdd} 18555.0p {vdd} 18570.0p 0 19055.0p 0 19070.0p {vdd} 19555.0p {vdd}
+ 19570.0p 0 20555.0p 0 20570.0p {vdd} 21555.0p {vdd} 21570.0p 0 23055.0p 0 23070.0p {vdd} 23555.0p {vdd}
+ 23570.0p 0 24055.0p 0 24070.0p {vdd} 24555.0p {vdd} 24570.0p 0 25055.0p 0 25070.0p {vdd} 26055.0p {vdd}
+ 26070.0p 0 28555.0p 0 28570.0p {vdd} 29055.0p {vdd} 29070.0p 0 29555.0p 0 29570.0p {vdd} 31555.0p {vdd}
+ 31570.0p 0 32055.0p 0 32070.0p {vdd})
Xtxd2 0 vbench txd2_in txd2 INVx2_ASAP7_75t_R
Vtxd3 txd3_in 0 pwl(
+ 0.0p 0 1180.0p 0 1195.0p {vdd} 2680.0p {vdd} 2695.0p 0 3180.0p 0 3195.0p {vdd} 3680.0p {vdd}
+ 3695.0p 0 4680.0p 0 4695.0p {vdd} 5680.0p {vdd} 5695.0p 0 7180.0p 0 7195.0p {vdd} 7680.0p {vdd}
+ 7695.0p 0 8180.0p 0 8195.0p {vdd} 8680.0p {vdd} 8695.0p 0 9180.0p 0 9195.0p {vdd} 10180.0p {vdd}
+ 10195.0p 0 12680.0p 0 12695.0p {vdd} 13180.0p {vdd} 13195.0p 0 13680.0p 0 13695.0p {vdd} 15680.0p {vdd}
+ 15695.0p 0 17180.0p 0 17195.0p {vdd} 18680.0p {vdd} 18695.0p 0 19180.0p 0 19195.0p {vdd} 20180.0p {vdd}
+ 20195.0p 0 20680.0p 0 20695.0p {vdd} 21680.0p {vdd} 21695.0p 0 22680.0p 0 22695.0p {vdd} 23180.0p {vdd}
+ 23195.0p 0 24180.0p 0 24195.0p {vdd} 24680.0p {vdd} 24695.0p 0 25180.0p 0 25195.0p {vdd} 25680.0p {vdd}
+ 25695.0p 0 26680.0p 0 26695.0p {vdd} 27180.0p {vdd} 27195.0p 0 29180.0p 0 29195.0p {vdd} 29680.0p {vdd}
+ 29695.0p 0 30680.0p 0 30695.0p {vdd})
Xtxd3 0 vbench txd3_in txd3 INVx2_ASAP7_75t_R
Vph0 ph0_in 0 pwl(
+ 0.0p 0 242.5p 0 257.5p {vdd} 492.5p {vdd} 507.5p 0 742.5p 0 757.5p {vdd} 992.5p {vdd}
+ 1007.5p 0 1242.5p 0 1257.5p {vdd} 1492.5p {vdd} 1507.5p 0 1742.5p 0 1757.5p {vdd} 1992.5p {vdd}
+ 2007.5p 0 2242.5p 0 2257.5p {vdd} 2492.5p {vdd} 2507.5p 0 2742.5p 0 2757.5p {vdd} 2992.5p {vdd}
+ 3007.5p 0 3242.5p 0 3257.5p {vdd} 3492.5p {vdd} 3507.5p 0 3742.5p 0 3757.5p {vdd} 3992.5p {vdd}
+ 4007.5p 0 4242.5p 0 4257.5p {vdd} 4492.5p {vdd} 4507.5p 0 4742.5p 0 4757.5p {vdd} 4992.5p {vdd}
+ 5007.5p 0 5242.5p 0 5257.5p {vdd} 5492.5p {vdd} 5507.5p 0 5742.5p 0 5757.5p {vdd} 5992.5p {vdd}
+ 6007.5p 0 6242.5p 0 6257.5p {vdd} 6492.5p {vdd} 6507.5p 0 6742.5p 0 6757.5p {vdd} 6992.5p {vdd}
+ 7007.5p 0 7242.5p 0 7257.5p {vdd} 7492.5p {vdd} 7507.5p 0 7742.5p 0 7757.5p {vdd} 7992.5p {vdd}
+ 8007.5p 0 8242.5p 0 8257.5p {vdd} 8492.5p {vdd} 8507.5p 0 8742.5p 0 8757.5p {vdd} 8992.5p {vdd}
+ 9007.5p 0 9242.5p 0 9257.5p {vdd} 9492.5p {vdd} 9507.5p 0 9742.5p 0 9757.5p {vdd} 9992.5p {vdd}
+ 10007.5p 0 10242.5p 0 10257.5p {vdd} 10492.5p {vdd} 10507.5p 0 10742.5p 0 10757.5p {vdd} 10992.5p {vdd}
+ 11007.5p 0 11242.5p 0 11257.5p {vdd} 11492.5p {vdd} 11507.5p 0 11742.5p 0 11757.5p {vdd} 11992.5p {vdd}
+ 12007.5p 0 12242.5p 0 12257.5p {vdd} 12492.5p {vdd} 12507.5p 0 12742.5p 0 12757.5p {vdd} 12992.5p {vdd}
+ 13007.5p 0 13242.5p 0 13257.5p {vdd} 13492.5p {vdd} 13507.5p 0 13742.5p 0 13757.5p {vdd} 13992.5p {vdd}
+ 14007.5p 0 14242.5p 0 14257.5p {vdd} 14492.5p {vdd} 14507.5p 0 14742.5p 0 14757.5p {vdd} 14992.5p {vdd}
+ 15007.5p 0 15242.5p 0 15257.5p {vdd} 15492.5p {vdd} 15507.5p 0 15742.5p 0 15757.5p {vdd} 15992.5p {vdd}
+ 16007.5p 0 16242.5p 0 16257.5p {vdd} 16492.5p {vdd} 16507.5p 0 16742.5p 0 16757.5p {vdd} 16992.5p {vdd}
+ 17007.5p 0 17242.5p 0 17257.5p {vdd} 17492.5p {vdd} 17507.5p 0 17742.5p 0 17757.5p {vdd} 17992.5p {vdd}
+ 18007.5p 0 18242.5p 0 18257.5p {vdd} 18492.5p {vdd} 18507.5p 0 18742.5p 0 18757.5p {vdd} 18992.5p {vdd}
+ 19007.5p 0 19242.5p 0 19257.5p {vdd} 19492.5p {vdd} 19507.5p 0 19742.5p 0 19757.5p {vdd} 19992.5p {vdd}
+ 20007.5p 0 20242.5p 0 20257.5p {vdd} 20492.5p {vdd} 20507.5p 0 20742.5p 0 20757.5p {vdd} 20992.5p {vdd}
+ 21007.5p 0 21242.5p 0 21257.5p {vdd} 21492.5p {vdd} 21507.5p 0 21742.5p 0 21757.5p {vdd} 21992.5p {vdd}
+ 22007.5p 0 22242.5p 0 22257.5p {vdd} 22492.5p {vdd} 22507.5p 0 22742.5p 0 22757.5p {vdd} 22992.5p {vdd}
+ 23007.5p 0 23242.5p 0 23257.5p {vdd} 23492.5p {vdd} 23507.5p 0 23742.5p 0 23757.5p {vdd} 23992.5p {vdd}
+ 24007.5p 0 24242.5p 0 24257.5p {vdd} 24492.5p {vdd} 24507.5p 0 24742.5p 0 24757.5p {vdd} 24992.5p {vdd}
+ 25007.5p 0 25242.5p 0 25257.5p {vdd} 25492.5p {vdd} 25507.5p 0 25742.5p 0 25757.5p {vdd} 25992.5p {vdd}
+ 26007.5p 0 26242.5p 0 26257.5p {vdd} 26492.5p {vdd} 26507.5p 0 26742.5p 0 26757.5p {vdd} 26992.5p {vdd}
+ 27007.5p 0 27242.5p 0 27257.5p {vdd} 27492.5p {vdd} 27507.5p 0 27742.5p 0 27757.5p {vdd} 27992.5p {vdd}
+ 28007.5p 0 28242.5p 0 28257.5p {vdd} 28492.5p {vdd} 28507.5p 0 28742.5p 0 28757.5p {vdd} 28992.5p {vdd}
+ 29007.5p 0 29242.5p 0 29257.5p {vdd} 29492.5p {vdd} 29507.5p 0 29742.5p 0 29757.5p {vdd} 29992.5p {vdd}
+ 30007.5p 0 30242.5p 0 30257.5p {vdd} 30492.5p {vdd} 30507.5p 0 30742.5p 0 30757.5p {vdd} 30992.5p {vdd}
+ 31007.5p 0 31242.5p 0 31257.5p {vdd} 31492.5p {vdd} 31507.5p 0 31742.5p 0 31757.5p {vdd} 31992.5p {vdd}
+ 32007.5p 0 32242.5p 0 32257.5p {vdd} 32492.5p {vdd} 32507.5p 0)
Xph0 0 vbench ph0_in ph0 INVx4_ASAP7_75t_R
Vph1 ph1_in 0 pwl(
+ 0.0p {vdd} 117.5p {vdd} 132.5p 0 367.5p 0 382.5p {vdd} 617.5p {vdd} 632.5p 0 867.5p 0
+ 882.5p {vdd} 1117.5p {vdd} 1132.5p 0 1367.5p 0 1382.5p {vdd} 1617.5p {vdd} 1632.5p 0 1867.5p 0
+ 1882.5p {vdd} 2117.5p {vdd} 2132.5p 0 2367.5p 0 2382.5p {vdd} 2617.5p {vdd} 2632.5p 0 2867.5p 0
+ 2882.5p {vdd} 3117.5p {vdd} 3132.5p 0 3367.5p 0 3382.5p {vdd} 3617.5p {vdd} 3632.5p 0 3867.5p 0
+ 3882.5p {vdd} 4117.5p {vdd} 4132.5p 0 4367.5p 0 4382.5p {vdd} 4617.5p {vdd} 4632.5p 0 4867.5p 0
+ 4882.5p {vdd} 5117.5p {vdd} 5132.5p 0 5367.5p 0 5382.5p {vdd} 5617.5p {vdd} 5632.5p 0 5867.5p 0
+ 5882.5p {vdd} 6117.5p {vdd} 6132.5p 0 6367.5p 0 6382.5p {vdd} 6617.5p {vdd} 6632.5p 0 6867.5p 0
+ 6882.5p {vdd} 7117.5p {vdd} 7132.5p 0 7367.5p 0 7382.5p {vdd} 7617.5p {vdd} 7632.5p 0 7867.5p 0
+ 7882.5p {vdd} 8117.5p {vdd} 8132.5p 0 8367.5p 0 8382.5p {vdd} 8617.5p {vdd} 8632.5p 0 8867.5p 0
+ 8882.5p {vdd} 9117.5p {vdd} 9132.5p 0 9367.5p 0 9382.5p {vdd} 9617.5p {vdd} 9632.5p 0 9867.5p 0
+ 9882.5p {vdd} 10117.5p {vdd} 10132.5p 0 10367.5p 0 10382.5p {vdd} 10617.5p {vdd} 10632.5p 0 10867.5p 0
+ 10882.5p {vdd} 11117.5p {vdd} 11132.5p 0 11367.5p 0 11382.5p {vdd} 11617.5p {vdd} 11632.5p 0 11867.5p 0
+ 11882.5p {vdd} 12117.5p {vdd} 12132.5p 0 12367.5p 0 12382.5p {vdd} 12617.5p {vdd} 12632.5p 0 12867.5p 0
+ 12882.5p {vdd} 13117.5p {vdd} 13132.5p 0 13367.5p 0 13382.5p {vdd} 13617.5p {vdd} 13632.5p 0 13867.5p 0
+ 13882.5p {vdd} 14117.5p {vdd} 14132.5p 0 14367.5p 0 14382.5p {vdd} 14617.5p {vdd} 14632.5p 0 14867.5p 0
+ 14882.5p {vdd} 15117.5p {vdd} 15132.5p 0 15367.5p 0 15382.5p {vdd} 15617.5p {vdd} 15632.5p 0 15867.5p 0
+ 15882.5p {vdd} 16117.5p {vdd} 16132.5p 0 16367.5p 0 16382.5p {vdd} 16617.5p {vdd} 16632.5p 0 16867.5p 0
+ 16882.5p {vdd} 17117.5p {vdd} 17132.5p 0 17367.5p 0 17382.5p {vdd} 17617.5p {vdd} 17632.5p 0 17867.5p 0
+ 17882.5p {vdd} 18117.5p {vdd} 18132.5p 0 18367.5p 0 18382.5p {vdd} 18617.5p {vdd} 18632.5p 0 18867.5p 0
+ 18882.5p {vdd} 19117.5p {vdd} 19132.5p 0 19367.5p 0 19382.5p {vdd} 19617.5p {vdd} 19632.5p 0 19867.5p 0
+ 19882.5p {vdd} 20117.5p {vdd} 20132.5p 0 20367.5p 0 20382.5p {vdd} 20617.5p {vdd} 20632.5p 0 20867.5p 0
+ 20882.5p {vdd} 21117.5p {vdd} 21132.5p 0 21367.5p 0 21382.5p {vdd} 21617.5p {vdd} 21632.5p 0 21867.5p 0
+ 21882.5p {vdd} 22117.5p {vdd} 22132.5p 0 22367.5p 0 22382.5p {vdd} 22617.5p {vdd} 22632.5p 0 22867.5p 0
+ 22882.5p {vdd} 23117.5p {vdd} 23132.5p 0 23367.5p 0 23382.5p {vdd} 23617.5p {vdd} 23632.5p 0 23867.5p 0
+ 23882.5p {vdd} 24117.5p {vdd} 24132.5p 0 24367.5p 0 24382.5p {vdd} 24617.5p {vdd} 24632.5p 0 24867.5p 0
+ 24882.5p {vdd} 25117.5p {vdd} 25132.5p 0 25367.5p 0 25382.5p {vdd} 25617.5p {vdd} 25632.5p 0 25867.5p 0
+ 25882.5p {vdd} 26117.5p {vdd} 26132.5p 0 26367.5p 0 26382.5p {vdd} 26617.5p {vdd} 26632.5p 0 26867.5p 0
+ 26882.5p {vdd} 27117.5p {vdd} 27132.5p 0 27367.5p 0 27382.5p {vdd} 27617.5p {vdd} 27632.5p 0 27867.5p 0
+ 27882.5p {vdd} 28117.5p {vdd} 28132.5p 0 28367.5p 0 28382.5p {vdd} 28617.5p {vdd} 28632.5p 0 28867.5p 0
+ 28882.5p {vdd} 29117.5p {vdd} 29132.5p 0 29367.5p 0 29382.5p {vdd} 29617.5p {vdd} 29632.5p 0 29867.5p 0
+ 29882.5p {vdd} 30117.5p {vdd} 30132.5p 0 30367.5p 0 30382.5p {vdd} 30617.5p {vdd} 30632.5p 0 30867.5p 0
+ 30882.5p {vdd} 31117.5p {vdd} 31132.5p 0 31367.5p 0 31382.5p {vdd} 31617.5p {vdd} 31632.5p 0 31867.5p 0
+ 31882.5p {vdd} 32117.5p {vdd} 32132.5p 0 32367.5p 0 32382.5p {vdd})
Xph1 0 vbench ph1_in ph1 INVx4_ASAP7_75t_R
Vph2 ph2_in 0 pwl(
+ 0.0p {vdd} 242.5p {vdd} 257.5p 0 492.5p 0 507.5p {vdd} 742.5p {vdd} 757.5p 0 992.5p 0
+ 1007.5p {vdd} 1242.5p {vdd} 1257.5p 0 1492.5p 0 1507.5p {vdd} 1742.5p {vdd} 1757.5p 0 1992.5p 0
+ 2007.5p {vdd} 2242.5p {vdd} 2257.5p 0 2492.5p 0 2507.5p {vdd} 2742.5p {vdd} 2757.5p 0 2992.5p 0
+ 3007.5p {vdd} 3242.5p {vdd} 3257.5p 0 3492.5p 0 3507.5p {vdd} 3742.5p {vdd} 3757.5p 0 3992.5p 0
+ 4007.5p {vdd} 4242.5p {vdd} 4257.5p 0 4492.5p 0 4507.5p {vdd} 4742.5p {vdd} 4757.5p 0 4992.5p 0
+ 5007.5p {vdd} 5242.5p {vdd} 5257.5p 0 5492.5p 0 5507.5p {vdd} 5742.5p {vdd} 5757.5p 0 5992.5p 0
+ 6007.5p {vdd} 6242.5p {vdd} 6257.5p 0 6492.5p 0 6507.5p {vdd} 6742.5p {vdd} 6757.5p 0 6992.5p 0
+ 7007.5p {vdd} 7242.5p {vdd} 7257.5p 0 7492.5p 0 7507.5p {vdd} 7742.5p {vdd} 7757.5p 0 7992.5p 0
+ 8007.5p {vdd} 8242.5p {vdd} 8257.5p 0 8492.5p 0 8507.5p {vdd} 8742.5p {vdd} 8757.5p 0 8992.5p 0
+ 9007.5p {vdd} 9242.5p {vdd} 9257.5p 0 9492.5p 0 9507.5p {vdd} 9742.5p {vdd} 9757.5p 0 9992.5p 0
+ 10007.5p {vdd} 10242.5p {vdd} 10257.5p 0 10492.5p 0 10507.5p {vdd} 10742.5p {vdd} 10757.5p 0 10992.5p 0
+ 11007.5p {vdd} 11242.5p {vdd} 11257.5p 0 11492.5p 0 11507.5p {vdd} 11742.5p {vdd} 11757.5p 0 11992.5p 0
+ 12007.5p {vdd} 12242.5p {vdd} 12257.5p 0 12492.5p 0 12507.5p {vdd} 12742.5p {vdd} 12757.5p 0 12992.5p 0
+ 13007.5p {vdd} 13242.5p {vdd} 13257.5p 0 13492.5p 0 13507.5p {vdd} 13742.5p {vdd} 13757.5p 0 13992.5p 0
+ 14007.5p {vdd} 14242.5p {vdd} 14257.5p 0 14492.5p 0 14507.5p {vdd} 14742.5p {vdd} 14757.5p 0 14992.5p 0
+ 15007.5p {vdd} 15242.5p {vdd} 15257.5p 0 15492.5p 0 15507.5p {vdd} 15742.5p {vdd} 15757.5p 0 15992.5p 0
+ 16007.5p {vdd} 16242.5p {vdd} 16257.5p 0 16492.5p 0 16507.5p {vdd} 16742.5p {vdd} 16757.5p 0 16992.5p 0
+ 17007.5p {vdd} 17242.5p {vdd} 17257.5p 0 17492.5p 0 17507.5p {vdd} 17742.5p {vdd} 17757.5p 0 17992.5p 0
+ 18007.5p {vdd} 18242.5p {vdd} 18257.5p 0 18492.5p 0 18507.5p {vdd} 18742.5p {vdd} 18757.5p 0 18992.5p 0
+ 19007.5p {vdd} 19242.5p {vdd} 19257.5p 0 19492.5p 0 19507.5p {vdd} 19742.5p {vdd} 19757.5p 0 19992.5p 0
+ 20007.5p {vdd} 20242.5p {vdd} 20257.5p 0 20492.5p 0 20507.5p {vdd} 20742.5p {vdd} 20757.5p 0 20992.5p 0
+ 21007.5p {vdd} 21242.5p {vdd} 21257.5p 0 21492.5p 0 21507.5p {vdd} 21742.5p {vdd} 21757.5p 0 21992.5p 0
+ 22007.5p {vdd} 22242.5p {vdd} 22257.5p 0 22492.5p 0 22507.5p {vdd} 22742.5p {vdd} 22757.5p 0 22992.5p 0
+ 23007.5p {vdd} 23242.5p {vdd} 23257.5p 0 23492.5p 0 23507.5p {vdd} 23742.5p {vdd} 23757.5p 0 23992.5p 0
+ 24007.5p {vdd} 24242.5p {vdd} 24257.5p 0 24492.5p 0 24507.5p {vdd} 24742.5p {vdd} 24757.5p 0 24992.5p 0
+ 25007.5p {vdd} 25242.5p {vdd} 25257.5p 0 25492.5p 0 25507.5p {vdd} 25742.5p {vdd} 25757.5p 0 25992.5p 0
+ 26007.5p {vdd} 26242.5p {vdd} 26257.5p 0 26492.5p 0 26507.5p {vdd} 26742.5p {vdd} 26757.5p 0 26992.5p 0
+ 27007.5p {vdd} 27242.5p {vdd} 27257.5p 0 27492.5p 0 27507.5p {vdd} 27742.5p {vdd} 27757.5p 0 27992.5p 0
+ 28007.5p {vdd} 28242.5p {vdd} 28257.5p 0 28492.5p 0 28507.5p {vdd} 28742.5p {vdd} 28757.5p 0 28992.5p 0
+ 29007.5p {vdd} 29242.5p {vdd} 29257.5p 0 29492.5p 0 29507.5p {vdd} 29742.5p {vdd} 29757.5p 0 29992.5p 0
+ 30007.5p {vdd} 30242.5p {vdd} 30257.5p 0 30492.5p 0 30507.5p {vdd} 30742.5p {vdd} 30757.5p 0 30992.5p 0
+ 31007.5p {vdd} 31242.5p {vdd} 31257.5p 0 31492.5p 0 31507.5p {vdd} 31742.5p {vdd} 31757.5p 0 31992.5p 0
+ 32007.5p {vdd} 32242.5p {vdd} 32257.5p 0 32492.5p 0 32507.5p {vdd})
Xph2 0 vbench ph2_in ph2 INVx4_ASAP7_75t_R
Vph3 ph3_in 0 pwl(
+ 0.0p 0 117.5p 0 132.5p {vdd} 367.5p {vdd} 382.5p 0 617.5p 0 632.5p {vdd} 867.5p {vdd}
+ 882.5p 0 1117.5p 0 1132.5p {vdd} 1367.5p {vdd} 1382.5p 0 1617.5p 0 1632.5p {vdd} 1867.5p {vdd}
+ 1882.5p 0 2117.5p 0 2132.5p {vdd} 2367.5p {vdd} 2382.5p 0 2617.5p 0 2632.5p {vdd} 2867.5p {vdd}
+ 2882.5p 0 3117.5p 0 3132.5p {vdd} 3367.5p {vdd} 3382.5p 0 3617.5p 0 3632.5p {vdd} 3867.5p {vdd}
+ 3882.5p 0 4117.5p 0 4132.5p {vdd} 4367.5p {vdd} 4382.5p 0 4617.5p 0 4632.5p {vdd} 4867.5p {vdd}
+ 4882.5p 0 5117.5p 0 5132.5p {vdd} 5367.5p {vdd} 5382.5p 0 5617.5p 0 5632.5p {vdd} 5867.5p {vdd}
+ 5882.5p 0 6117.5p 0 6132.5p {vdd} 6367.5p {vdd} 6382.5p 0 6617.5p 0 6632.5p {vdd} 6867.5p {vdd}
+ 6882.5p 0 7117.5p 0 7132.5p {vdd} 7367.5p {vdd} 7382.5p 0 7617.5p 0 7632.5p {vdd} 7867.5p {vdd}
+ 7882.5p 0 8117.5p 0 8132.5p {vdd} 8367.5p {vdd} 8382.5p 0 8617.5p 0 8632.5p {vdd} 8867.5p {vdd}
+ 8882.5p 0 9117.5p 0 9132.5p {vdd} 9367.5p {vdd} 9382.5p 0 9617.5p 0 9632.5p {vdd} 9867.5p {vdd}
+ 9882.5p 0 10117.5p 0 10132.5p {vdd} 10367.5p {vdd} 10382.5p 0 10617.5p 0 10632.5p {vdd} 10867.5p {vdd}
+ 10882.5p 0 11117.5p 0 11132.5p {vdd} 11367.5p {vdd} 11382.5p 0 11617.5p 0 11632.5p {vdd} 11867.5p {vdd}
+ 11882.5p 0 12117.5p 0 12132.5p {vdd} 12367.5p {vdd} 12382.5p 0 12617.5p 0 12632.5p {vdd} 12867.5p {vdd}
+ 12882.5p 0 13117.5p 0 13132.5p {vdd} 13367.5p {vdd} 13382.5p 0 13617.5p 0 13632.5p {vdd} 13867.5p {vdd}
+ 13882.5p 0 14117.5p 0 14132.5p {vdd} 14367.5p {vdd} 14382.5p 0 14617.5p 0 14632.5p {vdd} 14867.5p {vdd}
+ 14882.5p 0 15117.5p 0 15132.5p {vdd} 15367.5p {vdd} 15382.5p 0 15617.5p 0 15632.5p {vdd} 15867.5p {vdd}
+ 15882.5p 0 16117.5p 0 16132.5p {vdd} 16367.5p {vdd} 16382.5p 0 16617.5p 0 16632.5p {vdd} 16867.5p {vdd}
+ 16882.5p 0 17117.5p 0 17132.5p {vdd} 17367.5p {vdd} 17382.5p 0 17617.5p 0 17632.5p {vdd} 17867.5p {vdd}
+ 17882.5p 0 18117.5p 0 18132.5p {vdd} 18367.5p {vdd} 18382.5p 0 18617.5p 0 18632.5p {vdd} 18867.5p {vdd}
+ 18882.5p 0 19117.5p 0 19132.5p {vdd} 19367.5p {vdd} 19382.5p 0 19617.5p 0 19632.5p {vdd} 19867.5p {vdd}
+ 19882.5p 0 20117.5p 0 20132.5p {vdd} 20367.5p {vdd} 20382.5p 0 20617.5p 0 20632.5p {vdd} 20867.5p {vdd}
+ 20882.5p 0 21117.5p 0 21132.5p {vdd} 21367.5p {vdd} 21382.5p 0 21617.5p 0 21632.5p {vdd} 21867.5p {vdd}
+ 21882.5p 0 22117.5p 0 22132.5p {vdd} 22367.5p {vdd} 22382.5p 0 22617.5p 0 22632.5p {vdd} 22867.5p {vdd}
+ 22882.5p 0 23117.5p 0 23132.5p {vdd} 23367.5p {vdd} 23382.5p 0 23617.5p 0 23632.5p {vdd} 23867.5p {vdd}
+ 23882.5p 0 24117.5p 0 24132.5p {vdd} 24367.5p {vdd} 24382.5p 0 24617.5p 0 24632.5p {vdd} 24867.5p {vdd}
+ 24882.5p 0 25117.5p 0 25132.5p {vdd} 25367.5p {vdd} 25382.5p 0 25617.5p 0 25632.5p {vdd} 25867.5p {vdd}
+ 25882.5p 0 26117.5p 0 26132.5p {vdd} 26367.5p {vdd} 26382.5p 0 26617.5p 0 26632.5p {vdd} 26867.5p {vdd}
+ 26882.5p 0 27117.5p 0 27132.5p {vdd} 27367.5p {vdd} 27382.5p 0 27617.5p 0 27632.5p {vdd} 27867.5p {vdd}
+ 27882.5p 0 28117.5p 0 28132.5p {vdd} 28367.5p {vdd} 28382.5p 0 28617.5p 0 28632.5p {vdd} 28867.5p {vdd}
+ 28882.5p 0 29117.5p 0 29132.5p {vdd} 29367.5p {vdd} 29382.5p 0 29617.5p 0 29632.5p {vdd} 29867.5p {vdd}
+ 29882.5p 0 30117.5p 0 30132.5p {vdd} 30367.5p {vdd} 30382.5p 0 30617.5p 0 30632.5p {vdd} 30867.5p {vdd}
+ 30882.5p 0 31117.5p 0 31132.5p {vdd} 31367.5p {vdd} 31382.5p 0 31617.5p 0 31632.5p {vdd} 31867.5p {vdd}
+ 31882.5p 0 32117.5p 0 32132.5p {vdd} 32367.5p {vdd} 32382.5p 0)
Xph3 0 vbench ph3_in ph3 INVx4_ASAP7_75t_R

* the slice at code 6 (c0..c5 = 0, c6..c11 = 1)
Xslice txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 0 0 0 0 0 0 chi chi chi chi chi chi enref txpad vddd 0 tx_slice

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
tran 0.5p 32500p 0 1p
meas tran vdd_v find v(vddd) at=100p > /dev/null
let v50 = 0.5 * vdd_v
let v20 = 0.2 * vdd_v
let v80 = 0.8 * vdd_v
* y before and after each window opens: an edge where they differ by more than vdd/2
let nr = 0
let nf = 0
let sr = 0
let sf = 0
let rmin = 1
let rmax = -1
let fmin = 1
let fmax = -1
let er = 0
let ef = 0
let ermax = 0
let efmax = 0
let sc0 = 0
let sc1 = 0
let sc2 = 0
let sc3 = 0
let nc0 = 0
let nc1 = 0
let nc2 = 0
let nc3 = 0
let r41 = 0
let r40 = 0
let f41 = 0
let f40 = 0
let r31 = 0
let r30 = 0
let f31 = 0
let f30 = 0
let nr41 = 0
let nr40 = 0
let nf41 = 0
let nf40 = 0
let nr31 = 0
let nr30 = 0
let nf31 = 0
let nf30 = 0
let n = 127
while n < 254
  let tn = 500e-12 + n * 125e-12
  let tb = tn - 2e-12
  let ta = tn + 110e-12
  let tp = tn - 30e-12
  meas tran ybef find v(xslice.y) at=$&tb > /dev/null
  meas tran yaft find v(xslice.y) at=$&ta > /dev/null
  let got = 0
  let ph = n - 4 * floor(n / 4)
  if ph = 0
    meas tran tph when v(ph0)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if ph = 1
    meas tran tph when v(ph1)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if ph = 2
    meas tran tph when v(ph2)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if ph = 3
    meas tran tph when v(ph3)=$&v50 rise=1 td=$&tp > /dev/null
  end
  if yaft - ybef > v50
    meas tran ty when v(xslice.y)=$&v50 rise=1 td=$&tn > /dev/null
    meas tran t20 when v(xslice.y)=$&v20 rise=1 td=$&tn > /dev/null
    meas tran t80 when v(xslice.y)=$&v80 rise=1 td=$&tn > /dev/null
    let d = ty - tph
    let e = t80 - t20
    let nr = nr + 1
    let got = 1
    let up = 1
    let sr = sr + d
    let er = er + e
    if d < rmin
      let rmin = d
    end
    if d > rmax
      let rmax = d
    end
    if e > ermax
      let ermax = e
    end
  end
  if ybef - yaft > v50
    meas tran ty when v(xslice.y)=$&v50 fall=1 td=$&tn > /dev/null
    meas tran t80 when v(xslice.y)=$&v80 fall=1 td=$&tn > /dev/null
    meas tran t20 when v(xslice.y)=$&v20 fall=1 td=$&tn > /dev/null
    let d = ty - tph
    let e = t20 - t80
    let nf = nf + 1
    let got = 1
    let up = 0
    let sf = sf + d
    let ef = ef + e
    if d < fmin
      let fmin = d
    end
    if d > fmax
      let fmax = d
    end
    if e > efmax
      let efmax = e
    end
  end
  if got = 1
    let t4 = tn - 390e-12
    let t3 = tn - 265e-12
    meas tran y4 find v(xslice.y) at=$&t4 > /dev/null
    meas tran y3 find v(xslice.y) at=$&t3 > /dev/null
    if up = 1
      if y4 > v50
        let r41 = r41 + d
        let nr41 = nr41 + 1
      else
        let r40 = r40 + d
        let nr40 = nr40 + 1
      end
      if y3 > v50
        let r31 = r31 + d
        let nr31 = nr31 + 1
      else
        let r30 = r30 + d
        let nr30 = nr30 + 1
      end
    else
      if y4 > v50
        let f41 = f41 + d
        let nf41 = nf41 + 1
      else
        let f40 = f40 + d
        let nf40 = nf40 + 1
      end
      if y3 > v50
        let f31 = f31 + d
        let nf31 = nf31 + 1
      else
        let f30 = f30 + d
        let nf30 = nf30 + 1
      end
    end
    if ph = 0
      let sc0 = sc0 + d
      let nc0 = nc0 + 1
    end
    if ph = 1
      let sc1 = sc1 + d
      let nc1 = nc1 + 1
    end
    if ph = 2
      let sc2 = sc2 + d
      let nc2 = nc2 + 1
    end
    if ph = 3
      let sc3 = sc3 + d
      let nc3 = nc3 + 1
    end
  end
  let n = n + 1
end
let cell0_ps = sc0 / nc0 * 1e12
let cell1_ps = sc1 / nc1 * 1e12
let cell2_ps = sc2 / nc2 * 1e12
let cell3_ps = sc3 / nc3 * 1e12
let rise_b4is1_ps = r41 / nr41 * 1e12
let rise_b4is0_ps = r40 / nr40 * 1e12
let fall_b4is1_ps = f41 / nf41 * 1e12
let fall_b4is0_ps = f40 / nf40 * 1e12
let rise_b3is1_ps = r31 / nr31 * 1e12
let rise_b3is0_ps = r30 / nr30 * 1e12
let fall_b3is1_ps = f31 / nf31 * 1e12
let fall_b3is0_ps = f30 / nf30 * 1e12
let mux_delay_rise_ps = sr / nr * 1e12
let mux_delay_fall_ps = sf / nf * 1e12
let mux_delay_rise_pp_ps = (rmax - rmin) * 1e12
let mux_delay_fall_pp_ps = (fmax - fmin) * 1e12
let lo = rmin
if fmin < lo
  let lo = fmin
end
let hi = rmax
if fmax > hi
  let hi = fmax
end
let mux_delay_pp_ps = (hi - lo) * 1e12
let mux_skew_ps = mux_delay_rise_ps - mux_delay_fall_ps
let y_rise_ps = er / nr * 1e12
let y_fall_ps = ef / nf * 1e12
let y_rise_max_ps = ermax * 1e12
let y_fall_max_ps = efmax * 1e12
let y_edges = nr + nf
* the phases' edges at the mux and the data's lead, in the measured period
meas tran p20 when v(ph0)=$&v20 rise=1 td=16300p > /dev/null
meas tran p80 when v(ph0)=$&v80 rise=1 td=16300p > /dev/null
let ph_rise_ps = (p80 - p20) * 1e12
meas tran td0 when v(txd0)=$&v50 cross=1 td=16300p > /dev/null
let tw = td0 + 100e-12
meas tran tw0 when v(ph0)=$&v50 rise=1 td=$&tw > /dev/null
let data_lead_ps = (tw0 - td0) * 1e12
echo "mux_delay_rise_ps = $&mux_delay_rise_ps"
echo "mux_delay_fall_ps = $&mux_delay_fall_ps"
echo "mux_delay_rise_pp_ps = $&mux_delay_rise_pp_ps"
echo "mux_delay_fall_pp_ps = $&mux_delay_fall_pp_ps"
echo "mux_delay_pp_ps = $&mux_delay_pp_ps"
echo "mux_skew_ps = $&mux_skew_ps"
echo "y_rise_ps = $&y_rise_ps"
echo "y_fall_ps = $&y_fall_ps"
echo "y_rise_max_ps = $&y_rise_max_ps"
echo "y_fall_max_ps = $&y_fall_max_ps"
echo "ph_rise_ps = $&ph_rise_ps"
echo "data_lead_ps = $&data_lead_ps"
echo "y_edges = $&y_edges"
echo "mux_delay_cell0_ps = $&cell0_ps"
echo "mux_delay_cell1_ps = $&cell1_ps"
echo "mux_delay_cell2_ps = $&cell2_ps"
echo "mux_delay_cell3_ps = $&cell3_ps"
echo "mux_rise_b4is1_ps = $&rise_b4is1_ps"
echo "mux_rise_b4is0_ps = $&rise_b4is0_ps"
echo "mux_fall_b4is1_ps = $&fall_b4is1_ps"
echo "mux_fall_b4is0_ps = $&fall_b4is0_ps"
echo "mux_rise_b3is1_ps = $&rise_b3is1_ps"
echo "mux_rise_b3is0_ps = $&rise_b3is0_ps"
echo "mux_fall_b3is1_ps = $&fall_b3is1_ps"
echo "mux_fall_b3is0_ps = $&fall_b3is0_ps"
.endc
.end
