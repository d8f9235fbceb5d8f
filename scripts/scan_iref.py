#!/usr/bin/env python3
"""The margin scan against the receiver's current: a Markdown table and a plot from the bench lane runs of make
scan-iref (and the bench model runs beside them), made by this script.

    python3 scripts/scan_iref.py SCAN_DIR --scales "1 0.5 0.25 0.35 0.75" --run "which run" \\
        --md docs/scan_iref.md --png docs/scan_iref.png [--allow-not-run] [--limits signoff/halswing.limits.toml]

SCAN_DIR holds one signoff sim folder a run, <place>_<S> (place tt: corner tt, wire loads as estimated; place
ss_wire2: corner ss, every wire load doubled; S the scale on the bench's reference current, `--at iref_scale=S`),
with its exit status <place>_<S>.rc and its start and end times (.start, .end) beside it, and tree.txt (the commit,
the count of changed tracked files and the scan's start). Each run's figures are what its bench lane printed
(spec/lane/<point>/command.log, "name = number"); the run's place is checked against its header.spice (first line
"* CORNER iref_scale=S wire_scale=W") and the reference current is read from its lane decks' source line
("iiref vbench iref VALUE", every segment the same). Folders model_ss_<S> (bench model at ss, wire loads as
estimated, at scale S) are read too where present: the model's statistical eye and its rows.

Each lane run is held against the rows of the locked limits that hold at its place (a row of a lane figure whose
corners take the run's corner and whose `at` wire_scale, 1 when it has none, is the run's): a stretch row is shown
and does not bound the scan. The lowest scale found is the lowest S such that at it and at every scanned S above it
every such row holds at both places and the flop-input eye at ss with doubled wires is at least EYE_SS_WIRE2_UI.

A run folder, log, header, deck line or figure that is missing or garbled stops the script (exit 1), as does a run
that printed no figure at all without a '# ERROR' line. A run that stopped with a '# ERROR' line is a result (its
rows have no figure, so they fail). A point with no run folder and no .rc file is an error unless --allow-not-run
is given, when it is listed as not run, as is then a run that has not ended (its folder without its .rc file).
"""
import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wire_moves import read_printed  # noqa: E402

EYE_SS_WIRE2_UI = 0.6  # the flop-input eye that the scan asks at ss with doubled wires, beyond the row's 0.5 UI
PLACES = {"tt": ("tt", 1.0, "tt"), "ss_wire2": ("ss", 2.0, "ss, wires x2")}  # place: corner, wire_scale, its name
EXTRA_PLACES = {"ff": ("ff", 1.0, "ff")}  # read where a run is there (make scan-run-ff_S): shown, not the scan's bound
ALL_PLACES = PLACES | EXTRA_PLACES
MARGINS = ("ck_flop_after_ps", "ck_flop_before_ps", "ckb_flop_after_ps", "ckb_flop_before_ps")
CODES = ("code_dtc", "code_drc", "code_ctc", "code_crc")  # the trained codes of the lane's data and clock line
FIGURES = ("rx_amp_current_ua", "rxc_amp_current_ua", "eye_width_ui", *MARGINS, "bit_errors", "bits_checked",
           "rx_swing_mv", *CODES)  # printed by bench lane at every place
ENERGY = ("energy_pj_per_bit", "energy_prbs_pj_per_bit")  # printed where the lane's energy meters are (tt)
IREF_LINE = re.compile(r"^iiref\s+vbench\s+iref\s+(\S+)\s*$", re.M)
SCALE_TEXT = re.compile(r"[0-9]+(\.[0-9]*)?|\.[0-9]+")


class ScanError(ValueError):
    """An input of the scan is missing or garbled."""


def scale_of(text):
    """A scale as the Makefile names it (1, 0.5, .35): a whole positive number or decimal."""
    if not SCALE_TEXT.fullmatch(text) or not float(text) > 0:
        raise ScanError(f"scale {text!r} is not a whole positive number or decimal")
    return float(text)


def read_header(path):
    """(corner, {name: value}) from the first line of a signoff header.spice, "* CORNER name=value ..."."""
    if not path.is_file():
        raise ScanError(f"{path} is missing")
    first = path.read_text().splitlines()[:1]
    words = first[0].split() if first else []
    if len(words) < 2 or words[0] != "*":
        raise ScanError(f"{path}: first line {first!r} is not '* CORNER name=value ...'")
    params = {}
    for word in words[2:]:
        name, eq, value = word.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise ScanError(f"{path}: {word!r} in its first line is not name=number") from None
        if not eq:
            raise ScanError(f"{path}: {word!r} in its first line is not name=number")
    return words[1], params


def read_iref(point_dir):
    """The reference current (A) of the lane decks in spec/lane/<point>/segment*/lane.sp: their one iiref line each,
    all the same."""
    decks = sorted(point_dir.glob("segment*/lane.sp"))
    if not decks:
        raise ScanError(f"{point_dir}: no segment*/lane.sp (the lane's decks)")
    values = set()
    for deck in decks:
        found = IREF_LINE.findall(deck.read_text())
        if len(found) != 1:
            raise ScanError(f"{deck}: expected one line 'iiref vbench iref VALUE', found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ScanError(f"{deck}: iiref's value {found[0]!r} is not a number") from None
        if not value > 0:
            raise ScanError(f"{deck}: iiref's value {found[0]!r} is not positive")
        values.add(value)
    if len(values) != 1:
        raise ScanError(f"{point_dir}: the segments' decks hold different iref values {sorted(values)}")
    return values.pop()


SIGNOFF_ROW = re.compile(r"^row (\w+), (\w+) ")


def signoff_missed(path):
    """The rows that signoff sim itself printed as not met in its log <run>.log ("row NAME, STATUS ..."; met and
    measured are met). signoff sim holds every row of the bench at the run's one point (its --at wire_scale stands
    in for each row's own), so this names rows that the sign-off holds elsewhere too."""
    if not path.is_file():
        raise ScanError(f"{path} is missing (signoff sim's own output)")
    lines = [SIGNOFF_ROW.match(line) for line in path.read_text().splitlines()]
    return [m.group(1) for m in lines if m and m.group(2) not in ("met", "measured")]


def read_rc(path):
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9]+", text):
        raise ScanError(f"{path}: exit status {text!r} is not a number")
    return int(text)


def read_time(path):
    if not path.is_file():
        return None
    text = path.read_text().strip()
    if not re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", text):
        raise ScanError(f"{path}: {text!r} is not a UTC time YYYY-MM-DDTHH:MM:SSZ")
    return text


def point_dir(folder, bench):
    """The one spec/<bench>/<point> folder of a signoff sim run folder."""
    found = sorted(p for p in (folder / "spec" / bench).glob("*") if p.is_dir())
    if len(found) != 1:
        raise ScanError(f"{folder}/spec/{bench}: expected one point folder, found {len(found)}")
    return found[0]


def read_run(scan_dir, place, scale_text, bench="lane", unfinished_ok=False):
    """One run of the scan: a dict with its place, scale, times, exit status, iref, printed figures and, where it
    stopped, its error line; or None where neither its folder nor its .rc file exists (not run), and with
    unfinished_ok where its folder exists without its .rc file (a run that has not ended: not run either)."""
    corner, wire, _ = ALL_PLACES[place] if bench == "lane" else ("ss", 1.0, "ss")
    name = f"{place}_{scale_text}"
    folder, rc_path = scan_dir / name, scan_dir / f"{name}.rc"
    if not folder.exists() and not rc_path.exists():
        return None
    if not folder.is_dir():
        raise ScanError(f"{folder}: no run folder beside {rc_path.name}")
    if not rc_path.is_file():
        if unfinished_ok:
            return None
        raise ScanError(f"{rc_path} is missing: the run {name} has not ended (or its status was lost)")
    where = point_dir(folder, bench)
    got_corner, params = read_header(where / "header.spice")
    scale = scale_of(scale_text)
    want = {"iref_scale": scale, "wire_scale": wire}
    if got_corner != corner or any(not math.isclose(params.get(k, 1.0), v, rel_tol=1e-9) for k, v in want.items()):
        raise ScanError(f"{where}/header.spice: its point is {got_corner} {params}, not {corner} {want}")
    log = where / "command.log"
    if not log.is_file():
        raise ScanError(f"{log} is missing")
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines() if line.startswith("# ERROR")]
    try:
        printed = read_printed(log)
    except ValueError as error:
        if errors and "no figure printed" in str(error):
            printed = {}
        else:
            raise ScanError(str(error)) from None
    run = {"name": name, "place": place, "corner": corner, "wire": wire, "scale": scale, "scale_text": scale_text,
           "rc": read_rc(rc_path), "start": read_time(scan_dir / f"{name}.start"),
           "end": read_time(scan_dir / f"{name}.end"), "printed": printed, "error": errors[0] if errors else None,
           "folder": folder, "signoff_missed": signoff_missed(scan_dir / f"{name}.log")}
    if bench == "lane":
        run["iref"] = read_iref(where) if printed else None
        need = FIGURES + (ENERGY if corner == "tt" else ())
        lost = [f for f in need if f not in printed]
        if lost and not errors:
            raise ScanError(f"{log}: bench lane printed no {', '.join(lost)} and no '# ERROR' line")
        run["stopped"] = bool(lost)
    else:
        run["stopped"] = "stat_eye_width_ui" not in printed
        if run["stopped"] and not errors:
            raise ScanError(f"{log}: bench model printed no stat_eye_width_ui and no '# ERROR' line")
    return run


def rows_at(limits, bench, corner, wire):
    """The rows of `bench`'s figures that hold at (corner, wire): corners taking the corner (all when none are
    named), `at` wire_scale equal to the wire scale (1 when the row sets none)."""
    all_corners = [c["name"] for c in limits.get("corner", [])]
    out = []
    for spec in limits["spec"]:
        source, _, figure = spec["figure"].partition(".")
        if source != bench:
            continue
        if corner in spec.get("corners", all_corners) and float(spec.get("at", {}).get("wire_scale", 1.0)) == wire:
            out.append(dict(spec, figure_name=figure))
    if not out:
        raise ScanError(f"the limits hold no row of bench {bench} at {corner}, wire_scale {wire:g}")
    return out


def holds(spec, value):
    if value is None or not math.isfinite(value):
        return False
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}" if "max" in spec else "printed"


def judge(run, limits):
    """The run's rows [(row, value, held)] and what bounds it: the failing gating rows' names, and at ss with
    doubled wires an eye below EYE_SS_WIRE2_UI."""
    rows = rows_at(limits, "lane", run["corner"], run["wire"])
    results = [(spec, run["printed"].get(spec["figure_name"]), None) for spec in rows]
    results = [(spec, value, holds(spec, value)) for spec, value, _ in results]
    bounds = [spec["name"] for spec, _, ok in results if not ok and not spec.get("stretch")]
    if run["place"] == "ss_wire2":
        eye = run["printed"].get("eye_width_ui")
        if eye is None or not eye >= EYE_SS_WIRE2_UI:
            bounds.append(f"eye_width_ui {fmt(eye)} < {EYE_SS_WIRE2_UI:g} UI")
    return results, bounds


def worst_margin(printed):
    """(value, name) of the least of the four sampling margins, or (None, None) where one is not printed."""
    if any(m not in printed for m in MARGINS):
        return None, None
    name = min(MARGINS, key=lambda m: printed[m])
    return printed[name], name


def lowest_scale(points):
    """points = {scale: ok or None (not run)}: the lowest S such that it and every scanned S above it are ok,
    going down from the highest; stops at the first failing or not-run scale. None when the highest is not ok."""
    best = None
    for scale in sorted(points, reverse=True):
        if points[scale] is not True:
            break
        best = scale
    return best


def fmt(value, digits=4):
    if value is None:
        return "-"
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.{digits}g}"


def scan(scan_dir, scale_texts, limits, allow_not_run=False):
    """{(place, scale_text): run or None}, the model runs [run], and the lowest scale with its bounds."""
    scan_dir = Path(scan_dir)
    if not scan_dir.is_dir():
        raise ScanError(f"{scan_dir}: no such scan folder")
    if not scale_texts:
        raise ScanError("no scale given")
    scales = [scale_of(s) for s in scale_texts]
    if len(set(scales)) != len(scales):
        raise ScanError(f"scales {scale_texts} name one scale twice")
    runs = {}
    for s in scale_texts:
        for place in PLACES:
            run = read_run(scan_dir, place, s, unfinished_ok=allow_not_run)
            if run is None and not allow_not_run:
                raise ScanError(f"{scan_dir}/{place}_{s}: no run (give --allow-not-run to list it as not run)")
            if run is not None:
                run["rows"], run["bounds"] = judge(run, limits)
            runs[(place, s)] = run
    if all(run is None for run in runs.values()):
        raise ScanError(f"{scan_dir}: none of the scan's runs is there")
    for s in scale_texts:
        for place in EXTRA_PLACES:
            if (scan_dir / f"{place}_{s}").exists() or (scan_dir / f"{place}_{s}.rc").exists():
                run = read_run(scan_dir, place, s, unfinished_ok=allow_not_run)
                if run is not None:
                    run["rows"], run["bounds"] = judge(run, limits)
                    runs[(place, s)] = run
    models = []
    for folder in sorted(scan_dir.glob("model_ss_*")):
        if folder.is_dir():
            model = read_run(scan_dir, "model_ss", folder.name[len("model_ss_"):], bench="model",
                             unfinished_ok=allow_not_run)
            if model is None:
                continue
            rows = rows_at(limits, "model", "ss", 1.0)
            model["rows"] = [(spec, model["printed"].get(spec["figure_name"]), None) for spec in rows]
            model["rows"] = [(spec, v, holds(spec, v)) for spec, v, _ in model["rows"]]
            models.append(model)
    ok = {}
    for s, scale in zip(scale_texts, scales):
        pair = [runs[(place, s)] for place in PLACES]
        ok[scale] = None if any(r is None for r in pair) else not any(r["bounds"] for r in pair)
    return runs, models, lowest_scale(ok), ok


def tree_text(scan_dir):
    path = Path(scan_dir) / "tree.txt"
    if not path.is_file():
        raise ScanError(f"{path} is missing (the scan's commit)")
    lines = path.read_text().split()
    if len(lines) != 3 or not re.fullmatch(r"[0-9a-f]{40}", lines[0]) or not lines[1].isdigit() \
            or read_time_text(lines[2]) is None:
        raise ScanError(f"{path}: expected a commit, a count of changed files and a UTC time, got {lines}")
    changed = int(lines[1])
    return lines[0], changed, lines[2]


def read_time_text(text):
    return text if re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", text) else None


def markdown(runs, models, lowest, ok, scale_texts, run_name, tree, png_name=None):
    commit, changed, started = tree
    order = scale_texts
    scale_texts = sorted(scale_texts, key=lambda s: -scale_of(s))
    done = [r for r in runs.values() if r is not None]
    ends = sorted(r["end"] for r in done if r["end"])
    lines = ["# The margin scan against the receiver's current", "",
             f"Run: {run_name}; tree {commit[:12]}" + (f" with {changed} changed tracked files" if changed else " (clean)")
             + f"; started {started}" + (f", last run ended {ends[-1]}" if ends else "") + ". Made by "
             "scripts/scan_iref.py from the runs' own folders. Every figure below is from the transistors (bench "
             "lane: the one data bit and its forwarded clock in ngspice at the codes the logic trained on the model "
             "at that place), but the statistical eye, which is the model's (bench model).", "",
             "Each run is `signoff sim signoff/halswing.toml lane --corner C --at wire_scale=W --at iref_scale=S`: the "
             "bench's reference current into the slice's iref pin is iref_bench times S for the lane, its block "
             "simulations and the model alike (the project's deck toolkit, IREF); the block decks that read "
             "{iref_bench} themselves are not part of the scan. Places: tt with wire loads as estimated, and ss with "
             "every wire load doubled. iref below is read from each run's lane deck; the receiver currents are the "
             "data and clock rx_amp's mean supply current over the checked bits; the codes are those the logic "
             "trained on the model at that place and scale (transmitter and receiver code of the data line, dtc and "
             "drc, and of the clock line, ctc and crc), at which the lane then ran.", ""]
    head = ["S", "iref uA", "place", "data rx_amp uA", "clock rx_amp uA", "eye UI", "ck after ps", "ck before ps",
            "ckb after ps", "ckb before ps", "worst margin ps", "energy pJ/bit", "PRBS7 energy pJ/bit", "bit errors",
            "bits", "rx swing mV", "codes dtc/drc/ctc/crc", "rows"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for s in scale_texts:
        for place, (_, _, where) in ALL_PLACES.items():
            if (place, s) not in runs:
                continue
            run = runs[(place, s)]
            if run is None:
                lines.append(f"| {s} | - | {where} | " + " | ".join(["not run"] + ["-"] * (len(head) - 4)) + " |")
                continue
            p = run["printed"]
            value, name = worst_margin(p)
            worst = f"{fmt(value)} ({name.replace('_flop', '').replace('_ps', '')})" if name else "-"
            if run["stopped"]:
                status = f"stopped: {run['error']}"
            else:
                status = "all hold" if not run["bounds"] else "fails " + ", ".join(run["bounds"])
            cells = [s, fmt(run["iref"] * 1e6 if run["iref"] else None), where,
                     *(fmt(p.get(k)) for k in ("rx_amp_current_ua", "rxc_amp_current_ua", "eye_width_ui", *MARGINS)),
                     worst, *(fmt(p.get(k)) for k in (*ENERGY, "bit_errors", "bits_checked", "rx_swing_mv")),
                     "/".join(fmt(p.get(k)) for k in CODES), status]
            lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "The rows each run is held against (the locked limits at its place; a stretch row is shown and does "
              "not bound the scan), and the scan's own bound: the flop-input eye at ss with doubled wires at least "
              f"{EYE_SS_WIRE2_UI:g} UI.", ""]
    rowhead = ["S", "place"] + sorted({spec["name"] for r in done for spec, _, _ in r["rows"]}, key=row_order(done))
    lines += ["| " + " | ".join(rowhead) + " |", "|" + "---|" * len(rowhead)]
    for s in scale_texts:
        for place, (_, _, where) in ALL_PLACES.items():
            run = runs.get((place, s))
            if run is None:
                continue
            got = {spec["name"]: (spec, v, held) for spec, v, held in run["rows"]}
            cells = []
            for name in rowhead[2:]:
                if name not in got:
                    cells.append("")
                    continue
                spec, v, held = got[name]
                cells.append(f"{fmt(v)} ({limit_text(spec)}) " + ("holds" if held else "fails")
                             + " (stretch)" * bool(spec.get("stretch")))
            lines.append(f"| {s} | {where} | " + " | ".join(cells) + " |")
    lines += ["", "## The lowest scale", ""]
    bound_at = {s: [b for place in PLACES if runs[(place, s)] for b in runs[(place, s)]["bounds"]] for s in scale_texts}
    if lowest is None:
        lines.append("No scale found: the highest scanned scale does not meet every row at both places (or was not run).")
    else:
        text = [s for s in scale_texts if scale_of(s) == lowest][0]
        cur = {place: runs[(place, text)]["printed"]["rx_amp_current_ua"] for place in PLACES}
        below = sorted((scale for scale in ok if scale < lowest), reverse=True)
        lines.append(f"Lowest scale at which every lane row holds at both places and the eye at ss with doubled wires "
                     f"is at least {EYE_SS_WIRE2_UI:g} UI, at it and at every scanned scale above it: S = {text} "
                     f"(iref {fmt(runs[('tt', text)]['iref'] * 1e6)} uA); the data rx_amp draws {fmt(cur['tt'])} uA "
                     f"at tt and {fmt(cur['ss_wire2'])} uA at ss with doubled wires"
                     + "".join(f", {fmt(runs[(p, text)]['printed'].get('rx_amp_current_ua'))} uA at {ALL_PLACES[p][2]}"
                               for p in EXTRA_PLACES if runs.get((p, text))) + ".")
        if below:
            parts = []
            for scale in below:
                btext = [s for s in scale_texts if scale_of(s) == scale][0]
                why = "not run" if ok[scale] is None else ", ".join(bound_at[btext]) or "every row holds"
                parts.append(f"S = {btext}: {why}")
            lines.append("The scales below it: " + "; ".join(parts) + ".")
    for place, (_, _, where) in PLACES.items():
        codes = {s: "/".join(fmt(runs[(place, s)]["printed"].get(k)) for k in CODES)
                 for s in scale_texts if runs[(place, s)] and not runs[(place, s)]["stopped"]}
        if len(set(codes.values())) > 1:
            lines.append(f"At {where} the codes that the logic trained differ between the scales (dtc/drc/ctc/crc): "
                         + ", ".join(f"S = {s}: {c}" for s, c in codes.items())
                         + "; the lane's figures at each scale are at its own codes.")
    if models:
        lines += ["", "## The model at ss", "",
                  "| S | stat eye UI | rows | run |", "|---|---|---|---|"]
        for m in sorted(models, key=lambda m: -m["scale"]):
            rows = ", ".join(f"{spec['name']} {fmt(v)} ({limit_text(spec)}) " + ("holds" if held else "fails")
                             + " (stretch)" * bool(spec.get("stretch")) for spec, v, held in m["rows"])
            eye = fmt(m["printed"].get("stat_eye_width_ui"))
            if "stat_eye_worst_bit" in m["printed"]:
                eye += f" (bit {fmt(m['printed']['stat_eye_worst_bit'])})"
            lines.append(f"| {m['scale_text']} | {eye} | {rows} | {m['name']}, {m['start']} to {m['end']}, exit {m['rc']} |")
    lines += ["", "## Not run", ""]
    missing = [f"{place}_{s}" for s in order for place in PLACES if runs[(place, s)] is None]
    lines.append("- Points of the scan: " + (", ".join(missing) + " (not run or not ended)" if missing else "none left out")
                 + ".")
    extra = {p: [s for s in order if runs.get((p, s))] for p in EXTRA_PLACES}
    for p, have in extra.items():
        lines.append(f"- Bench lane at {ALL_PLACES[p][2]}: " + (f"at S = {', '.join(have)} alone" if have else "not run")
                     + " (shown, not the scan's bound).")
    lines.append("- Bench model at ss: " + (f"at S = {', '.join(m['scale_text'] for m in models)} alone"
                                           if models else "not run") + ".")
    lines.append("- Not part of the scan, not run with a scale: the block benches whose decks read {iref_bench} "
                 "themselves (block_rx_amp, block_rx_bias, block_rx_frontend, block_rx_sizes, block_rx_restore), "
                 "benches rx_trim and tx_trim (which take the scaled IREF when given the scale), the other corners, "
                 "temperatures and supplies, and ss with wire loads as estimated.")
    lines += ["", "## The runs", "", f"In the order started (scales {' '.join(order)}, both places each).", "",
              "| run | start | end | exit status | rows signoff sim printed as missed |", "|---|---|---|---|---|"]
    for s in order:
        for place in ALL_PLACES:
            if (place, s) not in runs:
                continue
            run = runs[(place, s)]
            lines.append(f"| {place}_{s} | " + (f"{run['start'] or '-'} | {run['end'] or '-'} | {run['rc']} | "
                                                 f"{', '.join(run['signoff_missed']) or 'none'} |"
                                                 if run else "not run | - | - | - |"))
    lines.append("")
    lines.append("signoff sim exits 1 when a row it holds fails. It holds every lane row at the run's one point (the "
                 "run's --at wire_scale stands in for each row's own), so with doubled wires it holds rows that the "
                 "sign-off holds with wire loads as estimated alone (model_width_agree, model_height_agree, energy, "
                 "...), and at tt the *_wire2x rows at wire loads as estimated; the scan holds each run against the "
                 "rows of its own place alone (the table of rows above).")
    if png_name:
        lines += ["", f"![eye, worst sampling margin and energy against the data rx_amp's current]({png_name})", "",
                  f"{png_name}: the flop-input eye, the least of the four sampling margins and the energy a bit against "
                  "the data rx_amp's current, at both places (transistors, the runs above). Dashed: the "
                  "row eye_width's 0.5 UI; dotted: the scan's 0.6 UI at ss with doubled wires; each point is marked with its "
                  "scale S (the energy row's limit, 0.5 pJ/bit at tt, is off the plot's scale)."]
    return "\n".join(lines) + "\n"


def row_order(done):
    order = {}
    for r in done:
        for spec, _, _ in r["rows"]:
            order.setdefault(spec["name"], len(order))
    return lambda name: order[name]


def plot(runs, scale_texts, run_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.5), dpi=100)
    keys = [("eye_width_ui", "flop-input eye (UI)"), ("worst", "worst sampling margin (ps)"),
            ("energy_pj_per_bit", "energy (pJ/bit)")]
    for place, (_, _, where) in PLACES.items():
        pts = []
        for s in scale_texts:
            run = runs[(place, s)]
            if run is None or "rx_amp_current_ua" not in run["printed"]:
                continue
            p = run["printed"]
            pts.append((p["rx_amp_current_ua"], p.get("eye_width_ui"), worst_margin(p)[0], p.get("energy_pj_per_bit"), s))
        pts.sort()
        for k, (key, label) in enumerate(keys):
            xy = [(x, pt[1 + k]) for pt in pts for x in [pt[0]] if pt[1 + k] is not None]
            if xy:
                axes[k].plot(*zip(*xy), "o-", label=where)
                for n, pt in enumerate(pts):  # labels above and below by turns, where points crowd
                    if pt[1 + k] is not None:
                        axes[k].annotate(pt[4], (pt[0], pt[1 + k]), fontsize=6, xytext=(2, 4 if n % 2 else -9),
                                         textcoords="offset points")
            axes[k].set_xlabel("data rx_amp current (uA)")
            axes[k].set_title(label, fontsize=9)
    axes[0].axhline(0.5, color="grey", lw=0.8, ls="--")
    axes[0].axhline(EYE_SS_WIRE2_UI, color="grey", lw=0.8, ls=":")
    axes[0].legend(fontsize=8)
    fig.suptitle(textwrap.fill(f"iref scan, bench lane (transistors): {run_name}", 150), fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def read_limits(path):
    """The locked limits as a dict; ScanError when the file is missing (tomllib's error when it does not parse)."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path} is missing")
    return tomllib.loads(path.read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("scan_dir")
    ap.add_argument("--scales", required=True, help="the scan's scales, blank-separated, in the order run")
    ap.add_argument("--run", required=True, help="which run (named in the table's first line)")
    ap.add_argument("--md", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "halswing.limits.toml"))
    ap.add_argument("--allow-not-run", action="store_true", help="list a point with no run as not run")
    args = ap.parse_args(argv)
    try:
        if not args.run.strip():
            raise ScanError("--run is empty: name the run")
        limits = read_limits(args.limits)
        scale_texts = args.scales.split()
        runs, models, lowest, ok = scan(args.scan_dir, scale_texts, limits, args.allow_not_run)
        tree = tree_text(args.scan_dir)
        md = markdown(runs, models, lowest, ok, scale_texts, args.run, tree, Path(args.png).name)
        plot(runs, scale_texts, args.run, args.png)
        Path(args.md).write_text(md)
    except (ScanError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"scan_iref: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.md} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
