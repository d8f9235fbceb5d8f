"""Bench logic: the SystemVerilog logic's self-checking bench and its reset test, in Icarus under cocotb, the loops
closed around the model (halswing/model.py's Bus, through halswing/training.py's Link).

    python3 benches/logic.py          (signoff's bench "logic"; works in $SIGNOFF_DIR, or build/logic-bench)

Builds rtl/*.sv with each bench wrapper (benches/logic/tb_top.sv, tb_prbs.sv) into the run folder, runs the cocotb
tests (benches/logic/bench_cases.py: the reset test and the eight cases; bench_prbs.py: the generator's first 127
serial bits), and prints
    failures = N               failed checks, every case's and the reset test's and the PRBS test's
    cases = N                  of the eight cases (training, no_code, time_out, idle, reference, clock_retry,
                               widest_eye, rxc_time_out), those that ran
    unknown_outputs = N        output bits of halswing_top that are x or z after reset
    reset_outputs_checked = N  output bits the reset test read
    known_misses = N           listed known misses that missed (each printed with its reason; not in failures)
and each failed check by case and name. Exits non-zero when Icarus or cocotb does not run, or a test reports
nothing: a check that can't run fails.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from halswing.sim import icarus  # noqa: E402

CASES = ("training", "no_code", "time_out", "idle", "reference", "clock_retry", "widest_eye", "rxc_time_out")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    results = run_dir / "logic_checks.jsonl"
    reset = run_dir / "logic_reset.json"
    for f in (results, reset):
        if f.exists():
            f.unlink()
    env = {"HALSWING_LOGIC_RESULTS": str(results), "HALSWING_LOGIC_RESET": str(reset)}
    problems = []
    for toplevel, module in (("tb_prbs", "bench_prbs"), ("tb_top", "bench_cases")):
        build_dir = run_dir / f"sim_{toplevel}"
        try:
            runner = icarus.build(build_dir, toplevel=toplevel, log_file=run_dir / f"build_{toplevel}.log")
            tests, failed = icarus.run_tests(runner, build_dir, module, toplevel, env, run_dir,
                                             log_file=run_dir / f"sim_{toplevel}.log")
            print(f"# {module}: {tests} cocotb tests, {failed} failed (log {run_dir / f'sim_{toplevel}.log'})")
        except RuntimeError as error:
            problems.append(f"{module}: {error}")
    if not results.exists() or not reset.exists():
        problems.append("the tests recorded no checks or no reset result")
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    checks = [c for c in records if not c.get("known_miss")]
    known = [c for c in records if c.get("known_miss")]
    failed = [c for c in checks if not c["ok"]]
    ran = [c for c in CASES if any(k["case"] == c and k["check"] == "case ran to its end" for k in checks)]
    started = [c for c in CASES if any(k["case"] == c for k in checks)]
    missing = [c for c in (*CASES, "reset", "prbs7") if not any(k["case"] == c for k in checks)]
    for c in failed:
        print(f"# MISS {c['case']}: {c['check']}: {c['detail'].splitlines()[0] if c['detail'] else ''}")
    for c in missing:
        print(f"# MISS {c}: the case did not run")
    for c in known:
        if not c["ok"]:
            print(f"# KNOWN MISS {c['case']}: {c['check']}: {c['detail']}")
    per_case = {c: (sum(1 for k in checks if k["case"] == c and k["ok"]),
                    sum(1 for k in checks if k["case"] == c)) for c in (*CASES, "reset", "prbs7")}
    for c, (ok, n) in per_case.items():
        print(f"# case {c}: {ok} of {n} checks passed")
    unknown = read = None
    if reset.exists():
        r = json.loads(reset.read_text())
        unknown, read = r["unknown"], r["read"]
    print(f"failures = {len(failed) + len(missing)}")
    print(f"cases = {len(started)}")
    print(f"known_misses = {sum(1 for c in known if not c['ok'])}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
        print(f"reset_outputs_checked = {read}")
    for p in problems:
        print(f"# ERROR {p}", file=sys.stderr)
    if problems:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
