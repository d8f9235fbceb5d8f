v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_mux4: quarter-rate 4:1 CMOS multiplexer (after A 20 Gb/s 0.3 pJ/b Single-Ended Die-to-Die Transceiver in 28 nm-SOI CMOS,
Section III.A: four unit cells, each a pull-up and a pull-down network, each phase loading the cells equally).
Ports: d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss. Cell i drives the shared node yb while p(i) = 1 and p(i+1) = 0 (i+1 mod 4):
  pull-down  vss - N(d(i)) - N(pb(i+1)) - N(p(i)) - yb      pull-up  vdd - P(d(i)) - P(p(i+1)) - P(pb(i)) - yb
  pb(i) = not p(i) from four local inverters, so the window needs only p(i) and p(i+1): the cell works with any levels
  on the other phases (the clock replica ties p0 = vdd and the rest low, or p3 high). Phase devices sit next to yb,
  data devices at the rails (data settles 125 ps before its window). Output inverter yb -> y = d(i).
Sizes (lvt, l = 20n), from the tx_drive bench at tt (phase edge to y crossing, PRBS7, 127 bits):
  stack devices 3 fins: 2 fins gave 15 ps peak-to-peak of y timing; 3 fins give 6 ps.
  phase inverters N4/P4: they set how much later the pull-up opens than the pull-down (pb one inverter after p).
  output inverter N7/P4: skewed so that y rises and falls at the same time (with N4/P4 y fell 6 ps after it rose);
  y edges 17 ps (rise) and 12 ps (fall) 20-80 % into tx_pulse (N5/P5), tx_keeper and 1.2 fF of wire.
  Left: about 5 ps of data-dependent timing from charge kept on the off stack's inner nodes.
34 devices; every net carries 0.15 fF.} -1200 -900 0 0 0.25 0.25 {}
C {ipin.sym} -1200 40 0 0 {name=p1 lab=d0}
C {ipin.sym} -1200 80 0 0 {name=p2 lab=d1}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=d2}
C {ipin.sym} -1200 160 0 0 {name=p4 lab=d3}
C {ipin.sym} -1200 200 0 0 {name=p5 lab=p0}
C {ipin.sym} -1200 240 0 0 {name=p6 lab=p1}
C {ipin.sym} -1200 280 0 0 {name=p7 lab=p2}
C {ipin.sym} -1200 320 0 0 {name=p8 lab=p3}
C {opin.sym} -1000 360 0 0 {name=p9 lab=y}
C {iopin.sym} -1000 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1000 440 0 0 {name=p11 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N0in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N0ip model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=p0}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pb0}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N1in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=pb1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=N1ip model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=pb1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N2in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=pb2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N2ip model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=pb2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N3in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=pb3}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=p3}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=N3ip model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=p3}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=pb3}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=N0na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=x0n1}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=d0}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=N0nb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=x0n2}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=pb1}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=x0n1}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {nfet.sym} 0 200 0 0 {name=N0nc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=yb}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=p0}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=x0n2}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N0pa model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=d0}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=x0p1}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=N0pb model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=x0p1}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=x0p2}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=N0pc model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=x0p2}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=pb0}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=yb}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=N1na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=x1n1}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=N1nb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=x1n2}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=pb2}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=x1n1}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=N1nc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=yb}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=x1n2}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=N1pa model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=x1p1}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vdd}
C {pfet.sym} 1600 200 0 0 {name=N1pb model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=x1p1}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 1620 230 0 0 {name=l75 lab=x1p2}
C {lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1800 200 0 0 {name=N1pc model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=x1p2}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=pb1}
C {lab_pin.sym} 1820 230 0 0 {name=l79 lab=yb}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N2na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=x2n1}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=d2}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vss}
C {nfet.sym} 200 400 0 0 {name=N2nb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=x2n2}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=pb3}
C {lab_pin.sym} 220 430 0 0 {name=l87 lab=x2n1}
C {lab_pin.sym} 220 400 0 0 {name=l88 lab=vss}
C {nfet.sym} 400 400 0 0 {name=N2nc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=yb}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=p2}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=x2n2}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=vss}
C {pfet.sym} 600 400 0 0 {name=N2pa model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=d2}
C {lab_pin.sym} 620 430 0 0 {name=l95 lab=x2p1}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=N2pb model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 370 0 0 {name=l97 lab=x2p1}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=p3}
C {lab_pin.sym} 820 430 0 0 {name=l99 lab=x2p2}
C {lab_pin.sym} 820 400 0 0 {name=l100 lab=vdd}
C {pfet.sym} 1000 400 0 0 {name=N2pc model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 370 0 0 {name=l101 lab=x2p2}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=pb2}
C {lab_pin.sym} 1020 430 0 0 {name=l103 lab=yb}
C {lab_pin.sym} 1020 400 0 0 {name=l104 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=N3na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 370 0 0 {name=l105 lab=x3n1}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=d3}
C {lab_pin.sym} 1220 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=vss}
C {nfet.sym} 1400 400 0 0 {name=N3nb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 370 0 0 {name=l109 lab=x3n2}
C {lab_pin.sym} 1380 400 0 0 {name=l110 lab=pb0}
C {lab_pin.sym} 1420 430 0 0 {name=l111 lab=x3n1}
C {lab_pin.sym} 1420 400 0 0 {name=l112 lab=vss}
C {nfet.sym} 1600 400 0 0 {name=N3nc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 370 0 0 {name=l113 lab=yb}
C {lab_pin.sym} 1580 400 0 0 {name=l114 lab=p3}
C {lab_pin.sym} 1620 430 0 0 {name=l115 lab=x3n2}
C {lab_pin.sym} 1620 400 0 0 {name=l116 lab=vss}
C {pfet.sym} 1800 400 0 0 {name=N3pa model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 370 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l118 lab=d3}
C {lab_pin.sym} 1820 430 0 0 {name=l119 lab=x3p1}
C {lab_pin.sym} 1820 400 0 0 {name=l120 lab=vdd}
C {pfet.sym} 0 600 0 0 {name=N3pb model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l121 lab=x3p1}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=p0}
C {lab_pin.sym} 20 630 0 0 {name=l123 lab=x3p2}
C {lab_pin.sym} 20 600 0 0 {name=l124 lab=vdd}
C {pfet.sym} 200 600 0 0 {name=N3pc model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 570 0 0 {name=l125 lab=x3p2}
C {lab_pin.sym} 180 600 0 0 {name=l126 lab=pb3}
C {lab_pin.sym} 220 630 0 0 {name=l127 lab=yb}
C {lab_pin.sym} 220 600 0 0 {name=l128 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=Nyn model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 420 570 0 0 {name=l129 lab=y}
C {lab_pin.sym} 380 600 0 0 {name=l130 lab=yb}
C {lab_pin.sym} 420 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l132 lab=vss}
C {pfet.sym} 600 600 0 0 {name=Nyp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l134 lab=yb}
C {lab_pin.sym} 620 630 0 0 {name=l135 lab=y}
C {lab_pin.sym} 620 600 0 0 {name=l136 lab=vdd}
C {capa.sym} 800 600 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 570 0 0 {name=l137 lab=pb0}
C {lab_pin.sym} 800 630 0 0 {name=l138 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l139 lab=p0}
C {lab_pin.sym} 1000 630 0 0 {name=l140 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l141 lab=pb1}
C {lab_pin.sym} 1200 630 0 0 {name=l142 lab=vss}
C {capa.sym} 1400 600 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l143 lab=p1}
C {lab_pin.sym} 1400 630 0 0 {name=l144 lab=vss}
C {capa.sym} 1600 600 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l145 lab=pb2}
C {lab_pin.sym} 1600 630 0 0 {name=l146 lab=vss}
C {capa.sym} 1800 600 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l147 lab=p2}
C {lab_pin.sym} 1800 630 0 0 {name=l148 lab=vss}
C {capa.sym} 0 800 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l149 lab=pb3}
C {lab_pin.sym} 0 830 0 0 {name=l150 lab=vss}
C {capa.sym} 200 800 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 770 0 0 {name=l151 lab=p3}
C {lab_pin.sym} 200 830 0 0 {name=l152 lab=vss}
C {capa.sym} 400 800 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 770 0 0 {name=l153 lab=x0n1}
C {lab_pin.sym} 400 830 0 0 {name=l154 lab=vss}
C {capa.sym} 600 800 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l155 lab=d0}
C {lab_pin.sym} 600 830 0 0 {name=l156 lab=vss}
C {capa.sym} 800 800 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 770 0 0 {name=l157 lab=x0n2}
C {lab_pin.sym} 800 830 0 0 {name=l158 lab=vss}
C {capa.sym} 1000 800 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l159 lab=yb}
C {lab_pin.sym} 1000 830 0 0 {name=l160 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l161 lab=x0p1}
C {lab_pin.sym} 1200 830 0 0 {name=l162 lab=vss}
C {capa.sym} 1400 800 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l163 lab=x0p2}
C {lab_pin.sym} 1400 830 0 0 {name=l164 lab=vss}
C {capa.sym} 1600 800 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l165 lab=x1n1}
C {lab_pin.sym} 1600 830 0 0 {name=l166 lab=vss}
C {capa.sym} 1800 800 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l167 lab=d1}
C {lab_pin.sym} 1800 830 0 0 {name=l168 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l169 lab=x1n2}
C {lab_pin.sym} 0 1030 0 0 {name=l170 lab=vss}
C {capa.sym} 200 1000 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 970 0 0 {name=l171 lab=x1p1}
C {lab_pin.sym} 200 1030 0 0 {name=l172 lab=vss}
C {capa.sym} 400 1000 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l173 lab=x1p2}
C {lab_pin.sym} 400 1030 0 0 {name=l174 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 970 0 0 {name=l175 lab=x2n1}
C {lab_pin.sym} 600 1030 0 0 {name=l176 lab=vss}
C {capa.sym} 800 1000 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 970 0 0 {name=l177 lab=d2}
C {lab_pin.sym} 800 1030 0 0 {name=l178 lab=vss}
C {capa.sym} 1000 1000 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l179 lab=x2n2}
C {lab_pin.sym} 1000 1030 0 0 {name=l180 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l181 lab=x2p1}
C {lab_pin.sym} 1200 1030 0 0 {name=l182 lab=vss}
C {capa.sym} 1400 1000 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l183 lab=x2p2}
C {lab_pin.sym} 1400 1030 0 0 {name=l184 lab=vss}
C {capa.sym} 1600 1000 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l185 lab=x3n1}
C {lab_pin.sym} 1600 1030 0 0 {name=l186 lab=vss}
C {capa.sym} 1800 1000 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l187 lab=d3}
C {lab_pin.sym} 1800 1030 0 0 {name=l188 lab=vss}
C {capa.sym} 0 1200 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l189 lab=x3n2}
C {lab_pin.sym} 0 1230 0 0 {name=l190 lab=vss}
C {capa.sym} 200 1200 0 0 {name=C28 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l191 lab=x3p1}
C {lab_pin.sym} 200 1230 0 0 {name=l192 lab=vss}
C {capa.sym} 400 1200 0 0 {name=C29 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l193 lab=x3p2}
C {lab_pin.sym} 400 1230 0 0 {name=l194 lab=vss}
C {capa.sym} 600 1200 0 0 {name=C30 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l195 lab=y}
C {lab_pin.sym} 600 1230 0 0 {name=l196 lab=vss}
