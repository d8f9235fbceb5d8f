#!/usr/bin/env python3
"""Draws the slice's floorplan (halswing/floorplan.py) as a small PNG: one group of eight bits and its forwarded
clock on each chiplet, the bumps, each column's stack of leaves and the receive side's clock spine.

    python3 scripts/floorplan.py docs/floorplan.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Circle, Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from halswing import floorplan as fp  # noqa: E402

COLUMNS = fp.BITS_PER_GROUP + 1
CLOCK_COLUMN = fp.BITS_PER_GROUP // 2


def column_x(k):
    return k * fp.LANE_PITCH_UM


def draw_side(ax, title, data_stack, clock_stack, spine, taps=False):
    pitch = fp.LANE_PITCH_UM
    for k in range(COLUMNS):
        x0 = column_x(k)
        clock = k == CLOCK_COLUMN
        # bumps: two staggered rows of 40 um pitch, under the column's lower end
        yb = fp.BUMP_Y_UM[k % 2]
        ax.add_patch(Circle((x0 + pitch / 2, yb), 7, fc="#f2c14e" if clock else "#d9d9d9", ec="k", lw=0.5))
        for name, y, h in (clock_stack if clock else data_stack):
            ax.add_patch(Rectangle((x0 + 1.5, y), pitch - 3, h, fc="#9ecae1" if clock else "#c7e9c0", ec="k", lw=0.4))
        label = "clk" if clock else f"b{k if k < CLOCK_COLUMN else k - 1}"
        ax.text(x0 + pitch / 2, -40.5, label, ha="center", va="center", fontsize=6)
    # the group's forwarded reference (the string's vmid): a bump of its own in the third row, under the clock column
    xr = column_x(CLOCK_COLUMN) + pitch / 2
    ax.add_patch(Circle((xr, fp.BUMP_REF_Y_UM), 5, fc="#a1d99b", ec="k", lw=0.5))
    ax.text(xr, fp.BUMP_REF_Y_UM, "ref", ha="center", va="center", fontsize=4)
    # the leaves' names, once, beside the first column
    for name, y, h in data_stack:
        ax.text(-2, y + h / 2, name, ha="right", va="center", fontsize=6)
    for name, y, h in clock_stack:
        ax.text(column_x(COLUMNS) + 2, y + h / 2, name, ha="left", va="center", fontsize=6, color="#08519c")
    if spine:
        xc = column_x(CLOCK_COLUMN) + pitch / 2
        half = fp.SPINE_UM / 2
        ax.plot([xc - half, xc + half], [fp.SPINE_Y_UM, fp.SPINE_Y_UM], color="#cb181d", lw=2)
        ax.text(xc, 47, f"red: the clock spine on M6, y = {fp.SPINE_Y_UM:.0f} um over the flops, {fp.SPINE_UM:.0f} um "
                "on each of six nets", ha="center", fontsize=6, color="#cb181d")
    if taps:
        # the taps' spine: the group's one string in the clock's column, its taps along the group on M6
        y = fp.TAPS_Y_UM
        ax.plot([column_x(0) + pitch / 2, column_x(COLUMNS - 1) + pitch / 2], [y, y], color="#6a51a3", lw=1.5)
        ax.text(column_x(CLOCK_COLUMN) + pitch / 2, 47, f"purple: the taps' spine on M6 from the group's one string (clock "
                f"column), {fp.SPINE_UM / 2:.0f} um each way, to every column's keeper", ha="center", fontsize=6,
                color="#6a51a3")
    ax.set_title(title, fontsize=8)
    ax.set_xlim(-95, column_x(COLUMNS) + 80)
    ax.set_ylim(-58, 52)
    ax.set_aspect("equal")
    ax.axis("off")


def main(out):
    fig, axes = plt.subplots(2, 1, figsize=(7.2, 5.0), dpi=110)
    draw_side(axes[0], "TX chiplet: one group (8 data lanes and the clock's, 20 um pitch; bumps 40 um, two rows)",
              [(n, y, h) for n, y, h in fp.TX_STACK if n != "tx_rstring"],
              [(n.replace("tx_driver", "tx_driver replica").replace("tx_rstring", "tx_rstring (the group's)"), y, h)
               for n, y, h in fp.TX_STACK[:3]], False, taps=True)
    draw_side(axes[1], "RX chiplet: the same group, the clock's column in the middle driving the spine",
              fp.RX_STACK, fp.RX_CLOCK_STACK, True)
    fig.text(0.5, 0.01, "Drawn by scripts/floorplan.py from halswing/floorplan.py (on paper: the kit has no analog "
             "layout). y inward from the bumps, um.", ha="center", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: scripts/floorplan.py OUT.png")
    main(sys.argv[1])
