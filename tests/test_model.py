"""Tests of the model (halswing/model.py): known answers on made-up responses, and the typed-in tt case."""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from halswing import model

CASE = Path(__file__).parent / "cases" / "params_tt.json"
UI = 125.0


def sharp(amp=0.12, t50=50.0, n=1000, xtalk=0.0, t1090=2.0):
    """Params with a near-ideal step (10-90 % of t1090 ps) at the bump, no noise, no jitter, equal delays."""
    t = np.arange(n) * 1.0
    g = ndtr((t - t50) / (t1090 / 2.563))
    x = xtalk * g
    codes = np.arange(13)
    return model.Params(
        note="test", vdd_v=0.7, vmid_v=0.35,
        rx_threshold_v=list(0.35 + 0.005 * (codes - 6)), rx_clock_threshold_v=list(0.35 + 0.005 * (codes - 6)),
        tx_level_v=list(0.35 + 0.02 * (codes - 6)), tx_clock_level_v=list(0.35 + 0.02 * (codes - 6)),
        edge_rise_v=list(amp * g), edge_fall_v=list(-amp * g),
        xtalk_a_rise_v=list(x), xtalk_a_fall_v=list(-x), xtalk_b_rise_v=list(x), xtalk_b_fall_v=list(-x),
        fe_delay_rise_ps=40.0, fe_delay_fall_ps=40.0, clk_delay_rise_ps=40.0, clk_delay_fall_ps=40.0,
        flop_setup_ps=1.0, flop_hold_ps=2.0, flop_flip_ps=0.0, rx_noise_mv_rms=0.0, clock_jitter_ps_rms=0.0,
        tx_fins_n_pad=[27, 10], tx_fins_p_pad=[34, 4])


def test_params_round_trip(tmp_path):
    p = model.Params.from_json(CASE)
    assert "typed in" in p.note.lower()  # the case says where its figures come from
    path = tmp_path / "p.json"
    p.to_json(path)
    q = model.Params.from_json(path)
    assert dataclasses.asdict(q) == dataclasses.asdict(p)


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("tx_level_v"),                                # missing: defaults to [] and fails the length check
    lambda d: d.__setitem__("rx_threshold_v", d["rx_threshold_v"][:12]),
    lambda d: d.__setitem__("edge_fall_v", d["edge_fall_v"][:-5]),
    lambda d: d.__setitem__("nonsense_mv", 3.0),
    lambda d: d.__setitem__("tx_level_v", [float("nan")] * 13),
    lambda d: d.__setitem__("edge_rise_v", [-x for x in d["edge_rise_v"]]),
])
def test_params_garbled_raise(tmp_path, edit):
    data = json.loads(CASE.read_text())
    edit(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.Params.from_json(path)


def test_params_not_json_raises(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        model.Params.from_json(path)
    with pytest.raises(FileNotFoundError):
        model.Params.from_json(tmp_path / "missing.json")


def test_send_error_free_at_centre_and_stuck_when_level_is_off():
    p = sharp()
    bus = model.Bus(p, seed=1)
    bits = model.prbs7(500)
    assert np.array_equal(bus.send(0, 0.0, bits, 6, 6), bits)
    # Level 6 codes up (+120 mV) against a 60 mV half swing: the line never falls below the threshold.
    bus = model.Bus(p, seed=1)
    bus.state[0].t_ref_ns = None
    bus.state[0].target = bus.state[0].level_ref = p.tx_level_v[12]
    bus.state[0].code = 12
    assert np.all(bus.send(0, 0.0, bits, 12, 6) == 1)
    bus.state[1].target = bus.state[1].level_ref = p.tx_level_v[0] + bus.tx_off[1]
    bus.state[1].code = 0
    assert np.all(bus.send(1, 0.0, bits, 0, 6) == 0)


def test_level_settles_with_its_time_constant():
    p = dataclasses.replace(sharp(), level_tau_ns=10.0)
    bus = model.Bus(p, seed=1)
    bus.send(0, 0.0, np.zeros(8, np.uint8), 9, 6)  # code 6 -> 9 at t = 0: +60 mV to go
    start, target = p.tx_level_v[6], p.tx_level_v[9]
    assert bus.level(0, 0.0) == pytest.approx(start, abs=1e-9)
    assert bus.level(0, 10.0) == pytest.approx(target + (start - target) / math.e, abs=1e-6)
    assert bus.level(0, 100.0) == pytest.approx(target, abs=1e-5)
    with pytest.raises(ValueError):
        bus.send(0, 0.0, np.zeros(8, np.uint8), 9, 6)  # earlier than the last call's end


def test_bad_calls_raise():
    bus = model.Bus(sharp(), seed=1)
    with pytest.raises(ValueError):
        bus.send(0, 0.0, [0, 1, 2], 6, 6)
    with pytest.raises(ValueError):
        bus.send(0, 0.0, [0, 1], 13, 6)
    with pytest.raises(ValueError):
        bus.send(16, 0.0, [0, 1], 6, 6)
    with pytest.raises(ValueError):
        bus.set_clock(2, 0.0, 6, 6)
    with pytest.raises(ValueError):
        bus.reference(0, -1)


def test_reference_turns_where_the_threshold_passes_vmid():
    p = dataclasses.replace(sharp(), vmid_v=0.3412)  # between code 4 (0.340) and code 5 (0.345)
    bus = model.Bus(p, seed=1)
    reads = [bus.reference(0, k) for k in range(13)]
    assert reads == [1] * 5 + [0] * 8
    assert bus.expected(0)["rx_code"] == 5
    assert bus.expected(0)["rx_turn"] == (4, 5)


def test_mismatch_sigma_and_nominal_lines():
    p = model.Params.from_json(CASE)
    bus = model.Bus(p, seed=3)
    assert np.all(bus.rx_off[0] == 0) and bus.tx_off[0] == 0 and np.all(bus.rx_off[16] == 0)
    assert np.any(bus.rx_off[1] != 0) and bus.tx_off[17] != 0
    draws = np.array([model.mismatch_offsets(p, np.random.default_rng(k))[0][6] for k in range(800)])
    # code 6: only the main inverter is on, 7 n + 10 p fins: 15 mV / sqrt(17)
    assert np.std(draws) == pytest.approx(15e-3 / math.sqrt(17), rel=0.1)
    tx = np.array([model.mismatch_offsets(p, np.random.default_rng(k))[1] for k in range(800)])
    assert np.std(tx) == pytest.approx(15e-3 / math.sqrt(sum(p.tx_fins_n_pad) + sum(p.tx_fins_p_pad)), rel=0.1)


def test_crosstalk_sign_and_size():
    p = sharp(xtalk=0.01)
    r = model.Responses(p)
    w = r.width
    quiet = np.zeros((1, w), np.int8)
    rising = np.zeros((1, w), np.int8)
    rising[0, -2:] = 1  # the neighbour rises at bit n's window
    base = model.wave(r, quiet, np.array([[300.0]]), 0.35, [("a", quiet)])[0, 0]
    moved = model.wave(r, quiet, np.array([[300.0]]), 0.35, [("a", rising)])[0, 0]
    assert moved - base == pytest.approx(0.01, abs=1e-4)


def test_decide_rise_and_fall_delays():
    up = np.array([True, True, False, False])
    late = np.array([True, False, True, False])
    assert list(model.decide(up, late, 0.5, 50.0, 40.0)) == [True, False, False, False]
    assert list(model.decide(up, late, 0.5, 40.0, 50.0)) == [True, True, True, False]


def test_eye_from_ber_takes_the_widest_run_in_either_order():
    t = np.arange(10.0)
    a = np.array([1, 0, 0, 1, 0, 0, 0, 0, 1, 1], float) * 1e-3
    assert model.eye_from_ber(t, a)[:2] == (4.0, 4.0)
    assert model.eye_from_ber(t, a[::-1])[:2] == (4.0, 2.0)
    assert model.eye_from_ber(t, np.ones(10))[0] == 0.0


def test_stat_eye_known_widths():
    p = sharp()
    eye = model.Bus(p, seed=1).stat_eye(0, 6, 6)
    # a near-ideal step: open all but the edge (about 1 ps) and the aperture (3 ps)
    assert eye["width_ui"] * UI == pytest.approx(UI - 3.0 - 1.0, abs=1.5)
    assert eye["lost_ps"] == pytest.approx(3.0)
    p = dataclasses.replace(sharp(), clock_jitter_ps_rms=2.0)
    jittered = model.Bus(p, seed=1).stat_eye(0, 6, 6)
    # Gaussian jitter on an edge where half the decisions go wrong (BER 0.5, half of the bits change):
    # 1e-12 at Q^-1(2e-12) = 6.93 sigma either side
    assert (eye["width_ui"] - jittered["width_ui"]) * UI == pytest.approx(2 * 6.93 * 2.0, abs=1.5)


def test_stat_ber_with_noise_matches_the_gaussian_tail():
    p = dataclasses.replace(sharp(), rx_noise_mv_rms=5.0)
    r = model.Responses(p)
    d = model.DecisionStats(r, p, 110.0)  # middle of the eye: every pattern at +-60 mV
    level, theta = 0.35, 0.35 + 0.03  # margins 30 mV (ones) and 90 mV (zeros)
    expect = 0.5 * ndtr(-30 / 5.0) + 0.5 * ndtr(-90 / 5.0)
    assert d.ber(level, theta)[0] == pytest.approx(expect, rel=0.1)
    assert d.ber(level, 0.35 - 0.03)[0] == pytest.approx(expect, rel=0.1)


def test_clock_lost_holds_the_flops():
    p = sharp()
    bus = model.Bus(p, seed=1)
    bus.set_clock(0, 0.0, 0, 12)  # clock line 120 mV down, its threshold 30 mV up: no crossing
    bus.state[16].t_ref_ns = None
    bus.state[16].target = p.tx_clock_level_v[0]
    out = bus.send(0, 0.0, model.prbs7(64), 6, 6)
    assert np.all(out == out[0])


def test_typed_case_bus_runs():
    p = model.Params.from_json(CASE)
    bus = model.Bus(p, seed=1)
    e = bus.expected(0)
    assert e["rx_code"] == 6  # 350.9 mV is the first threshold above vmid = 350 mV
    assert e["tx_window"] is not None and e["tx_window"][0] <= 6 <= e["tx_window"][1]
    bits = model.prbs7(2000)
    assert np.sum(bus.send(0, 0.0, bits, 6, 6) != bits) == 0


def test_agreement_figures_and_missing_inputs():
    lane = {"eye_height_mv": 600.0, "eye_width_ui": 0.8, "bump_eye_height_mv": 40.0, "bump_eye_width_ui": 0.5}
    mod = {"eye_height_mv": 660.0, "eye_width_ui": 0.6, "bump_eye_height_mv": 40.0, "bump_eye_width_ui": 0.55}
    got = model.agreement(mod, lane)
    assert got["model_height_err_pct"] == pytest.approx(10.0)
    assert got["model_width_err_pct"] == pytest.approx(25.0)
    assert got["model_height_err_bump_pct"] == pytest.approx(0.0)
    assert got["model_width_err_bump_pct"] == pytest.approx(10.0)
    # the transistors are the reference: swapping the two changes the figure
    assert model.agreement(lane, mod)["model_width_err_pct"] == pytest.approx(100 * 0.2 / 0.6)
    with pytest.raises(ValueError):
        model.agreement({k: v for k, v in mod.items() if k != "eye_width_ui"}, lane)
    with pytest.raises(ValueError):
        model.agreement(mod, dict(lane, bump_eye_height_mv=0.0))


def test_line_waveforms_edges_at_the_front_end_delay():
    p = dataclasses.replace(sharp(), fe_delay_rise_ps=40.0, fe_delay_fall_ps=55.0, fe_edge_ps=8.0)
    bus = model.Bus(p, seed=1)
    bits = np.array([0, 0, 1, 1, 1, 0, 0, 1, 0, 0], dtype=np.uint8)
    t, bump, flop = model.line_waveforms(bus, 0, bits, {"a": None, "b": None}, 6, 6)
    theta = bus.threshold(0, 6)
    cross_bump = t[1:][(bump[1:] > theta) & (bump[:-1] <= theta)]
    cross_flop = t[1:][(flop[1:] > 0.35) & (flop[:-1] <= 0.35)]
    assert np.allclose((cross_flop - cross_bump) * 1e12, 40.0, atol=1.5)
    fall_bump = t[1:][(bump[1:] < theta) & (bump[:-1] >= theta)]
    fall_flop = t[1:][(flop[1:] < 0.35) & (flop[:-1] >= 0.35)]
    assert np.allclose((fall_flop - fall_bump) * 1e12, 55.0, atol=1.5)
    # the bump's step: the bits' own edges 50 ps after each transmitter edge (t50 of sharp())
    assert np.allclose(cross_bump * 1e12 - np.array([2, 7]) * UI, 50.0, atol=1.5)


def test_a_stuck_front_end_closes_the_eye():
    p = dataclasses.replace(sharp(), fe_delay_rise_ps=250.0)  # blocks.STUCK_DELAY: the flop input never follows
    bus = model.Bus(p, seed=1)
    assert bus.stat_eye(0, 6, 6)["width_ui"] == 0.0
    bits = model.prbs7(300)
    assert np.sum(bus.send(0, 0.0, bits, 6, 6) != bits) > 50


def ramp_overdrive():
    """An overdrive (V) on a 0.25 ps grid: -50 mV, an upward crossing at 100 ps with slope 1 mV/ps, held at +150 mV,
    a downward crossing at 400 ps with slope -2 mV/ps, down to -200 mV."""
    t = np.arange(0.0, 600.0, 0.25)
    s = np.clip(1e-3 * (t - 100.0), -0.05, 0.15)
    s = np.where(t > 325.0, np.maximum(0.15 - 2e-3 * (t - 325.0), -0.2), s)
    return t, s


def test_front_end_edges_integrate_the_overdrive():
    t, s = ramp_overdrive()
    # The integral k D^2 / 2 of a ramp of slope k reaches Q after D = sqrt(2 Q / k).
    for q_r, q_f, d_r, d_f in ((0.5, 2.0, 10.0, 20.0), (2.0, 0.5, 20.0, 10.0)):  # unequal, both orders
        p = dataclasses.replace(sharp(), fe_charge_rise_v_ps=q_r, fe_charge_fall_v_ps=q_f, fe_fixed_rise_ps=d_r,
                                fe_fixed_fall_ps=d_f)
        edges = model.front_end_edges(p, t, s, 0.25)
        assert [e[2] for e in edges] == [True, False]
        assert edges[0][0] == pytest.approx(100.0, abs=0.01) and edges[1][0] == pytest.approx(400.0, abs=0.01)
        assert edges[0][1] == pytest.approx(100.0 + math.sqrt(2 * q_r / 1e-3) + d_r, abs=0.1)
        assert edges[1][1] == pytest.approx(400.0 + math.sqrt(2 * q_f / 2e-3) + d_f, abs=0.1)


def test_front_end_without_a_charge_keeps_the_constant_delays():
    t, s = ramp_overdrive()
    p = dataclasses.replace(sharp(), fe_delay_rise_ps=40.0, fe_delay_fall_ps=55.0)
    edges = model.front_end_edges(p, t, s, 0.25)
    assert [round(b - a, 6) for a, b, _ in edges] == [40.0, 55.0]


def test_front_end_ignores_a_crossing_that_turns_back_early():
    t = np.arange(0.0, 600.0, 0.25)
    # a 20 ps blip 10 mV over the threshold (integral 0.2 V ps) at 100 ps, then a real rise at 300 ps
    s = np.where((t > 100) & (t < 120), 0.01, -0.05)
    s = np.where(t > 300, 0.1, s)
    p = dataclasses.replace(sharp(), fe_charge_rise_v_ps=0.5, fe_charge_fall_v_ps=0.5, fe_fixed_rise_ps=5.0,
                            fe_fixed_fall_ps=5.0)
    edges = model.front_end_edges(p, t, s, 0.25)
    assert len(edges) == 1 and edges[0][2] and edges[0][0] == pytest.approx(300.0, abs=0.3)
    assert edges[0][1] == pytest.approx(300.0 + 0.5 / 0.1 + 5.0, abs=0.3)
    # a larger charge than the blip's integral is the whole point: with a small one the blip gets through
    p = dataclasses.replace(p, fe_charge_rise_v_ps=0.1, fe_charge_fall_v_ps=0.1)
    assert len(model.front_end_edges(p, t, s, 0.25)) == 3


def test_stat_eye_loses_the_front_end_delay_spread():
    # A slow edge: the overdrive after each crossing depends on the bits before it, and so does the delay.
    base = dataclasses.replace(sharp(t1090=150.0, t50=120.0), fe_delay_rise_ps=40.0, fe_delay_fall_ps=52.0)
    bus = model.Bus(base, seed=1)
    eye = bus.stat_eye(0, 6, 6)
    assert eye["lost_ps"] == pytest.approx(base.flop_setup_ps + base.flop_hold_ps + 12.0)
    p = dataclasses.replace(base, fe_charge_rise_v_ps=0.8, fe_charge_fall_v_ps=0.3, fe_fixed_rise_ps=15.0,
                            fe_fixed_fall_ps=30.0)
    bus = model.Bus(p, seed=1)
    d = model.front_end_delays(bus, bus.settled_level(0, 6), bus.threshold(0, 6))
    assert d["lo"] <= min(d["rise"], d["fall"]) < max(d["rise"], d["fall"]) <= d["hi"]
    assert d["hi"] - d["lo"] > 1.0  # the pattern moves the edges
    eye = bus.stat_eye(0, 6, 6)
    assert eye["lost_ps"] == pytest.approx(p.flop_setup_ps + p.flop_hold_ps + d["hi"] - d["lo"])
    # half the swing is half the overdrive: every edge later
    half = dataclasses.replace(p, edge_rise_v=[x / 2 for x in p.edge_rise_v], edge_fall_v=[x / 2 for x in p.edge_fall_v])
    bus_h = model.Bus(half, seed=1)
    d_h = model.front_end_delays(bus_h, bus_h.settled_level(0, 6), bus_h.threshold(0, 6))
    assert d_h["rise"] > d["rise"] + 1.0 and d_h["fall"] > d["fall"] + 1.0


@pytest.mark.parametrize("off_rise, off_fall, dcd", [(5.0, -5.0, 0.0), (-5.0, 5.0, 20.0)])
def test_flop_flip_per_direction_offsets_the_front_end(off_rise, off_fall, dcd):
    # Falling edges 10 ps slower through the front end (constant delays: 50 against 60 ps... here rise 60, fall 50).
    # A flop that takes rising edges 5 ps later than its mean flip and falling ones 5 ps earlier sees no duty-cycle
    # distortion; the other way round it sees 20 ps of it, and the statistical eye loses it.
    base = dataclasses.replace(sharp(), fe_delay_rise_ps=60.0, fe_delay_fall_ps=50.0, flop_flip_ps=3.0,
                               flop_flip_rise_ps=3.0 + off_rise, flop_flip_fall_ps=3.0 + off_fall, flop_aperture_ps=4.0)
    bus = model.Bus(base, seed=1)
    d = model.front_end_delays(bus, bus.settled_level(0, 6), bus.threshold(0, 6))
    d_rise, d_fall = model.decision_delays(base, d)
    assert d_rise == pytest.approx(60.0 - off_rise) and d_fall == pytest.approx(50.0 - off_fall)
    lo, hi = model.front_end_spread(bus, 0, 6, 6)
    assert hi - lo == pytest.approx(dcd)
    eye = bus.stat_eye(0, 6, 6)
    assert eye["lost_ps"] == pytest.approx(4.0 + dcd)  # the per-direction aperture, not setup + hold (3 ps)


def test_flop_flips_come_as_a_pair():
    with pytest.raises(ValueError):
        dataclasses.replace(sharp(), flop_flip_rise_ps=2.0).check()
    with pytest.raises(ValueError):
        dataclasses.replace(sharp(), flop_flip_rise_ps=2.0, flop_flip_fall_ps=float("nan")).check()


def test_send_takes_each_direction_at_its_own_flip():
    # A lone 1 after zeros and a lone 0 after ones. A flop that takes a rising edge only 0.6 UI before its mean
    # decision instant (its rising flip 75 ps early) misses every rising edge's first bit: the lone 1 is lost and
    # the first 1 of a run reads 0, while the lone 0 (a falling edge, flip unchanged) still comes through.
    p = dataclasses.replace(sharp(), flop_flip_ps=0.0, flop_flip_rise_ps=-0.6 * UI, flop_flip_fall_ps=0.0)
    bus = model.Bus(p, seed=1)
    bits = np.array([0] * 12 + [1] + [0] * 12 + [1] * 12 + [0] + [1] * 12, dtype=np.uint8)
    got = bus.send(0, 0.0, bits, 6, 6, noise=False)
    ref = model.Bus(sharp(), seed=1).send(0, 0.0, bits, 6, 6, noise=False)
    assert np.array_equal(ref, bits)
    assert got[12] == 0 and got[25] == 0 and got[26] == 1
    assert got[36] == 1 and got[37] == 0 and got[38] == 0 and got[39] == 1  # the 1 after the lone 0 rises late too
