v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_amp: ports in out c0..c11 ib vref vdd vss. vref, the group's forwarded reference (spice/rx_vref.sp), reaches this
cut as a port with its 0.15 fF and no device: the bias below sets the threshold from the cell's own supply, as before the
reference was placed. Five cuts whose loops took vref were drawn and simulated and none is kept (the notes, "The
forwarded reference": the first spread the threshold over mismatch seeds, the second to fourth set the rails and lost
the front end or the headroom at ss, the fifth, on an analog leg pair, met the DC aim but not the lane at ff).
Inverter amplifier with six switched threshold-trim legs a side,
as in "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems", Section 4, Figs. 6 and 7, on local rails vdda and
vssa fed through a header and a footer whose gates a bias generator sets from the current into ib. The input is the
line itself, DC-coupled; it rests at the line's DC level near vdd/2, where the inverter's gain is highest.
Drawing: top to bottom vdd, the header N43 with R1 beside it, the vdda rail, the p devices (the main N1 at the left,
beside it the six p legs c6..c11, each a column: its code switch at vdda, its input device below it towards out), out,
the n devices (the main N2, the six n legs c0..c5: input device at out, its code switch below it at vssa), the vssa
rail, the footer N44 with R2, vss. in enters at the left and reaches every input gate; out runs through all the drains
to the right edge; the code ports sit at the top (p) and bottom (n) edges, each bit's label at its switch's gate.
Below, left to right, the bias generator: the replica inverter N31..N36, the ib diode N27 with its cascode N28 (the ib
port at the left edge), the mirror N29 with its cascode N30, the copy N37 with R3 and its input device N38, the
complement N39, N40 into N41, N42; vgn is wired up to the footer's gate, vgp up the left side to the header's gate.
Figures: transistors (the schematic netlists, 0.15 fF a net), signoff sim of bench block_rx_amp
(blocks/rx_amp/rx_amp_tb_dc.sp, each code's threshold with the input tied to the output) on the cells of commit ae643b9
at tt / ss / ff where not said otherwise; the trim from bench rx_trim and the front end from block_rx_frontend, on the
same cells (scratch runs; the receiver front end's notes hold their tables).

N1 pmos_lvt nfin=17, N2 nmos_lvt nfin=12: the main inverter. The 17:12 ratio puts the code-6 threshold at vdd/2 at tt
(+1.6 mV; ss +9.4, ff -0.7 mV). Its size scales the earlier self-biased 14 p / 10 n (kept by block_rx_sizes at ss for
its eye with doubled wires) by 1.2: at 14 / 10 behind the header and footer the current at ss stopped at 40 uA in the p
half, below the self-biased inverter's 45.6 uA. Gain at the code-6 threshold 29.1 / 23.9 / 29.5 V/V.
Current (the cell's whole current from vdd: inverter, legs and bias generator; iref, from the bench's own source, not
counted) at the code-6 threshold: 61.5 / 57.5 / 64.4 uA, -6.5 % / +4.7 % against tt (the earlier self-biased cut, the
deck's alternative alt_self: 59.8 / 45.6 / 91.7 uA); at codes 0 and 12 75.0 and 73.4 / 71.0 and 70.0 / 73.5 and 72.4
uA. With iref at 5 or 20 uA for 10 the code-6 current is 35.2 or 80.2 / 34.2 or 60.1 / 46.5 or 115.4 uA (at ss the
loop runs out of headroom at 20, at ff the resistors alone carry more than 5 asks), the threshold within 2.4 mV. Mean
current under PRBS7 at tt: 44.2 uA (block_rx_frontend at tt, scratch run), 3.9 fJ a bit at 8 Gb/s and 0.7 V.

Trim legs. n leg i (c_i, 1 = on): input nmos_lvt, gate in, from out to its node, then the switch nmos_lvt, gate c_i,
to vssa. p leg j (c(6+j), 0 = on): input pmos_lvt, gate in, from out to its node, then the switch pmos_lvt to vdda.
The switch sits at the rail, so an off leg puts only its input device's drain on out.
Fins, input/switch: n c0 5/2, c1 4/2, c2 4/2, c3 2/1, c4 2/1, c5 1/1; p c6 1/1, c7 2/1, c8 2/1, c9 4/2, c10 5/2,
c11 6/3: the earlier cut's legs scaled with the main inverter. The thermometer turns c0 off first and c11 on last, so
the legs switched at the ends of the range are the largest: this evens the steps (1.5 to 4.8 mV at tt, 1.8 to 5.9 at
ss, 1.3 to 4.1 at ff; monotonic; 1.3 to 2.4 mV either side of code 6) and gives a range of -19.3 / +20.5 mV about vdd/2
at tt, -16.3 / +32.2 at ss, -18.5 / +16.0 at ff. With 15 mV/sqrt(fins) on every transistor, bench rx_trim (30 seeds a
corner) trims every seed to vmid: after the trim -4.3 to -0.0 / -6.2 to +0.4 / -3.9 to +0.2 mV, where its row asks +-15.
The step is kept well under 10 mV on purpose: a threshold off the line's level moves the rising and falling
crossings apart (duty-cycle distortion) by that offset over the line's slope at rxpad.

Header N43 pmos_lvt nfin=51 (gate vgp, vdd to vdda) in parallel with R1 1.7 kohm; footer N44 nmos_lvt nfin=36 (gate
vgn, vssa to vss) in parallel with R2 1.7 kohm. Neither is a current source: a saturated device in series with one
side fixes that side's current, and that side's legs then do nothing (block_rx_amp's alternative alt_f4, a mirrored
footer under the earlier cut's n devices: n steps 0.21 to 0.33 mV at tt). 51 = 17 x 3 and 36 = 12 x 3 fins: three fins
for each fin of the inverter's p and n side, as the copy has 3 header fins to its 1-fin input device, so the header
and R1 are 17 copies of the copy's; at ss, where the loop turns them on, the header and the footer drop 12 and 13 mV
(scratch operating points). The resistors carry about half of the current at ff (R1 29 of 58 uA), where the loop
nearly turns the transistors off: a transistor alone there sits near its threshold and its drop follows a gate error
one for one, which spread the code-6 threshold over 30 mismatch seeds by 29 mV at ff (scratch operating points of
copies), 5.0 mV with the resistors. 1.7 kohm is R3 / 17.
C28, C29 1 pF on vdda and vssa: the rails follow the data's current through the header and the footer; with 200 fF
each the restore output's eye at ss was 0.682 UI, with 1 pF 0.694 UI (block_rx_frontend at ss, scratch runs).
C30, C32 50 fF from vgp and vgn to vss: the two gates' decoupling; to vss, since a capacitor to vdd started charged
by vdd's step under uic.

Bias generator (lvt, all 1 fin but where said). N27 nmos nfin=4, the ib diode, with its cascode N28 nmos nfin=4 (gate
vr): it takes this cell's share of iref (about 5 of the bench's 10 uA). N29 nmos nfin=3 with its cascode N30 nmos
nfin=3 (gate vr) mirrors 3/4 of it, 3.75 uA, out of vgp. The mirror is cascoded because its drain is vgp, which moves
from 0.15 to 0.47 V over the corners: a plain mirror's current moved by -9 / +7 % at ss / ff (scratch operating
points, at 14 p / 10 n). The copy of the p half at 1/17: N37 pmos nfin=3 (gate vgp) in parallel with R3 28.9 kohm
from vdd to its node, then its input device N38 pmos (gate vr) into vgp; vgp settles where the copy carries the
mirror's 3.75 uA, so the header lets the main p half carry 17 times that at the same point of its curve. The replica
inverter N31..N33 pmos in series over N34..N36 nmos in series, its output vr tied to its gates: vr is its threshold,
which drifts over the corners with the main inverter's (+6.5 / -4.5 mV from tt to ss / ff, against +7.6 / -3.0 for a
14 p / 10 n inverter, scratch operating points); it draws 1.5 uA. With vdd/2 from a divider on the copy's gate in
place of vr the current at the code-6 threshold was 13 % lower at ss (at 14 p / 10 n). The complement N39, N40 pmos in
series (gate vgp) into N41, N42 nmos in series as a diode gives vgn, the footer's gate (1.0 uA): as the loop weakens
the header it weakens the footer too, so the threshold stays near vdd/2 and both sides' trims keep working.
lvt throughout, like the earlier cut (block_rx_amp's 2+2-fin alternatives at tt: 27.1 V/V at 10.0 uA for lvt, 38.6 at
3.5 uA for rvt, 17.0 at 19.5 uA for slvt). l = 20n. Every net but vdd and vss carries at least 0.15 fF.
Its notes, its benches and why it is sized so: blocks/rx_amp/README.md.} -960 980 0 0 0.3 0.3 {}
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
C {ipin.sym} -1240 840 0 0 {name=p15 lab=ib}
C {ipin.sym} -1240 960 0 0 {name=p18 lab=vref}
C {iopin.sym} 820 -700 0 0 {name=p16 lab=vdd}
C {iopin.sym} 820 200 0 0 {name=p17 lab=vss}
C {pfet.sym} -600 -340 0 0 {name=N1 model=pmos_lvt l=20n nfin=17}
C {lab_pin.sym} -580 -340 0 1 {name=l1 lab=vdd}
C {nfet.sym} -600 -190 0 0 {name=N2 model=nmos_lvt l=20n nfin=12}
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
C {pfet.sym} 200 -340 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -340 0 1 {name=l14 lab=vdd}
C {pfet.sym} 400 -440 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -440 0 0 {name=l15 lab=c10}
C {lab_pin.sym} 420 -440 0 1 {name=l16 lab=vdd}
C {pfet.sym} 400 -340 0 0 {name=N12 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 420 -340 0 1 {name=l17 lab=vdd}
C {pfet.sym} 600 -440 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 580 -440 0 0 {name=l18 lab=c11}
C {lab_pin.sym} 620 -440 0 1 {name=l19 lab=vdd}
C {pfet.sym} 600 -340 0 0 {name=N14 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -340 0 1 {name=l20 lab=vdd}
C {nfet.sym} -400 -190 0 0 {name=N15 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} -380 -190 0 1 {name=l21 lab=vss}
C {nfet.sym} -400 -90 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -420 -90 0 0 {name=l22 lab=c0}
C {lab_pin.sym} -380 -90 0 1 {name=l23 lab=vss}
C {nfet.sym} -200 -190 0 0 {name=N17 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -180 -190 0 1 {name=l24 lab=vss}
C {nfet.sym} -200 -90 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -220 -90 0 0 {name=l25 lab=c1}
C {lab_pin.sym} -180 -90 0 1 {name=l26 lab=vss}
C {nfet.sym} 0 -190 0 0 {name=N19 model=nmos_lvt l=20n nfin=4}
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
N 760 -500 620 -500 {lab=vdda}
N 620 -500 420 -500 {lab=vdda}
N 420 -500 220 -500 {lab=vdda}
N 220 -500 20 -500 {lab=vdda}
N 20 -500 -180 -500 {lab=vdda}
N -180 -500 -380 -500 {lab=vdda}
N -380 -500 -520 -500 {lab=vdda}
N -520 -500 -580 -500 {lab=vdda}
N -580 -500 -580 -370 {lab=vdda}
N -380 -500 -380 -470 {lab=vdda}
N -180 -500 -180 -470 {lab=vdda}
N 20 -500 20 -470 {lab=vdda}
N 220 -500 220 -470 {lab=vdda}
N 420 -500 420 -470 {lab=vdda}
N 620 -500 620 -470 {lab=vdda}
N 760 0 620 0 {lab=vssa}
N 620 0 420 0 {lab=vssa}
N 420 0 220 0 {lab=vssa}
N 220 0 20 0 {lab=vssa}
N 20 0 -180 0 {lab=vssa}
N -180 0 -380 0 {lab=vssa}
N -380 0 -520 0 {lab=vssa}
N -520 0 -580 0 {lab=vssa}
N -580 0 -580 -160 {lab=vssa}
N -380 0 -380 -60 {lab=vssa}
N -180 0 -180 -60 {lab=vssa}
N 20 0 20 -60 {lab=vssa}
N 220 0 220 -60 {lab=vssa}
N 420 0 420 -60 {lab=vssa}
N 620 0 620 -60 {lab=vssa}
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
C {pfet.sym} -600 -600 0 0 {name=N43 model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} -580 -600 0 1 {name=l67 lab=vdd}
C {res.sym} -520 -600 0 0 {name=R1 value="\{1.7k*res_scale\}" m=1}
C {capa.sym} -760 -570 0 0 {name=C30 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} -760 -540 0 1 {name=l68 lab=vss}
C {capa.sym} 760 -470 0 0 {name=C28 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 760 -440 0 1 {name=l69 lab=vss}
C {nfet.sym} -600 100 0 0 {name=N44 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} -580 100 0 1 {name=l70 lab=vss}
C {res.sym} -520 100 0 0 {name=R2 value="\{1.7k*res_scale\}" m=1}
C {capa.sym} 760 30 0 0 {name=C29 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 760 60 0 1 {name=l71 lab=vss}
C {capa.sym} -440 280 0 0 {name=C32 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} -440 310 0 1 {name=l72 lab=vss}
C {pfet.sym} -1120 360 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1100 330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -1100 360 0 1 {name=l74 lab=vdd}
C {pfet.sym} -1120 440 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1100 440 0 1 {name=l75 lab=vdd}
C {pfet.sym} -1120 520 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1100 520 0 1 {name=l76 lab=vdd}
C {nfet.sym} -1120 600 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1100 600 0 1 {name=l77 lab=vss}
C {nfet.sym} -1120 680 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1100 680 0 1 {name=l78 lab=vss}
C {nfet.sym} -1120 760 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1100 760 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -1100 790 0 1 {name=l80 lab=vss}
C {capa.sym} -1040 430 0 0 {name=C33 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1040 460 0 1 {name=l81 lab=vss}
C {capa.sym} -1040 510 0 0 {name=C34 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1040 540 0 1 {name=l82 lab=vss}
C {capa.sym} -1040 670 0 0 {name=C35 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1040 700 0 1 {name=l83 lab=vss}
C {capa.sym} -1040 750 0 0 {name=C36 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1040 780 0 1 {name=l84 lab=vss}
C {capa.sym} -1000 590 0 0 {name=C37 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1000 620 0 1 {name=l85 lab=vss}
C {nfet.sym} -900 560 0 0 {name=N28 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -880 560 0 1 {name=l86 lab=vss}
C {nfet.sym} -900 660 0 0 {name=N27 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -880 660 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -880 690 0 1 {name=l88 lab=vss}
C {capa.sym} -860 640 0 0 {name=C38 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -860 670 0 1 {name=l89 lab=vss}
C {capa.sym} -1000 870 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1000 900 0 1 {name=l54 lab=vss}
C {capa.sym} -1000 990 0 0 {name=C43 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -1000 1020 0 1 {name=l200 lab=vss}
C {nfet.sym} -780 560 0 0 {name=N30 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -760 560 0 1 {name=l90 lab=vss}
C {nfet.sym} -780 660 0 0 {name=N29 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -760 660 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -760 690 0 1 {name=l92 lab=vss}
C {capa.sym} -740 640 0 0 {name=C39 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -740 670 0 1 {name=l93 lab=vss}
C {pfet.sym} -660 440 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -640 440 0 1 {name=l94 lab=vdd}
C {pfet.sym} -620 360 0 1 {name=N37 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -640 360 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} -640 330 0 0 {name=l96 lab=vdd}
C {res.sym} -700 360 0 0 {name=R3 value="\{28.9k*res_scale\}" m=1}
C {lab_pin.sym} -700 330 0 0 {name=l97 lab=vdd}
C {capa.sym} -600 430 0 0 {name=C40 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -600 460 0 1 {name=l99 lab=vss}
C {pfet.sym} -500 360 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 330 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -480 360 0 1 {name=l101 lab=vdd}
C {pfet.sym} -500 440 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 440 0 1 {name=l102 lab=vdd}
C {nfet.sym} -500 520 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 520 0 1 {name=l103 lab=vss}
C {nfet.sym} -500 600 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 600 0 1 {name=l104 lab=vss}
C {lab_pin.sym} -480 630 0 1 {name=l105 lab=vss}
C {capa.sym} -440 430 0 0 {name=C41 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -440 460 0 1 {name=l106 lab=vss}
C {capa.sym} -440 590 0 0 {name=C42 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} -440 620 0 1 {name=l107 lab=vss}
N 820 -700 -520 -700 {lab=vdd}
N -520 -700 -580 -700 {lab=vdd}
N -580 -700 -580 -630 {lab=vdd}
N -580 -570 -580 -500 {lab=vdda}
N -520 -700 -520 -630 {lab=vdd}
N -520 -570 -520 -500 {lab=vdda}
N -760 -600 -680 -600 {lab=vgp}
N -680 -600 -620 -600 {lab=vgp}
N -680 270 -680 -600 {lab=vgp}
N -580 0 -580 70 {lab=vssa}
N -580 130 -580 200 {lab=vss}
N -520 0 -520 70 {lab=vssa}
N -520 130 -520 200 {lab=vss}
N 820 200 -520 200 {lab=vss}
N -520 200 -580 200 {lab=vss}
N -640 100 -620 100 {lab=vgn}
N -640 250 -640 100 {lab=vgn}
N -440 250 -640 250 {lab=vgn}
N -420 250 -440 250 {lab=vgn}
N -420 480 -420 250 {lab=vgn}
N -1100 390 -1100 400 {lab=r1}
N -1100 400 -1100 410 {lab=r1}
N -1100 400 -1040 400 {lab=r1}
N -1100 470 -1100 480 {lab=r2}
N -1100 480 -1100 490 {lab=r2}
N -1100 480 -1040 480 {lab=r2}
N -1100 550 -1100 560 {lab=vr}
N -1100 560 -1100 570 {lab=vr}
N -1100 630 -1100 640 {lab=r3}
N -1100 640 -1100 650 {lab=r3}
N -1100 640 -1040 640 {lab=r3}
N -1100 710 -1100 720 {lab=r4}
N -1100 720 -1100 730 {lab=r4}
N -1100 720 -1040 720 {lab=r4}
N -1160 300 -1160 360 {lab=vr}
N -1160 360 -1160 440 {lab=vr}
N -1160 440 -1160 520 {lab=vr}
N -1160 520 -1160 560 {lab=vr}
N -1160 560 -1160 600 {lab=vr}
N -1160 600 -1160 680 {lab=vr}
N -1160 680 -1160 760 {lab=vr}
N -1160 360 -1140 360 {lab=vr}
N -1160 440 -1140 440 {lab=vr}
N -1160 520 -1140 520 {lab=vr}
N -1160 600 -1140 600 {lab=vr}
N -1160 680 -1140 680 {lab=vr}
N -1160 760 -1140 760 {lab=vr}
N -1160 560 -1100 560 {lab=vr}
N -1100 560 -1000 560 {lab=vr}
N -1000 560 -920 560 {lab=vr}
N -1160 300 -800 300 {lab=vr}
N -800 300 -720 300 {lab=vr}
N -800 300 -800 560 {lab=vr}
N -720 300 -720 440 {lab=vr}
N -720 440 -680 440 {lab=vr}
N -880 590 -880 610 {lab=y0}
N -880 610 -880 630 {lab=y0}
N -880 610 -860 610 {lab=y0}
N -880 530 -880 500 {lab=ib}
N -880 500 -840 500 {lab=ib}
N -840 500 -840 660 {lab=ib}
N -840 660 -840 840 {lab=ib}
N -840 660 -800 660 {lab=ib}
N -840 840 -960 840 {lab=ib}
N -960 840 -1000 840 {lab=ib}
N -1000 840 -1240 840 {lab=ib}
N -960 840 -960 660 {lab=ib}
N -960 660 -920 660 {lab=ib}
N -760 590 -760 610 {lab=y1}
N -760 610 -760 630 {lab=y1}
N -760 610 -740 610 {lab=y1}
N -760 530 -760 470 {lab=vgp}
N -760 470 -640 470 {lab=vgp}
N -640 390 -640 400 {lab=zp}
N -640 400 -640 410 {lab=zp}
N -700 390 -700 400 {lab=zp}
N -700 400 -640 400 {lab=zp}
N -640 400 -600 400 {lab=zp}
N -640 470 -560 470 {lab=vgp}
N -560 470 -560 400 {lab=vgp}
N -560 400 -560 360 {lab=vgp}
N -560 360 -600 360 {lab=vgp}
N -560 360 -560 270 {lab=vgp}
N -560 270 -680 270 {lab=vgp}
N -560 400 -540 400 {lab=vgp}
N -540 360 -540 400 {lab=vgp}
N -540 400 -540 440 {lab=vgp}
N -540 360 -520 360 {lab=vgp}
N -540 440 -520 440 {lab=vgp}
N -480 390 -480 400 {lab=x1}
N -480 400 -480 410 {lab=x1}
N -480 400 -440 400 {lab=x1}
N -480 470 -480 480 {lab=vgn}
N -480 480 -480 490 {lab=vgn}
N -540 480 -480 480 {lab=vgn}
N -480 480 -420 480 {lab=vgn}
N -540 480 -540 520 {lab=vgn}
N -540 520 -540 600 {lab=vgn}
N -540 520 -520 520 {lab=vgn}
N -540 600 -520 600 {lab=vgn}
N -480 550 -480 560 {lab=x2}
N -480 560 -480 570 {lab=x2}
N -480 560 -440 560 {lab=x2}
N -1240 960 -1000 960 {lab=vref}
