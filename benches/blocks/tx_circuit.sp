* TX block benches' circuit: tx_mux4 -> tx_pulse -> tx_drive + tx_keeper + tx_rstring into the lumped line.
* Included by tx_drive_*.sp and tx_trim_*.sp, which set the corner (models, vdd, temp, scales) and the code.
* Pattern: 254 bits of PRBS7 (x^7+x^6+1, seed all ones; two periods), then 64 ones and 64 zeros,
* padded with zeros to 384 bits; 8 Gb/s, bit n in the window [500 ps + n*125 ps, +125 ps).
* Phases ph0..3 (2 GHz, 50 %, ph_i rises at i*125 ps) and data txd0..3 enter through kit inverters fed by PWL
* sources with 18 ps edges; txd_i changes at i*125+375 ps mod 500 ps (125 ps before its window).

.include ../../build/kit/kit_cells.spice
.subckt tx_mux4 d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss
.include ../../build/netlist/tx_mux4.spice
.ends
.subckt tx_pulse a pg ng vdd vss
.include ../../build/netlist/tx_pulse.spice
.ends
.subckt tx_drive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pad vdd vss
.include ../../build/netlist/tx_drive.spice
.ends
.subckt tx_keeper a enref vhi vmid vlo pad vdd vss
.include ../../build/netlist/tx_keeper.spice
.ends
.subckt tx_rstring vhi vmid vlo vdd vss
.include ../../build/netlist/tx_rstring.spice
.ends

* supplies: vddd feeds the TX leaves (its energy is the figure); vbench feeds the bench's kit inverters
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
Vhalf half 0 {vdd/2}
Venref enref 0 0
* thermometer code k = {code}: c0..c(k-1) = 0, the rest = vdd (static bench levels)
Vc0 c0 0 {(code > 0) ? 0 : vdd}
Vc1 c1 0 {(code > 1) ? 0 : vdd}
Vc2 c2 0 {(code > 2) ? 0 : vdd}
Vc3 c3 0 {(code > 3) ? 0 : vdd}
Vc4 c4 0 {(code > 4) ? 0 : vdd}
Vc5 c5 0 {(code > 5) ? 0 : vdd}
Vc6 c6 0 {(code > 6) ? 0 : vdd}
Vc7 c7 0 {(code > 7) ? 0 : vdd}
Vc8 c8 0 {(code > 8) ? 0 : vdd}
Vc9 c9 0 {(code > 9) ? 0 : vdd}
Vc10 c10 0 {(code > 10) ? 0 : vdd}
Vc11 c11 0 {(code > 11) ? 0 : vdd}

Vphin0 phin0 0 pwl(
+ 0 {vdd} 491.0p {vdd} 509.0p 0 741.0p 0 759.0p {vdd} 991.0p {vdd} 1009.0p 0 1241.0p 0 1259.0p {vdd} 1491.0p {vdd} 1509.0p 0
+ 1741.0p 0 1759.0p {vdd} 1991.0p {vdd} 2009.0p 0 2241.0p 0 2259.0p {vdd} 2491.0p {vdd} 2509.0p 0 2741.0p 0 2759.0p {vdd} 2991.0p {vdd} 3009.0p 0
+ 3241.0p 0 3259.0p {vdd} 3491.0p {vdd} 3509.0p 0 3741.0p 0 3759.0p {vdd} 3991.0p {vdd} 4009.0p 0 4241.0p 0 4259.0p {vdd} 4491.0p {vdd} 4509.0p 0
+ 4741.0p 0 4759.0p {vdd} 4991.0p {vdd} 5009.0p 0 5241.0p 0 5259.0p {vdd} 5491.0p {vdd} 5509.0p 0 5741.0p 0 5759.0p {vdd} 5991.0p {vdd} 6009.0p 0
+ 6241.0p 0 6259.0p {vdd} 6491.0p {vdd} 6509.0p 0 6741.0p 0 6759.0p {vdd} 6991.0p {vdd} 7009.0p 0 7241.0p 0 7259.0p {vdd} 7491.0p {vdd} 7509.0p 0
+ 7741.0p 0 7759.0p {vdd} 7991.0p {vdd} 8009.0p 0 8241.0p 0 8259.0p {vdd} 8491.0p {vdd} 8509.0p 0 8741.0p 0 8759.0p {vdd} 8991.0p {vdd} 9009.0p 0
+ 9241.0p 0 9259.0p {vdd} 9491.0p {vdd} 9509.0p 0 9741.0p 0 9759.0p {vdd} 9991.0p {vdd} 10009.0p 0 10241.0p 0 10259.0p {vdd} 10491.0p {vdd} 10509.0p 0
+ 10741.0p 0 10759.0p {vdd} 10991.0p {vdd} 11009.0p 0 11241.0p 0 11259.0p {vdd} 11491.0p {vdd} 11509.0p 0 11741.0p 0 11759.0p {vdd} 11991.0p {vdd} 12009.0p 0
+ 12241.0p 0 12259.0p {vdd} 12491.0p {vdd} 12509.0p 0 12741.0p 0 12759.0p {vdd} 12991.0p {vdd} 13009.0p 0 13241.0p 0 13259.0p {vdd} 13491.0p {vdd} 13509.0p 0
+ 13741.0p 0 13759.0p {vdd} 13991.0p {vdd} 14009.0p 0 14241.0p 0 14259.0p {vdd} 14491.0p {vdd} 14509.0p 0 14741.0p 0 14759.0p {vdd} 14991.0p {vdd} 15009.0p 0
+ 15241.0p 0 15259.0p {vdd} 15491.0p {vdd} 15509.0p 0 15741.0p 0 15759.0p {vdd} 15991.0p {vdd} 16009.0p 0 16241.0p 0 16259.0p {vdd} 16491.0p {vdd} 16509.0p 0
+ 16741.0p 0 16759.0p {vdd} 16991.0p {vdd} 17009.0p 0 17241.0p 0 17259.0p {vdd} 17491.0p {vdd} 17509.0p 0 17741.0p 0 17759.0p {vdd} 17991.0p {vdd} 18009.0p 0
+ 18241.0p 0 18259.0p {vdd} 18491.0p {vdd} 18509.0p 0 18741.0p 0 18759.0p {vdd} 18991.0p {vdd} 19009.0p 0 19241.0p 0 19259.0p {vdd} 19491.0p {vdd} 19509.0p 0
+ 19741.0p 0 19759.0p {vdd} 19991.0p {vdd} 20009.0p 0 20241.0p 0 20259.0p {vdd} 20491.0p {vdd} 20509.0p 0 20741.0p 0 20759.0p {vdd} 20991.0p {vdd} 21009.0p 0
+ 21241.0p 0 21259.0p {vdd} 21491.0p {vdd} 21509.0p 0 21741.0p 0 21759.0p {vdd} 21991.0p {vdd} 22009.0p 0 22241.0p 0 22259.0p {vdd} 22491.0p {vdd} 22509.0p 0
+ 22741.0p 0 22759.0p {vdd} 22991.0p {vdd} 23009.0p 0 23241.0p 0 23259.0p {vdd} 23491.0p {vdd} 23509.0p 0 23741.0p 0 23759.0p {vdd} 23991.0p {vdd} 24009.0p 0
+ 24241.0p 0 24259.0p {vdd} 24491.0p {vdd} 24509.0p 0 24741.0p 0 24759.0p {vdd} 24991.0p {vdd} 25009.0p 0 25241.0p 0 25259.0p {vdd} 25491.0p {vdd} 25509.0p 0
+ 25741.0p 0 25759.0p {vdd} 25991.0p {vdd} 26009.0p 0 26241.0p 0 26259.0p {vdd} 26491.0p {vdd} 26509.0p 0 26741.0p 0 26759.0p {vdd} 26991.0p {vdd} 27009.0p 0
+ 27241.0p 0 27259.0p {vdd} 27491.0p {vdd} 27509.0p 0 27741.0p 0 27759.0p {vdd} 27991.0p {vdd} 28009.0p 0 28241.0p 0 28259.0p {vdd} 28491.0p {vdd} 28509.0p 0
+ 28741.0p 0 28759.0p {vdd} 28991.0p {vdd} 29009.0p 0 29241.0p 0 29259.0p {vdd} 29491.0p {vdd} 29509.0p 0 29741.0p 0 29759.0p {vdd} 29991.0p {vdd} 30009.0p 0
+ 30241.0p 0 30259.0p {vdd} 30491.0p {vdd} 30509.0p 0 30741.0p 0 30759.0p {vdd} 30991.0p {vdd} 31009.0p 0 31241.0p 0 31259.0p {vdd} 31491.0p {vdd} 31509.0p 0
+ 31741.0p 0 31759.0p {vdd} 31991.0p {vdd} 32009.0p 0 32241.0p 0 32259.0p {vdd} 32491.0p {vdd} 32509.0p 0 32741.0p 0 32759.0p {vdd} 32991.0p {vdd} 33009.0p 0
+ 33241.0p 0 33259.0p {vdd} 33491.0p {vdd} 33509.0p 0 33741.0p 0 33759.0p {vdd} 33991.0p {vdd} 34009.0p 0 34241.0p 0 34259.0p {vdd} 34491.0p {vdd} 34509.0p 0
+ 34741.0p 0 34759.0p {vdd} 34991.0p {vdd} 35009.0p 0 35241.0p 0 35259.0p {vdd} 35491.0p {vdd} 35509.0p 0 35741.0p 0 35759.0p {vdd} 35991.0p {vdd} 36009.0p 0
+ 36241.0p 0 36259.0p {vdd} 36491.0p {vdd} 36509.0p 0 36741.0p 0 36759.0p {vdd} 36991.0p {vdd} 37009.0p 0 37241.0p 0 37259.0p {vdd} 37491.0p {vdd} 37509.0p 0
+ 37741.0p 0 37759.0p {vdd} 37991.0p {vdd} 38009.0p 0 38241.0p 0 38259.0p {vdd} 38491.0p {vdd} 38509.0p 0 38741.0p 0 38759.0p {vdd} 38991.0p {vdd} 39009.0p 0
+ 39241.0p 0 39259.0p {vdd} 39491.0p {vdd} 39509.0p 0 39741.0p 0 39759.0p {vdd} 39991.0p {vdd} 40009.0p 0 40241.0p 0 40259.0p {vdd} 40491.0p {vdd} 40509.0p 0
+ 40741.0p 0 40759.0p {vdd} 40991.0p {vdd} 41009.0p 0 41241.0p 0 41259.0p {vdd} 41491.0p {vdd} 41509.0p 0 41741.0p 0 41759.0p {vdd} 41991.0p {vdd} 42009.0p 0
+ 42241.0p 0 42259.0p {vdd} 42491.0p {vdd} 42509.0p 0 42741.0p 0 42759.0p {vdd} 42991.0p {vdd} 43009.0p 0 43241.0p 0 43259.0p {vdd} 43491.0p {vdd} 43509.0p 0
+ 43741.0p 0 43759.0p {vdd} 43991.0p {vdd} 44009.0p 0 44241.0p 0 44259.0p {vdd} 44491.0p {vdd} 44509.0p 0 44741.0p 0 44759.0p {vdd} 44991.0p {vdd} 45009.0p 0
+ 45241.0p 0 45259.0p {vdd} 45491.0p {vdd} 45509.0p 0 45741.0p 0 45759.0p {vdd} 45991.0p {vdd} 46009.0p 0 46241.0p 0 46259.0p {vdd} 46491.0p {vdd} 46509.0p 0
+ 46741.0p 0 46759.0p {vdd} 46991.0p {vdd} 47009.0p 0 47241.0p 0 47259.0p {vdd} 47491.0p {vdd} 47509.0p 0 47741.0p 0 47759.0p {vdd} 47991.0p {vdd} 48009.0p 0
+ 48241.0p 0 48259.0p {vdd} 48491.0p {vdd} 48509.0p 0 48741.0p 0 48759.0p {vdd} 48991.0p {vdd} 49009.0p 0 49241.0p 0 49259.0p {vdd})
Xphi0 phin0 vbench 0 ph0 INVx4_ASAP7_75t_R
Vphin1 phin1 0 pwl(
+ 0 {vdd} 616.0p {vdd} 634.0p 0 866.0p 0 884.0p {vdd} 1116.0p {vdd} 1134.0p 0 1366.0p 0 1384.0p {vdd} 1616.0p {vdd} 1634.0p 0
+ 1866.0p 0 1884.0p {vdd} 2116.0p {vdd} 2134.0p 0 2366.0p 0 2384.0p {vdd} 2616.0p {vdd} 2634.0p 0 2866.0p 0 2884.0p {vdd} 3116.0p {vdd} 3134.0p 0
+ 3366.0p 0 3384.0p {vdd} 3616.0p {vdd} 3634.0p 0 3866.0p 0 3884.0p {vdd} 4116.0p {vdd} 4134.0p 0 4366.0p 0 4384.0p {vdd} 4616.0p {vdd} 4634.0p 0
+ 4866.0p 0 4884.0p {vdd} 5116.0p {vdd} 5134.0p 0 5366.0p 0 5384.0p {vdd} 5616.0p {vdd} 5634.0p 0 5866.0p 0 5884.0p {vdd} 6116.0p {vdd} 6134.0p 0
+ 6366.0p 0 6384.0p {vdd} 6616.0p {vdd} 6634.0p 0 6866.0p 0 6884.0p {vdd} 7116.0p {vdd} 7134.0p 0 7366.0p 0 7384.0p {vdd} 7616.0p {vdd} 7634.0p 0
+ 7866.0p 0 7884.0p {vdd} 8116.0p {vdd} 8134.0p 0 8366.0p 0 8384.0p {vdd} 8616.0p {vdd} 8634.0p 0 8866.0p 0 8884.0p {vdd} 9116.0p {vdd} 9134.0p 0
+ 9366.0p 0 9384.0p {vdd} 9616.0p {vdd} 9634.0p 0 9866.0p 0 9884.0p {vdd} 10116.0p {vdd} 10134.0p 0 10366.0p 0 10384.0p {vdd} 10616.0p {vdd} 10634.0p 0
+ 10866.0p 0 10884.0p {vdd} 11116.0p {vdd} 11134.0p 0 11366.0p 0 11384.0p {vdd} 11616.0p {vdd} 11634.0p 0 11866.0p 0 11884.0p {vdd} 12116.0p {vdd} 12134.0p 0
+ 12366.0p 0 12384.0p {vdd} 12616.0p {vdd} 12634.0p 0 12866.0p 0 12884.0p {vdd} 13116.0p {vdd} 13134.0p 0 13366.0p 0 13384.0p {vdd} 13616.0p {vdd} 13634.0p 0
+ 13866.0p 0 13884.0p {vdd} 14116.0p {vdd} 14134.0p 0 14366.0p 0 14384.0p {vdd} 14616.0p {vdd} 14634.0p 0 14866.0p 0 14884.0p {vdd} 15116.0p {vdd} 15134.0p 0
+ 15366.0p 0 15384.0p {vdd} 15616.0p {vdd} 15634.0p 0 15866.0p 0 15884.0p {vdd} 16116.0p {vdd} 16134.0p 0 16366.0p 0 16384.0p {vdd} 16616.0p {vdd} 16634.0p 0
+ 16866.0p 0 16884.0p {vdd} 17116.0p {vdd} 17134.0p 0 17366.0p 0 17384.0p {vdd} 17616.0p {vdd} 17634.0p 0 17866.0p 0 17884.0p {vdd} 18116.0p {vdd} 18134.0p 0
+ 18366.0p 0 18384.0p {vdd} 18616.0p {vdd} 18634.0p 0 18866.0p 0 18884.0p {vdd} 19116.0p {vdd} 19134.0p 0 19366.0p 0 19384.0p {vdd} 19616.0p {vdd} 19634.0p 0
+ 19866.0p 0 19884.0p {vdd} 20116.0p {vdd} 20134.0p 0 20366.0p 0 20384.0p {vdd} 20616.0p {vdd} 20634.0p 0 20866.0p 0 20884.0p {vdd} 21116.0p {vdd} 21134.0p 0
+ 21366.0p 0 21384.0p {vdd} 21616.0p {vdd} 21634.0p 0 21866.0p 0 21884.0p {vdd} 22116.0p {vdd} 22134.0p 0 22366.0p 0 22384.0p {vdd} 22616.0p {vdd} 22634.0p 0
+ 22866.0p 0 22884.0p {vdd} 23116.0p {vdd} 23134.0p 0 23366.0p 0 23384.0p {vdd} 23616.0p {vdd} 23634.0p 0 23866.0p 0 23884.0p {vdd} 24116.0p {vdd} 24134.0p 0
+ 24366.0p 0 24384.0p {vdd} 24616.0p {vdd} 24634.0p 0 24866.0p 0 24884.0p {vdd} 25116.0p {vdd} 25134.0p 0 25366.0p 0 25384.0p {vdd} 25616.0p {vdd} 25634.0p 0
+ 25866.0p 0 25884.0p {vdd} 26116.0p {vdd} 26134.0p 0 26366.0p 0 26384.0p {vdd} 26616.0p {vdd} 26634.0p 0 26866.0p 0 26884.0p {vdd} 27116.0p {vdd} 27134.0p 0
+ 27366.0p 0 27384.0p {vdd} 27616.0p {vdd} 27634.0p 0 27866.0p 0 27884.0p {vdd} 28116.0p {vdd} 28134.0p 0 28366.0p 0 28384.0p {vdd} 28616.0p {vdd} 28634.0p 0
+ 28866.0p 0 28884.0p {vdd} 29116.0p {vdd} 29134.0p 0 29366.0p 0 29384.0p {vdd} 29616.0p {vdd} 29634.0p 0 29866.0p 0 29884.0p {vdd} 30116.0p {vdd} 30134.0p 0
+ 30366.0p 0 30384.0p {vdd} 30616.0p {vdd} 30634.0p 0 30866.0p 0 30884.0p {vdd} 31116.0p {vdd} 31134.0p 0 31366.0p 0 31384.0p {vdd} 31616.0p {vdd} 31634.0p 0
+ 31866.0p 0 31884.0p {vdd} 32116.0p {vdd} 32134.0p 0 32366.0p 0 32384.0p {vdd} 32616.0p {vdd} 32634.0p 0 32866.0p 0 32884.0p {vdd} 33116.0p {vdd} 33134.0p 0
+ 33366.0p 0 33384.0p {vdd} 33616.0p {vdd} 33634.0p 0 33866.0p 0 33884.0p {vdd} 34116.0p {vdd} 34134.0p 0 34366.0p 0 34384.0p {vdd} 34616.0p {vdd} 34634.0p 0
+ 34866.0p 0 34884.0p {vdd} 35116.0p {vdd} 35134.0p 0 35366.0p 0 35384.0p {vdd} 35616.0p {vdd} 35634.0p 0 35866.0p 0 35884.0p {vdd} 36116.0p {vdd} 36134.0p 0
+ 36366.0p 0 36384.0p {vdd} 36616.0p {vdd} 36634.0p 0 36866.0p 0 36884.0p {vdd} 37116.0p {vdd} 37134.0p 0 37366.0p 0 37384.0p {vdd} 37616.0p {vdd} 37634.0p 0
+ 37866.0p 0 37884.0p {vdd} 38116.0p {vdd} 38134.0p 0 38366.0p 0 38384.0p {vdd} 38616.0p {vdd} 38634.0p 0 38866.0p 0 38884.0p {vdd} 39116.0p {vdd} 39134.0p 0
+ 39366.0p 0 39384.0p {vdd} 39616.0p {vdd} 39634.0p 0 39866.0p 0 39884.0p {vdd} 40116.0p {vdd} 40134.0p 0 40366.0p 0 40384.0p {vdd} 40616.0p {vdd} 40634.0p 0
+ 40866.0p 0 40884.0p {vdd} 41116.0p {vdd} 41134.0p 0 41366.0p 0 41384.0p {vdd} 41616.0p {vdd} 41634.0p 0 41866.0p 0 41884.0p {vdd} 42116.0p {vdd} 42134.0p 0
+ 42366.0p 0 42384.0p {vdd} 42616.0p {vdd} 42634.0p 0 42866.0p 0 42884.0p {vdd} 43116.0p {vdd} 43134.0p 0 43366.0p 0 43384.0p {vdd} 43616.0p {vdd} 43634.0p 0
+ 43866.0p 0 43884.0p {vdd} 44116.0p {vdd} 44134.0p 0 44366.0p 0 44384.0p {vdd} 44616.0p {vdd} 44634.0p 0 44866.0p 0 44884.0p {vdd} 45116.0p {vdd} 45134.0p 0
+ 45366.0p 0 45384.0p {vdd} 45616.0p {vdd} 45634.0p 0 45866.0p 0 45884.0p {vdd} 46116.0p {vdd} 46134.0p 0 46366.0p 0 46384.0p {vdd} 46616.0p {vdd} 46634.0p 0
+ 46866.0p 0 46884.0p {vdd} 47116.0p {vdd} 47134.0p 0 47366.0p 0 47384.0p {vdd} 47616.0p {vdd} 47634.0p 0 47866.0p 0 47884.0p {vdd} 48116.0p {vdd} 48134.0p 0
+ 48366.0p 0 48384.0p {vdd} 48616.0p {vdd} 48634.0p 0 48866.0p 0 48884.0p {vdd} 49116.0p {vdd} 49134.0p 0 49366.0p 0 49384.0p {vdd})
Xphi1 phin1 vbench 0 ph1 INVx4_ASAP7_75t_R
Vphin2 phin2 0 pwl(
+ 0 0 491.0p 0 509.0p {vdd} 741.0p {vdd} 759.0p 0 991.0p 0 1009.0p {vdd} 1241.0p {vdd} 1259.0p 0 1491.0p 0 1509.0p {vdd}
+ 1741.0p {vdd} 1759.0p 0 1991.0p 0 2009.0p {vdd} 2241.0p {vdd} 2259.0p 0 2491.0p 0 2509.0p {vdd} 2741.0p {vdd} 2759.0p 0 2991.0p 0 3009.0p {vdd}
+ 3241.0p {vdd} 3259.0p 0 3491.0p 0 3509.0p {vdd} 3741.0p {vdd} 3759.0p 0 3991.0p 0 4009.0p {vdd} 4241.0p {vdd} 4259.0p 0 4491.0p 0 4509.0p {vdd}
+ 4741.0p {vdd} 4759.0p 0 4991.0p 0 5009.0p {vdd} 5241.0p {vdd} 5259.0p 0 5491.0p 0 5509.0p {vdd} 5741.0p {vdd} 5759.0p 0 5991.0p 0 6009.0p {vdd}
+ 6241.0p {vdd} 6259.0p 0 6491.0p 0 6509.0p {vdd} 6741.0p {vdd} 6759.0p 0 6991.0p 0 7009.0p {vdd} 7241.0p {vdd} 7259.0p 0 7491.0p 0 7509.0p {vdd}
+ 7741.0p {vdd} 7759.0p 0 7991.0p 0 8009.0p {vdd} 8241.0p {vdd} 8259.0p 0 8491.0p 0 8509.0p {vdd} 8741.0p {vdd} 8759.0p 0 8991.0p 0 9009.0p {vdd}
+ 9241.0p {vdd} 9259.0p 0 9491.0p 0 9509.0p {vdd} 9741.0p {vdd} 9759.0p 0 9991.0p 0 10009.0p {vdd} 10241.0p {vdd} 10259.0p 0 10491.0p 0 10509.0p {vdd}
+ 10741.0p {vdd} 10759.0p 0 10991.0p 0 11009.0p {vdd} 11241.0p {vdd} 11259.0p 0 11491.0p 0 11509.0p {vdd} 11741.0p {vdd} 11759.0p 0 11991.0p 0 12009.0p {vdd}
+ 12241.0p {vdd} 12259.0p 0 12491.0p 0 12509.0p {vdd} 12741.0p {vdd} 12759.0p 0 12991.0p 0 13009.0p {vdd} 13241.0p {vdd} 13259.0p 0 13491.0p 0 13509.0p {vdd}
+ 13741.0p {vdd} 13759.0p 0 13991.0p 0 14009.0p {vdd} 14241.0p {vdd} 14259.0p 0 14491.0p 0 14509.0p {vdd} 14741.0p {vdd} 14759.0p 0 14991.0p 0 15009.0p {vdd}
+ 15241.0p {vdd} 15259.0p 0 15491.0p 0 15509.0p {vdd} 15741.0p {vdd} 15759.0p 0 15991.0p 0 16009.0p {vdd} 16241.0p {vdd} 16259.0p 0 16491.0p 0 16509.0p {vdd}
+ 16741.0p {vdd} 16759.0p 0 16991.0p 0 17009.0p {vdd} 17241.0p {vdd} 17259.0p 0 17491.0p 0 17509.0p {vdd} 17741.0p {vdd} 17759.0p 0 17991.0p 0 18009.0p {vdd}
+ 18241.0p {vdd} 18259.0p 0 18491.0p 0 18509.0p {vdd} 18741.0p {vdd} 18759.0p 0 18991.0p 0 19009.0p {vdd} 19241.0p {vdd} 19259.0p 0 19491.0p 0 19509.0p {vdd}
+ 19741.0p {vdd} 19759.0p 0 19991.0p 0 20009.0p {vdd} 20241.0p {vdd} 20259.0p 0 20491.0p 0 20509.0p {vdd} 20741.0p {vdd} 20759.0p 0 20991.0p 0 21009.0p {vdd}
+ 21241.0p {vdd} 21259.0p 0 21491.0p 0 21509.0p {vdd} 21741.0p {vdd} 21759.0p 0 21991.0p 0 22009.0p {vdd} 22241.0p {vdd} 22259.0p 0 22491.0p 0 22509.0p {vdd}
+ 22741.0p {vdd} 22759.0p 0 22991.0p 0 23009.0p {vdd} 23241.0p {vdd} 23259.0p 0 23491.0p 0 23509.0p {vdd} 23741.0p {vdd} 23759.0p 0 23991.0p 0 24009.0p {vdd}
+ 24241.0p {vdd} 24259.0p 0 24491.0p 0 24509.0p {vdd} 24741.0p {vdd} 24759.0p 0 24991.0p 0 25009.0p {vdd} 25241.0p {vdd} 25259.0p 0 25491.0p 0 25509.0p {vdd}
+ 25741.0p {vdd} 25759.0p 0 25991.0p 0 26009.0p {vdd} 26241.0p {vdd} 26259.0p 0 26491.0p 0 26509.0p {vdd} 26741.0p {vdd} 26759.0p 0 26991.0p 0 27009.0p {vdd}
+ 27241.0p {vdd} 27259.0p 0 27491.0p 0 27509.0p {vdd} 27741.0p {vdd} 27759.0p 0 27991.0p 0 28009.0p {vdd} 28241.0p {vdd} 28259.0p 0 28491.0p 0 28509.0p {vdd}
+ 28741.0p {vdd} 28759.0p 0 28991.0p 0 29009.0p {vdd} 29241.0p {vdd} 29259.0p 0 29491.0p 0 29509.0p {vdd} 29741.0p {vdd} 29759.0p 0 29991.0p 0 30009.0p {vdd}
+ 30241.0p {vdd} 30259.0p 0 30491.0p 0 30509.0p {vdd} 30741.0p {vdd} 30759.0p 0 30991.0p 0 31009.0p {vdd} 31241.0p {vdd} 31259.0p 0 31491.0p 0 31509.0p {vdd}
+ 31741.0p {vdd} 31759.0p 0 31991.0p 0 32009.0p {vdd} 32241.0p {vdd} 32259.0p 0 32491.0p 0 32509.0p {vdd} 32741.0p {vdd} 32759.0p 0 32991.0p 0 33009.0p {vdd}
+ 33241.0p {vdd} 33259.0p 0 33491.0p 0 33509.0p {vdd} 33741.0p {vdd} 33759.0p 0 33991.0p 0 34009.0p {vdd} 34241.0p {vdd} 34259.0p 0 34491.0p 0 34509.0p {vdd}
+ 34741.0p {vdd} 34759.0p 0 34991.0p 0 35009.0p {vdd} 35241.0p {vdd} 35259.0p 0 35491.0p 0 35509.0p {vdd} 35741.0p {vdd} 35759.0p 0 35991.0p 0 36009.0p {vdd}
+ 36241.0p {vdd} 36259.0p 0 36491.0p 0 36509.0p {vdd} 36741.0p {vdd} 36759.0p 0 36991.0p 0 37009.0p {vdd} 37241.0p {vdd} 37259.0p 0 37491.0p 0 37509.0p {vdd}
+ 37741.0p {vdd} 37759.0p 0 37991.0p 0 38009.0p {vdd} 38241.0p {vdd} 38259.0p 0 38491.0p 0 38509.0p {vdd} 38741.0p {vdd} 38759.0p 0 38991.0p 0 39009.0p {vdd}
+ 39241.0p {vdd} 39259.0p 0 39491.0p 0 39509.0p {vdd} 39741.0p {vdd} 39759.0p 0 39991.0p 0 40009.0p {vdd} 40241.0p {vdd} 40259.0p 0 40491.0p 0 40509.0p {vdd}
+ 40741.0p {vdd} 40759.0p 0 40991.0p 0 41009.0p {vdd} 41241.0p {vdd} 41259.0p 0 41491.0p 0 41509.0p {vdd} 41741.0p {vdd} 41759.0p 0 41991.0p 0 42009.0p {vdd}
+ 42241.0p {vdd} 42259.0p 0 42491.0p 0 42509.0p {vdd} 42741.0p {vdd} 42759.0p 0 42991.0p 0 43009.0p {vdd} 43241.0p {vdd} 43259.0p 0 43491.0p 0 43509.0p {vdd}
+ 43741.0p {vdd} 43759.0p 0 43991.0p 0 44009.0p {vdd} 44241.0p {vdd} 44259.0p 0 44491.0p 0 44509.0p {vdd} 44741.0p {vdd} 44759.0p 0 44991.0p 0 45009.0p {vdd}
+ 45241.0p {vdd} 45259.0p 0 45491.0p 0 45509.0p {vdd} 45741.0p {vdd} 45759.0p 0 45991.0p 0 46009.0p {vdd} 46241.0p {vdd} 46259.0p 0 46491.0p 0 46509.0p {vdd}
+ 46741.0p {vdd} 46759.0p 0 46991.0p 0 47009.0p {vdd} 47241.0p {vdd} 47259.0p 0 47491.0p 0 47509.0p {vdd} 47741.0p {vdd} 47759.0p 0 47991.0p 0 48009.0p {vdd}
+ 48241.0p {vdd} 48259.0p 0 48491.0p 0 48509.0p {vdd} 48741.0p {vdd} 48759.0p 0 48991.0p 0 49009.0p {vdd} 49241.0p {vdd} 49259.0p 0)
Xphi2 phin2 vbench 0 ph2 INVx4_ASAP7_75t_R
Vphin3 phin3 0 pwl(
+ 0 0 616.0p 0 634.0p {vdd} 866.0p {vdd} 884.0p 0 1116.0p 0 1134.0p {vdd} 1366.0p {vdd} 1384.0p 0 1616.0p 0 1634.0p {vdd}
+ 1866.0p {vdd} 1884.0p 0 2116.0p 0 2134.0p {vdd} 2366.0p {vdd} 2384.0p 0 2616.0p 0 2634.0p {vdd} 2866.0p {vdd} 2884.0p 0 3116.0p 0 3134.0p {vdd}
+ 3366.0p {vdd} 3384.0p 0 3616.0p 0 3634.0p {vdd} 3866.0p {vdd} 3884.0p 0 4116.0p 0 4134.0p {vdd} 4366.0p {vdd} 4384.0p 0 4616.0p 0 4634.0p {vdd}
+ 4866.0p {vdd} 4884.0p 0 5116.0p 0 5134.0p {vdd} 5366.0p {vdd} 5384.0p 0 5616.0p 0 5634.0p {vdd} 5866.0p {vdd} 5884.0p 0 6116.0p 0 6134.0p {vdd}
+ 6366.0p {vdd} 6384.0p 0 6616.0p 0 6634.0p {vdd} 6866.0p {vdd} 6884.0p 0 7116.0p 0 7134.0p {vdd} 7366.0p {vdd} 7384.0p 0 7616.0p 0 7634.0p {vdd}
+ 7866.0p {vdd} 7884.0p 0 8116.0p 0 8134.0p {vdd} 8366.0p {vdd} 8384.0p 0 8616.0p 0 8634.0p {vdd} 8866.0p {vdd} 8884.0p 0 9116.0p 0 9134.0p {vdd}
+ 9366.0p {vdd} 9384.0p 0 9616.0p 0 9634.0p {vdd} 9866.0p {vdd} 9884.0p 0 10116.0p 0 10134.0p {vdd} 10366.0p {vdd} 10384.0p 0 10616.0p 0 10634.0p {vdd}
+ 10866.0p {vdd} 10884.0p 0 11116.0p 0 11134.0p {vdd} 11366.0p {vdd} 11384.0p 0 11616.0p 0 11634.0p {vdd} 11866.0p {vdd} 11884.0p 0 12116.0p 0 12134.0p {vdd}
+ 12366.0p {vdd} 12384.0p 0 12616.0p 0 12634.0p {vdd} 12866.0p {vdd} 12884.0p 0 13116.0p 0 13134.0p {vdd} 13366.0p {vdd} 13384.0p 0 13616.0p 0 13634.0p {vdd}
+ 13866.0p {vdd} 13884.0p 0 14116.0p 0 14134.0p {vdd} 14366.0p {vdd} 14384.0p 0 14616.0p 0 14634.0p {vdd} 14866.0p {vdd} 14884.0p 0 15116.0p 0 15134.0p {vdd}
+ 15366.0p {vdd} 15384.0p 0 15616.0p 0 15634.0p {vdd} 15866.0p {vdd} 15884.0p 0 16116.0p 0 16134.0p {vdd} 16366.0p {vdd} 16384.0p 0 16616.0p 0 16634.0p {vdd}
+ 16866.0p {vdd} 16884.0p 0 17116.0p 0 17134.0p {vdd} 17366.0p {vdd} 17384.0p 0 17616.0p 0 17634.0p {vdd} 17866.0p {vdd} 17884.0p 0 18116.0p 0 18134.0p {vdd}
+ 18366.0p {vdd} 18384.0p 0 18616.0p 0 18634.0p {vdd} 18866.0p {vdd} 18884.0p 0 19116.0p 0 19134.0p {vdd} 19366.0p {vdd} 19384.0p 0 19616.0p 0 19634.0p {vdd}
+ 19866.0p {vdd} 19884.0p 0 20116.0p 0 20134.0p {vdd} 20366.0p {vdd} 20384.0p 0 20616.0p 0 20634.0p {vdd} 20866.0p {vdd} 20884.0p 0 21116.0p 0 21134.0p {vdd}
+ 21366.0p {vdd} 21384.0p 0 21616.0p 0 21634.0p {vdd} 21866.0p {vdd} 21884.0p 0 22116.0p 0 22134.0p {vdd} 22366.0p {vdd} 22384.0p 0 22616.0p 0 22634.0p {vdd}
+ 22866.0p {vdd} 22884.0p 0 23116.0p 0 23134.0p {vdd} 23366.0p {vdd} 23384.0p 0 23616.0p 0 23634.0p {vdd} 23866.0p {vdd} 23884.0p 0 24116.0p 0 24134.0p {vdd}
+ 24366.0p {vdd} 24384.0p 0 24616.0p 0 24634.0p {vdd} 24866.0p {vdd} 24884.0p 0 25116.0p 0 25134.0p {vdd} 25366.0p {vdd} 25384.0p 0 25616.0p 0 25634.0p {vdd}
+ 25866.0p {vdd} 25884.0p 0 26116.0p 0 26134.0p {vdd} 26366.0p {vdd} 26384.0p 0 26616.0p 0 26634.0p {vdd} 26866.0p {vdd} 26884.0p 0 27116.0p 0 27134.0p {vdd}
+ 27366.0p {vdd} 27384.0p 0 27616.0p 0 27634.0p {vdd} 27866.0p {vdd} 27884.0p 0 28116.0p 0 28134.0p {vdd} 28366.0p {vdd} 28384.0p 0 28616.0p 0 28634.0p {vdd}
+ 28866.0p {vdd} 28884.0p 0 29116.0p 0 29134.0p {vdd} 29366.0p {vdd} 29384.0p 0 29616.0p 0 29634.0p {vdd} 29866.0p {vdd} 29884.0p 0 30116.0p 0 30134.0p {vdd}
+ 30366.0p {vdd} 30384.0p 0 30616.0p 0 30634.0p {vdd} 30866.0p {vdd} 30884.0p 0 31116.0p 0 31134.0p {vdd} 31366.0p {vdd} 31384.0p 0 31616.0p 0 31634.0p {vdd}
+ 31866.0p {vdd} 31884.0p 0 32116.0p 0 32134.0p {vdd} 32366.0p {vdd} 32384.0p 0 32616.0p 0 32634.0p {vdd} 32866.0p {vdd} 32884.0p 0 33116.0p 0 33134.0p {vdd}
+ 33366.0p {vdd} 33384.0p 0 33616.0p 0 33634.0p {vdd} 33866.0p {vdd} 33884.0p 0 34116.0p 0 34134.0p {vdd} 34366.0p {vdd} 34384.0p 0 34616.0p 0 34634.0p {vdd}
+ 34866.0p {vdd} 34884.0p 0 35116.0p 0 35134.0p {vdd} 35366.0p {vdd} 35384.0p 0 35616.0p 0 35634.0p {vdd} 35866.0p {vdd} 35884.0p 0 36116.0p 0 36134.0p {vdd}
+ 36366.0p {vdd} 36384.0p 0 36616.0p 0 36634.0p {vdd} 36866.0p {vdd} 36884.0p 0 37116.0p 0 37134.0p {vdd} 37366.0p {vdd} 37384.0p 0 37616.0p 0 37634.0p {vdd}
+ 37866.0p {vdd} 37884.0p 0 38116.0p 0 38134.0p {vdd} 38366.0p {vdd} 38384.0p 0 38616.0p 0 38634.0p {vdd} 38866.0p {vdd} 38884.0p 0 39116.0p 0 39134.0p {vdd}
+ 39366.0p {vdd} 39384.0p 0 39616.0p 0 39634.0p {vdd} 39866.0p {vdd} 39884.0p 0 40116.0p 0 40134.0p {vdd} 40366.0p {vdd} 40384.0p 0 40616.0p 0 40634.0p {vdd}
+ 40866.0p {vdd} 40884.0p 0 41116.0p 0 41134.0p {vdd} 41366.0p {vdd} 41384.0p 0 41616.0p 0 41634.0p {vdd} 41866.0p {vdd} 41884.0p 0 42116.0p 0 42134.0p {vdd}
+ 42366.0p {vdd} 42384.0p 0 42616.0p 0 42634.0p {vdd} 42866.0p {vdd} 42884.0p 0 43116.0p 0 43134.0p {vdd} 43366.0p {vdd} 43384.0p 0 43616.0p 0 43634.0p {vdd}
+ 43866.0p {vdd} 43884.0p 0 44116.0p 0 44134.0p {vdd} 44366.0p {vdd} 44384.0p 0 44616.0p 0 44634.0p {vdd} 44866.0p {vdd} 44884.0p 0 45116.0p 0 45134.0p {vdd}
+ 45366.0p {vdd} 45384.0p 0 45616.0p 0 45634.0p {vdd} 45866.0p {vdd} 45884.0p 0 46116.0p 0 46134.0p {vdd} 46366.0p {vdd} 46384.0p 0 46616.0p 0 46634.0p {vdd}
+ 46866.0p {vdd} 46884.0p 0 47116.0p 0 47134.0p {vdd} 47366.0p {vdd} 47384.0p 0 47616.0p 0 47634.0p {vdd} 47866.0p {vdd} 47884.0p 0 48116.0p 0 48134.0p {vdd}
+ 48366.0p {vdd} 48384.0p 0 48616.0p 0 48634.0p {vdd} 48866.0p {vdd} 48884.0p 0 49116.0p 0 49134.0p {vdd} 49366.0p {vdd} 49384.0p 0)
Xphi3 phin3 vbench 0 ph3 INVx4_ASAP7_75t_R
Vtxin0 txin0 0 pwl(
+ 0 0 1366.0p 0 1384.0p {vdd} 2866.0p {vdd} 2884.0p 0 3366.0p 0 3384.0p {vdd} 4366.0p {vdd} 4384.0p 0 4866.0p 0 4884.0p {vdd}
+ 5866.0p {vdd} 5884.0p 0 6866.0p 0 6884.0p {vdd} 7366.0p {vdd} 7384.0p 0 8366.0p 0 8384.0p {vdd} 8866.0p {vdd} 8884.0p 0 9366.0p 0 9384.0p {vdd}
+ 9866.0p {vdd} 9884.0p 0 10866.0p 0 10884.0p {vdd} 11366.0p {vdd} 11384.0p 0 13366.0p 0 13384.0p {vdd} 13866.0p {vdd} 13884.0p 0 14866.0p 0 14884.0p {vdd}
+ 16366.0p {vdd} 16384.0p 0 17366.0p 0 17384.0p {vdd} 17866.0p {vdd} 17884.0p 0 18366.0p 0 18384.0p {vdd} 19366.0p {vdd} 19384.0p 0 19866.0p 0 19884.0p {vdd}
+ 20366.0p {vdd} 20384.0p 0 21866.0p 0 21884.0p {vdd} 22366.0p {vdd} 22384.0p 0 23866.0p 0 23884.0p {vdd} 24866.0p {vdd} 24884.0p 0 25866.0p 0 25884.0p {vdd}
+ 26866.0p {vdd} 26884.0p 0 27366.0p 0 27384.0p {vdd} 27866.0p {vdd} 27884.0p 0 28366.0p 0 28384.0p {vdd} 28866.0p {vdd} 28884.0p 0 29366.0p 0 29384.0p {vdd}
+ 29866.0p {vdd} 29884.0p 0 40366.0p 0 40384.0p {vdd})
Xtxd0 txin0 vbench 0 txd0 INVx2_ASAP7_75t_R
Vtxin1 txin1 0 pwl(
+ 0 0 1491.0p 0 1509.0p {vdd} 1991.0p {vdd} 2009.0p 0 2491.0p 0 2509.0p {vdd} 3491.0p {vdd} 3509.0p 0 3991.0p 0 4009.0p {vdd}
+ 4491.0p {vdd} 4509.0p 0 5991.0p 0 6009.0p {vdd} 6491.0p {vdd} 6509.0p 0 7991.0p 0 8009.0p {vdd} 8991.0p {vdd} 9009.0p 0 9991.0p 0 10009.0p {vdd}
+ 10991.0p {vdd} 11009.0p 0 11491.0p 0 11509.0p {vdd} 11991.0p {vdd} 12009.0p 0 12491.0p 0 12509.0p {vdd} 12991.0p {vdd} 13009.0p 0 13491.0p 0 13509.0p {vdd}
+ 13991.0p {vdd} 14009.0p 0 17491.0p 0 17509.0p {vdd} 20491.0p {vdd} 20509.0p 0 20991.0p 0 21009.0p {vdd} 23491.0p {vdd} 23509.0p 0 24491.0p 0 24509.0p {vdd}
+ 26491.0p {vdd} 26509.0p 0 26991.0p 0 27009.0p {vdd} 27491.0p {vdd} 27509.0p 0 27991.0p 0 28009.0p {vdd} 29491.0p {vdd} 29509.0p 0 31491.0p 0 31509.0p {vdd}
+ 32491.0p {vdd} 32509.0p 0 40491.0p 0 40509.0p {vdd})
Xtxd1 txin1 vbench 0 txd1 INVx2_ASAP7_75t_R
Vtxin2 txin2 0 pwl(
+ 0 0 1616.0p 0 1634.0p {vdd} 4616.0p {vdd} 4634.0p 0 5116.0p 0 5134.0p {vdd} 7616.0p {vdd} 7634.0p 0 8616.0p 0 8634.0p {vdd}
+ 10616.0p {vdd} 10634.0p 0 11116.0p 0 11134.0p {vdd} 11616.0p {vdd} 11634.0p 0 12116.0p 0 12134.0p {vdd} 13616.0p {vdd} 13634.0p 0 15616.0p 0 15634.0p {vdd}
+ 16616.0p {vdd} 16634.0p 0 17116.0p 0 17134.0p {vdd} 18616.0p {vdd} 18634.0p 0 19116.0p 0 19134.0p {vdd} 19616.0p {vdd} 19634.0p 0 20616.0p 0 20634.0p {vdd}
+ 21616.0p {vdd} 21634.0p 0 23116.0p 0 23134.0p {vdd} 23616.0p {vdd} 23634.0p 0 24116.0p 0 24134.0p {vdd} 24616.0p {vdd} 24634.0p 0 25116.0p 0 25134.0p {vdd}
+ 26116.0p {vdd} 26134.0p 0 28616.0p 0 28634.0p {vdd} 29116.0p {vdd} 29134.0p 0 29616.0p 0 29634.0p {vdd} 31616.0p {vdd} 31634.0p 0 40116.0p 0 40134.0p {vdd})
Xtxd2 txin2 vbench 0 txd2 INVx2_ASAP7_75t_R
Vtxin3 txin3 0 pwl(
+ 0 0 1241.0p 0 1259.0p {vdd} 2741.0p {vdd} 2759.0p 0 3241.0p 0 3259.0p {vdd} 3741.0p {vdd} 3759.0p 0 4741.0p 0 4759.0p {vdd}
+ 5741.0p {vdd} 5759.0p 0 7241.0p 0 7259.0p {vdd} 7741.0p {vdd} 7759.0p 0 8241.0p 0 8259.0p {vdd} 8741.0p {vdd} 8759.0p 0 9241.0p 0 9259.0p {vdd}
+ 10241.0p {vdd} 10259.0p 0 12741.0p 0 12759.0p {vdd} 13241.0p {vdd} 13259.0p 0 13741.0p 0 13759.0p {vdd} 15741.0p {vdd} 15759.0p 0 17241.0p 0 17259.0p {vdd}
+ 18741.0p {vdd} 18759.0p 0 19241.0p 0 19259.0p {vdd} 20241.0p {vdd} 20259.0p 0 20741.0p 0 20759.0p {vdd} 21741.0p {vdd} 21759.0p 0 22741.0p 0 22759.0p {vdd}
+ 23241.0p {vdd} 23259.0p 0 24241.0p 0 24259.0p {vdd} 24741.0p {vdd} 24759.0p 0 25241.0p 0 25259.0p {vdd} 25741.0p {vdd} 25759.0p 0 26741.0p 0 26759.0p {vdd}
+ 27241.0p {vdd} 27259.0p 0 29241.0p 0 29259.0p {vdd} 29741.0p {vdd} 29759.0p 0 30741.0p 0 30759.0p {vdd} 32241.0p {vdd} 32259.0p 0 40241.0p 0 40259.0p {vdd})
Xtxd3 txin3 vbench 0 txd3 INVx2_ASAP7_75t_R

* the TX leaves; the string has its own source so that its current can be read
Xmux txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 y vddd 0 tx_mux4
Xpulse y pg ng vddd 0 tx_pulse
Xdrive pg ng c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 txpad vddd 0 tx_drive
Xkeep y enref vhi vmid vlo txpad vddd 0 tx_keeper
Xstring vhi vmid vlo vstr 0 tx_rstring
Vstr vstr vddd 0
* wire loads between the leaves, 0.2 fF/um of local routing: txd0..3 and ph0..3 15 um (3 fF), y 6 um
* (1.2 fF), pg/ng 4 um (0.8 fF), pad 10 um (2 fF), vhi/vmid/vlo 8 um (1.6 fF)
Cwd0 txd0 0 {3f*cap_scale*wire_scale}
Cwp0 ph0 0 {3f*cap_scale*wire_scale}
Cwd1 txd1 0 {3f*cap_scale*wire_scale}
Cwp1 ph1 0 {3f*cap_scale*wire_scale}
Cwd2 txd2 0 {3f*cap_scale*wire_scale}
Cwp2 ph2 0 {3f*cap_scale*wire_scale}
Cwd3 txd3 0 {3f*cap_scale*wire_scale}
Cwp3 ph3 0 {3f*cap_scale*wire_scale}
Cwy y 0 {1.2f*cap_scale*wire_scale}
Cwpg pg 0 {0.8f*cap_scale*wire_scale}
Cwng ng 0 {0.8f*cap_scale*wire_scale}
Cwpad txpad 0 {2f*cap_scale*wire_scale}
Cwhi vhi 0 {1.6f*cap_scale*wire_scale}
Cwmid vmid 0 {1.6f*cap_scale*wire_scale}
Cwlo vlo 0 {1.6f*cap_scale*wire_scale}

* lumped line (until the channel model lands): bump, 2 mm trace as a T of 2 x 12.5 ohm, bump; quiet neighbours
* held at vdd/2 through 1 kohm; the far end carries 5 fF for the receiver's input
Cb1 txpad 0 {150f*cap_scale}
R1 txpad mid {12.5*res_scale}
Cg mid 0 {0.4p*cap_scale}
Cn1 mid nb1 {0.06p*cap_scale}
Cn2 mid nb2 {0.06p*cap_scale}
R2 mid far {12.5*res_scale}
Cb2 far 0 {150f*cap_scale}
Crx far 0 {5f*cap_scale}
Rnb1 nb1 half 1k
Rnb2 nb2 half 1k
