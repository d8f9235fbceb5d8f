* rx_clock: block bench of rx_clkbuf, driven by rx_restore as in spice/rx_clock.sp, into the clock load of eight bits
*
* Bench block_rx_clkbuf of signoff/halswing.toml, run by `signoff sim signoff/halswing.toml block_rx_clkbuf --corner C`:
* signoff supplies the corner's models, temperature and .params (vdd, res_scale, cap_scale, wire_scale), the leaves'
* schematic netlists and the kit's cells (by name; their ports VSS VDD A Y), and runs the post
* `python3 blocks/rx_saff/rx_saff_tb_sample.py clock-post`, which reads rx_clock.dat (written below) and prints the figures
* (its docstring and clock_figures() say how each is taken; tests/test_rx_sample.py checks them on known signals).
*
* The clock path as in spice/rx_clock.sp after its amplifier: a 4 GHz clock, PULSE 0 / vdd with 15 ps edges (first
* rising edge mid at 400 ps) -> kit INVx1 (in the clock rx_amp's place) -> cao -> rx_restore -> cin -> rx_clkbuf
* (xbuf, alone on supply vbuf: its current) -> ck, ckb -> rx_div2.
* Load, as in spice/halswing_slice.sp and spice/rx_slice.sp: the clock spine on each of ck ckb ck2 ck2b ck2q ck2qb;
* rx_clkload7 (the clock pins of the seven other bits); the real bit after its amplifier: its data (PULSE 0 / vdd,
* 15 ps edges, two bits high and two low at 8 Gb/s, edges midway between ck and ckb rising) -> kit INVx1 -> ao ->
* rx_restore -> dr -> the data's matched buffer rx_databuf (xdbuf) -> d (its wire; the buffer's load replica is in
* the leaf, as in rx_slice); two rx_saff (ck, ckb), q, two rx_demux2, rxd0..3 and a kit INVx1 each.
* Every wire load is the levels' (the comments in spice/rx_clock.sp, rx_slice.sp, halswing_slice.sp give their
* lengths and layers); tests/test_rx_sample.py holds this deck's to theirs.
* Supplies: vbuf the clock's rx_clkbuf, vddc the clock's restore and rx_div2 (and rx_clkload7's rails), vddd the
* real bit, vbench the kit inverters.
* Transient from zero (uic), 0.5 ps steps at most, to 4.4 ns; the post measures 1.4 .. 4.4 ns (12 clock periods).
.include ../../spice/halswing_slice.sp

vss vss 0 0
vbuf vddb 0 {vdd}
vvddc vddc 0 {vdd}
vvddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* the clock path
vcks cks vss pulse(0 {vdd} 392.5p 15p 15p 110p 250p)
xcks vss vbench cks cao INVx1_ASAP7_75t_R
cwcao cao vss {0.554f*cap_scale*wire_scale}
xcres cao cin vddc vss rx_restore
cwcin cin vss {0.924f*cap_scale*wire_scale}
xbuf cin ck ckb vddb vss rx_clkbuf
xdiv ck ck2 ck2b ckb ck2q ck2qb vddc vss rx_div2
xload ck ckb ck2 ck2b ck2q ck2qb vddc vss rx_clkload7
* the group's clock spine, 160 um of M6 each
cwck ck vss {28.183f*cap_scale*wire_scale}
cwckb ckb vss {28.183f*cap_scale*wire_scale}
cwck2 ck2 vss {28.183f*cap_scale*wire_scale}
cwck2b ck2b vss {28.183f*cap_scale*wire_scale}
cwck2q ck2q vss {28.183f*cap_scale*wire_scale}
cwck2qb ck2qb vss {28.183f*cap_scale*wire_scale}

* the real bit after its amplifier (spice/rx_slice.sp): the PULSE carries d (kit INVx1 and rx_restore invert)
vds ds vss pulse(0 {vdd} 455p 15p 15p 235p 500p)
xdk vss vbench ds dao INVx1_ASAP7_75t_R
cwdao dao vss {0.554f*cap_scale*wire_scale}
xdres dao dr vddd vss rx_restore
cwdr dr vss {0.924f*cap_scale*wire_scale}
xdbuf dr d vddd vss rx_databuf
cwd d vss {1.845f*cap_scale*wire_scale}
xsa d ck qa qab vddd vss rx_saff
xsb d ckb qb qbb vddd vss rx_saff
cwqa qa vss {1.107f*cap_scale*wire_scale}
cwqb qb vss {1.107f*cap_scale*wire_scale}
xdma qa ck2 ck2b rxd0 rxd2 vddd vss rx_demux2
xdmb qb ck2q ck2qb rxd1 rxd3 vddd vss rx_demux2
cwr0 rxd0 vss {2.309f*cap_scale*wire_scale}
cwr1 rxd1 vss {2.309f*cap_scale*wire_scale}
cwr2 rxd2 vss {2.309f*cap_scale*wire_scale}
cwr3 rxd3 vss {2.309f*cap_scale*wire_scale}
xlr0 vss vbench rxd0 lr0 INVx1_ASAP7_75t_R
xlr1 vss vbench rxd1 lr1 INVx1_ASAP7_75t_R
xlr2 vss vbench rxd2 lr2 INVx1_ASAP7_75t_R
xlr3 vss vbench rxd3 lr3 INVx1_ASAP7_75t_R

.tran 0.5p 4.4n 0 0.5p uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rx_clock.dat v(cin) v(ck) v(ckb) v(dr) v(d) i(vbuf)
.endc
.end
