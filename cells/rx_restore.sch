v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_restore: ports in out vdd vss. Restoring inverter: turns the amplifier's output (about 0.03 to 0.63 V at ss) into
rail-to-rail CMOS for the two rx_saff data inputs (bench stand-in: two kit INVx2 gates and 2 fF of wire).
N1 pmos_lvt nfin=6, N2 nmos_lvt nfin=4: lvt like rx_amp, with about its p:n ratio, so that its threshold tracks the
amplifier's output level over the corners. Size, scratch sweep at ss: the worst eye of four cases (nominal or
doubled wire loads, threshold on the line level or 5 mV above it) was 0.68 UI for 4/3 fins, 0.75 for 6/4 and 0.72
for 8/6; 6/4 is the best of them (the larger one loads the amplifier's output more).
Front end in benches/blocks/rx_frontend_tran.sp: delay 41.2 / 55.3 / 27.9 ps, eye 0.950 / 0.815 / 0.979 UI at
tt / ss / ff. l = 20n. Every net but vdd and vss carries 0.15 fF.} -1200 -2000 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 300 0 0 0 {name=p2 lab=out}
C {iopin.sym} 300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 300 100 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {capa.sym} 150 60 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 150 30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 150 90 0 0 {name=l10 lab=vss}
C {capa.sym} 250 60 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 250 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 250 90 0 0 {name=l12 lab=vss}
