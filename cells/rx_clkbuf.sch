v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf: ports in ck ckb vdd vss (no added port). Matched buffers: ck (in phase with in) and ckb (its complement),
with equal delay, for the clock load of eight bits: 8 rx_saff on each (6 fins each: tail 4, precharge 1 + 1), the
divider's clocked devices (4 fins on each of ck and ckb) and 32 fF of spine.
Chain A: in -> NA1 (2/2 fins) -> a1 -> NA2 (5 n/6 p) -> a2 -> NA3 (14/16) -> a3 -> NA4 (54/64) -> ck, four inversions,
a taper of about 3 a stage. Chain B: in -> NB1 (5/5) -> b1 -> transmission gate NTn/NTp (4/4, always on) -> b2 ->
NB3 (14/16) -> b3 -> NB4 (54/64) -> ckb: three inversions, the gate standing in for the missing one's delay; NB1 is
larger than NA1 because it drives the gate and NB3 through it. NX1, NX2 (1/1 inverters, a2 -> b2 and b2 -> a2)
cross-couple the two chains' second nodes so that a2 and b2 cross together whatever the corner does to the gate.
The same cell is the data's matched buffer in rx_slice (its ck output drives the two flops' d, each output loaded
with the spine's 32 fF), so that the data's delay to the flops tracks the clock's.
lvt, l = 20n. Sizes are the first cut's, checked, not swept.
Figures at tt/ss/ff from benches/blocks/rx_clock_tran.sp (rx_clock_tt/ss/ff.sp), driven by the real rx_amp and rx_restore from a 4 GHz +-60 mV
clock: ck/ckb skew (ckb fall - ck rise, ckb rise - ck fall, larger) 0.7/1.4/0.5 ps; ck duty 0.510/0.534/0.508;
ckb rise - ck rise - 125 ps 3.0/10.0/2.4 ps (the duty-cycle error the front end brings, passed on);
rxcpad to ck 60.5/79.5/44.0 ps. Current of the whole rx_clock (amplifier, restore, buffers, divider) with this load
545.5/562.9/546.6 uA. Every internal net carries 0.15 fF.} -1400 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=in}
C {opin.sym} -500 100 0 0 {name=p2 lab=ck}
C {opin.sym} -500 200 0 0 {name=p3 lab=ckb}
C {iopin.sym} -500 300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 400 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=NA1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=NA1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=NA2n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=a2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 0 0 0 {name=NA2p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=NA3n model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=a3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=NA3p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=a3}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=NA4n model=nmos_lvt l=20n nfin=54}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=a3}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 0 0 0 {name=NA4p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=a3}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=NB1n model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=b1}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 200 200 0 0 {name=NB1p model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=in}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=NTn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=b2}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 600 200 0 0 {name=NTp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=b2}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=NB3n model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=b3}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 200 0 0 {name=NB3p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=b3}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=NB4n model=nmos_lvt l=20n nfin=54}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=b3}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=NB4p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=b3}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=ckb}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=NX1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=b2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {pfet.sym} 200 400 0 0 {name=NX1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=a2}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=NX2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=a2}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {pfet.sym} 600 400 0 0 {name=NX2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
C {capa.sym} 0 800 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=in}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=vss}
C {capa.sym} 150 800 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 770 0 0 {name=l83 lab=ck}
C {lab_pin.sym} 150 830 0 0 {name=l84 lab=vss}
C {capa.sym} 300 800 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 300 770 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 300 830 0 0 {name=l86 lab=vss}
C {capa.sym} 450 800 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 450 770 0 0 {name=l87 lab=a1}
C {lab_pin.sym} 450 830 0 0 {name=l88 lab=vss}
C {capa.sym} 600 800 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l89 lab=a2}
C {lab_pin.sym} 600 830 0 0 {name=l90 lab=vss}
C {capa.sym} 750 800 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 750 770 0 0 {name=l91 lab=a3}
C {lab_pin.sym} 750 830 0 0 {name=l92 lab=vss}
C {capa.sym} 900 800 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 900 770 0 0 {name=l93 lab=b1}
C {lab_pin.sym} 900 830 0 0 {name=l94 lab=vss}
C {capa.sym} 1050 800 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1050 770 0 0 {name=l95 lab=b2}
C {lab_pin.sym} 1050 830 0 0 {name=l96 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l97 lab=b3}
C {lab_pin.sym} 1200 830 0 0 {name=l98 lab=vss}
