v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_mux4: quarter-rate 4:1 CMOS multiplexer (after A 20 Gb/s 0.3 pJ/b Single-Ended Die-to-Die Transceiver in 28 nm-SOI CMOS,
Section III.A: four unit cells, each a pull-up and a pull-down network, each phase loading the cells equally).
Ports: d0 d1 d2 d3 p0 p1 p2 p3 y vdd vss. Drawn: the data buses above, the four cells left to right (pull-up stack
above the shared node yb, pull-down stack below it), the phase buses and the four phase inverters below, the output
inverter at the right.
Cell i drives yb while p(i) = 1 and p(i+1) = 0 (i+1 mod 4):
  pull-down  vss - N(d(i)) - N(pb(i+1)) - N(p(i)) - yb      pull-up  vdd - P(d(i)) - P(p(i+1)) - P(pb(i)) - yb
  pb(i) = not p(i) from the four local inverters, so the window needs only p(i) and p(i+1): the cell works with any
  levels on the other phases (the clock replica, spice/tx_clock.sp, ties p0 = txclk, p3 = vdd, p1 = p2 = vss). Phase devices
  sit next to yb, data devices at the rails (at the lane's timing, which staggers txd, d(i) settles 183-186 ps before its
  window; from hs_serialiser, d0 changes as its window opens).
  Output inverter yb -> y = d(i).
Sizes (lvt, l = 20n): stack devices 3 fins (2 fins left a wider data-dependent spread of y in the first cut); phase
  inverters N4/P4: they set how much later the pull-up opens than the pull-down (pb one inverter after p); output
  inverter N7/P4, skewed so that y rises and falls at the same time (N4/P4 made y fall late in the first cut).
Figures from the transistors (the leaves' schematic netlists), at tt / ss / ff:
  bench block_tx_mux4: in tx_slice with its wire loads, into tx_driver (code 6) on the channel, PRBS7 as the
  transistor lane sends it, 32 rising and 32 falling edges of y. Delay from the opening phase's crossing of vdd/2 to
  y's: rising 26.3 / 36.9 / 20.3 ps, falling 26.8 / 38.9 / 20.0 ps; spread (max - min, both edges) 5.9 / 10.4 / 3.9 ps,
  of which 1.0 / 1.3 / 0.9 ps between the four cells' means. The rest depends on the bits sent 3 and 4 UI before
  (the next cell's and this cell's last bits): an edge comes 2.1-2.8 / 3.2-4.5 / 1.5-1.8 ps earlier when such a bit
  equals the new one. y 20-80 %: rise 12.6 / 19.7 / 9.1 ps, fall 9.5 / 14.6 / 7.0 ps.
  bench block_tx_mux4_replica: tied as tx_clock ties it (txclk on d3 and p0, d0 = p3 = vdd, the rest low). Delay
  from txclk's crossing to y's: rising 24.2 / 33.9 / 18.6 ps, falling 26.4 / 38.5 / 19.7 ps; y 20-80 %: rise
  12.6 / 19.5 / 9.0 ps, fall 8.2 / 12.4 / 6.1 ps (the first tie, txclk on d0 of cell 0 held open, took the
  data-to-output delay: rising 32.4 / 45.4 / 25.0 ps, falling 33.4 / 49.0 / 24.9 ps, 5 to 10 ps after the data's
  phase-to-output delay above).
  with every wire load doubled (signoff sim --at wire_scale=2, tt): block_tx_mux4 rising 36.9 ps, falling 36.3 ps,
  spread 9.7 ps, y rise 19.6 ps, fall 14.0 ps; block_tx_mux4_replica rising 33.5 ps, falling 36.3 ps (the first
  tie 45.1 / 46.2 ps).
34 devices; every net carries 0.15 fF.
Its notes, its benches and why it is sized so: blocks/tx_mux4/README.md.} -100 -1250 0 0 0.25 0.25 {}
C {ipin.sym} -100 -460 0 0 {name=p1 lab=d0}
C {ipin.sym} -100 -490 0 0 {name=p2 lab=d1}
C {ipin.sym} -100 -520 0 0 {name=p3 lab=d2}
C {ipin.sym} -100 -550 0 0 {name=p4 lab=d3}
C {ipin.sym} -100 200 0 0 {name=p5 lab=p0}
C {ipin.sym} -100 260 0 0 {name=p6 lab=p1}
C {ipin.sym} -100 320 0 0 {name=p7 lab=p2}
C {ipin.sym} -100 380 0 0 {name=p8 lab=p3}
C {opin.sym} 3640 -150 0 0 {name=p9 lab=y}
C {iopin.sym} -100 800 0 1 {name=p10 lab=vdd}
C {iopin.sym} -100 840 0 1 {name=p11 lab=vss}
T {data d0..d3: one bus each to its cell} -100 -600 0 0 0.2 0.2 {}
N -100 -460 1360 -460 {lab=d0}
N -100 -490 1860 -490 {lab=d1}
N -100 -520 2360 -520 {lab=d2}
N -100 -550 2860 -550 {lab=d3}
T {phases p0..p3 and their complements pb0..pb3} -100 160 0 0 0.2 0.2 {}
N -100 200 90 200 {lab=p0}
N 90 200 1420 200 {lab=p0}
N 1420 200 2880 200 {lab=p0}
N 250 230 1400 230 {lab=pb0}
N 1400 230 2940 230 {lab=pb0}
N -100 260 390 260 {lab=p1}
N 390 260 1380 260 {lab=p1}
N 1380 260 1920 260 {lab=p1}
N 550 290 1440 290 {lab=pb1}
N 1440 290 1900 290 {lab=pb1}
N -100 320 690 320 {lab=p2}
N 690 320 1880 320 {lab=p2}
N 1880 320 2420 320 {lab=p2}
N 850 350 1940 350 {lab=pb2}
N 1940 350 2400 350 {lab=pb2}
N -100 380 990 380 {lab=p3}
N 990 380 2380 380 {lab=p3}
N 2380 380 2920 380 {lab=p3}
N 1150 410 2440 410 {lab=pb3}
N 2440 410 2900 410 {lab=pb3}
T {phase inverters: pb(i) = not p(i)} 40 480 0 0 0.2 0.2 {}
C {pfet.sym} 150 560 0 0 {name=N0ip model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 150 660 0 0 {name=N0in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 170 530 0 0 {name=l1 lab=vdd}
N 170 560 190 560 {lab=vdd}
C {lab_pin.sym} 190 560 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 170 690 0 0 {name=l3 lab=vss}
N 170 660 190 660 {lab=vss}
C {lab_pin.sym} 190 660 0 1 {name=l4 lab=vss}
N 130 560 90 560 {lab=p0}
N 90 560 90 610 {lab=p0}
N 90 610 90 660 {lab=p0}
N 90 660 130 660 {lab=p0}
N 90 560 90 200 {lab=p0}
N 90 610 50 610 {lab=p0}
C {capa.sym} 50 640 0 0 {name=C2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 50 670 0 0 {name=l5 lab=vss}
N 170 590 170 610 {lab=pb0}
N 170 610 170 630 {lab=pb0}
N 170 610 250 610 {lab=pb0}
N 250 610 310 610 {lab=pb0}
N 250 610 250 230 {lab=pb0}
C {capa.sym} 310 640 0 0 {name=C1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 310 670 0 0 {name=l6 lab=vss}
C {pfet.sym} 450 560 0 0 {name=N1ip model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 450 660 0 0 {name=N1in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 470 530 0 0 {name=l7 lab=vdd}
N 470 560 490 560 {lab=vdd}
C {lab_pin.sym} 490 560 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 470 690 0 0 {name=l9 lab=vss}
N 470 660 490 660 {lab=vss}
C {lab_pin.sym} 490 660 0 1 {name=l10 lab=vss}
N 430 560 390 560 {lab=p1}
N 390 560 390 610 {lab=p1}
N 390 610 390 660 {lab=p1}
N 390 660 430 660 {lab=p1}
N 390 560 390 260 {lab=p1}
N 390 610 350 610 {lab=p1}
C {capa.sym} 350 640 0 0 {name=C4 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 350 670 0 0 {name=l11 lab=vss}
N 470 590 470 610 {lab=pb1}
N 470 610 470 630 {lab=pb1}
N 470 610 550 610 {lab=pb1}
N 550 610 610 610 {lab=pb1}
N 550 610 550 290 {lab=pb1}
C {capa.sym} 610 640 0 0 {name=C3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 610 670 0 0 {name=l12 lab=vss}
C {pfet.sym} 750 560 0 0 {name=N2ip model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 750 660 0 0 {name=N2in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 770 530 0 0 {name=l13 lab=vdd}
N 770 560 790 560 {lab=vdd}
C {lab_pin.sym} 790 560 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 770 690 0 0 {name=l15 lab=vss}
N 770 660 790 660 {lab=vss}
C {lab_pin.sym} 790 660 0 1 {name=l16 lab=vss}
N 730 560 690 560 {lab=p2}
N 690 560 690 610 {lab=p2}
N 690 610 690 660 {lab=p2}
N 690 660 730 660 {lab=p2}
N 690 560 690 320 {lab=p2}
N 690 610 650 610 {lab=p2}
C {capa.sym} 650 640 0 0 {name=C6 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 650 670 0 0 {name=l17 lab=vss}
N 770 590 770 610 {lab=pb2}
N 770 610 770 630 {lab=pb2}
N 770 610 850 610 {lab=pb2}
N 850 610 910 610 {lab=pb2}
N 850 610 850 350 {lab=pb2}
C {capa.sym} 910 640 0 0 {name=C5 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 910 670 0 0 {name=l18 lab=vss}
C {pfet.sym} 1050 560 0 0 {name=N3ip model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 1050 660 0 0 {name=N3in model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1070 530 0 0 {name=l19 lab=vdd}
N 1070 560 1090 560 {lab=vdd}
C {lab_pin.sym} 1090 560 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1070 690 0 0 {name=l21 lab=vss}
N 1070 660 1090 660 {lab=vss}
C {lab_pin.sym} 1090 660 0 1 {name=l22 lab=vss}
N 1030 560 990 560 {lab=p3}
N 990 560 990 610 {lab=p3}
N 990 610 990 660 {lab=p3}
N 990 660 1030 660 {lab=p3}
N 990 560 990 380 {lab=p3}
N 990 610 950 610 {lab=p3}
C {capa.sym} 950 640 0 0 {name=C8 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 950 670 0 0 {name=l23 lab=vss}
N 1070 590 1070 610 {lab=pb3}
N 1070 610 1070 630 {lab=pb3}
N 1070 610 1150 610 {lab=pb3}
N 1150 610 1210 610 {lab=pb3}
N 1150 610 1150 410 {lab=pb3}
C {capa.sym} 1210 640 0 0 {name=C7 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1210 670 0 0 {name=l24 lab=vss}
T {cell 0: d0 while p0 = 1, p1 = 0} 1380 -440 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -370 0 0 {name=N0pa model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 1500 -290 0 0 {name=N0pb model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 1500 -210 0 0 {name=N0pc model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1500 -90 0 0 {name=N0nc model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 1500 -10 0 0 {name=N0nb model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 1500 70 0 0 {name=N0na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 -400 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l26 lab=vss}
N 1520 -370 1540 -370 {lab=vdd}
C {lab_pin.sym} 1540 -370 0 1 {name=l27 lab=vdd}
N 1520 -290 1540 -290 {lab=vdd}
C {lab_pin.sym} 1540 -290 0 1 {name=l28 lab=vdd}
N 1520 -210 1540 -210 {lab=vdd}
C {lab_pin.sym} 1540 -210 0 1 {name=l29 lab=vdd}
N 1520 -90 1540 -90 {lab=vss}
C {lab_pin.sym} 1540 -90 0 1 {name=l30 lab=vss}
N 1520 -10 1540 -10 {lab=vss}
C {lab_pin.sym} 1540 -10 0 1 {name=l31 lab=vss}
N 1520 70 1540 70 {lab=vss}
C {lab_pin.sym} 1540 70 0 1 {name=l32 lab=vss}
N 1520 -340 1520 -330 {lab=x0p1}
N 1520 -330 1520 -320 {lab=x0p1}
N 1520 -330 1600 -330 {lab=x0p1}
C {capa.sym} 1600 -300 0 0 {name=C13 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 -270 0 0 {name=l33 lab=vss}
N 1520 -260 1520 -250 {lab=x0p2}
N 1520 -250 1520 -240 {lab=x0p2}
N 1520 -250 1600 -250 {lab=x0p2}
C {capa.sym} 1600 -220 0 0 {name=C14 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 -190 0 0 {name=l34 lab=vss}
N 1520 -180 1520 -150 {lab=yb}
N 1520 -150 1520 -120 {lab=yb}
N 1520 -60 1520 -50 {lab=x0n2}
N 1520 -50 1520 -40 {lab=x0n2}
N 1520 -50 1600 -50 {lab=x0n2}
C {capa.sym} 1600 -20 0 0 {name=C11 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 10 0 0 {name=l35 lab=vss}
N 1520 20 1520 30 {lab=x0n1}
N 1520 30 1520 40 {lab=x0n1}
N 1520 30 1600 30 {lab=x0n1}
C {capa.sym} 1600 60 0 0 {name=C9 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1600 90 0 0 {name=l36 lab=vss}
N 1480 -370 1360 -370 {lab=d0}
N 1360 -460 1360 -370 {lab=d0}
N 1360 -370 1360 0 {lab=d0}
N 1360 0 1360 70 {lab=d0}
N 1360 70 1480 70 {lab=d0}
N 1360 0 1300 0 {lab=d0}
C {capa.sym} 1300 30 0 0 {name=C10 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1300 60 0 0 {name=l37 lab=vss}
N 1480 -290 1380 -290 {lab=p1}
N 1380 -290 1380 260 {lab=p1}
N 1480 -210 1400 -210 {lab=pb0}
N 1400 -210 1400 230 {lab=pb0}
N 1480 -90 1420 -90 {lab=p0}
N 1420 -90 1420 200 {lab=p0}
N 1480 -10 1440 -10 {lab=pb1}
N 1440 -10 1440 290 {lab=pb1}
T {cell 1: d1 while p1 = 1, p2 = 0} 1880 -440 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -370 0 0 {name=N1pa model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 2000 -290 0 0 {name=N1pb model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 2000 -210 0 0 {name=N1pc model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2000 -90 0 0 {name=N1nc model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 2000 -10 0 0 {name=N1nb model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 2000 70 0 0 {name=N1na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 -400 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=l39 lab=vss}
N 2020 -370 2040 -370 {lab=vdd}
C {lab_pin.sym} 2040 -370 0 1 {name=l40 lab=vdd}
N 2020 -290 2040 -290 {lab=vdd}
C {lab_pin.sym} 2040 -290 0 1 {name=l41 lab=vdd}
N 2020 -210 2040 -210 {lab=vdd}
C {lab_pin.sym} 2040 -210 0 1 {name=l42 lab=vdd}
N 2020 -90 2040 -90 {lab=vss}
C {lab_pin.sym} 2040 -90 0 1 {name=l43 lab=vss}
N 2020 -10 2040 -10 {lab=vss}
C {lab_pin.sym} 2040 -10 0 1 {name=l44 lab=vss}
N 2020 70 2040 70 {lab=vss}
C {lab_pin.sym} 2040 70 0 1 {name=l45 lab=vss}
N 2020 -340 2020 -330 {lab=x1p1}
N 2020 -330 2020 -320 {lab=x1p1}
N 2020 -330 2100 -330 {lab=x1p1}
C {capa.sym} 2100 -300 0 0 {name=C18 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2100 -270 0 0 {name=l46 lab=vss}
N 2020 -260 2020 -250 {lab=x1p2}
N 2020 -250 2020 -240 {lab=x1p2}
N 2020 -250 2100 -250 {lab=x1p2}
C {capa.sym} 2100 -220 0 0 {name=C19 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2100 -190 0 0 {name=l47 lab=vss}
N 2020 -180 2020 -150 {lab=yb}
N 2020 -150 2020 -120 {lab=yb}
N 2020 -60 2020 -50 {lab=x1n2}
N 2020 -50 2020 -40 {lab=x1n2}
N 2020 -50 2100 -50 {lab=x1n2}
C {capa.sym} 2100 -20 0 0 {name=C17 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2100 10 0 0 {name=l48 lab=vss}
N 2020 20 2020 30 {lab=x1n1}
N 2020 30 2020 40 {lab=x1n1}
N 2020 30 2100 30 {lab=x1n1}
C {capa.sym} 2100 60 0 0 {name=C15 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2100 90 0 0 {name=l49 lab=vss}
N 1980 -370 1860 -370 {lab=d1}
N 1860 -490 1860 -370 {lab=d1}
N 1860 -370 1860 0 {lab=d1}
N 1860 0 1860 70 {lab=d1}
N 1860 70 1980 70 {lab=d1}
N 1860 0 1800 0 {lab=d1}
C {capa.sym} 1800 30 0 0 {name=C16 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1800 60 0 0 {name=l50 lab=vss}
N 1980 -290 1880 -290 {lab=p2}
N 1880 -290 1880 320 {lab=p2}
N 1980 -210 1900 -210 {lab=pb1}
N 1900 -210 1900 290 {lab=pb1}
N 1980 -90 1920 -90 {lab=p1}
N 1920 -90 1920 260 {lab=p1}
N 1980 -10 1940 -10 {lab=pb2}
N 1940 -10 1940 350 {lab=pb2}
T {cell 2: d2 while p2 = 1, p3 = 0} 2380 -440 0 0 0.2 0.2 {}
C {pfet.sym} 2500 -370 0 0 {name=N2pa model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 2500 -290 0 0 {name=N2pb model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 2500 -210 0 0 {name=N2pc model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2500 -90 0 0 {name=N2nc model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 2500 -10 0 0 {name=N2nb model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 2500 70 0 0 {name=N2na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 -400 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2520 100 0 0 {name=l52 lab=vss}
N 2520 -370 2540 -370 {lab=vdd}
C {lab_pin.sym} 2540 -370 0 1 {name=l53 lab=vdd}
N 2520 -290 2540 -290 {lab=vdd}
C {lab_pin.sym} 2540 -290 0 1 {name=l54 lab=vdd}
N 2520 -210 2540 -210 {lab=vdd}
C {lab_pin.sym} 2540 -210 0 1 {name=l55 lab=vdd}
N 2520 -90 2540 -90 {lab=vss}
C {lab_pin.sym} 2540 -90 0 1 {name=l56 lab=vss}
N 2520 -10 2540 -10 {lab=vss}
C {lab_pin.sym} 2540 -10 0 1 {name=l57 lab=vss}
N 2520 70 2540 70 {lab=vss}
C {lab_pin.sym} 2540 70 0 1 {name=l58 lab=vss}
N 2520 -340 2520 -330 {lab=x2p1}
N 2520 -330 2520 -320 {lab=x2p1}
N 2520 -330 2600 -330 {lab=x2p1}
C {capa.sym} 2600 -300 0 0 {name=C23 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2600 -270 0 0 {name=l59 lab=vss}
N 2520 -260 2520 -250 {lab=x2p2}
N 2520 -250 2520 -240 {lab=x2p2}
N 2520 -250 2600 -250 {lab=x2p2}
C {capa.sym} 2600 -220 0 0 {name=C24 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2600 -190 0 0 {name=l60 lab=vss}
N 2520 -180 2520 -150 {lab=yb}
N 2520 -150 2520 -120 {lab=yb}
N 2520 -60 2520 -50 {lab=x2n2}
N 2520 -50 2520 -40 {lab=x2n2}
N 2520 -50 2600 -50 {lab=x2n2}
C {capa.sym} 2600 -20 0 0 {name=C22 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2600 10 0 0 {name=l61 lab=vss}
N 2520 20 2520 30 {lab=x2n1}
N 2520 30 2520 40 {lab=x2n1}
N 2520 30 2600 30 {lab=x2n1}
C {capa.sym} 2600 60 0 0 {name=C20 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2600 90 0 0 {name=l62 lab=vss}
N 2480 -370 2360 -370 {lab=d2}
N 2360 -520 2360 -370 {lab=d2}
N 2360 -370 2360 0 {lab=d2}
N 2360 0 2360 70 {lab=d2}
N 2360 70 2480 70 {lab=d2}
N 2360 0 2300 0 {lab=d2}
C {capa.sym} 2300 30 0 0 {name=C21 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2300 60 0 0 {name=l63 lab=vss}
N 2480 -290 2380 -290 {lab=p3}
N 2380 -290 2380 380 {lab=p3}
N 2480 -210 2400 -210 {lab=pb2}
N 2400 -210 2400 350 {lab=pb2}
N 2480 -90 2420 -90 {lab=p2}
N 2420 -90 2420 320 {lab=p2}
N 2480 -10 2440 -10 {lab=pb3}
N 2440 -10 2440 410 {lab=pb3}
T {cell 3: d3 while p3 = 1, p0 = 0} 2880 -440 0 0 0.2 0.2 {}
C {pfet.sym} 3000 -370 0 0 {name=N3pa model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 3000 -290 0 0 {name=N3pb model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 3000 -210 0 0 {name=N3pc model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 3000 -90 0 0 {name=N3nc model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 3000 -10 0 0 {name=N3nb model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 3000 70 0 0 {name=N3na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3020 -400 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 3020 100 0 0 {name=l65 lab=vss}
N 3020 -370 3040 -370 {lab=vdd}
C {lab_pin.sym} 3040 -370 0 1 {name=l66 lab=vdd}
N 3020 -290 3040 -290 {lab=vdd}
C {lab_pin.sym} 3040 -290 0 1 {name=l67 lab=vdd}
N 3020 -210 3040 -210 {lab=vdd}
C {lab_pin.sym} 3040 -210 0 1 {name=l68 lab=vdd}
N 3020 -90 3040 -90 {lab=vss}
C {lab_pin.sym} 3040 -90 0 1 {name=l69 lab=vss}
N 3020 -10 3040 -10 {lab=vss}
C {lab_pin.sym} 3040 -10 0 1 {name=l70 lab=vss}
N 3020 70 3040 70 {lab=vss}
C {lab_pin.sym} 3040 70 0 1 {name=l71 lab=vss}
N 3020 -340 3020 -330 {lab=x3p1}
N 3020 -330 3020 -320 {lab=x3p1}
N 3020 -330 3100 -330 {lab=x3p1}
C {capa.sym} 3100 -300 0 0 {name=C28 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 3100 -270 0 0 {name=l72 lab=vss}
N 3020 -260 3020 -250 {lab=x3p2}
N 3020 -250 3020 -240 {lab=x3p2}
N 3020 -250 3100 -250 {lab=x3p2}
C {capa.sym} 3100 -220 0 0 {name=C29 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 3100 -190 0 0 {name=l73 lab=vss}
N 3020 -180 3020 -150 {lab=yb}
N 3020 -150 3020 -120 {lab=yb}
N 3020 -60 3020 -50 {lab=x3n2}
N 3020 -50 3020 -40 {lab=x3n2}
N 3020 -50 3100 -50 {lab=x3n2}
C {capa.sym} 3100 -20 0 0 {name=C27 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 3100 10 0 0 {name=l74 lab=vss}
N 3020 20 3020 30 {lab=x3n1}
N 3020 30 3020 40 {lab=x3n1}
N 3020 30 3100 30 {lab=x3n1}
C {capa.sym} 3100 60 0 0 {name=C25 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 3100 90 0 0 {name=l75 lab=vss}
N 2980 -370 2860 -370 {lab=d3}
N 2860 -550 2860 -370 {lab=d3}
N 2860 -370 2860 0 {lab=d3}
N 2860 0 2860 70 {lab=d3}
N 2860 70 2980 70 {lab=d3}
N 2860 0 2800 0 {lab=d3}
C {capa.sym} 2800 30 0 0 {name=C26 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 2800 60 0 0 {name=l76 lab=vss}
N 2980 -290 2880 -290 {lab=p0}
N 2880 -290 2880 200 {lab=p0}
N 2980 -210 2900 -210 {lab=pb3}
N 2900 -210 2900 410 {lab=pb3}
N 2980 -90 2920 -90 {lab=p3}
N 2920 -90 2920 380 {lab=p3}
N 2980 -10 2940 -10 {lab=pb0}
N 2940 -10 2940 230 {lab=pb0}
T {shared node yb} 2700 -180 0 0 0.2 0.2 {}
N 1520 -150 2020 -150 {lab=yb}
N 2020 -150 2520 -150 {lab=yb}
N 2520 -150 3020 -150 {lab=yb}
N 3020 -150 3260 -150 {lab=yb}
N 3260 -150 3340 -150 {lab=yb}
C {capa.sym} 3260 -120 0 0 {name=C12 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 3260 -90 0 0 {name=l77 lab=vss}
T {output inverter yb -> y} 3340 -280 0 0 0.2 0.2 {}
C {pfet.sym} 3400 -200 0 0 {name=Nyp model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 3400 -100 0 0 {name=Nyn model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 3420 -230 0 0 {name=l78 lab=vdd}
N 3420 -200 3440 -200 {lab=vdd}
C {lab_pin.sym} 3440 -200 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3420 -70 0 0 {name=l80 lab=vss}
N 3420 -100 3440 -100 {lab=vss}
C {lab_pin.sym} 3440 -100 0 1 {name=l81 lab=vss}
N 3380 -200 3340 -200 {lab=yb}
N 3340 -200 3340 -150 {lab=yb}
N 3340 -150 3340 -100 {lab=yb}
N 3340 -100 3380 -100 {lab=yb}
N 3420 -170 3420 -150 {lab=y}
N 3420 -150 3420 -130 {lab=y}
N 3420 -150 3520 -150 {lab=y}
N 3520 -150 3640 -150 {lab=y}
C {capa.sym} 3520 -120 0 0 {name=C30 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 3520 -90 0 0 {name=l82 lab=vss}
