v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_pulse: edge pulse generator of the dynamic low-swing driver (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated
Systems, Section 3, Fig. 3: NAND and NOR with a short delay line). Ports: a pg ng vdd vss.
  ab = not a (N5/P5); delay line of five rvt inverters ab -> x1 .. x4 -> ad (ad = a delayed by TD);
  nr = NOR(ab, ad), pg = not nr: pg is low for TD after a rises; nd = NAND(ab, ad), ng = not nd: ng is high for TD
  after a falls. Inputs of the series devices: ad at the rail, ab next to the output (ab starts each pulse).
Sizes, from the tx_drive bench (td_ps = pg width at vdd/2): TD 44.6 ps at tt, 63 ps at ss, 34 ps at ff.
  delay line rvt 1,1,1,1 fins then N3/P3 (it drives the NOR and NAND ad inputs, 24 fins): three lvt stages gave
  only 25 ps and 53 mV of swing; five rvt stages give 44.6 ps. TD ends well inside the 125 ps UI at every corner.
  pg driver N18/P18 was sized for 184 fins of PMOS gates in tx_drive (about 9 fF with its wires): pg reaches 0 V and
  vdd inside each pulse at tt; ng driver N16/P16 for 138 fins of NMOS gates. Since tx_drive was scaled by 0.45 they
  drive 83 and 64 fins, with faster edges; they were not resized (energy to be had there). NOR P stack 10 + 10 fins, N 5 + 5; NAND
  N stack 10 + 10, P 5 + 5: each drives a 32-36 fin inverter with edges near its own. Input inverter N5/P5: the load
  that y (tx_mux4) drives, with the NOR/NAND ab inputs (30 fins) as its own load.
24 devices (lvt except the delay line); every net carries 0.15 fF.} -1200 -900 0 0 0.25 0.25 {}
C {ipin.sym} -1200 40 0 0 {name=p1 lab=a}
C {opin.sym} -1000 80 0 0 {name=p2 lab=pg}
C {opin.sym} -1000 120 0 0 {name=p3 lab=ng}
C {iopin.sym} -1000 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1000 200 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N0n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N0p model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ab}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N10n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=N10p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N11n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N11p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N12n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=x3}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=N12p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=N13n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=x4}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=N13p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=x3}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=x4}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=N14n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=ad}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=x4}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N14p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=x4}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=ad}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=N4pa model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=ad}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=xr}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=N4pb model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=xr}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=ab}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=nr}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=N4na model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=nr}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=ab}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=N4nb model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=nr}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=ad}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=N5na model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=xd}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=ad}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
C {nfet.sym} 1400 200 0 0 {name=N5nb model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=nd}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=ab}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=xd}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vss}
C {pfet.sym} 1600 200 0 0 {name=N5pa model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=ab}
C {lab_pin.sym} 1620 230 0 0 {name=l75 lab=nd}
C {lab_pin.sym} 1620 200 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1800 200 0 0 {name=N5pb model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=ad}
C {lab_pin.sym} 1820 230 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N6n model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=pg}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=nr}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vss}
C {pfet.sym} 200 400 0 0 {name=N6p model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=nr}
C {lab_pin.sym} 220 430 0 0 {name=l87 lab=pg}
C {lab_pin.sym} 220 400 0 0 {name=l88 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=N7n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=ng}
C {lab_pin.sym} 380 400 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=vss}
C {pfet.sym} 600 400 0 0 {name=N7p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=nd}
C {lab_pin.sym} 620 430 0 0 {name=l95 lab=ng}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=vdd}
C {capa.sym} 800 400 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 370 0 0 {name=l97 lab=ab}
C {lab_pin.sym} 800 430 0 0 {name=l98 lab=vss}
C {capa.sym} 1000 400 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l99 lab=a}
C {lab_pin.sym} 1000 430 0 0 {name=l100 lab=vss}
C {capa.sym} 1200 400 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l101 lab=x1}
C {lab_pin.sym} 1200 430 0 0 {name=l102 lab=vss}
C {capa.sym} 1400 400 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l103 lab=x2}
C {lab_pin.sym} 1400 430 0 0 {name=l104 lab=vss}
C {capa.sym} 1600 400 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l105 lab=x3}
C {lab_pin.sym} 1600 430 0 0 {name=l106 lab=vss}
C {capa.sym} 1800 400 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l107 lab=x4}
C {lab_pin.sym} 1800 430 0 0 {name=l108 lab=vss}
C {capa.sym} 0 600 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l109 lab=ad}
C {lab_pin.sym} 0 630 0 0 {name=l110 lab=vss}
C {capa.sym} 200 600 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 570 0 0 {name=l111 lab=xr}
C {lab_pin.sym} 200 630 0 0 {name=l112 lab=vss}
C {capa.sym} 400 600 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 570 0 0 {name=l113 lab=nr}
C {lab_pin.sym} 400 630 0 0 {name=l114 lab=vss}
C {capa.sym} 600 600 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l115 lab=xd}
C {lab_pin.sym} 600 630 0 0 {name=l116 lab=vss}
C {capa.sym} 800 600 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 570 0 0 {name=l117 lab=nd}
C {lab_pin.sym} 800 630 0 0 {name=l118 lab=vss}
C {capa.sym} 1000 600 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l119 lab=pg}
C {lab_pin.sym} 1000 630 0 0 {name=l120 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l121 lab=ng}
C {lab_pin.sym} 1200 630 0 0 {name=l122 lab=vss}
