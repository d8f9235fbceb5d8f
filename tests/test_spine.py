"""The group's clock spine: the block simulation's reading of each column's delay (halswing/blocks.py, spine_figures
and spine_params) on made-up clock waveforms with known delays, and the model's per-line decision instants
(halswing/model.py: Params.spine_ck_ps, spine_ckb_ps, Bus.line_phases) on a typed-in case."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from halswing import blocks, floorplan, model

CASE = Path(__file__).parent / "cases" / "params_tt.json"
VDD = 0.7
PERIOD = 250e-12
T = np.arange(0.0, 2.9e-9, 0.5e-12)


def clock(delay, edge=15e-12, first=0.4e-9):
    """A 4 GHz clock swinging 0..VDD with linear edges, its rising vdd/2 crossings at first + delay + k PERIOD."""
    phase = np.mod(T - first - delay + edge / 2, PERIOD)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return VDD * (up - down)


def taps_with(delays_ck, delays_ckb):
    taps = {}
    for k in floorplan.DATA_COLUMNS:
        taps[("ck", k)] = clock(delays_ck[k])
        taps[("ckb", k)] = clock(PERIOD / 2 + delays_ckb[k])
    return taps


# A far column later than a near one, unequal on the two sides and for ck and ckb, so that a swapped column, side or
# net shows.
CK = {0: 9e-12, 1: 8e-12, 2: 6e-12, 3: 3e-12, 5: 2.5e-12, 6: 5.5e-12, 7: 7.5e-12, 8: 8.5e-12}
CKB = {k: v + 1e-12 * (k % 3) for k, v in CK.items()}
ROOT = {"ck": clock(0.0), "ckb": clock(PERIOD / 2)}


def test_each_column_delay_known_answer():
    fig = blocks.spine_figures(T, ROOT, taps_with(CK, CKB), VDD)
    for k in floorplan.DATA_COLUMNS:
        assert fig["ck"][k] == pytest.approx(CK[k], abs=0.05e-12), k
        assert fig["ckb"][k] == pytest.approx(CKB[k], abs=0.05e-12), k
    assert fig["edges"] >= blocks.SPINE_EDGES_MIN and fig["vs_lumped"] is None


@pytest.mark.parametrize("root_shift", [-4e-12, 3e-12])
def test_against_the_lumped_copy_either_sign(root_shift):
    # the lumped copy's edge 4 ps after the root's (the ladder's root leads: the usual case) or 3 ps before it
    lumped = {"ck": clock(-root_shift), "ckb": clock(PERIOD / 2 - root_shift)}
    fig = blocks.spine_figures(T, ROOT, taps_with(CK, CKB), VDD, lumped=lumped)
    assert fig["root_vs_lumped"]["ck"] == pytest.approx(root_shift, abs=0.05e-12)
    assert fig["vs_lumped"]["ck"][0] == pytest.approx(CK[0] + root_shift, abs=0.05e-12)
    assert fig["vs_lumped"]["ckb"][8] == pytest.approx(CKB[8] + root_shift, abs=0.05e-12)
    p = blocks.spine_params(fig)
    assert len(p["spine_ck_ps"]) == 9 and p["spine_ck_ps"][4] == pytest.approx(root_shift * 1e12, abs=0.05)
    assert p["spine_ck_ps"][0] == pytest.approx((CK[0] + root_shift) * 1e12, abs=0.05)
    assert p["spine_ckb_ps"][5] == pytest.approx((CKB[5] + root_shift) * 1e12, abs=0.05)
    assert p["spine_ck_ps"][0] > p["spine_ck_ps"][3]  # the far column after the near one
    dataclasses.replace(model.Params.from_json(CASE), **p).check()  # the figures make a Params that checks


def test_missing_or_garbled_taps_fail():
    taps = taps_with(CK, CKB)
    del taps[("ckb", 7)]
    with pytest.raises(RuntimeError, match="column 7"):
        blocks.spine_figures(T, ROOT, taps, VDD)
    taps = taps_with(CK, CKB)
    taps[("ck", 2)] = np.full_like(T, 0.1)  # a tap that never rises
    with pytest.raises(RuntimeError):
        blocks.spine_figures(T, ROOT, taps, VDD)
    taps = taps_with(CK, CKB)
    wobble = clock(CK[3]) * 0
    wobble += np.where(T < 1.8e-9, clock(CK[3]), clock(CK[3] + 2e-12))  # its delay moves 2 ps in the window
    taps[("ck", 3)] = wobble
    with pytest.raises(RuntimeError, match="spread"):
        blocks.spine_figures(T, ROOT, taps, VDD)
    with pytest.raises(RuntimeError):  # a window with too few edges
        blocks.spine_figures(T, ROOT, taps_with(CK, CKB), VDD, t0=2.5e-9)
    with pytest.raises(RuntimeError):  # no lumped copy: no Params
        blocks.spine_params(blocks.spine_figures(T, ROOT, taps_with(CK, CKB), VDD))


def spined(ck, ckb):
    return dataclasses.replace(model.Params.from_json(CASE), spine_ck_ps=list(ck), spine_ckb_ps=list(ckb)).check()


def test_a_known_skew_moves_each_line_by_its_column():
    base = model.Params.from_json(CASE)
    ck = [7.0, 5.0, 3.0, 1.0, -2.0, 0.5, 2.0, 4.0, 6.0]
    ckb = [x + 0.25 for x in ck]
    ckb[4] = -2.0
    p = spined(ck, ckb)
    b0, b1 = model.Bus(base), model.Bus(p)
    for line in (0, 3, 4, 7, 8, 15):
        col = model.DATA_COLUMNS[line % 8]
        e0, e1 = b0.stat_eye(line, 6, 6), b1.stat_eye(line, 6, 6)
        assert e1["t_even_ps"] - e0["t_even_ps"] == pytest.approx(ck[col], abs=1e-9), line  # later by its delay
        assert e1["t_odd_ps"] - e0["t_odd_ps"] == pytest.approx(ckb[col], abs=1e-9), line
    assert model.DATA_COLUMNS == floorplan.DATA_COLUMNS and model.DATA_COLUMNS[0] == 0
    assert p.spine_delay_ps(0) == (7.0, 7.25) and p.spine_delay_ps(12) == (0.5, 0.75)  # line 12: column 5
    assert base.spine_delay_ps(0) == (0.0, 0.0)  # a typed-in set without a spine


@pytest.mark.parametrize("delay", [61.0, 80.0])  # past the eye of line 0 at the case's codes
def test_send_takes_the_line_own_instant(delay):
    # the typed-in case has the clock's constant delays: a spine delay d on line 0's column is the same decision as
    # the clock's delay itself d later (ck's for even slots, ckb's for odd), and a line elsewhere keeps the root's
    base = model.Params.from_json(CASE)
    assert not base.clock_front_end()
    bits = model.prbs7(120)
    late = spined([delay] + [0.0] * 8, [delay / 2] + [0.0] * 8)
    moved = dataclasses.replace(base, clk_delay_rise_ps=base.clk_delay_rise_ps + delay,
                                clk_delay_fall_ps=base.clk_delay_fall_ps + delay / 2).check()
    got = model.Bus(late).send(0, 0.0, bits, 6, 6, noise=False)
    assert np.array_equal(got, model.Bus(moved).send(0, 0.0, bits, 6, 6, noise=False))
    assert not np.array_equal(got, model.Bus(base).send(0, 0.0, bits, 6, 6, noise=False))  # it did move
    assert np.array_equal(model.Bus(late).send(3, 0.0, bits, 6, 6, noise=False),
                          model.Bus(base).send(3, 0.0, bits, 6, 6, noise=False))


@pytest.mark.parametrize("ck, ckb", [
    ([1.0] * 8, [1.0] * 9),                         # a column missing
    ([1.0] * 9, [1.0] * 10),                        # one too many
    ([1.0] * 8 + [float("nan")], [1.0] * 9),        # not finite
    ([1.0] * 8 + [500.0], [1.0] * 9),               # beyond a plausible delay
    ([1.0] * 9, []),                                # one net without the other
    ([1.0, 1.0, 1.0, 1.0, 5.0, 1.0, 1.0, 1.0, 1.0], [1.0] * 9),  # taps ahead of the root
    ([True] * 9, [1.0] * 9),                        # not numbers
])
def test_garbled_spine_delays_fail(ck, ckb):
    with pytest.raises(ValueError):
        spined(ck, ckb)


def test_a_params_file_with_a_garbled_spine_fails(tmp_path):
    p = spined([1.0] * 9, [1.0] * 9)
    path = tmp_path / "params.json"
    p.to_json(path)
    assert model.Params.from_json(path).spine_ck_ps == [1.0] * 9
    path.write_text(path.read_text().replace('"spine_ck_ps": [\n  1.0,', '"spine_ck_ps": [\n', 1))
    with pytest.raises(ValueError):
        model.Params.from_json(path)
