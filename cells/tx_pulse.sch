v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_pulse: edge pulse generator of the dynamic low-swing driver (Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated
Systems, Section 3, Fig. 3: NAND and NOR with a short delay line), its delay set by a replica of the output devices
and its pulses ending softly. Ports: a pg ng vdd vss.
  ab = not a (N5/P5). Replica stage ab -> x1: lvt P5 / N3 (N10p, N10n) charging CD = 9.5 fF (a capacitor, scaled
  by cap_scale); sense inverter x1 -> x2 (lvt N1/P2); ad driver x2 -> ad (lvt N3/P3): ad = a delayed by TD.
  nr = NOR(ab, ad), pg = not nr: pg is low for TD after a rises; nd = NAND(ab, ad), ng = not nd: ng is high for TD
  after a falls. Inputs of the series devices: ad at the rail, ab next to the output (ab starts each pulse).
Why a replica (the self-compensation of Section 3, made to follow the corner): a pulse moves the line by about
  I*TD/C, with I the output devices' current and C the line's capacitance (trace, couplings and bumps, all scaled by
  cap_scale). TD is mostly the time a replica device of the output devices' flavour (lvt) takes to move CD to the
  sense inverter's threshold, about CD*V/I_replica, so I*TD/C goes as (I/I_replica)(CD/C)V: the current cancels
  and CD scales with the line. The replica P times the pg pulse (main PMOS), the replica N the ng pulse, so the
  balance of the two charges, which sets the DC level, follows the corner's p/n skew too.
  The earlier cut (five rvt inverters; TD 61 / 42.9 ps at ss / tt, 40.7 ps at ff with doubled wires) gave 80.6 /
  115.2 / 170.4 mV peak-to-peak at the receiver bump (scratch bench: tx_driver on bump - channel - bump with both
  neighbours driven by their own tx_driver and PRBS7, rx_amp + rx_restore load, code 6, one PRBS7 period, started at
  the level; transistors): 2.1 times, the row's whole window.
Soft end: the pg driver pulls up with 3 fins (down with 18), the ng driver pulls down with 3 (up with 16), so each
  pulse starts sharply and ends over some 20 to 30 ps. With sharp ends most of the bump's peak-to-peak was ringing of
  the bump - trace - bump mode (about 16 GHz) set off when the current stops: 115 mV for a settled step of about
  45 mV (scratch, tt, earlier cut). One replica cut with sharp and with soft ends: 110.0 / 102.4 mV peak-to-peak,
  bump eye 41.0 / 54.8 mV tall (scratch, tt, code 6, one period). The weak end drivers are slower at a slow corner,
  which lengthens the pulse there and adds to the compensation.
Sizes, and the figures of this cut with tx_drive's (scratch bench above, 2 PRBS7 periods, then 64 ones and 64 zeros,
  settled: the level read over each period and extrapolated; transistors):
  CD 9.5 fF with the replica P5/N3: TD (pg low, at vdd/2) 102.8 / 70.9 / 52.1 ps at ss / tt / ff; with doubled
  wires 120.9 ps at ss (the longest: it still ends inside the 125 ps UI, with little to spare) and 58.5 ps at ff.
  Peak-to-peak at the bump at the codes nearest vdd/2: ss codes 6 / 7 / 8 85.4 / 86.4 / 87.8 mV (bump eye 52.0 /
  52.5 / 53.4 mV); tt codes 6 / 7 / 8 102.0 / 103.0 / 104.6 (eye 64.4 / 65.3 / 66.7); ff codes 5 / 6 / 7 160.2 /
  157.7 / 159.5 (eye about 79); doubled wires: ss codes 7 / 8 91.5 / 92.9 (eye 58.2 / 59.2), ff codes 6 / 7 154.1 /
  155.8 (eye 85.0 / 86.1). A spread of 1.9 times (85.4 to 160.2 mV) against 2.1 in the earlier cut, inside the
  row's 80 to 170 mV by 5 to 10 mV at each end, and bump eyes 1.5 to 2 times taller.
  Replica P5 against N3: the sense inverter's threshold sits above vdd/2 (N1/P2), so the falling ramp is the
  longer one. P4 left code 6 25.5 mV above vdd/2 at tt (one period); with P5 code 6 is at -31.0 / -28.0 / -13.2 mV
  at ss / tt / ff (settled), trained codes sit near 8 / 8 / 7.
  End drivers 3 fins: 5 / 4 fins left an overshoot of about 40 mV at ff (167 mV peak-to-peak at code 6).
  Not kept: the replica ramp fed straight to the NOR and NAND (no sense inverter): code 6 sat 57 to 83 mV below
  vdd/2 and the ramp did not finish within a UI at ss; a sram-Vt replica (P6/N5): a 110 ps pulse at ss and a lower
  ss eye; an R-C damper (50 ohm, 300 fF) at the pad: the step fell with the ringing (eye 21.6 mV at tt).
  Not run: mismatch, and this cut in tx_mux4's timing (the bench feeds a from a kit inverter) and in the lane.
  NOR P stack 10 + 10 fins, N 5 + 5; NAND N stack 10 + 10, P 5 + 5; pulse-start drivers N18 (pg) and P16 (ng) for
  the 74 and 61 fins of gate in tx_drive with their wires. Input inverter N5/P5: the load that y (tx_mux4) drives.
20 devices (lvt) and CD; every net carries 0.15 fF.} -1200 -900 0 0 0.25 0.25 {}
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
C {nfet.sym} 400 0 0 0 {name=N10n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=N10p model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {capa.sym} 800 0 0 0 {name=CD value="\{9.5f*cap_scale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N11n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=x1}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=N11p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=x1}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=vdd}
C {nfet.sym} 1400 0 0 0 {name=N14n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=ad}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=x2}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
C {pfet.sym} 1600 0 0 0 {name=N14p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=ad}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=vdd}
C {pfet.sym} 1800 0 0 0 {name=N4pa model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=ad}
C {lab_pin.sym} 1820 30 0 0 {name=l37 lab=xr}
C {lab_pin.sym} 1820 0 0 0 {name=l38 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=N4pb model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 170 0 0 {name=l39 lab=xr}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=ab}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=nr}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=N4na model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 170 0 0 {name=l43 lab=nr}
C {lab_pin.sym} 180 200 0 0 {name=l44 lab=ab}
C {lab_pin.sym} 220 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l46 lab=vss}
C {nfet.sym} 400 200 0 0 {name=N4nb model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 420 170 0 0 {name=l47 lab=nr}
C {lab_pin.sym} 380 200 0 0 {name=l48 lab=ad}
C {lab_pin.sym} 420 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l50 lab=vss}
C {nfet.sym} 600 200 0 0 {name=N5na model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 170 0 0 {name=l51 lab=xd}
C {lab_pin.sym} 580 200 0 0 {name=l52 lab=ad}
C {lab_pin.sym} 620 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l54 lab=vss}
C {nfet.sym} 800 200 0 0 {name=N5nb model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 820 170 0 0 {name=l55 lab=nd}
C {lab_pin.sym} 780 200 0 0 {name=l56 lab=ab}
C {lab_pin.sym} 820 230 0 0 {name=l57 lab=xd}
C {lab_pin.sym} 820 200 0 0 {name=l58 lab=vss}
C {pfet.sym} 1000 200 0 0 {name=N5pa model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1020 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=ab}
C {lab_pin.sym} 1020 230 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 1020 200 0 0 {name=l62 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=N5pb model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1220 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l64 lab=ad}
C {lab_pin.sym} 1220 230 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 1220 200 0 0 {name=l66 lab=vdd}
C {nfet.sym} 1400 200 0 0 {name=N6n model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1420 170 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 1380 200 0 0 {name=l68 lab=nr}
C {lab_pin.sym} 1420 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l70 lab=vss}
C {pfet.sym} 1600 200 0 0 {name=N6p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l72 lab=nr}
C {lab_pin.sym} 1620 230 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 1620 200 0 0 {name=l74 lab=vdd}
C {nfet.sym} 1800 200 0 0 {name=N7n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 170 0 0 {name=l75 lab=ng}
C {lab_pin.sym} 1780 200 0 0 {name=l76 lab=nd}
C {lab_pin.sym} 1820 230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l78 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N7p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l80 lab=nd}
C {lab_pin.sym} 20 430 0 0 {name=l81 lab=ng}
C {lab_pin.sym} 20 400 0 0 {name=l82 lab=vdd}
C {capa.sym} 200 400 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 370 0 0 {name=l83 lab=ab}
C {lab_pin.sym} 200 430 0 0 {name=l84 lab=vss}
C {capa.sym} 400 400 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 400 370 0 0 {name=l85 lab=a}
C {lab_pin.sym} 400 430 0 0 {name=l86 lab=vss}
C {capa.sym} 600 400 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l87 lab=x1}
C {lab_pin.sym} 600 430 0 0 {name=l88 lab=vss}
C {capa.sym} 800 400 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 800 370 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 800 430 0 0 {name=l90 lab=vss}
C {capa.sym} 1000 400 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l91 lab=ad}
C {lab_pin.sym} 1000 430 0 0 {name=l92 lab=vss}
C {capa.sym} 1200 400 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l93 lab=xr}
C {lab_pin.sym} 1200 430 0 0 {name=l94 lab=vss}
C {capa.sym} 1400 400 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l95 lab=nr}
C {lab_pin.sym} 1400 430 0 0 {name=l96 lab=vss}
C {capa.sym} 1600 400 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l97 lab=xd}
C {lab_pin.sym} 1600 430 0 0 {name=l98 lab=vss}
C {capa.sym} 1800 400 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l99 lab=nd}
C {lab_pin.sym} 1800 430 0 0 {name=l100 lab=vss}
C {capa.sym} 0 600 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 0 630 0 0 {name=l102 lab=vss}
C {capa.sym} 200 600 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 570 0 0 {name=l103 lab=ng}
C {lab_pin.sym} 200 630 0 0 {name=l104 lab=vss}
