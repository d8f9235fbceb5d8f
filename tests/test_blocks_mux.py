"""Tests of the serialiser's measurement and fit in the block simulations (blocks.mux_departures, fit_tx_mux,
mux_check): known answers on made-up ramps, unequal ramps in both orders, missing and garbled inputs."""
import numpy as np
import pytest

from halswing import blocks, model

UI = blocks.UI
VDD = 0.7


def ramp_wave(bits, rise_ps, fall_ps, t0, step=0.25e-12):
    """y(t) between 0 and VDD: from where bit k's window opens, toward its rail at one swing in rise_ps (up) or
    fall_ps (down), so that an isolated edge crosses mid-swing rise_ps / 2 or fall_ps / 2 after its window opens."""
    t = np.arange(0.0, t0 + (len(bits) + 1) * UI, step)
    y = np.empty_like(t)
    x = float(bits[0])
    for i, ti in enumerate(t):
        k = int(np.floor((ti - t0) / UI + 1e-9))
        b = bits[min(max(k, 0), len(bits) - 1)]
        x = min(1.0, x + step / (rise_ps * 1e-12)) if b else max(0.0, x - step / (fall_ps * 1e-12))
        y[i] = x * VDD
    return t, y


def test_mux_shift_grid_is_the_models():
    bits = blocks.edge_patterns()["d"]
    for rise, fall in ((141.0, 145.0), (160.0, 130.0), (0.0, 0.0)):
        grid = blocks.mux_shift_grid(bits, rise, fall, UI * 1e12)
        mine = model.mux_shifts(np.asarray(bits)[None, :], rise, fall, UI * 1e12)[0]
        assert grid == pytest.approx(mine)


def _departures(bits, rise, fall, ref=70.0):
    shifts = model.mux_shifts(np.asarray(bits)[None, :], rise, fall, UI * 1e12)[0]
    return [(k, bool(bits[k] > bits[k - 1]), (ref + shifts[k]) * 1e-12)
            for k in range(blocks.MUX_FIRST_BIT, len(bits)) if bits[k] != bits[k - 1]]


@pytest.mark.parametrize("rise,fall", [(140.0, 150.0), (150.0, 140.0)])
def test_fit_tx_mux_known_answer_both_orders(rise, fall):
    bits = blocks.edge_patterns()["d"]
    fit = blocks.fit_tx_mux(_departures(bits, rise, fall), bits)
    assert fit["reason"] == ""
    assert (fit["rise_ps"], fit["fall_ps"]) == (rise, fall)
    assert fit["rms_ps"] == pytest.approx(0.0, abs=1e-6)
    assert fit["short"] >= blocks.MUX_FIT_MIN_SHORT
    assert fit["reference_rise_ps"] == pytest.approx(70.0) and fit["reference_fall_ps"] == pytest.approx(70.0)
    assert blocks.mux_check(fit)[2] == []


def test_fit_tx_mux_within_a_ui_is_no_ramp():
    bits = blocks.edge_patterns()["d"]
    fit = blocks.fit_tx_mux(_departures(bits, 0.0, 0.0), bits)
    assert fit["rms_ps"] == pytest.approx(0.0, abs=1e-6)
    assert fit["rise_ps"] <= UI * 1e12 and fit["fall_ps"] <= UI * 1e12   # the shortest ramps that give no shift


def test_fit_tx_mux_missing_edges_fail():
    bits = blocks.edge_patterns()["d"]
    dep = _departures(bits, 140.0, 150.0)
    only_rising = [d for d in dep if d[1]]
    fit = blocks.fit_tx_mux(only_rising, bits)
    assert fit["reason"] and blocks.mux_check(fit)[2]
    long_runs = [d for d in dep if d[0] >= 2 and bits[d[0] - 1] == bits[d[0] - 2]]
    fit = blocks.fit_tx_mux(long_runs, bits)
    assert "one-bit run" in fit["reason"] and blocks.mux_check(fit)[2]


def test_mux_check_bounds():
    bits = blocks.edge_patterns()["d"]
    fit = blocks.fit_tx_mux(_departures(bits, 140.0, 150.0), bits)
    worse = dict(fit, rms_ps=blocks.MUX_FIT_RMS_MAX * 1e12 * 1.5)
    assert "residual" in blocks.mux_check(worse)[2][0]
    top = dict(fit, fall_ps=float(blocks.MUX_GRID_PS[-1]))
    assert "top of its grid" in blocks.mux_check(top)[2][0]
    assert blocks.mux_check(dict(fit, rms_ps=float("nan")))[2]


def test_mux_departures_known_answer():
    bits = blocks.edge_patterns()["d"]
    t0 = 2 * UI
    t, y = ramp_wave(bits, 140.0, 150.0, t0)  # the fall slower, as in the circuit (141 and 145 ps)
    dep = blocks.mux_departures(t, y, bits, t0, VDD)
    assert len(dep) == sum(1 for k in range(blocks.MUX_FIRST_BIT, len(bits)) if bits[k] != bits[k - 1])
    shifts = model.mux_shifts(np.asarray(bits)[None, :], 140.0, 150.0, UI * 1e12)[0]
    want = {k: ((70.0 if bits[k] else 75.0) + shifts[k]) * 1e-12 for k, _, _ in dep}
    for k, rising, d in dep:
        assert rising == bool(bits[k] > bits[k - 1])
        assert d * 1e12 == pytest.approx(want[k] * 1e12, abs=1.0)
    fit = blocks.fit_tx_mux(dep, bits)
    assert fit["rise_ps"] == pytest.approx(140.0, abs=2) and fit["fall_ps"] == pytest.approx(150.0, abs=2)


def test_mux_departures_still_output_fails():
    bits = blocks.edge_patterns()["d"]
    t = np.arange(0.0, 2 * UI + (len(bits) + 1) * UI, 1e-12)
    with pytest.raises(RuntimeError, match="does not cross"):
        blocks.mux_departures(t, np.zeros_like(t), bits, 2 * UI, VDD)
