v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_rstring: the taps of the group's nine keepers (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems,
Section 3) and the group's forwarded reference, one for a group, in the clock's column (spice/tx_taps.sp: the spine).
Left, the keepers' string: vdd - R1 - vhi - R2 - vc - R3 - vlo - R4 - vss, R1 = R4 = 2.4 kohm, R2 = R3 = 500 ohm
(the first cut's 24k / 5k / 5k / 24k divided by 10): vhi and vlo 5/58 of vdd either side of vdd/2, 60.3 mV at tt;
each a 1.41 kohm source (2.4k || 3.4k). vc is the string's middle and no tap.
Right, vmid's own divider: vdd - R5 - vmid - R6 - vss, 2.9 kohm each: vmid = vdd/2, a 1.45 kohm source, as before.
vmid carries no keeper's current in the data modes (the keepers take vhi or vlo; vmid only in reference mode) and
now also gives the forwarded reference against which every receiver decides. On the keepers' string its
transfer resistance from vhi or vlo was 1.2 kohm: the keepers' 10.6 uA at code 0 moved it by 12.2 mV
(block_tx_rstring_shared, tt). On a divider of its own it carries none of their current.
CD1, CD2, CD3: the taps' decoupling, 1 pF * cap_scale each (ideal, the kit has no capacitor), for what changes
faster than a few ns (the keepers' switching, the supply's ripple): time constants 2.5 / 1.5 / 0.4 ns (the taps'
common and difference modes, vmid), so a 64-bit run (8 ns) sees 96 % of its settled move and a code change
settles within about 12 ns. They cannot hold a mean, which the resistors set. A MOS capacitor of 1 pF:
0.052 fF a fin at 20 nm (the kit's nmos_lvt, AC at the taps' 0.29 to 0.41 V: 0.044 to 0.057), 19,000 fins, on
the kit's 27 nm fin and 54 nm gate pitch about 28 um2 of fins, about 55 um2 drawn; the three about 170 um2,
8.5 um of the clock's 20 um column.
Why these values: the keepers' string keeps the tenth's 1.41 kohm, the least that holds vhi and vlo as the tenth
did (a ninth would move them 10/9 as far); vmid's divider keeps vmid's 1.45 kohm source (reference mode, the
forwarded reference). One string stiff enough for vmid (the first cut / 80, 965.5 uA) would cost 10.56 fJ a bit.
Ports: vhi vmid vlo vdd vss. Current 120.7 + 120.7 = 241.4 uA at tt (199.1 ss, 298.2 ff), on the clock supply:
169 uW, an eighth to each data bit at 8 Gb/s: 2.64 fJ a data bit (the tenth alone: 1.32).
Figures (transistors: the leaves' schematic netlists; this leaf at 3e5fb43), tt / ss / ff:
  Bench block_tx_rstring_shared (nine tx_driver copies on three channels, each line its own PRBS7, then all in a
  run of ones and of zeros, codes 0, 12, 6; the taps on an 80 um M6 spine each way; run folders
  /work/runs/string/split_tt, _ss, _ff): the worst bit-mean move of vhi or vlo 13.7 / 13.8 / 13.3 mV at the
  string, 16.3 / 16.1 / 16.2 mV at the far ends (code 0, a run of ones; the tenth's 14.3 / 14.4 / 13.9 and
  17.0 / 16.8 / 17.2); with every wire load doubled 13.0 / 19.8 mV at ff (the tenth's 13.8 / 20.6). vmid at most 0.0003 / 0.0013 / 0.0004 mV at the
  string, 0.0007 / 0.0015 / 0.0008 at the far ends (the tenth's string: 12.2 mV at tt).
  Bench block_tx_rstring (one keeper in the slice; run folders /work/runs/string/taps_tt, _ss, _ff): at code 0
  vhi moves 1.63 / 1.67 / 1.60 mV; each tap's peak-to-peak within the bits at code 6 0.43 / 0.54 / 0.34 mV
  (the tenth without capacitors: 3.0 to 3.6).
Its notes: "tx_rstring: the group's keepers' taps and the group's forwarded reference" (this folder's README),
sections "Why these values" and "Figures".
All resistors scale with res_scale, the decaps with cap_scale; every net carries 0.15 fF.} -260 -980 0 0 0.25 0.25 {}
C {opin.sym} 440 -120 0 0 {name=p1 lab=vhi}
C {opin.sym} 440 0 0 0 {name=p2 lab=vmid}
C {opin.sym} 440 120 0 0 {name=p3 lab=vlo}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
T {keepers' string} -60 -280 0 0 0.2 0.2 {}
T {vmid's divider} 220 -280 0 0 0.2 0.2 {}
N -200 -240 0 -240 {lab=vdd}
N 0 -240 0 -210 {lab=vdd}
N 0 -240 280 -240 {lab=vdd}
N 280 -240 280 -90 {lab=vdd}
C {res.sym} 0 -180 0 0 {name=R1 value="\{2.4k*res_scale\}" m=1}
N 0 -150 0 -120 {lab=vhi}
N 0 -120 0 -90 {lab=vhi}
N 0 -120 80 -120 {lab=vhi}
N 80 -120 160 -120 {lab=vhi}
N 160 -120 440 -120 {lab=vhi}
C {capa.sym} 80 -90 0 0 {name=CD1 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 80 -60 0 0 {name=l4 lab=vss}
C {capa.sym} 160 -90 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 -60 0 0 {name=l1 lab=vss}
C {res.sym} 0 -60 0 0 {name=R2 value="\{500*res_scale\}" m=1}
N 0 -30 0 0 {lab=vc}
N 0 0 0 30 {lab=vc}
N 0 0 80 0 {lab=vc}
C {lab_pin.sym} 80 0 0 1 {name=l8 lab=vc}
C {capa.sym} 80 30 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=vss}
C {res.sym} 0 60 0 0 {name=R3 value="\{500*res_scale\}" m=1}
N 0 90 0 120 {lab=vlo}
N 0 120 0 150 {lab=vlo}
N 0 120 80 120 {lab=vlo}
N 80 120 160 120 {lab=vlo}
N 160 120 440 120 {lab=vlo}
C {capa.sym} 80 150 0 0 {name=CD3 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 80 180 0 0 {name=l6 lab=vss}
C {capa.sym} 160 150 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 180 0 0 {name=l3 lab=vss}
C {res.sym} 0 180 0 0 {name=R4 value="\{2.4k*res_scale\}" m=1}
N 0 210 0 240 {lab=vss}
N -200 240 0 240 {lab=vss}
N 0 240 280 240 {lab=vss}
N 280 90 280 240 {lab=vss}
C {res.sym} 280 -60 0 0 {name=R5 value="\{2.9k*res_scale\}" m=1}
N 280 -30 280 0 {lab=vmid}
N 280 0 280 30 {lab=vmid}
N 280 0 340 0 {lab=vmid}
N 340 0 400 0 {lab=vmid}
N 400 0 440 0 {lab=vmid}
C {capa.sym} 340 30 0 0 {name=CD2 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 340 60 0 0 {name=l7 lab=vss}
C {capa.sym} 400 30 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 60 0 0 {name=l2 lab=vss}
C {res.sym} 280 60 0 0 {name=R6 value="\{2.9k*res_scale\}" m=1}
