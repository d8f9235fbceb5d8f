* Vtxd0: txd0's input (data, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
Vtxd0 txd0_in 0 pwl(
+ 0.0p {alo} 1305.0p {alo} 1320.0p {ahi} 2805.0p {ahi} 2820.0p {alo} 3305.0p {alo} 3320.0p {ahi} 4305.0p {ahi}
+ 4320.0p {alo} 4805.0p {alo} 4820.0p {ahi} 5805.0p {ahi} 5820.0p {alo} 6805.0p {alo} 6820.0p {ahi} 7305.0p {ahi}
+ 7320.0p {alo} 8305.0p {alo} 8320.0p {ahi} 8805.0p {ahi} 8820.0p {alo} 9305.0p {alo} 9320.0p {ahi} 9805.0p {ahi}
+ 9820.0p {alo} 10805.0p {alo} 10820.0p {ahi} 11305.0p {ahi} 11320.0p {alo} 13305.0p {alo} 13320.0p {ahi} 13805.0p {ahi}
+ 13820.0p {alo} 14805.0p {alo} 14820.0p {ahi} 16305.0p {ahi} 16320.0p {alo} 24305.0p {alo} 24320.0p {ahi})
