v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_demux2: ports d ck2 ck2b q0 q1 vdd vss (no added port). 1:2 demultiplexer of one flop's 4 Gb/s output: two
dynamic master-slave C2MOS flops on d. A local inverter (NIn/NIp, 1/1 fins) makes db, which feeds both flops.
q0: master M0 (p clock ck2, n clock ck2b) transparent while ck2 is low, slave S0 transparent while ck2 is high, so
q0 takes d at the rising edge of ck2. q1: master M1 transparent while ck2 is high, slave S1 while ck2 is low, so q1
takes d at the falling edge of ck2. Output inverters (NO0, NO1, 1/1) restore the sense (q = d) and drive rxd and
its 3 fF of wire. Data and clocked devices 2 fins each (clocked devices at the output node, data devices at the
rails; first-cut sizes, checked, not swept); each demux puts 8 fins on ck2 and 8 on ck2b, which sets the divider's load for eight bits.
The demux's clock edge comes about 125 ps plus the divider's delay after the flop's clock edge, in the middle of the
flop's 250 ps output bit, so its own timing is not critical; the dynamic nodes must hold for up to 250 ps.
Figures at tt/ss/ff from benches/blocks/rx_clock_tran.sp (rx_clock_tt/ss/ff.sp): 0/0/0 errors of 40/40/40 bits (rxd0..3 against the bit on d at the
sampling edge). Held nodes m0 s0 m1 s1 of the real bit's ck demux stay within 81.3/114.5/79.1 mV of their rails during
their hold phases (30 ps after the closing edge to the next; includes clock feedthrough), at ss 100 C too.
lvt, l = 20n. Every internal net carries 0.15 fF.} -1400 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=d}
C {ipin.sym} -500 100 0 0 {name=p2 lab=ck2}
C {ipin.sym} -500 200 0 0 {name=p3 lab=ck2b}
C {opin.sym} -500 300 0 0 {name=p4 lab=q0}
C {opin.sym} -500 400 0 0 {name=p5 lab=q1}
C {iopin.sym} -500 500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 600 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=NIn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=NIp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=db}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=NM0pd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=m0u}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=NM0pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=m0u}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ck2}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=m0}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=NM0nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=m0}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ck2b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=m0d}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=NM0nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=m0d}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=db}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=NS0pd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=m0}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=s0u}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1400 0 0 0 {name=NS0pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=s0u}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=ck2b}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=s0}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=NS0nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=s0}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck2}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=s0d}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {nfet.sym} 200 200 0 0 {name=NS0nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=s0d}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=m0}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
C {nfet.sym} 400 200 0 0 {name=NO0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=q0}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=s0}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 600 200 0 0 {name=NO0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=s0}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=q0}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=NM1pd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=db}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=m1u}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=NM1pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=m1u}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=ck2b}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=NM1nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=m1}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=ck2}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=m1d}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {nfet.sym} 1400 200 0 0 {name=NM1nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=m1d}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=db}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 400 0 0 {name=NS1pd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=m1}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=s1u}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {pfet.sym} 200 400 0 0 {name=NS1pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=s1u}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=ck2}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=NS1nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=ck2b}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=s1d}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {nfet.sym} 600 400 0 0 {name=NS1nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=s1d}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=m1}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vss}
C {nfet.sym} 800 400 0 0 {name=NO1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=NO1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=s1}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=q1}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vdd}
C {capa.sym} 0 800 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l89 lab=d}
C {lab_pin.sym} 0 830 0 0 {name=l90 lab=vss}
C {capa.sym} 150 800 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 770 0 0 {name=l91 lab=ck2}
C {lab_pin.sym} 150 830 0 0 {name=l92 lab=vss}
C {capa.sym} 300 800 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 770 0 0 {name=l93 lab=ck2b}
C {lab_pin.sym} 300 830 0 0 {name=l94 lab=vss}
C {capa.sym} 450 800 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 770 0 0 {name=l95 lab=q0}
C {lab_pin.sym} 450 830 0 0 {name=l96 lab=vss}
C {capa.sym} 600 800 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 600 830 0 0 {name=l98 lab=vss}
C {capa.sym} 750 800 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 770 0 0 {name=l99 lab=db}
C {lab_pin.sym} 750 830 0 0 {name=l100 lab=vss}
C {capa.sym} 900 800 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 770 0 0 {name=l101 lab=m0u}
C {lab_pin.sym} 900 830 0 0 {name=l102 lab=vss}
C {capa.sym} 1050 800 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 770 0 0 {name=l103 lab=m0}
C {lab_pin.sym} 1050 830 0 0 {name=l104 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l105 lab=m0d}
C {lab_pin.sym} 1200 830 0 0 {name=l106 lab=vss}
C {capa.sym} 1350 800 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1350 770 0 0 {name=l107 lab=s0u}
C {lab_pin.sym} 1350 830 0 0 {name=l108 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l109 lab=s0}
C {lab_pin.sym} 0 1030 0 0 {name=l110 lab=vss}
C {capa.sym} 150 1000 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 970 0 0 {name=l111 lab=s0d}
C {lab_pin.sym} 150 1030 0 0 {name=l112 lab=vss}
C {capa.sym} 300 1000 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 970 0 0 {name=l113 lab=m1u}
C {lab_pin.sym} 300 1030 0 0 {name=l114 lab=vss}
C {capa.sym} 450 1000 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 970 0 0 {name=l115 lab=m1}
C {lab_pin.sym} 450 1030 0 0 {name=l116 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 970 0 0 {name=l117 lab=m1d}
C {lab_pin.sym} 600 1030 0 0 {name=l118 lab=vss}
C {capa.sym} 750 1000 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 970 0 0 {name=l119 lab=s1u}
C {lab_pin.sym} 750 1030 0 0 {name=l120 lab=vss}
C {capa.sym} 900 1000 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 970 0 0 {name=l121 lab=s1}
C {lab_pin.sym} 900 1030 0 0 {name=l122 lab=vss}
C {capa.sym} 1050 1000 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 970 0 0 {name=l123 lab=s1d}
C {lab_pin.sym} 1050 1030 0 0 {name=l124 lab=vss}
