v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_amp: ports in out c0..c11 ib vdd vss. Self-biased inverter amplifier with six switched threshold-trim legs a side,
as in "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems", Section 4, Figs. 6 and 7. The input is the line
itself, DC-coupled; it rests at the line's DC level near vdd/2, where the inverter's gain is highest.
Figures: benches/blocks/rx_amp_dc.sp and rx_frontend_tran.sp at tt / ss / ff, unless called scratch (not committed).

N1 pmos_lvt nfin=10, N2 nmos_lvt nfin=7: the main inverter. The 10:7 ratio puts the code-6 threshold at vdd/2 at tt
(+0.9 mV; ss +8.6, ff -2.1 mV). 7 n / 10 p fins rather than 5 / 7: with the wire loads of spice/rx_slice.sp doubled
(wire_scale 2) the eye at the restore output at ss rose from 0.61 to 0.73 UI; 10 / 14 gained 0.04 UI more in a
scratch sweep at 1.4 times the current. Gain at the threshold 26.9 / 22.9 / 25.0 V/V; current at code 6
42 / 32 / 65 uA (at most 96 uA, ff, all legs of a side on).

Trim legs. n leg i (c_i, 1 = on): input nmos_lvt, gate in, from out to xn_i, then the switch nmos_lvt, gate c_i, from
xn_i to vss. p leg j (c(6+j), 0 = on): input pmos_lvt, gate in, from out to xp_j, then the switch pmos_lvt from xp_j
to vdd. The switch sits at the rail, so an off leg puts only its input device's drain on out.
Fins, input/switch: n c0 4/2, c1 3/2, c2 3/2, c3 2/1, c4 2/1, c5 1/1; p c6 1/1, c7 2/1, c8 2/1, c9 3/2, c10 3/2,
c11 4/2. The thermometer turns c0 off first and c11 on last, so the legs switched at the ends of the range are the
largest: this evens the steps (2.7 to 6.9 mV at tt, 3.1 to 7.9 at ss, 2.7 to 7.0 at ff; monotonic; about 3.5 mV
either side of code 6) and gives a range of -32/+27 mV about vdd/2 at tt, -29/+39 at ss, -35/+25 at ff. That covers
the corners and 3 sigma of mismatch: in a scratch run of 30 seeds a corner (15 mV/sqrt(fins) on every device) the
code-6 sigma was 3.2 mV, the worst seed still spanned -29/+22 mV at tt (ss -26/+34, ff -32/+20), every seed stayed
monotonic (smallest step 2.1 mV), and the first code above vdd/2 left at most 5.6 mV. The step is kept well under
10 mV on purpose: each mV between threshold and line level costs about 3 ps of duty-cycle distortion at ss.

N27 nmos_lvt nfin=1, diode at ib: it only draws the bench's reference current (10 uA shared by the data and the
clock-replica rx_amp, about 5 uA each); the amplifier's current is set by its own devices. A mirrored NMOS footer
under the n devices was simulated (scratch, these sizes) and not kept, since it takes the n side of the trim: at 1:4
of the diode the current fell to 17 uA at tt but the n steps to 0.2-1.5 mV, and code 0 stayed 56 to 72 mV above
vdd/2; at 1:12 code 0 was still 7 to 19 mV above vdd/2 (no trim down to the line level at any corner), and doubling
iref moved the threshold by 7 to 26 mV.
lvt throughout: at vdd/2 a 2+2-fin lvt inverter gave 27 V/V and 10 uA; rvt 38 V/V at 3.6 uA (too slow for the
line's edges); slvt 17 V/V at 18.5 uA, and in a scratch sweep no wider eye at ss (0.868 against 0.864 UI for lvt of
a like size). l = 20n. Every net but vdd and vss carries 0.15 fF.} -1200 -2000 0 0 0.3 0.3 {}
C {ipin.sym} -900 -1000 0 0 {name=p1 lab=in}
C {opin.sym} -700 -1000 0 0 {name=p2 lab=out}
C {ipin.sym} -900 -900 0 0 {name=p3 lab=c0}
C {ipin.sym} -800 -900 0 0 {name=p4 lab=c1}
C {ipin.sym} -700 -900 0 0 {name=p5 lab=c2}
C {ipin.sym} -600 -900 0 0 {name=p6 lab=c3}
C {ipin.sym} -500 -900 0 0 {name=p7 lab=c4}
C {ipin.sym} -400 -900 0 0 {name=p8 lab=c5}
C {ipin.sym} -300 -900 0 0 {name=p9 lab=c6}
C {ipin.sym} -200 -900 0 0 {name=p10 lab=c7}
C {ipin.sym} -100 -900 0 0 {name=p11 lab=c8}
C {ipin.sym} 0 -900 0 0 {name=p12 lab=c9}
C {ipin.sym} 100 -900 0 0 {name=p13 lab=c10}
C {ipin.sym} 200 -900 0 0 {name=p14 lab=c11}
C {ipin.sym} -900 -800 0 0 {name=p15 lab=ib}
C {iopin.sym} -700 -800 0 0 {name=p16 lab=vdd}
C {iopin.sym} -500 -800 0 0 {name=p17 lab=vss}
C {pfet.sym} -800 -500 0 0 {name=N1 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} -780 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -500 0 0 {name=l2 lab=in}
C {lab_pin.sym} -780 -470 0 0 {name=l3 lab=out}
C {lab_pin.sym} -780 -500 0 0 {name=l4 lab=vdd}
C {nfet.sym} -800 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} -780 -230 0 0 {name=l5 lab=out}
C {lab_pin.sym} -820 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} -780 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 -200 0 0 {name=l8 lab=vss}
C {pfet.sym} -600 -600 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -620 -600 0 0 {name=l10 lab=c6}
C {lab_pin.sym} -580 -570 0 0 {name=l11 lab=xp0}
C {lab_pin.sym} -580 -600 0 0 {name=l12 lab=vdd}
C {pfet.sym} -600 -450 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 -480 0 0 {name=l13 lab=xp0}
C {lab_pin.sym} -620 -450 0 0 {name=l14 lab=in}
C {lab_pin.sym} -580 -420 0 0 {name=l15 lab=out}
C {lab_pin.sym} -580 -450 0 0 {name=l16 lab=vdd}
C {pfet.sym} -400 -600 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -420 -600 0 0 {name=l18 lab=c7}
C {lab_pin.sym} -380 -570 0 0 {name=l19 lab=xp1}
C {lab_pin.sym} -380 -600 0 0 {name=l20 lab=vdd}
C {pfet.sym} -400 -450 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -480 0 0 {name=l21 lab=xp1}
C {lab_pin.sym} -420 -450 0 0 {name=l22 lab=in}
C {lab_pin.sym} -380 -420 0 0 {name=l23 lab=out}
C {lab_pin.sym} -380 -450 0 0 {name=l24 lab=vdd}
C {pfet.sym} -200 -600 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -180 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -220 -600 0 0 {name=l26 lab=c8}
C {lab_pin.sym} -180 -570 0 0 {name=l27 lab=xp2}
C {lab_pin.sym} -180 -600 0 0 {name=l28 lab=vdd}
C {pfet.sym} -200 -450 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -180 -480 0 0 {name=l29 lab=xp2}
C {lab_pin.sym} -220 -450 0 0 {name=l30 lab=in}
C {lab_pin.sym} -180 -420 0 0 {name=l31 lab=out}
C {lab_pin.sym} -180 -450 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 -600 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l34 lab=c9}
C {lab_pin.sym} 20 -570 0 0 {name=l35 lab=xp3}
C {lab_pin.sym} 20 -600 0 0 {name=l36 lab=vdd}
C {pfet.sym} 0 -450 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -480 0 0 {name=l37 lab=xp3}
C {lab_pin.sym} -20 -450 0 0 {name=l38 lab=in}
C {lab_pin.sym} 20 -420 0 0 {name=l39 lab=out}
C {lab_pin.sym} 20 -450 0 0 {name=l40 lab=vdd}
C {pfet.sym} 200 -600 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -630 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l42 lab=c10}
C {lab_pin.sym} 220 -570 0 0 {name=l43 lab=xp4}
C {lab_pin.sym} 220 -600 0 0 {name=l44 lab=vdd}
C {pfet.sym} 200 -450 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -480 0 0 {name=l45 lab=xp4}
C {lab_pin.sym} 180 -450 0 0 {name=l46 lab=in}
C {lab_pin.sym} 220 -420 0 0 {name=l47 lab=out}
C {lab_pin.sym} 220 -450 0 0 {name=l48 lab=vdd}
C {pfet.sym} 400 -600 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l50 lab=c11}
C {lab_pin.sym} 420 -570 0 0 {name=l51 lab=xp5}
C {lab_pin.sym} 420 -600 0 0 {name=l52 lab=vdd}
C {pfet.sym} 400 -450 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -480 0 0 {name=l53 lab=xp5}
C {lab_pin.sym} 380 -450 0 0 {name=l54 lab=in}
C {lab_pin.sym} 420 -420 0 0 {name=l55 lab=out}
C {lab_pin.sym} 420 -450 0 0 {name=l56 lab=vdd}
C {nfet.sym} -600 -250 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -580 -280 0 0 {name=l57 lab=out}
C {lab_pin.sym} -620 -250 0 0 {name=l58 lab=in}
C {lab_pin.sym} -580 -220 0 0 {name=l59 lab=xn0}
C {lab_pin.sym} -580 -250 0 0 {name=l60 lab=vss}
C {nfet.sym} -600 -100 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -580 -130 0 0 {name=l61 lab=xn0}
C {lab_pin.sym} -620 -100 0 0 {name=l62 lab=c0}
C {lab_pin.sym} -580 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -580 -100 0 0 {name=l64 lab=vss}
C {nfet.sym} -400 -250 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -380 -280 0 0 {name=l65 lab=out}
C {lab_pin.sym} -420 -250 0 0 {name=l66 lab=in}
C {lab_pin.sym} -380 -220 0 0 {name=l67 lab=xn1}
C {lab_pin.sym} -380 -250 0 0 {name=l68 lab=vss}
C {nfet.sym} -400 -100 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -130 0 0 {name=l69 lab=xn1}
C {lab_pin.sym} -420 -100 0 0 {name=l70 lab=c1}
C {lab_pin.sym} -380 -70 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -380 -100 0 0 {name=l72 lab=vss}
C {nfet.sym} -200 -250 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -180 -280 0 0 {name=l73 lab=out}
C {lab_pin.sym} -220 -250 0 0 {name=l74 lab=in}
C {lab_pin.sym} -180 -220 0 0 {name=l75 lab=xn2}
C {lab_pin.sym} -180 -250 0 0 {name=l76 lab=vss}
C {nfet.sym} -200 -100 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -180 -130 0 0 {name=l77 lab=xn2}
C {lab_pin.sym} -220 -100 0 0 {name=l78 lab=c2}
C {lab_pin.sym} -180 -70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l80 lab=vss}
C {nfet.sym} 0 -250 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -280 0 0 {name=l81 lab=out}
C {lab_pin.sym} -20 -250 0 0 {name=l82 lab=in}
C {lab_pin.sym} 20 -220 0 0 {name=l83 lab=xn3}
C {lab_pin.sym} 20 -250 0 0 {name=l84 lab=vss}
C {nfet.sym} 0 -100 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 0 {name=l85 lab=xn3}
C {lab_pin.sym} -20 -100 0 0 {name=l86 lab=c3}
C {lab_pin.sym} 20 -70 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l88 lab=vss}
C {nfet.sym} 200 -250 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -280 0 0 {name=l89 lab=out}
C {lab_pin.sym} 180 -250 0 0 {name=l90 lab=in}
C {lab_pin.sym} 220 -220 0 0 {name=l91 lab=xn4}
C {lab_pin.sym} 220 -250 0 0 {name=l92 lab=vss}
C {nfet.sym} 200 -100 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -130 0 0 {name=l93 lab=xn4}
C {lab_pin.sym} 180 -100 0 0 {name=l94 lab=c4}
C {lab_pin.sym} 220 -70 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l96 lab=vss}
C {nfet.sym} 400 -250 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -280 0 0 {name=l97 lab=out}
C {lab_pin.sym} 380 -250 0 0 {name=l98 lab=in}
C {lab_pin.sym} 420 -220 0 0 {name=l99 lab=xn5}
C {lab_pin.sym} 420 -250 0 0 {name=l100 lab=vss}
C {nfet.sym} 400 -100 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -130 0 0 {name=l101 lab=xn5}
C {lab_pin.sym} 380 -100 0 0 {name=l102 lab=c5}
C {lab_pin.sym} 420 -70 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l104 lab=vss}
C {nfet.sym} -800 100 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -780 70 0 0 {name=l105 lab=ib}
C {lab_pin.sym} -820 100 0 0 {name=l106 lab=ib}
C {lab_pin.sym} -780 130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} -780 100 0 0 {name=l108 lab=vss}
C {capa.sym} -900 300 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -900 270 0 0 {name=l109 lab=in}
C {lab_pin.sym} -900 330 0 0 {name=l110 lab=vss}
C {capa.sym} -780 300 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -780 270 0 0 {name=l111 lab=out}
C {lab_pin.sym} -780 330 0 0 {name=l112 lab=vss}
C {capa.sym} -660 300 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -660 270 0 0 {name=l113 lab=c0}
C {lab_pin.sym} -660 330 0 0 {name=l114 lab=vss}
C {capa.sym} -540 300 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -540 270 0 0 {name=l115 lab=c1}
C {lab_pin.sym} -540 330 0 0 {name=l116 lab=vss}
C {capa.sym} -420 300 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -420 270 0 0 {name=l117 lab=c2}
C {lab_pin.sym} -420 330 0 0 {name=l118 lab=vss}
C {capa.sym} -300 300 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 270 0 0 {name=l119 lab=c3}
C {lab_pin.sym} -300 330 0 0 {name=l120 lab=vss}
C {capa.sym} -180 300 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -180 270 0 0 {name=l121 lab=c4}
C {lab_pin.sym} -180 330 0 0 {name=l122 lab=vss}
C {capa.sym} -60 300 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -60 270 0 0 {name=l123 lab=c5}
C {lab_pin.sym} -60 330 0 0 {name=l124 lab=vss}
C {capa.sym} 60 300 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 60 270 0 0 {name=l125 lab=c6}
C {lab_pin.sym} 60 330 0 0 {name=l126 lab=vss}
C {capa.sym} 180 300 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 180 270 0 0 {name=l127 lab=c7}
C {lab_pin.sym} 180 330 0 0 {name=l128 lab=vss}
C {capa.sym} 300 300 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 270 0 0 {name=l129 lab=c8}
C {lab_pin.sym} 300 330 0 0 {name=l130 lab=vss}
C {capa.sym} 420 300 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 420 270 0 0 {name=l131 lab=c9}
C {lab_pin.sym} 420 330 0 0 {name=l132 lab=vss}
C {capa.sym} 540 300 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 540 270 0 0 {name=l133 lab=c10}
C {lab_pin.sym} 540 330 0 0 {name=l134 lab=vss}
C {capa.sym} 660 300 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 660 270 0 0 {name=l135 lab=c11}
C {lab_pin.sym} 660 330 0 0 {name=l136 lab=vss}
C {capa.sym} -900 450 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -900 420 0 0 {name=l137 lab=ib}
C {lab_pin.sym} -900 480 0 0 {name=l138 lab=vss}
C {capa.sym} -780 450 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -780 420 0 0 {name=l139 lab=xp0}
C {lab_pin.sym} -780 480 0 0 {name=l140 lab=vss}
C {capa.sym} -660 450 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -660 420 0 0 {name=l141 lab=xp1}
C {lab_pin.sym} -660 480 0 0 {name=l142 lab=vss}
C {capa.sym} -540 450 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -540 420 0 0 {name=l143 lab=xp2}
C {lab_pin.sym} -540 480 0 0 {name=l144 lab=vss}
C {capa.sym} -420 450 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -420 420 0 0 {name=l145 lab=xp3}
C {lab_pin.sym} -420 480 0 0 {name=l146 lab=vss}
C {capa.sym} -300 450 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -300 420 0 0 {name=l147 lab=xp4}
C {lab_pin.sym} -300 480 0 0 {name=l148 lab=vss}
C {capa.sym} -180 450 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -180 420 0 0 {name=l149 lab=xp5}
C {lab_pin.sym} -180 480 0 0 {name=l150 lab=vss}
C {capa.sym} -60 450 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -60 420 0 0 {name=l151 lab=xn0}
C {lab_pin.sym} -60 480 0 0 {name=l152 lab=vss}
C {capa.sym} 60 450 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 60 420 0 0 {name=l153 lab=xn1}
C {lab_pin.sym} 60 480 0 0 {name=l154 lab=vss}
C {capa.sym} 180 450 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 180 420 0 0 {name=l155 lab=xn2}
C {lab_pin.sym} 180 480 0 0 {name=l156 lab=vss}
C {capa.sym} 300 450 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 420 0 0 {name=l157 lab=xn3}
C {lab_pin.sym} 300 480 0 0 {name=l158 lab=vss}
C {capa.sym} 420 450 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 420 420 0 0 {name=l159 lab=xn4}
C {lab_pin.sym} 420 480 0 0 {name=l160 lab=vss}
C {capa.sym} 540 450 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 540 420 0 0 {name=l161 lab=xn5}
C {lab_pin.sym} 540 480 0 0 {name=l162 lab=vss}
