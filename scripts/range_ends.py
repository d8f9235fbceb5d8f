#!/usr/bin/env python3
"""The range's other ends: a Markdown table from the bench lane runs of make range-ends, made by this script.

    python3 scripts/range_ends.py RANGE_DIR --run "which runs" --md docs/range_ends.md [--allow-not-run]
        [--limits signoff/halswing.limits.toml]

RANGE_DIR holds one signoff sim folder a point (POINTS: the two chiplets' supplies at opposite ends of +-5 % at tt,
and the die at ss and ff with the interposer's R and C at -15 % and +15 %), each with its exit status <point>.rc, its
start and end times (.start, .end), signoff sim's own output (.log) and the tree it ran on (.tree: the commit and
the count of changed tracked files) beside it. Each run's figures are what its bench lane printed
(spec/lane/<point folder>/command.log, "name = number"); the run's point is checked against its header.spice (first
line "* CORNER name=value ...", exactly the point's names and values).

Each run is held against the rows of the locked limits that hold at its corner with wire loads as estimated (a row
of a lane figure whose corners take the run's corner and whose `at` wire_scale, 1 when it has none, is 1), as
scripts/scan_iref.py holds its runs: a stretch row is shown and is no failure.

A run folder, log, header, tree file or figure line that is missing or garbled stops the script (exit 1), as does a
run that printed none of the table's figures without a '# ERROR' line. A run that stopped with a '# ERROR' line is a
result (its rows have no figure, so they fail). A point with no run folder and no .rc file, or a run that has not
ended (its folder without its .rc file), is an error unless --allow-not-run is given, when it is listed as not run
or not ended.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from scan_iref import (MARGINS, CODES, ScanError, fmt, holds, limit_text, point_dir, read_header,  # noqa: E402
                       read_limits, read_rc, read_time, rows_at, worst_margin)
from wire_moves import read_printed  # noqa: E402

# point: (corner, {--at name: value}, what it is). The Makefile's RANGE_AT_<point> gives the same (tests hold them).
POINTS = {
    "tt_txhi_rxlo": ("tt", {"wire_scale": 1.0, "vdd_tx": 0.735, "vdd_rx": 0.665},
                     "tt, transmitter chiplet at 0.735 V, receiver chiplet at 0.665 V"),
    "tt_txlo_rxhi": ("tt", {"wire_scale": 1.0, "vdd_tx": 0.665, "vdd_rx": 0.735},
                     "tt, transmitter chiplet at 0.665 V, receiver chiplet at 0.735 V"),
    "ss_line_m15": ("ss", {"wire_scale": 1.0, "line_res_scale": 0.85, "line_cap_scale": 0.85},
                    "die at ss, the interposer's R and C at -15 %"),
    "ff_line_p15": ("ff", {"wire_scale": 1.0, "line_res_scale": 1.15, "line_cap_scale": 1.15},
                    "die at ff, the interposer's R and C at +15 %"),
}
FIGURES = ("bit_errors", "bits_checked", "rx_swing_mv", "eye_width_ui", *MARGINS, *CODES)  # printed at every point
OFFSETS = ("model_supply_tx_offset_mv", "model_supply_rx_offset_mv")  # printed where the model takes the supplies


SIGNOFF_ROW = re.compile(r"^row (\w+), (\w+)(?::| |$)")


def signoff_missed(path):
    """The rows that signoff sim printed as not met in its own output <point>.log ("row NAME, STATUS: ..." or "row
    NAME, STATUS on ...": met and measured are met)."""
    if not path.is_file():
        raise ScanError(f"{path} is missing (signoff sim's own output)")
    found = [SIGNOFF_ROW.match(line) for line in path.read_text().splitlines()]
    return [m.group(1) for m in found if m and m.group(2) not in ("met", "measured")]


def command_line(point):
    """The signoff sim command line of a point (its folder under RANGE_DIR given as --out)."""
    corner, at, _ = POINTS[point]
    return (f"signoff sim signoff/halswing.toml lane --corner {corner} "
            + " ".join(f"--at {k}={v:g}" for k, v in at.items()))


def read_tree(path):
    """(commit, changed tracked files) from a run's .tree file: a 40-digit commit and a count, a line each."""
    if not path.is_file():
        raise ScanError(f"{path} is missing (the run's commit)")
    words = path.read_text().split()
    if len(words) != 2 or not re.fullmatch(r"[0-9a-f]{40}", words[0]) or not words[1].isdigit():
        raise ScanError(f"{path}: expected a commit and a count of changed tracked files, got {words}")
    return words[0], int(words[1])


def read_point(range_dir, point, limits, allow_not_run=False):
    """One point's run: a dict of its times, exit status, tree, printed figures and rows; or a dict with
    'not_run' ('not run' or 'not ended') where allow_not_run lets a missing or unfinished run stand."""
    corner, at, _ = POINTS[point]
    folder, rc_path = range_dir / point, range_dir / f"{point}.rc"
    if not folder.exists() and not rc_path.exists():
        if allow_not_run:
            return {"name": point, "not_run": "not run"}
        raise ScanError(f"{folder}: no run (give --allow-not-run to list it as not run)")
    if not folder.is_dir():
        raise ScanError(f"{folder}: no run folder beside {rc_path.name}")
    if not rc_path.is_file():
        if allow_not_run:
            return {"name": point, "not_run": "not ended", "start": read_time(range_dir / f"{point}.start")}
        raise ScanError(f"{rc_path} is missing: the run {point} has not ended (or its status was lost)")
    where = point_dir(folder, "lane")
    got_corner, params = read_header(where / "header.spice")
    if got_corner != corner or set(params) != set(at) or any(abs(params[k] - v) > 1e-9 for k, v in at.items()):
        raise ScanError(f"{where}/header.spice: its point is {got_corner} {params}, not {corner} {at}")
    log = where / "command.log"
    if not log.is_file():
        raise ScanError(f"{log} is missing")
    errors = [line.strip() for line in log.read_text().splitlines() if line.startswith("# ERROR")]
    try:
        printed = read_printed(log)
    except ValueError as error:
        if errors and "no figure printed" in str(error):
            printed = {}
        else:
            raise ScanError(str(error)) from None
    lost = [f for f in FIGURES if f not in printed]
    if lost and not errors:
        raise ScanError(f"{log}: bench lane printed no {', '.join(lost)} and no '# ERROR' line")
    commit, changed = read_tree(range_dir / f"{point}.tree")
    run = {"name": point, "not_run": None, "corner": corner, "rc": read_rc(rc_path), "printed": printed,
           "error": errors[0] if errors else None, "stopped": bool(lost), "commit": commit, "changed": changed,
           "start": read_time(range_dir / f"{point}.start"), "end": read_time(range_dir / f"{point}.end"),
           "signoff_missed": signoff_missed(range_dir / f"{point}.log")}
    if run["start"] is None or run["end"] is None:
        raise ScanError(f"{range_dir}: {point}.start or {point}.end is missing beside its .rc")
    specs = rows_at(limits, "lane", corner, 1.0)
    run["rows"] = [(spec, printed.get(spec["figure_name"]), holds(spec, printed.get(spec["figure_name"])))
                   for spec in specs]
    run["fails"] = [spec["name"] for spec, _, ok in run["rows"] if not ok and not spec.get("stretch")]
    return run


def read_range(range_dir, limits, allow_not_run=False):
    """{point: run} for every point of POINTS, in their order."""
    range_dir = Path(range_dir)
    if not range_dir.is_dir():
        raise ScanError(f"{range_dir}: no such folder")
    runs = {point: read_point(range_dir, point, limits, allow_not_run) for point in POINTS}
    if all(run["not_run"] for run in runs.values()):
        raise ScanError(f"{range_dir}: none of the points' runs is there")
    return runs


def verdict(run):
    if run["not_run"]:
        return run["not_run"]
    if run["stopped"]:
        return f"stopped: {run['error']}"
    return "every row holds" if not run["fails"] else "fails " + ", ".join(run["fails"])


def markdown(runs, run_name):
    lines = ["# The range's other ends", "",
             f"Runs: {run_name}. Generated by scripts/range_ends.py (`make range-ends-table`) from the runs' own "
             "folders; do not edit. Every figure below is from the transistors (bench lane: the one data bit and its "
             "forwarded clock in ngspice, at the codes the logic trained on the model at that point).", "",
             "The points: tt with the two chiplets' supplies at opposite ends of +-5 % (`--at vdd_tx`, `--at "
             "vdd_rx`: the lane's transmitter and receiver chiplets each on its own supply; the model, and so the "
             "training on it, takes each chiplet's DC offset from vdd through the supply sensitivities that the "
             "block simulations measure, a DC linearisation: the model's notes, \"The two chiplets' supply set "
             "points\"), and the die at ss and at ff with the interposer's R and C (the channel, the bumps and the "
             "forwarded reference's trace and bumps) at -15 % and +15 % apart from the die's own (`--at "
             "line_res_scale`, `--at line_cap_scale`; the die's wire loads keep the corner's res_scale and "
             "cap_scale). Wire loads as estimated at every point (`--at wire_scale=1`).", ""]
    head = ["point", "bits wrong", "bits checked", "rx swing mV", "flop-input eye UI", "least sampling margin ps",
            "codes dtc/drc/ctc/crc", "rows", "commit"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for point, run in runs.items():
        what = f"{point} ({POINTS[point][2]})"
        if run["not_run"]:
            lines.append(f"| {what} | " + " | ".join([run["not_run"]] + ["-"] * (len(head) - 2)) + " |")
            continue
        p = run["printed"]
        value, name = worst_margin(p)
        least = f"{fmt(value)} ({name.replace('_flop', '').replace('_ps', '')})" if name else "-"
        commit = run["commit"][:12] + (f" with {run['changed']} changed tracked files" if run["changed"] else "")
        cells = [what, fmt(p.get("bit_errors")), fmt(p.get("bits_checked")), fmt(p.get("rx_swing_mv")),
                 fmt(p.get("eye_width_ui")), least, "/".join(fmt(p.get(k)) for k in CODES), verdict(run), commit]
        lines.append("| " + " | ".join(cells) + " |")
    done = {point: run for point, run in runs.items() if not run["not_run"]}
    if done:
        lines += ["", "The rows each run is held against: the locked limits' lane rows at its corner with wire loads "
                  "as estimated (a stretch row is shown and is no failure). These points are the range's ends, not "
                  "the sign-off's corners: the sign-off holds the rows at the corners as the specification sets them.",
                  ""]
        names = []
        for run in done.values():
            for spec, _, _ in run["rows"]:
                if spec["name"] not in names:
                    names.append(spec["name"])
        lines += ["| point | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
        for point, run in done.items():
            got = {spec["name"]: (spec, v, ok) for spec, v, ok in run["rows"]}
            cells = []
            for name in names:
                if name not in got:
                    cells.append("")
                    continue
                spec, v, ok = got[name]
                cells.append(f"{fmt(v)} ({limit_text(spec)}) " + ("holds" if ok else "fails")
                             + " (stretch)" * bool(spec.get("stretch")))
            lines.append(f"| {point} | " + " | ".join(cells) + " |")
        offsets = {point: run["printed"] for point, run in done.items() if all(k in run["printed"] for k in OFFSETS)}
        if offsets:
            lines += ["", "The model's supply offsets as the runs printed them (transmitter, receiver, mV from vdd): "
                      + "; ".join(f"{point} {fmt(p[OFFSETS[0]])}, {fmt(p[OFFSETS[1]])}" for point, p in offsets.items())
                      + "."]
    lines += ["", "## The runs", "",
              "| point | command | start | end | exit status | rows signoff sim printed as missed |",
              "|---|---|---|---|---|---|"]
    for point, run in runs.items():
        cmd = f"`{command_line(point)} --out RANGE_DIR/{point}`"
        if run["not_run"]:
            lines.append(f"| {point} | {cmd} | {run.get('start') or '-'} | - | {run['not_run']} | - |")
            continue
        lines.append(f"| {point} | {cmd} | {run['start']} | {run['end']} | {run['rc']} | "
                     f"{', '.join(run['signoff_missed']) or 'none'} |")
    lines += ["", "signoff sim exits 1 when a row it holds fails; it holds every lane row at the run's one point, so "
              "that it names the *_wire2x rows too, which this table leaves to the sign-off's runs with doubled "
              "wires. Not run here: these ends with doubled wires, the supply ends at ss and ff, the line's ends at "
              "tt, the temperatures' ends."]
    missing = [f"{point} ({run['not_run']})" for point, run in runs.items() if run["not_run"]]
    lines.append("")
    lines.append("Points without a finished run: " + (", ".join(missing) if missing else "none") + ".")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("range_dir")
    ap.add_argument("--run", required=True, help="which runs (named in the page's first line)")
    ap.add_argument("--md", required=True)
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "halswing.limits.toml"))
    ap.add_argument("--allow-not-run", action="store_true", help="list a point with no run (or not ended) as such")
    args = ap.parse_args(argv)
    try:
        if not args.run.strip():
            raise ScanError("--run is empty: name the runs")
        limits = read_limits(args.limits)
        runs = read_range(args.range_dir, limits, args.allow_not_run)
        Path(args.md).write_text(markdown(runs, args.run.strip()))
    except (ScanError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"range_ends: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
