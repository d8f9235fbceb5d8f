v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_rstring: resistor string (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems, Section 3), one for a
group: it gives the taps to the group's nine keepers (eight data lines and the forwarded clock's).
vdd - R1 - vhi - R2 - vmid - R3 - vlo - R4 - vss, drawn top to bottom with the taps out to the right.
Ports: vhi vmid vlo vdd vss.
R1 = R4 = 1.5 kohm, R2 = R3 = 312.5 ohm (3.625 kohm): the first cut's 24k / 5k / 5k / 24k divided by 16, so the
taps keep their places (vmid = vdd/2, vhi and vlo 5/58 of vdd either side, 60.3 mV at tt) and each tap's source
resistance falls from about 14 kohm to about 0.88 kohm (vhi, vlo: 1.5k || 2.125k; vmid: 1.8125k || 1.8125k).
Why lower resistance, not decoupling: shared by nine keepers, the first cut's string moved by up to 99 mV (bench
block_tx_rstring_shared, before this change, code 0, ss, every line in a run of ones), and by nearly as much with
every line toggling (the keepers' current has a mean: 6.2 of the runs' 6.7 uA at tt), so a capacitor on the taps,
which holds only what changes faster than the tap's R*C, cannot hold it; only a stiffer string does. Each keeper
(150 kohm) sees the string's source resistance times nine, so dividing by 16 (more than nine) leaves the taps
moving less than one keeper moved the first cut's string (18.7 mV), also at the spine's far ends, whose 0.95 kohm of
M6 each way adds its own.
Cost: 0.7 V / 3.625 kohm = 193 uA, 135 uW at tt, shared by the group's nine lines: 15.0 uW, 1.88 fJ a bit of each
line at 8 Gb/s (2.11 fJ a data bit with the clock's ninth on the eight data bits), against the first cut's own
string in each lane, 12.07 uA, 8.4 uW, 1.06 fJ a bit. Area: four resistors, no capacitor.
Figures (transistors: the leaves' schematic netlists), tt / ss / ff:
  Bench block_tx_rstring_shared (this string, nine tx_driver copies on three channels, each line its own PRBS7, then
  all in a run of ones and of zeros, codes 0, 12, 6; the taps on an 80 um M6 spine each way): the worst bit-mean
  move of any tap from its static level 9.2 / 9.4 / 9.1 mV at the string, 12.3 / 11.8 / 12.6 mV at the spine's far
  ends (code 0, every line in a run of ones: vhi down; the first cut's string: 92.7 / 97.5 / 87.6 and 94.5 / 99.1 /
  89.6 mV). The string's current 193.1 / 159.3 / 238.5 uA static.
  Bench block_tx_rstring (this string under one keeper, in the slice, PRBS7 then the runs): at code 0 the keeper
  draws up to 1.42 / 1.11 / 1.64 uA from vhi, which moves by 1.28 / 1.24 / 1.25 mV (first cut 17.5 / 18.7 / 16.4);
  at code 12 vlo moves by 1.04 / 0.90 / 1.06 mV; vhi - vmid = vmid - vlo = 60.3 / 57.3 / 63.4 mV at rest.
All resistors scale with res_scale; every net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_rstring/README.md.} -260 -900 0 0 0.25 0.25 {}
C {opin.sym} 320 -120 0 0 {name=p1 lab=vhi}
C {opin.sym} 320 0 0 0 {name=p2 lab=vmid}
C {opin.sym} 320 120 0 0 {name=p3 lab=vlo}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
N -200 -240 0 -240 {lab=vdd}
N 0 -240 0 -210 {lab=vdd}
C {res.sym} 0 -180 0 0 {name=R1 value="\{1.5k*res_scale\}" m=1}
N 0 -150 0 -120 {lab=vhi}
N 0 -120 0 -90 {lab=vhi}
N 0 -120 160 -120 {lab=vhi}
N 160 -120 320 -120 {lab=vhi}
C {capa.sym} 160 -90 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 -60 0 0 {name=l1 lab=vss}
C {res.sym} 0 -60 0 0 {name=R2 value="\{312.5*res_scale\}" m=1}
N 0 -30 0 0 {lab=vmid}
N 0 0 0 30 {lab=vmid}
N 0 0 160 0 {lab=vmid}
N 160 0 320 0 {lab=vmid}
C {capa.sym} 160 30 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 60 0 0 {name=l2 lab=vss}
C {res.sym} 0 60 0 0 {name=R3 value="\{312.5*res_scale\}" m=1}
N 0 90 0 120 {lab=vlo}
N 0 120 0 150 {lab=vlo}
N 0 120 160 120 {lab=vlo}
N 160 120 320 120 {lab=vlo}
C {capa.sym} 160 150 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 180 0 0 {name=l3 lab=vss}
C {res.sym} 0 180 0 0 {name=R4 value="\{1.5k*res_scale\}" m=1}
N 0 210 0 240 {lab=vss}
N -200 240 0 240 {lab=vss}
