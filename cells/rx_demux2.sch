v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_demux2: ports d ck2 ck2b q0 q1 vdd vss (no added port). 1:2 demultiplexer of one flop's 4 Gb/s output: two
static master-slave C2MOS flops on d. A local inverter (NIn/NIp, 1/1 fins) makes db, which feeds both flops.
q0: master M0 (p clock ck2, n clock ck2b) transparent while ck2 is low, slave S0 transparent while ck2 is high, so
q0 takes d at the rising edge of ck2. q1: master M1 transparent while ck2 is high, slave S1 while ck2 is low, so q1
takes d at the falling edge of ck2. Output inverters (NO0, NO1, 1/1) restore the sense (q = d) and drive rxd and
its 3 fF of wire. Data and clocked devices 2 fins each (clocked devices at the output node, data devices at the
rails; first-cut sizes, checked, not swept).
Static hold: each latch has a clocked feedback inverter (1-fin stacks, on only while its latch is opaque, so it
never fights the input): M0 from m0n = not m0 (NK0n/NK0p, 1/1), S0 from q0, M1 from m1n (NK1n/NK1p), S1 from q1.
Reasons: the first cut was dynamic, and its held nodes drooped by up to 114.5 mV (ss, 100 C) within their 250 ps;
and its floating nodes left the lane's DC operating point singular. Each demux puts 12 fins on ck2 and 12 on ck2b
(6 n, 6 p each), which sets the divider's load for eight bits (spice/halswing_slice.sp, rx_clkload).
The demux's clock edge comes about 125 ps plus the divider's delay after the flop's clock edge, in the middle of the
flop's 250 ps output bit, so its own timing is not critical.
Figures of the dynamic first cut at tt/ss/ff from benches/blocks/rx_clock_tran.sp (rx_clock_tt/ss/ff.sp): 0/0/0 errors
of 40/40/40 bits; that bench was not rerun with the static latches, which the transistor lane (bench lane) runs.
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
C {nfet.sym} 200 1600 0 0 {name=NK0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1570 0 0 {name=l125 lab=m0n}
C {lab_pin.sym} 180 1600 0 0 {name=l126 lab=m0}
C {lab_pin.sym} 220 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l128 lab=vss}
C {pfet.sym} 400 1600 0 0 {name=NK0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l130 lab=m0}
C {lab_pin.sym} 420 1630 0 0 {name=l131 lab=m0n}
C {lab_pin.sym} 420 1600 0 0 {name=l132 lab=vdd}
C {pfet.sym} 600 1600 0 0 {name=NFM0pd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l134 lab=m0n}
C {lab_pin.sym} 620 1630 0 0 {name=l135 lab=fm0u}
C {lab_pin.sym} 620 1600 0 0 {name=l136 lab=vdd}
C {pfet.sym} 800 1600 0 0 {name=NFM0pc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1570 0 0 {name=l137 lab=fm0u}
C {lab_pin.sym} 780 1600 0 0 {name=l138 lab=ck2b}
C {lab_pin.sym} 820 1630 0 0 {name=l139 lab=m0}
C {lab_pin.sym} 820 1600 0 0 {name=l140 lab=vdd}
C {nfet.sym} 1000 1600 0 0 {name=NFM0nc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l141 lab=m0}
C {lab_pin.sym} 980 1600 0 0 {name=l142 lab=ck2}
C {lab_pin.sym} 1020 1630 0 0 {name=l143 lab=fm0d}
C {lab_pin.sym} 1020 1600 0 0 {name=l144 lab=vss}
C {nfet.sym} 1200 1600 0 0 {name=NFM0nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l145 lab=fm0d}
C {lab_pin.sym} 1180 1600 0 0 {name=l146 lab=m0n}
C {lab_pin.sym} 1220 1630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l148 lab=vss}
C {pfet.sym} 1400 1600 0 0 {name=NFS0pd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1570 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1380 1600 0 0 {name=l150 lab=q0}
C {lab_pin.sym} 1420 1630 0 0 {name=l151 lab=fs0u}
C {lab_pin.sym} 1420 1600 0 0 {name=l152 lab=vdd}
C {pfet.sym} 1600 1600 0 0 {name=NFS0pc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l153 lab=fs0u}
C {lab_pin.sym} 1580 1600 0 0 {name=l154 lab=ck2}
C {lab_pin.sym} 1620 1630 0 0 {name=l155 lab=s0}
C {lab_pin.sym} 1620 1600 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1800 1600 0 0 {name=NFS0nc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1570 0 0 {name=l157 lab=s0}
C {lab_pin.sym} 1780 1600 0 0 {name=l158 lab=ck2b}
C {lab_pin.sym} 1820 1630 0 0 {name=l159 lab=fs0d}
C {lab_pin.sym} 1820 1600 0 0 {name=l160 lab=vss}
C {nfet.sym} 2000 1600 0 0 {name=NFS0nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1570 0 0 {name=l161 lab=fs0d}
C {lab_pin.sym} 1980 1600 0 0 {name=l162 lab=q0}
C {lab_pin.sym} 2020 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l164 lab=vss}
C {nfet.sym} 2200 1600 0 0 {name=NK1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 1570 0 0 {name=l165 lab=m1n}
C {lab_pin.sym} 2180 1600 0 0 {name=l166 lab=m1}
C {lab_pin.sym} 2220 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2220 1600 0 0 {name=l168 lab=vss}
C {pfet.sym} 2400 1600 0 0 {name=NK1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1570 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l170 lab=m1}
C {lab_pin.sym} 2420 1630 0 0 {name=l171 lab=m1n}
C {lab_pin.sym} 2420 1600 0 0 {name=l172 lab=vdd}
C {pfet.sym} 2600 1600 0 0 {name=NFM1pd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1570 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2580 1600 0 0 {name=l174 lab=m1n}
C {lab_pin.sym} 2620 1630 0 0 {name=l175 lab=fm1u}
C {lab_pin.sym} 2620 1600 0 0 {name=l176 lab=vdd}
C {pfet.sym} 2800 1600 0 0 {name=NFM1pc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2820 1570 0 0 {name=l177 lab=fm1u}
C {lab_pin.sym} 2780 1600 0 0 {name=l178 lab=ck2}
C {lab_pin.sym} 2820 1630 0 0 {name=l179 lab=m1}
C {lab_pin.sym} 2820 1600 0 0 {name=l180 lab=vdd}
C {nfet.sym} 3000 1600 0 0 {name=NFM1nc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1570 0 0 {name=l181 lab=m1}
C {lab_pin.sym} 2980 1600 0 0 {name=l182 lab=ck2b}
C {lab_pin.sym} 3020 1630 0 0 {name=l183 lab=fm1d}
C {lab_pin.sym} 3020 1600 0 0 {name=l184 lab=vss}
C {nfet.sym} 3200 1600 0 0 {name=NFM1nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3220 1570 0 0 {name=l185 lab=fm1d}
C {lab_pin.sym} 3180 1600 0 0 {name=l186 lab=m1n}
C {lab_pin.sym} 3220 1630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 3220 1600 0 0 {name=l188 lab=vss}
C {pfet.sym} 3400 1600 0 0 {name=NFS1pd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 1570 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 3380 1600 0 0 {name=l190 lab=q1}
C {lab_pin.sym} 3420 1630 0 0 {name=l191 lab=fs1u}
C {lab_pin.sym} 3420 1600 0 0 {name=l192 lab=vdd}
C {pfet.sym} 3600 1600 0 0 {name=NFS1pc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3620 1570 0 0 {name=l193 lab=fs1u}
C {lab_pin.sym} 3580 1600 0 0 {name=l194 lab=ck2b}
C {lab_pin.sym} 3620 1630 0 0 {name=l195 lab=s1}
C {lab_pin.sym} 3620 1600 0 0 {name=l196 lab=vdd}
C {nfet.sym} 3800 1600 0 0 {name=NFS1nc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3820 1570 0 0 {name=l197 lab=s1}
C {lab_pin.sym} 3780 1600 0 0 {name=l198 lab=ck2}
C {lab_pin.sym} 3820 1630 0 0 {name=l199 lab=fs1d}
C {lab_pin.sym} 3820 1600 0 0 {name=l200 lab=vss}
C {nfet.sym} 4000 1600 0 0 {name=NFS1nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 1570 0 0 {name=l201 lab=fs1d}
C {lab_pin.sym} 3980 1600 0 0 {name=l202 lab=q1}
C {lab_pin.sym} 4020 1630 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4020 1600 0 0 {name=l204 lab=vss}
C {capa.sym} 150 1800 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 1770 0 0 {name=l205 lab=m0n}
C {lab_pin.sym} 150 1830 0 0 {name=l206 lab=vss}
C {capa.sym} 300 1800 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l207 lab=fm0u}
C {lab_pin.sym} 300 1830 0 0 {name=l208 lab=vss}
C {capa.sym} 450 1800 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 1770 0 0 {name=l209 lab=fm0d}
C {lab_pin.sym} 450 1830 0 0 {name=l210 lab=vss}
C {capa.sym} 600 1800 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l211 lab=fs0u}
C {lab_pin.sym} 600 1830 0 0 {name=l212 lab=vss}
C {capa.sym} 750 1800 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 1770 0 0 {name=l213 lab=fs0d}
C {lab_pin.sym} 750 1830 0 0 {name=l214 lab=vss}
C {capa.sym} 900 1800 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l215 lab=m1n}
C {lab_pin.sym} 900 1830 0 0 {name=l216 lab=vss}
C {capa.sym} 1050 1800 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 1770 0 0 {name=l217 lab=fm1u}
C {lab_pin.sym} 1050 1830 0 0 {name=l218 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l219 lab=fm1d}
C {lab_pin.sym} 1200 1830 0 0 {name=l220 lab=vss}
C {capa.sym} 1350 1800 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1350 1770 0 0 {name=l221 lab=fs1u}
C {lab_pin.sym} 1350 1830 0 0 {name=l222 lab=vss}
C {capa.sym} 1500 1800 0 0 {name=C28 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l223 lab=fs1d}
C {lab_pin.sym} 1500 1830 0 0 {name=l224 lab=vss}
