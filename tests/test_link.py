"""benches/link.py's picks over the bus: the bit with the narrowest statistical eye and the bit with the narrowest
error-free transmitter window (the rows stat_eye_width and tx_window read their figures)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import link  # noqa: E402  (benches/link.py)


@pytest.mark.parametrize("widths, want", [
    ({0: 0.3378, 1: 0.7086, 2: 0.7904, 15: 0.71}, (0, 0.3378)),   # the worst first
    ({0: 0.7904, 1: 0.7086, 2: 0.71, 15: 0.3378}, (15, 0.3378)),  # the worst last
    ({3: np.float64(0.52), 4: np.float64(0.25), 5: np.float64(0.61)}, (4, 0.25)),  # numpy's figures, in the middle
])
def test_worst_eye_in_both_orders(widths, want):
    assert link.worst_eye(widths) == want


@pytest.mark.parametrize("windows, want", [
    ({0: 1, 1: 3, 2: 4, 15: 3}, (0, 1)),   # the narrowest first
    ({0: 4, 1: 3, 2: 3, 15: 1}, (15, 1)),  # the narrowest last
    ({0: np.int64(3), 1: np.int64(2), 2: np.int64(5)}, (1, 2)),
])
def test_narrowest_window_in_both_orders(windows, want):
    assert link.narrowest_window(windows) == want


def test_equal_figures_pick_the_first_bit():
    assert link.worst_eye({2: 0.5, 0: 0.5, 1: 0.6}) == (2, 0.5)
    assert link.narrowest_window({7: 2, 3: 2}) == (7, 2)


@pytest.mark.parametrize("values", [{}, {0: 0.5, 1: math.nan}, {0: None, 1: 0.4}, {0: "0.3", 1: 0.4},
                                    {0: 0.5, 1: math.inf}, {0: True, 1: 0.4}])
def test_a_missing_or_garbled_figure_fails(values):
    with pytest.raises(ValueError):
        link.worst_eye(values)
    with pytest.raises(ValueError):
        link.narrowest_window(values)


def test_cpu_per_bit_over_every_segment():
    assert link.cpu_per_bit([438.2], [383]) == pytest.approx(1.1441, abs=1e-4)
    # two segments: their CPU summed over their bits, not the mean of their ratios
    assert link.cpu_per_bit([300.0, 100.0], [100, 300]) == pytest.approx(1.0)
    assert link.cpu_per_bit([100.0, 300.0], [100, 300]) == pytest.approx(1.0)
    assert math.isnan(link.cpu_per_bit([math.nan, 100.0], [100, 300]))  # a run whose CPU was not read
    for cpus, checked in (([], []), ([1.0], [0]), ([1.0, 2.0], [383])):
        with pytest.raises(ValueError):
            link.cpu_per_bit(cpus, checked)


class GridBus:
    """A stand-in for model.Bus: stat_eye's width from a table {(line, tx, rx): width}, 0 elsewhere."""

    def __init__(self, table):
        self.table = table

    def stat_eye(self, line, tx, rx):
        return {"width_ui": self.table.get((line, tx, rx), 0.0)}


def test_best_eye_finds_the_widest_pair():
    bus = GridBus({(3, 8, 2): 0.56, (3, 8, 4): 0.41, (3, 9, 8): 0.59, (0, 1, 1): 0.9})
    assert link.best_eye(bus, 3) == (0.59, 9, 8)
    assert link.best_eye(GridBus({(3, 8, 2): 0.56, (3, 8, 4): 0.41}), 3) == (0.56, 8, 2)
    # equal widths: the first pair in (tx, rx) order, whichever order the table was written in
    assert link.best_eye(GridBus({(1, 9, 1): 0.5, (1, 2, 7): 0.5}), 1) == (0.5, 2, 7)
    assert link.best_eye(GridBus({(1, 2, 7): 0.5, (1, 9, 1): 0.5}), 1) == (0.5, 2, 7)


@pytest.mark.parametrize("bad", [math.nan, None, "0.4", True])
def test_best_eye_fails_on_a_garbled_width(bad):
    with pytest.raises(ValueError):
        link.best_eye(GridBus({(2, 5, 5): bad}), 2)


@pytest.mark.parametrize("widths, want", [
    ({0: 0.41, 1: 0.55}, (0, 0.15)),          # bit 0 falls 0.15 short, bit 1 0.01
    ({1: 0.55, 0: 0.41}, (0, 0.15)),
])
def test_shortfalls_pick_the_largest_in_both_orders(widths, want):
    best = {0: (0.56, 8, 2), 1: (0.56, 8, 3)}
    short, worst = link.shortfalls(widths, best)
    assert short == pytest.approx({0: 0.15, 1: 0.01})
    assert worst[0] == want[0] and worst[1] == pytest.approx(want[1])


def test_shortfall_sign_and_size():
    # a trained eye wider than its "best" is a negative shortfall (the best was wrong), not a zero
    short, worst = link.shortfalls({0: 0.60, 1: 0.30}, {0: (0.50, 1, 1), 1: (0.60, 2, 2)})
    assert short[0] == pytest.approx(-0.10) and short[1] == pytest.approx(0.30)
    assert worst == (1, pytest.approx(0.30))


@pytest.mark.parametrize("widths, best", [
    ({}, {}),
    ({0: 0.4}, {1: (0.5, 1, 1)}),                      # different bits
    ({0: 0.4, 1: 0.3}, {0: (0.5, 1, 1)}),              # a bit missing
    ({0: math.nan}, {0: (0.5, 1, 1)}),                 # a garbled trained width
    ({0: 0.4}, {0: (math.inf, 1, 1)}),                 # a garbled best
])
def test_shortfalls_fail_on_missing_or_garbled_input(widths, best):
    with pytest.raises(ValueError):
        link.shortfalls(widths, best)
