"""Known-answer tests of halswing.trim, the trim benches' measurements (fast: no simulator)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from halswing import trim  # noqa: E402

NETLIST = """* two leaves
.subckt amp in out vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=4
N2 out in vss vss nmos_rvt l=20n nfin=1
C1 out vss {0.15f*cap_scale*wire_scale} m=1
R1 in out {1k*res_scale} m=1
.ends amp
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=9
.ends inv
"""


# ------------------------------------------------------------------------------------------------- mismatch

def test_add_mismatch_sigma_per_fin():
    text, devices = trim.add_mismatch(NETLIST)
    assert [(s, n, f) for s, n, f, _ in devices] == [("amp", "N1", 4), ("amp", "N2", 1), ("inv", "N1", 9)]
    sigmas = [s for *_, s in devices]
    assert sigmas == pytest.approx([0.0075, 0.015, 0.005], rel=1e-6)
    lines = text.splitlines()
    assert "N1 out in vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, 0.0075, 1)}" in lines
    assert "N2 out in vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0, 0.015, 1)}" in lines
    # capacitors and resistors untouched
    assert "C1 out vss {0.15f*cap_scale*wire_scale} m=1" in lines and "R1 in out {1k*res_scale} m=1" in lines
    assert text.count("delvtrand") == 3


def test_add_mismatch_refuses():
    with pytest.raises(ValueError):
        trim.add_mismatch("* nothing\n.subckt a x vss\nR1 x vss 1k\n.ends a\n")  # no transistor
    with pytest.raises(ValueError):
        trim.add_mismatch(".subckt a d g vss\nN1 d g vss vss nmos_lvt l=20n\n.ends a\n")  # no nfin
    with pytest.raises(ValueError):
        trim.add_mismatch(".subckt a d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=two\n.ends a\n")
    with pytest.raises(ValueError):
        trim.add_mismatch(".subckt a d g vss\nN1 d g vss vss nmos_lvt nfin=1 delvtrand=0.01\n.ends a\n")
    with pytest.raises(ValueError):
        trim.add_mismatch(".subckt a d g vss\nN1 d g vss vss nmos_lvt\n+ nfin=1\n.ends a\n")


def test_normalised_draws():
    _, devices = trim.add_mismatch(NETLIST)
    draws = {("amp", "n1"): 0.015, ("amp", "n2"): -0.015, ("inv", "n1"): 0.0025}
    assert trim.normalised_draws(draws, devices) == pytest.approx([2.0, -1.0, 0.5])
    del draws[("inv", "n1")]
    with pytest.raises(ValueError):
        trim.normalised_draws(draws, devices)


# ------------------------------------------------------------------------------------------------- tables

def test_read_table_and_values(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text(" v-sweep  v(vmid)  v(ao)\n 0.5 0.25 0.6\n 0.6 0.30 0.4\n 0.7 0.35 0.2\n")
    table = trim.read_table(path, ["v(vmid)", "v(ao)"])
    assert table["scale"] == pytest.approx([0.5, 0.6, 0.7])
    assert table["v(ao)"] == pytest.approx([0.6, 0.4, 0.2])
    log = "op_ro_12 = 1.2e-3\nop_ro_11 = 6.9e-01\n  @n.xamp.n1[delvtrand] = -1.5e-02\nop_ro_12 = 2e-3\n"
    got = trim.read_values(log, ["op_ro_12", "op_ro_11", "@n.xamp.n1[delvtrand]"])
    assert got == {"op_ro_12": 2e-3, "op_ro_11": 0.69, "@n.xamp.n1[delvtrand]": -0.015}


def test_read_table_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        trim.read_table(tmp_path / "none.dat", ["v(ao)"])
    bad = {"short.dat": "v-sweep v(ao)\n0.1 0.2\n0.2\n",
           "text.dat": "v-sweep v(ao)\n0.1 0.2\n0.2 nan\n",
           "word.dat": "v-sweep v(ao)\n0.1 0.2\n0.2 oops\n",
           "column.dat": "v-sweep v(ro)\n0.1 0.2\n0.2 0.3\n",
           "empty.dat": ""}
    for name, text in bad.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            trim.read_table(tmp_path / name, ["v(ao)"])
    with pytest.raises(ValueError):
        trim.read_values("op_ro_11 = 0.1\n", ["op_ro_12"])
    with pytest.raises(ValueError):
        trim.read_values("op_ro_12 = garbled\n", ["op_ro_12"])
    with pytest.raises(ValueError):
        trim.read_values("op_ro_12 = nan\n", ["op_ro_12"])


# ------------------------------------------------------------------------------------------------- receiver

def inverter(vin, vth, gain=25.0, vdd=0.7):
    """A smooth inverting transfer with output vdd/2 at vin = vth (so output = input at vin = vth for vth = vdd/2
    only): a tanh of the stated gain at its middle."""
    return vdd / 2 - (vdd / 2) * np.tanh(gain * (vin - vth) / (vdd / 2))


def test_threshold_known_curve():
    vin = np.arange(0.25, 0.45, 0.002)
    # output vdd/2 at 0.35: output = input there
    assert trim.threshold(vin, inverter(vin, 0.35)) == pytest.approx(0.35, abs=2e-6)
    # output = input where vdd/2 - (vdd/2) tanh(g (x - vth) / (vdd/2)) = x; solved by bisection here
    vth = 0.33
    lo, hi = 0.2, 0.5
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if inverter(np.array([mid]), vth)[0] > mid else (lo, mid)
    found = trim.threshold(vin, inverter(vin, vth))
    assert found == pytest.approx(lo, abs=5e-6)
    assert 0.33 < found < 0.331  # a factor of 2 in the gain or a swapped sign would land far from this


def test_threshold_refuses():
    vin = np.arange(0.25, 0.45, 0.002)
    with pytest.raises(ValueError):
        trim.threshold(vin, vin + 0.1)  # output never meets the input
    with pytest.raises(ValueError):
        trim.threshold(vin, 0.7 - inverter(vin, 0.35))  # non-inverting: output rises through the input
    with pytest.raises(ValueError):
        trim.threshold(vin[::-1], inverter(vin, 0.35)[::-1])  # sweep must increase
    wobble = vin + 0.01 * np.sin(2 * np.pi * (vin - 0.25) / 0.05) * np.where(vin > 0.3, -1, 1)
    with pytest.raises(ValueError):
        trim.threshold(vin, wobble)  # several crossings
    with pytest.raises(ValueError):
        trim.threshold(vin, np.full(len(vin) - 1, 0.3))


def test_point_at():
    scale = 0.5 + 0.004 * np.arange(101)  # 0.5 .. 0.9 V, as rx_trim sweeps the string at vdd = 0.7 V
    assert trim.point_at(scale, 0.7, 4e-5) == 50
    assert trim.point_at(scale[::-1], 0.7, 4e-5) == 50
    with pytest.raises(ValueError):
        trim.point_at(scale, 0.702, 4e-5)  # between points
    with pytest.raises(ValueError):
        trim.point_at(np.array([0.7, 0.7]), 0.7, 4e-5)  # two


def test_trim_search_monotonic_table():
    # thresholds rise with the code; the input at 0.35 V reads 1 at every code whose threshold lies below it
    thresholds = dict(zip(range(13), np.linspace(0.315, 0.372, 13)))
    bits = {c: int(0.35 > th) for c, th in thresholds.items()}
    code, found = trim.trim_search(bits)
    assert found and code == 7  # 0.315 + 7 * 0.00475 = 0.34825 < 0.35 < 0.353
    assert trim.trim_search({c: 1 for c in range(13)}) == (12, True)  # stops at once
    assert trim.trim_search({c: 0 for c in range(13)}) == (0, False)  # no code passes: ends at 0, flagged
    # from the top down: a stray 1 above the crossing is where the sweep stops
    bits[10] = 1
    assert trim.trim_search(bits) == (10, True)


def test_trim_search_refuses():
    with pytest.raises(ValueError):
        trim.trim_search({c: 0 for c in range(1, 13)})  # code 0 missing
    with pytest.raises(ValueError):
        trim.trim_search({**{c: 0 for c in range(13)}, 5: 0.7})  # a voltage, not a bit


def test_worst_both_orders():
    assert trim.worst([-3.0, 5.0, 1.0]) == 5.0
    assert trim.worst([1.0, 5.0, -3.0]) == 5.0
    assert trim.worst([-6.0, 5.0, 1.0]) == -6.0
    assert trim.worst([1.0, 5.0, -6.0]) == -6.0
    with pytest.raises(ValueError):
        trim.worst([])
    with pytest.raises(ValueError):
        trim.worst([1.0, math.nan])


# ------------------------------------------------------------------------------------------------- transmitter

UI = 125e-12


def settling(level, start, tau, n_ui, swing=0.06, dt=5e-12):
    """A line settling exponentially from `start` to `level` with a sine of swing peak-to-peak on it, period 2 UI
    (whole cycles average to the settled value)."""
    t = np.arange(0.0, n_ui * UI + dt / 2, dt)
    return t, level + (start - level) * np.exp(-t / tau) + swing / 2 * np.sin(np.pi * t / UI)


def test_window_means_known():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.3 + 0.1 * t / 1e-9  # a ramp: the mean of each half is its middle value
    assert trim.window_means(t, v, 0.0, 0.5e-9, 2) == pytest.approx([0.325, 0.375], abs=1e-9)
    with pytest.raises(ValueError):
        trim.window_means(t, v, 0.0, 0.6e-9, 2)  # leaves the record
    with pytest.raises(ValueError):
        trim.window_means(t[::-1], v, 0.0, 0.5e-9, 1)
    with pytest.raises(ValueError):
        trim.window_means(t, np.where(t > 0.5e-9, np.nan, v), 0.0, 0.5e-9, 1)


def test_settled_level_and_drift():
    t, v = settling(0.20, 0.35, 10e-9, 6 * 128)  # from vmid down to 200 mV, tau 10 ns (80 UI)
    level, drift = trim.settled_level(t, v, 4 * 128 * UI, UI, 128, 32, 2e-3)
    # the exponential's mean over UI 512..640 at tau = 80 UI: 0.15 * 80 / 128 * (e^-6.4 - e^-8) = 0.124 mV
    tail = 0.15 * 80 / 128 * (np.exp(-512 / 80) - np.exp(-640 / 80))
    assert level - 0.20 == pytest.approx(tail, abs=0.02e-3)
    # falling towards 0.2 V from above: 150 mV e^(-t/tau) between 528 and 656 UI (the windows' middles), per 100 bits
    assert drift == pytest.approx(0.15 * (np.exp(-656 / 80) - np.exp(-528 / 80)) / 128 * 100, rel=0.05)
    assert drift < 0


def test_settled_level_sign_of_drift():
    t, v = settling(0.20, 0.35, 10e-9, 3 * 128)
    _, drift_down = trim.settled_level(t, v, 128 * UI, UI, 128, 32, 20e-3)
    t, v = settling(0.50, 0.35, 10e-9, 3 * 128)
    _, drift_up = trim.settled_level(t, v, 128 * UI, UI, 128, 32, 20e-3)
    assert drift_down < 0 < drift_up
    # the known drift: 150 mV e^(-t/tau) between 16 and 144 UI (the middles of the two 32-bit windows) at
    # tau = 80 UI, per 100 bits; the square wave averages out over whole cycles
    lo = 0.15 * np.exp(-np.array([128 + 16, 256 + 16]) / 80.0)
    assert drift_up == pytest.approx((lo[0] - lo[1]) / 128 * 100, rel=0.05)


def test_settled_level_still_moving():
    t, v = settling(0.20, 0.35, 10e-9, 2 * 128)  # from the start: far from settled
    with pytest.raises(ValueError):
        trim.settled_level(t, v, 0.0, UI, 128, 32, 2e-3)
    with pytest.raises(ValueError):
        trim.settled_level(t, v, 0.0, UI, 128, 160, 2e-3)  # drift window longer than a period
    with pytest.raises(ValueError):
        trim.settled_level(t, v, 128 * UI, UI, 128, 32, 2e-3)  # the record ends before the second window
