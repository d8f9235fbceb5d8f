#!/usr/bin/env python3
"""The README's table of results: every row of the specification at every corner, from the figures that a signoff
run wrote (its spec/values.csv), with the limits from the locked limits file.

    python3 scripts/results_table.py VALUES_CSV [--limits signoff/halswing.limits.toml]

prints a Markdown table: a line a row, a column for each corner with wire loads as estimated and with them doubled
(wire_scale 2), a dash where the row has no figure there (a row that runs at fewer corners, or a run that gave no
value, which the sign-off lists). Values print as signoff wrote them, to four significant figures; a row with several
values at one place (one a mismatch seed) prints their range and count.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


def place(where):
    """(corner, wire_scale) of a values.csv 'where' such as 'tt', 'ss wire_scale=2.0' or 'ff wire_scale=1.0'."""
    parts = where.split()
    if not parts or parts[0] not in CORNERS:
        raise ValueError(f"unknown place {where!r}")
    wire = 1.0
    for part in parts[1:]:
        name, _, value = part.partition("=")
        if name != "wire_scale" or not value:
            raise ValueError(f"unknown place {where!r}")
        wire = float(value)
    return parts[0], wire


def read_values(path):
    """{row: {(corner, wire): [values]}} from values.csv (a row with samples, such as one value a mismatch seed, has
    several at one place); raises on a missing file, column or unreadable value."""
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        need = {"row", "where", "value", "unit"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise ValueError(f"{path}: columns {reader.fieldnames}, need {sorted(need)}")
        out = {}
        for rec in reader:
            out.setdefault(rec["row"], {}).setdefault(place(rec["where"]), []).append(float(rec["value"]))
    if not out:
        raise ValueError(f"{path}: no figures")
    return out


def cell(values):
    """One value as it is; several (one a seed) as their range and count."""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)})"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    if "max" in spec:
        return f"<= {spec['max']:g}"
    return "printed"


def table(values, specs):
    cols = [(c, 1.0) for c in CORNERS] + [(c, 2.0) for c in CORNERS]
    head = "| row | limit | unit | " + " | ".join(f"{c}" if w == 1.0 else f"{c} wires x2" for c, w in cols) + " | source |"
    lines = [head, "|" + "---|" * (len(cols) + 4)]
    for spec in specs:
        name = spec["name"]
        got = values.get(name, {})
        cells = []
        for col in cols:
            cells.append(cell(got[col]) if col in got else "-")
        source = "model" if spec["figure"].startswith("model.") else (
            "logic (Icarus)" if spec["figure"].startswith("logic.") else "transistors")
        if spec["figure"].startswith("lane.model_"):
            source = "model against transistors"
        if spec["figure"].startswith("channel."):
            source = "channel ladder in ngspice"
        if spec["figure"].startswith("flow."):
            source = "the logic's routed layout (OpenROAD flow)"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("values")
    ap.add_argument("--limits", default=str(Path(__file__).resolve().parent.parent / "signoff/halswing.limits.toml"))
    args = ap.parse_args(argv)
    specs = tomllib.loads(Path(args.limits).read_text())["spec"]
    print(table(read_values(args.values), specs))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
