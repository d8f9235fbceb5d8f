#!/usr/bin/env python3
"""Summary of bench fits' runs (`make fits`): for each place (a run folder of `signoff sim ... fits`, found by its
command.log under the folders given), whether every fit held, which did not and why, which paths of the slice do
not follow their inputs, and each fit's main figures.

    python3 scripts/fits_summary.py build/signoff/fits-tt build/signoff/fits-ss ...

Exits 1 when a place's fits did not all hold, a path there is stuck, its run stopped (no 'fits = N' line, or a line
'# ERROR'), or when no run is found at all.
"""
import re
import sys
from pathlib import Path

# The figures shown for each place: (column, figure name as the bench prints it, format).
FIGURES = (
    ("clock ck rise Q / D / rms / edges", ("fit_clock_ck_rise_charge_v_ps", "fit_clock_ck_rise_fixed_ps",
                                           "fit_clock_ck_rise_rms_ps", "fit_clock_ck_rise_edges")),
    ("ckb rise", ("fit_clock_ckb_rise_charge_v_ps", "fit_clock_ckb_rise_fixed_ps", "fit_clock_ckb_rise_rms_ps",
                  "fit_clock_ckb_rise_edges")),
    ("ck fall", ("fit_clock_ck_fall_charge_v_ps", "fit_clock_ck_fall_fixed_ps", "fit_clock_ck_fall_rms_ps",
                 "fit_clock_ck_fall_edges")),
    ("data rise Q / D / rms / edges", ("fit_fe_rise_charge_v_ps", "fit_fe_rise_fixed_ps", "fit_fe_rise_rms_ps",
                                       "fit_fe_rise_edges")),
    ("data fall", ("fit_fe_fall_charge_v_ps", "fit_fe_fall_fixed_ps", "fit_fe_fall_rms_ps", "fit_fe_fall_edges")),
    ("levels: rms max (mV) / long bias (mV)", ("fit_levels_copies_rms_max_mv", "fit_levels_long_bias_mv")),
    ("flop window (ps)", ("fit_flop_aperture_window_ps",)),
)


def read_place(log):
    """{'figures': {name: text}, 'failed': [lines], 'stuck': [lines], 'errors': [lines]} of one run's log."""
    text = log.read_text(errors="replace")
    figures = {}
    for name, value in re.findall(r"^([A-Za-z_][\w.]*) = (\S+)\s*$", text, re.M):
        figures[name] = value
    return {"figures": figures,
            "failed": re.findall(r"^# fit (\S+): FAILED: (.*)$", text, re.M),
            "stuck": re.findall(r"^# stuck (\S+): (.*)$", text, re.M),
            "errors": [line for line in text.splitlines() if line.startswith("# ERROR") or line.startswith("link failed")]}


def status(place):
    """(held: bool, why: [text]) of a place."""
    f, why = place["figures"], []
    if "fits" not in f:
        why.append("the run stopped before its fits were all made")
    why += [f"fit {name}: {reason}" for name, reason in place["failed"]]
    why += [f"stuck {name}: {reason}" for name, reason in place["stuck"]]
    # The bench's '# ERROR fit ...' and '# ERROR path ...' lines repeat the lines above; any other stopped the run.
    why += [e for e in place["errors"] if not e.startswith(("# ERROR fit ", "# ERROR path "))]
    return not why, why


def number(text, digits=4):
    try:
        return f"{float(text):.{digits}g}"
    except (TypeError, ValueError):
        return "-" if text is None else str(text)


def main(argv):
    folders = [Path(a) for a in argv if not a.startswith("--")]
    if not folders:
        raise SystemExit("usage: scripts/fits_summary.py RUN_FOLDER ...")
    logs = sorted(log for folder in folders for log in folder.glob("**/command.log"))
    if not logs:
        print(f"fits_summary: no command.log under {', '.join(map(str, folders))}", file=sys.stderr)
        return 1
    bad = 0
    print("| place | held | fits | failed | stuck | " + " | ".join(c for c, _ in FIGURES) + " |")
    print("|---" * (5 + len(FIGURES)) + "|")
    reasons = []
    for log in logs:
        place = read_place(log)
        held, why = status(place)
        bad += not held
        f = place["figures"]
        name = log.parent.name if log.parent.name not in ("fits",) else str(log.parent)
        cells = [" / ".join(number(f.get(k)) for k in keys) for _, keys in FIGURES]
        print(f"| {name} | {'yes' if held else 'NO'} | {f.get('fits', '-')} | {f.get('fits_failed', '-')} | "
              f"{f.get('stuck_paths', '-')} | " + " | ".join(cells) + " |")
        reasons += [(name, w) for w in why]
    for name, w in reasons:
        print(f"# {name}: {w}")
    print(f"places = {len(logs)}")
    print(f"places_failed = {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
