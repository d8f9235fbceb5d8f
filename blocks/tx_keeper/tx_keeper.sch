v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_keeper: weak keeper (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems, Section 3, Fig. 5).
Ports: a enref vhi vmid vlo pad vdd vss.
  enb = not enref (N1p/N1n, rvt, 1 fin each). Node k: to vhi through N2a (gate a) and N2b (gate enb) in series while
  a = 1 and enref = 0, to vlo through the p devices N3a (a) and N3b (enref) while a = 0 and enref = 0; k to pad
  through R1, 150 kohm. Reference mode (enref = 1): both paths open, and the transmission gate N4n (enref) / N4p
  (enb) (lvt, 2 fins each) ties pad to vmid.
Drawing: the inputs at the left (vhi at the top, then a, vlo, enref); the keeper's stack in the middle, the path to
  vhi above k and the path to vlo below it, a at the outer devices' gates and enb, enref at the inner ones (drawn
  mirrored, their gates to the right); R1 from k to the pad bus and its port at the right; under the bus the
  transmission gate to vmid (its port at the bottom) and the enref inverter, whose enb crosses the bus to N2b and N4p.
Figures (bench block_tx_keeper: the slice's transmitter as spice/tx_slice.sp builds it, on bump - channel - bump with
  both neighbours at rest; transistors; the slice's taps on a tx_rstring of its own at the group's value, the first
  cut divided by 10), tt / ss / ff:
  Held at rest (code 6, the data still): pad minus vhi +0.23 / +16.1 / -0.09 mV (a = 1), pad minus vlo +0.50 / +20.0 /
  +0.00 mV (a = 0): the output stage's leakage against 150 kohm, largest at ss (100 C).
  Reference mode (from a = 0 at rest, enref rising): the receiver bump stays within 3 mV of vmid from 11.9 / 15.0 /
  7.5 ns on (21.8 / 21.7 / 14.1 on the first cut's string); 60 ns after the edge it is -0.00 / +0.41 / -0.01 mV from
  vmid and -0.00 / +0.53 / -0.01 mV from vdd/2.
  Runs of 64 bits after PRBS7, the receiver bump's move from the run's bits 4..7 to its last 4 (+ = up): code 6, the
  ones run +2.2 / +2.4 / +2.0 mV, the zeros run -0.0 / +0.7 / -0.6; code 0: +10.1 / +8.0 / +13.3 and +5.3 / +4.9 /
  +7.9; code 12: -6.1 / -3.4 / -9.8 and -7.9 / -4.9 / -11.0 (the keeper pulls toward vhi or vlo, about 60 mV from
  vmid; on the first cut's string, whose taps gave way, 0.2 to 1.0 mV less).
  The string's vmid under PRBS7 against rest (bits 32..95): -1.17 / -1.20 / -1.18 mV at code 0, +1.00 / +0.82 / +1.11
  at code 12, -0.13 / -0.19 / -0.07 at code 6 (vhi and vlo move with it within 0.15 mV; the first cut's string moved
  -11.1 / -11.5 / -11.0 and +9.4 / +7.6 / +10.3 mV; bench block_tx_rstring has the currents). In the lane the
  group's nine keepers share one string (blocks/tx_rstring/README.md: bench block_tx_rstring_shared).
Sizes:
  150 kohm in series: without it the pass devices' current grew with the pad's distance from its tap (their
  gate-source voltage grows with it), enough in an earlier cut to move a long run at code 0 and to pull a tap of
  the string; with it, the runs and the taps move as above.
  Pass devices lvt 1 fin: small beside 150 kohm (the held levels above).
  Reference transmission gate 2 fins: the settling above (1 fin settled more slowly in an earlier cut). The data
  must stay still in reference mode: a pulse from tx_pulse would move the pad.
9 elements (8 devices, 1 resistor); every net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_keeper/README.md.} -400 780 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 480 0 0 {name=p2 lab=enref}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=vhi}
C {ipin.sym} 970 640 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 300 0 0 {name=p5 lab=vlo}
C {iopin.sym} 1200 0 0 0 {name=p6 lab=pad}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 700 0 0 {name=p8 lab=vss}
T {to vhi while a = 1 and enref = 0} 200 -380 0 0 0.2 0.2 {}
T {to vlo while a = 0 and enref = 0} 200 340 0 0 0.2 0.2 {}
T {150 kohm} 600 -60 0 0 0.2 0.2 {}
T {enb = not enref} 620 150 0 0 0.2 0.2 {}
T {reference mode (enref = 1): pad to vmid} 860 -60 0 0 0.2 0.2 {}
N -400 -300 -300 -300 {lab=vhi}
N -300 -300 420 -300 {lab=vhi}
N 420 -300 420 -270 {lab=vhi}
C {capa.sym} -300 -270 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 -240 0 0 {name=l1 lab=vss}
N -400 -200 -200 -200 {lab=a}
N -200 -200 300 -200 {lab=a}
N 300 -240 300 -200 {lab=a}
N 300 -200 300 240 {lab=a}
N 300 -240 380 -240 {lab=a}
N 300 240 380 240 {lab=a}
C {capa.sym} -200 -170 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -200 -140 0 0 {name=l2 lab=vss}
N -400 300 -300 300 {lab=vlo}
N -300 300 420 300 {lab=vlo}
N 420 270 420 300 {lab=vlo}
C {capa.sym} -300 330 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 360 0 0 {name=l3 lab=vss}
C {nfet.sym} 400 -240 0 0 {name=N2a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -240 0 1 {name=l4 lab=vss}
N 420 -210 420 -180 {lab=kh}
N 420 -180 420 -130 {lab=kh}
N 420 -180 500 -180 {lab=kh}
C {capa.sym} 500 -150 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 500 -120 0 0 {name=l5 lab=vss}
C {nfet.sym} 440 -100 0 1 {name=N2b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -100 0 0 {name=l6 lab=vss}
N 420 -70 420 0 {lab=k}
N 420 0 420 70 {lab=k}
N 420 0 480 0 {lab=k}
N 480 0 600 0 {lab=k}
C {capa.sym} 480 30 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 480 60 0 0 {name=l7 lab=vss}
C {pfet.sym} 440 100 0 1 {name=N3b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
N 420 130 420 180 {lab=kl}
N 420 180 420 210 {lab=kl}
N 420 180 490 180 {lab=kl}
C {capa.sym} 490 210 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 490 240 0 0 {name=l9 lab=vss}
C {pfet.sym} 400 240 0 0 {name=N3a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 240 0 1 {name=l10 lab=vdd}
C {res.sym} 630 0 1 0 {name=R1 value="\{150k*res_scale\}" m=1}
N 660 0 900 0 {lab=pad}
N 900 0 1040 0 {lab=pad}
N 1040 0 1120 0 {lab=pad}
N 1120 0 1200 0 {lab=pad}
C {capa.sym} 1120 30 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1120 60 0 0 {name=l11 lab=vss}
N 900 0 900 60 {lab=pad}
N 1040 0 1040 60 {lab=pad}
C {nfet.sym} 880 90 0 0 {name=N4n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 90 0 1 {name=l12 lab=vss}
C {pfet.sym} 1020 90 0 0 {name=N4p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1040 90 0 1 {name=l13 lab=vdd}
N 900 120 900 160 {lab=vmid}
N 900 160 970 160 {lab=vmid}
N 970 160 1040 160 {lab=vmid}
N 1040 120 1040 160 {lab=vmid}
N 970 160 970 400 {lab=vmid}
N 970 400 970 640 {lab=vmid}
N 970 400 1040 400 {lab=vmid}
C {capa.sym} 1040 430 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1040 460 0 0 {name=l14 lab=vss}
N -400 480 -300 480 {lab=enref}
N -300 480 560 480 {lab=enref}
N 560 480 860 480 {lab=enref}
N 860 480 860 90 {lab=enref}
N 560 480 560 300 {lab=enref}
N 560 300 640 300 {lab=enref}
N 560 300 560 100 {lab=enref}
N 560 100 460 100 {lab=enref}
C {capa.sym} -300 510 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 540 0 0 {name=l15 lab=vss}
N 640 240 640 300 {lab=enref}
N 640 300 640 360 {lab=enref}
C {pfet.sym} 660 240 0 0 {name=N1p model=pmos_rvt l=20n nfin=1}
N 680 190 680 210 {lab=vdd}
C {lab_pin.sym} 680 190 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 680 240 0 1 {name=l17 lab=vdd}
C {nfet.sym} 660 360 0 0 {name=N1n model=nmos_rvt l=20n nfin=1}
N 680 390 680 410 {lab=vss}
C {lab_pin.sym} 680 410 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 680 360 0 1 {name=l19 lab=vss}
N 680 270 680 300 {lab=enb}
N 680 300 680 330 {lab=enb}
N 680 300 760 300 {lab=enb}
N 760 300 760 400 {lab=enb}
C {capa.sym} 760 430 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 760 460 0 0 {name=l20 lab=vss}
N 760 300 760 -100 {lab=enb}
N 460 -100 760 -100 {lab=enb}
N 760 -100 1000 -100 {lab=enb}
N 1000 -100 1000 90 {lab=enb}
