#!/usr/bin/env python3
"""Writes the channel's ngspice netlist, `.subckt hs_channel`, from its scikit-rf model and fit.

Run at build; the netlist is generated, never committed:

    python3 scripts/make_channel.py build/channel/channel.spice [--plot docs/channel_loss.png]

The model, the fit and their fixed settings are in halswing/channel.py (no random start: the same netlist every
run). With --plot it also draws |S21| of the model and of the fitted ladder (the ladder by the module's own
nodal analysis of the same elements as the netlist), DC to 16 GHz, into a small PNG.
"""
import argparse
import os
import sys
from pathlib import Path

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from halswing import channel  # noqa: E402


def plot(ladder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(1e7, 16e9, 400)
    model = 20 * np.log10(np.abs(channel.s21(channel.model_network(ladder.params, f))))
    lad = 20 * np.log10(np.abs(channel.s21(channel.ladder_network(ladder.elements, f))))
    fig, ax = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    ax.plot(f / 1e9, model, "k-", lw=2.0, label="scikit-rf model (RLGC line)")
    ax.plot(f / 1e9, lad, "r--", lw=1.2, label=f"fitted ladder, {ladder.n_sections} sections + T line")
    ax.axvline(4, color="0.6", lw=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_title("2 mm trace, 50 ohm ports, neighbours in 50 ohm, bumps excluded", fontsize=8)
    ax.set_xlim(0, 16)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="netlist to write, e.g. build/channel/channel.spice")
    ap.add_argument("--plot", help="also draw |S21| of model and ladder into this PNG")
    args = ap.parse_args(argv)
    ladder = channel.build_ladder()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(channel.spice_text(ladder))
    # the written netlist must read back to the same elements
    back = channel.read_netlist(out.read_text())
    if len(back) != len(ladder.elements):
        raise SystemExit(f"make_channel.py: {out} does not read back ({len(back)} of {len(ladder.elements)} elements)")
    zd, td = ladder.t_line("d")
    print(f"make_channel.py: wrote {out}: {ladder.n_sections} sections, {len(ladder.elements)} elements, "
          f"T line share {ladder.frac:.3f} (d: z0 {zd:.2f} ohm, td {td * 1e12:.2f} ps), "
          f"crowding {ladder.params.crowding:.4f}")
    if args.plot:
        plot(ladder, args.plot)
        print(f"make_channel.py: wrote {args.plot}")


if __name__ == "__main__":
    main()
