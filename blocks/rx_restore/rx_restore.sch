v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_restore: ports in out vdd vss. Restoring inverter, N1 pull-up above N2 pull-down: it turns the amplifier's output
into rail-to-rail CMOS for the data's matched buffer rx_clkbuf, which drives the two rx_saff (spice/rx_slice.sp,
0.924 fF of wire between them); the clock path's copy drives the clock's rx_clkbuf (spice/rx_clock.sp).
N1 pmos_lvt nfin=6, N2 nmos_lvt nfin=4: lvt like rx_amp, with about its p:n ratio, so that its threshold tracks the
amplifier's output level over the corners.
Figures: transistors (schematic netlists, 0.15 fF a net, the wire loads of spice/rx_slice.sp), signoff sim of the
block benches block_rx_frontend (blocks/rx_amp/rx_amp_tb_frontend.sp: the channel with both neighbours driven, PRBS7 at
8 Gb/s, rx_amp at its code nearest vdd/2, this restore into rx_clkbuf and the flops) and block_rx_sizes
(rx_sizes.sp), at tt / ss / ff where not said otherwise.
Front end, rxpad to this cell's output: delay 36.7 / 51.8 / 22.4 ps (rise 37.8 / 47.9 / 22.6, fall
35.5 / 55.6 / 22.1), eye 0.883 / 0.606 / 0.947 UI (0.894 / 0.739 / 0.949 UI at rxpad); at the buffer's output d, the flop input,
0.865 / 0.583 / 0.934 UI (block_rx_frontend).
Size, block_rx_sizes at ss (behind rx_amp as drawn at code 4, on one line with four amplifier inputs more than the
slice's): eye at this cell's output 0.612 UI for 4 p / 3 n, 0.590 for 6 / 4 (the design), 0.597 for 8 / 6; at the
flop input d 0.588, 0.567 and 0.578 UI. With every wire load doubled (--at wire_scale=2) 0.395, 0.416 and 0.462 UI,
at d 0.243, 0.320 and 0.406 UI. 6 / 4 sits between: the smaller restore is wider at nominal wires, the larger one
with doubled wires.
l = 20n. Every net but vdd and vss carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/rx_restore/README.md.} -300 220 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 0 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} 200 140 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {capa.sym} -120 30 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 120 30 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
N -200 0 -120 0 {lab=in}
N -120 0 -40 0 {lab=in}
N -40 0 -40 -60 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 120 0 {lab=out}
N 120 0 200 0 {lab=out}
N 200 -140 20 -140 {lab=vdd}
N 20 -140 20 -90 {lab=vdd}
N 20 90 20 140 {lab=vss}
N 20 140 120 140 {lab=vss}
N 120 140 200 140 {lab=vss}
N -120 60 -120 140 {lab=vss}
N -120 140 20 140 {lab=vss}
N 120 60 120 140 {lab=vss}
