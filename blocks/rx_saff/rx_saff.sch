v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_saff: ports d ck q qb vdd vss (no added port). StrongARM sense-amplifier flop and its set-reset latch: samples d at
the rising edge of ck. Drawn left to right: d and its local inverter, the StrongARM latch, the set-reset latch, q, qb.
Pseudo-differential: d is full-swing CMOS (in rx_slice from the data's matched rx_clkbuf), and a local inverter
(NIp/NIn, 1/1 fins, left) makes db, so the pair compares d with db. StrongARM (middle): ck = 0: the precharge pmos
Nra/Nrb (outer, gates on ck) pull oa and ob to vdd and the tail NTl (bottom, gate ck) is off. ck rises: NTl (4 fins)
opens, the input pair Nia (gate d) and Nib (gate db) (2 fins each) discharge xa and xb, the cross-coupled nmos Nca/Ncb
(2) and pmos Npa/Npb (1) regenerate, and the low side of oa/ob sets the latch: d = 1 gives oa low, q = 1, qb = 0. Once
one side is low its pmos holds the other side high, so a change of d during ck = 1 does not reach q. Set-reset latch
(right): two NAND gates, q = not(oa and qb) (Nqp1, Nqp2 over Nqn1, Nqn2) and qb = not(ob and q) (Nbp1, Nbp2 over Nbn1,
Nbn2); precharged oa = ob = 1 holds q, qb.
Sizes are the first cut's, checked but not swept: tail twice an input device; 1-fin pmos (precharge and
cross-coupled) to keep the ck load at 6 fins a flop (the clock path drives 8 bits, two flops each); NAND gates 1-fin p,
2+2-fin n stack; lvt throughout for speed, l = 20n.
Figures at tt/ss/ff from bench block_rx_saff (blocks/rx_saff/rx_saff_tb_sample.py through signoff sim; transistors, the leaves'
schematic netlists): the flop in eight bits of the slice, d from the data's matched rx_clkbuf (30.0 fF; its edges
13.0/21.1/8.7 ps rising, 12.3/18.9/8.5 ps falling, 10-90 %), ck from the clock's rx_clkbuf with eight bits' flops,
rx_div2 and the spine, both behind rx_restore; q into rx_demux2 and its wire.
Clock-to-q (ck rising to q at vdd/2, PRBS7 at 8 Gb/s centred): mean 32.0/47.5/23.0 ps, worst 33.6/49.1/24.5 ps; q
rising 30.7/46.6/21.6 ps, q falling 33.2/48.4/24.2 ps; the ckb flop 32.1/47.7/23.0 ps.
Aperture, from a vernier of seven probe flops (the data edge walking 0.23 ps a cycle across ck's edge, offsets at the
pins; clean: clock-to-q within 10 % of its value with the data 20 ps or more ahead): setup / hold for rising d
-0.27/0.19/-0.27 and 7.6/9.4/7.1 ps, for falling d 2.3/3.5/1.4 and 13.2/19.3/9.2 ps; the worse of each 2.3/3.5/1.4 ps
and 13.2/19.3/9.2 ps, window 15.5/22.9/10.6 ps. Sampling offset (the offset where the capture flips, after ck's edge):
rising d 4.2/4.2/3.3 ps, falling d 7.1/12.2/4.8 ps, mean 5.6/8.2/4.0 ps: rising and falling data edges flip apart
since for the local inverter's delay d and db are equal. At ss the falling flip is not monotonic: 6 of 140 falling
cycles between 11.1 and 13.4 ps took the other side's bit, q keeping its previous value in each. The slowest capture
of the sweep took 134/133/52 ps.
Bits through the demuxes: 0/0/0 errors of 64/64/64.
Every internal net carries 0.15 fF (d ck q qb db t xa xb oa ob sq sqb).
Its notes, its benches and why it is sized so: blocks/rx_saff/README.md.} -300 520 0 0 0.25 0.25 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=ck}
C {opin.sym} 1300 -240 0 0 {name=p3 lab=q}
C {opin.sym} 1300 140 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p6 lab=vss}
C {pfet.sym} -100 60 0 0 {name=NIp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -80 30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -80 60 0 1 {name=l2 lab=vdd}
C {nfet.sym} -100 180 0 0 {name=NIn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -80 210 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 180 0 1 {name=l4 lab=vss}
N -300 -40 -200 -40 {lab=d}
N -200 -40 -120 -40 {lab=d}
N -120 -40 240 -40 {lab=d}
N -120 -40 -120 60 {lab=d}
N -120 60 -120 180 {lab=d}
N -80 90 -80 120 {lab=db}
N -80 120 -80 150 {lab=db}
N -80 120 -40 120 {lab=db}
N -40 120 -40 240 {lab=db}
N -40 240 40 240 {lab=db}
N 40 240 600 240 {lab=db}
N 600 240 600 -40 {lab=db}
N 600 -40 560 -40 {lab=db}
C {capa.sym} -200 20 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N -200 -40 -200 -10 {lab=d}
C {lab_pin.sym} -200 50 0 0 {name=l5 lab=vss}
C {capa.sym} 40 300 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 40 240 40 270 {lab=db}
C {lab_pin.sym} 40 330 0 0 {name=l6 lab=vss}
N -300 -400 40 -400 {lab=ck}
N 40 -400 100 -400 {lab=ck}
N 100 -400 700 -400 {lab=ck}
N 700 -400 700 -300 {lab=ck}
N 700 -300 660 -300 {lab=ck}
N 100 -400 100 -300 {lab=ck}
N 100 -300 140 -300 {lab=ck}
N 100 -300 100 80 {lab=ck}
N 100 80 360 80 {lab=ck}
C {capa.sym} 40 -340 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 40 -400 40 -370 {lab=ck}
C {lab_pin.sym} 40 -310 0 0 {name=l7 lab=vss}
N 180 -360 280 -360 {lab=vdd}
N 280 -360 520 -360 {lab=vdd}
N 520 -360 620 -360 {lab=vdd}
N 180 -360 180 -330 {lab=vdd}
N 280 -360 280 -330 {lab=vdd}
N 520 -360 520 -330 {lab=vdd}
N 620 -360 620 -330 {lab=vdd}
C {lab_pin.sym} 180 -360 0 0 {name=l8 lab=vdd}
C {pfet.sym} 160 -300 0 0 {name=Nra model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 -300 0 1 {name=l9 lab=vdd}
C {pfet.sym} 300 -300 0 1 {name=Npa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vdd}
C {pfet.sym} 500 -300 0 0 {name=Npb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -300 0 1 {name=l11 lab=vdd}
C {pfet.sym} 640 -300 0 1 {name=Nrb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdd}
C {nfet.sym} 300 -160 0 1 {name=Nca model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -160 0 0 {name=l13 lab=vss}
C {nfet.sym} 500 -160 0 0 {name=Ncb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -160 0 1 {name=l14 lab=vss}
C {nfet.sym} 260 -40 0 0 {name=Nia model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -40 0 1 {name=l15 lab=vss}
C {nfet.sym} 540 -40 0 1 {name=Nib model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -40 0 0 {name=l16 lab=vss}
C {nfet.sym} 380 80 0 0 {name=Ntl model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 400 80 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 400 110 0 1 {name=l18 lab=vss}
N 180 -270 280 -270 {lab=oa}
N 280 -270 280 -250 {lab=oa}
N 280 -250 280 -190 {lab=oa}
N 280 -250 480 -250 {lab=oa}
N 480 -300 480 -250 {lab=oa}
N 480 -250 480 -160 {lab=oa}
N 480 -250 800 -250 {lab=oa}
N 800 -250 860 -250 {lab=oa}
C {capa.sym} 800 -190 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 800 -250 800 -220 {lab=oa}
C {lab_pin.sym} 800 -160 0 0 {name=l19 lab=vss}
N 620 -270 520 -270 {lab=ob}
N 520 -270 520 -210 {lab=ob}
N 520 -210 520 -190 {lab=ob}
N 520 -210 320 -210 {lab=ob}
N 320 -300 320 -210 {lab=ob}
N 320 -210 320 -160 {lab=ob}
N 520 -210 740 -210 {lab=ob}
N 740 -210 740 -30 {lab=ob}
N 740 -30 740 120 {lab=ob}
N 740 120 860 120 {lab=ob}
C {capa.sym} 700 0 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 740 -30 700 -30 {lab=ob}
C {lab_pin.sym} 700 30 0 0 {name=l20 lab=vss}
N 220 -130 280 -130 {lab=xa}
N 280 -130 280 -70 {lab=xa}
C {capa.sym} 220 -100 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 220 -70 0 0 {name=l21 lab=vss}
N 520 -130 580 -130 {lab=xb}
N 520 -130 520 -70 {lab=xb}
C {capa.sym} 580 -100 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 580 -70 0 0 {name=l22 lab=vss}
N 280 -10 280 20 {lab=t}
N 280 20 400 20 {lab=t}
N 400 20 460 20 {lab=t}
N 460 20 520 20 {lab=t}
N 520 20 520 -10 {lab=t}
N 400 20 400 50 {lab=t}
C {capa.sym} 460 60 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 460 20 460 30 {lab=t}
C {lab_pin.sym} 460 90 0 0 {name=l23 lab=vss}
N 900 -360 1020 -360 {lab=vdd}
N 900 -360 900 -330 {lab=vdd}
N 1020 -360 1020 -330 {lab=vdd}
C {lab_pin.sym} 900 -360 0 0 {name=l24 lab=vdd}
C {pfet.sym} 880 -300 0 0 {name=Nqp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 -300 0 1 {name=l25 lab=vdd}
C {pfet.sym} 1040 -300 0 1 {name=Nqp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -300 0 0 {name=l26 lab=vdd}
C {nfet.sym} 880 -180 0 0 {name=Nqn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 -180 0 1 {name=l27 lab=vss}
C {nfet.sym} 920 -90 0 1 {name=Nqn2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 -90 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 900 -60 0 0 {name=l29 lab=vss}
N 860 -300 860 -250 {lab=oa}
N 860 -250 860 -180 {lab=oa}
N 900 -270 900 -240 {lab=q}
N 900 -240 900 -210 {lab=q}
N 900 -240 1020 -240 {lab=q}
N 1020 -270 1020 -240 {lab=q}
N 1020 -240 1120 -240 {lab=q}
N 1120 -240 1200 -240 {lab=q}
N 1200 -240 1300 -240 {lab=q}
N 840 -150 900 -150 {lab=sq}
N 900 -150 900 -120 {lab=sq}
C {capa.sym} 840 -120 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 840 -90 0 0 {name=l30 lab=vss}
N 1060 -300 1080 -300 {lab=qb}
N 1080 -300 1080 -90 {lab=qb}
N 1080 -90 940 -90 {lab=qb}
N 1080 -90 1080 140 {lab=qb}
N 900 20 1020 20 {lab=vdd}
N 900 20 900 50 {lab=vdd}
N 1020 20 1020 50 {lab=vdd}
C {lab_pin.sym} 900 20 0 0 {name=l31 lab=vdd}
C {pfet.sym} 880 80 0 0 {name=Nbp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 80 0 1 {name=l32 lab=vdd}
C {pfet.sym} 1040 80 0 1 {name=Nbp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 80 0 0 {name=l33 lab=vdd}
C {nfet.sym} 880 200 0 0 {name=Nbn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 200 0 1 {name=l34 lab=vss}
C {nfet.sym} 920 290 0 1 {name=Nbn2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 900 320 0 0 {name=l36 lab=vss}
N 860 80 860 120 {lab=ob}
N 860 120 860 200 {lab=ob}
N 900 110 900 140 {lab=qb}
N 900 140 900 170 {lab=qb}
N 900 140 1020 140 {lab=qb}
N 1020 110 1020 140 {lab=qb}
N 1020 140 1080 140 {lab=qb}
N 1080 140 1200 140 {lab=qb}
N 1200 140 1300 140 {lab=qb}
N 1120 -240 1120 80 {lab=q}
N 1120 80 1060 80 {lab=q}
N 1120 80 1120 290 {lab=q}
N 1120 290 940 290 {lab=q}
N 840 230 900 230 {lab=sqb}
N 900 230 900 260 {lab=sqb}
C {capa.sym} 840 260 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 840 290 0 0 {name=l37 lab=vss}
C {capa.sym} 1200 -180 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 1200 -240 1200 -210 {lab=q}
C {lab_pin.sym} 1200 -150 0 0 {name=l38 lab=vss}
C {capa.sym} 1200 200 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N 1200 140 1200 170 {lab=qb}
C {lab_pin.sym} 1200 230 0 0 {name=l39 lab=vss}
