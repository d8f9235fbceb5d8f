* Vph3: ph3's input (phase, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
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
