v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_keeper: weak keeper (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems, Section 3, Fig. 5).
Ports: a enref vhi vmid vlo pad vdd vss.
  enb = not enref (rvt inverter, 1 fin each). Node k: to vhi through N(a) and N(enb) in series (a = 1, enref = 0),
  to vlo through P(a) and P(enref) in series (a = 0, enref = 0); k to pad through 150 kohm. Reference mode
  (enref = 1): both paths open, and the transmission gate N(enref)/P(enb) (lvt, 2 fins each) ties pad to vmid.
Sizes, from the tx_keeper and tx_drive benches:
  150 kohm in series: without it the pass devices' current grew with the pad's distance from its tap (their
  gate-source voltage grows with it), to about 9 uA at 200 mV at tt, enough to pull a tap (about 14 kohm) by
  100 mV and to move the level of a 64-ones run at code 0 by 59 mV. With it, the taps move by at most 10 mV at
  codes 0 and 12, and a 64-bit run moves by 0.2 mV at code 6 and 9 mV at codes 0 and 12 (tt).
  Pass devices lvt 1 fin: small beside 150 kohm. Held levels: pad within 1.4 mV of vhi / vlo at tt and ff; at ss,
  100 C, the output stage's leakage holds the pad 43-49 mV above them (0.3 uA through the keeper).
  Reference transmission gate 2 fins: settles the far end from vlo to within 3 mV of vmid in 22 ns at tt
  (35 ns with 1 fin); reference-mode offset from vdd/2 below 5 mV at every corner. The data must stay still in
  reference mode: a pulse from tx_pulse would move the pad.
9 elements (8 devices, 1 resistor); every net carries 0.15 fF.} -1200 -900 0 0 0.25 0.25 {}
C {ipin.sym} -1200 40 0 0 {name=p1 lab=a}
C {ipin.sym} -1200 80 0 0 {name=p2 lab=enref}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=vhi}
C {ipin.sym} -1200 160 0 0 {name=p4 lab=vmid}
C {ipin.sym} -1200 200 0 0 {name=p5 lab=vlo}
C {iopin.sym} -1000 240 0 0 {name=p6 lab=pad}
C {iopin.sym} -1000 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1000 320 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enref}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=kh}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vhi}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N2b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=k}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=kh}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vlo}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=kl}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=N3b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=kl}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=enref}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=k}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N4n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=pad}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=enref}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vmid}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=N4p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vmid}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=pad}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {res.sym} 1600 0 0 0 {name=R1 value="\{150k*res_scale\}" m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 lab=k}
C {lab_pin.sym} 1600 30 0 0 {name=l34 lab=pad}
C {capa.sym} 1800 0 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 1800 30 0 0 {name=l36 lab=vss}
C {capa.sym} 0 200 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l37 lab=enref}
C {lab_pin.sym} 0 230 0 0 {name=l38 lab=vss}
C {capa.sym} 200 200 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 170 0 0 {name=l39 lab=kh}
C {lab_pin.sym} 200 230 0 0 {name=l40 lab=vss}
C {capa.sym} 400 200 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 170 0 0 {name=l41 lab=a}
C {lab_pin.sym} 400 230 0 0 {name=l42 lab=vss}
C {capa.sym} 600 200 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l43 lab=vhi}
C {lab_pin.sym} 600 230 0 0 {name=l44 lab=vss}
C {capa.sym} 800 200 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=k}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l47 lab=kl}
C {lab_pin.sym} 1000 230 0 0 {name=l48 lab=vss}
C {capa.sym} 1200 200 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l49 lab=vlo}
C {lab_pin.sym} 1200 230 0 0 {name=l50 lab=vss}
C {capa.sym} 1400 200 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l51 lab=pad}
C {lab_pin.sym} 1400 230 0 0 {name=l52 lab=vss}
C {capa.sym} 1600 200 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l53 lab=vmid}
C {lab_pin.sym} 1600 230 0 0 {name=l54 lab=vss}
