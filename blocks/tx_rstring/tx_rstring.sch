v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_rstring: resistor string (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems, Section 3), one for a
group: it gives the taps to the group's nine keepers (eight data lines and the forwarded clock's), from the clock's
column on the taps' spine (spice/tx_taps.sp).
vdd - R1 - vhi - R2 - vmid - R3 - vlo - R4 - vss, drawn top to bottom with the taps out to the right.
Ports: vhi vmid vlo vdd vss.
R1 = R4 = 2.4 kohm, R2 = R3 = 500 ohm (5.8 kohm): the first cut's 24k / 5k / 5k / 24k divided by 10, so the taps
keep their places (vmid = vdd/2, vhi and vlo 5/58 of vdd either side, 60.3 mV at tt) and each tap's source
resistance falls from about 14 kohm to about 1.4 kohm (vhi, vlo: 2.4k || 3.4k; vmid: 2.9k || 2.9k).
Why ten: each keeper (150 kohm) sees the tap's source resistance times nine, and the keepers' current has a mean
(every line toggling moves the taps nearly as far as every line in a run), so only a stiffer string holds the taps;
a tap capacitor holds only what changes faster than the string's R*C. Ten is the least division whose worst move
stays under one keeper's move on the first cut's string (18.7 mV, bench block_tx_rstring at ss) at the spine's far
ends, where the spine's 0.95 kohm of M6 each way adds its own; a sixteenth moved less and cost 1.6 times as much.
Cost: 0.7 V / 5.8 kohm = 120.7 uA, 84.5 uW at tt; on the clock supply, an eighth to each of the eight data bits:
10.6 uW, 1.32 fJ a data bit at 8 Gb/s, against the first cut's string in each lane and the clock's own (1.06 + 0.13
= 1.19 fJ a data bit). Area: four resistors, no capacitor.
Figures (transistors: the leaves' schematic netlists), tt / ss / ff:
  Bench block_tx_rstring_shared (this string, nine tx_driver copies on three channels, each line its own PRBS7,
  then all in a run of ones and of zeros, codes 0, 12, 6; the taps on an 80 um M6 spine each way): the worst
  bit-mean move of any tap from its static level 14.3 / 14.4 / 13.9 mV at the string, 17.0 / 16.8 / 17.2 mV at the
  spine's far ends (code 0, every line in a run of ones: vhi down); with every wire load doubled 19.8 / 19.5 / 20.6 mV
  at the far ends. The string's current 120.7 / 99.3 / 149.1 uA static.
  Bench block_tx_rstring (this string under one keeper, in the slice, PRBS7 then the runs): at code 0 the keeper
  draws up to 1.41 / 1.10 / 1.64 uA from vhi, which moves by 2.02 / 1.94 / 1.98 mV (first cut 17.5 / 18.7 / 16.4);
  at code 12 vlo moves by 1.64 / 1.42 / 1.69 mV; vhi - vmid = vmid - vlo = 60.3 / 57.3 / 63.4 mV at rest.
  Bench lane (nine keepers on this string, spice/tx_taps.sp): blocks/tx_rstring/README.md.
All resistors scale with res_scale; every net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_rstring/README.md.} -260 -900 0 0 0.25 0.25 {}
C {opin.sym} 320 -120 0 0 {name=p1 lab=vhi}
C {opin.sym} 320 0 0 0 {name=p2 lab=vmid}
C {opin.sym} 320 120 0 0 {name=p3 lab=vlo}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
N -200 -240 0 -240 {lab=vdd}
N 0 -240 0 -210 {lab=vdd}
C {res.sym} 0 -180 0 0 {name=R1 value="\{2.4k*res_scale\}" m=1}
N 0 -150 0 -120 {lab=vhi}
N 0 -120 0 -90 {lab=vhi}
N 0 -120 160 -120 {lab=vhi}
N 160 -120 320 -120 {lab=vhi}
C {capa.sym} 160 -90 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 -60 0 0 {name=l1 lab=vss}
C {res.sym} 0 -60 0 0 {name=R2 value="\{500*res_scale\}" m=1}
N 0 -30 0 0 {lab=vmid}
N 0 0 0 30 {lab=vmid}
N 0 0 160 0 {lab=vmid}
N 160 0 320 0 {lab=vmid}
C {capa.sym} 160 30 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 60 0 0 {name=l2 lab=vss}
C {res.sym} 0 60 0 0 {name=R3 value="\{500*res_scale\}" m=1}
N 0 90 0 120 {lab=vlo}
N 0 120 0 150 {lab=vlo}
N 0 120 160 120 {lab=vlo}
N 160 120 320 120 {lab=vlo}
C {capa.sym} 160 150 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 180 0 0 {name=l3 lab=vss}
C {res.sym} 0 180 0 0 {name=R4 value="\{2.4k*res_scale\}" m=1}
N 0 210 0 240 {lab=vss}
N -200 240 0 240 {lab=vss}
