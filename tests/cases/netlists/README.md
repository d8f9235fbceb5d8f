# The leaves' reference netlists (test cases)

Twelve netlists that scripts/netlist.sh wrote from the leaves' schematics at the commits below, committed as test
cases: tests/test_schematics.py netlists each leaf from blocks/<cell>/<cell>.sch into a temporary folder and holds
it to its case here (the same ports in the same order, and a one-to-one map of devices and inner nets under which
every device keeps its kind, model and sizes and every terminal its net; names aside). They are inputs of that
test, not the build's netlists, which are made at build into build/netlist/ and never committed.

Which schematic each case was netlisted from (read from the cases' history, git log; the "equal" column is
scripts/netlist.sh run again on that commit's schematic and compared with the case, the header comments aside):

| case | netlisted from | at commit | equal | what the test holds the leaf to |
|---|---|---|---|---|
| tx_mux4.spice | cells/tx_mux4.sch | 2584b73 | byte for byte | the first-cut leaf, before it was redrawn with wires (2effc36): the redraw and every edit since keep its circuit |
| tx_pulse.spice | cells/tx_pulse.sch | 2584b73 | byte for byte | the same |
| tx_drive.spice | cells/tx_drive.sch | 2584b73 | byte for byte | the same |
| tx_keeper.spice | cells/tx_keeper.sch | 2584b73 | byte for byte | the same |
| tx_rstring.spice | blocks/tx_rstring/tx_rstring.sch, the group's string (the keepers' string divided by 10, vmid on a divider of its own, 1 pF on each tap) | 3e5fb43, which drew vmid's divider and the decoupling (its message says so) | byte for byte, the header comments aside | the leaf as it was then: it guards against a change of circuit since, not the redraw (the first cut's case, netlisted at 2584b73, matched the redrawn leaf until then) |
| rx_restore.spice | cells/rx_restore.sch | 2584b73 | byte for byte | the same (its netlist today is still byte for byte that one) |
| rx_saff.spice | cells/rx_saff.sch | 2584b73 | byte for byte | the same |
| rx_div2.spice | cells/rx_div2.sch | 2584b73 | byte for byte | the same |
| rx_demux2.spice | cells/rx_demux2.sch | 2584b73 | byte for byte | the same |
| rx_clkbuf.spice | cells/rx_clkbuf.sch | 2584b73 | byte for byte | the same |
| rx_databuf.spice | blocks/rx_databuf/rx_databuf.sch, at half of rx_clkbuf's chain A (N4 27 n / 34 p) with 7.5 fF and 13 / 13 gate fins on its output stage, then 40 um of M6 (two of the clock spine's 20 um segments) to d | the commit that drew the 40 um of M6 (before it, the leaf of the commit that sized it at a half, 83c2dff having drawn it at a quarter) | byte for byte (the header comments aside) | the leaf with the two spine segments: it guards against a change of circuit since then |
| rx_amp.spice | blocks/rx_amp/rx_amp.sch, the second cut with vref (a replica of the code-6 inverter, 7 p / 6 n with its gates at vref, drives the footer's gate; the first cut's n copy removed; header 64 fins, footer 108, legs widened) | the commit that drew that cut (its message says so) | byte for byte, the header comments aside | the leaf as drawn then: it guards against a change of circuit since, not a redraw (earlier cases: ae643b9's, then the first cut with vref's) |

rx_amp's case is not the leaf before it was redrawn. Its first case was (netlisted at 2584b73, committed by
dfc213e), and the redrawn leaf of 2effc36 matched it (the test's comparison, run again on that commit's netlist);
61f6b0b then replaced it with the redrawn leaf's own netlist when the main inverter went to 10 n / 14 p, and
e5362c8 and ae643b9 did again for the bias generator and its rails, and the two cuts with vref did again. Since then the
case is the redrawn leaf's own netlist, so the test compares rx_amp with itself as of its second cut with vref.
tx_rstring's case, likewise, has been the leaf's own netlist since its resistors were divided for a string shared by
the group (by 10), and since 3e5fb43 with vmid on a divider of its own and 1 pF on each tap. The nine others are the first-cut
leaves' netlists, which the redrawn leaves still match.
