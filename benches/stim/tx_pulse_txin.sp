* Vtxin0, Vtxin1, Vtxin2, Vtxin3: txd0..3's inputs (the complement of bits 4k + i; 195 bits of PRBS7 at 8 Gb/s, 15
* ps edges); PWL written as text, included by blocks/tx_pulse/tx_pulse_tb_pulses.sp.
Vtxin0 txin0 0 pwl(
+ 0p 0 1305p 0 1320p {vdd} 2805p {vdd} 2820p 0 3305p 0 3320p {vdd} 4305p {vdd} 4320p 0 4805p 0
+ 4820p {vdd} 5805p {vdd} 5820p 0 6805p 0 6820p {vdd} 7305p {vdd} 7320p 0 8305p 0 8320p {vdd} 8805p {vdd}
+ 8820p 0 9305p 0 9320p {vdd} 9805p {vdd} 9820p 0 10805p 0 10820p {vdd} 11305p {vdd} 11320p 0 13305p 0
+ 13320p {vdd} 13805p {vdd} 13820p 0 14805p 0 14820p {vdd} 16305p {vdd} 16320p 0 17305p 0 17320p {vdd} 17805p {vdd}
+ 17820p 0 18305p 0 18320p {vdd} 19305p {vdd} 19320p 0 19805p 0 19820p {vdd} 20305p {vdd} 20320p 0 21805p 0
+ 21820p {vdd} 22305p {vdd} 22320p 0 23805p 0 23820p {vdd})
Vtxin1 txin1 0 pwl(
+ 0p 0 1430p 0 1445p {vdd} 1930p {vdd} 1945p 0 2430p 0 2445p {vdd} 3430p {vdd} 3445p 0 3930p 0
+ 3945p {vdd} 4430p {vdd} 4445p 0 5930p 0 5945p {vdd} 6430p {vdd} 6445p 0 7930p 0 7945p {vdd} 8930p {vdd}
+ 8945p 0 9930p 0 9945p {vdd} 10930p {vdd} 10945p 0 11430p 0 11445p {vdd} 11930p {vdd} 11945p 0 12430p 0
+ 12445p {vdd} 12930p {vdd} 12945p 0 13430p 0 13445p {vdd} 13930p {vdd} 13945p 0 17430p 0 17445p {vdd} 20430p {vdd}
+ 20445p 0 20930p 0 20945p {vdd} 23430p {vdd} 23445p 0 24430p 0 24445p {vdd})
Vtxin2 txin2 0 pwl(
+ 0p 0 1555p 0 1570p {vdd} 4555p {vdd} 4570p 0 5055p 0 5070p {vdd} 7555p {vdd} 7570p 0 8555p 0
+ 8570p {vdd} 10555p {vdd} 10570p 0 11055p 0 11070p {vdd} 11555p {vdd} 11570p 0 12055p 0 12070p {vdd} 13555p {vdd}
+ 13570p 0 15555p 0 15570p {vdd} 16555p {vdd} 16570p 0 17055p 0 17070p {vdd} 18555p {vdd} 18570p 0 19055p 0
+ 19070p {vdd} 19555p {vdd} 19570p 0 20555p 0 20570p {vdd} 21555p {vdd} 21570p 0 23055p 0 23070p {vdd} 23555p {vdd}
+ 23570p 0 24055p 0 24070p {vdd} 24555p {vdd} 24570p 0)
Vtxin3 txin3 0 pwl(
+ 0p 0 1180p 0 1195p {vdd} 2680p {vdd} 2695p 0 3180p 0 3195p {vdd} 3680p {vdd} 3695p 0 4680p 0
+ 4695p {vdd} 5680p {vdd} 5695p 0 7180p 0 7195p {vdd} 7680p {vdd} 7695p 0 8180p 0 8195p {vdd} 8680p {vdd}
+ 8695p 0 9180p 0 9195p {vdd} 10180p {vdd} 10195p 0 12680p 0 12695p {vdd} 13180p {vdd} 13195p 0 13680p 0
+ 13695p {vdd} 15680p {vdd} 15695p 0 17180p 0 17195p {vdd} 18680p {vdd} 18695p 0 19180p 0 19195p {vdd} 20180p {vdd}
+ 20195p 0 20680p 0 20695p {vdd} 21680p {vdd} 21695p 0 22680p 0 22695p {vdd} 23180p {vdd} 23195p 0 24180p 0
+ 24195p {vdd})
