"""Bench flow: the logic (rtl/, halswing_top) through the kit's stock OpenROAD flow, and its figures from the flow's
own reports.

    python3 benches/flow.py      (signoff's bench "flow"; works in $SIGNOFF_DIR, or build/flow-bench)

Runs scripts/flow.sh with its work folder in the run folder (flow/: results, logs, reports; nothing shared with
another run), FLOW_THREADS threads (default 2), routed to the end, then reads
    setup_slack_slow_ns, hold_slack_slow_ns     the worst setup and hold slack at the slow corner (SS Liberty)
    setup_slack_fast_ns, hold_slack_fast_ns     the same at the fast corner (FF Liberty)
from the final step's reports (flow/corner_reports.tcl: the routed layout, its extracted parasitics, clocks
propagated, the SDC's 5 % derate), and
    route_violations                            the violations left by detailed routing (its log and DRC report)
and prints each step's wall and CPU time as comments. A flow that stops, a missing or unreadable report, or a clock
with no timed path in a report, exits non-zero with no figure.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from halswing import flowreport  # noqa: E402

DESIGN = ("asap7", "halswing", "base")       # PLATFORM, DESIGN_NICKNAME, FLOW_VARIANT of flow/config.mk
CLOCKS = ("clk", "clk2")                     # the SDC's clocks: each must have a timed path in every report
def figures(work: Path) -> list[str]:
    """The bench's figure lines from a finished flow's work folder; raises ValueError on what it can't read."""
    reports = work.joinpath("reports", *DESIGN)
    logs = work.joinpath("logs", *DESIGN)
    results = work.joinpath("results", *DESIGN)
    for built in ("6_final.odb", "6_final.gds"):
        if not (results / built).is_file():
            raise ValueError(f"the flow left no {built}")
    lines = []
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            report = reports / f"6_final_{check}_{corner}.rpt"
            if not report.is_file():
                raise ValueError(f"no report {report.name}")
            worst, paths = flowreport.worst_slack_ns(report.read_text(), corner, check)
            groups = {p[0] for p in paths}
            for clock in CLOCKS:
                if clock not in groups:
                    raise ValueError(f"{report.name} has no path of clock {clock}")
            for group, endpoint, slack in paths:
                print(f"# {check} {corner} {group}: {slack:.2f} (report's unit) at {endpoint}")
            lines.append(f"{check}_slack_{corner}_ns = {worst:.4f}")
    drc = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise ValueError("no log of the detailed route")
    count = flowreport.route_violations(route_log.read_text(), drc.read_text() if drc.is_file() else None)
    lines.append(f"route_violations = {count}")
    return lines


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


def main() -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    work = run_dir / "flow"
    threads = os.environ.get("FLOW_THREADS", "2")
    log = run_dir / "flow.log"
    start = time.monotonic()
    with log.open("w") as out:
        done = subprocess.run([str(ROOT / "scripts" / "flow.sh"), str(work)], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT, env={**os.environ, "FLOW_THREADS": threads})
    print(f"# the flow with FLOW_THREADS {threads}: {time.monotonic() - start:.0f} s wall (log {log})")
    print_times(work)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        print("\n".join(f"# {line}" for line in tail))
        print(f"# ERROR the flow stopped (exit {done.returncode})", file=sys.stderr)
        return 1
    try:
        lines = figures(work)
    except ValueError as error:
        print(f"# ERROR {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
