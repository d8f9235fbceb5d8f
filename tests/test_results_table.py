"""scripts/results_table.py: the README's table from a signoff run's values.csv."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)

SPECS = [{"name": "rx_swing", "figure": "lane.rx_swing_mv", "min": 80, "max": 170, "unit": "mV"},
         {"name": "rx_swing_wire2x", "figure": "lane.rx_swing_mv", "min": 80, "max": 170, "unit": "mV"},
         {"name": "stat_eye_width", "figure": "model.stat_eye_width_ui", "min": 0.3, "unit": "UI"}]


def write(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    return p


def test_known_table(tmp_path):
    p = write(tmp_path, "row,where,value,unit,netlist\n"
                        "rx_swing,tt wire_scale=1.0,110.83,mV,schematic\n"
                        "rx_swing,ss wire_scale=1.0,88.6754,mV,schematic\n"
                        "rx_swing_wire2x,ff wire_scale=2.0,155.2,mV,schematic\n"
                        "stat_eye_width,ss,0.292,UI,schematic\n"
                        "stat_eye_width,tt,0.61,UI,schematic\n"
                        "stat_eye_width,tt,0.532,UI,schematic\n")
    lines = rt.table(rt.read_values(p), SPECS).splitlines()
    assert lines[2] == "| rx_swing | 80 to 170 | mV | 110.8 | 88.68 | - | - | - | - | transistors |"
    # a doubled-wire figure lands in the doubled column of its corner, not in the estimated one
    assert lines[3] == "| rx_swing_wire2x | 80 to 170 | mV | - | - | - | - | - | 155.2 | transistors |"
    # several values at one place (one a seed) print as their range and count, in either order of the records
    assert lines[4] == "| stat_eye_width | >= 0.3 | UI | 0.532 to 0.61 (2) | 0.292 | - | - | - | - | model |"


def test_place_and_refusals(tmp_path):
    assert rt.place("ss") == ("ss", 1.0)
    assert rt.place("ff wire_scale=2.0") == ("ff", 2.0)
    for bad in ("nokit", "tt cap_scale=2", "tt wire_scale=", ""):
        with pytest.raises(ValueError):
            rt.place(bad)
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, "row,value\nrx_swing,1\n"))
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, "row,where,value,unit,netlist\nrx_swing,tt,abc,mV,schematic\n"))
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
    with pytest.raises(OSError):
        rt.read_values(tmp_path / "missing.csv")
