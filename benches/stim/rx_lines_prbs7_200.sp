* The three lines' bits (victim d and its neighbours a, b; PRBS7, 200 bits each, 15 ps edges at 8 Gb/s), written as
* text; included by blocks/rx_amp/rx_amp_tb_frontend.sp and blocks/rx_amp/rx_amp_tb_sizes.sp.
* vpd: PRBS7 from state 0x7F, 200 bits:
* 1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000
* 1101001011101110011001010101111111000000100000110000101000111100100010110011101010011111010000111000
vpd pd vss pwl(
+ 0p {vdd} 867.5p {vdd} 882.5p 0 1617.5p 0 1632.5p {vdd} 1742.5p {vdd} 1757.5p 0 2367.5p 0 2382.5p {vdd} 2617.5p {vdd}
+ 2632.5p 0 3117.5p 0 3132.5p {vdd} 3242.5p {vdd} 3257.5p 0 3367.5p 0 3382.5p {vdd} 3492.5p {vdd} 3507.5p 0 3867.5p 0
+ 3882.5p {vdd} 4367.5p {vdd} 4382.5p 0 4617.5p 0 4632.5p {vdd} 4742.5p {vdd} 4757.5p 0 5117.5p 0 5132.5p {vdd} 5242.5p {vdd}
+ 5257.5p 0 5367.5p 0 5382.5p {vdd} 5617.5p {vdd} 5632.5p 0 5867.5p 0 5882.5p {vdd} 6242.5p {vdd} 6257.5p 0 6367.5p 0
+ 6382.5p {vdd} 6492.5p {vdd} 6507.5p 0 6617.5p 0 6632.5p {vdd} 6742.5p {vdd} 6757.5p 0 6992.5p 0 7007.5p {vdd} 7617.5p {vdd}
+ 7632.5p 0 7742.5p 0 7757.5p {vdd} 7867.5p {vdd} 7882.5p 0 8367.5p 0 8382.5p {vdd} 8742.5p {vdd} 8757.5p 0 9117.5p 0
+ 9132.5p {vdd} 9242.5p {vdd} 9257.5p 0 9492.5p 0 9507.5p {vdd} 9617.5p {vdd} 9632.5p 0 9867.5p 0 9882.5p {vdd} 10117.5p {vdd}
+ 10132.5p 0 10242.5p 0 10257.5p {vdd} 10492.5p {vdd} 10507.5p 0 10617.5p 0 10632.5p {vdd} 10742.5p {vdd} 10757.5p 0 10867.5p 0
+ 10882.5p {vdd} 11117.5p {vdd} 11132.5p 0 11242.5p 0 11257.5p {vdd} 11742.5p {vdd} 11757.5p 0 11867.5p 0 11882.5p {vdd} 12117.5p {vdd}
+ 12132.5p 0 12492.5p 0 12507.5p {vdd} 12742.5p {vdd} 12757.5p 0 12867.5p 0 12882.5p {vdd} 12992.5p {vdd} 13007.5p 0 13242.5p 0
+ 13257.5p {vdd} 13367.5p {vdd} 13382.5p 0 13492.5p 0 13507.5p {vdd} 13867.5p {vdd} 13882.5p 0 13992.5p 0 14007.5p {vdd} 14367.5p {vdd}
+ 14382.5p 0 14617.5p 0 14632.5p {vdd} 14867.5p {vdd} 14882.5p 0 15117.5p 0 15132.5p {vdd} 15242.5p {vdd} 15257.5p 0 15367.5p 0
+ 15382.5p {vdd} 15492.5p {vdd} 15507.5p 0 15617.5p 0 15632.5p {vdd} 15742.5p {vdd} 15757.5p 0 15867.5p 0 15882.5p {vdd} 16742.5p {vdd}
+ 16757.5p 0 17492.5p 0 17507.5p {vdd} 17617.5p {vdd} 17632.5p 0 18242.5p 0 18257.5p {vdd} 18492.5p {vdd} 18507.5p 0 18992.5p 0
+ 19007.5p {vdd} 19117.5p {vdd} 19132.5p 0 19242.5p 0 19257.5p {vdd} 19367.5p {vdd} 19382.5p 0 19742.5p 0 19757.5p {vdd} 20242.5p {vdd}
+ 20257.5p 0 20492.5p 0 20507.5p {vdd} 20617.5p {vdd} 20632.5p 0 20992.5p 0 21007.5p {vdd} 21117.5p {vdd} 21132.5p 0 21242.5p 0
+ 21257.5p {vdd} 21492.5p {vdd} 21507.5p 0 21742.5p 0 21757.5p {vdd} 22117.5p {vdd} 22132.5p 0 22242.5p 0 22257.5p {vdd} 22367.5p {vdd}
+ 22382.5p 0 22492.5p 0 22507.5p {vdd} 22617.5p {vdd} 22632.5p 0 22867.5p 0 22882.5p {vdd} 23492.5p {vdd} 23507.5p 0 23617.5p 0
+ 23632.5p {vdd} 23742.5p {vdd} 23757.5p 0 24242.5p 0 24257.5p {vdd} 24617.5p {vdd} 24632.5p 0)
* vpa: PRBS7 from state 0x11, 200 bits:
* 0010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110
* 0000010000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010
vpa pa vss pwl(
+ 0p 0 242.5p 0 257.5p {vdd} 367.5p {vdd} 382.5p 0 742.5p 0 757.5p {vdd} 867.5p {vdd} 882.5p 0 992.5p 0
+ 1007.5p {vdd} 1242.5p {vdd} 1257.5p 0 1492.5p 0 1507.5p {vdd} 1867.5p {vdd} 1882.5p 0 1992.5p 0 2007.5p {vdd} 2117.5p {vdd}
+ 2132.5p 0 2242.5p 0 2257.5p {vdd} 2367.5p {vdd} 2382.5p 0 2617.5p 0 2632.5p {vdd} 3242.5p {vdd} 3257.5p 0 3367.5p 0
+ 3382.5p {vdd} 3492.5p {vdd} 3507.5p 0 3992.5p 0 4007.5p {vdd} 4367.5p {vdd} 4382.5p 0 4742.5p 0 4757.5p {vdd} 4867.5p {vdd}
+ 4882.5p 0 5117.5p 0 5132.5p {vdd} 5242.5p {vdd} 5257.5p 0 5492.5p 0 5507.5p {vdd} 5742.5p {vdd} 5757.5p 0 5867.5p 0
+ 5882.5p {vdd} 6117.5p {vdd} 6132.5p 0 6242.5p 0 6257.5p {vdd} 6367.5p {vdd} 6382.5p 0 6492.5p 0 6507.5p {vdd} 6742.5p {vdd}
+ 6757.5p 0 6867.5p 0 6882.5p {vdd} 7367.5p {vdd} 7382.5p 0 7492.5p 0 7507.5p {vdd} 7742.5p {vdd} 7757.5p 0 8117.5p 0
+ 8132.5p {vdd} 8367.5p {vdd} 8382.5p 0 8492.5p 0 8507.5p {vdd} 8617.5p {vdd} 8632.5p 0 8867.5p 0 8882.5p {vdd} 8992.5p {vdd}
+ 9007.5p 0 9117.5p 0 9132.5p {vdd} 9492.5p {vdd} 9507.5p 0 9617.5p 0 9632.5p {vdd} 9992.5p {vdd} 10007.5p 0 10242.5p 0
+ 10257.5p {vdd} 10492.5p {vdd} 10507.5p 0 10742.5p 0 10757.5p {vdd} 10867.5p {vdd} 10882.5p 0 10992.5p 0 11007.5p {vdd} 11117.5p {vdd}
+ 11132.5p 0 11242.5p 0 11257.5p {vdd} 11367.5p {vdd} 11382.5p 0 11492.5p 0 11507.5p {vdd} 12367.5p {vdd} 12382.5p 0 13117.5p 0
+ 13132.5p {vdd} 13242.5p {vdd} 13257.5p 0 13867.5p 0 13882.5p {vdd} 14117.5p {vdd} 14132.5p 0 14617.5p 0 14632.5p {vdd} 14742.5p {vdd}
+ 14757.5p 0 14867.5p 0 14882.5p {vdd} 14992.5p {vdd} 15007.5p 0 15367.5p 0 15382.5p {vdd} 15867.5p {vdd} 15882.5p 0 16117.5p 0
+ 16132.5p {vdd} 16242.5p {vdd} 16257.5p 0 16617.5p 0 16632.5p {vdd} 16742.5p {vdd} 16757.5p 0 16867.5p 0 16882.5p {vdd} 17117.5p {vdd}
+ 17132.5p 0 17367.5p 0 17382.5p {vdd} 17742.5p {vdd} 17757.5p 0 17867.5p 0 17882.5p {vdd} 17992.5p {vdd} 18007.5p 0 18117.5p 0
+ 18132.5p {vdd} 18242.5p {vdd} 18257.5p 0 18492.5p 0 18507.5p {vdd} 19117.5p {vdd} 19132.5p 0 19242.5p 0 19257.5p {vdd} 19367.5p {vdd}
+ 19382.5p 0 19867.5p 0 19882.5p {vdd} 20242.5p {vdd} 20257.5p 0 20617.5p 0 20632.5p {vdd} 20742.5p {vdd} 20757.5p 0 20992.5p 0
+ 21007.5p {vdd} 21117.5p {vdd} 21132.5p 0 21367.5p 0 21382.5p {vdd} 21617.5p {vdd} 21632.5p 0 21742.5p 0 21757.5p {vdd} 21992.5p {vdd}
+ 22007.5p 0 22117.5p 0 22132.5p {vdd} 22242.5p {vdd} 22257.5p 0 22367.5p 0 22382.5p {vdd} 22617.5p {vdd} 22632.5p 0 22742.5p 0
+ 22757.5p {vdd} 23242.5p {vdd} 23257.5p 0 23367.5p 0 23382.5p {vdd} 23617.5p {vdd} 23632.5p 0 23992.5p 0 24007.5p {vdd} 24242.5p {vdd}
+ 24257.5p 0 24367.5p 0 24382.5p {vdd} 24492.5p {vdd} 24507.5p 0 24742.5p 0 24757.5p {vdd} 24867.5p {vdd} 24882.5p 0)
* vpb: PRBS7 from state 0x5A, 200 bits:
* 1011010110111101100011010010111011100110010101011111110000001000001100001010001111001000101100111010
* 1001111101000011100010010011011010110111101100011010010111011100110010101011111110000001000001100001
vpb pb vss pwl(
+ 0p {vdd} 117.5p {vdd} 132.5p 0 242.5p 0 257.5p {vdd} 492.5p {vdd} 507.5p 0 617.5p 0 632.5p {vdd} 742.5p {vdd}
+ 757.5p 0 867.5p 0 882.5p {vdd} 1117.5p {vdd} 1132.5p 0 1242.5p 0 1257.5p {vdd} 1742.5p {vdd} 1757.5p 0 1867.5p 0
+ 1882.5p {vdd} 2117.5p {vdd} 2132.5p 0 2492.5p 0 2507.5p {vdd} 2742.5p {vdd} 2757.5p 0 2867.5p 0 2882.5p {vdd} 2992.5p {vdd}
+ 3007.5p 0 3242.5p 0 3257.5p {vdd} 3367.5p {vdd} 3382.5p 0 3492.5p 0 3507.5p {vdd} 3867.5p {vdd} 3882.5p 0 3992.5p 0
+ 4007.5p {vdd} 4367.5p {vdd} 4382.5p 0 4617.5p 0 4632.5p {vdd} 4867.5p {vdd} 4882.5p 0 5117.5p 0 5132.5p {vdd} 5242.5p {vdd}
+ 5257.5p 0 5367.5p 0 5382.5p {vdd} 5492.5p {vdd} 5507.5p 0 5617.5p 0 5632.5p {vdd} 5742.5p {vdd} 5757.5p 0 5867.5p 0
+ 5882.5p {vdd} 6742.5p {vdd} 6757.5p 0 7492.5p 0 7507.5p {vdd} 7617.5p {vdd} 7632.5p 0 8242.5p 0 8257.5p {vdd} 8492.5p {vdd}
+ 8507.5p 0 8992.5p 0 9007.5p {vdd} 9117.5p {vdd} 9132.5p 0 9242.5p 0 9257.5p {vdd} 9367.5p {vdd} 9382.5p 0 9742.5p 0
+ 9757.5p {vdd} 10242.5p {vdd} 10257.5p 0 10492.5p 0 10507.5p {vdd} 10617.5p {vdd} 10632.5p 0 10992.5p 0 11007.5p {vdd} 11117.5p {vdd}
+ 11132.5p 0 11242.5p 0 11257.5p {vdd} 11492.5p {vdd} 11507.5p 0 11742.5p 0 11757.5p {vdd} 12117.5p {vdd} 12132.5p 0 12242.5p 0
+ 12257.5p {vdd} 12367.5p {vdd} 12382.5p 0 12492.5p 0 12507.5p {vdd} 12617.5p {vdd} 12632.5p 0 12867.5p 0 12882.5p {vdd} 13492.5p {vdd}
+ 13507.5p 0 13617.5p 0 13632.5p {vdd} 13742.5p {vdd} 13757.5p 0 14242.5p 0 14257.5p {vdd} 14617.5p {vdd} 14632.5p 0 14992.5p 0
+ 15007.5p {vdd} 15117.5p {vdd} 15132.5p 0 15367.5p 0 15382.5p {vdd} 15492.5p {vdd} 15507.5p 0 15742.5p 0 15757.5p {vdd} 15992.5p {vdd}
+ 16007.5p 0 16117.5p 0 16132.5p {vdd} 16367.5p {vdd} 16382.5p 0 16492.5p 0 16507.5p {vdd} 16617.5p {vdd} 16632.5p 0 16742.5p 0
+ 16757.5p {vdd} 16992.5p {vdd} 17007.5p 0 17117.5p 0 17132.5p {vdd} 17617.5p {vdd} 17632.5p 0 17742.5p 0 17757.5p {vdd} 17992.5p {vdd}
+ 18007.5p 0 18367.5p 0 18382.5p {vdd} 18617.5p {vdd} 18632.5p 0 18742.5p 0 18757.5p {vdd} 18867.5p {vdd} 18882.5p 0 19117.5p 0
+ 19132.5p {vdd} 19242.5p {vdd} 19257.5p 0 19367.5p 0 19382.5p {vdd} 19742.5p {vdd} 19757.5p 0 19867.5p 0 19882.5p {vdd} 20242.5p {vdd}
+ 20257.5p 0 20492.5p 0 20507.5p {vdd} 20742.5p {vdd} 20757.5p 0 20992.5p 0 21007.5p {vdd} 21117.5p {vdd} 21132.5p 0 21242.5p 0
+ 21257.5p {vdd} 21367.5p {vdd} 21382.5p 0 21492.5p 0 21507.5p {vdd} 21617.5p {vdd} 21632.5p 0 21742.5p 0 21757.5p {vdd} 22617.5p {vdd}
+ 22632.5p 0 23367.5p 0 23382.5p {vdd} 23492.5p {vdd} 23507.5p 0 24117.5p 0 24132.5p {vdd} 24367.5p {vdd} 24382.5p 0 24867.5p 0
+ 24882.5p {vdd})
