* Vph1: ph1's input (phase, the complement of the wanted level; 254 bits of PRBS7 and two zeros at 8 Gb/s, 15 ps
* edges); PWL written as text, included by blocks/tx_mux4/tx_mux4_tb_delay.sp.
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
