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
