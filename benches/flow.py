"""Bench flow: the logic (rtl/, halswing_top) through the kit's stock OpenROAD flow, and its figures from the flow's
own reports; and the flow's tree check.

    python3 benches/flow.py         (signoff's bench "flow"; works in $SIGNOFF_DIR, or build/flow-bench)
    python3 benches/flow.py tree    (the tree check: the layout fault's own test; works in build/flow-tree)

The bench runs scripts/flow.sh with its work folder in the run folder (flow/: results, logs, reports; nothing shared
with another run), FLOW_THREADS threads (default 2), routed to the end, then reads
    setup_slack_slow_ns, hold_slack_slow_ns     the worst setup and hold slack at the slow corner (SS Liberty)
    setup_slack_fast_ns, hold_slack_fast_ns     the same at the fast corner (FF Liberty)
from the final step's reports (flow/corner_reports.tcl: the routed layout, its extracted parasitics, clocks
propagated, the SDC's 5 % derate), and
    route_violations                            the violations left by detailed routing (its log and DRC report)
and prints each step's wall and CPU time as comments. A flow that stops, a missing or unreadable report, or a clock
with no timed path in a report, exits non-zero with no figure.

The tree check runs the same flow only to the end of its clock tree step (the tree built, the setup and hold repair
with the flow's margins, legalised: flow/post_cts.tcl) and reads that step's reports (4_cts_*: the placement's
estimated parasitics, clocks propagated, the same derate). It prints the same four slack figures with the prefix
tree_ and exits 1, printing "negative slack after the tree step", when any of them is below zero; it fails in the
same way as the bench on what it can't read. Its flow is the routed flow's first half, about a quarter of its time:
the layout fault (tests/faults/flow_hold_margin_sign.patch) is judged by it, a slip that the tree step's own repair
already leaves in the layout.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from halswing import flowreport  # noqa: E402

DESIGN = ("asap7", "halswing", "base")       # PLATFORM, DESIGN_NICKNAME, FLOW_VARIANT of flow/config.mk
CLOCKS = ("clk", "clk2")                     # the SDC's clocks: each must have a timed path in every report
def slacks(work: Path, step: str) -> dict[str, float]:
    """{"setup_slack_slow_ns": ns, ...}: the worst slack of each check and corner from a step's reports (STEP_setup_
    slow.rpt, ...; flow/corner_reports.tcl), in the order slow setup, slow hold, fast setup, fast hold; raises
    ValueError on a missing or unreadable report, or one with no path of a clock."""
    reports = work.joinpath("reports", *DESIGN)
    found = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            report = reports / f"{step}_{check}_{corner}.rpt"
            if not report.is_file():
                raise ValueError(f"no report {report.name}")
            worst, paths = flowreport.worst_slack_ns(report.read_text(), corner, check)
            groups = {p[0] for p in paths}
            for clock in CLOCKS:
                if clock not in groups:
                    raise ValueError(f"{report.name} has no path of clock {clock}")
            for group, endpoint, slack in paths:
                print(f"# {step} {check} {corner} {group}: {slack:.2f} (report's unit) at {endpoint}")
            found[f"{check}_slack_{corner}_ns"] = worst
    return found


def figures(work: Path) -> list[str]:
    """The bench's figure lines from a finished flow's work folder; raises ValueError on what it can't read."""
    logs = work.joinpath("logs", *DESIGN)
    results = work.joinpath("results", *DESIGN)
    for built in ("6_final.odb", "6_final.gds"):
        if not (results / built).is_file():
            raise ValueError(f"the flow left no {built}")
    lines = [f"{name} = {value:.4f}" for name, value in slacks(work, "6_final").items()]
    drc = work.joinpath("reports", *DESIGN) / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise ValueError("no log of the detailed route")
    count = flowreport.route_violations(route_log.read_text(), drc.read_text() if drc.is_file() else None)
    lines.append(f"route_violations = {count}")
    return lines


def tree_check(work: Path) -> tuple[list[str], list[str]]:
    """The tree check's figure lines (tree_setup_slack_slow_ns, ...) and the names of those below zero, from a flow
    run to the end of its clock tree step; raises ValueError on what it can't read."""
    if not work.joinpath("results", *DESIGN, "4_cts.odb").is_file():
        raise ValueError("the flow left no 4_cts.odb")
    found = slacks(work, "4_cts")
    lines = [f"tree_{name} = {value:.4f}" for name, value in found.items()]
    return lines, [f"tree_{name}" for name, value in found.items() if value < 0]


def print_times(work: Path) -> None:
    logs = work.joinpath("logs", *DESIGN)
    total_wall = total_cpu = 0.0
    for log in sorted(logs.glob("[0-9]_*.log")):
        step = log.stem
        try:
            wall, cpu = flowreport.stage_time(log.read_text())
        except ValueError:
            continue
        total_wall += wall
        total_cpu += cpu
        print(f"# step {step}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    print(f"# steps together: {total_wall:.1f} s wall, {total_cpu:.1f} s CPU")


def run_flow(run_dir: Path, target: str) -> tuple[Path, int]:
    """scripts/flow.sh to TARGET in RUN_DIR/flow, its log in RUN_DIR/flow.log: (the work folder, the exit code).
    The work folder is emptied first: the stock Makefile takes a step whose result is there as done."""
    run_dir.mkdir(parents=True, exist_ok=True)
    work = run_dir / "flow"
    shutil.rmtree(work, ignore_errors=True)
    threads = os.environ.get("FLOW_THREADS", "2")
    log = run_dir / "flow.log"
    start = time.monotonic()
    with log.open("w") as out:
        done = subprocess.run([str(ROOT / "scripts" / "flow.sh"), str(work), target], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT, env={**os.environ, "FLOW_THREADS": threads})
    print(f"# the flow to {target} with FLOW_THREADS {threads}: {time.monotonic() - start:.0f} s wall (log {log})")
    print_times(work)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        print("\n".join(f"# {line}" for line in tail))
        print(f"# ERROR the flow stopped (exit {done.returncode})", file=sys.stderr)
    return work, done.returncode


def main(argv: list[str]) -> int:
    if argv not in ([], ["tree"]):
        print("usage: benches/flow.py [tree]", file=sys.stderr)
        return 2
    tree = argv == ["tree"]
    if tree:
        run_dir = ROOT / "build" / "flow-tree"
    else:
        run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    work, code = run_flow(run_dir, "cts" if tree else "finish")
    if code != 0:
        return 1
    try:
        if tree:
            lines, below = tree_check(work)
        else:
            lines, below = figures(work), []
    except ValueError as error:
        print(f"# ERROR {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if below:
        print(f"negative slack after the tree step: {', '.join(below)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
