* Vc0..Vc11: the transmitter's code steps, 0 to 12 one code each 175 bits (PWL written as text), included by
* blocks/tx_drive/tx_drive_tb_codes.sp.
Vc0 c0 0 pwl(0 {vdd} 26367.5p {vdd} 26382.5p 0)
Vc1 c1 0 pwl(0 {vdd} 48242.5p {vdd} 48257.5p 0)
Vc2 c2 0 pwl(0 {vdd} 70117.5p {vdd} 70132.5p 0)
Vc3 c3 0 pwl(0 {vdd} 91992.5p {vdd} 92007.5p 0)
Vc4 c4 0 pwl(0 {vdd} 113867.5p {vdd} 113882.5p 0)
Vc5 c5 0 pwl(0 {vdd} 135742.5p {vdd} 135757.5p 0)
Vc6 c6 0 pwl(0 {vdd} 157617.5p {vdd} 157632.5p 0)
Vc7 c7 0 pwl(0 {vdd} 179492.5p {vdd} 179507.5p 0)
Vc8 c8 0 pwl(0 {vdd} 201367.5p {vdd} 201382.5p 0)
Vc9 c9 0 pwl(0 {vdd} 223242.5p {vdd} 223257.5p 0)
Vc10 c10 0 pwl(0 {vdd} 245117.5p {vdd} 245132.5p 0)
Vc11 c11 0 pwl(0 {vdd} 266992.5p {vdd} 267007.5p 0)
