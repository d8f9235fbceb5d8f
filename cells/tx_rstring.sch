v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_rstring: resistor string (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems, Section 3):
vdd - R1 - vhi - R2 - vmid - R3 - vlo - R4 - vss. Ports: vhi vmid vlo vdd vss.
  R1 = R4 = 24 kohm, R2 = R3 = 5 kohm (58 kohm): 12.07 uA at 0.7 V (the paper's 12 uA), vmid = vdd/2, vhi and vlo
  60.4 mV either side (tx_keeper bench at tt: 60.4 and -60.3 mV; ff 63.4 mV). Each tap's source resistance is
  about 14 kohm, so the keeper's current (at most about 0.7 uA through its 150 kohm) moves a tap by at most 10 mV.
All resistors scale with res_scale; every net carries 0.15 fF.} -1200 -900 0 0 0.25 0.25 {}
C {opin.sym} -1000 40 0 0 {name=p1 lab=vhi}
C {opin.sym} -1000 80 0 0 {name=p2 lab=vmid}
C {opin.sym} -1000 120 0 0 {name=p3 lab=vlo}
C {iopin.sym} -1000 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1000 200 0 0 {name=p5 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{24k*res_scale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vhi}
C {res.sym} 200 0 0 0 {name=R2 value="\{5k*res_scale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vhi}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vmid}
C {res.sym} 400 0 0 0 {name=R3 value="\{5k*res_scale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vmid}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vlo}
C {res.sym} 600 0 0 0 {name=R4 value="\{24k*res_scale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vlo}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
C {capa.sym} 800 0 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vhi}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=vmid}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vlo}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
