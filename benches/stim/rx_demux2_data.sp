* vdat: the real bit's data (PRBS7 from state 0x35, 64 bits at 8 Gb/s, 15 ps edges, delayed by tdat + sh); PWL
* written as text, included by blocks/rx_demux2/rx_demux2_tb_margins.sp.
vdat dsrc vss pwl(
+ 0p 0 117.5p 0 132.5p {vdd} 367.5p {vdd} 382.5p 0 492.5p 0 507.5p {vdd} 617.5p {vdd} 632.5p 0 742.5p 0 757.5p
+ {vdd} 992.5p {vdd} 1007.5p 0 1117.5p 0 1132.5p {vdd} 1617.5p {vdd} 1632.5p 0 1742.5p 0 1757.5p {vdd} 1992.5p
+ {vdd} 2007.5p 0 2367.5p 0 2382.5p {vdd} 2617.5p {vdd} 2632.5p 0 2742.5p 0 2757.5p {vdd} 2867.5p {vdd} 2882.5p 0
+ 3117.5p 0 3132.5p {vdd} 3242.5p {vdd} 3257.5p 0 3367.5p 0 3382.5p {vdd} 3742.5p {vdd} 3757.5p 0 3867.5p 0
+ 3882.5p {vdd} 4242.5p {vdd} 4257.5p 0 4492.5p 0 4507.5p {vdd} 4742.5p {vdd} 4757.5p 0 4992.5p 0 5007.5p {vdd}
+ 5117.5p {vdd} 5132.5p 0 5242.5p 0 5257.5p {vdd} 5367.5p {vdd} 5382.5p 0 5492.5p 0 5507.5p {vdd} 5617.5p {vdd}
+ 5632.5p 0 5742.5p 0 5757.5p {vdd} 6617.5p {vdd} 6632.5p 0 7367.5p 0 7382.5p {vdd} 7492.5p {vdd} 7507.5p 0)
+ td={tdat+sh}
