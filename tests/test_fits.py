"""Tests of the checks on the fits that the model takes from the block simulations (halswing/blocks.py: FitChecks,
edge_fit_check, level_checks, edge_checks, flop_check, noise_check, clean_pairs, clock_front_end's stuck outputs,
block_params' stop) and of the model's answer to a stuck path: known answers, garbled and short inputs; no ngspice."""
import dataclasses
import math

import numpy as np
import pytest
from scipy.special import ndtr

from halswing import blocks, model

UI = 125e-12


# ------------------------------------------------------------------------------------------------------------------
# The front ends' fits


def ramps(q=0.8e-12, d0=12e-12, direction=1, thetas=(0.34, 0.35, 0.36), n=6):
    """A bump of ramps with unequal slopes through 0.35 V (n edges the `direction` way, 2 UI apart at least) and the
    output edges of a front end that switches when the overdrive's integral reaches q (V s), d0 later, at each
    threshold: (t, v, pairs)."""
    t = np.arange(0.0, (n + 1) * 0.75e-9, 0.25e-12)
    lo, hi = (0.30, 0.40) if direction > 0 else (0.40, 0.30)
    v = np.full(len(t), lo)
    starts = [0.5e-9 + k * 0.75e-9 for k in range(n)]
    slopes = [0.5e9, 1.0e9, 2.0e9, 0.7e9, 1.5e9, 3.0e9][:n]
    for t0, k in zip(starts, slopes):
        seg = (t >= t0) & (t < t0 + 0.5e-9)
        ramp = np.clip(0.30 + k * (t - t0), 0.30, 0.40)
        v[seg] = ramp[seg] if direction > 0 else (0.70 - ramp)[seg]
    pairs = []
    for theta in thetas:
        for t0 in starts:
            c = blocks.crossing_times(t, v, theta, direction, t0, t0 + 0.5e-9)[0]
            tg, integral = blocks.overdrive_integral(t, v, c, theta, direction)
            pairs.append((c, theta, c + np.interp(q, integral, tg) + d0))
    return t, v, pairs


@pytest.mark.parametrize("q, d0, direction", [(0.8e-12, 12e-12, 1), (0.3e-12, 40e-12, -1)])
def test_a_fit_that_holds_passes_its_check(q, d0, direction):
    t, v, pairs = ramps(q, d0, direction)
    fit = blocks.fit_edges([(t, v, pairs)], direction)
    assert fit.charge == pytest.approx(q, rel=0.02) and fit.fixed == pytest.approx(d0, abs=0.3e-12)
    assert fit.grid == "inside" and fit.edges == 18 and not fit.reason
    name, fig, bad = blocks.edge_fit_check("fit_x", fit, 8, 3)
    assert bad == [] and fig["edges"] == 18 and fig["thresholds"] == 3
    assert fig["charge_v_ps"] == pytest.approx(q * 1e12, rel=0.02)


def test_too_few_edges_or_one_threshold_fail():
    t, v, pairs = ramps()
    fit = blocks.fit_edges([(t, v, pairs[:3])], 1)
    assert fit.reason and fit.charge == 0.0
    assert any("no fit" in x for x in blocks.edge_fit_check("f", fit, 8, 3)[2])
    # enough to fit, too few for the check (7 of 8), and two thresholds with 3 or more
    short = [p for p in pairs if p[1] == 0.34][:4] + [p for p in pairs if p[1] == 0.35][:3]
    fit = blocks.fit_edges([(t, v, short)], 1)
    assert not fit.reason
    bad = blocks.edge_fit_check("f", fit, 8, 3)[2]
    assert len(bad) == 1 and "7 edges paired, fewer than 8" in bad[0]
    one = [p for p in pairs if p[1] == 0.35]
    bad = blocks.edge_fit_check("f", blocks.fit_edges([(t, v, one)], 1), 4, 3)[2]
    assert any("one threshold" in x for x in bad) and any("fewer than 2" in x for x in bad)
    # two thresholds, but one of them with only two edges: the fit stands on one threshold
    lopsided = [p for p in pairs if p[1] == 0.35] + [p for p in pairs if p[1] == 0.34][:2]
    bad = blocks.edge_fit_check("f", blocks.fit_edges([(t, v, lopsided)], 1), 8, 3)[2]
    assert bad and "1 thresholds with 3 edges or more" in bad[0]


def test_a_zero_charge_fails():
    fit = blocks.EdgeFit(0.0, 30e-12, 0.5e-12, 30, {0.34: 15, 0.35: 15}, 2e-12)
    bad = blocks.edge_fit_check("f", fit, 16, 5)[2]
    assert bad == ["charge 0 V*ps, not positive"]


def test_garbled_pairs_fail_on_their_residual():
    t, v, pairs = ramps()
    # one edge paired with the next crossing's output (2 UI later), as a crossing that dipped back gave at ff
    garbled = list(pairs)
    a, th, b = garbled[4]
    garbled[4] = (a, th, b + 2 * UI)
    fit = blocks.fit_edges([(t, v, garbled)], 1)
    bad = blocks.edge_fit_check("f", fit, 8, 3)[2]
    assert any("residual" in x and "over 6 ps" in x for x in bad), bad
    # delays with no overdrive dependence at all: the charge sits at the bottom of its grid, a constant delay that
    # holds (printed as grid_end = -1); with 3 ps of scatter about it, it does not
    flat = [(a, th, a + 30e-12) for a, th, _ in pairs]
    fit = blocks.fit_edges([(t, v, flat)], 1)
    name, fig, bad = blocks.edge_fit_check("f", fit, 8, 3)
    assert fit.grid == "bottom" and fig["grid_end"] == -1 and bad == []
    assert fit.fixed + np.sqrt(2 * fit.charge / 2e9) == pytest.approx(30e-12, abs=0.5e-12)
    scatter = [(a, th, a + 30e-12 + (12e-12 if k % 2 else -12e-12)) for k, (a, th, _) in enumerate(pairs)]
    bad = blocks.edge_fit_check("f", blocks.fit_edges([(t, v, scatter)], 1), 8, 3)[2]
    assert any("residual" in x for x in bad)
    # a fit whose best charge lies at the top of its grid (the least overdrive integral within a UI): the model
    # would give the edge with that integral none
    top = blocks.EdgeFit(3.4e-12, 10e-12, 0.5e-12, 18, {0.34: 6, 0.35: 6, 0.36: 6}, 3.4e-12, "top")
    assert blocks.edge_fit_check("f", top, 8, 3)[2] == [
        "charge at the top of its grid (3.4 V*ps): the edges want more charge than the least overdrive integral "
        "within a UI reaches"]
    assert blocks.edge_fit_check("f", dataclasses.replace(top, grid="bottom"), 8, 3)[2] == []
    # delays that fall with less overdrive (no charge model): a negative fixed delay or the top of the grid
    upside = [(a, th, a + 80e-12 - 40e-12 * (th - 0.34) / 0.02) for a, th, _ in pairs]
    bad = blocks.edge_fit_check("f", blocks.fit_edges([(t, v, upside)], 1), 8, 3)[2]
    assert bad


def test_fixed_delay_outside_its_range_fails():
    fit = blocks.EdgeFit(0.5e-12, 300e-12, 0.5e-12, 30, {0.34: 15, 0.35: 15}, 2e-12)
    assert any("fixed delay 300.0 ps" in x for x in blocks.edge_fit_check("f", fit, 16, 5)[2])
    fit = dataclasses.replace(fit, fixed=math.nan)
    assert any("fixed delay" in x for x in blocks.edge_fit_check("f", fit, 16, 5)[2])


def test_clean_pairs_skip_a_crossing_that_dipped_back():
    # The bump falls through 0.35 V at 100 ps (its output falls at 140 ps), rises at 300, falls at 450 (output at
    # 490), comes back above 0.35 V for 6 ps at 510 to 516 ps (a dip at one receiver's threshold, too short for the
    # output), rises for real at 600 and falls at 700 ps (output at 740). Paired plainly, the crossing at 516 ps takes
    # the edge at 740 ps, 224 ps on (as at ff in the edge run); clean_pairs takes neither it nor the crossing at
    # 450 ps, within a UI of it, and keeps 100 and 700 ps with their 40 ps.
    t = np.arange(0.0, 1000e-12, 0.25e-12)
    knots = np.array([0, 100, 200, 300, 400, 450, 480, 510, 513, 516, 550, 600, 650, 700, 800, 1000]) * 1e-12
    v = 0.35 + np.interp(t, knots, [0.03, 0.0, -0.03, 0.0, 0.03, 0.0, -0.002, 0.0, 0.001, 0.0, -0.02, 0.0, 0.03,
                                     0.0, -0.03, -0.03])
    out_fall = np.array([140e-12, 490e-12, 740e-12])
    falls = blocks.crossing_times(t, v, 0.35, -1, 50e-12, 900e-12)
    assert np.round(falls * 1e12).tolist() == [100, 450, 516, 700]
    plain = blocks.paired_delays(falls, out_fall, blocks.PATH_SPAN)
    assert np.round(plain * 1e12).tolist() == [40, 40, 224, 40]
    got = blocks.clean_pairs(t, v, 0.35, -1, out_fall, 50e-12, 900e-12)
    assert [round(a * 1e12) for a, _, _ in got] == [100, 700]
    assert [round((b - a) * 1e12) for a, _, b in got] == [40, 40]


def test_clean_pairs_skip_an_edge_after_an_output_runt():
    # The bump rises through 0.35 V at 100 ps and at 400 ps (falling through it at 250 ps, lowest at 330 ps). The
    # output rises at 190 ps (90 ps on), falls at 420 ps, and rises again at 445 ps: its fall, answering the bump's
    # fall at 250 ps, turned back part-way, so the rise at 445 ps (45 ps after the bump's rise at 400 ps, against 90) starts
    # from a level the output never left. With the output's falling crossings given, clean_pairs keeps only the rise
    # at 100 ps; without them it keeps both; an output that held its level for 100 ps keeps its edge.
    t = np.arange(0.0, 700e-12, 0.25e-12)
    knots = np.array([0, 100, 175, 250, 330, 400, 475, 700]) * 1e-12
    v = 0.35 + np.interp(t, knots, [-0.03, 0.0, 0.03, 0.0, -0.01, 0.0, 0.03, 0.03])
    rises = np.array([190e-12, 445e-12])
    falls = np.array([60e-12, 420e-12])
    runts = []
    got = blocks.clean_pairs(t, v, 0.35, 1, rises, 50e-12, 600e-12, out_back=falls, runts=runts)
    assert [(round(a * 1e12), round(b * 1e12)) for a, _, b in got] == [(100, 190)]
    assert [(round(a * 1e12), round(b * 1e12)) for a, _, b in runts] == [(400, 445)]
    plain = blocks.clean_pairs(t, v, 0.35, 1, rises, 50e-12, 600e-12)
    assert [(round(a * 1e12), round(b * 1e12)) for a, _, b in plain] == [(100, 190), (400, 445)]
    held = blocks.clean_pairs(t, v, 0.35, 1, rises, 50e-12, 600e-12, out_back=np.array([60e-12, 345e-12]))
    assert [(round(a * 1e12), round(b * 1e12)) for a, _, b in held] == [(100, 190), (400, 445)]
    assert blocks.OUT_HELD_MIN == pytest.approx(UI / 2)


# ------------------------------------------------------------------------------------------------------------------
# The level copies


def good_levels():
    """settled_levels' output as in a run at tt (figures of bench model at tt, CI-form run of 72895b0, rounded)."""
    prbs = np.array([147.8, 191.7, 235.6, 262.3, 289.0, 308.2, 321.9, 333.4, 351.1, 368.4, 408.9, 475.9, 542.9]) * 1e-3
    fits = {tag: (lv * 1e-3, 1e6, 4e-9, rms * 1e-3, lv * 1e-3) for tag, lv, rms in
            (("p4lo", 280.7, 2.27), ("p4hi", 297.0, 2.23), ("p7lo", 326.9, 2.21), ("p7hi", 345.2, 2.28),
             ("p5", 299.4, 2.27), ("l8", 350.5, 3.32), ("p0", 138.6, 2.40), ("c7", 331.6, 2.61))}
    pairs = {"p4": {"lo": 0.2807, "hi": 0.2970, "zero": 0.2833, "tau": 2.04e-9},
             "p7": {"lo": 0.3269, "hi": 0.3452, "zero": 0.3270, "tau": 2.34e-9},
             "c6": {"lo": 0.3170, "hi": 0.3280, "zero": 0.3201, "tau": 1.65e-9}}
    return {"prbs": prbs, "clock": prbs - 1.1e-3, "fits": fits, "pairs": pairs,
            "settle": {"p5": 3.46e-3, "p9": -3.62e-3, "p0": 9.22e-3, "p12": 18.96e-3, "l8": 0.58e-3, "c7": 0.5e-3},
            "clock_own": {6: 0.3201, 7: 0.3323}, "long_code": 8, "bias_v": 5.27e-3}


def bad_of(lv, vdd=0.7):
    return {name: bad for name, _, bad in blocks.level_checks(lv, vdd)}


def test_levels_that_hold_pass():
    got = bad_of(good_levels())
    assert set(got) == {"fit_levels_copies", "fit_levels_pairs", "fit_levels_settle", "fit_levels_long_bias",
                        "fit_levels_table"}
    assert not any(got.values()), got


@pytest.mark.parametrize("edit, check, words", [
    (lambda lv: lv["fits"].__setitem__("p5", (0.30, 0, 4e-9, 9e-3, 0.30)), "fit_levels_copies", "residual 9.00 mV"),
    (lambda lv: lv["fits"].__setitem__("p5", (0.30, 0, 4e-9, math.nan, 0.30)), "fit_levels_copies", "residual"),
    (lambda lv: lv["fits"].__setitem__("p0", (0.01, 0, 4e-9, 2e-3, 0.01)), "fit_levels_copies", "outside"),
    (lambda lv: lv["fits"].clear(), "fit_levels_copies", "no level copy"),
    (lambda lv: lv["pairs"]["p4"].__setitem__("tau", 0.3e-9), "fit_levels_pairs", "time constant"),
    (lambda lv: lv["pairs"]["p7"].__setitem__("tau", 20e-9), "fit_levels_pairs", "time constant"),
    (lambda lv: lv["pairs"]["p7"].__setitem__("zero", 0.3269 - 0.019), "fit_levels_pairs", "outside its starts"),
    (lambda lv: lv["pairs"]["p7"].__setitem__("zero", 0.3452 + 0.019), "fit_levels_pairs", "outside its starts"),
    (lambda lv: lv["settle"].__setitem__("p5", 16e-3), "fit_levels_settle", "copy p5"),
    (lambda lv: lv["settle"].__setitem__("p9", -16e-3), "fit_levels_settle", "copy p9"),
    (lambda lv: lv["settle"].__setitem__("p12", 51e-3), "fit_levels_settle", "copy p12"),
    (lambda lv: lv.__setitem__("bias_v", -11e-3), "fit_levels_long_bias", "off"),
    (lambda lv: lv.__setitem__("bias_v", math.nan), "fit_levels_long_bias", "off"),
    (lambda lv: lv["prbs"].__setitem__(7, 0.320), "fit_levels_table", "not monotonic"),
    (lambda lv: lv["prbs"].__setitem__(12, 0.69), "fit_levels_table", "outside"),
    (lambda lv: lv.__setitem__("clock", lv["clock"][:12]), "fit_levels_table", "not 13"),
    (lambda lv: lv["clock_own"].__setitem__(7, 0.3334 + 0.021), "fit_levels_table", "clock line at code 7"),
])
def test_levels_that_do_not_hold_fail(edit, check, words):
    lv = good_levels()
    edit(lv)
    got = bad_of(lv)
    assert any(words in x for x in got[check]), got[check]
    assert not any(v for k, v in got.items() if k != check), got  # and only that check


def test_settle_bounds_near_and_at_the_ends():
    # 20 mV: within the end codes' bound, over the near codes'; both orders of the two codes
    for near, end in (("p6", "p2"), ("p8", "p0")):
        lv = good_levels()
        lv["settle"] = {near: 20e-3, end: 20e-3}
        bad = bad_of(lv)["fit_levels_settle"]
        assert len(bad) == 1 and f"copy {near}" in bad[0]


# ------------------------------------------------------------------------------------------------------------------
# The edge run's responses and flop-input edges


def edges_case():
    t = np.arange(blocks.RESP_UI * 125) * 1e-12
    g = ndtr((t - 60e-12) / 10e-12)
    ok = blocks.EdgeFit(0.4e-12, 30e-12, 0.4e-12, 15, {0.34: 5, 0.35: 5, 0.36: 5}, 3e-12)
    return {"v_rise": 0.07 * g, "v_fall": -0.072 * g, "a_rise": 0.005 * g, "a_fall": -0.005 * g,
            "b_rise": 0.006 * g, "b_fall": -0.006 * g, "fe_fit_rise": ok, "fe_fit_fall": ok,
            "fe_edge_rise_s": 13e-12, "fe_edge_fall_s": 12e-12, "fe_slews_rise": 5, "fe_slews_fall": 5,
            "tx_mux": {"rise_ps": 141.0, "fall_ps": 145.0, "rms_ps": 1.6, "edges": 8, "short": 5,
                       "reference_rise_ps": 75.1, "reference_fall_ps": 77.3, "reason": ""}}


def test_edge_checks_that_hold_pass():
    got = {name: bad for name, _, bad in blocks.edge_checks(edges_case())}
    assert set(got) == {"fit_edge_responses", "fit_fe_rise", "fit_fe_fall", "fit_fe_slew", "fit_tx_mux"}
    assert not any(got.values())


def test_edge_checks_stop_on_a_serialiser_fit_that_failed():
    e = edges_case()
    e["tx_mux"] = dict(e["tx_mux"], rms_ps=4.0)
    assert {name: bad for name, _, bad in blocks.edge_checks(e)}["fit_tx_mux"] == ["residual 4.00 ps rms, over 3 ps"]


@pytest.mark.parametrize("key", ["v_rise", "v_fall"])
def test_a_response_still_moving_at_its_end_fails(key):
    e = edges_case()
    t = np.arange(len(e[key]))
    e[key] = e[key] * (1 + 0.05 * t / t[-1])  # still rising by 5 % over the window, 0.6 % in its last UI... and more
    e[key] = e[key] + np.sign(e[key][-1]) * np.clip(t - (len(t) - 125), 0, None) * 2e-5  # 2.5 mV in its last UI
    bad = {name: bad for name, _, bad in blocks.edge_checks(e)}["fit_edge_responses"]
    assert any("not settled" in x for x in bad)


def test_unequal_responses_and_large_crosstalk_fail():
    for k, scale in (("v_rise", 0.4), ("v_fall", 0.4)):  # either edge small against the other
        e = edges_case()
        e[k] = e[k] * scale
        bad = {name: bad for name, _, bad in blocks.edge_checks(e)}["fit_edge_responses"]
        assert any("times apart" in x for x in bad)
    e = edges_case()
    e["b_fall"] = e["b_fall"] * 4  # 24 mV against the victim's 72: 33 %
    bad = {name: bad for name, _, bad in blocks.edge_checks(e)}["fit_edge_responses"]
    assert bad and "crosstalk b_fall" in bad[0]


def test_missing_flop_input_edges_fail():
    e = edges_case()
    e["fe_slews_fall"], e["fe_edge_fall_s"] = 2, 12e-12
    bad = {name: bad for name, _, bad in blocks.edge_checks(e)}["fit_fe_slew"]
    assert bad == ["2 fall 10-90 % edges of the flop input measured, fewer than 3"]


def test_follows_counts_half():
    assert blocks.follows(5, 5) and blocks.follows(5, 3) and not blocks.follows(5, 2) and not blocks.follows(0, 0)
    assert blocks.follows(10, 5) and not blocks.follows(10, 4)


# ------------------------------------------------------------------------------------------------------------------
# The flop's vernier, the noise and the jitter


def flop_case():
    out = {"window_s": 15e-12, "probe_cycles": 112}
    for key, flip in (("rise", 1.8e-12), ("fall", 11.1e-12)):
        out.update({f"flip_{key}_s": flip, f"setup_{key}_s": 2.4e-12, f"hold_{key}_s": 0.8e-12,
                    f"inversions_{key}": 0, f"clean_new_{key}": 20, f"clean_old_{key}": 25})
    return out


def test_flop_check():
    assert blocks.flop_check(flop_case())[2] == []
    for key in ("rise", "fall"):
        f = flop_case()
        f[f"inversions_{key}"] = 3
        assert blocks.flop_check(f)[2] == [f"3 {key} captures on the wrong side of the flip, over 2"]
        f = flop_case()
        f[f"clean_old_{key}"] = 2
        bad = blocks.flop_check(f)[2]
        assert len(bad) == 1 and f"2 clean {key} captures of the old bit" in bad[0]
        f = flop_case()
        f[f"hold_{key}_s"] = math.nan
        assert blocks.flop_check(f)[2] == [f"hold ({key}) nan ps, not zero or more"]


def test_noise_check():
    assert blocks.noise_check(0.2e-3, 8.0, 2.6e9, 0.08e-12)[2] == []
    assert len(blocks.noise_check(0.0, 8.0, 2.6e9, 0.0)[2]) == 1
    assert len(blocks.noise_check(math.nan, 8.0, 2.6e9, 0.0)[2]) == 1
    assert len(blocks.noise_check(0.2e-3, 8.0, 0.01e9, 20e-12)[2]) == 1
    assert len(blocks.noise_check(6e-3, 8.0, 0.0, math.inf)[2]) == 2


# ------------------------------------------------------------------------------------------------------------------
# The clock's copy: a front end that follows, one whose ck never switches, a copy that misses the thresholds


def clock_copy(level=0.35, amp=0.03, ck_stuck=False, ck_runt=False, n=24, code=7):
    t = np.arange(0.0, n * 2 * UI, 0.5e-12)
    v = level + amp * np.sin(2 * np.pi * (t - UI / 2) / (2 * UI))
    s = v - 0.35
    ck = np.where(np.interp(t - 30e-12, t, s) > 0, 0.7, 0.0)  # ck follows the bump 30 ps later
    if ck_stuck:
        ck = np.zeros_like(t)
    if ck_runt:  # ck rises 30 ps after each rising crossing and falls 20 ps later: high for 20 ps of its 125
        ck = np.where(np.interp(t - 30e-12, t, s) > 0, 0.7, 0.0) * np.where(np.interp(t - 50e-12, t, s) > 0, 0.0, 1.0)
    data = {"time": t, f"v(rpc{code})": v}
    for j in range(3):
        data[f"v(ck_{j}dc{code})"] = ck
        data[f"v(ckb_{j}dc{code})"] = 0.7 - np.where(np.interp(t - 30e-12, t, s) > 0, 0.7, 0.0)
    return {code: data}


def test_clock_copy_that_follows_is_not_stuck():
    fits, why = blocks.clock_front_end(clock_copy(), (6, 4, 8), [0.345, 0, 0, 0, 0.34, 0, 0.35, 0, 0.36] + [0] * 4,
                                       0.7, 0.0, skip_bits=2)
    assert why == [] and set(fits) == {"ck_rise", "ckb_rise", "ck_fall"}
    assert all(f.edges >= 30 for f in fits.values())


def test_clock_copy_whose_ck_never_switches_is_stuck():
    fits, why = blocks.clock_front_end(clock_copy(ck_stuck=True), (6, 4, 8), [0.35] * 13, 0.7, 0.0, skip_bits=2)
    assert len(why) == 2 and why[0].startswith("ck_rise") and why[1].startswith("ck_fall")
    assert fits["ck_rise"].edges == 0 and fits["ckb_rise"].edges > 0


def test_clock_copy_whose_ck_falls_after_a_runt_is_stuck():
    # every falling edge of ck comes 20 ps after its rising one, less than OUT_HELD_MIN (a half UI): no ck_fall
    # answer starts from a held level, while its rising edges (after 105 ps low) and ckb answer cleanly
    fits, why = blocks.clock_front_end(clock_copy(ck_runt=True), (6, 4, 8), [0.35] * 13, 0.7, 0.0, skip_bits=2)
    assert len(why) == 1 and why[0].startswith("ck_fall") and "after a runt" in why[0]
    assert fits["ck_fall"].edges == 0 and fits["ck_fall"].runts > 0 and fits["ck_rise"].edges > 0


def test_clock_copy_that_crosses_no_threshold_raises():
    with pytest.raises(RuntimeError):
        blocks.clock_front_end(clock_copy(level=0.45), (6, 4, 8), [0.35] * 13, 0.7, 0.0, skip_bits=2)


# ------------------------------------------------------------------------------------------------------------------
# FitChecks and block_params' stop


def test_fit_checks_print_and_judge():
    said = []
    c = blocks.FitChecks(said.append)
    c.add("fit_a", {"rms_ps": 0.5, "edges": 30}, [])
    c.add("fit_b", {"rms_ps": 9.0}, ["residual 9 ps rms, over 6 ps"])
    c.add_stuck("front_end", [])
    assert "fit_a_rms_ps = 0.5" in said and "fit_a_edges = 30" in said and "fit_a_ok = 1" in said
    assert "fit_b_ok = 0" in said and "# fit fit_b: FAILED: residual 9 ps rms, over 6 ps" in said
    assert "# fit fit_a: held" in said and "stuck_front_end = 0" in said
    assert [x.name for x in c.failed()] == ["fit_b"] and c.stuck_paths() == []
    c.add_stuck("flop_clock", ["ck does not rise"])
    assert c.reasons() == ["fit fit_b: residual 9 ps rms, over 6 ps",
                           "path flop_clock does not follow its input: ck does not rise"]
    assert "# stuck flop_clock: ck does not rise" in said


def fake_block_params(failed, stuck):
    def fake(setup, runner, vdd, t_start, side, say, checks, supply=False):
        checks.add("fit_x", {"v": 1.0}, ["bad"] if failed else [])
        checks.add_stuck("front_end", ["never follows"] if stuck else [])
        return "params", {}
    return fake


@pytest.mark.parametrize("failed, stuck, raises", [(False, False, False), (True, False, True), (True, True, False),
                                                   (False, True, False)])
def test_block_params_stops_on_a_failed_fit_unless_a_path_is_stuck(monkeypatch, failed, stuck, raises):
    monkeypatch.setattr(blocks, "_block_params", fake_block_params(failed, stuck))
    monkeypatch.setattr(blocks.ngspice, "Runner", lambda setup, say: None)
    setup = type("S", (), {"vdd": 0.7})()
    said = []
    if raises:
        with pytest.raises(blocks.FitFailed, match="fit fit_x: bad"):
            blocks.block_params(setup, say=said.append)
    else:
        assert blocks.block_params(setup, say=said.append) == ("params", {})
    # with the checks given (bench fits), nothing raises: the caller judges
    checks = blocks.FitChecks(said.append)
    assert blocks.block_params(setup, say=said.append, checks=checks) == ("params", {})
    assert bool(checks.reasons()) == (failed or stuck)


# ------------------------------------------------------------------------------------------------------------------
# The model on a stuck path: no decision


def sharp_params(**kw):
    t = np.arange(1000) * 1.0
    g = ndtr((t - 50.0) / (2.0 / 2.563))
    codes = np.arange(13)
    return model.Params(
        note="test", vdd_v=0.7, vmid_v=0.35,
        rx_threshold_v=list(0.35 + 0.005 * (codes - 6)), rx_clock_threshold_v=list(0.35 + 0.005 * (codes - 6)),
        tx_level_v=list(0.35 + 0.02 * (codes - 6)), tx_clock_level_v=list(0.35 + 0.02 * (codes - 6)),
        edge_rise_v=list(0.12 * g), edge_fall_v=list(-0.12 * g), xtalk_a_rise_v=[0.0] * 1000,
        xtalk_a_fall_v=[0.0] * 1000, xtalk_b_rise_v=[0.0] * 1000, xtalk_b_fall_v=[0.0] * 1000,
        fe_delay_rise_ps=40.0, fe_delay_fall_ps=40.0, clk_delay_rise_ps=40.0, clk_delay_fall_ps=40.0,
        flop_setup_ps=1.0, flop_hold_ps=2.0, flop_flip_ps=0.0, rx_noise_mv_rms=0.0, clock_jitter_ps_rms=0.0,
        tx_fins_n_pad=[27, 10], tx_fins_p_pad=[34, 4], **kw)


def test_a_stuck_path_gives_no_eye_and_no_bits():
    bits = model.prbs7(300)
    good = model.Bus(sharp_params(), seed=1)
    assert good.stat_eye(0, 6, 6)["width_ui"] > 0.5 and np.array_equal(good.send(0, 0.0, bits, 6, 6), bits)
    for path in model.STUCK_PATHS:
        bus = model.Bus(sharp_params(stuck_paths=[path]), seed=1)
        assert bus.stat_eye(0, 6, 6)["width_ui"] == 0.0
        got = bus.send(0, 0.0, bits, 6, 6)
        assert np.all(got == got[0])  # the flops hold their bit
        assert model.clock_high_times(bus, 0, 6, 6) is None


@pytest.mark.parametrize("kw", [{"stuck_paths": ["the flop"]}, {"stuck_paths": "front_end"},
                                {"fe_charge_rise_v_ps": 0.4}, {"fe_charge_fall_v_ps": -0.1},
                                {"fe_charge_rise_v_ps": math.nan, "fe_charge_fall_v_ps": 0.3}])
def test_garbled_stuck_paths_or_one_front_end_charge_raise(kw):
    with pytest.raises(ValueError):
        sharp_params(**kw).check()


# ------------------------------------------------------------------------------------------------------------------
# The edge run's paths: a flop input that follows, one that never switches, one too slow to swing in a bit


def smooth_nrz(t, bits, t_first, delay, edge, lo, hi):
    """An NRZ waveform of bits (bit k from t_first + k UI), each edge an erf of 10-90 % `edge`, `delay` late."""
    v = np.full(len(t), lo + (hi - lo) * bits[0], dtype=float)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            v += (hi - lo) * (int(bits[k]) - int(bits[k - 1])) * ndtr((t - t_first - k * UI - delay) / (edge / 2.563))
    return v


def edge_run(d_edge=12e-12, d_stuck=False, ck_stuck=False, bump_level=0.35):
    """Waveforms of the edge run (blocks.edges_and_paths' probes) with a known front end and clock path."""
    bits = blocks.edge_patterns()
    n = len(bits["d"])
    t0, vdd = 2 * UI, 0.7
    t = np.arange(0.0, t0 + (n - 1) * UI, 0.5e-12)
    bump = smooth_nrz(t, bits["d"], t0, 50e-12, 40e-12, bump_level - 0.03, bump_level + 0.03)
    clock = smooth_nrz(t, bits["b"], t0, 50e-12, 40e-12, 0.32, 0.38)
    data = {"time": t, "v(rpe)": bump, "v(rbe)": clock}
    thr = 0.35 + 0.0025 * (np.arange(13) - 6)
    for node, code in (("v(xrx.d)", 6), ("v(odm)", 4), ("v(odp)", 8)):
        follow = (bump > thr[code]).astype(int)
        k = np.nonzero(np.diff(follow))[0]
        out = np.full(len(t), vdd * follow[0], dtype=float)
        for i in k:
            step = vdd * (follow[i + 1] - follow[i])
            out += step * ndtr((t - t[i] - 40e-12) / ((d_edge if node == "v(xrx.d)" else 12e-12) / 2.563))
        data[node] = np.zeros_like(t) if (d_stuck and node == "v(xrx.d)") else out
    up = (clock > 0.35).astype(int)
    k = np.nonzero(np.diff(up))[0]
    ck = np.full(len(t), vdd * up[0], dtype=float)
    for i in k:
        ck += vdd * (up[i + 1] - up[i]) * ndtr((t - t[i] - 45e-12) / (8e-12 / 2.563))
    data["v(ck)"] = np.zeros_like(t) if ck_stuck else ck
    data["v(ckb)"] = vdd - ck
    return data, bits, t0, vdd, thr, thr


def test_edge_run_that_follows_is_not_stuck():
    data, bits, t0, vdd, thr, thc = edge_run()
    e = blocks.measure_edges(data, bits, t0, vdd, thr, thc, 6, 6)
    assert e["front_end_stuck_why"] == [] and e["clock_path_stuck_why"] == []
    assert e["fe_delay_rise_s"] == pytest.approx(40e-12, abs=2e-12) and e["clk_delay_rise_s"] == pytest.approx(45e-12, abs=2e-12)
    assert e["fe_edge_rise_s"] == pytest.approx(12e-12, abs=0.5e-12) and e["fe_slews_rise"] >= 3
    assert e["fe_fit_rise"].edges >= 8


@pytest.mark.parametrize("kw, path, words", [({"d_stuck": True}, "front_end", "answers 0 of the bump's"),
                                             ({"d_edge": 180e-12}, "front_end", "within a UI"),
                                             ({"ck_stuck": True}, "clock_path", "ck answers 0 of")])
def test_edge_run_path_that_does_not_follow_is_stuck(kw, path, words):
    data, bits, t0, vdd, thr, thc = edge_run(**kw)
    e = blocks.measure_edges(data, bits, t0, vdd, thr, thc, 6, 6)
    assert any(words in x for x in e[f"{path}_stuck_why"]), e[f"{path}_stuck_why"]
    other = "clock_path" if path == "front_end" else "front_end"
    assert e[f"{other}_stuck_why"] == []


def test_edge_run_whose_bump_misses_the_threshold_raises():
    data, bits, t0, vdd, thr, thc = edge_run(bump_level=0.45)
    with pytest.raises(RuntimeError, match="crossed the front end's threshold"):
        blocks.measure_edges(data, bits, t0, vdd, thr, thc, 6, 6)


# ------------------------------------------------------------------------------------------------------------------
# Bench fits (benches/link.py fits) and its summary (scripts/fits_summary.py)

import importlib.util  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeParams:
    def __init__(self):
        self.written = None

    def to_json(self, path):
        self.written = path
        Path(path).write_text("{}\n")


@pytest.mark.parametrize("failed, stuck", [(False, False), (True, False), (False, True)])
def test_bench_fits_exits_1_on_a_failed_fit_or_a_stuck_path(monkeypatch, tmp_path, capsys, failed, stuck):
    sys.path.insert(0, str(ROOT / "benches"))
    import link  # benches/link.py
    params = FakeParams()

    def fake(setup, say=print, checks=None, supply=False):
        assert checks is not None  # bench fits judges the checks itself
        checks.add("fit_x", {"rms_ps": 9.0 if failed else 0.5}, ["residual 9 ps rms, over 6 ps"] if failed else [])
        checks.add_stuck("flop_clock", ["ck does not rise"] if stuck else [])
        return params, {"block_cpu_s": 1.0}

    monkeypatch.setattr(link.blocks, "block_params", fake)
    setup = type("S", (), {"folder": tmp_path})()
    if failed or stuck:
        with pytest.raises(SystemExit) as stop:
            link.fits_part(setup)
        assert stop.value.code == 1
        err = capsys.readouterr().err
        assert err.startswith("# ERROR ") and ("fit fit_x: residual" in err or "path flop_clock" in err)
        assert params.written is None  # no parameters where a fit failed
    else:
        link.fits_part(setup)
        out = capsys.readouterr().out
        assert "fit_x_ok = 1" in out and "block_cpu_s = 1" in out
        assert params.written == tmp_path / "params.json"


def test_fits_summary(tmp_path, capsys):
    summary = load("scripts/fits_summary.py", "fits_summary")
    good = tmp_path / "a" / "spec" / "fits" / "ss_temp_0.0_vdd_0.665_wire_scale_2.0"
    bad = tmp_path / "a" / "spec" / "fits" / "ss_temp_100.0_vdd_0.735_wire_scale_2.0"
    cut = tmp_path / "b" / "spec" / "fits" / "tt_temp_0.0_vdd_0.665_wire_scale_1.0"
    for folder in (good, bad, cut):
        folder.mkdir(parents=True)
    (good / "command.log").write_text("fit_clock_ck_rise_rms_ps = 1.33\nfit_clock_ck_rise_ok = 1\nfits = 14\n"
                                      "fits_failed = 0\nstuck_paths = 0\n")
    (bad / "command.log").write_text("fit_fe_rise_rms_ps = 7.11\n# fit fit_fe_rise: FAILED: residual 7.11 ps rms, "
                                     "over 6 ps\nfits = 14\nfits_failed = 1\nstuck_paths = 0\n"
                                     "# ERROR fit fit_fe_rise: residual 7.11 ps rms, over 6 ps\n")
    (cut / "command.log").write_text("vmid_mv = 350\n# ERROR link failed: ngspice failed on thresholds.sp\n")
    assert summary.main([str(tmp_path / "a")]) == 1
    out = capsys.readouterr().out
    assert "| ss_temp_0.0_vdd_0.665_wire_scale_2.0 | yes | 14 | 0 | 0 | - / - / 1.33 / - |" in out
    assert "| ss_temp_100.0_vdd_0.735_wire_scale_2.0 | NO |" in out
    assert "# ss_temp_100.0_vdd_0.735_wire_scale_2.0: fit fit_fe_rise: residual 7.11 ps rms, over 6 ps" in out
    assert "places_failed = 1" in out
    assert summary.main([str(tmp_path / "b")]) == 1  # a run that stopped before its fits
    out = capsys.readouterr().out
    assert "the run stopped before its fits were all made" in out and "ngspice failed" in out
    (bad / "command.log").unlink()
    assert summary.main([str(tmp_path / "a")]) == 0
    assert summary.main([str(tmp_path / "none")]) == 1  # no run at all
