v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_div2: ports ck ck2 ck2b ckb ck2q ck2qb vdd vss. ckb, ck2q and ck2qb are added after the specification's ck ck2 ck2b:
the complement of ck for the clocked devices, and the quadrature pair for the ckb flops' demuxes.
Divide-by-two of the 4 GHz clock: two C2MOS latches in a loop. Latch A (NApd/NApc p, NAnc/NAnd n, 2 fins each;
clocked by ck on the p side and ckb on the n side) is transparent while ck is low: xa = not xbb. Latch B (NBpd/NBpc,
NBnc/NBnd, 2 fins) is transparent while ck is high: xb = not xa. NIbn/NIbp (1/1) make xbb = not xb, closing the loop
with an odd count of inversions, so xa toggles once per ck period. NIan/NIap (1/1) make xab = not xa.
Outputs, each through two inverters (3/4 fins, then 16/20 fins) for 8 bits of demux clock load (8 fins each of ck2
and ck2b per demux, 64 fins) and 32 fF of spine: ck2 from xa and ck2b from xab change after ck falls; ck2q from
xbb and ck2qb from xb change after ck rises, a quarter of the 2 GHz period away. The 1-fin inverters keep the load on
the nodes xa and xb small; the 3/4 stage is a fanout of about 5 into the 16/20 drivers.
Static hold: a clocked feedback inverter on each latch, on only while that latch is opaque (1-fin stacks): xa from xab
(NFApd/NFApc/NFAnc/NFAnd, enabled while ck is high), xb from xbb (NFB*, enabled while ck is low). The first cut was
dynamic; its floating nodes left the lane's DC operating point singular, and a stopped clock lost the divider's state.
Figures of the dynamic first cut at tt/ss/ff from benches/blocks/rx_clock_tran.sp (rx_clock_tt/ss/ff.sp): divides by two at every corner (no edge missing); ck fall to ck2 rise
47.8/70.3/34.9 ps, ck rise to ck2q rise 54.9/80.0/40.6 ps; quadrature error (ck2q rise - ck2 rise - 125 ps)
4.8/1.0/3.7 ps; ck2 duty 0.495/0.491/0.496. The complement lags by the 1-fin inverter: ck2/ck2b skew 9.0/13.7/6.8 ps,
ck2q/ck2qb 12.6/18.3/9.9 ps; the demux's data changes a clock-to-q after the flop's edge, about 125 ps plus the
divider's delay away from these edges, and no bit error followed. Held nodes xa, xb stayed within 10.6/20.5/3.9 mV of their rails in their hold phase (mV, larger of the two). That
bench was not rerun with the static latches, which the transistor lane (bench lane) runs.
lvt, l = 20n. Sizes are the first cut's, checked, not swept. Every internal net carries 0.15 fF.} -1400 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=ck}
C {opin.sym} -500 100 0 0 {name=p2 lab=ck2}
C {opin.sym} -500 200 0 0 {name=p3 lab=ck2b}
C {ipin.sym} -500 300 0 0 {name=p4 lab=ckb}
C {opin.sym} -500 400 0 0 {name=p5 lab=ck2q}
C {opin.sym} -500 500 0 0 {name=p6 lab=ck2qb}
C {iopin.sym} -500 600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 700 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NApd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=xbb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=au}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=NApc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=au}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=xa}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=NAnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xa}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ad}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=NAnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ad}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=xbb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=NBpd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=xa}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=bu}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=NBpc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=bu}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=NBnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=bd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=NBnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=bd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 200 0 0 {name=NIbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=xbb}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 200 200 0 0 {name=NIbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=xbb}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=NIan model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=xab}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 600 200 0 0 {name=NIap model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=xa}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=xab}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=NU1n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=u1}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=xa}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 200 0 0 {name=NU1p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=u1}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=NV1n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=ck2}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=u1}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=NV1p model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=u1}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=ck2}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=NU2n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=u2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=xab}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {pfet.sym} 200 400 0 0 {name=NU2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=xab}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=u2}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=NV2n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=ck2b}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=u2}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {pfet.sym} 600 400 0 0 {name=NV2p model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=u2}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=ck2b}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=NU3n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=u3}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=xbb}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=NU3p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=xbb}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=u3}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=NV3n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=ck2q}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=u3}
C {lab_pin.sym} 1220 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vss}
C {pfet.sym} 1400 400 0 0 {name=NV3p model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=u3}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=ck2q}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=NU4n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=u4}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=xb}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {pfet.sym} 200 600 0 0 {name=NU4p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 220 630 0 0 {name=l103 lab=u4}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=NV4n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=ck2qb}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=u4}
C {lab_pin.sym} 420 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=vss}
C {pfet.sym} 600 600 0 0 {name=NV4p model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=u4}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=ck2qb}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vdd}
C {capa.sym} 0 1000 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l113 lab=ck}
C {lab_pin.sym} 0 1030 0 0 {name=l114 lab=vss}
C {capa.sym} 150 1000 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 970 0 0 {name=l115 lab=ck2}
C {lab_pin.sym} 150 1030 0 0 {name=l116 lab=vss}
C {capa.sym} 300 1000 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 970 0 0 {name=l117 lab=ck2b}
C {lab_pin.sym} 300 1030 0 0 {name=l118 lab=vss}
C {capa.sym} 450 1000 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 970 0 0 {name=l119 lab=ckb}
C {lab_pin.sym} 450 1030 0 0 {name=l120 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 970 0 0 {name=l121 lab=ck2q}
C {lab_pin.sym} 600 1030 0 0 {name=l122 lab=vss}
C {capa.sym} 750 1000 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 970 0 0 {name=l123 lab=ck2qb}
C {lab_pin.sym} 750 1030 0 0 {name=l124 lab=vss}
C {capa.sym} 900 1000 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 970 0 0 {name=l125 lab=au}
C {lab_pin.sym} 900 1030 0 0 {name=l126 lab=vss}
C {capa.sym} 1050 1000 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 970 0 0 {name=l127 lab=xbb}
C {lab_pin.sym} 1050 1030 0 0 {name=l128 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l129 lab=xa}
C {lab_pin.sym} 1200 1030 0 0 {name=l130 lab=vss}
C {capa.sym} 1350 1000 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1350 970 0 0 {name=l131 lab=ad}
C {lab_pin.sym} 1350 1030 0 0 {name=l132 lab=vss}
C {capa.sym} 0 1200 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l133 lab=bu}
C {lab_pin.sym} 0 1230 0 0 {name=l134 lab=vss}
C {capa.sym} 150 1200 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 1170 0 0 {name=l135 lab=xb}
C {lab_pin.sym} 150 1230 0 0 {name=l136 lab=vss}
C {capa.sym} 300 1200 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l137 lab=bd}
C {lab_pin.sym} 300 1230 0 0 {name=l138 lab=vss}
C {capa.sym} 450 1200 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 1170 0 0 {name=l139 lab=xab}
C {lab_pin.sym} 450 1230 0 0 {name=l140 lab=vss}
C {capa.sym} 600 1200 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l141 lab=u1}
C {lab_pin.sym} 600 1230 0 0 {name=l142 lab=vss}
C {capa.sym} 750 1200 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 1170 0 0 {name=l143 lab=u2}
C {lab_pin.sym} 750 1230 0 0 {name=l144 lab=vss}
C {capa.sym} 900 1200 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l145 lab=u3}
C {lab_pin.sym} 900 1230 0 0 {name=l146 lab=vss}
C {capa.sym} 1050 1200 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 1170 0 0 {name=l147 lab=u4}
C {lab_pin.sym} 1050 1230 0 0 {name=l148 lab=vss}
C {pfet.sym} 200 1600 0 0 {name=NFApd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1570 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l150 lab=xab}
C {lab_pin.sym} 220 1630 0 0 {name=l151 lab=fau}
C {lab_pin.sym} 220 1600 0 0 {name=l152 lab=vdd}
C {pfet.sym} 400 1600 0 0 {name=NFApc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1570 0 0 {name=l153 lab=fau}
C {lab_pin.sym} 380 1600 0 0 {name=l154 lab=ckb}
C {lab_pin.sym} 420 1630 0 0 {name=l155 lab=xa}
C {lab_pin.sym} 420 1600 0 0 {name=l156 lab=vdd}
C {nfet.sym} 600 1600 0 0 {name=NFAnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1570 0 0 {name=l157 lab=xa}
C {lab_pin.sym} 580 1600 0 0 {name=l158 lab=ck}
C {lab_pin.sym} 620 1630 0 0 {name=l159 lab=fad}
C {lab_pin.sym} 620 1600 0 0 {name=l160 lab=vss}
C {nfet.sym} 800 1600 0 0 {name=NFAnd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1570 0 0 {name=l161 lab=fad}
C {lab_pin.sym} 780 1600 0 0 {name=l162 lab=xab}
C {lab_pin.sym} 820 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l164 lab=vss}
C {pfet.sym} 1000 1600 0 0 {name=NFBpd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=l166 lab=xbb}
C {lab_pin.sym} 1020 1630 0 0 {name=l167 lab=fbu}
C {lab_pin.sym} 1020 1600 0 0 {name=l168 lab=vdd}
C {pfet.sym} 1200 1600 0 0 {name=NFBpc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l169 lab=fbu}
C {lab_pin.sym} 1180 1600 0 0 {name=l170 lab=ck}
C {lab_pin.sym} 1220 1630 0 0 {name=l171 lab=xb}
C {lab_pin.sym} 1220 1600 0 0 {name=l172 lab=vdd}
C {nfet.sym} 1400 1600 0 0 {name=NFBnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1570 0 0 {name=l173 lab=xb}
C {lab_pin.sym} 1380 1600 0 0 {name=l174 lab=ckb}
C {lab_pin.sym} 1420 1630 0 0 {name=l175 lab=fbd}
C {lab_pin.sym} 1420 1600 0 0 {name=l176 lab=vss}
C {nfet.sym} 1600 1600 0 0 {name=NFBnd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l177 lab=fbd}
C {lab_pin.sym} 1580 1600 0 0 {name=l178 lab=xbb}
C {lab_pin.sym} 1620 1630 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l180 lab=vss}
C {capa.sym} 150 1800 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 1770 0 0 {name=l181 lab=fau}
C {lab_pin.sym} 150 1830 0 0 {name=l182 lab=vss}
C {capa.sym} 300 1800 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l183 lab=fad}
C {lab_pin.sym} 300 1830 0 0 {name=l184 lab=vss}
C {capa.sym} 450 1800 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 1770 0 0 {name=l185 lab=fbu}
C {lab_pin.sym} 450 1830 0 0 {name=l186 lab=vss}
C {capa.sym} 600 1800 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l187 lab=fbd}
C {lab_pin.sym} 600 1830 0 0 {name=l188 lab=vss}
