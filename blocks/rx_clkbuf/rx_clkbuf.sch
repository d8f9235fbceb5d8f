v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf: ports in ck ckb vdd vss (no added port). Matched buffers: ck (in phase with in) and ckb (its complement),
with equal delay, for the clock load of eight bits: 8 rx_saff on each (6 fins each: tail 4, precharge 1 + 1), the
divider's clocked devices (4 fins on each of ck and ckb) and the spine's wire.
Top row, chain A: in -> NA1 (2 n/2 p fins) -> a1 -> NA2 (5/6) -> a2 -> NA3 (14/16) -> a3 -> NA4 (54/64) -> ck, four
inversions, a taper of about 3 a stage. Bottom row, chain B: in -> NB1 (5/5) -> b1 -> transmission gate NTp/NTn (4/4,
gates on vss and vdd: always on) -> b2 -> NB3 (14/16) -> b3 -> NB4 (54/64) -> ckb: three inversions, the gate standing
in for the missing one's delay; NB1 is larger than NA1 because it drives the gate and NB3 through it. Between the rows,
NX1 and NX2 (1/1 inverters, a2 -> b2 and b2 -> a2) cross-couple the chains' second nodes so that a2 and b2 cross
together whatever the corner does to the gate.
The data's matched buffer in rx_slice is rx_databuf (blocks/rx_databuf), this cell's chain A at a half with 7.5 fF
and gate-only devices on d; it was first this cell, its ck output on d with a replica of the spine's wire.
lvt, l = 20n. Sizes are the first cut's, checked, not swept.
Figures at tt/ss/ff from bench block_rx_clkbuf (blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp through signoff sim; transistors, the
leaves' schematic netlists): in driven by rx_restore (itself fed by a kit INVx1), ck and ckb loaded as in
halswing_slice (the real bit's two rx_saff, rx_clkload7's seven bits, rx_div2, the spine's 28.2 fF), at vdd/2:
in to ck rising 26.5/36.6/20.7 ps, falling 28.7/39.6/22.4 ps; in to ckb falling 26.8/36.6/21.1 ps, rising
29.3/40.8/22.8 ps. Skew ckb fall - ck rise 0.37/0.02/0.44 ps, ckb rise - ck fall 0.63/1.17/0.39 ps.
Edges under the load (10-90 %, worst): ck rise 13.4/21.6/9.1 ps, fall 12.6/19.2/8.9 ps; ckb rise 13.6/21.9/9.3 ps,
fall 12.8/19.4/9.0 ps (in, from the restore: 10.0/15.5/7.2 and 11.5/17.2/8.5 ps). Duty of ck 52.1/53.2/51.5 %
against in's 51.2/52.0/50.9 %: the buffer adds its falling less its rising delay (2.2/3.0/1.7 ps).
The data's rx_databuf in the same bench: dr to d 26.6/36.6/20.8 ps rising, 28.1/39.1/21.8 ps falling,
0.32/0.38/0.29 ps less than the clock's (0.32/0.35/0.32 with this cell and 30.0 fF there). Supply current of the clock's buffer at 4 GHz 261/264/262 uA.
Every internal net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/rx_clkbuf/README.md.} -200 520 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1200 -250 0 0 {name=p2 lab=ck}
C {opin.sym} 1200 250 0 0 {name=p3 lab=ckb}
C {iopin.sym} -200 420 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 460 0 0 {name=p5 lab=vss}
N -200 0 -100 0 {lab=in}
N -100 0 0 0 {lab=in}
N 0 0 0 -250 {lab=in}
N 0 -250 80 -250 {lab=in}
N 0 0 0 250 {lab=in}
N 0 250 80 250 {lab=in}
C {capa.sym} -100 60 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N -100 0 -100 30 {lab=in}
C {lab_pin.sym} -100 90 0 0 {name=l1 lab=vss}
N 120 -360 370 -360 {lab=vdd}
N 370 -360 720 -360 {lab=vdd}
N 720 -360 970 -360 {lab=vdd}
N 120 -360 120 -330 {lab=vdd}
N 370 -360 370 -330 {lab=vdd}
N 720 -360 720 -330 {lab=vdd}
N 970 -360 970 -330 {lab=vdd}
C {lab_pin.sym} 120 -360 0 0 {name=l2 lab=vdd}
C {pfet.sym} 100 -300 0 0 {name=NA1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=vdd}
C {nfet.sym} 100 -200 0 0 {name=NA1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 -170 0 1 {name=l5 lab=vss}
N 80 -300 80 -250 {lab=in}
N 80 -250 80 -200 {lab=in}
N 120 -270 120 -250 {lab=a1}
N 120 -250 120 -230 {lab=a1}
N 120 -250 220 -250 {lab=a1}
N 220 -250 330 -250 {lab=a1}
C {capa.sym} 220 -190 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 220 -250 220 -220 {lab=a1}
C {lab_pin.sym} 220 -160 0 0 {name=l6 lab=vss}
C {pfet.sym} 350 -300 0 0 {name=NA2p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 370 -300 0 1 {name=l7 lab=vdd}
C {nfet.sym} 350 -200 0 0 {name=NA2n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 370 -200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 370 -170 0 1 {name=l9 lab=vss}
N 330 -300 330 -250 {lab=a1}
N 330 -250 330 -200 {lab=a1}
N 370 -270 370 -250 {lab=a2}
N 370 -250 370 -230 {lab=a2}
N 370 -250 420 -250 {lab=a2}
N 420 -250 580 -250 {lab=a2}
N 580 -250 650 -250 {lab=a2}
N 650 -250 680 -250 {lab=a2}
C {capa.sym} 580 -190 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 580 -250 580 -220 {lab=a2}
C {lab_pin.sym} 580 -160 0 0 {name=l10 lab=vss}
C {pfet.sym} 700 -300 0 0 {name=NA3p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 720 -300 0 1 {name=l11 lab=vdd}
C {nfet.sym} 700 -200 0 0 {name=NA3n model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 720 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 720 -170 0 1 {name=l13 lab=vss}
N 680 -300 680 -250 {lab=a2}
N 680 -250 680 -200 {lab=a2}
N 720 -270 720 -250 {lab=a3}
N 720 -250 720 -230 {lab=a3}
N 720 -250 820 -250 {lab=a3}
N 820 -250 930 -250 {lab=a3}
C {capa.sym} 820 -190 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 820 -250 820 -220 {lab=a3}
C {lab_pin.sym} 820 -160 0 0 {name=l14 lab=vss}
C {pfet.sym} 950 -300 0 0 {name=NA4p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 970 -300 0 1 {name=l15 lab=vdd}
C {nfet.sym} 950 -200 0 0 {name=NA4n model=nmos_lvt l=20n nfin=54}
C {lab_pin.sym} 970 -200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 970 -170 0 1 {name=l17 lab=vss}
N 930 -300 930 -250 {lab=a3}
N 930 -250 930 -200 {lab=a3}
N 970 -270 970 -250 {lab=ck}
N 970 -250 970 -230 {lab=ck}
N 970 -250 1070 -250 {lab=ck}
N 1070 -250 1200 -250 {lab=ck}
C {capa.sym} 1070 -190 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 1070 -250 1070 -220 {lab=ck}
C {lab_pin.sym} 1070 -160 0 0 {name=l18 lab=vss}
C {pfet.sym} 460 -60 0 0 {name=NX1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 480 -60 0 1 {name=l20 lab=vdd}
C {nfet.sym} 460 40 0 0 {name=NX1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 40 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 480 70 0 1 {name=l22 lab=vss}
C {pfet.sym} 600 -60 0 0 {name=NX2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l24 lab=vdd}
C {nfet.sym} 600 40 0 0 {name=NX2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 40 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=l26 lab=vss}
N 420 -250 420 -10 {lab=a2}
N 420 -10 440 -10 {lab=a2}
N 440 -60 440 -10 {lab=a2}
N 440 -10 440 40 {lab=a2}
N 480 -30 480 -10 {lab=b2}
N 480 -10 480 10 {lab=b2}
N 480 -10 540 -10 {lab=b2}
N 540 -10 580 -10 {lab=b2}
N 540 -10 540 250 {lab=b2}
N 580 -60 580 -10 {lab=b2}
N 580 -10 580 40 {lab=b2}
N 620 -30 620 -10 {lab=a2}
N 620 -10 620 10 {lab=a2}
N 620 -10 650 -10 {lab=a2}
N 650 -10 650 -250 {lab=a2}
C {pfet.sym} 100 200 0 0 {name=NB1p model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 120 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 100 300 0 0 {name=NB1n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 120 300 0 1 {name=l29 lab=vss}
N 80 200 80 250 {lab=in}
N 80 250 80 300 {lab=in}
N 120 230 120 250 {lab=b1}
N 120 250 120 270 {lab=b1}
N 120 250 220 250 {lab=b1}
N 220 250 320 250 {lab=b1}
C {capa.sym} 220 310 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 220 250 220 280 {lab=b1}
C {lab_pin.sym} 220 340 0 0 {name=l30 lab=vss}
C {pfet.sym} 350 190 1 0 {name=NTp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 350 170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 350 210 0 1 {name=l32 lab=vdd}
C {nfet.sym} 350 310 3 0 {name=NTn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 350 330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 350 290 0 1 {name=l34 lab=vss}
N 320 210 320 250 {lab=b1}
N 320 250 320 290 {lab=b1}
N 380 210 380 250 {lab=b2}
N 380 250 380 290 {lab=b2}
N 380 250 540 250 {lab=b2}
N 540 250 620 250 {lab=b2}
N 620 250 680 250 {lab=b2}
C {capa.sym} 620 310 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 620 250 620 280 {lab=b2}
C {lab_pin.sym} 620 340 0 0 {name=l35 lab=vss}
C {pfet.sym} 700 200 0 0 {name=NB3p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 720 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l37 lab=vdd}
C {nfet.sym} 700 300 0 0 {name=NB3n model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 720 300 0 1 {name=l38 lab=vss}
N 680 200 680 250 {lab=b2}
N 680 250 680 300 {lab=b2}
N 720 230 720 250 {lab=b3}
N 720 250 720 270 {lab=b3}
N 720 250 820 250 {lab=b3}
N 820 250 930 250 {lab=b3}
C {capa.sym} 820 310 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 820 250 820 280 {lab=b3}
C {lab_pin.sym} 820 340 0 0 {name=l39 lab=vss}
C {pfet.sym} 950 200 0 0 {name=NB4p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 970 170 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 970 200 0 1 {name=l41 lab=vdd}
C {nfet.sym} 950 300 0 0 {name=NB4n model=nmos_lvt l=20n nfin=54}
C {lab_pin.sym} 970 300 0 1 {name=l42 lab=vss}
N 930 200 930 250 {lab=b3}
N 930 250 930 300 {lab=b3}
N 970 230 970 250 {lab=ckb}
N 970 250 970 270 {lab=ckb}
N 970 250 1070 250 {lab=ckb}
N 1070 250 1200 250 {lab=ckb}
C {capa.sym} 1070 310 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 1070 250 1070 280 {lab=ckb}
C {lab_pin.sym} 1070 340 0 0 {name=l43 lab=vss}
N 120 330 120 360 {lab=vss}
N 720 330 720 360 {lab=vss}
N 970 330 970 360 {lab=vss}
N 120 360 720 360 {lab=vss}
N 720 360 970 360 {lab=vss}
C {lab_pin.sym} 120 360 0 0 {name=l44 lab=vss}
