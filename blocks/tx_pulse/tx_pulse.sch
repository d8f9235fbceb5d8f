v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_pulse: edge pulse generator of the dynamic low-swing driver (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated
Systems, Section 3, Fig. 3: NAND and NOR with a short delay line), its delay set by a replica of the output devices
and its pulses ending softly. Ports: a pg ng vdd vss.
Drawing: along the middle, left to right, the input inverter N0p/N0n (a -> ab), the replica stage N10p/N10n (ab -> x1)
  with CD = 9.5 fF on x1 (a capacitor, scaled by cap_scale), the sense inverter N11p/N11n (x1 -> x2) and the ad driver
  N14p/N14n (x2 -> ad: a delayed by TD); ab and ad run on to the gates at the right. Above: the NOR of ab and ad
  (N4pa (ad) at vdd in series with N4pb (ab); N4na, N4nb in parallel) into nr, and the pg driver N6p/N6n: pg = not nr
  is low for TD after a rises. Below: the NAND (N5na (ad) at vss in series with N5nb (ab); N5pa, N5pb in parallel)
  into nd, and the ng driver N7p/N7n: ng = not nd is high for TD after a falls. ab, next to the outputs, starts each
  pulse; ad, at the rails, ends it.
Why a replica (the self-compensation of Section 3, made to follow the corner): a pulse moves the line by about
  I*TD/C, with I the output devices' current and C the line's capacitance (trace, couplings and bumps, all scaled by
  cap_scale). TD is mostly the time a replica device of the output devices' flavour (lvt) takes to move CD to the
  sense inverter's threshold, about CD*V/I_replica, so I*TD/C goes as (I/I_replica)(CD/C)V: the current cancels
  and CD scales with the line. The replica P times the pg pulse (main PMOS), the replica N the ng pulse, so the
  balance of the two charges, which sets the DC level, follows the corner's p/n skew too. An earlier cut timed TD
  with five rvt inverters, which do not follow the output devices, and its swing spread over the row's whole window.
Soft end: the pg driver pulls up with 3 fins (down with 18), the ng driver pulls down with 3 (up with 16), so each
  pulse starts sharply and ends slowly (figures below): when the current stops abruptly, the bump - trace - bump
  mode rings, and in scratch runs of an earlier cut most of the bump's peak-to-peak was that ringing.
  The weak end drivers are slower at a slow corner, which lengthens the pulse there and adds to the compensation.
Figures (bench block_tx_pulse: the slice's transmitter as spice/tx_slice.sp builds it, at code 6, on bump - channel -
  bump with both neighbours at rest, the measures over one PRBS7 period after 64 bits; transistors), tt / ss / ff:
  TD, the mean width at vdd/2 of the 32 low pulses of pg: 71.1 / 104.2 / 52.2 ps (they spread over 0.25 / 5.0 /
  0.07 ps with the pattern); the high pulses of ng: 71.2 / 100.2 / 52.5 ps.
  With every wire load doubled (the same bench, signoff sim --at wire_scale=2), pg's pulses: ss 121.7 ps (117.3 to
  123.8), ff 58.5 ps; receiver bump peak-to-peak 90.7 mV at ss and 146.1 mV at ff.
  Start of a pg pulse (80 to 20 % of vdd) 5.3 / 7.2 / 4.4 ps, its end (20 to 80 %) 27.9 / 41.7 / 21.2 ps; of an ng
  pulse 5.8 / 8.2 / 4.6 ps and 19.5 / 26.7 / 15.6 ps. From y rising to pg falling (vdd/2): 15.9 / 22.1 / 12.3 ps.
  Receiver bump peak-to-peak 101.0 / 86.8 / 150.1 mV (1.73 times from ss to ff), its level 25.1 / 27.7 / 11.0 mV
  below vdd/2 (not fully settled from the start at vhi). In the lane, at the codes trained on the model and with
  both neighbours driven, rx_swing read 107 / 91.9 / 161.8 mV, inside the row's 80 to 170 mV (bench lane at tt /
  ss / ff, the sign-off run of commit 28e59e4, which had these leaves and the wire loads of that commit).
Sizes:
  CD 9.5 fF with the replica N10p / N10n (5 / 3 fins): TD above. The longest pulse, at ss with doubled wires, ends
  1.2 ps inside the 125 ps UI (the largest of the 32 against 125 ps): a longer pulse would be cut short by the next
  bit's edge, and its charge would then depend on the data.
  Replica P 5 fins (its rising ramp on x1 times pg, the pull-up's pulse) against N 3 fins (its falling ramp times
  ng), with the sense inverter N11n / N11p (1 / 2 fins), whose threshold sits above vdd/2: the two pulses come out
  within 0.3 ps of each other at tt and ff and 4 ps at ss (above); code 6 then sits 26.7 / 31.0 / 11.6 mV below
  vdd/2 at tt / ss / ff (bench block_tx_drive), and the codes trained on the model were 8 / 8 / 7 (bench model, the
  same sign-off run; tx_drive's text has every code's level).
  End drivers N6p, N7n 3 fins (the soft end above). NOR P stack 10 + 10 fins, N 5 + 5; NAND N stack 10 + 10, P 5 + 5;
  pulse-start drivers N6n 18 fins (pg) and N7p 16 (ng) for the 74 and 61 fins of gate in tx_drive with their wires.
  Input inverter N0n / N0p 5 / 5 fins: the load that y (tx_mux4) drives.
  Not kept (scratch runs of earlier cuts, not benches of this one): the replica ramp fed straight to the NOR and NAND
  (no sense inverter: the level sat far below vdd/2 and the ramp did not end within a UI at ss); a sram-Vt replica (a
  longer pulse and a lower eye at ss); an R-C damper at the pad (the step fell with the ringing).
  Not run: mismatch.
20 devices (lvt) and CD; every net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_pulse/README.md.} -200 620 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=a}
C {opin.sym} 1600 -300 0 0 {name=p2 lab=pg}
C {opin.sym} 1600 300 0 0 {name=p3 lab=ng}
C {iopin.sym} -160 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -160 300 0 0 {name=p5 lab=vss}
T {input inverter} -40 -160 0 0 0.2 0.2 {}
T {replica stage, CD} 200 -160 0 0 0.2 0.2 {}
T {sense inverter} 440 -160 0 0 0.2 0.2 {}
T {ad driver} 680 -160 0 0 0.2 0.2 {}
T {NOR (ab, ad)} 1060 -520 0 0 0.2 0.2 {}
T {pg driver} 1380 -460 0 0 0.2 0.2 {}
T {NAND (ab, ad)} 1060 560 0 0 0.2 0.2 {}
T {ng driver} 1380 440 0 0 0.2 0.2 {}
N -160 0 -100 0 {lab=a}
N -100 0 -20 0 {lab=a}
N -100 0 -100 170 {lab=a}
N -20 -60 -20 0 {lab=a}
N -20 0 -20 60 {lab=a}
C {capa.sym} -100 200 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -100 230 0 0 {name=l1 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=N0p model=pmos_lvt l=20n nfin=5}
N 20 -110 20 -90 {lab=vdd}
C {lab_pin.sym} 20 -110 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N0n model=nmos_lvt l=20n nfin=5}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=vss}
N 20 -30 20 0 {lab=ab}
N 20 0 20 30 {lab=ab}
N 20 0 120 0 {lab=ab}
N 120 0 160 0 {lab=ab}
N 160 0 220 0 {lab=ab}
N 120 0 120 -200 {lab=ab}
N 160 0 160 170 {lab=ab}
C {capa.sym} 160 200 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 160 230 0 0 {name=l6 lab=vss}
N 220 -60 220 0 {lab=ab}
N 220 0 220 60 {lab=ab}
C {pfet.sym} 240 -60 0 0 {name=N10p model=pmos_lvt l=20n nfin=5}
N 260 -110 260 -90 {lab=vdd}
C {lab_pin.sym} 260 -110 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 -60 0 1 {name=l8 lab=vdd}
C {nfet.sym} 240 60 0 0 {name=N10n model=nmos_lvt l=20n nfin=3}
N 260 90 260 110 {lab=vss}
C {lab_pin.sym} 260 110 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 260 60 0 1 {name=l10 lab=vss}
N 260 -30 260 0 {lab=x1}
N 260 0 260 30 {lab=x1}
N 260 0 300 0 {lab=x1}
N 300 0 440 0 {lab=x1}
N 440 0 460 0 {lab=x1}
N 300 0 300 170 {lab=x1}
N 440 0 440 170 {lab=x1}
C {capa.sym} 300 200 0 0 {name=CD value="\{9.5f*cap_scale\}" m=1}
C {lab_pin.sym} 300 230 0 0 {name=l11 lab=vss}
C {capa.sym} 440 200 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 440 230 0 0 {name=l12 lab=vss}
N 460 -60 460 0 {lab=x1}
N 460 0 460 60 {lab=x1}
C {pfet.sym} 480 -60 0 0 {name=N11p model=pmos_lvt l=20n nfin=2}
N 500 -110 500 -90 {lab=vdd}
C {lab_pin.sym} 500 -110 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 500 -60 0 1 {name=l14 lab=vdd}
C {nfet.sym} 480 60 0 0 {name=N11n model=nmos_lvt l=20n nfin=1}
N 500 90 500 110 {lab=vss}
C {lab_pin.sym} 500 110 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 60 0 1 {name=l16 lab=vss}
N 500 -30 500 0 {lab=x2}
N 500 0 500 30 {lab=x2}
N 500 0 580 0 {lab=x2}
N 580 0 700 0 {lab=x2}
N 580 0 580 170 {lab=x2}
C {capa.sym} 580 200 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 580 230 0 0 {name=l17 lab=vss}
N 700 -60 700 0 {lab=x2}
N 700 0 700 60 {lab=x2}
C {pfet.sym} 720 -60 0 0 {name=N14p model=pmos_lvt l=20n nfin=3}
N 740 -110 740 -90 {lab=vdd}
C {lab_pin.sym} 740 -110 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 740 -60 0 1 {name=l19 lab=vdd}
C {nfet.sym} 720 60 0 0 {name=N14n model=nmos_lvt l=20n nfin=3}
N 740 90 740 110 {lab=vss}
C {lab_pin.sym} 740 110 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l21 lab=vss}
N 740 -30 740 0 {lab=ad}
N 740 0 740 30 {lab=ad}
N 740 0 820 0 {lab=ad}
N 820 0 900 0 {lab=ad}
N 820 0 820 170 {lab=ad}
C {capa.sym} 820 200 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 820 230 0 0 {name=l22 lab=vss}
N 900 -420 900 -160 {lab=ad}
N 900 -160 900 0 {lab=ad}
N 900 0 900 160 {lab=ad}
N 900 160 900 440 {lab=ad}
N 120 -200 960 -200 {lab=ab}
N 960 -340 960 -240 {lab=ab}
N 960 -240 960 -200 {lab=ab}
N 960 -200 960 240 {lab=ab}
N 960 240 960 360 {lab=ab}
N 900 -420 1080 -420 {lab=ad}
C {pfet.sym} 1100 -420 0 0 {name=N4pa model=pmos_lvt l=20n nfin=10}
N 1120 -470 1120 -450 {lab=vdd}
C {lab_pin.sym} 1120 -470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 -420 0 1 {name=l24 lab=vdd}
N 1120 -390 1120 -380 {lab=xr}
N 1120 -380 1120 -370 {lab=xr}
N 1120 -380 1180 -380 {lab=xr}
C {capa.sym} 1180 -350 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1180 -320 0 0 {name=l25 lab=vss}
N 960 -340 1080 -340 {lab=ab}
C {pfet.sym} 1100 -340 0 0 {name=N4pb model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1120 -340 0 1 {name=l26 lab=vdd}
N 1120 -310 1120 -300 {lab=nr}
N 1120 -300 1120 -270 {lab=nr}
N 1120 -300 1280 -300 {lab=nr}
N 1280 -300 1280 -270 {lab=nr}
N 1280 -300 1340 -300 {lab=nr}
N 1340 -300 1400 -300 {lab=nr}
N 1340 -300 1340 -170 {lab=nr}
C {capa.sym} 1340 -140 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1340 -110 0 0 {name=l27 lab=vss}
N 960 -240 1080 -240 {lab=ab}
C {nfet.sym} 1100 -240 0 0 {name=N4na model=nmos_lvt l=20n nfin=5}
N 1120 -210 1120 -190 {lab=vss}
C {lab_pin.sym} 1120 -190 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1120 -240 0 1 {name=l29 lab=vss}
N 900 -160 1240 -160 {lab=ad}
N 1240 -240 1240 -160 {lab=ad}
C {nfet.sym} 1260 -240 0 0 {name=N4nb model=nmos_lvt l=20n nfin=5}
N 1280 -210 1280 -190 {lab=vss}
C {lab_pin.sym} 1280 -190 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1280 -240 0 1 {name=l31 lab=vss}
N 1400 -360 1400 -300 {lab=nr}
N 1400 -300 1400 -240 {lab=nr}
C {pfet.sym} 1420 -360 0 0 {name=N6p model=pmos_lvt l=20n nfin=3}
N 1440 -410 1440 -390 {lab=vdd}
C {lab_pin.sym} 1440 -410 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1440 -360 0 1 {name=l33 lab=vdd}
C {nfet.sym} 1420 -240 0 0 {name=N6n model=nmos_lvt l=20n nfin=18}
N 1440 -210 1440 -190 {lab=vss}
C {lab_pin.sym} 1440 -190 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1440 -240 0 1 {name=l35 lab=vss}
N 1440 -330 1440 -300 {lab=pg}
N 1440 -300 1440 -270 {lab=pg}
N 1440 -300 1520 -300 {lab=pg}
N 1520 -300 1600 -300 {lab=pg}
N 1520 -300 1520 -170 {lab=pg}
C {capa.sym} 1520 -140 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1520 -110 0 0 {name=l36 lab=vss}
N 960 240 1080 240 {lab=ab}
C {pfet.sym} 1100 240 0 0 {name=N5pa model=pmos_lvt l=20n nfin=5}
N 1120 190 1120 210 {lab=vdd}
C {lab_pin.sym} 1120 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 240 0 1 {name=l38 lab=vdd}
N 900 160 1240 160 {lab=ad}
N 1240 160 1240 240 {lab=ad}
C {pfet.sym} 1260 240 0 0 {name=N5pb model=pmos_lvt l=20n nfin=5}
N 1280 190 1280 210 {lab=vdd}
C {lab_pin.sym} 1280 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 240 0 1 {name=l40 lab=vdd}
N 1120 270 1120 300 {lab=nd}
N 1120 300 1120 330 {lab=nd}
N 1120 300 1280 300 {lab=nd}
N 1280 270 1280 300 {lab=nd}
N 1280 300 1340 300 {lab=nd}
N 1340 300 1400 300 {lab=nd}
N 1340 300 1340 470 {lab=nd}
C {capa.sym} 1340 500 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1340 530 0 0 {name=l41 lab=vss}
N 960 360 1080 360 {lab=ab}
C {nfet.sym} 1100 360 0 0 {name=N5nb model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1120 360 0 1 {name=l42 lab=vss}
N 1120 390 1120 400 {lab=xd}
N 1120 400 1120 410 {lab=xd}
N 1120 400 1180 400 {lab=xd}
C {capa.sym} 1180 430 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1180 460 0 0 {name=l43 lab=vss}
N 900 440 1080 440 {lab=ad}
C {nfet.sym} 1100 440 0 0 {name=N5na model=nmos_lvt l=20n nfin=10}
N 1120 470 1120 490 {lab=vss}
C {lab_pin.sym} 1120 490 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1120 440 0 1 {name=l45 lab=vss}
N 1400 240 1400 300 {lab=nd}
N 1400 300 1400 360 {lab=nd}
C {pfet.sym} 1420 240 0 0 {name=N7p model=pmos_lvt l=20n nfin=16}
N 1440 190 1440 210 {lab=vdd}
C {lab_pin.sym} 1440 190 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1440 240 0 1 {name=l47 lab=vdd}
C {nfet.sym} 1420 360 0 0 {name=N7n model=nmos_lvt l=20n nfin=3}
N 1440 390 1440 410 {lab=vss}
C {lab_pin.sym} 1440 410 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1440 360 0 1 {name=l49 lab=vss}
N 1440 270 1440 300 {lab=ng}
N 1440 300 1440 330 {lab=ng}
N 1440 300 1520 300 {lab=ng}
N 1520 300 1600 300 {lab=ng}
N 1520 300 1520 470 {lab=ng}
C {capa.sym} 1520 500 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1520 530 0 0 {name=l50 lab=vss}
