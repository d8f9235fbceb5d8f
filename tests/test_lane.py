"""The lane bench's own measures that are not in halswing.measure: the line's capacitance at a corner, the header's
parameters, and the stimulus's phases (exactly one branch of the mux open at every instant)."""
from pathlib import Path

import numpy as np
import pytest

from halswing import lane


def setup_with(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return lane.Setup(header, tmp_path / "cells.spice", tmp_path, 0.7)


def test_line_capacitance_known_answer(tmp_path):
    if not lane.channel_netlist().exists():
        pytest.fail("build/channel/channel.spice is missing: run `make channel` first")
    tt = lane.line_capacitance(setup_with(tmp_path, ".param cap_scale=1.0\n.param res_scale=1.0\n"))
    # 2 mm at 0.2 pF/mm to ground, 2 x 0.03 pF/mm to the neighbours, two 150 fF bumps: 0.82 pF.
    assert tt == pytest.approx(0.82e-12, rel=0.01, abs=0)
    ss = lane.line_capacitance(setup_with(tmp_path, ".param res_scale=1.15\n.param cap_scale=1.15\n"))
    assert ss == pytest.approx(1.15 * tt, rel=1e-9, abs=0)


def test_header_param_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        lane.header_param(setup_with(tmp_path, ".param res_scale=1.0\n"), "cap_scale")
    with pytest.raises(ValueError):
        lane.header_param(setup_with(tmp_path, ".param cap_scale=one\n"), "cap_scale")
    assert lane.header_param(setup_with(tmp_path, ".param wire_scale=2.0\n.param cap_scale=0.85\n"), "cap_scale") == 0.85


def level_at(lines, name, t):
    """The level of the kit inverter's output `name` at time t: the complement of its PWL input."""
    src = next(line for line in lines if line.startswith(f"v{name} "))
    nums = [float(x) for x in src[src.index("pwl(") + 4:src.rindex(")")].split() if x != "+"]
    times, values = np.array(nums[0::2]), np.array(nums[1::2])
    return 0.7 - np.interp(t, times, values)


def test_phases_open_one_branch_at_every_instant():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 4, dtype=np.uint8)
    t_start = 8 * lane.UI
    lines = lane.serial_stimulus(bits, t_start, t_start + len(bits) * lane.UI, 0.7, which=("data",))
    for t in np.arange(0.0, t_start + len(bits) * lane.UI, lane.UI / 4):
        p = [level_at(lines, f"ph{i}", t) > 0.35 for i in range(4)]
        open_branches = [i for i in range(4) if p[i] and not p[(i + 1) % 4]]
        if any(abs(t - (k * lane.UI)) < lane.EDGE for k in range(80)):
            continue  # during a phase edge
        assert len(open_branches) == 1, (t, p)
    # Bit n's window opens at t_start + n*UI with branch n % 4; txd_i then carries bit n (set 1.5 UI before).
    for n in range(len(bits)):
        t = t_start + (n + 0.5) * lane.UI
        p = [level_at(lines, f"ph{i}", t) > 0.35 for i in range(4)]
        assert [i for i in range(4) if p[i] and not p[(i + 1) % 4]] == [n % 4]
        assert (level_at(lines, f"txd{n % 4}", t) > 0.35) == bool(bits[n])
