#!/usr/bin/env python3
"""How each lane and model row moves when every wire load is doubled: a Markdown table from the figures of one
signoff run (a CI run's build/signoff/halswing), made by this script.

    python3 scripts/wire_moves.py RUN_DIR [--limits signoff/halswing.limits.toml]

For every row whose figure bench lane or bench model prints, at each corner it holds at: the figure with wire loads
as estimated (the row's own value in RUN_DIR/spec/values.csv), the figure with them doubled, and the change. The
doubled figure is the row's *_wire2x twin where the specification has one (prbs_corners and prbs_wire2x, ...);
otherwise it is what bench lane printed for the same figure in its run at wire_scale 2 at that corner
(RUN_DIR/spec/lane/CORNER_wire_scale_2.0/command.log; bench lane runs bench model's script first, so the model's
figures are printed there too, but for its statistical eye and transmitter window, which only bench model makes:
those print "-" with doubled wires, as does the training's time where the training stopped with its fail flag). A
second table splits the energy a bit by block at tt (bench lane's energy_*_fj).
A missing file, a row without its figure, or a log line that does not parse stops the script.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CORNERS, read_values  # noqa: E402

BENCHES = ("lane", "model")
TWINS = {"prbs_corners": "prbs_wire2x", "prbs_bits": "prbs_bits_wire2x", "rx_swing": "rx_swing_wire2x",
         "eye_width": "eye_width_wire2x", "energy": "energy_wire2x"}
# Bench model's figures that bench lane does not make (it stops the model's part after the training): with doubled
# wires these rows have no figure, printed as "-".
LANE_SKIPS = {"stat_eye_width_ui", "tx_window_codes"}
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_rows(values_csv):
    """{(row, corner, wire_scale): value} from a run's values.csv (results_table.read_values, which raises on a
    missing file, column or unreadable value); a place with several values (a row with samples) keeps its first."""
    return {(row, corner, wire): vals[0] for row, places in read_values(values_csv).items()
            for (corner, wire), vals in places.items()}


def read_printed(log):
    """{name: value} of the figures a bench's command log printed ("name = number"; '#' lines are notes). A line
    of the form name = X whose X is not a number stops it."""
    out = {}
    for line in Path(log).read_text().splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{log}: figure line not understood: {line!r}") from None
    if not out:
        raise ValueError(f"{log}: no figure printed")
    return out


def lane_log(run, corner, wire):
    folder = corner if wire == 1.0 else f"{corner}_wire_scale_{wire:.1f}"
    path = Path(run) / "spec" / "lane" / folder / "command.log"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    return path


def moves(run, limits):
    """[(row, corner, estimated, doubled, change)] for every lane and model row at each of its corners."""
    specs = {s["name"]: s for s in limits["spec"]}
    values = read_rows(Path(run) / "spec" / "values.csv")
    printed = {}
    out = []
    for name, spec in specs.items():
        bench, _, figure = spec["figure"].partition(".")
        if bench not in BENCHES or "wire_scale" in spec.get("at", {}) or spec.get("samples"):
            continue
        for corner in spec.get("corners", CORNERS):
            if (name, corner, 1.0) not in values:
                raise ValueError(f"row {name} has no figure at {corner} in the run")
            est = values[(name, corner, 1.0)]
            twin = TWINS.get(name)
            if twin and (twin, corner, 2.0) in values:
                dbl = values[(twin, corner, 2.0)]
            else:
                if corner not in printed:
                    printed[corner] = read_printed(lane_log(run, corner, 2.0))
                if figure in printed[corner]:
                    dbl = printed[corner][figure]
                elif bench == "model" and figure in LANE_SKIPS:
                    dbl = None
                elif figure == "training_us" and "training_stopped_us" in printed[corner]:
                    dbl = None  # the training stopped with its fail flag: the row has no figure (bench link.py)
                else:
                    raise ValueError(f"bench lane printed no {figure} at {corner}, wire_scale 2")
            out.append((name, corner, est, dbl, None if dbl is None else dbl - est))
    return out


PRBS_BLOCKS = "energy_prbs_"  # bench lane's energy_prbs_BLOCK_fj: a block's share over the PRBS7 bits alone


def block_energies(printed, prbs=False):
    """{block: fJ a bit} from bench lane's printed figures: energy_BLOCK_fj, each block's share over the whole
    pattern, or with `prbs` energy_prbs_BLOCK_fj, its share over the pattern's PRBS7 bits alone (never one for
    the other)."""
    prefix = PRBS_BLOCKS if prbs else "energy_"
    return {k[len(prefix):-len("_fj")]: v for k, v in printed.items()
            if k.startswith(prefix) and k.endswith("_fj") and (prbs or not k.startswith(PRBS_BLOCKS))}


def energy_split(run, corner="tt"):
    """[(block, estimated fJ, doubled fJ)] from bench lane's energy_*_fj at the corner, wire_scale 1 and 2 (the
    whole pattern's, block_energies)."""
    one, two = (block_energies(read_printed(lane_log(run, corner, w))) for w in (1.0, 2.0))
    if not one:
        raise ValueError(f"bench lane printed no energy by block at {corner}")
    missing = [f"energy_{k}_fj" for k in one if k not in two]
    if missing:
        raise ValueError(f"bench lane printed {missing} at {corner} but not with wire_scale 2")
    return [(k, one[k], two[k]) for k in one]


def table(rows, split):
    lines = ["| row | corner | wires as estimated | wires doubled | change |", "|---|---|---|---|---|"]
    for name, corner, est, dbl, change in rows:
        if dbl is None:
            lines.append(f"| {name} | {corner} | {est:.4g} | - | - |")
        else:
            lines.append(f"| {name} | {corner} | {est:.4g} | {dbl:.4g} | {change:+.4g} |")
    lines += ["", "| block (energy a bit at tt, fJ) | wires as estimated | wires doubled | change |",
              "|---|---|---|---|"]
    for block, est, dbl in sorted(split, key=lambda r: -(r[2] - r[1])):
        lines.append(f"| {block} | {est:.3g} | {dbl:.3g} | {dbl - est:+.3g} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--limits", default="signoff/halswing.limits.toml")
    args = ap.parse_args(argv)
    limits = tomllib.loads(Path(args.limits).read_text())
    print(table(moves(args.run, limits), energy_split(args.run)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"wire_moves: {error}")
