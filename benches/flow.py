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
and, printed for the datasheet (no row names them), the routed logic's power at 1 GHz at each corner and its area
(the same final step's report_power, with the activity that flow/corner_reports.tcl sets and states, and
report_design_area):
    power_slow_mw, power_fast_mw                the total power at the slow and the fast corner
    power_leakage_slow_mw, power_leakage_fast_mw    of which leakage
    design_area_um2, design_utilisation_pct     the cells' area and its share of the core
and the flow's own cost:
    flow_wall_s                                 the flow's wall time (scripts/flow.sh, as this bench timed it)
    flow_cpu_s                                  the CPU time of its steps together (each step's log)
with each step's wall and CPU time as comments. A flow that stops, a missing or unreadable report, a clock with no
timed path in a report, or a step whose time does not parse, exits non-zero with no figure.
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
    for corner in ("slow", "fast"):
        report = reports / f"6_final_power_{corner}.rpt"
        if not report.is_file():
            raise ValueError(f"no report {report.name}")
        power = flowreport.power_w(report.read_text())
        print(f"# power {corner}: internal {1e3 * power['internal']:.4g} mW, switching "
              f"{1e3 * power['switching']:.4g} mW, leakage {1e3 * power['leakage']:.4g} mW; "
              + ", ".join(f"{g} {1e3 * w:.4g} mW" for g, w in power["groups"].items()))
        lines.append(f"power_{corner}_mw = {1e3 * power['total']:.4g}")
        lines.append(f"power_leakage_{corner}_mw = {1e3 * power['leakage']:.4g}")
    area = reports / "6_final_area.rpt"
    if not area.is_file():
        raise ValueError(f"no report {area.name}")
    cells, utilisation = flowreport.design_area_um2(area.read_text())
    lines.append(f"design_area_um2 = {cells:.6g}")
    lines.append(f"design_utilisation_pct = {utilisation:.4g}")
    return lines


def times(work: Path, wall: float, strict: bool) -> list[str]:
    """Each step's wall and CPU time printed as comments, and the figure lines flow_wall_s (the bench's own timing
    of the flow) and flow_cpu_s (the steps' CPU together). strict: a step whose time does not parse raises
    ValueError (a flow that ended); else (a flow that stopped) the steps are printed as far as they parse."""
    logs = work.joinpath("logs", *DESIGN)
    try:
        steps = flowreport.step_times(logs)
    except ValueError as error:
        if strict:
            raise
        print(f"# the steps' times: {error}")
        return []
    for step, step_wall, cpu in steps:
        print(f"# step {step}: {step_wall:.1f} s wall, {cpu:.1f} s CPU")
    total_wall = sum(s[1] for s in steps)
    total_cpu = sum(s[2] for s in steps)
    print(f"# steps together: {total_wall:.1f} s wall, {total_cpu:.1f} s CPU")
    return [f"flow_wall_s = {wall:.0f}", f"flow_cpu_s = {total_cpu:.0f}"]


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
    wall = time.monotonic() - start
    print(f"# the flow with FLOW_THREADS {threads}: {wall:.0f} s wall (log {log})")
    if done.returncode != 0:
        times(work, wall, strict=False)
        tail = log.read_text().splitlines()[-15:]
        print("\n".join(f"# {line}" for line in tail))
        print(f"# ERROR the flow stopped (exit {done.returncode})", file=sys.stderr)
        return 1
    try:
        lines = times(work, wall, strict=True) + figures(work)
    except ValueError as error:
        print(f"# ERROR {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
