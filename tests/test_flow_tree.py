"""benches/flow.py's tree check: the four slacks of the clock tree step's reports and the ones below zero."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["flow_bench"] = mod
    spec.loader.exec_module(mod)
    return mod


flow = load_bench()


def report(check, corner, hold_met=True):
    """A report of CHECK at CORNER made from the two cases (setup_slow: worst 111.47 ps; hold_fast: -3.26 ps violated,
    or, with hold_met, 3.26 ps met), its corner lines renamed."""
    if check == "setup":
        return (CASES / "setup_slow.rpt").read_text().replace("Corner: slow", f"Corner: {corner}")
    text = (CASES / "hold_fast.rpt").read_text().replace("Corner: fast", f"Corner: {corner}")
    if hold_met:
        text = text.replace("-3.26   slack (VIOLATED)", " 3.26   slack (MET)")
    return text


def work_folder(tmp_path, failing=(), odb=True, skip=()):
    """A flow work folder with the tree step's four reports; FAILING: (check, corner) whose report has the violated
    hold path; SKIP: reports left out."""
    reports = tmp_path.joinpath("reports", *flow.DESIGN)
    results = tmp_path.joinpath("results", *flow.DESIGN)
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    if odb:
        (results / "4_cts.odb").write_text("")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (check, corner) in skip:
                continue
            text = report(check, corner, hold_met=(check, corner) not in failing)
            (reports / f"4_cts_{check}_{corner}.rpt").write_text(text)
    return tmp_path


def test_tree_all_met_known_answer(tmp_path):
    lines, below = flow.tree_check(work_folder(tmp_path))
    assert below == []
    assert lines == ["tree_setup_slack_slow_ns = 0.1115", "tree_hold_slack_slow_ns = 0.0033",
                     "tree_setup_slack_fast_ns = 0.1115", "tree_hold_slack_fast_ns = 0.0033"]


@pytest.mark.parametrize("corner, other", [("fast", "slow"), ("slow", "fast")])
def test_tree_negative_hold_named_at_its_corner(tmp_path, corner, other):
    lines, below = flow.tree_check(work_folder(tmp_path, failing=[("hold", corner)]))
    assert below == [f"tree_hold_slack_{corner}_ns"]
    assert f"tree_hold_slack_{corner}_ns = -0.0033" in lines
    assert f"tree_hold_slack_{other}_ns = 0.0033" in lines


def test_tree_missing_report_or_step_fails(tmp_path):
    with pytest.raises(ValueError, match="4_cts_hold_fast"):
        flow.tree_check(work_folder(tmp_path / "a", skip=[("hold", "fast")]))
    with pytest.raises(ValueError, match="4_cts.odb"):
        flow.tree_check(work_folder(tmp_path / "b", odb=False))


@pytest.mark.parametrize("old, new", [
    ("111.47   slack (MET)", "111.47   slak (MET)"),      # a slack line it can't read
    ("Path Group: clk2\n", "Path Group: other\n"),        # no path of clk2
])
def test_tree_garbled_report_fails(tmp_path, old, new):
    work = work_folder(tmp_path)
    path = work.joinpath("reports", *flow.DESIGN, "4_cts_setup_fast.rpt")
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ValueError):
        flow.tree_check(work)


def test_main_rejects_other_arguments():
    assert flow.main(["route"]) == 2
