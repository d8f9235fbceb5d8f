v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_rstring: resistor string (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems, Section 3).
vdd - R1 - vhi - R2 - vmid - R3 - vlo - R4 - vss, drawn top to bottom with the taps out to the right.
Ports: vhi vmid vlo vdd vss.
R1 = R4 = 24 kohm, R2 = R3 = 5 kohm (58 kohm): 0.7 V / 58 kohm = 12.07 uA (the paper's 12 uA), vmid = vdd/2,
vhi and vlo 5/58 of vdd either side. Each tap's source resistance is about 14 kohm (vhi, vlo: 24k || 34k;
vmid: 29k || 29k), so the keeper's current moves the taps: small at rest (at most 0.12 uA, see below), larger while
the data toggles, when the keeper's 150 kohm carries current from a pad that the pulses drive away from its tap.
Figures from bench block_tx_rstring (transistors: the leaves' schematic netlists; the string in tx_slice, loaded
by tx_keeper in tx_driver on the channel, the taps' wires as tx_slice writes them), at tt / ss / ff:
  at rest (code 6, inputs static): 12.07 / 9.93 / 14.91 uA; vhi - vmid = vmid - vlo = 60.3 / 57.5 / 63.4 mV;
  vmid - vdd/2 = 0.01 / 0.92 / -0.01 mV; the keeper draws at most 2.3 / 77 / 0.5 nA (119 nA at ss, code 12).
  PRBS7, 64 ones, 64 zeros at 8 Gb/s through the slice's mux, bit means: at code 6 the keeper draws up to
  0.40 / 0.35 / 0.41 uA and moves a tap by up to 4.5 / 6.5 / 3.3 mV; at code 0 it draws up to 1.20 / 1.06 / 1.43 uA
  from vhi, which moves by 17.5 / 18.7 / 16.4 mV (vmid by 15.1 / 16.1 / 14.2 mV: the string moves as a whole);
  at code 12 up to 1.01 / 0.87 / 1.24 uA from vlo, which moves by 14.6 / 13.5 / 14.6 mV. Within the bits (a's
  edges included) each tap's peak-to-peak at code 6 is 10.9 to 12.0 mV.
All resistors scale with res_scale; every net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_rstring/README.md.} -260 -640 0 0 0.25 0.25 {}
C {opin.sym} 320 -120 0 0 {name=p1 lab=vhi}
C {opin.sym} 320 0 0 0 {name=p2 lab=vmid}
C {opin.sym} 320 120 0 0 {name=p3 lab=vlo}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
N -200 -240 0 -240 {lab=vdd}
N 0 -240 0 -210 {lab=vdd}
C {res.sym} 0 -180 0 0 {name=R1 value="\{24k*res_scale\}" m=1}
N 0 -150 0 -120 {lab=vhi}
N 0 -120 0 -90 {lab=vhi}
N 0 -120 160 -120 {lab=vhi}
N 160 -120 320 -120 {lab=vhi}
C {capa.sym} 160 -90 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 -60 0 0 {name=l1 lab=vss}
C {res.sym} 0 -60 0 0 {name=R2 value="\{5k*res_scale\}" m=1}
N 0 -30 0 0 {lab=vmid}
N 0 0 0 30 {lab=vmid}
N 0 0 160 0 {lab=vmid}
N 160 0 320 0 {lab=vmid}
C {capa.sym} 160 30 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 60 0 0 {name=l2 lab=vss}
C {res.sym} 0 60 0 0 {name=R3 value="\{5k*res_scale\}" m=1}
N 0 90 0 120 {lab=vlo}
N 0 120 0 150 {lab=vlo}
N 0 120 160 120 {lab=vlo}
N 160 120 320 120 {lab=vlo}
C {capa.sym} 160 150 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 180 0 0 {name=l3 lab=vss}
C {res.sym} 0 180 0 0 {name=R4 value="\{24k*res_scale\}" m=1}
N 0 210 0 240 {lab=vss}
N -200 240 0 240 {lab=vss}
