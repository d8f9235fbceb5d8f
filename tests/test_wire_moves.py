"""scripts/wire_moves.py: the table of how rows move with doubled wires, on a made-up run folder with known
figures, both orders of a change's sign, and missing or garbled inputs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import wire_moves as wm  # noqa: E402

LIMITS = {"spec": [
    {"name": "eye_width", "figure": "lane.eye_width_ui", "min": 0.5},
    {"name": "eye_width_wire2x", "figure": "lane.eye_width_ui", "min": 0.5, "at": {"wire_scale": 2.0}},
    {"name": "energy", "figure": "lane.energy_pj_per_bit", "max": 0.5, "corners": ["tt"]},
    {"name": "energy_wire2x", "figure": "lane.energy_pj_per_bit", "max": 0.5, "corners": ["tt"],
     "at": {"wire_scale": 2.0}},
    {"name": "stat_eye_width", "figure": "model.stat_eye_width_ui", "min": 0.4},
    {"name": "training_time", "figure": "model.training_us", "max": 10},
    {"name": "rx_trim_offset", "figure": "rx_trim.offset_mv", "max": 15},
]}


def make_run(tmp_path, wire2x_eye_ss=0.35, stat_ss_2x="0.5", energy_tt=(0.03, 0.045)):
    spec = tmp_path / "spec"
    spec.mkdir()
    rows = ["row,where,value,unit,netlist",
            "eye_width,tt,0.9,UI,schematic", "eye_width,ss,0.56,UI,schematic", "eye_width,ff,0.92,UI,schematic",
            "eye_width_wire2x,tt wire_scale=2.0,0.72,UI,schematic",
            f"eye_width_wire2x,ss wire_scale=2.0,{wire2x_eye_ss},UI,schematic",
            "eye_width_wire2x,ff wire_scale=2.0,0.95,UI,schematic",
            f"energy,tt,{energy_tt[0]},pJ/bit,schematic", f"energy_wire2x,tt wire_scale=2.0,{energy_tt[1]},pJ/bit,schematic",
            "stat_eye_width,tt,0.7,UI,model", "stat_eye_width,ss,0.4,UI,model", "stat_eye_width,ff,0.8,UI,model",
            "training_time,tt,5.8,us,model", "training_time,ss,5.0,us,model", "training_time,ff,5.9,us,model",
            "rx_trim_offset,tt,1.0,mV,schematic"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    for corner, stat in (("tt", "0.65"), ("ss", stat_ss_2x), ("ff", "0.82")):
        for folder, extra in ((corner, "energy_rx_buf_fj = 10\nenergy_load_fj = 2\n"),
                              (f"{corner}_wire_scale_2.0", "energy_rx_buf_fj = 18\nenergy_load_fj = 2.5\n")):
            d = spec / "lane" / folder
            d.mkdir(parents=True)
            (d / "command.log").write_text(f"# a note = 3\nstat_eye_width_ui = {stat}\ntraining_us = 6.0\n{extra}")
    return tmp_path


def test_known_moves_and_both_signs(tmp_path):
    rows = {(r[0], r[1]): r[2:] for r in wm.moves(make_run(tmp_path), LIMITS)}
    assert rows[("eye_width", "ss")] == pytest.approx((0.56, 0.35, -0.21))  # from the twin row
    assert rows[("eye_width", "ff")] == pytest.approx((0.92, 0.95, +0.03))  # a rise keeps its sign
    assert rows[("energy", "tt")] == pytest.approx((0.03, 0.045, 0.015))
    assert rows[("stat_eye_width", "ss")] == pytest.approx((0.4, 0.5, 0.1))  # from bench lane's log at wire 2
    assert rows[("stat_eye_width", "tt")] == pytest.approx((0.7, 0.65, -0.05))
    assert ("eye_width_wire2x", "tt") not in rows and ("rx_trim_offset", "tt") not in rows
    assert rows[("training_time", "ss")] == pytest.approx((5.0, 6.0, 1.0))
    split = {b: (e, d) for b, e, d in wm.energy_split(tmp_path)}
    assert split == {"rx_buf": (10, 18), "load": (2, 2.5)}
    text = wm.table(wm.moves(tmp_path, LIMITS), wm.energy_split(tmp_path))
    assert "| eye_width | ss | 0.56 | 0.35 | -0.21 |" in text
    assert text.index("| rx_buf |") < text.index("| load |")  # the larger rise first


def test_missing_or_garbled_inputs_fail(tmp_path):
    run = make_run(tmp_path, stat_ss_2x="nan-ish")
    with pytest.raises(ValueError):
        wm.moves(run, LIMITS)
    (run / "spec" / "lane" / "ss_wire_scale_2.0" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        wm.moves(run, LIMITS)
    with pytest.raises(FileNotFoundError):
        wm.moves(tmp_path / "nowhere", LIMITS)


def test_a_row_without_its_figure_fails(tmp_path):
    run = make_run(tmp_path)
    csv = run / "spec" / "values.csv"
    csv.write_text("\n".join(l for l in csv.read_text().splitlines() if not l.startswith("eye_width,ss")) + "\n")
    with pytest.raises(ValueError):
        wm.moves(run, LIMITS)


def test_a_model_figure_that_bench_lane_does_not_make_prints_a_dash(tmp_path):
    run = make_run(tmp_path)
    for corner in ("tt", "ss", "ff"):
        log = run / "spec" / "lane" / f"{corner}_wire_scale_2.0" / "command.log"
        log.write_text(log.read_text().replace("stat_eye_width_ui", "other_ui"))
    rows = {(r[0], r[1]): r[2:] for r in wm.moves(run, LIMITS)}
    assert rows[("stat_eye_width", "ss")] == (0.4, None, None)
    assert "| stat_eye_width | ss | 0.4 | - | - |" in wm.table(wm.moves(run, LIMITS), wm.energy_split(run))
    # a training that stopped with its fail flag prints a dash; a figure simply missing stops it
    log = run / "spec" / "lane" / "ss_wire_scale_2.0" / "command.log"
    log.write_text(log.read_text().replace("training_us", "training_stopped_us"))
    rows = {(r[0], r[1]): r[2:] for r in wm.moves(run, LIMITS)}
    assert rows[("training_time", "ss")] == (5.0, None, None)
    for corner in ("tt", "ss", "ff"):
        log = run / "spec" / "lane" / f"{corner}_wire_scale_2.0" / "command.log"
        log.write_text(log.read_text().replace("training_us", "other_us"))
    with pytest.raises(ValueError):
        wm.moves(run, LIMITS)


def test_block_energies_keep_the_prbs_bits_apart(tmp_path):
    # energy_prbs_BLOCK_fj (the PRBS7 bits alone) is never taken for a block of the whole pattern, nor the other way
    printed = {"energy_rx_buf_fj": 10.0, "energy_prbs_rx_buf_fj": 13.0, "energy_prbs_pj_per_bit": 0.03,
               "energy_load_fj": 2.0, "energy_prbs_load_fj": 1.5, "energy_pj_per_bit": 0.02}
    assert wm.block_energies(printed) == {"rx_buf": 10.0, "load": 2.0}
    assert wm.block_energies(printed, prbs=True) == {"rx_buf": 13.0, "load": 1.5}
    run = make_run(tmp_path)
    for folder in ("tt", "tt_wire_scale_2.0"):
        log = run / "spec" / "lane" / folder / "command.log"
        log.write_text(log.read_text() + "energy_prbs_rx_buf_fj = 99\n")
    assert {b: (e, d) for b, e, d in wm.energy_split(run)} == {"rx_buf": (10, 18), "load": (2, 2.5)}
