#!/usr/bin/env python3
"""The model's ck high time against the transistor lane's at the lane's trained clock codes: prints the table of
docs/notes-model.md ("The model's clock against the lane's"). Run from the project's root:

    python3 scripts/clock_vs_lane.py REF [PLACE=RUN ...]

REF is a folder of bench lane's run folders, one a place (REF/<place>/: params.json, training.json and command.log
with ck_high_mean_ps, ck_high_min_ps, ck_high_max_ps); each PLACE=RUN names a run folder of bench model or lane at
that place (its params.json) whose block parameters give the column 'after'. The 'before' column is the model on
REF's own params.json. Every model figure is halswing.model.clock_high_times (model, block parameters from
transistors) at the clock codes REF's training.json holds for line 16; the lane's are its command.log's
(transistors)."""
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from halswing import model  # noqa: E402

PLACES = ("tt", "ss", "ff", "tt_wire_scale_2.0", "ss_wire_scale_2.0", "ff_wire_scale_2.0")


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+|nan)\s*$", text, re.M)
    if not found:
        raise ValueError(f"no {name} in the log")
    return float(found[-1])


def model_high(params_path, codes):
    """(quiet, mean, min, max) of ck's high time (ps) of group 0 at codes (tx, rx); None where ck has no pulse."""
    bus = model.Bus(model.Params.from_json(params_path))
    out = model.clock_high_times(bus, 0, codes[0], codes[1])
    if out is None:
        return None
    return out["quiet"], out["mean"], out["min"], out["max"]


def fmt(h):
    if h is None:
        return "no pulse"
    quiet = "-" if h[0] is None else f"{h[0]:.1f}"
    return f"{quiet} / {h[1]:.1f} ({h[2]:.1f} to {h[3]:.1f})"


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    ref = Path(argv[0])
    after = {}
    for item in argv[1:]:
        place, _, run = item.partition("=")
        if place not in PLACES or not run:
            raise SystemExit(f"not PLACE=RUN with a place of {PLACES}: {item}")
        after[place] = Path(run)
    print("| place | clock tx / rx code | model before: quiet / mean (least to greatest) | model after | lane: mean (least to greatest) |")
    print("|---|---|---|---|---|")
    for place in PLACES:
        folder = ref / place
        if not folder.is_dir():
            continue
        codes = json.loads((folder / "training.json").read_text())["codes"]["16"]
        codes = (int(codes["tx"]), int(codes["rx"]))
        log = (folder / "command.log").read_text()
        lane = [printed(log, f"ck_high_{k}_ps") for k in ("mean", "min", "max")]
        before = model_high(folder / "params.json", codes)
        new = fmt(model_high(after[place] / "params.json", codes)) if place in after else "not run"
        print(f"| {place} | {codes[0]} / {codes[1]} | {fmt(before)} | {new} | "
              f"{lane[0]:.1f} ({lane[1]:.1f} to {lane[2]:.1f}) |")


if __name__ == "__main__":
    main(sys.argv[1:])
