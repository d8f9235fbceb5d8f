v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_drive: pulsed output stage and its trim legs (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems,
Section 3, Figs. 3 and 4). Ports: pg ng c0 .. c11 pad vdd vss.
  main PMOS NMPB (gate pg) and NMOS NMNB (gate ng) on pad; n leg i (i = 0..5): pad - N(c(i)) - N(ng) - vss;
  p leg j: pad - P(c(6+j)) - P(pg) - vdd. Code k (thermometer): c0..c(k-1) = 0, the rest 1; code 0 = all n legs on,
  code 6 = none, code 12 = all p legs on. Switches at the pad side, pulsed devices at the rails.
Sizes (lvt, l = 20n). First cut, on the lumped line of the tx_drive and tx_trim benches (0.85 pF, PRBS7 at 8 Gb/s):
  NMNB 60, NMPB 76 fins with TD = 44.6 ps gave 117 mV peak-to-peak at the far end at code 6 at tt (97 ss, 146 ff).
  76/60 because a PMOS fin gives about 30 uA against 38 uA for an NMOS fin at 0.35 V: line level at code 6 was
  vdd/2 - 1.5 mV at tt (-22 mV ss, +12 mV ff). Legs graded, smallest nearest code 6 (n 23 17 13 11 8 6, p 8 11 15
  18 24 32 fins, each switch twice its pulsed device): equal legs (13 and 18 fins) gave steps from 64 mV (first
  leg) to 13 mV (last), the level moving about as the log of the added strength; graded legs gave 25 to 39 mV at
  tt, monotonic, and dc_down 189, dc_up 196 mV.
  On the channel model (bench lane, tt, transistors) those sizes rang to 225 mV peak-to-peak at the receiver bump
  (the row: 80 to 170 mV): the trace is an RLC line with high-impedance ends, so its far end overshoots the lumped
  line's step. Every device was therefore scaled by 0.45 (rounded to whole fins): NMNB 27, NMPB 34 fins; n legs
  c0 .. c5 10 8 6 5 4 3 fins with switches 21 15 12 10 7 5; p legs c6 .. c11 4 5 7 8 11 14 fins with switches
  7 10 14 16 22 29. Scaling all devices keeps the ratios of pull-up to pull-down strength, which set the DC level,
  so the range stays: a scratch run on bump - channel - bump with an rx_amp load and quiet neighbours gave at codes
  0 / 6 / 12 levels of vdd/2 - 172 / +11 / +180 mV and 172 / 116 / 148 mV peak-to-peak (tt; 0.6 gave 143 mV at
  code 6).
  pg, ng and pad carry 1 fF each besides 0.15 fF: 5 um of wiring across the device array.
26 devices; every net carries at least 0.15 fF.} -1200 -900 0 0 0.25 0.25 {}
C {ipin.sym} -1200 40 0 0 {name=p1 lab=pg}
C {ipin.sym} -1200 80 0 0 {name=p2 lab=ng}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=c0}
C {ipin.sym} -1200 160 0 0 {name=p4 lab=c1}
C {ipin.sym} -1200 200 0 0 {name=p5 lab=c2}
C {ipin.sym} -1200 240 0 0 {name=p6 lab=c3}
C {ipin.sym} -1200 280 0 0 {name=p7 lab=c4}
C {ipin.sym} -1200 320 0 0 {name=p8 lab=c5}
C {ipin.sym} -1200 360 0 0 {name=p9 lab=c6}
C {ipin.sym} -1200 400 0 0 {name=p10 lab=c7}
C {ipin.sym} -1200 440 0 0 {name=p11 lab=c8}
C {ipin.sym} -1200 480 0 0 {name=p12 lab=c9}
C {ipin.sym} -1200 520 0 0 {name=p13 lab=c10}
C {ipin.sym} -1200 560 0 0 {name=p14 lab=c11}
C {iopin.sym} -1000 600 0 0 {name=p15 lab=pad}
C {iopin.sym} -1000 640 0 0 {name=p16 lab=vdd}
C {iopin.sym} -1000 680 0 0 {name=p17 lab=vss}
C {nfet.sym} 0 0 0 0 {name=NMNB model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=NMPB model=pmos_lvt l=20n nfin=34}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=NN0 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xn0}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=NNS0 model=nmos_lvt l=20n nfin=21}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=pad}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=c0}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=xn0}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=xn1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=pad}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=xn1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=xn2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=pad}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=xn2}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 1600 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=xn3}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=pad}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=c3}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=xn3}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {nfet.sym} 0 200 0 0 {name=NN4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=xn4}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {nfet.sym} 200 200 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=pad}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=c4}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=xn4}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {nfet.sym} 400 200 0 0 {name=NN5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=xn5}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vss}
C {nfet.sym} 600 200 0 0 {name=NNS5 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=pad}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=c5}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=xn5}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
C {pfet.sym} 800 200 0 0 {name=NP0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=xp0}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=NPS0 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=xp0}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=c6}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=pad}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=xp1}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vdd}
C {pfet.sym} 1400 200 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=xp1}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=c7}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=pad}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vdd}
C {pfet.sym} 1600 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 1620 230 0 0 {name=l75 lab=xp2}
C {lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1800 200 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=xp2}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=c8}
C {lab_pin.sym} 1820 230 0 0 {name=l79 lab=pad}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=NP3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=xp3}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
C {pfet.sym} 200 400 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=xp3}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=c9}
C {lab_pin.sym} 220 430 0 0 {name=l87 lab=pad}
C {lab_pin.sym} 220 400 0 0 {name=l88 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=NP4 model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=xp4}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=vdd}
C {pfet.sym} 600 400 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=22}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=xp4}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=c10}
C {lab_pin.sym} 620 430 0 0 {name=l95 lab=pad}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=NP5 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 820 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 820 430 0 0 {name=l99 lab=xp5}
C {lab_pin.sym} 820 400 0 0 {name=l100 lab=vdd}
C {pfet.sym} 1000 400 0 0 {name=NPS5 model=pmos_lvt l=20n nfin=29}
C {lab_pin.sym} 1020 370 0 0 {name=l101 lab=xp5}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=c11}
C {lab_pin.sym} 1020 430 0 0 {name=l103 lab=pad}
C {lab_pin.sym} 1020 400 0 0 {name=l104 lab=vdd}
C {capa.sym} 1200 400 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l105 lab=pad}
C {lab_pin.sym} 1200 430 0 0 {name=l106 lab=vss}
C {capa.sym} 1400 400 0 0 {name=C2 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l107 lab=pad}
C {lab_pin.sym} 1400 430 0 0 {name=l108 lab=vss}
C {capa.sym} 1600 400 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l109 lab=ng}
C {lab_pin.sym} 1600 430 0 0 {name=l110 lab=vss}
C {capa.sym} 1800 400 0 0 {name=C4 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l111 lab=ng}
C {lab_pin.sym} 1800 430 0 0 {name=l112 lab=vss}
C {capa.sym} 0 600 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 0 630 0 0 {name=l114 lab=vss}
C {capa.sym} 200 600 0 0 {name=C6 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 570 0 0 {name=l115 lab=pg}
C {lab_pin.sym} 200 630 0 0 {name=l116 lab=vss}
C {capa.sym} 400 600 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 570 0 0 {name=l117 lab=xn0}
C {lab_pin.sym} 400 630 0 0 {name=l118 lab=vss}
C {capa.sym} 600 600 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l119 lab=c0}
C {lab_pin.sym} 600 630 0 0 {name=l120 lab=vss}
C {capa.sym} 800 600 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 570 0 0 {name=l121 lab=xn1}
C {lab_pin.sym} 800 630 0 0 {name=l122 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l123 lab=c1}
C {lab_pin.sym} 1000 630 0 0 {name=l124 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l125 lab=xn2}
C {lab_pin.sym} 1200 630 0 0 {name=l126 lab=vss}
C {capa.sym} 1400 600 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l127 lab=c2}
C {lab_pin.sym} 1400 630 0 0 {name=l128 lab=vss}
C {capa.sym} 1600 600 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l129 lab=xn3}
C {lab_pin.sym} 1600 630 0 0 {name=l130 lab=vss}
C {capa.sym} 1800 600 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l131 lab=c3}
C {lab_pin.sym} 1800 630 0 0 {name=l132 lab=vss}
C {capa.sym} 0 800 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l133 lab=xn4}
C {lab_pin.sym} 0 830 0 0 {name=l134 lab=vss}
C {capa.sym} 200 800 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 770 0 0 {name=l135 lab=c4}
C {lab_pin.sym} 200 830 0 0 {name=l136 lab=vss}
C {capa.sym} 400 800 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 770 0 0 {name=l137 lab=xn5}
C {lab_pin.sym} 400 830 0 0 {name=l138 lab=vss}
C {capa.sym} 600 800 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l139 lab=c5}
C {lab_pin.sym} 600 830 0 0 {name=l140 lab=vss}
C {capa.sym} 800 800 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 770 0 0 {name=l141 lab=xp0}
C {lab_pin.sym} 800 830 0 0 {name=l142 lab=vss}
C {capa.sym} 1000 800 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l143 lab=c6}
C {lab_pin.sym} 1000 830 0 0 {name=l144 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l145 lab=xp1}
C {lab_pin.sym} 1200 830 0 0 {name=l146 lab=vss}
C {capa.sym} 1400 800 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l147 lab=c7}
C {lab_pin.sym} 1400 830 0 0 {name=l148 lab=vss}
C {capa.sym} 1600 800 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l149 lab=xp2}
C {lab_pin.sym} 1600 830 0 0 {name=l150 lab=vss}
C {capa.sym} 1800 800 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l151 lab=c8}
C {lab_pin.sym} 1800 830 0 0 {name=l152 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l153 lab=xp3}
C {lab_pin.sym} 0 1030 0 0 {name=l154 lab=vss}
C {capa.sym} 200 1000 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 970 0 0 {name=l155 lab=c9}
C {lab_pin.sym} 200 1030 0 0 {name=l156 lab=vss}
C {capa.sym} 400 1000 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l157 lab=xp4}
C {lab_pin.sym} 400 1030 0 0 {name=l158 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C28 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 970 0 0 {name=l159 lab=c10}
C {lab_pin.sym} 600 1030 0 0 {name=l160 lab=vss}
C {capa.sym} 800 1000 0 0 {name=C29 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 970 0 0 {name=l161 lab=xp5}
C {lab_pin.sym} 800 1030 0 0 {name=l162 lab=vss}
C {capa.sym} 1000 1000 0 0 {name=C30 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l163 lab=c11}
C {lab_pin.sym} 1000 1030 0 0 {name=l164 lab=vss}
