#!/usr/bin/env python3
"""Bench block_rx_spine: the group's clock spine, each data column's clock delay from the root, and the skew.

    python3 blocks/rx_clkbuf/rx_clkbuf_tb_spine.py   run by signoff (bench block_rx_spine): reads $SIGNOFF_HEADER
                                                     (models, the corner's .params and temperature), $SIGNOFF_NETLIST
                                                     (the leaves as netlisted from xschem: transistors), works in
                                                     $SIGNOFF_DIR.

One deck (halswing.blocks.spine_deck, the one that block_params runs for the model's per-column delays), one ngspice
run, one thread, no .measure: the clock path of spice/rx_clock.sp after its amplifier (a 4 GHz PULSE with 15 ps
edges through a kit INVx1, rx_restore, rx_clkbuf, rx_div2) driving rx_spine, the group's clock spine of
spice/halswing_slice.sp (six RC ladders of 20 um M6 segments from the clock's column 4 to the data columns 0..3 and
5..8), one bit's clock pins (rx_clkload1) on each tap but column 0's, where the real bit sits after its amplifier
(rx_restore, rx_databuf, two rx_saff, two rx_demux2); beside it on the same source a second copy of the clock path
with the group's load lumped at its root as the block simulations' clock copies take it (the whole spine's wire on
each net, rx_clkload7 and one more bit's pins). Transient from zero (uic) to 2.9 ns at 0.5 ps steps; the figures
from 1.2 ns on (six or seven rising edges of ck and of ckb at the root), halswing.blocks.spine_figures.
Printed ("name = number"):
  ck_delay_colK_ps, ckb_delay_colK_ps   ck's (ckb's) rising edge at column K's tap after the root's, at vdd/2, the
                                        mean over the window's edges (K = 0..3, 5..8)
  ck_root_vs_lumped_ps, ckb_...         the spine's root's rising edge after the lumped copy's (negative: the
                                        ladder's resistance shields the far columns' load from the buffer)
  ck_vs_lumped_colK_ps, ckb_...         column K's tap after the lumped copy's edge: what the model adds to the
                                        decision instants of column K's lines (Params.spine_ck_ps, spine_ckb_ps)
  ck_elmore_colK_ps                     the ladder's Elmore delay from the root to column K, its wires alone
                                        (halswing.floorplan.spine_elmore_ps at the run's wire_scale)
  ck_skew_ps, ckb_skew_ps               the far columns' delay less the near ones' (column 0 less column 3: the
                                        lane's side; column 8 less 5 is printed as ck_skew_right_ps ...)
  ck_skew_group_ps, ckb_skew_group_ps   the greatest less the least delay over the eight data columns
  spine_edges                           rising edges at the root that every tap followed
Exits non-zero when the run fails or a tap misses an edge (halswing.blocks.spine_figures).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from halswing import blocks, floorplan  # noqa: E402
from halswing.sim.ngspice import Runner, Setup  # noqa: E402


def wire_scale(setup):
    m = re.search(r"\bwire_scale\s*=\s*\{?\s*([-+0-9.eE]+)", setup.header.read_text())
    if not m:
        raise RuntimeError(f"{setup.header}: no .param wire_scale")
    return float(m.group(1))


def main():
    setup = Setup.from_environment()
    runner = Runner(setup)
    fig = blocks.spine_delays(runner)
    ws = wire_scale(setup)
    print(f"spine_edges = {fig['edges']}")
    for net in ("ck", "ckb"):
        for k in floorplan.DATA_COLUMNS:
            print(f"{net}_delay_col{k}_ps = {fig[net][k] * 1e12:.3f}")
    for k in floorplan.DATA_COLUMNS:
        print(f"ck_elmore_col{k}_ps = {floorplan.spine_elmore_ps(k, wire_scale=ws):.3f}")
    for net in ("ck", "ckb"):
        print(f"{net}_root_vs_lumped_ps = {fig['root_vs_lumped'][net] * 1e12:.3f}")
        for k in floorplan.DATA_COLUMNS:
            print(f"{net}_vs_lumped_col{k}_ps = {fig['vs_lumped'][net][k] * 1e12:.3f}")
    for net in ("ck", "ckb"):
        d = fig[net]
        print(f"{net}_skew_ps = {(d[0] - d[3]) * 1e12:.3f}")
        print(f"{net}_skew_right_ps = {(d[8] - d[5]) * 1e12:.3f}")
        print(f"{net}_skew_group_ps = {(max(d.values()) - min(d.values())) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"block_rx_spine failed: {error}", file=sys.stderr)
        sys.exit(1)
