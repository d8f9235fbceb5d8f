v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_div2: ports ck ck2 ck2b ckb ck2q ck2qb vdd vss. ckb, ck2q and ck2qb are added after the specification's ck ck2 ck2b:
the complement of ck for the clocked devices, and the quadrature pair for the ckb flops' demuxes.
Divide-by-two of the 4 GHz clock: two C2MOS latches in a loop, drawn left to right, ck on the rail above and ckb on the
rail below. Latch A (NApd/NApc p, NAnc/NAnd n, 2 fins each; clocked by ck on the p side and ckb on the n side) is
transparent while ck is low: xa = not xbb. Latch B (NBpd/NBpc, NBnc/NBnd, 2 fins) is transparent while ck is high:
xb = not xa. NIbn/NIbp (1/1) make xbb = not xb, which runs back under the latches to latch A, closing the loop with an
odd count of inversions, so xa toggles once per ck period. NIan/NIap (1/1) make xab = not xa.
Outputs (right), each through two inverters (3/4 fins, then 16/20 fins) for 8 bits of demux clock load (12 fins each
of ck2 and ck2b per demux, 96 fins) and the spine (160 um, 28.183 fF): ck2 from xa and ck2b from xab change after ck
falls; ck2q from xbb and ck2qb from xb change after ck rises, a quarter of the 2 GHz period away. The 1-fin inverters
keep the load on the nodes xa and xb small; the 3/4 stage is a fanout of about 5 into the 16/20 drivers.
Static hold: a clocked feedback inverter beside each latch, on only while that latch is opaque (1-fin stacks): xa from
xab (NFApd/NFApc/NFAnc/NFAnd, on while ck is high), xb from xbb (NFB*, on while ck is low). The first cut was dynamic;
its floating nodes left the lane's DC operating point singular, and a stopped clock would lose its state.
No reset: the divider starts in the phase that its state at power-up gives it (ck2 rises after one ck fall or after
the next); ck2q always lags ck2 by a quarter period, and the receiver's alignment of rxd0..3 takes either order.
Figures, tt/ss/ff, from bench block_rx_div2 (blocks/rx_div2/rx_div2_tb_divide.sp through signoff sim), transistors (the leaves'
schematic netlists), behind the real rx_clkbuf fed by kit inverters at 4 GHz, with eight bits' clock load:
divides by two, no output edge missing or extra (0/0/0); ck fall to ck2 rise 47.2/69.0/34.9 ps, to ck2 fall
44.6/64.2/33.1 ps; ck rise to ck2q rise 55.9/80.7/42.0 ps, to ck2q fall 57.5/81.3/43.4 ps; ck2 duty 0.495/0.490/0.496,
ck2q duty 0.503/0.501/0.502; quadrature error (ck2q - ck2 - 125 ps) rising 6.4/8.2/5.4 ps, falling 10.6/13.7/8.5 ps
(ck2q comes from xbb, one 1-fin inverter after xb); complement skew ck2/ck2b 10.9/16.0/8.4 ps, ck2q/ck2qb
14.3/20.5/11.4 ps (the complement lags by the 1-fin inverter); slowest 10-90 % output edge 40.3/65.8/27.3 ps; held
nodes xa, xb within 23.0/41.8/12.9 mV of their rails in their hold phases (clock feedthrough); with the clock stopped
for 2 ns low and for 2 ns high the divider kept its state (0/0/0 wrong edges after the restart), its held node within
1.3/6.2/0.6 mV of its rail; started from the two opposite loop states it kept two opposite phases at every corner
(phase_defined 0/0/0): the circuit does not define its phase; mean current 216/225/209 uA.
lvt, l = 20n. Sizes are the first cut's, checked, not swept. Every internal net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/rx_div2/README.md.} 2100 -300 0 0 0.25 0.25 {}
T {latch A (open while ck is low)} -120 -290 0 0 0.3 0.3 {}
T {its hold} 200 -290 0 0 0.3 0.3 {}
T {xab} 420 -290 0 0 0.3 0.3 {}
T {latch B (open while ck is high)} 580 -290 0 0 0.3 0.3 {}
T {its hold} 900 -290 0 0 0.3 0.3 {}
T {xbb} 1120 -290 0 0 0.3 0.3 {}
T {output drivers: 3/4 then 16/20 fins} 1420 -290 0 0 0.3 0.3 {}
T {xa -> ck2} 1420 -230 0 0 0.2 0.2 {}
T {xbb -> ck2q} 1420 70 0 0 0.2 0.2 {}
T {xb -> ck2qb} 1420 320 0 0 0.2 0.2 {}
T {xab -> ck2b} 1420 570 0 0 0.2 0.2 {}
T {loop: xbb back to latch A} 100 470 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {opin.sym} 1850 -100 0 0 {name=p2 lab=ck2}
C {opin.sym} 1850 650 0 0 {name=p3 lab=ck2b}
C {ipin.sym} -400 500 0 0 {name=p4 lab=ckb}
C {opin.sym} 1850 150 0 0 {name=p5 lab=ck2q}
C {opin.sym} 1850 400 0 0 {name=p6 lab=ck2qb}
C {iopin.sym} -400 800 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 850 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NApd model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 0 100 0 0 {name=NApc model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 200 0 0 {name=NAnc model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 0 300 0 0 {name=NAnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l6 lab=vss}
C {pfet.sym} 250 0 0 0 {name=NFApd model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 250 100 0 0 {name=NFApc model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 250 200 0 0 {name=NFAnc model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 250 300 0 0 {name=NFAnd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 270 100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 270 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 270 330 0 0 {name=l12 lab=vss}
C {pfet.sym} 450 50 0 0 {name=NIap model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 450 250 0 0 {name=NIan model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 470 20 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 470 50 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 470 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 280 0 0 {name=l16 lab=vss}
C {pfet.sym} 700 0 0 0 {name=NBpd model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 700 100 0 0 {name=NBpc model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 700 200 0 0 {name=NBnc model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 700 300 0 0 {name=NBnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 330 0 0 {name=l22 lab=vss}
C {pfet.sym} 950 0 0 0 {name=NFBpd model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 950 100 0 0 {name=NFBpc model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 950 200 0 0 {name=NFBnc model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 950 300 0 0 {name=NFBnd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 970 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 970 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 970 100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 970 200 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 970 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 970 330 0 0 {name=l28 lab=vss}
C {pfet.sym} 1150 50 0 0 {name=NIbp model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1150 250 0 0 {name=NIbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1170 20 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1170 50 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1170 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1170 280 0 0 {name=l32 lab=vss}
C {pfet.sym} 1450 -150 0 0 {name=NU1p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 1450 -50 0 0 {name=NU1n model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 1650 -150 0 0 {name=NV1p model=pmos_lvt l=20n nfin=20}
C {nfet.sym} 1650 -50 0 0 {name=NV1n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1470 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1470 -150 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1470 -50 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1470 -20 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1670 -180 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1670 -150 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1670 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1670 -20 0 0 {name=l40 lab=vss}
C {pfet.sym} 1450 100 0 0 {name=NU3p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 1450 200 0 0 {name=NU3n model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 1650 100 0 0 {name=NV3p model=pmos_lvt l=20n nfin=20}
C {nfet.sym} 1650 200 0 0 {name=NV3n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1470 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1470 100 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1470 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1470 230 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1670 70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1670 100 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1670 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1670 230 0 0 {name=l48 lab=vss}
C {pfet.sym} 1450 350 0 0 {name=NU4p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 1450 450 0 0 {name=NU4n model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 1650 350 0 0 {name=NV4p model=pmos_lvt l=20n nfin=20}
C {nfet.sym} 1650 450 0 0 {name=NV4n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1470 320 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1470 350 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1470 450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1470 480 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1670 320 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1670 350 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1670 450 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1670 480 0 0 {name=l56 lab=vss}
C {pfet.sym} 1450 600 0 0 {name=NU2p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 1450 700 0 0 {name=NU2n model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 1650 600 0 0 {name=NV2p model=pmos_lvt l=20n nfin=20}
C {nfet.sym} 1650 700 0 0 {name=NV2n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1470 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1470 600 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1470 700 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1470 730 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1670 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1670 600 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1670 700 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1670 730 0 0 {name=l64 lab=vss}
C {capa.sym} -340 -140 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1760 -40 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1760 710 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} -340 560 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1760 210 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1760 460 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 70 80 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1260 330 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 110 210 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 70 280 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 770 80 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 810 210 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 770 280 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1000 710 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1550 -40 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1550 710 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1550 210 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1550 460 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 320 80 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 320 280 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1020 80 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1020 280 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -340 -110 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1760 -10 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1760 740 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -340 590 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1760 240 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1760 490 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 70 110 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1260 360 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 110 240 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 70 310 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 770 110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 810 240 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 770 310 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1000 740 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1550 -10 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1550 740 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1550 240 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1550 490 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 320 110 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 320 310 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1020 110 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1020 310 0 0 {name=l86 lab=vss}
N -400 -200 -340 -200 {lab=ck}
N -340 -200 -60 -200 {lab=ck}
N -340 -200 -340 -170 {lab=ck}
N -60 -200 190 -200 {lab=ck}
N 190 -200 640 -200 {lab=ck}
N 640 -200 890 -200 {lab=ck}
N -60 -200 -60 100 {lab=ck}
N -60 100 -20 100 {lab=ck}
N 190 -200 190 200 {lab=ck}
N 190 200 230 200 {lab=ck}
N 640 -200 640 200 {lab=ck}
N 640 200 680 200 {lab=ck}
N 890 -200 890 100 {lab=ck}
N 890 100 930 100 {lab=ck}
N -400 500 -340 500 {lab=ckb}
N -340 500 -40 500 {lab=ckb}
N -340 500 -340 530 {lab=ckb}
N -40 500 210 500 {lab=ckb}
N 210 500 660 500 {lab=ckb}
N 660 500 910 500 {lab=ckb}
N -40 500 -40 200 {lab=ckb}
N -40 200 -20 200 {lab=ckb}
N 210 500 210 100 {lab=ckb}
N 210 100 230 100 {lab=ckb}
N 660 500 660 100 {lab=ckb}
N 660 100 680 100 {lab=ckb}
N 910 500 910 200 {lab=ckb}
N 910 200 930 200 {lab=ckb}
N 20 30 20 50 {lab=au}
N 20 50 20 70 {lab=au}
N 20 50 70 50 {lab=au}
N 20 130 20 150 {lab=xa}
N 20 150 20 170 {lab=xa}
N 20 230 20 250 {lab=ad}
N 20 250 20 270 {lab=ad}
N 20 250 70 250 {lab=ad}
N 270 30 270 50 {lab=fau}
N 270 50 270 70 {lab=fau}
N 270 50 320 50 {lab=fau}
N 270 130 270 150 {lab=xa}
N 270 150 270 170 {lab=xa}
N 270 230 270 250 {lab=fad}
N 270 250 270 270 {lab=fad}
N 270 250 320 250 {lab=fad}
N 720 30 720 50 {lab=bu}
N 720 50 720 70 {lab=bu}
N 720 50 770 50 {lab=bu}
N 720 130 720 150 {lab=xb}
N 720 150 720 170 {lab=xb}
N 720 230 720 250 {lab=bd}
N 720 250 720 270 {lab=bd}
N 720 250 770 250 {lab=bd}
N 970 30 970 50 {lab=fbu}
N 970 50 970 70 {lab=fbu}
N 970 50 1020 50 {lab=fbu}
N 970 130 970 150 {lab=xb}
N 970 150 970 170 {lab=xb}
N 970 230 970 250 {lab=fbd}
N 970 250 970 270 {lab=fbd}
N 970 250 1020 250 {lab=fbd}
N 20 150 110 150 {lab=xa}
N 110 150 270 150 {lab=xa}
N 110 150 110 180 {lab=xa}
N 270 150 430 150 {lab=xa}
N 430 50 430 150 {lab=xa}
N 430 150 430 250 {lab=xa}
N 430 50 430 -100 {lab=xa}
N 430 -100 600 -100 {lab=xa}
N 600 -100 600 0 {lab=xa}
N 600 -100 1430 -100 {lab=xa}
N 600 0 600 300 {lab=xa}
N 600 0 680 0 {lab=xa}
N 600 300 680 300 {lab=xa}
N 470 80 470 150 {lab=xab}
N 470 150 470 220 {lab=xab}
N 470 150 520 150 {lab=xab}
N 520 150 520 420 {lab=xab}
N 520 420 150 420 {lab=xab}
N 150 420 150 300 {lab=xab}
N 150 0 150 300 {lab=xab}
N 150 0 230 0 {lab=xab}
N 150 300 230 300 {lab=xab}
N 520 420 520 650 {lab=xab}
N 520 650 1000 650 {lab=xab}
N 1000 650 1430 650 {lab=xab}
N 1000 650 1000 680 {lab=xab}
N 720 150 810 150 {lab=xb}
N 810 150 970 150 {lab=xb}
N 810 150 810 180 {lab=xb}
N 970 150 1130 150 {lab=xb}
N 1130 50 1130 150 {lab=xb}
N 1130 150 1130 250 {lab=xb}
N 1130 250 1130 400 {lab=xb}
N 1130 400 1430 400 {lab=xb}
N 1170 80 1170 150 {lab=xbb}
N 1170 150 1170 220 {lab=xbb}
N 1170 150 1210 150 {lab=xbb}
N 1210 150 1430 150 {lab=xbb}
N 1210 150 1210 300 {lab=xbb}
N 1210 300 1210 460 {lab=xbb}
N 1210 300 1260 300 {lab=xbb}
N 1210 460 850 460 {lab=xbb}
N 850 460 -100 460 {lab=xbb}
N 850 460 850 300 {lab=xbb}
N 850 0 850 300 {lab=xbb}
N 850 0 930 0 {lab=xbb}
N 850 300 930 300 {lab=xbb}
N -100 460 -100 300 {lab=xbb}
N -100 0 -100 300 {lab=xbb}
N -100 0 -20 0 {lab=xbb}
N -100 300 -20 300 {lab=xbb}
N 1430 -150 1430 -100 {lab=xa}
N 1430 -100 1430 -50 {lab=xa}
N 1470 -120 1470 -100 {lab=u1}
N 1470 -100 1470 -80 {lab=u1}
N 1470 -100 1550 -100 {lab=u1}
N 1550 -100 1630 -100 {lab=u1}
N 1550 -100 1550 -70 {lab=u1}
N 1630 -150 1630 -100 {lab=u1}
N 1630 -100 1630 -50 {lab=u1}
N 1670 -120 1670 -100 {lab=ck2}
N 1670 -100 1670 -80 {lab=ck2}
N 1670 -100 1760 -100 {lab=ck2}
N 1760 -100 1850 -100 {lab=ck2}
N 1760 -100 1760 -70 {lab=ck2}
N 1430 100 1430 150 {lab=xbb}
N 1430 150 1430 200 {lab=xbb}
N 1470 130 1470 150 {lab=u3}
N 1470 150 1470 170 {lab=u3}
N 1470 150 1550 150 {lab=u3}
N 1550 150 1630 150 {lab=u3}
N 1550 150 1550 180 {lab=u3}
N 1630 100 1630 150 {lab=u3}
N 1630 150 1630 200 {lab=u3}
N 1670 130 1670 150 {lab=ck2q}
N 1670 150 1670 170 {lab=ck2q}
N 1670 150 1760 150 {lab=ck2q}
N 1760 150 1850 150 {lab=ck2q}
N 1760 150 1760 180 {lab=ck2q}
N 1430 350 1430 400 {lab=xb}
N 1430 400 1430 450 {lab=xb}
N 1470 380 1470 400 {lab=u4}
N 1470 400 1470 420 {lab=u4}
N 1470 400 1550 400 {lab=u4}
N 1550 400 1630 400 {lab=u4}
N 1550 400 1550 430 {lab=u4}
N 1630 350 1630 400 {lab=u4}
N 1630 400 1630 450 {lab=u4}
N 1670 380 1670 400 {lab=ck2qb}
N 1670 400 1670 420 {lab=ck2qb}
N 1670 400 1760 400 {lab=ck2qb}
N 1760 400 1850 400 {lab=ck2qb}
N 1760 400 1760 430 {lab=ck2qb}
N 1430 600 1430 650 {lab=xab}
N 1430 650 1430 700 {lab=xab}
N 1470 630 1470 650 {lab=u2}
N 1470 650 1470 670 {lab=u2}
N 1470 650 1550 650 {lab=u2}
N 1550 650 1630 650 {lab=u2}
N 1550 650 1550 680 {lab=u2}
N 1630 600 1630 650 {lab=u2}
N 1630 650 1630 700 {lab=u2}
N 1670 630 1670 650 {lab=ck2b}
N 1670 650 1670 670 {lab=ck2b}
N 1670 650 1760 650 {lab=ck2b}
N 1760 650 1850 650 {lab=ck2b}
N 1760 650 1760 680 {lab=ck2b}
