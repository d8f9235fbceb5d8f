"""Tests of the channel's model, fit and netlist code (halswing/channel.py) and of bench `channel`'s own
measurements (benches/channel.py). Quick: no ngspice run; the ladder is built once (a few seconds)."""
import os

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import sys  # noqa: E402
from dataclasses import replace  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from halswing import channel as ch  # noqa: E402
from halswing.channel import Element  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# pytest.approx has an absolute tolerance of 1e-12 by default, which would swallow picofarads and picoseconds:
# every comparison of such values below sets abs=0.


def _bench():
    """benches/channel.py, imported from its folder (bench_channel: its name beside halswing.channel)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import channel as bench_channel
    return bench_channel


@pytest.fixture(scope="module")
def ladder():
    return ch.build_ladder()


def db(x):
    return 20 * np.log10(np.abs(x))


# ----------------------------------------------------------------------------------------------------- model

def test_model_loss_is_2db_at_4ghz():
    p = ch.solve_crowding(ch.TraceParams())
    assert abs(ch.loss_db(ch.model_network(p, [4e9]))[0] - 2.0) < 0.05
    # the solve moved the one free parameter: unit crowding gives less loss
    assert ch.loss_db(ch.model_network(ch.TraceParams(), [4e9]))[0] < 1.95
    assert 1.0 < p.crowding < 2.0
    # Rdc + skin about 12 ohm/mm at 4 GHz (12.24: Channel notes, "The model: the specification's channel")
    assert 11.0 < (p.rdc + p.rs * np.sqrt(4e9)) * 1e-3 < 13.0


def test_model_uncoupled_equals_defined_gamma_z0_line():
    p = ch.TraceParams(c_neighbour=0.0, c_outer=0.0, crowding=1.2)
    f = np.linspace(1e7, 16e9, 50)
    s3 = ch.s21(ch.model_network(p, f))
    s1 = ch.s21(ch.single_line_network(p, f))
    assert np.allclose(s3, s1, rtol=1e-9, atol=1e-12)


def test_model_capacitance_and_reciprocity():
    p = ch.TraceParams()
    c = p.cap_matrix()
    assert c[0, 0] == pytest.approx(0.26e-9, rel=1e-9, abs=0)          # 0.26 pF/mm with the neighbours quiet
    assert c[0, 1] == pytest.approx(-0.03e-9, rel=1e-9, abs=0) and c[1, 2] == 0.0
    s = ch.model_network(p, [1e9, 8e9]).s
    assert np.allclose(s, np.transpose(s, (0, 2, 1)), atol=1e-12)
    # a passive line: no port gives out more power than it gets
    assert np.all(np.linalg.svd(s, compute_uv=False) <= 1 + 1e-9)


def test_model_scaled_corner():
    p = ch.TraceParams()
    q = p.scaled(1.15, 0.85)
    assert q.rdc == pytest.approx(1.15 * p.rdc) and q.rs == pytest.approx(1.15 * p.rs)
    assert q.cap_matrix() == pytest.approx(0.85 * p.cap_matrix(), rel=1e-9, abs=0)
    assert q.inductance == p.inductance


# ------------------------------------------------------------------------------------------ network analysis

def test_pure_r_networks_give_known_s21():
    f = np.array([1e6, 1e9])
    series = ch.nodal_network([Element("R", "R1", ("p1", "p2"), 30.0)], ["p1", "p2"], f)
    assert np.allclose(series.s[:, 1, 0], 100 / 130)
    assert np.allclose(series.s[:, 0, 0], 30 / 130)
    shunt = ch.nodal_network([Element("R", "R1", ("p1", "vss"), 40.0), Element("R", "R2", ("p1", "p2"), 1e-6)],
                             ["p1", "p2"], f)
    assert np.allclose(shunt.s[:, 1, 0], 80 / 130, rtol=1e-6)
    # not a factor of 2 off either way
    assert not np.allclose(series.s[:, 1, 0], 50 / 130)


def test_lossless_lines_give_known_s21():
    td = 10e-12
    f = np.array([1e9, 25e9 - 1e6])
    matched = ch.nodal_network([Element("T", "T1", ("p1", "vss", "p2", "vss"), (50.0, td))], ["p1", "p2"], f)
    assert np.allclose(matched.s[:, 1, 0], np.exp(-2j * np.pi * f * td), atol=1e-6)
    # a quarter-wave 100 ohm line between 50 ohm ports: S21 = 2 / (j (2 + 0.5)) = -0.8 j
    quarter = ch.nodal_network([Element("T", "T1", ("p1", "vss", "p2", "vss"), (100.0, td))], ["p1", "p2"], [25e9])
    assert quarter.s[0, 1, 0] == pytest.approx(-0.8j, abs=1e-9)


# ---------------------------------------------------------------------------------------------------- ladder

def test_ladder_dc_resistance_equals_model(ladder):
    p = ladder.params
    assert ch.netlist_dc_resistance(ladder.elements, "d") == pytest.approx(p.rdc * p.length, rel=1e-9)
    s = ch.s21(ch.ladder_network(ladder.elements, [1e3]))[0]
    assert 100 / s.real - 100 == pytest.approx(p.rdc * p.length, rel=1e-4)


def test_ladder_fits_model_in_python(ladder):
    f = np.linspace(1e7, 16e9, 321)
    err = np.abs(db(ch.s21(ch.ladder_network(ladder.elements, f))) - db(ch.s21(ch.model_network(ladder.params, f))))
    assert err.max() <= 0.25
    loss4 = -db(ch.s21(ch.ladder_network(ladder.elements, [4e9])))[0]
    assert 1.9 <= loss4 <= 2.1
    assert 4 <= ladder.n_sections <= 8 and 0 < ladder.frac < 1


def test_ladder_netlist_round_trip_and_caps(ladder):
    text = ch.spice_text(ladder)
    assert text.startswith("* hs_channel") and "Generated at build by scripts/make_channel.py" in text
    back = ch.read_netlist(text)
    assert [(e.kind, e.name, e.nodes) for e in back] == [(e.kind, e.name, e.nodes) for e in ladder.elements]
    for a, b in zip(back, ladder.elements):
        assert np.allclose(np.atleast_1d(a.value), np.atleast_1d(b.value), rtol=1e-6)
    caps = ch.netlist_caps(back)
    assert caps["d"] == pytest.approx(0.4e-12, rel=0.01, abs=0)
    assert caps[("a", "d")] == pytest.approx(0.06e-12, rel=1e-6, abs=0)
    assert caps[("b", "d")] == pytest.approx(0.06e-12, rel=1e-6, abs=0)
    assert caps["a"] == pytest.approx(0.46e-12, rel=0.01, abs=0)
    assert sum(1 for e in back if e.kind == "T") == 3


def test_netlist_caps_count_t_line_and_dielectric_branch():
    el = [Element("C", "C1", ("d_near", "vss"), 1e-13), Element("C", "C2", ("d1", "d1_g0"), 2e-15),
          Element("R", "R1", ("d1_g0", "vss"), 1e3), Element("C", "C3", ("a1", "d1"), 3e-14),
          Element("T", "T_d", ("d1", "vss", "d_far", "vss"), (50.0, 5e-12))]
    caps = ch.netlist_caps(el)
    assert caps["d"] == pytest.approx(1e-13 + 2e-15 + 1e-13, rel=1e-9, abs=0)
    assert caps[("a", "d")] == pytest.approx(3e-14, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------------------------------- pulse

def test_pulse_response_of_a_pure_delay():
    pulse = ch.Pulse()
    t, v = ch.pulse_response(lambda f: 0.5 * np.exp(-2j * np.pi * f * 50e-12), pulse)
    assert np.allclose(v, 0.25 * pulse.source(t - 50e-12), atol=1e-9)
    # the pulse is 125 ps wide at half height
    above = t[v > 0.125]
    assert above[-1] - above[0] == pytest.approx(125e-12, rel=0, abs=2 * pulse.dt)


def test_pulse_error_pct_known_and_both_orders():
    pulse = ch.Pulse()
    t = pulse.times()
    v = pulse.source(t)
    assert ch.pulse_error_pct(t, v, t, 1.02 * v) == pytest.approx(2.0)
    assert ch.pulse_error_pct(t, v, t, 2 * v) == pytest.approx(100.0)
    assert ch.pulse_error_pct(t, 2 * v, t, v) == pytest.approx(50.0)
    # a shift of one edge's worth (10 ps): the whole edge height off
    assert ch.pulse_error_pct(t, v, t, pulse.source(t - 10e-12)) == pytest.approx(100.0, abs=0.5)


# -------------------------------------------------------------------------------------------- bad input fails

def test_bad_inputs_fail(tmp_path, ladder):
    with pytest.raises(ValueError):
        ch.TraceParams(length=-1.0)
    with pytest.raises(ValueError):
        ch.model_network(ch.TraceParams(), [])
    with pytest.raises(ValueError):
        ch.ladder_elements(ladder.params, ladder.series, ladder.shunt, 4, 0.0)
    with pytest.raises(ValueError):
        ch.nodal_network([Element("X", "X1", ("p1", "p2"), 1.0)], ["p1", "p2"], [1e9])
    text = ch.spice_text(ladder)
    with pytest.raises(ValueError):
        ch.read_netlist("")
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace(".subckt hs_channel d_near d_far", ".subckt hs_channel d_far d_near"))
    cg = next(ln for ln in text.splitlines() if ln.startswith("Cg_d1 "))
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace(cg, cg.replace("*line_cap_scale}", "}")))    # a capacitor left unscaled
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace(cg, cg.replace("*line_cap_scale}", "*line_res_scale}")))
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace("R0_d0 d_near", "R0_d0 d_near garbage", 1))
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace(".ends hs_channel", ""))
    with pytest.raises(ValueError):
        ch.read_wrdata(tmp_path / "missing.txt", ["v"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(x)\n 0 1\n 1e-12 nope\n")
    with pytest.raises(ValueError):
        ch.read_wrdata(bad, ["v(x)"])
    good = tmp_path / "good.txt"
    good.write_text(" time vfar\n 0 1\n 1e-12 2\n")
    assert ch.read_wrdata(good, ["vfar"])["vfar"].tolist() == [1.0, 2.0]
    with pytest.raises(ValueError):
        ch.read_wrdata(good, ["other"])
    with pytest.raises(ValueError):
        ch.pulse_error_pct([0, 1], [0, 0], [0, 1], [0, 1])           # zero reference


def test_bench_helpers_and_missing_environment(monkeypatch, tmp_path):
    bench = _bench()
    assert bench.header_scale(".param res_scale=1.15\n.param cap_scale = 0.85\n", "cap_scale") == 0.85
    assert bench.header_scale(".param res_scale=1.0\n.param res_scale=1.15\n", "res_scale") == 1.15
    assert bench.header_scale(".include x\n", "res_scale") == 1.0
    with pytest.raises(bench.BenchError):
        bench.header_scale(".param res_scale={x}\n", "res_scale")
    assert bench.smaller(0.05, 0.06) == 0.05 and bench.smaller(0.06, 0.05) == 0.05
    a = np.array([1.0, 0.5]) * (1 + 0j)
    b = np.array([1.0, 0.25]) * (1 + 0j)
    assert bench.worst_db_error(a, b) == pytest.approx(20 * np.log10(2))
    assert bench.worst_db_error(b, a) == pytest.approx(20 * np.log10(2))
    with pytest.raises(bench.BenchError):
        bench.worst_db_error(a, b[:1])
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_such_header.sp"))
    assert bench.main() == 1
