v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_amp: ports in out c0..c11 ib vdd vss. Self-biased inverter amplifier with six switched threshold-trim legs a side,
as in "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems", Section 4, Figs. 6 and 7. The input is the line
itself, DC-coupled; it rests at the line's DC level near vdd/2, where the inverter's gain is highest.
Drawing: the main inverter at the left (N1 pull-up above N2 pull-down); beside N1 the six p legs (c6..c11), beside N2
the six n legs (c0..c5), each leg a column with its code switch at the rail and its input device towards out. in
enters at the left and reaches every input gate; out runs through all the drains to the right edge; the code ports
sit at the top (p) and bottom (n) edges, each bit's label at its switch's gate; the ib diode N27 at the left.
Figures: transistors (the schematic netlists, 0.15 fF a net, the wire loads of spice/rx_slice.sp), from signoff sim
of the block benches block_rx_amp (benches/blocks/rx_amp_dc.sp), block_rx_frontend (rx_frontend.sp) and
block_rx_sizes (rx_sizes.sp), and of the sign-off bench rx_trim, at tt / ss / ff where not said otherwise.

N1 pmos_lvt nfin=14, N2 nmos_lvt nfin=10: the main inverter. The 14:10 ratio puts the code-6 threshold at vdd/2 at
tt (block_rx_amp: +0.1 mV; ss +7.7, ff -2.9 mV). Gain at the threshold, code 6, 26.9 / 22.9 / 25.0 V/V; current at
the threshold, code 6, 59.8 / 45.6 / 91.7 uA (at most 81.6 / 61.8 / 124.9 uA, code 12) (block_rx_amp).
Main inverter's size: block_rx_sizes at ss (the alternatives beside the design on one line, four amplifier inputs
more on it than in the slice, each copy at its own code nearest vdd/2), run while 7 n / 10 p was the drawn size and
10 n / 14 p its alternative (the same amplifier circuits on the same line as now): eye at the restore output 0.689
UI for 10 n / 14 p (+0.2 mV off vdd/2 at its code), 0.590 for 7 n / 10 p (-1.9 mV), 0.633 for 5 / 7 (+1.8 mV), at
37.2 / 27.6 / 19.0 uA; with every wire load doubled (--at wire_scale=2) 0.635 / 0.416 / 0.140 UI, and at the flop
input d 0.604 / 0.320 / 0 UI (edges lost). 10 / 14 is kept for that margin at ss with doubled wires, where the
transistor lane's flop-input eye was 0.478 UI at 7 / 10 (bench lane at ss, wire_scale 2, on the floorplan's loads),
at 1.35 times the amplifier's current (about 1 fJ a bit more at tt, estimated from rx_amp's 2.76 fJ of the
slice's 30.2 at 7 / 10).
block_rx_frontend gives the front end's delay, duty-cycle distortion and eyes at these sizes (the receiver front
end's notes).

Trim legs. n leg i (c_i, 1 = on): input nmos_lvt, gate in, from out to its node, then the switch nmos_lvt, gate c_i,
to vss. p leg j (c(6+j), 0 = on): input pmos_lvt, gate in, from out to its node, then the switch pmos_lvt to vdd.
The switch sits at the rail, so an off leg puts only its input device's drain on out.
Fins, input/switch: n c0 4/2, c1 3/2, c2 3/2, c3 2/1, c4 2/1, c5 1/1; p c6 1/1, c7 2/1, c8 2/1, c9 3/2, c10 3/2,
c11 4/2. The thermometer turns c0 off first and c11 on last, so the legs switched at the ends of the range are the
largest: this evens the steps (block_rx_amp: 1.9 to 5.4 mV at tt, 2.2 to 6.2 at ss, 2.0 to 5.5 at ff; monotonic;
about 2 to 3 mV either side of code 6) and gives a range of -25.3 / +20.5 mV about vdd/2 at tt, -21.4 / +31.0 at ss,
-28.6 / +17.6 at ff. That covers the corners and mismatch: bench rx_trim (30 seeds a corner, 15 mV/sqrt(fins) on
every transistor) trims every seed to vmid; its rows rx_trim_offset and rx_pretrim_offset hold its figures (the
README's table names the run). The step is kept well under 10 mV on purpose: a threshold off the line's level moves the
rising and falling crossings apart (duty-cycle distortion) by that offset over the line's slope at rxpad.

N27 nmos_lvt nfin=1, diode at ib: it only draws the bench's reference current (10 uA shared by the data and the
clock-replica rx_amp, about 5 uA each); the amplifier's current is set by its own devices. A mirrored nmos footer
under the n devices (an alternative in block_rx_amp at these sizes) is not kept, since it takes the n side of the
trim: at 1:4 of the diode (block_rx_amp) the current fell to 17.6 / 17.0 / 18.5 uA, but the n steps to 0.10 to
0.68 mV, and code 0 stayed 71.8 / 77.4 / 86.5 mV above vdd/2: no trim down to the line's level at any corner.
lvt throughout: 2+2-fin inverters at their own threshold (alternatives in block_rx_amp, tt) gave 27.1 V/V at
10.0 uA for lvt, 38.6 V/V at 3.5 uA for rvt (a third of the current, so a third of the drive at a like size) and
17.0 V/V at 19.5 uA for slvt (two thirds of the gain at twice the current); no bench compares an slvt amplifier's
eye. l = 20n. Every net but vdd and vss carries 0.15 fF.} -960 260 0 0 0.3 0.3 {}
C {ipin.sym} -960 -280 0 0 {name=p1 lab=in}
C {opin.sym} 820 -250 0 0 {name=p2 lab=out}
C {ipin.sym} -460 100 0 0 {name=p3 lab=c0}
C {ipin.sym} -260 100 0 0 {name=p4 lab=c1}
C {ipin.sym} -60 100 0 0 {name=p5 lab=c2}
C {ipin.sym} 140 100 0 0 {name=p6 lab=c3}
C {ipin.sym} 340 100 0 0 {name=p7 lab=c4}
C {ipin.sym} 540 100 0 0 {name=p8 lab=c5}
C {ipin.sym} -460 -600 0 0 {name=p9 lab=c6}
C {ipin.sym} -260 -600 0 0 {name=p10 lab=c7}
C {ipin.sym} -60 -600 0 0 {name=p11 lab=c8}
C {ipin.sym} 140 -600 0 0 {name=p12 lab=c9}
C {ipin.sym} 340 -600 0 0 {name=p13 lab=c10}
C {ipin.sym} 540 -600 0 0 {name=p14 lab=c11}
C {ipin.sym} -960 -140 0 0 {name=p15 lab=ib}
C {iopin.sym} 820 -500 0 0 {name=p16 lab=vdd}
C {iopin.sym} 820 0 0 0 {name=p17 lab=vss}
C {pfet.sym} -600 -340 0 0 {name=N1 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} -580 -340 0 1 {name=l1 lab=vdd}
C {nfet.sym} -600 -190 0 0 {name=N2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} -580 -190 0 1 {name=l2 lab=vss}
C {pfet.sym} -400 -440 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -420 -440 0 0 {name=l3 lab=c6}
C {lab_pin.sym} -380 -440 0 1 {name=l4 lab=vdd}
C {pfet.sym} -400 -340 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -340 0 1 {name=l5 lab=vdd}
C {pfet.sym} -200 -440 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -220 -440 0 0 {name=l6 lab=c7}
C {lab_pin.sym} -180 -440 0 1 {name=l7 lab=vdd}
C {pfet.sym} -200 -340 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -180 -340 0 1 {name=l8 lab=vdd}
C {pfet.sym} 0 -440 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 -440 0 0 {name=l9 lab=c8}
C {lab_pin.sym} 20 -440 0 1 {name=l10 lab=vdd}
C {pfet.sym} 0 -340 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -340 0 1 {name=l11 lab=vdd}
C {pfet.sym} 200 -440 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -440 0 0 {name=l12 lab=c9}
C {lab_pin.sym} 220 -440 0 1 {name=l13 lab=vdd}
C {pfet.sym} 200 -340 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -340 0 1 {name=l14 lab=vdd}
C {pfet.sym} 400 -440 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -440 0 0 {name=l15 lab=c10}
C {lab_pin.sym} 420 -440 0 1 {name=l16 lab=vdd}
C {pfet.sym} 400 -340 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 -340 0 1 {name=l17 lab=vdd}
C {pfet.sym} 600 -440 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 -440 0 0 {name=l18 lab=c11}
C {lab_pin.sym} 620 -440 0 1 {name=l19 lab=vdd}
C {pfet.sym} 600 -340 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -340 0 1 {name=l20 lab=vdd}
C {nfet.sym} -400 -190 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -380 -190 0 1 {name=l21 lab=vss}
C {nfet.sym} -400 -90 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -420 -90 0 0 {name=l22 lab=c0}
C {lab_pin.sym} -380 -90 0 1 {name=l23 lab=vss}
C {nfet.sym} -200 -190 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -180 -190 0 1 {name=l24 lab=vss}
C {nfet.sym} -200 -90 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -220 -90 0 0 {name=l25 lab=c1}
C {lab_pin.sym} -180 -90 0 1 {name=l26 lab=vss}
C {nfet.sym} 0 -190 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -190 0 1 {name=l27 lab=vss}
C {nfet.sym} 0 -90 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -90 0 0 {name=l28 lab=c2}
C {lab_pin.sym} 20 -90 0 1 {name=l29 lab=vss}
C {nfet.sym} 200 -190 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -190 0 1 {name=l30 lab=vss}
C {nfet.sym} 200 -90 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 -90 0 0 {name=l31 lab=c3}
C {lab_pin.sym} 220 -90 0 1 {name=l32 lab=vss}
C {nfet.sym} 400 -190 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -190 0 1 {name=l33 lab=vss}
C {nfet.sym} 400 -90 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 -90 0 0 {name=l34 lab=c4}
C {lab_pin.sym} 420 -90 0 1 {name=l35 lab=vss}
C {nfet.sym} 600 -190 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -190 0 1 {name=l36 lab=vss}
C {nfet.sym} 600 -90 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 580 -90 0 0 {name=l37 lab=c5}
C {lab_pin.sym} 620 -90 0 1 {name=l38 lab=vss}
C {nfet.sym} -760 -90 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -740 -90 0 1 {name=l39 lab=vss}
C {capa.sym} -800 -250 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -800 -220 0 1 {name=l40 lab=vss}
C {capa.sym} 740 -220 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 740 -190 0 1 {name=l41 lab=vss}
C {capa.sym} -420 130 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -420 160 0 1 {name=l42 lab=vss}
C {capa.sym} -220 130 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -220 160 0 1 {name=l43 lab=vss}
C {capa.sym} -20 130 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -20 160 0 1 {name=l44 lab=vss}
C {capa.sym} 180 130 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 180 160 0 1 {name=l45 lab=vss}
C {capa.sym} 380 130 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 380 160 0 1 {name=l46 lab=vss}
C {capa.sym} 580 130 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 580 160 0 1 {name=l47 lab=vss}
C {capa.sym} -420 -570 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -420 -540 0 1 {name=l48 lab=vss}
C {capa.sym} -220 -570 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -220 -540 0 1 {name=l49 lab=vss}
C {capa.sym} -20 -570 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -20 -540 0 1 {name=l50 lab=vss}
C {capa.sym} 180 -570 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 180 -540 0 1 {name=l51 lab=vss}
C {capa.sym} 380 -570 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 380 -540 0 1 {name=l52 lab=vss}
C {capa.sym} 580 -570 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 580 -540 0 1 {name=l53 lab=vss}
C {capa.sym} -880 -110 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -880 -80 0 1 {name=l54 lab=vss}
C {capa.sym} -340 -360 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -340 -330 0 1 {name=l55 lab=vss}
C {capa.sym} -140 -360 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -140 -330 0 1 {name=l56 lab=vss}
C {capa.sym} 60 -360 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 60 -330 0 1 {name=l57 lab=vss}
C {capa.sym} 260 -360 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 260 -330 0 1 {name=l58 lab=vss}
C {capa.sym} 460 -360 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 460 -330 0 1 {name=l59 lab=vss}
C {capa.sym} 660 -360 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 660 -330 0 1 {name=l60 lab=vss}
C {capa.sym} -340 -110 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -340 -80 0 1 {name=l61 lab=vss}
C {capa.sym} -140 -110 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -140 -80 0 1 {name=l62 lab=vss}
C {capa.sym} 60 -110 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 60 -80 0 1 {name=l63 lab=vss}
C {capa.sym} 260 -110 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 260 -80 0 1 {name=l64 lab=vss}
C {capa.sym} 460 -110 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 460 -80 0 1 {name=l65 lab=vss}
C {capa.sym} 660 -110 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 660 -80 0 1 {name=l66 lab=vss}
N -960 -280 -800 -280 {lab=in}
N -800 -280 -640 -280 {lab=in}
N -640 -280 -640 -340 {lab=in}
N -640 -340 -620 -340 {lab=in}
N -640 -280 -640 -190 {lab=in}
N -640 -190 -620 -190 {lab=in}
N -640 -280 -440 -280 {lab=in}
N -440 -280 -240 -280 {lab=in}
N -240 -280 -40 -280 {lab=in}
N -40 -280 160 -280 {lab=in}
N 160 -280 360 -280 {lab=in}
N 360 -280 560 -280 {lab=in}
N -440 -280 -440 -340 {lab=in}
N -440 -340 -420 -340 {lab=in}
N -440 -280 -440 -190 {lab=in}
N -440 -190 -420 -190 {lab=in}
N -240 -280 -240 -340 {lab=in}
N -240 -340 -220 -340 {lab=in}
N -240 -280 -240 -190 {lab=in}
N -240 -190 -220 -190 {lab=in}
N -40 -280 -40 -340 {lab=in}
N -40 -340 -20 -340 {lab=in}
N -40 -280 -40 -190 {lab=in}
N -40 -190 -20 -190 {lab=in}
N 160 -280 160 -340 {lab=in}
N 160 -340 180 -340 {lab=in}
N 160 -280 160 -190 {lab=in}
N 160 -190 180 -190 {lab=in}
N 360 -280 360 -340 {lab=in}
N 360 -340 380 -340 {lab=in}
N 360 -280 360 -190 {lab=in}
N 360 -190 380 -190 {lab=in}
N 560 -280 560 -340 {lab=in}
N 560 -340 580 -340 {lab=in}
N 560 -280 560 -190 {lab=in}
N 560 -190 580 -190 {lab=in}
N -580 -310 -580 -250 {lab=out}
N -580 -250 -580 -220 {lab=out}
N -380 -310 -380 -250 {lab=out}
N -380 -250 -380 -220 {lab=out}
N -180 -310 -180 -250 {lab=out}
N -180 -250 -180 -220 {lab=out}
N 20 -310 20 -250 {lab=out}
N 20 -250 20 -220 {lab=out}
N 220 -310 220 -250 {lab=out}
N 220 -250 220 -220 {lab=out}
N 420 -310 420 -250 {lab=out}
N 420 -250 420 -220 {lab=out}
N 620 -310 620 -250 {lab=out}
N 620 -250 620 -220 {lab=out}
N -580 -250 -380 -250 {lab=out}
N -380 -250 -180 -250 {lab=out}
N -180 -250 20 -250 {lab=out}
N 20 -250 220 -250 {lab=out}
N 220 -250 420 -250 {lab=out}
N 420 -250 620 -250 {lab=out}
N 620 -250 740 -250 {lab=out}
N 740 -250 820 -250 {lab=out}
N -380 -410 -380 -390 {lab=xp0}
N -380 -390 -380 -370 {lab=xp0}
N -380 -390 -340 -390 {lab=xp0}
N -180 -410 -180 -390 {lab=xp1}
N -180 -390 -180 -370 {lab=xp1}
N -180 -390 -140 -390 {lab=xp1}
N 20 -410 20 -390 {lab=xp2}
N 20 -390 20 -370 {lab=xp2}
N 20 -390 60 -390 {lab=xp2}
N 220 -410 220 -390 {lab=xp3}
N 220 -390 220 -370 {lab=xp3}
N 220 -390 260 -390 {lab=xp3}
N 420 -410 420 -390 {lab=xp4}
N 420 -390 420 -370 {lab=xp4}
N 420 -390 460 -390 {lab=xp4}
N 620 -410 620 -390 {lab=xp5}
N 620 -390 620 -370 {lab=xp5}
N 620 -390 660 -390 {lab=xp5}
N -380 -160 -380 -140 {lab=xn0}
N -380 -140 -380 -120 {lab=xn0}
N -380 -140 -340 -140 {lab=xn0}
N -180 -160 -180 -140 {lab=xn1}
N -180 -140 -180 -120 {lab=xn1}
N -180 -140 -140 -140 {lab=xn1}
N 20 -160 20 -140 {lab=xn2}
N 20 -140 20 -120 {lab=xn2}
N 20 -140 60 -140 {lab=xn2}
N 220 -160 220 -140 {lab=xn3}
N 220 -140 220 -120 {lab=xn3}
N 220 -140 260 -140 {lab=xn3}
N 420 -160 420 -140 {lab=xn4}
N 420 -140 420 -120 {lab=xn4}
N 420 -140 460 -140 {lab=xn4}
N 620 -160 620 -140 {lab=xn5}
N 620 -140 620 -120 {lab=xn5}
N 620 -140 660 -140 {lab=xn5}
N 820 -500 620 -500 {lab=vdd}
N 620 -500 420 -500 {lab=vdd}
N 420 -500 220 -500 {lab=vdd}
N 220 -500 20 -500 {lab=vdd}
N 20 -500 -180 -500 {lab=vdd}
N -180 -500 -380 -500 {lab=vdd}
N -380 -500 -580 -500 {lab=vdd}
N -580 -500 -580 -370 {lab=vdd}
N -380 -500 -380 -470 {lab=vdd}
N -180 -500 -180 -470 {lab=vdd}
N 20 -500 20 -470 {lab=vdd}
N 220 -500 220 -470 {lab=vdd}
N 420 -500 420 -470 {lab=vdd}
N 620 -500 620 -470 {lab=vdd}
N 820 0 620 0 {lab=vss}
N 620 0 420 0 {lab=vss}
N 420 0 220 0 {lab=vss}
N 220 0 20 0 {lab=vss}
N 20 0 -180 0 {lab=vss}
N -180 0 -380 0 {lab=vss}
N -380 0 -580 0 {lab=vss}
N -580 0 -740 0 {lab=vss}
N -580 0 -580 -160 {lab=vss}
N -740 0 -740 -60 {lab=vss}
N -380 0 -380 -60 {lab=vss}
N -180 0 -180 -60 {lab=vss}
N 20 0 20 -60 {lab=vss}
N 220 0 220 -60 {lab=vss}
N 420 0 420 -60 {lab=vss}
N 620 0 620 -60 {lab=vss}
N -960 -140 -880 -140 {lab=ib}
N -880 -140 -800 -140 {lab=ib}
N -800 -140 -740 -140 {lab=ib}
N -740 -140 -740 -120 {lab=ib}
N -800 -140 -800 -90 {lab=ib}
N -800 -90 -780 -90 {lab=ib}
N -460 100 -420 100 {lab=c0}
N -260 100 -220 100 {lab=c1}
N -60 100 -20 100 {lab=c2}
N 140 100 180 100 {lab=c3}
N 340 100 380 100 {lab=c4}
N 540 100 580 100 {lab=c5}
N -460 -600 -420 -600 {lab=c6}
N -260 -600 -220 -600 {lab=c7}
N -60 -600 -20 -600 {lab=c8}
N 140 -600 180 -600 {lab=c9}
N 340 -600 380 -600 {lab=c10}
N 540 -600 580 -600 {lab=c11}
