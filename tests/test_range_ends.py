"""scripts/range_ends.py: the range ends' table from bench lane's run folders, on a case of made-up folders with a
known table (tests/cases/range_ends: figures typed in, expected.md the table they give), its refusals of missing or
garbled inputs, and make range-ends' command lines against the script's points."""
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import range_ends  # noqa: E402

CASE = ROOT / "tests" / "cases" / "range_ends"
LIMITS = tomllib.loads((ROOT / "signoff" / "halswing.limits.toml").read_text())
RUN = "the case's made-up runs"


def case(tmp_path):
    out = tmp_path / "range"
    shutil.copytree(CASE, out)
    (out / "expected.md").unlink()
    return out


def log_of(folder, point):
    return next((folder / point / "spec" / "lane").glob("*/command.log"))


def test_the_known_table(tmp_path):
    out = tmp_path / "range_ends.md"
    assert range_ends.main([str(case(tmp_path)), "--run", RUN, "--md", str(out), "--allow-not-run"]) == 0
    assert out.read_text() == (CASE / "expected.md").read_text()


def test_known_answers_of_the_runs(tmp_path):
    runs = range_ends.read_range(case(tmp_path), LIMITS, allow_not_run=True)
    assert list(runs) == list(range_ends.POINTS)
    hi, lo, ss, ff = (runs[p] for p in range_ends.POINTS)
    assert range_ends.verdict(hi) == "every row holds" and hi["rc"] == 0
    # unequal margins in both orders: the least is ckb after (28.4) at one point, ck before (-5.5) at the other
    assert range_ends.worst_margin(hi["printed"]) == (28.4, "ckb_flop_after_ps")
    assert range_ends.worst_margin(lo["printed"]) == (-5.5, "ck_flop_before_ps")
    assert lo["fails"] == ["prbs_tt", "prbs_corners", "eye_width", "model_width_agree"] and lo["rc"] == 1
    assert lo["signoff_missed"] == ["prbs_corners", "eye_width"]
    assert [s["name"] for s, _, _ in ss["rows"]] == ["prbs_corners", "prbs_bits", "rx_swing", "eye_width",
                                                   "model_height_agree", "model_width_agree"]  # no tt-only row at ss
    assert ff["not_run"] == "not ended"


def test_a_missing_or_unfinished_point_fails_unless_allowed(tmp_path):
    folder = case(tmp_path)
    out = tmp_path / "t.md"
    assert range_ends.main([str(folder), "--run", RUN, "--md", str(out)]) == 1  # ff has not ended
    assert not out.exists()
    shutil.rmtree(folder / "ff_line_p15")
    (folder / "ff_line_p15.start").unlink()
    assert range_ends.main([str(folder), "--run", RUN, "--md", str(out)]) == 1  # ff not run
    assert range_ends.main([str(folder), "--run", RUN, "--md", str(out), "--allow-not-run"]) == 0
    assert "| ff_line_p15 (die at ff, the interposer's R and C at +15 %) | not run |" in out.read_text()
    assert "Points without a finished run: ff_line_p15 (not run)." in out.read_text()
    (folder / "ss_line_m15.rc").unlink()  # a run folder whose status was lost is not ended either
    assert range_ends.main([str(folder), "--run", RUN, "--md", str(out)]) == 1


@pytest.mark.parametrize("where, old, new", [
    ("log", "eye_width_ui = 0.71", "eye_width_ui = 0.71x"),                 # a garbled figure
    ("log", "rx_swing_mv = 121.5\n", ""),                                    # a figure lost with no '# ERROR'
    ("header", "vdd_tx=0.735", "vdd_tx=0.7"),                               # a run of another point
    ("header", " wire_scale=1.0", ""),                                       # its names differ
    ("header", "vdd_tx=0.735", "vdd_tx=high"),
    ("rc", "0\n", "zero\n"),
    ("tree", "0\n", "some\n"),
    ("tree", "5e9865b", "5e9865"),
    ("start", "2026-12-23T11:30:00Z", "11:30"),
])
def test_a_garbled_input_fails(tmp_path, where, old, new):
    folder = case(tmp_path)
    point = "tt_txhi_rxlo"
    path = {"log": log_of(folder, point), "header": log_of(folder, point).parent / "header.spice",
            "rc": folder / f"{point}.rc", "tree": folder / f"{point}.tree", "start": folder / f"{point}.start"}[where]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert range_ends.main([str(folder), "--run", RUN, "--md", str(tmp_path / "t.md"), "--allow-not-run"]) == 1
    assert not (tmp_path / "t.md").exists()


def test_a_run_that_stopped_is_a_result_and_missing_files_fail(tmp_path):
    folder = case(tmp_path)
    log = log_of(folder, "ss_line_m15")
    log.write_text("# a note\n# ERROR the lane found no bit alignment\n")
    runs = range_ends.read_range(folder, LIMITS, allow_not_run=True)
    assert range_ends.verdict(runs["ss_line_m15"]) == "stopped: # ERROR the lane found no bit alignment"
    assert all(not ok for _, _, ok in runs["ss_line_m15"]["rows"])
    for name in ("ss_line_m15.tree", "ss_line_m15.log", "ss_line_m15.end"):
        other = case(tmp_path / name)
        (other / name).unlink()
        with pytest.raises(range_ends.ScanError):
            range_ends.read_range(other, LIMITS, allow_not_run=True)
    other = case(tmp_path / "header")
    (log_of(other, "ss_line_m15").parent / "header.spice").unlink()
    with pytest.raises(range_ends.ScanError):
        range_ends.read_range(other, LIMITS, allow_not_run=True)


def makefile_points():
    """{point: its --corner/--at words} from the Makefile's RANGE_AT_<point> lines, and RANGE_POINTS."""
    text = (ROOT / "Makefile").read_text()
    points = re.search(r"^RANGE_POINTS := (.*)$", text, re.M).group(1).split()
    at = dict(re.findall(r"^RANGE_AT_(\w+) := (.*)$", text, re.M))
    return points, at


def test_the_makefile_runs_the_scripts_points_with_their_command_lines():
    points, at = makefile_points()
    assert points == list(range_ends.POINTS) and set(at) == set(points)
    for point in points:
        assert f"signoff sim signoff/halswing.toml lane {at[point]}" == range_ends.command_line(point)
    assert "--at vdd_tx=0.735 --at vdd_rx=0.665" in at["tt_txhi_rxlo"]
    assert "--at vdd_tx=0.665 --at vdd_rx=0.735" in at["tt_txlo_rxhi"]
    assert at["ss_line_m15"] == "--corner ss --at wire_scale=1 --at line_res_scale=0.85 --at line_cap_scale=0.85"
    assert at["ff_line_p15"] == "--corner ff --at wire_scale=1 --at line_res_scale=1.15 --at line_cap_scale=1.15"


def test_make_range_ends_runs_each_point_into_its_folder():
    out = subprocess.run(["make", "-n", "--no-print-directory", "range-run-tt_txhi_rxlo"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    assert ("signoff sim signoff/halswing.toml lane --corner tt --at wire_scale=1 --at vdd_tx=0.735 --at vdd_rx=0.665 "
            "--out build/range/tt_txhi_rxlo > build/range/tt_txhi_rxlo.log 2>&1") in out
    for tail in (".tree", ".start", ".rc", ".end"):
        assert f"build/range/tt_txhi_rxlo{tail}" in out
    bad = subprocess.run(["make", "--no-print-directory", "range-run-tt_nowhere"], cwd=ROOT, capture_output=True,
                         text=True)
    assert bad.returncode != 0 and "no point tt_nowhere" in bad.stderr
    table = subprocess.run(["make", "-n", "--no-print-directory", "range-ends-table", "RANGE_FLAGS=--allow-not-run"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert ('scripts/range_ends.py build/range --run "make range-ends in build/range, each point on the commit its row '
            'names" --md docs/range_ends.md --allow-not-run') in table


def test_the_runs_must_be_named(tmp_path):
    assert range_ends.main([str(case(tmp_path)), "--run", " ", "--md", str(tmp_path / "t.md"), "--allow-not-run"]) == 1
