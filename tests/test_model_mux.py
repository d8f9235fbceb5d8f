"""Tests of the serialiser's shifts in the model (model.mux_shifts and their use in wave): known answers on made-up
ramps, both directions with unequal ramps, the clock line left without them, and a garbled Params."""
import dataclasses

import numpy as np
import pytest

from halswing import model
from test_model import sharp  # a near-ideal step at the bump, no crosstalk (its defaults)

UI = 125.0


def test_mux_shifts_known_answers():
    # 150 ps ramps at 125 ps a bit: a lone 1 reaches 125/150 of the swing, so its fall leaves 25 ps early.
    rows = np.array([[0, 0, 0, 1, 0, 0, 0], [1, 1, 1, 0, 1, 1, 1]], dtype=np.int8)
    s = model.mux_shifts(rows, 150.0, 150.0, UI)
    assert s[0] == pytest.approx([0, 0, 0, 0, -25.0, 0, 0])
    assert s[1] == pytest.approx([0, 0, 0, 0, -25.0, 0, 0])
    # After two bits the ramp has reached its rail: no shift.
    s2 = model.mux_shifts(np.array([[0, 0, 1, 1, 0, 0]], dtype=np.int8), 150.0, 150.0, UI)
    assert s2[0] == pytest.approx(np.zeros(6))
    # Ramps within a UI (or none): every edge leaves as an isolated one.
    alt = np.array([[0, 1, 0, 1, 0, 1]], dtype=np.int8)
    assert model.mux_shifts(alt, 100.0, 100.0, UI)[0] == pytest.approx(np.zeros(6))
    assert model.mux_shifts(alt, 0.0, 0.0, UI)[0] == pytest.approx(np.zeros(6))


def test_mux_shifts_unequal_ramps_both_orders():
    # rise 150, fall 200 ps: after a lone 1 (from 0 to 125/150) the fall leaves (1 - 5/6) * 200 = 33.3 ps early;
    # after a lone 0 (from 1 down by 125/200) the rise leaves 0.375 * 150 = 56.25 ps early. Swapping the two
    # ramps swaps the answers, so a swapped field is caught.
    up = np.array([[0, 0, 1, 0, 0]], dtype=np.int8)
    down = np.array([[1, 1, 0, 1, 1]], dtype=np.int8)
    assert model.mux_shifts(up, 150.0, 200.0, UI)[0][3] == pytest.approx(-200.0 / 6)
    assert model.mux_shifts(down, 150.0, 200.0, UI)[0][3] == pytest.approx(-56.25)
    assert model.mux_shifts(up, 200.0, 150.0, UI)[0][3] == pytest.approx(-(1 - 125 / 200) * 150.0)
    assert model.mux_shifts(down, 200.0, 150.0, UI)[0][3] == pytest.approx(-(1 - 125 / 150) * 200.0)


def _crossings(t, v, level):
    high = v > level
    k = np.nonzero(high[1:] != high[:-1])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def test_wave_moves_the_edge_after_a_lone_bit():
    p = sharp()
    bus0 = model.Bus(p)
    bus1 = model.Bus(dataclasses.replace(p, tx_mux_rise_ps=150.0, tx_mux_fall_ps=150.0))
    bits = np.array([0] * 12 + [1] + [0] * 12)
    theta = bus0.threshold(0, 6)
    c0 = _crossings(*model.line_waveforms(bus0, 0, bits, None, 6, 6)[:2], theta)
    c1 = _crossings(*model.line_waveforms(bus1, 0, bits, None, 6, 6)[:2], theta)
    assert len(c0) == len(c1) == 2
    assert (c1[0] - c0[0]) * 1e12 == pytest.approx(0.0, abs=0.2)      # the rise after a long run: on time
    assert (c1[1] - c0[1]) * 1e12 == pytest.approx(-25.0, abs=0.5)    # the fall after the lone 1: 25 ps early


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf"), True])
def test_params_rejects_a_garbled_ramp(value):
    with pytest.raises(ValueError, match="tx_mux"):
        dataclasses.replace(sharp(), tx_mux_fall_ps=value).check()


@pytest.mark.parametrize("rise,fall", [(140.0, 160.0), (160.0, 140.0)])
def test_clock_line_leaves_early_by_half_the_ramp_over_a_ui(rise, fall):
    # tx_clock's replica toggles every UI: both clock edges early by (mean ramp - UI) / 2 = 12.5 ps, in either
    # order of the two ramps; none with ramps within a UI or without.
    p = sharp()
    a = model.clock_crossings(model.Bus(p).resp, 0.35, 0.35)
    ramps = model.Bus(dataclasses.replace(p, tx_mux_rise_ps=rise, tx_mux_fall_ps=fall))
    b = model.clock_crossings(ramps.resp, 0.35, 0.35)
    assert b["up"][0] - a["up"][0] == pytest.approx(-12.5, abs=0.3)
    assert b["down"][0] - a["down"][0] == pytest.approx(-12.5, abs=0.3)
    assert model.clock_mux_shift(rise, fall, UI) == pytest.approx(-12.5)
    assert model.clock_mux_shift(110.0, 120.0, UI) == 0.0 and model.clock_mux_shift(0.0, 0.0, UI) == 0.0
