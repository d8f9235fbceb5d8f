"""Known-answer tests of rx_sample's own measurements (fast: no simulator).

    python3 -m pytest -q benches/blocks/rx_sample_test.py
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rx_sample as rs  # noqa: E402

PS = 1e-12


def ramps(knots, t_end, dt=0.1 * PS):
    """A piecewise-linear wave through (time, value) knots, sampled every dt up to t_end."""
    kt, kv = zip(*knots)
    t = np.arange(0.0, t_end, dt)
    return t, np.interp(t, kt, kv)


def clock(rise_at, fall_at, tr, tf, t_end):
    """0/1 clock with linear edges: rising ramps of tr starting at rise_at, falling ramps of tf from fall_at."""
    knots = [(0.0, 0.0)]
    for a, b in sorted([(x, 1) for x in rise_at] + [(x, 0) for x in fall_at]):
        knots += [(a, 1 - b), (a + (tr if b else tf), b)]
    knots.append((t_end, knots[-1][1]))
    return ramps(knots, t_end)


def test_directed_splits_rising_and_falling():
    t, v = clock([100 * PS, 350 * PS], [225 * PS, 475 * PS], 10 * PS, 10 * PS, 600 * PS)
    up, down = rs.directed(t, v, 0.5, 0, 590 * PS)
    assert np.allclose(up, [105 * PS, 355 * PS], atol=0.05 * PS)
    assert np.allclose(down, [230 * PS, 480 * PS], atol=0.05 * PS)
    down2, up2 = rs.directed(t, 1 - v, 0.5, 0, 590 * PS)  # the complement swaps them
    assert np.allclose(up2, up, atol=0.05 * PS) and np.allclose(down2, down, atol=0.05 * PS)


def test_directed_bad_window_fails():
    t, v = clock([100 * PS], [225 * PS], 10 * PS, 10 * PS, 300 * PS)
    with pytest.raises(ValueError):
        rs.directed(t, v, 0.5, 200 * PS, 100 * PS)
    with pytest.raises(ValueError):
        rs.directed(t, v, 0.5, 0, 400 * PS)


@pytest.mark.parametrize("tr, tf", [(12.5 * PS, 25 * PS), (25 * PS, 12.5 * PS)])
def test_transition_times_known_ramps(tr, tf):
    # a full-swing linear ramp of T takes 0.8 T from 10 % to 90 %
    t, v = clock([100 * PS, 350 * PS], [225 * PS, 475 * PS], tr, tf, 600 * PS)
    rise, fall = rs.transition_times(t, v, 0.1, 0.9, 0, 590 * PS)
    assert len(rise) == 2 and len(fall) == 2
    assert np.allclose(rise, 0.8 * tr, atol=0.05 * PS)
    assert np.allclose(fall, 0.8 * tf, atol=0.05 * PS)


def test_transition_times_bad_input_fails():
    t = np.arange(0, 100 * PS, PS)
    with pytest.raises(ValueError):
        rs.transition_times(t, np.full_like(t, 0.5), 0.1, 0.9, 0, 90 * PS)  # no edge
    t, v = clock([20 * PS], [60 * PS], 5 * PS, 5 * PS, 100 * PS)
    with pytest.raises(ValueError):
        rs.transition_times(t, v, 0.9, 0.1, 0, 90 * PS)  # levels swapped


def test_margins_known_answer_both_orders():
    edges = [100 * PS, 225 * PS, 350 * PS]
    data = [40 * PS, 170 * PS, 290 * PS, 420 * PS]
    # before: 60, 55, 60 -> 55; after: 70, 65, 70 -> 65
    s, h = rs.margins(edges, data)
    assert s == pytest.approx(55 * PS) and h == pytest.approx(65 * PS)
    s2, h2 = rs.margins(edges[::-1], data[::-1])
    assert (s2, h2) == pytest.approx((s, h))
    # a late data crossing (setup side tight) against an early one (hold side tight)
    s3, h3 = rs.margins([100 * PS], [97 * PS, 180 * PS])
    s4, h4 = rs.margins([100 * PS], [20 * PS, 104 * PS])
    assert (s3, h3) == pytest.approx((3 * PS, 80 * PS)) and (s4, h4) == pytest.approx((80 * PS, 4 * PS))


def test_margins_one_sided_fails():
    with pytest.raises(ValueError):
        rs.margins([100 * PS], [150 * PS])
    with pytest.raises(ValueError):
        rs.margins([100 * PS], [])


def test_delay_to_last_edge():
    d = rs.delay_to([100 * PS, 350 * PS], [90 * PS, 130 * PS, 360 * PS, 500 * PS])
    assert np.allclose(d, [30 * PS, 10 * PS, 150 * PS])  # the time before every edge is dropped
    with pytest.raises(ValueError):
        rs.delay_to([100 * PS], [50 * PS])


@pytest.mark.parametrize("offset", [3 * PS, -2 * PS])
def test_skew_pair_sign(offset):
    rise = np.array([100, 350, 600]) * PS
    assert rs.skew_pair(rise, rise + offset) == pytest.approx(offset)
    assert rs.skew_pair(rise + offset, rise) == pytest.approx(-offset)


def test_skew_pair_empty_fails():
    with pytest.raises(ValueError):
        rs.skew_pair(np.array([100 * PS]), np.array([]))
