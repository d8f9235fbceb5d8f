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
Sizes (lvt, l = 20n), with tx_pulse's replica delay and soft pulse ends (figures: scratch bench of tx_driver on
  bump - channel - bump, both neighbours driven by their own tx_driver and PRBS7, rx_amp + rx_restore load, 2 PRBS7
  periods then 64 ones and 64 zeros, settled; transistors; the swings are in tx_pulse's text):
  NMNB 26, NMPB 32 fins: the charge per pulse is the device current times TD; a PMOS fin gives about 30 uA against
  38 uA for an NMOS fin at 0.35 V (tt). Code 6 sits 31.0 / 28.0 / 13.2 mV below vdd/2 at ss / tt / ff.
  Legs (pulsed device / switch fins): n c0 .. c5 18/27 8/12 4/6 2/3 2/2 1/3; p c6 .. c11 1/4 2/3 2/3 5/8 10/15 22/33.
  The level moves about as K ln(pull-up / pull-down strength), K about 260 to 290 mV (scratch, lumped line), so equal
  legs gave steps from 64 mV down to 13 mV (first cut). Here the legs nearest code 6 are 1 to 2 fins (4 to 7 % of a
  main device, 10 to 18 mV a code), and the last ones grow to 0.7 of the main device for the range.
  Levels, mV from vdd/2, channel: ss code 0 / 6 / 7 / 8 / 12: -199.6 / -31.0 / -19.7 / -2.0 / +175.0; tt code 0 / 6 /
  7 / 8 / 12: -205.8 / -28.0 / -16.5 / +1.6 / +184.5; ff code 0 / 5 / 6 / 7 / 12: -199.6 / -26.5 / -13.2 / -2.3 /
  +189.2 (the range rows ask 150 at codes 0 and 12). Every code, on a lumped line in place of the channel (0.82 pF,
  2 x 25 ohm, both scaled; 96 PRBS7 bits from vdd/2, the mean after bit 48; scratch), codes 0 .. 12:
  ss -191 -140 -98 -69 -52 -36 -25 -15 0 +15 +49 +104 +173; 
  tt -197 -145 -101 -71 -53 -36 -23 -13 +3 +19 +56 +114 +185;
  ff -192 -135 -89 -57 -38 -21 -8 +3 +19 +35 +72 +127 +195: monotonic, steps of 10 to 18 mV over codes 3 to 9 (the
  trained codes sit near 7 or 8), the channel's within a few mV of these (ss steps 6 -> 7 -> 8: 11.3, 17.7 mV).
  The earlier cut (mains 27 / 34 fins; legs 10 8 6 5 4 3 and 4 5 7 8 11 14 fins) had steps of 32 to 38 mV near
  the middle, at most one code inside the bump eye.
  Energy: the driver's supply over a PRBS7 period, 14.0 fJ a bit at tt, code 6 (earlier cut 9.6; scratch).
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
C {nfet.sym} 0 0 0 0 {name=NMNB model=nmos_lvt l=20n nfin=26}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=NMPB model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=NN0 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xn0}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=NNS0 model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=pad}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=c0}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=xn0}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=xn1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=pad}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=xn1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=xn2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=pad}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=xn2}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {nfet.sym} 1600 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=xn3}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=pad}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=c3}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=xn3}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {nfet.sym} 0 200 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=xn4}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {nfet.sym} 200 200 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=pad}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=c4}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=xn4}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {nfet.sym} 400 200 0 0 {name=NN5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=xn5}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vss}
C {nfet.sym} 600 200 0 0 {name=NNS5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=pad}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=c5}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=xn5}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
C {pfet.sym} 800 200 0 0 {name=NP0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=xp0}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=NPS0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=xp0}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=c6}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=pad}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=xp1}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vdd}
C {pfet.sym} 1400 200 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=xp1}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=c7}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=pad}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vdd}
C {pfet.sym} 1600 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 1620 230 0 0 {name=l75 lab=xp2}
C {lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1800 200 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=xp2}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=c8}
C {lab_pin.sym} 1820 230 0 0 {name=l79 lab=pad}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=NP3 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=xp3}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
C {pfet.sym} 200 400 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=xp3}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=c9}
C {lab_pin.sym} 220 430 0 0 {name=l87 lab=pad}
C {lab_pin.sym} 220 400 0 0 {name=l88 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=NP4 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=xp4}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=vdd}
C {pfet.sym} 600 400 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=15}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=xp4}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=c10}
C {lab_pin.sym} 620 430 0 0 {name=l95 lab=pad}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=NP5 model=pmos_lvt l=20n nfin=22}
C {lab_pin.sym} 820 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 820 430 0 0 {name=l99 lab=xp5}
C {lab_pin.sym} 820 400 0 0 {name=l100 lab=vdd}
C {pfet.sym} 1000 400 0 0 {name=NPS5 model=pmos_lvt l=20n nfin=33}
C {lab_pin.sym} 1020 370 0 0 {name=l101 lab=xp5}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=c11}
C {lab_pin.sym} 1020 430 0 0 {name=l103 lab=pad}
C {lab_pin.sym} 1020 400 0 0 {name=l104 lab=vdd}
C {capa.sym} 1200 400 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l105 lab=pad}
C {lab_pin.sym} 1200 430 0 0 {name=l106 lab=vss}
C {capa.sym} 1400 400 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l107 lab=ng}
C {lab_pin.sym} 1400 430 0 0 {name=l108 lab=vss}
C {capa.sym} 1600 400 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 1600 430 0 0 {name=l110 lab=vss}
C {capa.sym} 1800 400 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l111 lab=xn0}
C {lab_pin.sym} 1800 430 0 0 {name=l112 lab=vss}
C {capa.sym} 0 600 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l113 lab=c0}
C {lab_pin.sym} 0 630 0 0 {name=l114 lab=vss}
C {capa.sym} 200 600 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 570 0 0 {name=l115 lab=xn1}
C {lab_pin.sym} 200 630 0 0 {name=l116 lab=vss}
C {capa.sym} 400 600 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 570 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 400 630 0 0 {name=l118 lab=vss}
C {capa.sym} 600 600 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l119 lab=xn2}
C {lab_pin.sym} 600 630 0 0 {name=l120 lab=vss}
C {capa.sym} 800 600 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 570 0 0 {name=l121 lab=c2}
C {lab_pin.sym} 800 630 0 0 {name=l122 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l123 lab=xn3}
C {lab_pin.sym} 1000 630 0 0 {name=l124 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l125 lab=c3}
C {lab_pin.sym} 1200 630 0 0 {name=l126 lab=vss}
C {capa.sym} 1400 600 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l127 lab=xn4}
C {lab_pin.sym} 1400 630 0 0 {name=l128 lab=vss}
C {capa.sym} 1600 600 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l129 lab=c4}
C {lab_pin.sym} 1600 630 0 0 {name=l130 lab=vss}
C {capa.sym} 1800 600 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l131 lab=xn5}
C {lab_pin.sym} 1800 630 0 0 {name=l132 lab=vss}
C {capa.sym} 0 800 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l133 lab=c5}
C {lab_pin.sym} 0 830 0 0 {name=l134 lab=vss}
C {capa.sym} 200 800 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 770 0 0 {name=l135 lab=xp0}
C {lab_pin.sym} 200 830 0 0 {name=l136 lab=vss}
C {capa.sym} 400 800 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 770 0 0 {name=l137 lab=c6}
C {lab_pin.sym} 400 830 0 0 {name=l138 lab=vss}
C {capa.sym} 600 800 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l139 lab=xp1}
C {lab_pin.sym} 600 830 0 0 {name=l140 lab=vss}
C {capa.sym} 800 800 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 770 0 0 {name=l141 lab=c7}
C {lab_pin.sym} 800 830 0 0 {name=l142 lab=vss}
C {capa.sym} 1000 800 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l143 lab=xp2}
C {lab_pin.sym} 1000 830 0 0 {name=l144 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l145 lab=c8}
C {lab_pin.sym} 1200 830 0 0 {name=l146 lab=vss}
C {capa.sym} 1400 800 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l147 lab=xp3}
C {lab_pin.sym} 1400 830 0 0 {name=l148 lab=vss}
C {capa.sym} 1600 800 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l149 lab=c9}
C {lab_pin.sym} 1600 830 0 0 {name=l150 lab=vss}
C {capa.sym} 1800 800 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l151 lab=xp4}
C {lab_pin.sym} 1800 830 0 0 {name=l152 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l153 lab=c10}
C {lab_pin.sym} 0 1030 0 0 {name=l154 lab=vss}
C {capa.sym} 200 1000 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 970 0 0 {name=l155 lab=xp5}
C {lab_pin.sym} 200 1030 0 0 {name=l156 lab=vss}
C {capa.sym} 400 1000 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l157 lab=c11}
C {lab_pin.sym} 400 1030 0 0 {name=l158 lab=vss}
C {capa.sym} 600 1000 0 0 {name=C28 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 970 0 0 {name=l159 lab=pad}
C {lab_pin.sym} 600 1030 0 0 {name=l160 lab=vss}
C {capa.sym} 800 1000 0 0 {name=C29 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 970 0 0 {name=l161 lab=ng}
C {lab_pin.sym} 800 1030 0 0 {name=l162 lab=vss}
C {capa.sym} 1000 1000 0 0 {name=C30 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l163 lab=pg}
C {lab_pin.sym} 1000 1030 0 0 {name=l164 lab=vss}
