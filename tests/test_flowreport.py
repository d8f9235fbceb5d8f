"""halswing/flowreport.py: the logic's flow read from its own reports (bench flow)."""
from pathlib import Path

import pytest

from halswing import flowreport as fr

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def blocks(report):
    """(units head, [path blocks]) of a report, so that a test can reorder or edit its paths."""
    head, _, rest = report.partition("Startpoint:")
    parts = ["Startpoint:" + p for p in ("Startpoint:" + rest).split("Startpoint:")[1:]]
    return head, parts


def test_setup_known_answer():
    worst, paths = fr.worst_slack_ns(text("setup_slow.rpt"), "slow", "setup")
    # three groups: path delay 422.92, clk 144.67, clk2 111.47 ps; the worst is clk2's, in ns
    assert worst == pytest.approx(0.11147, abs=1e-9)
    assert [p[0] for p in paths] == ["path delay", "clk", "clk2"]
    assert paths[2][1] == "g_lane[5].u_lane.u_ser.t2$_SDFF_PP0_"


def test_worst_in_both_orders():
    head, parts = blocks(text("setup_slow.rpt"))
    for order in (parts, parts[::-1], [parts[2], parts[0], parts[1]]):
        worst, _ = fr.worst_slack_ns(head + "".join(order), "slow", "setup")
        assert worst == pytest.approx(0.11147, abs=1e-9)


def test_negative_hold_in_both_orders():
    head, parts = blocks(text("hold_fast.rpt"))
    for order in (parts, parts[::-1]):
        worst, paths = fr.worst_slack_ns(head + "".join(order), "fast", "hold")
        assert worst == pytest.approx(-0.00326, abs=1e-9)   # the violated one, sign kept
    assert sorted(p[2] for p in paths) == [-3.26, 11.62]


def test_unit_scales():
    report = text("hold_fast.rpt").replace(" time 1ps", " time 1ns")
    worst, _ = fr.worst_slack_ns(report, "fast", "hold")
    assert worst == pytest.approx(-3.26)                     # a factor 1000 off would show


def test_violated_zero_stays_a_miss():
    report = text("hold_fast.rpt").replace("-3.26   slack (VIOLATED)", "-0.00   slack (VIOLATED)")
    worst, _ = fr.worst_slack_ns(report, "fast", "hold")
    assert worst < 0


@pytest.mark.parametrize("edit, says", [
    (lambda t: "", "time unit"),
    (lambda t: t.replace(" time 1ps\n", ""), "time unit"),
    (lambda t: t.split("Startpoint:")[0] + "No paths found.\n", "no timing path"),
    (lambda t: t.replace("Corner: fast", "Corner: slow", 1), "corner slow"),
    (lambda t: t.replace("Path Type: min", "Path Type: max", 1), "type max"),
    (lambda t: t.replace("-3.26   slack (VIOLATED)", "3.26   slack (VIOLATED)"), "VIOLATED"),
    (lambda t: t.replace("11.62   slack (MET)", "-11.62   slack (MET)"), "MET"),
    (lambda t: t.replace("11.62   slack (MET)", "11.62   slak (MET)"), "slack lines"),
    (lambda t: t[:t.rindex("slack (MET)") - 30], "slack lines"),      # cut short
    (lambda t: t.replace("Path Group: clk2\n", ""), "Path Group"),
])
def test_garbled_hold_fails(edit, says):
    with pytest.raises(ValueError, match=says):
        fr.worst_slack_ns(edit(text("hold_fast.rpt")), "fast", "hold")


def test_wrong_check_fails():
    with pytest.raises(ValueError):
        fr.worst_slack_ns(text("setup_slow.rpt"), "slow", "hold")
    with pytest.raises(ValueError):
        fr.worst_slack_ns(text("setup_slow.rpt"), "slow", "recovery")


def test_route_clean_and_left():
    assert fr.route_violations(text("route_clean.log"), text("route_clean_drc.rpt")) == 0
    assert fr.route_violations(text("route_left.log"), text("route_left_drc.rpt")) == 2


@pytest.mark.parametrize("log, drc, says", [
    ("route_clean.log", None, "no DRC report"),
    ("route_clean.log", "route_left_drc.rpt", "lists 2"),          # the report and the log disagree
    ("route_left.log", "route_clean_drc.rpt", "lists 0"),
])
def test_route_disagreeing_or_missing_fails(log, drc, says):
    with pytest.raises(ValueError, match=says):
        fr.route_violations(text(log), None if drc is None else text(drc))


def test_route_unfinished_or_garbled_fails():
    log = text("route_clean.log")
    with pytest.raises(ValueError, match="completed"):
        fr.route_violations(log.replace("Complete detail routing.", ""), "")
    with pytest.raises(ValueError, match="no count"):
        fr.route_violations(log.replace("Number of violations", "Number of vias"), "")
    with pytest.raises(ValueError):
        fr.route_violations("", "")


def test_stage_time():
    line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 97224KB.\n"
    assert fr.stage_time("x\n" + line.format("0:03.57", "3.47", "0.13")) == pytest.approx((3.57, 3.60))
    assert fr.stage_time(line.format("3:11.09", "194.70", "2.10")) == pytest.approx((191.09, 196.80))
    assert fr.stage_time(line.format("1:02:03.50", "7000.00", "20.00")) == pytest.approx((3723.5, 7020.0))
    # a step run twice in one log: its last line counts
    two = line.format("0:10.00", "1.00", "0.00") + line.format("0:20.00", "2.00", "0.00")
    assert fr.stage_time(two) == pytest.approx((20.0, 2.0))
    for bad in ("", "Elapsed time: soon\n"):
        with pytest.raises(ValueError):
            fr.stage_time(bad)


def test_power_known_answer():
    power = fr.power_w(text("power_synth_slow.rpt"))
    assert power["total"] == pytest.approx(1.1005e-02, rel=1e-9)
    assert power["internal"] == pytest.approx(7.9470e-03, rel=1e-9)
    assert power["switching"] == pytest.approx(6.7367e-04, rel=1e-9)
    assert power["leakage"] == pytest.approx(2.3841e-03, rel=1e-9)
    assert power["groups"]["Sequential"] == pytest.approx(7.8136e-03, rel=1e-9)
    assert power["groups"]["Clock"] == 0.0


@pytest.mark.parametrize("edit, says", [
    (lambda t: "", "unit"),
    (lambda t: t.replace(" (Watts)", ""), "unit"),
    (lambda t: t[:t.rindex("Total")], "no row Total"),                         # cut short
    (lambda t: t.replace("Total                7.9470e-03", "Total                7.94x0e-03"), "no row Total"),
    (lambda t: t.replace("Total                7.9470e-03", "Total                1.5894e-02"), "is not"),
    (lambda t: t.replace("Sequential           6.5560e-03", "Sequential           3.2780e-03"), "is not"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("Combinational")), "Combinational"),
    (lambda t: t.replace("Clock                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00",
                         "Clock                1.0000e-03 0.0000e+00 0.0000e+00 1.0000e-03"), "groups add"),
    (lambda t: t + t, "two rows"),
])
def test_power_garbled_or_missing_fails(edit, says):
    with pytest.raises(ValueError, match=says):
        fr.power_w(edit(text("power_synth_slow.rpt")))


def test_design_area():
    assert fr.design_area_um2(text("area.rpt")) == pytest.approx((3112.0, 56.0))
    assert fr.design_area_um2("x\nDesign area 2992.51 um^2 56.2% utilization.\n") == pytest.approx((2992.51, 56.2))
    for bad in ("", "Design area um^2 56% utilization.\n", text("area.rpt") * 2,
                "Design area 3112 um^2 156% utilization.\n"):
        with pytest.raises(ValueError):
            fr.design_area_um2(bad)


def write_logs(folder, steps):
    folder.mkdir(parents=True, exist_ok=True)
    line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 97224KB.\n"
    for name, body in steps.items():
        (folder / f"{name}.log").write_text(body if body is not None else line.format("0:10.00", "9.00", "1.00"))


def test_step_times_in_order(tmp_path):
    line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 97224KB.\n"
    write_logs(tmp_path, {"2_1_floorplan": line.format("0:30.00", "50.00", "2.00"),
                          "1_2_yosys": line.format("2:00.00", "100.00", "1.00"),
                          "5_2_route": line.format("1:00:00.00", "20000.00", "100.00")})
    (tmp_path / "5_2_route.json").write_text("{}")   # not a step's log
    assert fr.step_times(tmp_path) == [("1_2_yosys", 120.0, pytest.approx(101.0)),
                                       ("2_1_floorplan", 30.0, pytest.approx(52.0)),
                                       ("5_2_route", 3600.0, pytest.approx(20100.0))]


@pytest.mark.parametrize("steps, says", [
    ({"1_2_yosys": None, "5_2_route": "[INFO DRT-0198] Complete detail routing.\n"}, "step 5_2_route"),
    ({"1_2_yosys": None, "3_3_place_gp": "Elapsed time: 1:xx.00[h:]min:sec. CPU time: user 1 sys 1\n"},
     "step 3_3_place_gp"),
    ({"1_2_yosys": None, "2_1_floorplan.tmp": ""}, "did not end"),
])
def test_step_time_that_does_not_parse_fails(tmp_path, steps, says):
    write_logs(tmp_path, steps)
    with pytest.raises(ValueError, match=says):
        fr.step_times(tmp_path)


def test_no_step_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no step log"):
        fr.step_times(tmp_path)
