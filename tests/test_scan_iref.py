"""scripts/scan_iref.py: the margin scan's table from bench lane's run folders, on made-up folders with known answers
(the figures typed in here), and its refusals of missing or garbled inputs."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import scan_iref  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff" / "halswing.limits.toml").read_text())
IREF_BENCH = 10e-6

GOOD = {"rx_amp_current_ua": 61.5, "rxc_amp_current_ua": 60.0, "eye_width_ui": 0.8, "ck_flop_after_ps": 40.0,
        "ck_flop_before_ps": 50.0, "ckb_flop_after_ps": 45.0, "ckb_flop_before_ps": 55.0, "bit_errors": 0,
        "bits_checked": 383, "rx_swing_mv": 120.0, "energy_pj_per_bit": 0.3, "energy_prbs_pj_per_bit": 0.28,
        "full_swing_pj_per_bit": 0.6, "model_height_err_bump_pct": 5.0, "model_width_err_pct": 3.0,
        "code_dtc": 8, "code_drc": 6, "code_ctc": 8, "code_crc": 5}


def make_run(scan, place, s, figures=None, rc=0, error=None, iref=None, header=None, segments=1, log=None):
    corner, wire, _ = scan_iref.ALL_PLACES[place]
    figures = dict(GOOD if figures is None else figures)
    if corner != "tt":
        figures = {k: v for k, v in figures.items() if not k.startswith("energy")}
    point = scan / f"{place}_{s}" / "spec" / "lane" / f"{corner}_iref_scale_{float(s)}_wire_scale_{wire:.1f}"
    point.mkdir(parents=True)
    (point / "header.spice").write_text(header or f"* {corner} iref_scale={float(s)} wire_scale={wire:.1f}\n.param vdd=0.7\n")
    text = "# a note\n" + "".join(f"{k} = {v:.6g}\n" for k, v in figures.items()) + (f"# ERROR {error}\n" if error else "")
    (point / "command.log").write_text(text if log is None else log)
    for k in range(segments):
        (point / f"segment{k}").mkdir()
        value = IREF_BENCH * float(s) if iref is None else iref
        (point / f"segment{k}" / "lane.sp").write_text(f"* lane\nvvddd vddd 0 {{vdd}}\niiref vbench iref {value:.4g}\n")
    (scan / f"{place}_{s}.rc").write_text(f"{rc}\n")
    (scan / f"{place}_{s}.log").write_text(f"row eye_width, met on the schematic: 0.8 UI\n"
                                           f"row model_width_agree, missed on the schematic: 26 %\n" * (corner == "ss"))
    (scan / f"{place}_{s}.start").write_text("2026-12-22T14:29:00Z\n")
    (scan / f"{place}_{s}.end").write_text("2026-12-22T14:45:00Z\n")
    return point


def make_scan(tmp_path, scales=("1", "0.5"), changes=None):
    scan = tmp_path / "scan"
    scan.mkdir(parents=True)
    (scan / "tree.txt").write_text("2304c95" + "0" * 33 + "\n0\n2026-12-22T14:28:51Z\n")
    changes = changes or {}
    for s in scales:
        for place in scan_iref.PLACES:
            figs = dict(GOOD, **changes.get((place, s), {}))
            make_run(scan, place, s, figs)
    return scan


def test_known_answers_and_the_lowest_scale(tmp_path):
    # At 0.5 the eye at ss with doubled wires is 0.55 UI: within its row (0.5) but under the scan's 0.6, so 1 is lowest.
    scan = make_scan(tmp_path, ("1", "0.5"), {("ss_wire2", "0.5"): {"eye_width_ui": 0.55, "rx_amp_current_ua": 30.0}})
    runs, models, lowest, ok = scan_iref.scan(scan, ["1", "0.5"], LIMITS)
    assert lowest == 1.0 and ok == {1.0: True, 0.5: False}
    assert runs[("ss_wire2", "0.5")]["bounds"] == ["eye_width_ui 0.55 < 0.6 UI"]
    assert runs[("tt", "0.5")]["iref"] == pytest.approx(5e-6)
    assert models == []
    assert runs[("ss_wire2", "1")]["signoff_missed"] == ["model_width_agree"] and runs[("tt", "1")]["signoff_missed"] == []
    md = scan_iref.markdown(runs, models, lowest, ok, ["1", "0.5"], "test run", scan_iref.tree_text(scan), "x.png")
    assert "S = 1 (iref 10 uA); the data rx_amp draws 61.5 uA at tt and 61.5 uA at ss" in md
    assert "The scales below it: S = 0.5: eye_width_ui 0.55 < 0.6 UI." in md
    assert "codes that the logic trained differ" not in md
    assert "- Points of the scan: none left out." in md and "- Bench model at ss: not run." in md
    assert "| 0.5 | 5 | ss, wires x2 | 30 | 60 | 0.55 | 40 | 50 | 45 | 55 | 40 (ck_after) | - | - | 0 | 383 | 120 | 8/6/8/5 |" in md


def test_a_row_fails_at_tt_bounds_the_scan(tmp_path):
    scan = make_scan(tmp_path, ("1", "0.75", "0.5"), {("tt", "0.5"): {"bit_errors": 2}})
    runs, _, lowest, ok = scan_iref.scan(scan, ["1", "0.75", "0.5"], LIMITS)
    assert lowest == 0.75
    assert set(runs[("tt", "0.5")]["bounds"]) == {"prbs_tt", "prbs_corners"}
    md = scan_iref.markdown(runs, [], lowest, ok, ["1", "0.75", "0.5"], "test run", scan_iref.tree_text(scan))
    assert "The scales below it: S = 0.5: prbs_tt, prbs_corners." in md


def test_the_lowest_scale_is_not_taken_past_a_failing_one(tmp_path):
    # 0.75 fails (energy at tt over 0.5 pJ/bit), 0.5 holds: the scan stops at 1, in either order of the scales.
    changes = {("tt", "0.75"): {"energy_pj_per_bit": 0.6}}
    for order in (["1", "0.75", "0.5"], ["0.5", "0.75", "1"]):
        scan = make_scan(tmp_path / "-".join(order), order, changes)
        runs, _, lowest, _ = scan_iref.scan(scan, order, LIMITS)
        assert lowest == 1.0
        assert runs[("tt", "0.75")]["bounds"] == ["energy"]


def test_a_stretch_row_does_not_bound(tmp_path):
    scan = make_scan(tmp_path, ("1",), {("tt", "1"): {"energy_pj_per_bit": 0.4}})  # over energy_stretch's 0.3
    runs, _, lowest, _ = scan_iref.scan(scan, ["1"], LIMITS)
    assert lowest == 1.0
    assert any(spec["name"] == "energy_stretch" and not held for spec, _, held in runs[("tt", "1")]["rows"])


@pytest.mark.parametrize("order", [(10.0, 20.0, 30.0, 40.0), (40.0, 30.0, 20.0, 10.0), (30.0, 10.0, 40.0, 20.0)])
def test_worst_margin_picks_the_least_in_any_order(order):
    printed = dict(zip(scan_iref.MARGINS, order))
    value, name = scan_iref.worst_margin(printed)
    assert value == 10.0 and printed[name] == 10.0


def test_lowest_scale_known_answers():
    assert scan_iref.lowest_scale({1.0: True, 0.5: True, 0.25: False}) == 0.5
    assert scan_iref.lowest_scale({0.25: False, 1.0: True, 0.5: True}) == 0.5
    assert scan_iref.lowest_scale({1.0: True, 0.5: None, 0.25: True}) == 1.0  # a scale not run stops it
    assert scan_iref.lowest_scale({1.0: False, 0.5: True}) is None


def test_a_stopped_run_is_a_result(tmp_path):
    scan = make_scan(tmp_path, ("1",))
    make_run(scan, "tt", "0.25", {"lane_start_data_mv": 350.0}, rc=1, error="a fit did not hold")
    make_run(scan, "ss_wire2", "0.25")
    runs, _, lowest, ok = scan_iref.scan(scan, ["1", "0.25"], LIMITS)
    assert lowest == 1.0 and ok[0.25] is False and runs[("tt", "0.25")]["stopped"]


def test_not_run_needs_the_flag(tmp_path):
    scan = make_scan(tmp_path, ("1",))
    with pytest.raises(scan_iref.ScanError, match="no run"):
        scan_iref.scan(scan, ["1", "0.5"], LIMITS)
    runs, _, lowest, ok = scan_iref.scan(scan, ["1", "0.5"], LIMITS, allow_not_run=True)
    assert runs[("tt", "0.5")] is None and ok[0.5] is None and lowest == 1.0
    md = scan_iref.markdown(runs, [], lowest, ok, ["1", "0.5"], "test run", scan_iref.tree_text(scan))
    assert "- Points of the scan: tt_0.5, ss_wire2_0.5 (not run or not ended)." in md
    make_run(scan, "tt", "0.5")
    (scan / "tt_0.5.rc").unlink()  # a run that has not ended
    with pytest.raises(scan_iref.ScanError, match="has not ended"):
        scan_iref.scan(scan, ["1", "0.5"], LIMITS)
    runs, _, _, _ = scan_iref.scan(scan, ["1", "0.5"], LIMITS, allow_not_run=True)
    assert runs[("tt", "0.5")] is None


@pytest.mark.parametrize("spoil", ["no_log", "garbled_line", "lost_figure", "header_scale", "header_corner",
                                   "no_header", "no_deck", "two_iref_lines", "segments_differ", "no_rc", "bad_rc",
                                   "bad_time", "no_tree", "no_signoff_log"])
def test_missing_or_garbled_inputs_fail(tmp_path, spoil):
    scan = make_scan(tmp_path, ("1",))
    point = next((scan / "tt_1" / "spec" / "lane").iterdir())
    if spoil == "no_log":
        (point / "command.log").unlink()
    elif spoil == "garbled_line":
        (point / "command.log").write_text((point / "command.log").read_text() + "eye_width_ui = wide\n")
    elif spoil == "lost_figure":
        text = (point / "command.log").read_text().replace("rx_amp_current_ua = 61.5\n", "")
        (point / "command.log").write_text(text)
    elif spoil == "header_scale":
        (point / "header.spice").write_text("* tt iref_scale=0.5 wire_scale=1.0\n")
    elif spoil == "header_corner":
        (point / "header.spice").write_text("* ss iref_scale=1.0 wire_scale=1.0\n")
    elif spoil == "no_header":
        (point / "header.spice").unlink()
    elif spoil == "no_deck":
        (point / "segment0" / "lane.sp").unlink()
    elif spoil == "two_iref_lines":
        (point / "segment0" / "lane.sp").write_text("iiref vbench iref 1e-05\niiref vbench iref 1e-05\n")
    elif spoil == "segments_differ":
        (point / "segment1").mkdir()
        (point / "segment1" / "lane.sp").write_text("iiref vbench iref 5e-06\n")
    elif spoil == "no_rc":
        (scan / "tt_1.rc").unlink()
    elif spoil == "bad_rc":
        (scan / "tt_1.rc").write_text("ok\n")
    elif spoil == "bad_time":
        (scan / "tt_1.end").write_text("later\n")
    elif spoil == "no_signoff_log":
        (scan / "tt_1.log").unlink()
    elif spoil == "no_tree":
        (scan / "tree.txt").unlink()
    with pytest.raises(scan_iref.ScanError):
        scan_iref.scan(scan, ["1"], LIMITS)
        scan_iref.tree_text(scan)


@pytest.mark.parametrize("scales", ["", "1 1", "half", "-0.5", "0"])
def test_garbled_scales_fail(tmp_path, scales):
    scan = make_scan(tmp_path, ("1",))
    with pytest.raises(scan_iref.ScanError):
        scan_iref.scan(scan, scales.split(), LIMITS)


def test_main_writes_both_and_fails_on_a_missing_folder(tmp_path):
    scan = make_scan(tmp_path, ("1", "0.5"))
    md, png = tmp_path / "scan.md", tmp_path / "scan.png"
    args = [str(scan), "--scales", "1 0.5", "--run", "test", "--md", str(md), "--png", str(png)]
    assert scan_iref.main(args) == 0
    assert md.read_text().startswith("# The margin scan") and png.stat().st_size > 1000
    assert scan_iref.main([str(tmp_path / "nowhere")] + args[1:]) == 1


def test_a_model_run_is_read_with_its_rows(tmp_path):
    scan = make_scan(tmp_path, ("1",))
    point = scan / "model_ss_0.5" / "spec" / "model" / "ss_iref_scale_0.5"
    point.mkdir(parents=True)
    (point / "header.spice").write_text("* ss iref_scale=0.5\n")
    (point / "command.log").write_text("stat_eye_width_ui = 0.25\ntraining_us = 4\ntx_window_codes = 5\n")
    (scan / "model_ss_0.5.rc").write_text("1\n")
    (scan / "model_ss_0.5.log").write_text("row stat_eye_width, missed on the schematic: 0.25 UI\n")
    _, models, _, _ = scan_iref.scan(scan, ["1"], LIMITS)
    (model,) = models
    assert model["printed"]["stat_eye_width_ui"] == 0.25
    assert [(spec["name"], held) for spec, _, held in model["rows"] if spec["name"] == "stat_eye_width"] == [
        ("stat_eye_width", False)]
    assert model["signoff_missed"] == ["stat_eye_width"]


def test_an_ff_run_is_shown_and_does_not_bound(tmp_path):
    scan = make_scan(tmp_path, ("1", "0.5"), {("ss_wire2", "0.5"): {"code_drc": 2}})
    make_run(scan, "ff", "0.5", dict(GOOD, rx_amp_current_ua=70.0, bit_errors=3))
    runs, _, lowest, ok = scan_iref.scan(scan, ["1", "0.5"], LIMITS)
    assert lowest == 0.5 and set(runs[("ff", "0.5")]["bounds"]) == {"prbs_corners"}
    md = scan_iref.markdown(runs, [], lowest, ok, ["1", "0.5"], "test run", scan_iref.tree_text(scan))
    assert "61.5 uA at ss with doubled wires, 70 uA at ff." in md and "| 0.5 | 5 | ff | 70 |" in md
    assert "At ss, wires x2 the codes that the logic trained differ between the scales (dtc/drc/ctc/crc): S = 1: " \
           "8/6/8/5, S = 0.5: 8/2/8/5;" in md
