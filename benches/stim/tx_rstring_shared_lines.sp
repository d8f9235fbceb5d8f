* Vl0..Vl8: the nine lines' driver inputs (each the complement of its line's bits, into a kit inverter): per line
* 127 bits of PRBS7 (x^7 + x^6 + 1; line j from the sequence of seed all ones shifted by 14*j bits, so that
* every line runs its own phase), then 64 ones and 64 zeros on every line at once, and a one; 8 Gb/s, bit n held
* from 500 ps + n*125 ps, 15 ps edges centred there. Levels {ahi} / {alo} as in benches/stim/tx_rstring_txd0.sp
* (static at abit when dyn = 0). PWL written as text (from halswing.measure.prbs7), included by
* blocks/tx_rstring/tx_rstring_tb_shared.sp.
Vl0 l0_in 0 pwl(
+ 0.0p {alo} 1367.5p {alo} 1382.5p {ahi} 2117.5p {ahi} 2132.5p {alo} 2242.5p {alo} 2257.5p {ahi} 2867.5p {ahi} 2882.5p {alo}
+ 3117.5p {alo} 3132.5p {ahi} 3617.5p {ahi} 3632.5p {alo} 3742.5p {alo} 3757.5p {ahi} 3867.5p {ahi} 3882.5p {alo} 3992.5p {alo} 4007.5p {ahi}
+ 4367.5p {ahi} 4382.5p {alo} 4867.5p {alo} 4882.5p {ahi} 5117.5p {ahi} 5132.5p {alo} 5242.5p {alo} 5257.5p {ahi} 5617.5p {ahi} 5632.5p {alo}
+ 5742.5p {alo} 5757.5p {ahi} 5867.5p {ahi} 5882.5p {alo} 6117.5p {alo} 6132.5p {ahi} 6367.5p {ahi} 6382.5p {alo} 6742.5p {alo} 6757.5p {ahi}
+ 6867.5p {ahi} 6882.5p {alo} 6992.5p {alo} 7007.5p {ahi} 7117.5p {ahi} 7132.5p {alo} 7242.5p {alo} 7257.5p {ahi} 7492.5p {ahi} 7507.5p {alo}
+ 8117.5p {alo} 8132.5p {ahi} 8242.5p {ahi} 8257.5p {alo} 8367.5p {alo} 8382.5p {ahi} 8867.5p {ahi} 8882.5p {alo} 9242.5p {alo} 9257.5p {ahi}
+ 9617.5p {ahi} 9632.5p {alo} 9742.5p {alo} 9757.5p {ahi} 9992.5p {ahi} 10007.5p {alo} 10117.5p {alo} 10132.5p {ahi} 10367.5p {ahi} 10382.5p {alo}
+ 10617.5p {alo} 10632.5p {ahi} 10742.5p {ahi} 10757.5p {alo} 10992.5p {alo} 11007.5p {ahi} 11117.5p {ahi} 11132.5p {alo} 11242.5p {alo} 11257.5p {ahi}
+ 11367.5p {ahi} 11382.5p {alo} 11617.5p {alo} 11632.5p {ahi} 11742.5p {ahi} 11757.5p {alo} 12242.5p {alo} 12257.5p {ahi} 12367.5p {ahi} 12382.5p {alo}
+ 12617.5p {alo} 12632.5p {ahi} 12992.5p {ahi} 13007.5p {alo} 13242.5p {alo} 13257.5p {ahi} 13367.5p {ahi} 13382.5p {alo} 13492.5p {alo} 13507.5p {ahi}
+ 13742.5p {ahi} 13757.5p {alo} 13867.5p {alo} 13882.5p {ahi} 13992.5p {ahi} 14007.5p {alo} 14367.5p {alo} 14382.5p {ahi} 14492.5p {ahi} 14507.5p {alo}
+ 14867.5p {alo} 14882.5p {ahi} 15117.5p {ahi} 15132.5p {alo} 15367.5p {alo} 15382.5p {ahi} 15617.5p {ahi} 15632.5p {alo} 15742.5p {alo} 15757.5p {ahi}
+ 15867.5p {ahi} 15882.5p {alo} 15992.5p {alo} 16007.5p {ahi} 16117.5p {ahi} 16132.5p {alo} 16242.5p {alo} 16257.5p {ahi} 16367.5p {ahi} 16382.5p {alo}
+ 24367.5p {alo} 24382.5p {ahi} 32367.5p {ahi} 32382.5p {alo}
+ )
Vl1 l1_in 0 pwl(
+ 0.0p {ahi} 1117.5p {ahi} 1132.5p {alo} 1367.5p {alo} 1382.5p {ahi} 1867.5p {ahi} 1882.5p {alo} 1992.5p {alo} 2007.5p {ahi}
+ 2117.5p {ahi} 2132.5p {alo} 2242.5p {alo} 2257.5p {ahi} 2617.5p {ahi} 2632.5p {alo} 3117.5p {alo} 3132.5p {ahi} 3367.5p {ahi} 3382.5p {alo}
+ 3492.5p {alo} 3507.5p {ahi} 3867.5p {ahi} 3882.5p {alo} 3992.5p {alo} 4007.5p {ahi} 4117.5p {ahi} 4132.5p {alo} 4367.5p {alo} 4382.5p {ahi}
+ 4617.5p {ahi} 4632.5p {alo} 4992.5p {alo} 5007.5p {ahi} 5117.5p {ahi} 5132.5p {alo} 5242.5p {alo} 5257.5p {ahi} 5367.5p {ahi} 5382.5p {alo}
+ 5492.5p {alo} 5507.5p {ahi} 5742.5p {ahi} 5757.5p {alo} 6367.5p {alo} 6382.5p {ahi} 6492.5p {ahi} 6507.5p {alo} 6617.5p {alo} 6632.5p {ahi}
+ 7117.5p {ahi} 7132.5p {alo} 7492.5p {alo} 7507.5p {ahi} 7867.5p {ahi} 7882.5p {alo} 7992.5p {alo} 8007.5p {ahi} 8242.5p {ahi} 8257.5p {alo}
+ 8367.5p {alo} 8382.5p {ahi} 8617.5p {ahi} 8632.5p {alo} 8867.5p {alo} 8882.5p {ahi} 8992.5p {ahi} 9007.5p {alo} 9242.5p {alo} 9257.5p {ahi}
+ 9367.5p {ahi} 9382.5p {alo} 9492.5p {alo} 9507.5p {ahi} 9617.5p {ahi} 9632.5p {alo} 9867.5p {alo} 9882.5p {ahi} 9992.5p {ahi} 10007.5p {alo}
+ 10492.5p {alo} 10507.5p {ahi} 10617.5p {ahi} 10632.5p {alo} 10867.5p {alo} 10882.5p {ahi} 11242.5p {ahi} 11257.5p {alo} 11492.5p {alo} 11507.5p {ahi}
+ 11617.5p {ahi} 11632.5p {alo} 11742.5p {alo} 11757.5p {ahi} 11992.5p {ahi} 12007.5p {alo} 12117.5p {alo} 12132.5p {ahi} 12242.5p {ahi} 12257.5p {alo}
+ 12617.5p {alo} 12632.5p {ahi} 12742.5p {ahi} 12757.5p {alo} 13117.5p {alo} 13132.5p {ahi} 13367.5p {ahi} 13382.5p {alo} 13617.5p {alo} 13632.5p {ahi}
+ 13867.5p {ahi} 13882.5p {alo} 13992.5p {alo} 14007.5p {ahi} 14117.5p {ahi} 14132.5p {alo} 14242.5p {alo} 14257.5p {ahi} 14367.5p {ahi} 14382.5p {alo}
+ 14492.5p {alo} 14507.5p {ahi} 14617.5p {ahi} 14632.5p {alo} 15492.5p {alo} 15507.5p {ahi} 16242.5p {ahi} 16257.5p {alo} 24367.5p {alo} 24382.5p {ahi}
+ 32367.5p {ahi} 32382.5p {alo}
+ )
Vl2 l2_in 0 pwl(
+ 0.0p {ahi} 867.5p {ahi} 882.5p {alo} 1367.5p {alo} 1382.5p {ahi} 1617.5p {ahi} 1632.5p {alo} 1742.5p {alo} 1757.5p {ahi}
+ 2117.5p {ahi} 2132.5p {alo} 2242.5p {alo} 2257.5p {ahi} 2367.5p {ahi} 2382.5p {alo} 2617.5p {alo} 2632.5p {ahi} 2867.5p {ahi} 2882.5p {alo}
+ 3242.5p {alo} 3257.5p {ahi} 3367.5p {ahi} 3382.5p {alo} 3492.5p {alo} 3507.5p {ahi} 3617.5p {ahi} 3632.5p {alo} 3742.5p {alo} 3757.5p {ahi}
+ 3992.5p {ahi} 4007.5p {alo} 4617.5p {alo} 4632.5p {ahi} 4742.5p {ahi} 4757.5p {alo} 4867.5p {alo} 4882.5p {ahi} 5367.5p {ahi} 5382.5p {alo}
+ 5742.5p {alo} 5757.5p {ahi} 6117.5p {ahi} 6132.5p {alo} 6242.5p {alo} 6257.5p {ahi} 6492.5p {ahi} 6507.5p {alo} 6617.5p {alo} 6632.5p {ahi}
+ 6867.5p {ahi} 6882.5p {alo} 7117.5p {alo} 7132.5p {ahi} 7242.5p {ahi} 7257.5p {alo} 7492.5p {alo} 7507.5p {ahi} 7617.5p {ahi} 7632.5p {alo}
+ 7742.5p {alo} 7757.5p {ahi} 7867.5p {ahi} 7882.5p {alo} 8117.5p {alo} 8132.5p {ahi} 8242.5p {ahi} 8257.5p {alo} 8742.5p {alo} 8757.5p {ahi}
+ 8867.5p {ahi} 8882.5p {alo} 9117.5p {alo} 9132.5p {ahi} 9492.5p {ahi} 9507.5p {alo} 9742.5p {alo} 9757.5p {ahi} 9867.5p {ahi} 9882.5p {alo}
+ 9992.5p {alo} 10007.5p {ahi} 10242.5p {ahi} 10257.5p {alo} 10367.5p {alo} 10382.5p {ahi} 10492.5p {ahi} 10507.5p {alo} 10867.5p {alo} 10882.5p {ahi}
+ 10992.5p {ahi} 11007.5p {alo} 11367.5p {alo} 11382.5p {ahi} 11617.5p {ahi} 11632.5p {alo} 11867.5p {alo} 11882.5p {ahi} 12117.5p {ahi} 12132.5p {alo}
+ 12242.5p {alo} 12257.5p {ahi} 12367.5p {ahi} 12382.5p {alo} 12492.5p {alo} 12507.5p {ahi} 12617.5p {ahi} 12632.5p {alo} 12742.5p {alo} 12757.5p {ahi}
+ 12867.5p {ahi} 12882.5p {alo} 13742.5p {alo} 13757.5p {ahi} 14492.5p {ahi} 14507.5p {alo} 14617.5p {alo} 14632.5p {ahi} 15242.5p {ahi} 15257.5p {alo}
+ 15492.5p {alo} 15507.5p {ahi} 15992.5p {ahi} 16007.5p {alo} 16117.5p {alo} 16132.5p {ahi} 16242.5p {ahi} 16257.5p {alo} 24367.5p {alo} 24382.5p {ahi}
+ 32367.5p {ahi} 32382.5p {alo}
+ )
Vl3 l3_in 0 pwl(
+ 0.0p {ahi} 617.5p {ahi} 632.5p {alo} 867.5p {alo} 882.5p {ahi} 1117.5p {ahi} 1132.5p {alo} 1492.5p {alo} 1507.5p {ahi}
+ 1617.5p {ahi} 1632.5p {alo} 1742.5p {alo} 1757.5p {ahi} 1867.5p {ahi} 1882.5p {alo} 1992.5p {alo} 2007.5p {ahi} 2242.5p {ahi} 2257.5p {alo}
+ 2867.5p {alo} 2882.5p {ahi} 2992.5p {ahi} 3007.5p {alo} 3117.5p {alo} 3132.5p {ahi} 3617.5p {ahi} 3632.5p {alo} 3992.5p {alo} 4007.5p {ahi}
+ 4367.5p {ahi} 4382.5p {alo} 4492.5p {alo} 4507.5p {ahi} 4742.5p {ahi} 4757.5p {alo} 4867.5p {alo} 4882.5p {ahi} 5117.5p {ahi} 5132.5p {alo}
+ 5367.5p {alo} 5382.5p {ahi} 5492.5p {ahi} 5507.5p {alo} 5742.5p {alo} 5757.5p {ahi} 5867.5p {ahi} 5882.5p {alo} 5992.5p {alo} 6007.5p {ahi}
+ 6117.5p {ahi} 6132.5p {alo} 6367.5p {alo} 6382.5p {ahi} 6492.5p {ahi} 6507.5p {alo} 6992.5p {alo} 7007.5p {ahi} 7117.5p {ahi} 7132.5p {alo}
+ 7367.5p {alo} 7382.5p {ahi} 7742.5p {ahi} 7757.5p {alo} 7992.5p {alo} 8007.5p {ahi} 8117.5p {ahi} 8132.5p {alo} 8242.5p {alo} 8257.5p {ahi}
+ 8492.5p {ahi} 8507.5p {alo} 8617.5p {alo} 8632.5p {ahi} 8742.5p {ahi} 8757.5p {alo} 9117.5p {alo} 9132.5p {ahi} 9242.5p {ahi} 9257.5p {alo}
+ 9617.5p {alo} 9632.5p {ahi} 9867.5p {ahi} 9882.5p {alo} 10117.5p {alo} 10132.5p {ahi} 10367.5p {ahi} 10382.5p {alo} 10492.5p {alo} 10507.5p {ahi}
+ 10617.5p {ahi} 10632.5p {alo} 10742.5p {alo} 10757.5p {ahi} 10867.5p {ahi} 10882.5p {alo} 10992.5p {alo} 11007.5p {ahi} 11117.5p {ahi} 11132.5p {alo}
+ 11992.5p {alo} 12007.5p {ahi} 12742.5p {ahi} 12757.5p {alo} 12867.5p {alo} 12882.5p {ahi} 13492.5p {ahi} 13507.5p {alo} 13742.5p {alo} 13757.5p {ahi}
+ 14242.5p {ahi} 14257.5p {alo} 14367.5p {alo} 14382.5p {ahi} 14492.5p {ahi} 14507.5p {alo} 14617.5p {alo} 14632.5p {ahi} 14992.5p {ahi} 15007.5p {alo}
+ 15492.5p {alo} 15507.5p {ahi} 15742.5p {ahi} 15757.5p {alo} 15867.5p {alo} 15882.5p {ahi} 16242.5p {ahi} 16257.5p {alo} 24367.5p {alo} 24382.5p {ahi}
+ 32367.5p {ahi} 32382.5p {alo}
+ )
Vl4 l4_in 0 pwl(
+ 0.0p {alo} 1117.5p {alo} 1132.5p {ahi} 1242.5p {ahi} 1257.5p {alo} 1367.5p {alo} 1382.5p {ahi} 1867.5p {ahi} 1882.5p {alo}
+ 2242.5p {alo} 2257.5p {ahi} 2617.5p {ahi} 2632.5p {alo} 2742.5p {alo} 2757.5p {ahi} 2992.5p {ahi} 3007.5p {alo} 3117.5p {alo} 3132.5p {ahi}
+ 3367.5p {ahi} 3382.5p {alo} 3617.5p {alo} 3632.5p {ahi} 3742.5p {ahi} 3757.5p {alo} 3992.5p {alo} 4007.5p {ahi} 4117.5p {ahi} 4132.5p {alo}
+ 4242.5p {alo} 4257.5p {ahi} 4367.5p {ahi} 4382.5p {alo} 4617.5p {alo} 4632.5p {ahi} 4742.5p {ahi} 4757.5p {alo} 5242.5p {alo} 5257.5p {ahi}
+ 5367.5p {ahi} 5382.5p {alo} 5617.5p {alo} 5632.5p {ahi} 5992.5p {ahi} 6007.5p {alo} 6242.5p {alo} 6257.5p {ahi} 6367.5p {ahi} 6382.5p {alo}
+ 6492.5p {alo} 6507.5p {ahi} 6742.5p {ahi} 6757.5p {alo} 6867.5p {alo} 6882.5p {ahi} 6992.5p {ahi} 7007.5p {alo} 7367.5p {alo} 7382.5p {ahi}
+ 7492.5p {ahi} 7507.5p {alo} 7867.5p {alo} 7882.5p {ahi} 8117.5p {ahi} 8132.5p {alo} 8367.5p {alo} 8382.5p {ahi} 8617.5p {ahi} 8632.5p {alo}
+ 8742.5p {alo} 8757.5p {ahi} 8867.5p {ahi} 8882.5p {alo} 8992.5p {alo} 9007.5p {ahi} 9117.5p {ahi} 9132.5p {alo} 9242.5p {alo} 9257.5p {ahi}
+ 9367.5p {ahi} 9382.5p {alo} 10242.5p {alo} 10257.5p {ahi} 10992.5p {ahi} 11007.5p {alo} 11117.5p {alo} 11132.5p {ahi} 11742.5p {ahi} 11757.5p {alo}
+ 11992.5p {alo} 12007.5p {ahi} 12492.5p {ahi} 12507.5p {alo} 12617.5p {alo} 12632.5p {ahi} 12742.5p {ahi} 12757.5p {alo} 12867.5p {alo} 12882.5p {ahi}
+ 13242.5p {ahi} 13257.5p {alo} 13742.5p {alo} 13757.5p {ahi} 13992.5p {ahi} 14007.5p {alo} 14117.5p {alo} 14132.5p {ahi} 14492.5p {ahi} 14507.5p {alo}
+ 14617.5p {alo} 14632.5p {ahi} 14742.5p {ahi} 14757.5p {alo} 14992.5p {alo} 15007.5p {ahi} 15242.5p {ahi} 15257.5p {alo} 15617.5p {alo} 15632.5p {ahi}
+ 15742.5p {ahi} 15757.5p {alo} 15867.5p {alo} 15882.5p {ahi} 15992.5p {ahi} 16007.5p {alo} 16117.5p {alo} 16132.5p {ahi} 16367.5p {ahi} 16382.5p {alo}
+ 24367.5p {alo} 24382.5p {ahi} 32367.5p {ahi} 32382.5p {alo}
+ )
Vl5 l5_in 0 pwl(
+ 0.0p {ahi} 867.5p {ahi} 882.5p {alo} 992.5p {alo} 1007.5p {ahi} 1242.5p {ahi} 1257.5p {alo} 1367.5p {alo} 1382.5p {ahi}
+ 1617.5p {ahi} 1632.5p {alo} 1867.5p {alo} 1882.5p {ahi} 1992.5p {ahi} 2007.5p {alo} 2242.5p {alo} 2257.5p {ahi} 2367.5p {ahi} 2382.5p {alo}
+ 2492.5p {alo} 2507.5p {ahi} 2617.5p {ahi} 2632.5p {alo} 2867.5p {alo} 2882.5p {ahi} 2992.5p {ahi} 3007.5p {alo} 3492.5p {alo} 3507.5p {ahi}
+ 3617.5p {ahi} 3632.5p {alo} 3867.5p {alo} 3882.5p {ahi} 4242.5p {ahi} 4257.5p {alo} 4492.5p {alo} 4507.5p {ahi} 4617.5p {ahi} 4632.5p {alo}
+ 4742.5p {alo} 4757.5p {ahi} 4992.5p {ahi} 5007.5p {alo} 5117.5p {alo} 5132.5p {ahi} 5242.5p {ahi} 5257.5p {alo} 5617.5p {alo} 5632.5p {ahi}
+ 5742.5p {ahi} 5757.5p {alo} 6117.5p {alo} 6132.5p {ahi} 6367.5p {ahi} 6382.5p {alo} 6617.5p {alo} 6632.5p {ahi} 6867.5p {ahi} 6882.5p {alo}
+ 6992.5p {alo} 7007.5p {ahi} 7117.5p {ahi} 7132.5p {alo} 7242.5p {alo} 7257.5p {ahi} 7367.5p {ahi} 7382.5p {alo} 7492.5p {alo} 7507.5p {ahi}
+ 7617.5p {ahi} 7632.5p {alo} 8492.5p {alo} 8507.5p {ahi} 9242.5p {ahi} 9257.5p {alo} 9367.5p {alo} 9382.5p {ahi} 9992.5p {ahi} 10007.5p {alo}
+ 10242.5p {alo} 10257.5p {ahi} 10742.5p {ahi} 10757.5p {alo} 10867.5p {alo} 10882.5p {ahi} 10992.5p {ahi} 11007.5p {alo} 11117.5p {alo} 11132.5p {ahi}
+ 11492.5p {ahi} 11507.5p {alo} 11992.5p {alo} 12007.5p {ahi} 12242.5p {ahi} 12257.5p {alo} 12367.5p {alo} 12382.5p {ahi} 12742.5p {ahi} 12757.5p {alo}
+ 12867.5p {alo} 12882.5p {ahi} 12992.5p {ahi} 13007.5p {alo} 13242.5p {alo} 13257.5p {ahi} 13492.5p {ahi} 13507.5p {alo} 13867.5p {alo} 13882.5p {ahi}
+ 13992.5p {ahi} 14007.5p {alo} 14117.5p {alo} 14132.5p {ahi} 14242.5p {ahi} 14257.5p {alo} 14367.5p {alo} 14382.5p {ahi} 14617.5p {ahi} 14632.5p {alo}
+ 15242.5p {alo} 15257.5p {ahi} 15367.5p {ahi} 15382.5p {alo} 15492.5p {alo} 15507.5p {ahi} 15992.5p {ahi} 16007.5p {alo} 24367.5p {alo} 24382.5p {ahi}
+ 32367.5p {ahi} 32382.5p {alo}
+ )
Vl6 l6_in 0 pwl(
+ 0.0p {ahi} 617.5p {ahi} 632.5p {alo} 742.5p {alo} 757.5p {ahi} 867.5p {ahi} 882.5p {alo} 1117.5p {alo} 1132.5p {ahi}
+ 1242.5p {ahi} 1257.5p {alo} 1742.5p {alo} 1757.5p {ahi} 1867.5p {ahi} 1882.5p {alo} 2117.5p {alo} 2132.5p {ahi} 2492.5p {ahi} 2507.5p {alo}
+ 2742.5p {alo} 2757.5p {ahi} 2867.5p {ahi} 2882.5p {alo} 2992.5p {alo} 3007.5p {ahi} 3242.5p {ahi} 3257.5p {alo} 3367.5p {alo} 3382.5p {ahi}
+ 3492.5p {ahi} 3507.5p {alo} 3867.5p {alo} 3882.5p {ahi} 3992.5p {ahi} 4007.5p {alo} 4367.5p {alo} 4382.5p {ahi} 4617.5p {ahi} 4632.5p {alo}
+ 4867.5p {alo} 4882.5p {ahi} 5117.5p {ahi} 5132.5p {alo} 5242.5p {alo} 5257.5p {ahi} 5367.5p {ahi} 5382.5p {alo} 5492.5p {alo} 5507.5p {ahi}
+ 5617.5p {ahi} 5632.5p {alo} 5742.5p {alo} 5757.5p {ahi} 5867.5p {ahi} 5882.5p {alo} 6742.5p {alo} 6757.5p {ahi} 7492.5p {ahi} 7507.5p {alo}
+ 7617.5p {alo} 7632.5p {ahi} 8242.5p {ahi} 8257.5p {alo} 8492.5p {alo} 8507.5p {ahi} 8992.5p {ahi} 9007.5p {alo} 9117.5p {alo} 9132.5p {ahi}
+ 9242.5p {ahi} 9257.5p {alo} 9367.5p {alo} 9382.5p {ahi} 9742.5p {ahi} 9757.5p {alo} 10242.5p {alo} 10257.5p {ahi} 10492.5p {ahi} 10507.5p {alo}
+ 10617.5p {alo} 10632.5p {ahi} 10992.5p {ahi} 11007.5p {alo} 11117.5p {alo} 11132.5p {ahi} 11242.5p {ahi} 11257.5p {alo} 11492.5p {alo} 11507.5p {ahi}
+ 11742.5p {ahi} 11757.5p {alo} 12117.5p {alo} 12132.5p {ahi} 12242.5p {ahi} 12257.5p {alo} 12367.5p {alo} 12382.5p {ahi} 12492.5p {ahi} 12507.5p {alo}
+ 12617.5p {alo} 12632.5p {ahi} 12867.5p {ahi} 12882.5p {alo} 13492.5p {alo} 13507.5p {ahi} 13617.5p {ahi} 13632.5p {alo} 13742.5p {alo} 13757.5p {ahi}
+ 14242.5p {ahi} 14257.5p {alo} 14617.5p {alo} 14632.5p {ahi} 14992.5p {ahi} 15007.5p {alo} 15117.5p {alo} 15132.5p {ahi} 15367.5p {ahi} 15382.5p {alo}
+ 15492.5p {alo} 15507.5p {ahi} 15742.5p {ahi} 15757.5p {alo} 15992.5p {alo} 16007.5p {ahi} 16117.5p {ahi} 16132.5p {alo} 24367.5p {alo} 24382.5p {ahi}
+ 32367.5p {ahi} 32382.5p {alo}
+ )
Vl7 l7_in 0 pwl(
+ 0.0p {ahi} 742.5p {ahi} 757.5p {alo} 992.5p {alo} 1007.5p {ahi} 1117.5p {ahi} 1132.5p {alo} 1242.5p {alo} 1257.5p {ahi}
+ 1492.5p {ahi} 1507.5p {alo} 1617.5p {alo} 1632.5p {ahi} 1742.5p {ahi} 1757.5p {alo} 2117.5p {alo} 2132.5p {ahi} 2242.5p {ahi} 2257.5p {alo}
+ 2617.5p {alo} 2632.5p {ahi} 2867.5p {ahi} 2882.5p {alo} 3117.5p {alo} 3132.5p {ahi} 3367.5p {ahi} 3382.5p {alo} 3492.5p {alo} 3507.5p {ahi}
+ 3617.5p {ahi} 3632.5p {alo} 3742.5p {alo} 3757.5p {ahi} 3867.5p {ahi} 3882.5p {alo} 3992.5p {alo} 4007.5p {ahi} 4117.5p {ahi} 4132.5p {alo}
+ 4992.5p {alo} 5007.5p {ahi} 5742.5p {ahi} 5757.5p {alo} 5867.5p {alo} 5882.5p {ahi} 6492.5p {ahi} 6507.5p {alo} 6742.5p {alo} 6757.5p {ahi}
+ 7242.5p {ahi} 7257.5p {alo} 7367.5p {alo} 7382.5p {ahi} 7492.5p {ahi} 7507.5p {alo} 7617.5p {alo} 7632.5p {ahi} 7992.5p {ahi} 8007.5p {alo}
+ 8492.5p {alo} 8507.5p {ahi} 8742.5p {ahi} 8757.5p {alo} 8867.5p {alo} 8882.5p {ahi} 9242.5p {ahi} 9257.5p {alo} 9367.5p {alo} 9382.5p {ahi}
+ 9492.5p {ahi} 9507.5p {alo} 9742.5p {alo} 9757.5p {ahi} 9992.5p {ahi} 10007.5p {alo} 10367.5p {alo} 10382.5p {ahi} 10492.5p {ahi} 10507.5p {alo}
+ 10617.5p {alo} 10632.5p {ahi} 10742.5p {ahi} 10757.5p {alo} 10867.5p {alo} 10882.5p {ahi} 11117.5p {ahi} 11132.5p {alo} 11742.5p {alo} 11757.5p {ahi}
+ 11867.5p {ahi} 11882.5p {alo} 11992.5p {alo} 12007.5p {ahi} 12492.5p {ahi} 12507.5p {alo} 12867.5p {alo} 12882.5p {ahi} 13242.5p {ahi} 13257.5p {alo}
+ 13367.5p {alo} 13382.5p {ahi} 13617.5p {ahi} 13632.5p {alo} 13742.5p {alo} 13757.5p {ahi} 13992.5p {ahi} 14007.5p {alo} 14242.5p {alo} 14257.5p {ahi}
+ 14367.5p {ahi} 14382.5p {alo} 14617.5p {alo} 14632.5p {ahi} 14742.5p {ahi} 14757.5p {alo} 14867.5p {alo} 14882.5p {ahi} 14992.5p {ahi} 15007.5p {alo}
+ 15242.5p {alo} 15257.5p {ahi} 15367.5p {ahi} 15382.5p {alo} 15867.5p {alo} 15882.5p {ahi} 15992.5p {ahi} 16007.5p {alo} 16242.5p {alo} 16257.5p {ahi}
+ 16367.5p {ahi} 16382.5p {alo} 24367.5p {alo} 24382.5p {ahi} 32367.5p {ahi} 32382.5p {alo}
+ )
Vl8 l8_in 0 pwl(
+ 0.0p {alo} 867.5p {alo} 882.5p {ahi} 1117.5p {ahi} 1132.5p {alo} 1367.5p {alo} 1382.5p {ahi} 1617.5p {ahi} 1632.5p {alo}
+ 1742.5p {alo} 1757.5p {ahi} 1867.5p {ahi} 1882.5p {alo} 1992.5p {alo} 2007.5p {ahi} 2117.5p {ahi} 2132.5p {alo} 2242.5p {alo} 2257.5p {ahi}
+ 2367.5p {ahi} 2382.5p {alo} 3242.5p {alo} 3257.5p {ahi} 3992.5p {ahi} 4007.5p {alo} 4117.5p {alo} 4132.5p {ahi} 4742.5p {ahi} 4757.5p {alo}
+ 4992.5p {alo} 5007.5p {ahi} 5492.5p {ahi} 5507.5p {alo} 5617.5p {alo} 5632.5p {ahi} 5742.5p {ahi} 5757.5p {alo} 5867.5p {alo} 5882.5p {ahi}
+ 6242.5p {ahi} 6257.5p {alo} 6742.5p {alo} 6757.5p {ahi} 6992.5p {ahi} 7007.5p {alo} 7117.5p {alo} 7132.5p {ahi} 7492.5p {ahi} 7507.5p {alo}
+ 7617.5p {alo} 7632.5p {ahi} 7742.5p {ahi} 7757.5p {alo} 7992.5p {alo} 8007.5p {ahi} 8242.5p {ahi} 8257.5p {alo} 8617.5p {alo} 8632.5p {ahi}
+ 8742.5p {ahi} 8757.5p {alo} 8867.5p {alo} 8882.5p {ahi} 8992.5p {ahi} 9007.5p {alo} 9117.5p {alo} 9132.5p {ahi} 9367.5p {ahi} 9382.5p {alo}
+ 9992.5p {alo} 10007.5p {ahi} 10117.5p {ahi} 10132.5p {alo} 10242.5p {alo} 10257.5p {ahi} 10742.5p {ahi} 10757.5p {alo} 11117.5p {alo} 11132.5p {ahi}
+ 11492.5p {ahi} 11507.5p {alo} 11617.5p {alo} 11632.5p {ahi} 11867.5p {ahi} 11882.5p {alo} 11992.5p {alo} 12007.5p {ahi} 12242.5p {ahi} 12257.5p {alo}
+ 12492.5p {alo} 12507.5p {ahi} 12617.5p {ahi} 12632.5p {alo} 12867.5p {alo} 12882.5p {ahi} 12992.5p {ahi} 13007.5p {alo} 13117.5p {alo} 13132.5p {ahi}
+ 13242.5p {ahi} 13257.5p {alo} 13492.5p {alo} 13507.5p {ahi} 13617.5p {ahi} 13632.5p {alo} 14117.5p {alo} 14132.5p {ahi} 14242.5p {ahi} 14257.5p {alo}
+ 14492.5p {alo} 14507.5p {ahi} 14867.5p {ahi} 14882.5p {alo} 15117.5p {alo} 15132.5p {ahi} 15242.5p {ahi} 15257.5p {alo} 15367.5p {alo} 15382.5p {ahi}
+ 15617.5p {ahi} 15632.5p {alo} 15742.5p {alo} 15757.5p {ahi} 15867.5p {ahi} 15882.5p {alo} 16242.5p {alo} 16257.5p {ahi} 16367.5p {ahi} 16382.5p {alo}
+ 24367.5p {alo} 24382.5p {ahi} 32367.5p {ahi} 32382.5p {alo}
+ )
