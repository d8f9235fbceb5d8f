v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_databuf: ports in d vdd vss. The data bit's matched buffer in rx_slice: restore output in -> d, the two flops' d.
It replaces an rx_clkbuf (whose ck output drove d and a 28.2 fF replica of one clock spine) at about a third of its
supply current, with the same delay from in to d, edge by edge, as that buffer had (and the clock's rx_clkbuf has to ck).
Left to right: the input's load replica NLip/NLin, then four inverters in -> N1 (1 n/1 p fins) -> a1 -> N2 (3/3) -> a2 ->
N3 (7/8) -> a3 -> N4 (27/34) -> dl (non-inverting, as ck follows the clock's input), then dl's load: CL (7.5 fF) and
the gate-only NLop/NLon (13/13), then two of the clock spine's own segments: 40 um of M6 from dl to the port d, two
20 um segments RW1, RW2 (237.2 ohm each, 0.011862 kohm/um, x wire_scale as the clock spine's) with their capacitance
CW1, CW2, CW3 (1.761 / 3.523 / 1.761 fF: half a segment's at each end, x cap_scale x wire_scale). Pull-ups above, pull-downs below.
Why so: chain A of rx_clkbuf (2/2, 5/6, 14/16, 54/64) at a half, every stage in proportion (N2's 2.5 n rounded to 3), so
that its inner nets weigh as the clock buffer's do; N4's pull-up at 34 p (32 at a half) brings d's rising and falling
edges each within 0.45 ps of the buffer before at tt, ss, ff and with every wire doubled (replays of bench lane). No chain B and no cross-coupled
pair: the data needs only the in-phase output, and a second output would switch for nothing.
d's load stands for half of what the buffer before drove: CL for the spine's wire (it scales with cap_scale and
wire_scale, as the spine does, so that the delay follows doubled wires as the clock's does), NLop/NLon (source and drain
on their own rail, as rx_clkload7's clock pins are) for the gates; 7.5 fF and 13/13 set the delay. At a quarter
(1/1, 1/1, 4/4, 12/17, gates alone on d) the delay matched at tt, ss, ff but d's falling edge came 1.2 ps late at ss
with doubled wires (its one-fin stages' nets are mostly the fixed 0.15 fF); with gates alone the half did not follow
doubled wires, with a capacitor alone it followed them twice as much.
NLip/NLin (6/6) give the restore ahead the 14 fins that the clock's restore drives (rx_clkbuf's NA1 2/2 and NB1 5/5).
The 40 um of M6: the group's clock spine delays each column's clock after the load lumped at its root by -2 to +19 ps
(ss, doubled wires; column 0, the far one, the most), and the far column's clock came 20 ps later than the data's
crossings allowed (one bit error, bench lane at ss with doubled wires). The two segments add 4.5 / 6.2 / 3.4 ps at
tt / ss / ff and 12.5 / 16.5 / 9.8 ps with doubled wires: at ss with doubled wires, where the flops' margins were
least (25 ps before the data's next crossing, 42 ps after its last), they leave the far column's and the near
column's least margins equal (about 23 ps each); 30 um (the spine's mean) left the far column 8 ps late.
lvt, l = 20n; 0.15 fF on each of in, a1, a2, a3, dl, dm, d. Sized by scratch replays of bench lane's records (the README).
Figures: blocks/rx_databuf/README.md (bench block_rx_databuf, blocks/rx_databuf/rx_databuf_tb_delay.sp).} -200 300 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1100 0 0 0 {name=p2 lab=d}
C {iopin.sym} -200 220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 260 0 0 {name=p4 lab=vss}
N -200 0 -140 0 {lab=in}
N -140 0 -80 0 {lab=in}
N -80 0 80 0 {lab=in}
C {capa.sym} -140 60 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N -140 0 -140 30 {lab=in}
C {lab_pin.sym} -140 90 0 0 {name=l1 lab=vss}
C {pfet.sym} -60 -50 0 0 {name=NLip model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -40 -80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -40 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -40 -20 0 1 {name=l4 lab=vdd}
C {nfet.sym} -60 50 0 0 {name=NLin model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -40 20 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -40 80 0 1 {name=l7 lab=vss}
N -80 -50 -80 0 {lab=in}
N -80 0 -80 50 {lab=in}
C {pfet.sym} 100 -50 0 0 {name=N1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 -80 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l9 lab=vdd}
C {nfet.sym} 100 50 0 0 {name=N1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 50 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l11 lab=vss}
N 80 -50 80 0 {lab=in}
N 80 0 80 50 {lab=in}
N 120 -20 120 0 {lab=a1}
N 120 0 120 20 {lab=a1}
N 120 0 200 0 {lab=a1}
N 200 0 280 0 {lab=a1}
C {capa.sym} 200 60 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 200 0 200 30 {lab=a1}
C {lab_pin.sym} 200 90 0 0 {name=l12 lab=vss}
C {pfet.sym} 300 -50 0 0 {name=N2p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -80 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l14 lab=vdd}
C {nfet.sym} 300 50 0 0 {name=N2n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l16 lab=vss}
N 280 -50 280 0 {lab=a1}
N 280 0 280 50 {lab=a1}
N 320 -20 320 0 {lab=a2}
N 320 0 320 20 {lab=a2}
N 320 0 400 0 {lab=a2}
N 400 0 480 0 {lab=a2}
C {capa.sym} 400 60 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 400 0 400 30 {lab=a2}
C {lab_pin.sym} 400 90 0 0 {name=l17 lab=vss}
C {pfet.sym} 500 -50 0 0 {name=N3p model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 -80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -50 0 1 {name=l19 lab=vdd}
C {nfet.sym} 500 50 0 0 {name=N3n model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 520 50 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l21 lab=vss}
N 480 -50 480 0 {lab=a2}
N 480 0 480 50 {lab=a2}
N 520 -20 520 0 {lab=a3}
N 520 0 520 20 {lab=a3}
N 520 0 600 0 {lab=a3}
N 600 0 680 0 {lab=a3}
C {capa.sym} 600 60 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 600 0 600 30 {lab=a3}
C {lab_pin.sym} 600 90 0 0 {name=l22 lab=vss}
C {pfet.sym} 700 -50 0 0 {name=N4p model=pmos_lvt l=20n nfin=34}
C {lab_pin.sym} 720 -80 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -50 0 1 {name=l24 lab=vdd}
C {nfet.sym} 700 50 0 0 {name=N4n model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 720 50 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 720 80 0 1 {name=l26 lab=vss}
N 680 -50 680 0 {lab=a3}
N 680 0 680 50 {lab=a3}
N 720 -20 720 0 {lab=dl}
N 720 0 720 20 {lab=dl}
N 720 0 820 0 {lab=dl}
N 820 0 940 0 {lab=dl}
C {capa.sym} 820 60 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 880 60 0 0 {name=CL value="\{7.5f*cap_scale*wire_scale\}" m=1}
N 880 0 880 30 {lab=dl}
C {lab_pin.sym} 880 90 0 0 {name=l40 lab=vss}
N 820 0 820 30 {lab=dl}
C {lab_pin.sym} 820 90 0 0 {name=l27 lab=vss}
C {pfet.sym} 960 -50 0 0 {name=NLop model=pmos_lvt l=20n nfin=13}
C {lab_pin.sym} 980 -80 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 980 -50 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -20 0 1 {name=l30 lab=vdd}
C {nfet.sym} 960 50 0 0 {name=NLon model=nmos_lvt l=20n nfin=13}
C {lab_pin.sym} 980 20 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 980 50 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 980 80 0 1 {name=l33 lab=vss}
N 940 -50 940 0 {lab=dl}
N 940 0 940 50 {lab=dl}
C {lab_pin.sym} 940 0 0 1 {name=l41 lab=dl}
C {res.sym} 1000 100 0 0 {name=RW1 value="\{237.2*wire_scale\}" m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l42 lab=dl}
C {lab_pin.sym} 1000 130 0 1 {name=l43 lab=dm}
C {res.sym} 1060 100 0 0 {name=RW2 value="\{237.2*wire_scale\}" m=1}
C {lab_pin.sym} 1060 70 0 1 {name=l44 lab=dm}
C {lab_pin.sym} 1060 130 0 1 {name=l45 lab=d}
C {capa.sym} 1000 220 0 0 {name=CW1 value="\{1.761f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 190 0 1 {name=l46 lab=dl}
C {lab_pin.sym} 1000 250 0 1 {name=l47 lab=vss}
C {capa.sym} 1060 220 0 0 {name=CW2 value="\{3.523f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1060 190 0 1 {name=l48 lab=dm}
C {lab_pin.sym} 1060 250 0 1 {name=l49 lab=vss}
C {capa.sym} 1120 220 0 0 {name=CW3 value="\{1.761f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1120 190 0 1 {name=l50 lab=d}
C {lab_pin.sym} 1120 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l52 lab=d}
C {capa.sym} 1160 220 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1160 190 0 1 {name=l53 lab=dm}
C {lab_pin.sym} 1160 250 0 1 {name=l54 lab=vss}
C {capa.sym} 1220 220 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1220 190 0 1 {name=l55 lab=d}
C {lab_pin.sym} 1220 250 0 1 {name=l56 lab=vss}
