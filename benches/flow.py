"""Bench flow: the logic (rtl/, halswing_top) through the kit's stock OpenROAD flow, and its figures from the flow's
own reports.

    python3 benches/flow.py      (signoff's bench "flow"; works in $SIGNOFF_DIR, or build/flow-bench)

Runs scripts/flow.sh with its work folder in the run folder (flow/: results, logs, reports), FLOW_THREADS threads
(default 2), routed to the end. Before the flow runs, the stages of an earlier run whose inputs are all unchanged
(halswing/flowstages.py: the variables each stage sees, the files they name, the flow's scripts and tools, the
thread count) are put back from build/flow-stages, so that the stock Makefile starts at the first stage whose
inputs changed; after it, each finished stage is stored there. Then it reads
    setup_slack_slow_ns, hold_slack_slow_ns     the worst setup and hold slack at the slow corner (SS Liberty)
    setup_slack_fast_ns, hold_slack_fast_ns     the same at the fast corner (FF Liberty)
from the final step's reports (flow/corner_reports.tcl: the routed layout, its extracted parasitics, clocks
propagated, the SDC's 5 % derate), and
    route_violations                            the violations left by detailed routing (its log and DRC report)
and prints each step's wall and CPU time as comments (a step taken over says so). A flow that stops, a missing or
unreadable report, a clock with no timed path in a report, or stage keys that can't be made, exits non-zero with
no figure.
"""
from __future__ import annotations

import hashlib
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from halswing import flowreport, flowstages  # noqa: E402

DESIGN = ("asap7", "halswing", "base")       # PLATFORM, DESIGN_NICKNAME, FLOW_VARIANT of flow/config.mk
CLOCKS = ("clk", "clk2")                     # the SDC's clocks: each must have a timed path in every report
CACHE = ROOT / "build" / "flow-stages"       # each finished stage of the last run of its inputs (flowstages.store)
NON_STAGE_TCL = """foreach stage {%s} {
    puts "$stage: [join [split [exec $::env(FLOW_HOME)/scripts/non_stage_variables.py $stage] "\\n"] " "]"
}
""" % " ".join(flowstages.STAGES)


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


def print_times(work: Path, taken: tuple[str, ...] = ()) -> None:
    logs = work.joinpath("logs", *DESIGN)
    earlier = {path.name for stage in taken for _, path in flowstages.stage_files(work, stage)}
    total_wall = total_cpu = 0.0
    for log in sorted(logs.glob("[0-9]_*.log")):
        step = log.stem
        try:
            wall, cpu = flowreport.stage_time(log.read_text())
        except ValueError:
            continue
        if log.name in earlier:
            print(f"# step {step}: {wall:.1f} s wall, {cpu:.1f} s CPU (the earlier run's: taken over)")
            continue
        total_wall += wall
        total_cpu += cpu
        print(f"# step {step}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    print(f"# steps run here together: {total_wall:.1f} s wall, {total_cpu:.1f} s CPU")


def _output(command: list[str], cwd: Path = ROOT) -> str:
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise ValueError(f"{' '.join(command[:3])} ... exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def _flow_install() -> str:
    """The flow's scripts and platform settings (their content) and the tools' versions."""
    home = Path(os.environ["FLOW_HOME"])
    digest = hashlib.sha256()
    files = [home / "Makefile", *sorted((home / "scripts").rglob("*")), *sorted((home / "util").glob("*")),
             *sorted((home / "platforms" / DESIGN[0]).glob("*.*"))]
    for path in files:
        if path.is_file() and path.stat().st_size < 2_000_000:
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    versions = _output(["openroad", "-version"]).strip() + " / " + _output(["yosys", "-V"]).strip()
    return f"{digest.hexdigest()} {versions}"


def stage_keys(work: Path, threads: str) -> tuple[list[str], float]:
    """Each stage's key (halswing/flowstages.py) for this tree and work folder, and the newest project input."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ValueError("FLOW_HOME is not set")
    # The same command-line settings as scripts/flow.sh's (NUM_CORES too: the flow's OPENROAD_ARGS follow it, and
    # without it they would follow nproc, which OMP_NUM_THREADS bounds)
    _output(["make", "-C", home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"FLOW_HOME={home}",
             f"WORK_HOME={work}", f"NUM_CORES={threads}", "vars"])
    variables = flowstages.read_vars(work.joinpath("objects", *DESIGN, "vars.sh").read_text())
    script = work / "non_stage.tcl"
    script.write_text(NON_STAGE_TCL)
    non_stage = flowstages.read_non_stage(_output(["openroad", "-no_init", "-no_splash", "-exit", str(script)]))
    extra = f"{_flow_install()} threads {threads}"
    keys = flowstages.stage_keys(variables, non_stage, ROOT, work, extra, home)
    newest = max(flowstages.newest_input(variables, ROOT, home), (ROOT / "flow" / "config.mk").stat().st_mtime)
    return keys, newest


def main() -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    work = run_dir / "flow"
    threads = os.environ.get("FLOW_THREADS", "2")
    log = run_dir / "flow.log"
    start = time.monotonic()
    try:
        work.mkdir(parents=True, exist_ok=True)
        keys, newest = stage_keys(work, threads)
        taken = tuple(flowstages.take_over(CACHE, work, keys, newest))
    except (ValueError, OSError) as error:
        print(f"# ERROR the stages' keys: {error}", file=sys.stderr)
        return 1
    print(f"# stages taken over from an earlier run of the same inputs ({CACHE.relative_to(ROOT)}): "
          f"{' '.join(taken) if taken else 'none'} ({time.monotonic() - start:.0f} s)")
    with log.open("w") as out:
        done = subprocess.run([str(ROOT / "scripts" / "flow.sh"), str(work)], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT, env={**os.environ, "FLOW_THREADS": threads})
    print(f"# the flow with FLOW_THREADS {threads}: {time.monotonic() - start:.0f} s wall (log {log})")
    try:
        stored = flowstages.store(CACHE, work, keys)
        print(f"# stages stored for a later run: {' '.join(stored) if stored else 'none new'}")
    except OSError as error:
        print(f"# note: the finished stages could not be stored ({error}); the figures stand")
    print_times(work, taken)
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
