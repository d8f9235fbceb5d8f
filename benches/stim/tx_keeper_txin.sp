* Vtxin0, Vtxin1, Vtxin2, Vtxin3: txd0..3's inputs (the complement of bits 4k + i: PRBS7, the runs of ones and
* zeros, held still by still and abit); PWL written as text, included by blocks/tx_keeper/tx_keeper_tb_hold.sp.
Vtxin0 txin0 0 dc {vdd*(1-abit)} pwl(
+ 0p {vdd*still*(1-abit)} 1305p {vdd*still*(1-abit)} 1320p {vdd*(1-still*abit)} 2805p {vdd*(1-still*abit)} 2820p {vdd*still*(1-abit)} 3305p {vdd*still*(1-abit)} 3320p {vdd*(1-still*abit)} 4305p {vdd*(1-still*abit)} 4320p {vdd*still*(1-abit)} 4805p {vdd*still*(1-abit)}
+ 4820p {vdd*(1-still*abit)} 5805p {vdd*(1-still*abit)} 5820p {vdd*still*(1-abit)} 6805p {vdd*still*(1-abit)} 6820p {vdd*(1-still*abit)} 7305p {vdd*(1-still*abit)} 7320p {vdd*still*(1-abit)} 8305p {vdd*still*(1-abit)} 8320p {vdd*(1-still*abit)} 8805p {vdd*(1-still*abit)}
+ 8820p {vdd*still*(1-abit)} 9305p {vdd*still*(1-abit)} 9320p {vdd*(1-still*abit)} 9805p {vdd*(1-still*abit)} 9820p {vdd*still*(1-abit)} 10805p {vdd*still*(1-abit)} 10820p {vdd*(1-still*abit)} 11305p {vdd*(1-still*abit)} 11320p {vdd*still*(1-abit)} 20305p {vdd*still*(1-abit)}
+ 20320p {vdd*(1-still*abit)} 28305p {vdd*(1-still*abit)} 28320p {vdd*still*(1-abit)})
Vtxin1 txin1 0 dc {vdd*(1-abit)} pwl(
+ 0p {vdd*still*(1-abit)} 1430p {vdd*still*(1-abit)} 1445p {vdd*(1-still*abit)} 1930p {vdd*(1-still*abit)} 1945p {vdd*still*(1-abit)} 2430p {vdd*still*(1-abit)} 2445p {vdd*(1-still*abit)} 3430p {vdd*(1-still*abit)} 3445p {vdd*still*(1-abit)} 3930p {vdd*still*(1-abit)}
+ 3945p {vdd*(1-still*abit)} 4430p {vdd*(1-still*abit)} 4445p {vdd*still*(1-abit)} 5930p {vdd*still*(1-abit)} 5945p {vdd*(1-still*abit)} 6430p {vdd*(1-still*abit)} 6445p {vdd*still*(1-abit)} 7930p {vdd*still*(1-abit)} 7945p {vdd*(1-still*abit)} 8930p {vdd*(1-still*abit)}
+ 8945p {vdd*still*(1-abit)} 9930p {vdd*still*(1-abit)} 9945p {vdd*(1-still*abit)} 10930p {vdd*(1-still*abit)} 10945p {vdd*still*(1-abit)} 11430p {vdd*still*(1-abit)} 11445p {vdd*(1-still*abit)} 11930p {vdd*(1-still*abit)} 11945p {vdd*still*(1-abit)} 20430p {vdd*still*(1-abit)}
+ 20445p {vdd*(1-still*abit)} 28430p {vdd*(1-still*abit)} 28445p {vdd*still*(1-abit)})
Vtxin2 txin2 0 dc {vdd*(1-abit)} pwl(
+ 0p {vdd*still*(1-abit)} 1555p {vdd*still*(1-abit)} 1570p {vdd*(1-still*abit)} 4555p {vdd*(1-still*abit)} 4570p {vdd*still*(1-abit)} 5055p {vdd*still*(1-abit)} 5070p {vdd*(1-still*abit)} 7555p {vdd*(1-still*abit)} 7570p {vdd*still*(1-abit)} 8555p {vdd*still*(1-abit)}
+ 8570p {vdd*(1-still*abit)} 10555p {vdd*(1-still*abit)} 10570p {vdd*still*(1-abit)} 11055p {vdd*still*(1-abit)} 11070p {vdd*(1-still*abit)} 11555p {vdd*(1-still*abit)} 11570p {vdd*still*(1-abit)} 12055p {vdd*still*(1-abit)} 12070p {vdd*(1-still*abit)} 12555p {vdd*(1-still*abit)}
+ 12570p {vdd*still*(1-abit)} 20555p {vdd*still*(1-abit)} 20570p {vdd*(1-still*abit)} 28555p {vdd*(1-still*abit)} 28570p {vdd*still*(1-abit)})
Vtxin3 txin3 0 dc {vdd*(1-abit)} pwl(
+ 0p {vdd*still*(1-abit)} 1180p {vdd*still*(1-abit)} 1195p {vdd*(1-still*abit)} 2680p {vdd*(1-still*abit)} 2695p {vdd*still*(1-abit)} 3180p {vdd*still*(1-abit)} 3195p {vdd*(1-still*abit)} 3680p {vdd*(1-still*abit)} 3695p {vdd*still*(1-abit)} 4680p {vdd*still*(1-abit)}
+ 4695p {vdd*(1-still*abit)} 5680p {vdd*(1-still*abit)} 5695p {vdd*still*(1-abit)} 7180p {vdd*still*(1-abit)} 7195p {vdd*(1-still*abit)} 7680p {vdd*(1-still*abit)} 7695p {vdd*still*(1-abit)} 8180p {vdd*still*(1-abit)} 8195p {vdd*(1-still*abit)} 8680p {vdd*(1-still*abit)}
+ 8695p {vdd*still*(1-abit)} 9180p {vdd*still*(1-abit)} 9195p {vdd*(1-still*abit)} 10180p {vdd*(1-still*abit)} 10195p {vdd*still*(1-abit)} 20680p {vdd*still*(1-abit)} 20695p {vdd*(1-still*abit)} 28680p {vdd*(1-still*abit)} 28695p {vdd*still*(1-abit)})
