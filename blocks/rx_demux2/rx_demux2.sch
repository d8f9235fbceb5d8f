v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_demux2: ports d ck2 ck2b q0 q1 vdd vss (no added port). 1:2 demultiplexer of one flop's 4 Gb/s output: two
static master-slave C2MOS flops on d, drawn as two rows, q0's above and q1's below, each left to right: master, its
hold, slave, its hold, output inverter; ck2 on the rails above q0's row and below q1's, ck2b on the two between.
A local inverter (NIn/NIp, 1/1 fins) at the left makes db, which feeds both flops.
q0: master M0 (p clock ck2, n clock ck2b) transparent while ck2 is low, slave S0 transparent while ck2 is high, so
q0 takes d at the rising edge of ck2. q1: master M1 transparent while ck2 is high, slave S1 while ck2 is low, so q1
takes d at the falling edge of ck2. Output inverters (NO0, NO1, 1/1) restore the sense (q = d) and drive rxd and
its 2.309 fF of wire. Data and clocked devices 2 fins each (clocked devices at the output node, data devices at the
rails; first-cut sizes, checked, not swept).
Static hold: each latch has a clocked feedback inverter (1-fin stacks, on only while its latch is opaque, so it
never fights the input): M0 from m0n = not m0 (NK0n/NK0p, 1/1), S0 from q0, M1 from m1n (NK1n/NK1p), S1 from q1.
Reasons: the first cut was dynamic: its held nodes drooped within their 250 ps, and its floating nodes left the
lane's DC operating point singular. Each demux puts 12 fins on ck2 and 12 on ck2b (6 n, 6 p each), which sets the
divider's load for eight bits (spice/halswing_slice.sp, rx_clkload7).
The demux's clock edge comes about 125 ps plus the divider's delay after the flop's clock edge, in the middle of the
flop's 250 ps output bit, so its own timing is not critical; the margins below measure how far it is from critical.
Figures, tt/ss, from bench block_rx_demux2 (blocks/rx_demux2/rx_demux2_tb_margins.sp through signoff sim), transistors (the leaves'
schematic netlists), after a real rx_saff on PRBS7 at 8 Gb/s, clocked by the real rx_div2 behind the real rx_clkbuf
with eight bits' clock load, each rxd with 2.309 fF and a kit inverter: 0/0 errors of 32 bits (two demuxes); qa's last
crossing before the capturing ck2 edge 138.8/144.3 ps, its next crossing after it 106.0/98.9 ps (worse of q0 and q1);
margins, how much later or earlier qa can come with every bit of q0 and q1 right: setup 105.0/95.0 ps, hold
126.9/131.2 ps (bisections to 5 and 4.4 ps); so the demux's own setup time is 36.0/53.7 ps and its hold time
-20.9/-27.7 ps; ck2 edge to q0 48.9/70.5 ps, to q1 45.5/69.7 ps; held nodes within 54.9/72.0 mV of their rails in
their hold phases (clock feedthrough); the two demuxes draw 11.5/12.1 uA. At ff the bench's run is void: one hold-side
sweep run stopped (ngspice: timestep too small), so no ff figure is given here.
lvt, l = 20n. Every internal net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/rx_demux2/README.md.} 1850 -300 0 0 0.25 0.25 {}
T {path 0: q0 takes d at the rising edge of ck2} 180 -330 0 0 0.3 0.3 {}
T {master M0 (open while ck2 is low)} 180 -280 0 0 0.2 0.2 {}
T {its hold} 500 -280 0 0 0.2 0.2 {}
T {m0n} 720 -280 0 0 0.2 0.2 {}
T {slave S0 (open while ck2 is high)} 880 -280 0 0 0.2 0.2 {}
T {its hold} 1200 -280 0 0 0.2 0.2 {}
T {q0} 1420 -280 0 0 0.2 0.2 {}
T {path 1: q1 takes d at the falling edge of ck2} 180 1540 0 0 0.3 0.3 {}
T {master M1 (open while ck2 is high)} 180 1590 0 0 0.2 0.2 {}
T {slave S1 (open while ck2 is low)} 880 1590 0 0 0.2 0.2 {}
T {db = not d} -60 540 0 0 0.2 0.2 {}
C {ipin.sym} -400 650 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=ck2}
C {ipin.sym} -400 500 0 0 {name=p3 lab=ck2b}
C {opin.sym} 1650 150 0 0 {name=p4 lab=q0}
C {opin.sym} 1650 1150 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 1700 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 1750 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 600 0 0 {name=NIp model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 0 700 0 0 {name=NIn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 730 0 0 {name=l4 lab=vss}
C {pfet.sym} 300 0 0 0 {name=NM0pd model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 300 100 0 0 {name=NM0pc model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 300 200 0 0 {name=NM0nc model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 300 300 0 0 {name=NM0nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 330 0 0 {name=l10 lab=vss}
C {pfet.sym} 550 0 0 0 {name=NFM0pd model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 550 100 0 0 {name=NFM0pc model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 550 200 0 0 {name=NFM0nc model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 550 300 0 0 {name=NFM0nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 570 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 570 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 570 100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 570 200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 570 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 570 330 0 0 {name=l16 lab=vss}
C {pfet.sym} 750 50 0 0 {name=NK0p model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 750 250 0 0 {name=NK0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 770 20 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 770 50 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 770 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 770 280 0 0 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=NS0pd model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1000 100 0 0 {name=NS0pc model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1000 200 0 0 {name=NS0nc model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1000 300 0 0 {name=NS0nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l26 lab=vss}
C {pfet.sym} 1250 0 0 0 {name=NFS0pd model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 1250 100 0 0 {name=NFS0pc model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1250 200 0 0 {name=NFS0nc model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1250 300 0 0 {name=NFS0nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1270 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1270 0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1270 100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1270 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1270 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1270 330 0 0 {name=l32 lab=vss}
C {pfet.sym} 1450 50 0 0 {name=NO0p model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1450 250 0 0 {name=NO0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1470 20 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1470 50 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1470 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1470 280 0 0 {name=l36 lab=vss}
C {pfet.sym} 300 1000 0 0 {name=NM1pd model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 300 1100 0 0 {name=NM1pc model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 300 1200 0 0 {name=NM1nc model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 300 1300 0 0 {name=NM1nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 970 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 320 1000 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 320 1100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 1200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 1330 0 0 {name=l42 lab=vss}
C {pfet.sym} 550 1000 0 0 {name=NFM1pd model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 550 1100 0 0 {name=NFM1pc model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 550 1200 0 0 {name=NFM1nc model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 550 1300 0 0 {name=NFM1nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 570 970 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 570 1000 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 570 1100 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 570 1200 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 570 1300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 570 1330 0 0 {name=l48 lab=vss}
C {pfet.sym} 750 1050 0 0 {name=NK1p model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 750 1250 0 0 {name=NK1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 770 1020 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 770 1050 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 770 1250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 770 1280 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 1000 0 0 {name=NS1pd model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1000 1100 0 0 {name=NS1pc model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1000 1200 0 0 {name=NS1nc model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1000 1300 0 0 {name=NS1nd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 970 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 1000 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 1100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1020 1300 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 1330 0 0 {name=l58 lab=vss}
C {pfet.sym} 1250 1000 0 0 {name=NFS1pd model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 1250 1100 0 0 {name=NFS1pc model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1250 1200 0 0 {name=NFS1nc model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 1250 1300 0 0 {name=NFS1nd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1270 970 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1270 1000 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1270 1100 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1270 1200 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1270 1300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1270 1330 0 0 {name=l64 lab=vss}
C {pfet.sym} 1450 1050 0 0 {name=NO1p model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 1450 1250 0 0 {name=NO1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1470 1020 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1470 1050 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1470 1250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1470 1280 0 0 {name=l68 lab=vss}
C {capa.sym} -150 710 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} -340 -140 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} -340 560 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1560 330 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1560 1330 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 60 710 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 370 80 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 410 210 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 370 280 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1070 80 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1110 210 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1070 280 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 370 1080 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 410 1210 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 370 1280 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1070 1080 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1110 1210 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1070 1280 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 860 390 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 620 80 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 620 280 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1320 80 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1320 280 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 860 1390 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 620 1080 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 620 1280 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1320 1080 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1320 1280 0 0 {name=C28 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -150 740 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -340 -110 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -340 590 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1560 360 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1560 1360 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 60 740 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 370 110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 410 240 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 370 310 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1070 110 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1110 240 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1070 310 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 370 1110 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 410 1240 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 370 1310 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1070 1110 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1110 1240 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1070 1310 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 110 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 620 310 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1320 110 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1320 310 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 860 1420 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 620 1110 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 620 1310 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1320 1110 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1320 1310 0 0 {name=l96 lab=vss}
N -400 650 -150 650 {lab=d}
N -150 650 -20 650 {lab=d}
N -150 650 -150 680 {lab=d}
N -20 600 -20 650 {lab=d}
N -20 650 -20 700 {lab=d}
N 20 630 20 650 {lab=db}
N 20 650 20 670 {lab=db}
N 20 650 60 650 {lab=db}
N 60 650 100 650 {lab=db}
N 60 650 60 680 {lab=db}
N 100 650 100 300 {lab=db}
N 100 300 200 300 {lab=db}
N 100 650 100 1000 {lab=db}
N 100 1000 200 1000 {lab=db}
N -400 -200 -340 -200 {lab=ck2}
N -340 -200 -300 -200 {lab=ck2}
N -340 -200 -340 -170 {lab=ck2}
N -300 -200 240 -200 {lab=ck2}
N 240 -200 490 -200 {lab=ck2}
N 490 -200 940 -200 {lab=ck2}
N 940 -200 1190 -200 {lab=ck2}
N 240 -200 240 100 {lab=ck2}
N 240 100 280 100 {lab=ck2}
N 490 -200 490 200 {lab=ck2}
N 490 200 530 200 {lab=ck2}
N 940 -200 940 200 {lab=ck2}
N 940 200 980 200 {lab=ck2}
N 1190 -200 1190 100 {lab=ck2}
N 1190 100 1230 100 {lab=ck2}
N -300 -200 -300 1500 {lab=ck2}
N -400 500 -340 500 {lab=ck2b}
N -340 500 -250 500 {lab=ck2b}
N -340 500 -340 530 {lab=ck2b}
N -250 500 260 500 {lab=ck2b}
N 260 500 510 500 {lab=ck2b}
N 510 500 960 500 {lab=ck2b}
N 960 500 1210 500 {lab=ck2b}
N 260 500 260 200 {lab=ck2b}
N 260 200 280 200 {lab=ck2b}
N 510 500 510 100 {lab=ck2b}
N 510 100 530 100 {lab=ck2b}
N 960 500 960 100 {lab=ck2b}
N 960 100 980 100 {lab=ck2b}
N 1210 500 1210 200 {lab=ck2b}
N 1210 200 1230 200 {lab=ck2b}
N -250 500 -250 800 {lab=ck2b}
N 320 30 320 50 {lab=m0u}
N 320 50 320 70 {lab=m0u}
N 320 50 370 50 {lab=m0u}
N 320 130 320 150 {lab=m0}
N 320 150 320 170 {lab=m0}
N 320 230 320 250 {lab=m0d}
N 320 250 320 270 {lab=m0d}
N 320 250 370 250 {lab=m0d}
N 570 30 570 50 {lab=fm0u}
N 570 50 570 70 {lab=fm0u}
N 570 50 620 50 {lab=fm0u}
N 570 130 570 150 {lab=m0}
N 570 150 570 170 {lab=m0}
N 570 230 570 250 {lab=fm0d}
N 570 250 570 270 {lab=fm0d}
N 570 250 620 250 {lab=fm0d}
N 1020 30 1020 50 {lab=s0u}
N 1020 50 1020 70 {lab=s0u}
N 1020 50 1070 50 {lab=s0u}
N 1020 130 1020 150 {lab=s0}
N 1020 150 1020 170 {lab=s0}
N 1020 230 1020 250 {lab=s0d}
N 1020 250 1020 270 {lab=s0d}
N 1020 250 1070 250 {lab=s0d}
N 1270 30 1270 50 {lab=fs0u}
N 1270 50 1270 70 {lab=fs0u}
N 1270 50 1320 50 {lab=fs0u}
N 1270 130 1270 150 {lab=s0}
N 1270 150 1270 170 {lab=s0}
N 1270 230 1270 250 {lab=fs0d}
N 1270 250 1270 270 {lab=fs0d}
N 1270 250 1320 250 {lab=fs0d}
N 200 0 200 300 {lab=db}
N 200 0 280 0 {lab=db}
N 200 300 280 300 {lab=db}
N 320 150 410 150 {lab=m0}
N 410 150 570 150 {lab=m0}
N 410 150 410 180 {lab=m0}
N 570 150 730 150 {lab=m0}
N 730 50 730 150 {lab=m0}
N 730 150 730 250 {lab=m0}
N 730 50 730 -100 {lab=m0}
N 730 -100 900 -100 {lab=m0}
N 900 -100 900 0 {lab=m0}
N 900 0 900 300 {lab=m0}
N 900 0 980 0 {lab=m0}
N 900 300 980 300 {lab=m0}
N 770 80 770 150 {lab=m0n}
N 770 150 770 220 {lab=m0n}
N 770 150 820 150 {lab=m0n}
N 820 150 820 360 {lab=m0n}
N 820 360 820 420 {lab=m0n}
N 820 360 860 360 {lab=m0n}
N 820 420 450 420 {lab=m0n}
N 450 420 450 300 {lab=m0n}
N 450 0 450 300 {lab=m0n}
N 450 0 530 0 {lab=m0n}
N 450 300 530 300 {lab=m0n}
N 1020 150 1110 150 {lab=s0}
N 1110 150 1270 150 {lab=s0}
N 1110 150 1110 180 {lab=s0}
N 1270 150 1430 150 {lab=s0}
N 1430 50 1430 150 {lab=s0}
N 1430 150 1430 250 {lab=s0}
N 1470 80 1470 150 {lab=q0}
N 1470 150 1470 220 {lab=q0}
N 1470 150 1510 150 {lab=q0}
N 1510 150 1650 150 {lab=q0}
N 1510 150 1510 300 {lab=q0}
N 1510 300 1510 460 {lab=q0}
N 1510 300 1560 300 {lab=q0}
N 1510 460 1150 460 {lab=q0}
N 1150 460 1150 300 {lab=q0}
N 1150 0 1150 300 {lab=q0}
N 1150 0 1230 0 {lab=q0}
N 1150 300 1230 300 {lab=q0}
N -250 800 240 800 {lab=ck2b}
N 240 800 490 800 {lab=ck2b}
N 490 800 940 800 {lab=ck2b}
N 940 800 1190 800 {lab=ck2b}
N 240 800 240 1100 {lab=ck2b}
N 240 1100 280 1100 {lab=ck2b}
N 490 800 490 1200 {lab=ck2b}
N 490 1200 530 1200 {lab=ck2b}
N 940 800 940 1200 {lab=ck2b}
N 940 1200 980 1200 {lab=ck2b}
N 1190 800 1190 1100 {lab=ck2b}
N 1190 1100 1230 1100 {lab=ck2b}
N -300 1500 260 1500 {lab=ck2}
N 260 1500 510 1500 {lab=ck2}
N 510 1500 960 1500 {lab=ck2}
N 960 1500 1210 1500 {lab=ck2}
N 260 1500 260 1200 {lab=ck2}
N 260 1200 280 1200 {lab=ck2}
N 510 1500 510 1100 {lab=ck2}
N 510 1100 530 1100 {lab=ck2}
N 960 1500 960 1100 {lab=ck2}
N 960 1100 980 1100 {lab=ck2}
N 1210 1500 1210 1200 {lab=ck2}
N 1210 1200 1230 1200 {lab=ck2}
N 320 1030 320 1050 {lab=m1u}
N 320 1050 320 1070 {lab=m1u}
N 320 1050 370 1050 {lab=m1u}
N 320 1130 320 1150 {lab=m1}
N 320 1150 320 1170 {lab=m1}
N 320 1230 320 1250 {lab=m1d}
N 320 1250 320 1270 {lab=m1d}
N 320 1250 370 1250 {lab=m1d}
N 570 1030 570 1050 {lab=fm1u}
N 570 1050 570 1070 {lab=fm1u}
N 570 1050 620 1050 {lab=fm1u}
N 570 1130 570 1150 {lab=m1}
N 570 1150 570 1170 {lab=m1}
N 570 1230 570 1250 {lab=fm1d}
N 570 1250 570 1270 {lab=fm1d}
N 570 1250 620 1250 {lab=fm1d}
N 1020 1030 1020 1050 {lab=s1u}
N 1020 1050 1020 1070 {lab=s1u}
N 1020 1050 1070 1050 {lab=s1u}
N 1020 1130 1020 1150 {lab=s1}
N 1020 1150 1020 1170 {lab=s1}
N 1020 1230 1020 1250 {lab=s1d}
N 1020 1250 1020 1270 {lab=s1d}
N 1020 1250 1070 1250 {lab=s1d}
N 1270 1030 1270 1050 {lab=fs1u}
N 1270 1050 1270 1070 {lab=fs1u}
N 1270 1050 1320 1050 {lab=fs1u}
N 1270 1130 1270 1150 {lab=s1}
N 1270 1150 1270 1170 {lab=s1}
N 1270 1230 1270 1250 {lab=fs1d}
N 1270 1250 1270 1270 {lab=fs1d}
N 1270 1250 1320 1250 {lab=fs1d}
N 200 1000 200 1300 {lab=db}
N 200 1000 280 1000 {lab=db}
N 200 1300 280 1300 {lab=db}
N 320 1150 410 1150 {lab=m1}
N 410 1150 570 1150 {lab=m1}
N 410 1150 410 1180 {lab=m1}
N 570 1150 730 1150 {lab=m1}
N 730 1050 730 1150 {lab=m1}
N 730 1150 730 1250 {lab=m1}
N 730 1050 730 900 {lab=m1}
N 730 900 900 900 {lab=m1}
N 900 900 900 1000 {lab=m1}
N 900 1000 900 1300 {lab=m1}
N 900 1000 980 1000 {lab=m1}
N 900 1300 980 1300 {lab=m1}
N 770 1080 770 1150 {lab=m1n}
N 770 1150 770 1220 {lab=m1n}
N 770 1150 820 1150 {lab=m1n}
N 820 1150 820 1360 {lab=m1n}
N 820 1360 820 1420 {lab=m1n}
N 820 1360 860 1360 {lab=m1n}
N 820 1420 450 1420 {lab=m1n}
N 450 1420 450 1300 {lab=m1n}
N 450 1000 450 1300 {lab=m1n}
N 450 1000 530 1000 {lab=m1n}
N 450 1300 530 1300 {lab=m1n}
N 1020 1150 1110 1150 {lab=s1}
N 1110 1150 1270 1150 {lab=s1}
N 1110 1150 1110 1180 {lab=s1}
N 1270 1150 1430 1150 {lab=s1}
N 1430 1050 1430 1150 {lab=s1}
N 1430 1150 1430 1250 {lab=s1}
N 1470 1080 1470 1150 {lab=q1}
N 1470 1150 1470 1220 {lab=q1}
N 1470 1150 1510 1150 {lab=q1}
N 1510 1150 1650 1150 {lab=q1}
N 1510 1150 1510 1300 {lab=q1}
N 1510 1300 1510 1460 {lab=q1}
N 1510 1300 1560 1300 {lab=q1}
N 1510 1460 1150 1460 {lab=q1}
N 1150 1460 1150 1300 {lab=q1}
N 1150 1000 1150 1300 {lab=q1}
N 1150 1000 1230 1000 {lab=q1}
N 1150 1300 1230 1300 {lab=q1}
