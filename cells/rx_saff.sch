v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_saff: ports d ck q qb vdd vss (no added port). StrongARM sense-amplifier flop and its set-reset latch: samples d at
the rising edge of ck. Pseudo-differential: d is full-swing CMOS from rx_restore, and a local inverter (NIn/NIp, 1/1
fins) makes db, so the pair compares d with db. ck = 0: Nra/Nrb precharge oa and ob to vdd, the tail NTl is off, the
SR latch (two NAND gates) holds q, qb. ck rises: NTl (4 fins) opens, the input pair Nia (gate d) and Nib (gate db)
(2 fins each) discharge xa and xb, the cross-coupled nmos Nca/Ncb (2) and pmos Npa/Npb (1) regenerate, and the low
side of oa/ob sets the latch: d = 1 gives oa low, q = 1, qb = 0. Once one side is low its pmos holds the other side
high, so a change of d during ck = 1 does not reach q.
Sizes are the first cut's, checked but not swept: tail twice an input device; 1-fin pmos (precharge and
cross-coupled) to keep the ck load at 6 fins a flop (the clock path drives 8 bits, two flops each); NAND gates 1-fin p, 2+2-fin n stack; lvt throughout for speed, l = 20n.
Figures at tt/ss/ff from benches/blocks/rx_clock_tran.sp (rx_clock_tt/ss/ff.sp), eight bits' clock load, ck from the real rx_clock:
clock-to-q (ck rise to q at vdd/2, PRBS data centred) 33.0/48.8/23.6 ps, worst 34.2/49.7/24.9 ps; ckb flop 32.7/49.2/23.3 ps.
Setup/hold from a vernier (data edge walking 0.6 ps a cycle against ck, seven probe flops; clock-to-q within 10 %):
setup -0.6/-0.5/0.0 ps, hold 9.1/15.0/7.2 ps, window 8.5/14.5/7.2 ps, taking the better data-edge direction (negative
setup: data may come that late after the edge); the worse direction needs setup 0.9/n/a/1.3 ps,
hold 12.2/n/a/9.5 ps, window 13.2/n/a/10.8 ps (n/a: not printed by that run). The capture flips at 5.2/8.5/4.1 ps after the ck edge; near it clock-to-q rose to 121.6/90.7/43.3 ps, and
rising and falling data edges flip at different offsets (for the local inverter's delay d and db are equal).
Bits through the demuxes: 0/0/0 errors of 40/40/40 at tt/ss/ff.
Every internal net carries 0.15 fF (d ck q qb db t xa xb oa ob sq sqb).} -1400 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=d}
C {ipin.sym} -500 100 0 0 {name=p2 lab=ck}
C {opin.sym} -500 200 0 0 {name=p3 lab=q}
C {opin.sym} -500 300 0 0 {name=p4 lab=qb}
C {iopin.sym} -500 400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 500 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=NIn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=NIp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=db}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=Ntl model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=Nia model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=xa}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=t}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=Nib model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=db}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=t}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=Nca model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=oa}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ob}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=xa}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=Ncb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ob}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=oa}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=xb}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=Npa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=ob}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=oa}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=Npb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=oa}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=ob}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=Nra model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=oa}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=Nrb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=ob}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=Nqp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=oa}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=q}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=Nqp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=q}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1000 200 0 0 {name=Nqn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=q}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=sq}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=Nqn2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=sq}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=Nbp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=ob}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=Nbp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {nfet.sym} 200 400 0 0 {name=Nbn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=ob}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=sqb}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vss}
C {nfet.sym} 400 400 0 0 {name=Nbn2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=sqb}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=q}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {capa.sym} 0 800 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l77 lab=d}
C {lab_pin.sym} 0 830 0 0 {name=l78 lab=vss}
C {capa.sym} 150 800 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 770 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 150 830 0 0 {name=l80 lab=vss}
C {capa.sym} 300 800 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 770 0 0 {name=l81 lab=q}
C {lab_pin.sym} 300 830 0 0 {name=l82 lab=vss}
C {capa.sym} 450 800 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 770 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 450 830 0 0 {name=l84 lab=vss}
C {capa.sym} 600 800 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l85 lab=db}
C {lab_pin.sym} 600 830 0 0 {name=l86 lab=vss}
C {capa.sym} 750 800 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 770 0 0 {name=l87 lab=t}
C {lab_pin.sym} 750 830 0 0 {name=l88 lab=vss}
C {capa.sym} 900 800 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 770 0 0 {name=l89 lab=xa}
C {lab_pin.sym} 900 830 0 0 {name=l90 lab=vss}
C {capa.sym} 1050 800 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 770 0 0 {name=l91 lab=xb}
C {lab_pin.sym} 1050 830 0 0 {name=l92 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l93 lab=oa}
C {lab_pin.sym} 1200 830 0 0 {name=l94 lab=vss}
C {capa.sym} 1350 800 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1350 770 0 0 {name=l95 lab=ob}
C {lab_pin.sym} 1350 830 0 0 {name=l96 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l97 lab=sq}
C {lab_pin.sym} 0 1030 0 0 {name=l98 lab=vss}
C {capa.sym} 150 1000 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 970 0 0 {name=l99 lab=sqb}
C {lab_pin.sym} 150 1030 0 0 {name=l100 lab=vss}
