"""Tests of the model's clock front end (halswing/model.py) and its fit from the clock line's copies
(halswing/blocks.py): known answers on made-up waveforms."""
import dataclasses
import math

import numpy as np
import pytest
from scipy.special import ndtr

from halswing import blocks, model

UI = 125.0


def slow(q_rise=0.4, q_fall=0.6, q_ckfall=0.5, fixed=(20.0, 30.0, 25.0), t1090=60.0, amp=0.1):
    """Params whose clock bump moves slowly (10-90 % of t1090 ps), no noise, no jitter, no crosstalk, and the clock's
    front end with these charges (V*ps) and fixed delays (ck rising, ckb rising, ck falling)."""
    t = np.arange(1000) * 1.0
    g = ndtr((t - 60.0) / (t1090 / 2.563))
    codes = np.arange(13)
    zero = list(0.0 * g)
    return model.Params(
        note="test", vdd_v=0.7, vmid_v=0.35,
        rx_threshold_v=list(0.35 + 0.005 * (codes - 6)), rx_clock_threshold_v=list(0.35 + 0.005 * (codes - 6)),
        tx_level_v=list(0.35 + 0.02 * (codes - 6)), tx_clock_level_v=list(0.35 + 0.02 * (codes - 6)),
        edge_rise_v=list(amp * g), edge_fall_v=list(-amp * g),
        xtalk_a_rise_v=zero, xtalk_a_fall_v=zero, xtalk_b_rise_v=zero, xtalk_b_fall_v=zero,
        fe_delay_rise_ps=40.0, fe_delay_fall_ps=40.0, clk_delay_rise_ps=40.0, clk_delay_fall_ps=40.0,
        clk_charge_rise_v_ps=q_rise, clk_fixed_rise_ps=fixed[0], clk_charge_fall_v_ps=q_fall,
        clk_fixed_fall_ps=fixed[1], clk_charge_ckfall_v_ps=q_ckfall, clk_fixed_ckfall_ps=fixed[2],
        flop_setup_ps=1.0, flop_hold_ps=2.0, flop_flip_ps=0.0, rx_noise_mv_rms=0.0, clock_jitter_ps_rms=0.0,
        tx_fins_n_pad=[27, 10], tx_fins_p_pad=[34, 4])


def ramp(k, t_cross, step=0.25, span=400.0):
    t = np.arange(0.0, span, step)
    return t, k * (t - t_cross)


# ------------------------------------------------------------------------------------------------------------------
# The front end's known answers


@pytest.mark.parametrize("k", [0.5e-3, 2e-3])  # V/ps
def test_ramp_up_gives_the_square_root_delay_on_ck(k):
    p = slow()
    t, s = ramp(k, 100.0)
    out = model.clock_front_end_edges(p, t, s, 0.25)
    (tc, te, rising), = out["ck"]
    assert rising and tc == pytest.approx(100.0, abs=1e-6)
    assert te - tc == pytest.approx(math.sqrt(2 * 0.4 / k) + 20.0, abs=0.05)
    assert out["ckb_rise"] == []  # ckb rises on downward crossings only


@pytest.mark.parametrize("k", [0.5e-3, 2e-3])
def test_ramp_down_gives_ckb_rising_and_ck_falling_each_with_its_own_charge(k):
    p = slow()
    t = np.arange(0.0, 600.0, 0.25)
    s = np.where(t < 200, k * (t - 50.0), k * 150.0 - k * (t - 200.0))  # up through 0 at 50, down through 0 at 350
    out = model.clock_front_end_edges(p, t, s, 0.25)
    up, down = out["ck"]
    assert up[2] and not down[2]
    assert down[0] == pytest.approx(350.0, abs=1e-6)
    assert down[1] - down[0] == pytest.approx(math.sqrt(2 * 0.5 / k) + 25.0, abs=0.05)
    (tc, te), = out["ckb_rise"]
    assert te - tc == pytest.approx(math.sqrt(2 * 0.6 / k) + 30.0, abs=0.05)


def test_crossing_that_turns_back_before_q_gives_no_edge():
    p = slow(q_rise=1.0)
    t = np.arange(0.0, 400.0, 0.25)
    # above the threshold for 40 ps, peak 2 mV: integral 0.04 V*ps, far below Q = 1 V*ps
    s = -0.01 + 0.012 * np.exp(-0.5 * ((t - 150.0) / 10.0) ** 2)
    assert np.any(s > 0)
    out = model.clock_front_end_edges(p, t, s, 0.25)
    assert out["ck"] == [] and out["ckb_rise"] == []


def test_clock_that_never_crosses_gives_none():
    p = slow()
    bus = model.Bus(p)
    bus.clock_rx[0] = 0                  # threshold 320 mV
    assert bus.clock_phases(0, 0.0, level=0.45) is None        # the clock's 0s at 400 mV, above it
    assert bus.clock_phases(0, 0.0, level=0.20) is None        # its 1s at 250 mV, below it
    assert model.clock_high_times(bus, 0, 12, 0) is None       # level 470 mV at code 12
    t = np.arange(0.0, 300.0, 0.5)
    assert model.clock_front_end_edges(p, t, np.full(len(t), -0.01), 0.5) == {"ck": [], "ckb_rise": []}


@pytest.mark.parametrize("codes", [(4, 8), (8, 4)])
def test_threshold_moved_up_makes_ck_high_shorter(codes):
    p = slow()
    bus = model.Bus(p)
    highs, phases = {}, {}
    for rx in codes:
        bus.clock_rx[0] = rx
        phases[rx] = bus.clock_phases(0, 0.0, level=0.35)
        highs[rx] = phases[rx]["ck_high_ps"]
        assert model.clock_high_times(bus, 0, 6, rx)["mean"] == pytest.approx(highs[rx], abs=0.1)
    lo, hi = sorted(codes)  # threshold 340 mV against 360 mV, the line at 350 mV
    assert highs[hi] < highs[lo] - 10.0
    # the higher threshold: ck rises later (smaller overdrive, later crossing), ckb rises earlier
    assert phases[hi]["even"] > phases[lo]["even"] and phases[hi]["odd"] < phases[lo]["odd"]
    assert highs[lo] + highs[hi] == pytest.approx(2 * model.clock_high_times(bus, 0, 6, 6)["mean"], abs=3.0)


def test_quiet_clock_high_time_is_its_edges_spacing():
    # A sharp bump (2 ps edges) at its own threshold: each crossing a UI apart, ck high = UI + D_ckfall - D_rise.
    p = slow(t1090=2.0, amp=0.1)
    bus = model.Bus(p)
    bus.clock_rx[0] = 6
    ph = bus.clock_phases(0, 0.0, level=0.35)
    # overdrive 50 mV at once: each integral takes Q / 50 mV (8, 10, 12 ps), and each instant is counted from its
    # own transmitter edge (ckb's from the falling one, a UI after the rising)
    assert ph["ck_high_ps"] == pytest.approx(UI + (25.0 + 10.0) - (20.0 + 8.0), abs=0.6)
    assert ph["odd"] - ph["even"] == pytest.approx((30.0 + 12.0) - (20.0 + 8.0), abs=0.6)


def test_constant_delays_without_the_clock_charges():
    p = slow(q_rise=0.0, q_fall=0.0, q_ckfall=0.0, fixed=(0.0, 0.0, 0.0))
    bus = model.Bus(p)
    bus.clock_rx[0] = 6
    ph = bus.clock_phases(0, 0.0, level=0.35)
    cross = model.clock_crossings(bus.resp, 0.35, p.rx_clock_threshold_v[6])
    assert ph["even"] == pytest.approx(UI / 2 + cross["up"][0] + 40.0)
    assert ph["odd"] == pytest.approx(UI / 2 + cross["down"][0] + 40.0)
    assert model.clock_high_times(bus, 0, 6, 6)["mean"] == pytest.approx(UI + cross["down"][0] - cross["up"][0], abs=0.3)


def test_front_end_slopes_move_the_edges_as_a_level_offset_does():
    p = slow()
    bus = model.Bus(p)
    bus.clock_rx[0] = 6
    ph, ph2 = bus.clock_phases(0, 0.0, level=0.35), bus.clock_phases(0, 0.0, level=0.352)
    assert ph["slope_up"] > 0 > ph["slope_down"]
    assert ph2["even"] - ph["even"] == pytest.approx(-0.002 / ph["slope_up"], rel=0.1)
    assert ph2["odd"] - ph["odd"] == pytest.approx(-0.002 / ph["slope_down"], rel=0.1)
    # the front end's finite speed makes a volt move its edges further than the bump's slope alone
    bump = model.clock_crossings(bus.resp, 0.35, p.rx_clock_threshold_v[6])
    assert ph["slope_up"] < bump["up"][1]


def test_stat_eye_and_send_run_with_the_clock_front_end():
    p = slow(t1090=20.0)
    bus = model.Bus(p)
    bus.clock_rx[0] = 6
    eye = bus.stat_eye(0, 6, 6, clock_codes=(6, 6))
    assert eye["clock"] and np.isfinite(eye["t_even_ps"])
    bits = np.resize(model.prbs7(127), 254).astype(np.uint8)
    assert bus.send(0, 0.0, bits, 6, 6, noise=False).shape == bits.shape


# ------------------------------------------------------------------------------------------------------------------
# Garbled Params


@pytest.mark.parametrize("edit", [
    dict(clk_charge_rise_v_ps=-0.1),
    dict(clk_fixed_fall_ps=float("nan")),
    dict(clk_charge_ckfall_v_ps=0.0),       # one charge missing: not all positive, not all zero
    dict(clk_charge_fall_v_ps="0.3"),
    dict(clk_fixed_rise_ps=None),
])
def test_garbled_clock_front_end_fields_raise(edit):
    with pytest.raises(ValueError):
        dataclasses.replace(slow(), **edit).check()


def test_old_params_without_the_clock_fields_keep_constant_delays():
    data = dataclasses.asdict(slow())
    for name in model.Params.CLOCK_FE_FIELDS:
        data.pop(name)
    p = model.Params.from_dict(data)
    assert not p.clock_front_end() and p.clk_charge_rise_v_ps == 0.0


# ------------------------------------------------------------------------------------------------------------------
# The fit from the clock line's copies


def synthetic_clock(level, q, d, thetas, direction, period=250e-12, n=12, step=0.5e-12, rise=60e-12, amp=0.07):
    """A clock-like bump (smooth edges) and, for each threshold, output edges placed by the model's rule: the
    overdrive integral reaching q (V*s) after each crossing the `direction` way, plus d (s)."""
    t = np.arange(0.0, n * period, step)
    phase = np.mod(t, period)
    v = level + amp * (ndtr((phase - 0.25 * period) / (rise / 2.563)) - ndtr((phase - 0.75 * period) / (rise / 2.563)) - 0.5)
    pairs = []
    for th in thetas:
        cross = blocks.crossing_times(t, v, th, direction, period, t[-1] - period)
        for a in cross:
            tg, integral = blocks.overdrive_integral(t, v, a, th, direction)
            pairs.append((a, th, a + float(np.interp(q, integral, tg)) + d))
    return t, v, pairs


@pytest.mark.parametrize("direction", [1, -1])
def test_fit_returns_a_known_charge_and_fixed_delay(direction):
    q, d = 0.45e-12, 31e-12
    records = []
    for level in (0.335, 0.345):
        t, v, pairs = synthetic_clock(level, q, d, (0.330, 0.340, 0.350), direction)
        records.append((t, v, pairs))
    fq, fd, rms, n = blocks.fit_clock_front_end(records, direction)
    assert n == sum(len(r[2]) for r in records) >= 40
    assert fq == pytest.approx(q, rel=0.01) and fd == pytest.approx(d, abs=0.1e-12) and rms < 0.05e-12


def test_fit_refuses_too_few_edges_or_one_threshold():
    t, v, pairs = synthetic_clock(0.34, 0.4e-12, 30e-12, (0.34,), 1)
    q, d, rms, n = blocks.fit_clock_front_end([(t, v, pairs)], 1)
    assert q == 0.0 and math.isnan(d) and n == len(pairs)
    t, v, pairs = synthetic_clock(0.34, 0.4e-12, 30e-12, (0.335, 0.345), 1)
    assert blocks.fit_clock_front_end([(t, v, pairs[:3])], 1)[0] == 0.0


def test_edge_pairs_take_no_output_edge_past_the_next_crossing():
    t = np.arange(0.0, 1000e-12, 0.5e-12)
    v = 0.35 + 0.03 * np.sin(2 * np.pi * t / 250e-12)  # up-crossings at 0, 250, 500, 750 ps
    ck = np.where((t > 260e-12) & (t < 380e-12), 0.7, 0.0)  # ck rises once, 10 ps after the crossing at 250 ps
    pairs = blocks.clock_edge_pairs(t, v, {"ck": ck, "ckb": 0.7 - ck}, 0.35, 0.7, 100e-12, 900e-12)
    assert [round(b * 1e12) - round(a * 1e12) for a, _, b in pairs["ck_rise"]] == [10]
    assert [round(a * 1e12) for a, _, _ in pairs["ck_fall"]] == [375]  # the downward crossing before ck falls


def test_edge_pairs_skip_an_edge_after_a_crossing_that_turned_back():
    # The bump crosses up at 100 ps, dips back at 110 ps, crosses up again at 115 ps; ck rises at 160 ps: set off
    # by the first crossing, 45 ps after the second, so neither is paired with it. The clean crossing at 350 ps is.
    t = np.arange(0.0, 600e-12, 0.5e-12)
    knots = np.array([0, 100, 105, 110, 112.5, 115, 200, 350, 500, 600]) * 1e-12
    v = 0.35 + np.interp(t, knots, [-0.02, 0.0, 0.002, 0.0, -0.001, 0.0, 0.02, 0.0, -0.02, -0.02])
    ck = np.where((t > 160e-12) & (t < 400e-12), 0.7, 0.0)
    pairs = blocks.clock_edge_pairs(t, v, {"ck": ck, "ckb": 0.7 - ck}, 0.35, 0.7, 50e-12, 550e-12)
    assert pairs["ck_rise"] == []
    assert [round((b - a) * 1e12) for a, _, b in pairs["ck_fall"]] == [50]


def test_clock_front_end_fails_on_a_missing_waveform():
    t = np.arange(0.0, 1e-9, 1e-12)
    data = {"time": t, "v(rpc7)": 0.35 + 0.03 * np.sin(2 * np.pi * t / 250e-12), "v(ck_0dc7)": 0 * t}
    with pytest.raises(RuntimeError):
        blocks.clock_front_end({7: data}, (6,), [0.35] * 13, 0.7, 0.0)
    with pytest.raises(RuntimeError):
        blocks.clock_front_end({7: {"time": t}}, (6,), [0.35] * 13, 0.7, 0.0)


def test_clock_front_end_fields_take_the_fits_or_fail():
    good = {"ck_rise": (0.4e-12, 20e-12, 1e-12, 30), "ckb_rise": (0.6e-12, 30e-12, 1e-12, 30),
            "ck_fall": (0.5e-12, 25e-12, 1e-12, 30)}
    f = blocks.clock_front_end_fields(good)
    assert f["clk_charge_rise_v_ps"] == pytest.approx(0.4) and f["clk_fixed_fall_ps"] == pytest.approx(30.0)
    assert f["clk_fixed_ckfall_ps"] == pytest.approx(25.0) and f["clk_charge_ckfall_v_ps"] == pytest.approx(0.5)
    # A failed edge (zero charge) is no front end: no constant delays in its place, the bench stops on it.
    bad = dict(good, ck_fall=(0.0, math.nan, math.nan, 2))
    with pytest.raises(blocks.FitFailed):
        blocks.clock_front_end_fields(bad)
    with pytest.raises(blocks.FitFailed):
        blocks.clock_front_end_fields(dict(good, ckb_rise=(0.6e-12, math.nan, 1e-12, 30)))
    # A stuck path (the model decides nothing): every field 0, whatever the fits.
    f = blocks.clock_front_end_fields(good, stuck=True)
    assert set(f) == set(model.Params.CLOCK_FE_FIELDS) and not any(f.values())


def test_clock_rx_codes_about_the_reference_turn():
    thr = 0.3 + 0.005 * np.arange(13)
    assert blocks.clock_rx_codes(thr, 0.3275) == (5, 3, 7)   # code 5 (325 mV) is the last below vmid
    assert blocks.clock_rx_codes(thr, 0.29) == (2, 0, 4)     # none below: clipped to keep both sides
    assert blocks.clock_rx_codes(thr, 0.40) == (10, 8, 12)


def test_clock_pins_are_a_seventh_of_rx_clkload7(tmp_path, monkeypatch):
    lines = blocks.clock_pins_subckt()
    assert lines[0].startswith(".subckt hs_clkpins1") and lines[-1] == ".ends hs_clkpins1"
    assert "nfin=4" in lines[1] and "0.15f" in lines[-2]
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "halswing_slice.sp").write_text(
        ".subckt rx_clkload7 ck vdd vss\nNsat vss ck vss vss nmos_lvt l=20n nfin=27\n.ends rx_clkload7\n")
    monkeypatch.setattr(blocks.deck, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        blocks.clock_pins_subckt()
    (tmp_path / "spice" / "halswing_slice.sp").write_text("* nothing\n")
    with pytest.raises(RuntimeError):
        blocks.clock_pins_subckt()
