v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_drive: pulsed output stage and its trim legs (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems,
Section 3, Figs. 3 and 4). Ports: pg ng c0 .. c11 pad vdd vss.
Drawing: the main PMOS NMPB (gate pg) above the main NMOS NMNB (gate ng), both on pad, the bus across the middle to
  the port at the right; beside them the trim legs, the p legs above pad (p leg j = 0..5: pad - switch NPSj, gate
  c(6+j) - pulsed NPj, gate pg - vdd) and the n legs below it (n leg i: pad - switch NNSi, gate c(i) - pulsed NNi,
  gate ng - vss), in code order: c6 above c0 in the column next to the main devices, c11 above c5 in the last.
  pg runs along the top, ng along the bottom; the code ports are at the left, each bit labelled at its switch's
  gate. Switches at the pad side, pulsed devices at the rails. Code k (thermometer): c0..c(k-1) = 0, the rest 1;
  code 0 = all n legs on, code 6 = none, code 12 = all p legs on.
Sizes (lvt, l = 20n), with tx_pulse's replica delay and soft pulse ends:
  NMNB 26, NMPB 32 fins: the charge a pulse puts on the line is the device's current times TD; a PMOS fin gives less
  current than an NMOS fin, so the pull-up has more fins, and with tx_pulse's replica (P 5 / N 3 fins) code 6 sits a
  little below vdd/2 (levels below).
  Legs (pulsed device / switch fins): n c0 .. c5 18/27 8/12 4/6 2/3 2/2 1/3; p c6 .. c11 1/4 2/3 2/3 5/8 10/15 22/33.
  The level moves about as the log of the ratio of pull-up to pull-down strength, so equal legs (a first cut) gave
  large steps next to code 6 and small ones at the ends. Here the legs nearest code 6 are 1 to 2 fins (4 to 7 % of a
  main device), and the last ones grow to 0.7 of the main device for the range.
  pg, ng and pad carry 1 fF each besides 0.15 fF: 5 um of wiring across the device array.
Figures (bench block_tx_drive: the slice's transmitter as spice/tx_slice.sp builds it on bump - channel - bump with
  both neighbours at rest; PRBS7 with the code stepped from 0 to 12, each code's level the mean over one whole
  period from 48 bits after its step, within about 1.5 mV of its settled value; transistors):
  Levels at the receiver bump, mV from vdd/2, codes 0 .. 12:
  tt -205.5 -153.0 -110.2 -78.5 -59.3 -40.8 -26.7 -15.3 +2.9 +20.3 +59.4 +117.1 +185.0;
  ss -199.7 -150.7 -110.6 -80.6 -62.3 -44.6 -31.0 -19.8 -2.1 +14.8 +52.7 +109.1 +175.1;
  ff -198.6 -140.5 -94.8 -62.4 -43.2 -25.0 -11.6 -0.7 +16.4 +32.6 +69.0 +122.8 +189.4.
  Monotonic at every corner: steps of 11 to 19 mV over codes 3 to 9 (the smallest, 11.4 / 11.2 / 10.9 mV at tt / ss
  / ff, from code 6 to 7), 30 to 68 mV at the ends (the largest from 11 to 12); codes 0 and 12 reach 205.5 / 199.7 /
  198.6 and 185.0 / 175.1 / 189.4 mV from vdd/2, where the range rows ask 150 (bench tx_trim, their figure, read
  205.9 / 199.6 / 199.2 and 184.6 / 175.2 / 189.2 mV in the sign-off run of commit 28e59e4, with its wire loads).
  The settling check (each level minus the mean over the period that starts 32 bits earlier) read at most 4.4 mV
  after the large steps and about 1 mV over codes 3 to 9, which leaves each level within about 1.5 mV of its
  settled value.
  Receiver bump peak-to-peak over a period at codes 0 / 6 / 12: tt 108.2 / 98.6 / 105.4 mV, ss
  89.6 / 83.1 / 89.7, ff 167.9 / 149.7 / 161.6: at ff a code far from 6 comes near the row's 170 mV.
  Energy that the slice's supply (mux, driver and string) delivers a bit at codes 0 / 6 / 12: tt 17.6 / 16.0 / 17.4
  fJ, ss 16.1 / 14.6 / 16.0, ff 19.7 / 17.6 / 19.2 (the string's static current gives about 1 fJ of each).
26 devices; every net carries at least 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_drive/README.md.} -600 860 0 0 0.25 0.25 {}
C {ipin.sym} -600 -240 0 0 {name=p1 lab=pg}
C {ipin.sym} -600 240 0 0 {name=p2 lab=ng}
C {ipin.sym} -600 320 0 0 {name=p3 lab=c0}
C {ipin.sym} -600 400 0 0 {name=p4 lab=c1}
C {ipin.sym} -600 480 0 0 {name=p5 lab=c2}
C {ipin.sym} -600 560 0 0 {name=p6 lab=c3}
C {ipin.sym} -600 640 0 0 {name=p7 lab=c4}
C {ipin.sym} -600 720 0 0 {name=p8 lab=c5}
C {ipin.sym} -600 -720 0 0 {name=p9 lab=c6}
C {ipin.sym} -600 -640 0 0 {name=p10 lab=c7}
C {ipin.sym} -600 -560 0 0 {name=p11 lab=c8}
C {ipin.sym} -600 -480 0 0 {name=p12 lab=c9}
C {ipin.sym} -600 -400 0 0 {name=p13 lab=c10}
C {ipin.sym} -600 -320 0 0 {name=p14 lab=c11}
C {iopin.sym} 2080 0 0 0 {name=p15 lab=pad}
C {iopin.sym} -600 -820 0 0 {name=p16 lab=vdd}
C {iopin.sym} -600 820 0 0 {name=p17 lab=vss}
T {main PMOS} -60 -130 0 0 0.2 0.2 {}
T {main NMOS} -60 110 0 0 0.2 0.2 {}
T {p legs: pulsed device (gate pg) at vdd, switch (code c6 .. c11, 0 = on) at the pad} 240 -330 0 0 0.2 0.2 {}
T {n legs: switch (code c0 .. c5, 1 = on) at the pad, pulsed device (gate ng) at vss} 240 310 0 0 0.2 0.2 {}
N -600 -720 -520 -720 {lab=c6}
C {capa.sym} -520 -690 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 -660 0 0 {name=l1 lab=vss}
N -600 -640 -520 -640 {lab=c7}
C {capa.sym} -520 -610 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 -580 0 0 {name=l2 lab=vss}
N -600 -560 -520 -560 {lab=c8}
C {capa.sym} -520 -530 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 -500 0 0 {name=l3 lab=vss}
N -600 -480 -520 -480 {lab=c9}
C {capa.sym} -520 -450 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 -420 0 0 {name=l4 lab=vss}
N -600 -400 -520 -400 {lab=c10}
C {capa.sym} -520 -370 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 -340 0 0 {name=l5 lab=vss}
N -600 -320 -520 -320 {lab=c11}
C {capa.sym} -520 -290 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 -260 0 0 {name=l6 lab=vss}
N -600 320 -520 320 {lab=c0}
C {capa.sym} -520 350 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 380 0 0 {name=l7 lab=vss}
N -600 400 -520 400 {lab=c1}
C {capa.sym} -520 430 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 460 0 0 {name=l8 lab=vss}
N -600 480 -520 480 {lab=c2}
C {capa.sym} -520 510 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 540 0 0 {name=l9 lab=vss}
N -600 560 -520 560 {lab=c3}
C {capa.sym} -520 590 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 620 0 0 {name=l10 lab=vss}
N -600 640 -520 640 {lab=c4}
C {capa.sym} -520 670 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 700 0 0 {name=l11 lab=vss}
N -600 720 -520 720 {lab=c5}
C {capa.sym} -520 750 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -520 780 0 0 {name=l12 lab=vss}
N -600 -240 -440 -240 {lab=pg}
N -440 -240 -300 -240 {lab=pg}
N -300 -240 -20 -240 {lab=pg}
C {capa.sym} -440 -210 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -440 -180 0 0 {name=l13 lab=vss}
C {capa.sym} -300 -210 0 0 {name=C30 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 -180 0 0 {name=l14 lab=vss}
N -20 -240 260 -240 {lab=pg}
N 260 -240 540 -240 {lab=pg}
N 540 -240 820 -240 {lab=pg}
N 820 -240 1100 -240 {lab=pg}
N 1100 -240 1380 -240 {lab=pg}
N 1380 -240 1660 -240 {lab=pg}
N -600 240 -440 240 {lab=ng}
N -440 240 -300 240 {lab=ng}
N -300 240 -20 240 {lab=ng}
C {capa.sym} -440 270 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -440 300 0 0 {name=l15 lab=vss}
C {capa.sym} -300 270 0 0 {name=C29 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 300 0 0 {name=l16 lab=vss}
N -20 240 260 240 {lab=ng}
N 260 240 540 240 {lab=ng}
N 540 240 820 240 {lab=ng}
N 820 240 1100 240 {lab=ng}
N 1100 240 1380 240 {lab=ng}
N 1380 240 1660 240 {lab=ng}
N -20 -240 -20 -60 {lab=pg}
C {pfet.sym} 0 -60 0 0 {name=NMPB model=pmos_lvt l=20n nfin=32}
N 20 -110 20 -90 {lab=vdd}
C {lab_pin.sym} 20 -110 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l18 lab=vdd}
N -20 60 -20 240 {lab=ng}
C {nfet.sym} 0 60 0 0 {name=NMNB model=nmos_lvt l=20n nfin=26}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=vss}
N 20 -30 20 0 {lab=pad}
N 20 0 20 30 {lab=pad}
N 20 0 300 0 {lab=pad}
N 300 0 580 0 {lab=pad}
N 580 0 860 0 {lab=pad}
N 860 0 1140 0 {lab=pad}
N 1140 0 1420 0 {lab=pad}
N 1420 0 1700 0 {lab=pad}
N 1700 0 1900 0 {lab=pad}
N 1900 0 2000 0 {lab=pad}
N 2000 0 2080 0 {lab=pad}
C {capa.sym} 1900 30 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1900 60 0 0 {name=l21 lab=vss}
C {capa.sym} 2000 30 0 0 {name=C28 value="\{1f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2000 60 0 0 {name=l22 lab=vss}
N 260 -240 260 -140 {lab=pg}
C {pfet.sym} 280 -140 0 0 {name=NP0 model=pmos_lvt l=20n nfin=1}
N 300 -190 300 -170 {lab=vdd}
C {lab_pin.sym} 300 -190 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 300 -140 0 1 {name=l24 lab=vdd}
N 300 -110 300 -100 {lab=xp0}
N 300 -100 300 -90 {lab=xp0}
N 300 -100 360 -100 {lab=xp0}
C {capa.sym} 360 -70 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 360 -40 0 0 {name=l25 lab=vss}
C {pfet.sym} 280 -60 0 0 {name=NPS0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 -60 0 0 {name=l26 lab=c6}
C {lab_pin.sym} 300 -60 0 1 {name=l27 lab=vdd}
N 300 -30 300 0 {lab=pad}
N 300 0 300 30 {lab=pad}
C {nfet.sym} 280 60 0 0 {name=NNS0 model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 260 60 0 0 {name=l28 lab=c0}
C {lab_pin.sym} 300 60 0 1 {name=l29 lab=vss}
N 300 90 300 100 {lab=xn0}
N 300 100 300 110 {lab=xn0}
N 300 100 360 100 {lab=xn0}
C {capa.sym} 360 130 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 360 160 0 0 {name=l30 lab=vss}
N 260 140 260 240 {lab=ng}
C {nfet.sym} 280 140 0 0 {name=NN0 model=nmos_lvt l=20n nfin=18}
N 300 170 300 190 {lab=vss}
C {lab_pin.sym} 300 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 300 140 0 1 {name=l32 lab=vss}
N 540 -240 540 -140 {lab=pg}
C {pfet.sym} 560 -140 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
N 580 -190 580 -170 {lab=vdd}
C {lab_pin.sym} 580 -190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -140 0 1 {name=l34 lab=vdd}
N 580 -110 580 -100 {lab=xp1}
N 580 -100 580 -90 {lab=xp1}
N 580 -100 640 -100 {lab=xp1}
C {capa.sym} 640 -70 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 640 -40 0 0 {name=l35 lab=vss}
C {pfet.sym} 560 -60 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 -60 0 0 {name=l36 lab=c7}
C {lab_pin.sym} 580 -60 0 1 {name=l37 lab=vdd}
N 580 -30 580 0 {lab=pad}
N 580 0 580 30 {lab=pad}
C {nfet.sym} 560 60 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 540 60 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 580 60 0 1 {name=l39 lab=vss}
N 580 90 580 100 {lab=xn1}
N 580 100 580 110 {lab=xn1}
N 580 100 640 100 {lab=xn1}
C {capa.sym} 640 130 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 640 160 0 0 {name=l40 lab=vss}
N 540 140 540 240 {lab=ng}
C {nfet.sym} 560 140 0 0 {name=NN1 model=nmos_lvt l=20n nfin=8}
N 580 170 580 190 {lab=vss}
C {lab_pin.sym} 580 190 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 580 140 0 1 {name=l42 lab=vss}
N 820 -240 820 -140 {lab=pg}
C {pfet.sym} 840 -140 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
N 860 -190 860 -170 {lab=vdd}
C {lab_pin.sym} 860 -190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 860 -140 0 1 {name=l44 lab=vdd}
N 860 -110 860 -100 {lab=xp2}
N 860 -100 860 -90 {lab=xp2}
N 860 -100 920 -100 {lab=xp2}
C {capa.sym} 920 -70 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 920 -40 0 0 {name=l45 lab=vss}
C {pfet.sym} 840 -60 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 -60 0 0 {name=l46 lab=c8}
C {lab_pin.sym} 860 -60 0 1 {name=l47 lab=vdd}
N 860 -30 860 0 {lab=pad}
N 860 0 860 30 {lab=pad}
C {nfet.sym} 840 60 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 820 60 0 0 {name=l48 lab=c2}
C {lab_pin.sym} 860 60 0 1 {name=l49 lab=vss}
N 860 90 860 100 {lab=xn2}
N 860 100 860 110 {lab=xn2}
N 860 100 920 100 {lab=xn2}
C {capa.sym} 920 130 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 920 160 0 0 {name=l50 lab=vss}
N 820 140 820 240 {lab=ng}
C {nfet.sym} 840 140 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4}
N 860 170 860 190 {lab=vss}
C {lab_pin.sym} 860 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 860 140 0 1 {name=l52 lab=vss}
N 1100 -240 1100 -140 {lab=pg}
C {pfet.sym} 1120 -140 0 0 {name=NP3 model=pmos_lvt l=20n nfin=5}
N 1140 -190 1140 -170 {lab=vdd}
C {lab_pin.sym} 1140 -190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1140 -140 0 1 {name=l54 lab=vdd}
N 1140 -110 1140 -100 {lab=xp3}
N 1140 -100 1140 -90 {lab=xp3}
N 1140 -100 1200 -100 {lab=xp3}
C {capa.sym} 1200 -70 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 -40 0 0 {name=l55 lab=vss}
C {pfet.sym} 1120 -60 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1100 -60 0 0 {name=l56 lab=c9}
C {lab_pin.sym} 1140 -60 0 1 {name=l57 lab=vdd}
N 1140 -30 1140 0 {lab=pad}
N 1140 0 1140 30 {lab=pad}
C {nfet.sym} 1120 60 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1100 60 0 0 {name=l58 lab=c3}
C {lab_pin.sym} 1140 60 0 1 {name=l59 lab=vss}
N 1140 90 1140 100 {lab=xn3}
N 1140 100 1140 110 {lab=xn3}
N 1140 100 1200 100 {lab=xn3}
C {capa.sym} 1200 130 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 160 0 0 {name=l60 lab=vss}
N 1100 140 1100 240 {lab=ng}
C {nfet.sym} 1120 140 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2}
N 1140 170 1140 190 {lab=vss}
C {lab_pin.sym} 1140 190 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1140 140 0 1 {name=l62 lab=vss}
N 1380 -240 1380 -140 {lab=pg}
C {pfet.sym} 1400 -140 0 0 {name=NP4 model=pmos_lvt l=20n nfin=10}
N 1420 -190 1420 -170 {lab=vdd}
C {lab_pin.sym} 1420 -190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 -140 0 1 {name=l64 lab=vdd}
N 1420 -110 1420 -100 {lab=xp4}
N 1420 -100 1420 -90 {lab=xp4}
N 1420 -100 1480 -100 {lab=xp4}
C {capa.sym} 1480 -70 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1480 -40 0 0 {name=l65 lab=vss}
C {pfet.sym} 1400 -60 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1380 -60 0 0 {name=l66 lab=c10}
C {lab_pin.sym} 1420 -60 0 1 {name=l67 lab=vdd}
N 1420 -30 1420 0 {lab=pad}
N 1420 0 1420 30 {lab=pad}
C {nfet.sym} 1400 60 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 60 0 0 {name=l68 lab=c4}
C {lab_pin.sym} 1420 60 0 1 {name=l69 lab=vss}
N 1420 90 1420 100 {lab=xn4}
N 1420 100 1420 110 {lab=xn4}
N 1420 100 1480 100 {lab=xn4}
C {capa.sym} 1480 130 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1480 160 0 0 {name=l70 lab=vss}
N 1380 140 1380 240 {lab=ng}
C {nfet.sym} 1400 140 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
N 1420 170 1420 190 {lab=vss}
C {lab_pin.sym} 1420 190 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 140 0 1 {name=l72 lab=vss}
N 1660 -240 1660 -140 {lab=pg}
C {pfet.sym} 1680 -140 0 0 {name=NP5 model=pmos_lvt l=20n nfin=22}
N 1700 -190 1700 -170 {lab=vdd}
C {lab_pin.sym} 1700 -190 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1700 -140 0 1 {name=l74 lab=vdd}
N 1700 -110 1700 -100 {lab=xp5}
N 1700 -100 1700 -90 {lab=xp5}
N 1700 -100 1760 -100 {lab=xp5}
C {capa.sym} 1760 -70 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1760 -40 0 0 {name=l75 lab=vss}
C {pfet.sym} 1680 -60 0 0 {name=NPS5 model=pmos_lvt l=20n nfin=33}
C {lab_pin.sym} 1660 -60 0 0 {name=l76 lab=c11}
C {lab_pin.sym} 1700 -60 0 1 {name=l77 lab=vdd}
N 1700 -30 1700 0 {lab=pad}
N 1700 0 1700 30 {lab=pad}
C {nfet.sym} 1680 60 0 0 {name=NNS5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 60 0 0 {name=l78 lab=c5}
C {lab_pin.sym} 1700 60 0 1 {name=l79 lab=vss}
N 1700 90 1700 100 {lab=xn5}
N 1700 100 1700 110 {lab=xn5}
N 1700 100 1760 100 {lab=xn5}
C {capa.sym} 1760 130 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1760 160 0 0 {name=l80 lab=vss}
N 1660 140 1660 240 {lab=ng}
C {nfet.sym} 1680 140 0 0 {name=NN5 model=nmos_lvt l=20n nfin=1}
N 1700 170 1700 190 {lab=vss}
C {lab_pin.sym} 1700 190 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1700 140 0 1 {name=l82 lab=vss}
