* Vph3: ph3's input (phase, the complement of the wanted level; 254 bits of PRBS7 and two zeros at 8 Gb/s, 15 ps
* edges); PWL written as text, included by blocks/tx_mux4/tx_mux4_tb_delay.sp.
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
