"""Known-answer tests of the measurements of blocks/rx_amp/rx_amp_tb_bias.py (bench block_rx_bias) and of its decks'
text, on synthetic values whose answers are set by construction; no simulator."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "rx_amp"))

import rx_amp_tb_bias as rb  # noqa: E402

NS = 1e-9


def test_settle_time_of_an_exponential():
    # x = F (1 - exp(-t / tau)) enters the 1 % band at tau ln(100) and stays there
    t = np.arange(0, 400 * NS, 0.01 * NS)
    tau = 20 * NS
    x = 50e-6 * (1 - np.exp(-t / tau))
    got = rb.settle_time(t, x, 50e-6)
    assert got == pytest.approx(tau * math.log(100), abs=0.02 * NS)
    # a factor of 2 in tau is a factor of 2 in the answer
    x2 = 50e-6 * (1 - np.exp(-t / (2 * tau)))
    assert rb.settle_time(t, x2, 50e-6) == pytest.approx(2 * got, rel=1e-3)


def test_settle_time_takes_the_last_excursion_and_both_signs():
    t = np.arange(0, 100 * NS, 0.1 * NS)
    x = np.full_like(t, 10.0)
    x[t < 5 * NS] = 0.0
    x[(t > 30 * NS) & (t < 31 * NS)] = 10.5  # a late excursion above the band
    assert rb.settle_time(t, x, 10.0) == pytest.approx(31 * NS, abs=0.11 * NS)
    y = np.full_like(t, 10.0)
    y[t < 5 * NS] = 0.0
    y[(t > 40 * NS) & (t < 41 * NS)] = 9.5  # and one below it, later
    assert rb.settle_time(t, y, 10.0) == pytest.approx(41 * NS, abs=0.11 * NS)
    # a current that is negative (sign kept): the band is relative to its magnitude
    assert rb.settle_time(t, -y, -10.0) == pytest.approx(41 * NS, abs=0.11 * NS)


def test_settle_time_fails_on_bad_input():
    t = np.arange(0, 10 * NS, NS)
    x = np.linspace(0, 1, len(t))
    with pytest.raises(ValueError):
        rb.settle_time(t, x, 2.0)  # its last sample is outside the band: not settled
    with pytest.raises(ValueError):
        rb.settle_time(t, x[:-1], 1.0)  # unequal lengths
    with pytest.raises(ValueError):
        rb.settle_time(t[::-1], x, 1.0)  # time does not increase
    with pytest.raises(ValueError):
        rb.settle_time(t, x, 0.0)  # no final value
    bad = x.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        rb.settle_time(t, bad, 1.0)
    with pytest.raises(ValueError):
        rb.settle_time(t[:2], x[:2], 1.0)


def test_spread_known_values_in_both_orders():
    values = [40.0, 50.0, 60.0]
    for v in (values, values[::-1]):
        s = rb.spread(v)
        assert s["mean"] == pytest.approx(50.0)
        assert s["sigma"] == pytest.approx(10.0)
        assert s["min"] == 40.0 and s["max"] == 60.0
        assert s["three_sigma_pct"] == pytest.approx(60.0)
        assert s["half_span_pct"] == pytest.approx(20.0)


def test_spread_fails_on_bad_input():
    for bad in ([], [1.0], [1.0, float("nan")], [-1.0, -2.0], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            rb.spread(bad)


def test_steps_known_answer():
    vth = np.arange(13) * 2e-3
    vth[7:] += 1e-3  # step 6-7 is 3 mV, the rest 2 mV
    d, lo, hi, mid = rb.steps(vth)
    assert lo == pytest.approx(2e-3) and hi == pytest.approx(3e-3)
    assert mid == pytest.approx(2.5e-3)
    assert len(d) == 12
    with pytest.raises(ValueError):
        rb.steps(vth[:12])
    bad = vth.copy()
    bad[4] = np.inf
    with pytest.raises(ValueError):
        rb.steps(bad)


def test_set_code_is_the_thermometer():
    lines = rb.set_code(4)
    assert lines[:4] == [f"alter vc{i} dc = 0" for i in range(4)]
    assert lines[4:] == [f"alter vc{i} dc = $&vddv" for i in range(4, 12)]
    with pytest.raises(ValueError):
        rb.set_code(13)


def test_decks_hold_the_points_and_the_seed(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)  # the decks read the line's scales from the corner's header, here header.spice
    Path("header.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")
    dc = rb.dc_deck(Path("cells.spice"), Path("header.spice"))
    for c in (0, 6, 12):
        for f in ("x0p5", "x1", "x2"):
            assert f'echo "idd_c{c}_{f} = $&ii"' in dc
    assert "alterparam irefd = 0.5*iref_bench" in dc and "alterparam irefd = 2*iref_bench" in dc
    assert "xrep fb fb" in dc and "num_threads=1" in dc
    seed = rb.seed_deck(Path("m.spice"), Path("header.spice"), 17)
    # the seed option ahead of the header's own
    assert seed.index(".option seed=17") < seed.index('.include "header.spice"')
    up = rb.startup_deck(Path("cells.spice"), Path("header.spice"))
    assert f"rsup vramp vs {rb.RSUP:g}" in up and "uic" in up
    # the start-up's end point: code 6 at iref x1, the supply moved down by RSUP times the cells' whole current
    # (i(vsup) is negative for a source that delivers current), after the other points
    tail = dc[dc.index('echo "idd_c12_x2 = $&ii"'):]
    assert f"let vsend = v(vsup) + {rb.RSUP:g} * i(vsup)" in tail and "alter vsup dc = $&vsend" in tail
    assert tail.index("alter vsup dc") < tail.index('echo "idd_c6_rsup = $&ii"')
