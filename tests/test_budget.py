"""The noise and jitter budget between two chiplets: the supply sensitivities' measurements (halswing/blocks.py) and
the budget's terms and eye (halswing/model.py, benches/link.py). Known answers on made-up signals, a swapped sign or
edge caught, unequal values in both orders where a worst is picked, and missing or garbled inputs that fail."""
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from halswing import blocks, model

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import link  # noqa: E402  (benches/link.py)

CASE = Path(__file__).parent / "cases" / "params_tt.json"
STEP = blocks.SUPPLY_STEP


# --- supply_slope: the central difference over the three supplies

def test_slope_known_answer_and_sign():
    assert blocks.supply_slope({"m": 0.340, "z": 0.350, "p": 0.362}) == pytest.approx(0.022 / (2 * STEP))
    # A figure that falls with the supply (a delay) gives a negative slope: the order of the copies is kept.
    assert blocks.supply_slope({"m": 51e-12, "z": 50e-12, "p": 49e-12}) == pytest.approx(-2e-12 / (2 * STEP))
    assert blocks.supply_slope([3.0, 2.0, 1.0], step=0.5) == pytest.approx(-2.0)


@pytest.mark.parametrize("values", [{"m": 0.34, "z": 0.35}, {"m": 0.34, "z": 0.35, "p": math.nan},
                                    [0.34, 0.35], {"m": 0.34, "z": 0.35, "p": "x"}])
def test_slope_missing_or_garbled_fails(values):
    with pytest.raises(ValueError):
        blocks.supply_slope(values)


def test_slope_needs_a_positive_step():
    with pytest.raises(ValueError):
        blocks.supply_slope([1.0, 2.0, 3.0], step=0.0)


# --- the threshold's AC move

def test_ac_ratio_known_answer():
    f = np.array([1e6, 1e7, 1e8])
    out = blocks.supply_ac_ratio(f, np.array([15.0, 14.0, 6.0]), np.array([30.0, 28.0, 24.0]))
    assert out["ac_v_per_v"] == pytest.approx([0.5, 0.5, 0.25])
    assert out["gain_lf"] == 30.0


@pytest.mark.parametrize("f, sup, inp", [
    ([1e6, 1e7], [1.0, 1.0], [1.0, 1.0]),          # no gain: an amplifier that is not biased
    ([1e6, 1e7, 1e8], [1.0, 1.0], [30.0, 30.0]),   # columns of unequal length
    ([1e7, 1e6], [1.0, 1.0], [30.0, 30.0]),        # frequencies that fall
    ([1e6, 1e7], [1.0, math.nan], [30.0, 30.0]),   # a figure that is not finite
])
def test_ac_ratio_garbled_fails(f, sup, inp):
    with pytest.raises(ValueError):
        blocks.supply_ac_ratio(f, sup, inp)


def test_ac_table_reads_its_columns_and_fails_without_them(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency s_sup s_in\n 1e6 15 30\n 1e7 14 28\n")
    f, s_in = blocks.read_ac_table(path, ("s_in",))
    assert list(f) == [1e6, 1e7] and list(s_in) == [30, 28]
    with pytest.raises(ValueError):
        blocks.read_ac_table(path, ("s_out",))
    with pytest.raises(ValueError):
        blocks.read_ac_table(tmp_path / "none.dat", ("s_in",))
    path.write_text(" frequency s_sup s_in\n 1e6 15 30\n 1e7 14 x\n")
    with pytest.raises(ValueError):
        blocks.read_ac_table(path, ("s_in",))


# --- path_delay: the delay from the input's crossing of its threshold to the output's edge

def edges(t_cross, delay, rising_out=True, swing=0.06, theta=0.35, vdd=0.7, dt=0.5e-12, t_end=1.2e-9):
    """An input ramping through theta upward at each of t_cross (10 ps ramps, back down 250 ps later) and an output
    switching rail to rail `delay` after each upward crossing (rising, or falling when rising_out is False)."""
    t = np.arange(0, t_end, dt)
    v_in = np.full(len(t), theta - swing)
    v_out = np.full(len(t), 0.0 if rising_out else vdd)
    for tc in t_cross:
        up = np.clip((t - tc) / 10e-12 + 0.5, 0, 1) - np.clip((t - tc - 250e-12) / 10e-12 + 0.5, 0, 1)
        v_in = v_in + 2 * swing * up
        step = np.clip((t - tc - delay) / 5e-12 + 0.5, 0, 1) - np.clip((t - tc - 250e-12 - delay) / 5e-12 + 0.5, 0, 1)
        v_out = v_out + (vdd if rising_out else -vdd) * step
    return t, v_in, v_out


def test_path_delay_known_answer():
    t, v_in, v_out = edges([200e-12, 700e-12], 50e-12)
    d, n = blocks.path_delay(t, v_in, v_out, 0.35, 0.35, 1, 1, 0.0)
    assert n == 2 and d == pytest.approx(50e-12, abs=0.3e-12)
    # the falling edges: the input's downward crossings, the output's falling edges, 50 ps later too
    d, n = blocks.path_delay(t, v_in, v_out, 0.35, 0.35, -1, -1, 0.0)
    assert n == 2 and d == pytest.approx(50e-12, abs=0.3e-12)


def test_path_delay_catches_a_swapped_edge():
    # The output falls where it should rise: its rising edges come 250 ps on (beyond PATH_SPAN of the crossing
    # before? no: within it), so the rising pairing reads the wrong edges; the measured delay is not the 50 ps.
    t, v_in, v_out = edges([200e-12, 700e-12], 50e-12, rising_out=False)
    try:
        d, _ = blocks.path_delay(t, v_in, v_out, 0.35, 0.35, 1, 1, 0.0)
    except ValueError:
        return
    assert abs(d - 50e-12) > 100e-12


def test_path_delay_fails_without_input_or_output():
    t, v_in, v_out = edges([200e-12], 50e-12)
    with pytest.raises(ValueError):
        blocks.path_delay(t, v_in, v_out, 0.6, 0.35, 1, 1, 0.0)  # the input never reaches its threshold
    with pytest.raises(ValueError):
        blocks.path_delay(t, v_in, np.zeros_like(v_out), 0.35, 0.35, 1, 1, 0.0)  # the output never moves


def test_delay_sensitivity_sign_from_three_supplies():
    delays = {}
    for k, d in (("m", 52e-12), ("z", 50e-12), ("p", 48e-12)):
        t, v_in, v_out = edges([200e-12, 700e-12], d)
        delays[k], _ = blocks.path_delay(t, v_in, v_out, 0.35, 0.35, 1, 1, 0.0)
    s = blocks.supply_slope(delays)
    assert s == pytest.approx(-4e-12 / (2 * STEP), rel=0.02)  # faster at a higher supply: negative
    swapped = {"m": delays["p"], "z": delays["z"], "p": delays["m"]}
    assert blocks.supply_slope(swapped) == pytest.approx(-s)


# --- the decks' supplies

def test_on_supply_moves_only_whole_tokens():
    out = blocks.on_supply(["xa in out chi 0 ib vdd 0 rx_amp", "vs s 0 {vdd+0.02}", "r1 vddx 0 1k\nc1 vdd 0 1f"],
                           "vrp")
    assert out == ["xa in out vrp 0 ib vrp 0 rx_amp", "vs s 0 {vdd+0.02}", "r1 vddx 0 1k\nc1 vrp 0 1f"]


def test_level_copy_on_its_own_transmitter_supply():
    bits = np.array([1, 0] * 10, dtype=np.uint8)
    c = blocks.LineCopy("vp", 8, bits, 0.35, {"a": bits, "b": bits}, 8, 0.35, 5, tx_supply_dv=0.02)
    lines = "\n".join(blocks.line_copy(c, 0.0, 0.7, 0.05))
    assert "vvtvp vtvp 0 {vdd+(0.02)}" in lines
    drivers = [ln for ln in lines.splitlines() if ln.endswith("tx_driver") or ln.endswith("tx_rstring")]
    assert len(drivers) == 6 and all(ln.split()[-3] == "vtvp" for ln in drivers)
    assert all("chi" not in ln for ln in drivers)
    receivers = [ln for ln in lines.splitlines() if ln.endswith("rx_amp") or ln.endswith("rx_restore")]
    assert receivers and all(ln.split()[-3] == "vdd" for ln in receivers)
    plain = blocks.LineCopy("z", 8, bits, 0.35, {"a": bits, "b": bits}, 8, 0.35, 5)
    assert "vt" not in " ".join(ln.split()[-3] for ln in blocks.line_copy(plain, 0.0, 0.7, 0.05)
                                if ln.endswith("tx_driver"))


# --- the budget's sensitivities, typed in

# Typed in, not a simulation: the tt figures of docs/notes-model.md ("The budget between two chiplets", the
# sensitivities' table of bench model at tt) and blocks/rx_amp/README.md ("The threshold against the receiver's own
# supply": 0.523 mV/mV at DC, 0.50 at 100 MHz, 0.22 at 1 GHz; the AC run's 1 MHz point taken as the DC figure);
# ref_tau_ns 10 = spice/rx_vref.sp's 10 kohm x 1 pF (its string tap and line left out) and rx_ref_follow 1 = that
# deck's text (the bias loops set each threshold at vref): neither simulated yet.
TT_SENS = {"rx_threshold_mv_per_mv": 0.523, "rx_clock_threshold_mv_per_mv": 0.523, "tx_vmid_mv_per_mv": 0.500,
           "tx_level_mv_per_mv": 0.637, "data_rise_ps_per_mv": -0.072, "data_fall_ps_per_mv": -0.064,
           "ck_rise_ps_per_mv": -0.068, "ckb_rise_ps_per_mv": -0.068, "data_rise_delay_ps": 49.4,
           "data_fall_delay_ps": 52.3, "ck_rise_delay_ps": 49.2, "ckb_rise_delay_ps": 53.3,
           "ref_tau_ns": 10.0, "rx_ref_follow": 1.0,
           "rx_threshold_ac_hz": [1e6, 1e8, 1e9], "rx_threshold_ac_mv_per_mv": [0.523, 0.50, 0.22]}


def sens(**over):
    out = {k: (list(v) if isinstance(v, list) else v) for k, v in TT_SENS.items()}
    out.update(over)
    return out


FLAT = {"rx_threshold_ac_hz": [1e6, 1e10], "rx_threshold_ac_mv_per_mv": [0.4, 0.4]}  # a flat threshold move
NO_TX = {"rx_ref_follow": 1.0, "tx_vmid_mv_per_mv": 0.637, "ref_tau_ns": 10.0}  # the reference follows as the level
PHASES = {"slope_up": 2e-3, "slope_down": -2e-3}  # V/ps


def params(corner="tt", **over):
    p = model.Params.from_json(CASE.parent / f"params_{corner}.json")
    return dataclasses.replace(p, supply_sens=sens(**over))


# --- the budget's arithmetic

def test_lowpass_and_threshold_move_known_answers():
    assert model.lowpass(0.0, 1e9) == 1.0
    h = model.lowpass(2.0, 1 / (2 * math.pi * 2e-9))  # at its corner: 1/sqrt(2), 45 degrees behind
    assert abs(h) == pytest.approx(1 / math.sqrt(2)) and np.angle(h) == pytest.approx(-math.pi / 4)
    with pytest.raises(ValueError):
        model.lowpass(-1.0, 1e9)
    s = sens(rx_threshold_ac_hz=[1e7, 1e9], rx_threshold_ac_mv_per_mv=[0.4, 0.2])
    assert model.threshold_move(s, 1e7) == pytest.approx(0.4)
    assert model.threshold_move(s, 1e8) == pytest.approx(0.3)  # linear in log f
    for f in (5e6, 2e9):
        with pytest.raises(ValueError):
            model.threshold_move(s, f)


def test_the_sweep_is_log_spaced_with_the_band_ends():
    f = model.Budget().frequencies()
    assert len(f) == 27 and f[0] == pytest.approx(1e7) and f[-1] == pytest.approx(1e9)
    assert np.allclose(np.diff(np.log(f)), np.log(100) / 26)
    assert list(model.Budget(band_points=0).frequencies()) == pytest.approx([1e7, 1e9])


def test_bounded_terms_known_answers():
    p = params(**FLAT, rx_ref_follow=0.0)
    b = model.Budget(supply_tx_mv_peak=14.0, supply_rx_mv_peak=14.0)
    for f in (1e7, 1e8, 1e9):
        t = model.budget_terms(p, b, PHASES, f)
        assert t["v_rx_threshold_mv"] == pytest.approx(14 * 0.4)  # a flat S_th: A_rx S_th at every frequency
        # without the forwarded reference the level alone: S_lev |H_lev|
        lev = 0.637 / math.sqrt(1 + (2 * math.pi * f * p.level_tau_ns * 1e-9) ** 2)
        assert t["v_tx_level_mv"] == pytest.approx(14 * lev)
        assert t["v_mv"] == pytest.approx(14 * (0.4 + lev))
        # the clock replica's threshold over the clock edge's 2 mV/ps, the clock line's level the same way
        assert t["t_clock_threshold_ck_ps"] == pytest.approx(14 * 0.4 / 2) == t["t_clock_threshold_ckb_ps"]
        assert t["t_tx_clock_level_ck_ps"] == pytest.approx(14 * lev / 2)
    # the paths: S_d against S_c a lag dt later, |S_d - S_c exp(-j w dt)|; dt = 62.5 + |50.85 - 51.25| ps
    q = params(**FLAT, data_rise_ps_per_mv=-0.07, data_fall_ps_per_mv=-0.07, ck_rise_ps_per_mv=-0.07,
               ckb_rise_ps_per_mv=-0.07)
    t = model.budget_terms(q, b, PHASES, 1e9)
    dt = 62.5 + abs(0.5 * (49.4 + 52.3) - 0.5 * (49.2 + 53.3))
    assert t["delay_lag_ps"] == pytest.approx(dt)
    assert t["t_rx_path_rise_ck_ps"] == pytest.approx(14 * 0.07 * 2 * math.sin(math.pi * 1e9 * dt * 1e-12))
    assert model.budget_terms(q, b, PHASES, 1e7)["t_rx_path_rise_ck_ps"] < 0.01  # the slow part cancels
    # opposite moves add: |0.07 + 0.07 exp(-j w dt)| = 0.14 cos(w dt / 2)
    r = params(**FLAT, data_rise_ps_per_mv=0.07, data_fall_ps_per_mv=0.07, ck_rise_ps_per_mv=-0.07,
               ckb_rise_ps_per_mv=-0.07)
    t = model.budget_terms(r, b, PHASES, 1e9)
    assert t["t_rx_path_rise_ck_ps"] == pytest.approx(14 * 0.14 * math.cos(math.pi * 1e9 * dt * 1e-12))
    assert t["t_rise_ck_ps"] == pytest.approx(t["t_clock_threshold_ck_ps"] + t["t_rx_path_rise_ck_ps"]
                                              + t["t_tx_clock_level_ck_ps"])


def test_a_reference_that_follows_as_the_level_leaves_no_transmitter_term():
    p = params(**FLAT)
    p = dataclasses.replace(p, supply_sens=sens(**FLAT, **NO_TX), level_tau_ns=10.0)
    for f in (1e7, 1.7e8, 1e9):
        t = model.budget_terms(p, model.Budget(), PHASES, f)
        assert t["v_tx_level_mv"] == pytest.approx(0.0, abs=1e-12)
        assert t["t_tx_clock_level_ck_ps"] == pytest.approx(0.0, abs=1e-12)
    # a slower reference (the rx_vref low pass against a faster level) leaves the difference of the two low passes
    q = dataclasses.replace(p, level_tau_ns=2.0)
    f = 1e8
    want = abs(0.637 / (1 + 2j * math.pi * f * 2e-9) - 0.637 / (1 + 2j * math.pi * f * 10e-9))
    assert model.budget_terms(q, model.Budget(), PHASES, f)["tx_difference_mv_per_mv"] == pytest.approx(want)
    # the threshold's move a mV of vref scales the reference: half of it leaves half the level at DC's end
    r = dataclasses.replace(p, supply_sens=sens(**FLAT, **{**NO_TX, "rx_ref_follow": 0.5}))
    t = model.budget_terms(r, model.Budget(), PHASES, 1e7)
    assert t["tx_difference_mv_per_mv"] == pytest.approx(0.5 * 0.637 * abs(model.lowpass(10.0, 1e7)))


def test_a_factor_of_two_in_a_peak_shows():
    p = params()
    one = model.budget_terms(p, model.Budget(supply_tx_mv_peak=7.0, supply_rx_mv_peak=5.0), PHASES, 3e8)
    tx2 = model.budget_terms(p, model.Budget(supply_tx_mv_peak=14.0, supply_rx_mv_peak=5.0), PHASES, 3e8)
    rx2 = model.budget_terms(p, model.Budget(supply_tx_mv_peak=7.0, supply_rx_mv_peak=10.0), PHASES, 3e8)
    assert tx2["v_tx_level_mv"] == pytest.approx(2 * one["v_tx_level_mv"]) and one["v_tx_level_mv"] > 0
    assert tx2["v_rx_threshold_mv"] == pytest.approx(one["v_rx_threshold_mv"])
    assert rx2["v_rx_threshold_mv"] == pytest.approx(2 * one["v_rx_threshold_mv"])
    assert rx2["t_clock_threshold_ps"] == pytest.approx(2 * one["t_clock_threshold_ps"])
    assert rx2["t_rx_path_ps"] == pytest.approx(2 * one["t_rx_path_ps"]) and one["t_rx_path_ps"] > 0
    assert tx2["t_tx_clock_level_ps"] == pytest.approx(2 * one["t_tx_clock_level_ps"])


@pytest.mark.parametrize("rise, fall, want", [(0.2, -0.07, "rise"), (-0.07, 0.2, "fall")])
def test_bounded_terms_pick_the_worst_edge_in_both_orders(rise, fall, want):
    t = model.budget_terms(params(data_rise_ps_per_mv=rise, data_fall_ps_per_mv=fall), model.Budget(), PHASES, 1e8)
    other = "fall" if want == "rise" else "rise"
    assert t["t_worst"] == want + "_ck"
    assert t["t_ps"] == t[f"t_{want}_ck_ps"] > t[f"t_{other}_ck_ps"]


@pytest.mark.parametrize("up, down, want", [(1e-3, -4e-3, "ck"), (4e-3, -1e-3, "ckb")])
def test_bounded_terms_pick_the_worst_phase_in_both_orders(up, down, want):
    t = model.budget_terms(params(), model.Budget(), {"slope_up": up, "slope_down": down}, 1e8)
    assert t["t_worst"].endswith("_" + want)
    other = "ckb" if want == "ck" else "ck"
    assert t[f"t_clock_threshold_{want}_ps"] == pytest.approx(4 * t[f"t_clock_threshold_{other}_ps"])


def test_gauss_form_without_the_reference_is_the_first_statement():
    p = params(**FLAT, rx_ref_follow=0.0)
    b = model.GaussBudget(supply_tx_mv_rms=10.0, supply_rx_mv_rms=10.0, source_jitter_ps_rms=0.5)
    t = model.budget_terms_gauss(p, b, PHASES)
    lp = math.sqrt(model.lowpass_mean_square(p.level_tau_ns * 1e-9, 1e7, 1e9))
    assert t["noise_rx_threshold_mv_rms"] == pytest.approx(4.0)
    assert t["noise_tx_level_mv_rms"] == pytest.approx(6.37 * lp)
    assert t["noise_mv_rms"] == pytest.approx(math.sqrt(16 + (6.37 * lp) ** 2 + p.rx_noise_mv_rms ** 2))
    assert t["jitter_source_ps_rms"] == pytest.approx(0.5 * math.sqrt(2))
    # the clock's threshold moves ck by 0.4 / 2 = 0.2 ps a mV (later), ckb by -0.2 (earlier), its own delay -0.068
    assert t["clock_ck_ps_per_mv"] == pytest.approx(0.2 - 0.068)
    assert t["clock_ckb_ps_per_mv"] == pytest.approx(-0.2 - 0.068)
    assert t["jitter_tx_clock_level_ck_ps_rms"] == pytest.approx(6.37 * lp / 2.0)
    rho = model.band_correlation(t["delay_lag_ps"] * 1e-12, 1e7, 1e9)
    worst_rx = max(model.relative_delay_rms(10.0, s_d, s_c, rho) for s_d in (-0.072, -0.064)
                   for s_c in (0.2 - 0.068, -0.2 - 0.068))
    assert t["jitter_rx_supply_ps_rms"] == pytest.approx(worst_rx)
    q = model.budget_terms_gauss(p, model.GaussBudget(supply_tx_mv_rms=0.0, supply_rx_mv_rms=0.0), PHASES)
    assert q["noise_mv_rms"] == pytest.approx(p.rx_noise_mv_rms)
    assert q["jitter_ps_rms"] == pytest.approx(math.sqrt(p.clock_jitter_ps_rms ** 2 + 0.5))
    # the forwarded reference that follows as the level does: no transmitter term
    r = dataclasses.replace(p, supply_sens=sens(**FLAT, **NO_TX), level_tau_ns=10.0)
    assert model.budget_terms_gauss(r, b, PHASES)["noise_tx_level_mv_rms"] == pytest.approx(0.0, abs=1e-9)


def test_lowpass_difference_mean_square_against_the_integral():
    f = np.linspace(1e7, 1e9, 400001)
    for a, t1, b, t2 in ((0.637, 2.25e-9, 0.5, 10e-9), (0.6, 10e-9, 0.6, 10e-9), (0.6, 3e-9, 0.0, 1e-9),
                         (0.5, 0.0, 0.5, 2e-9)):
        h = a / (1 + 2j * np.pi * f * t1) - b / (1 + 2j * np.pi * f * t2)
        assert model.lowpass_difference_mean_square(a, t1, b, t2, 1e7, 1e9) == pytest.approx(
            np.trapezoid(np.abs(h) ** 2, f) / (1e9 - 1e7), rel=1e-5, abs=1e-12)
    assert model.lowpass_difference_mean_square(0.6, 0.0, 0.2, 0.0, 1e7, 1e9) == pytest.approx(0.16)


def test_band_mean_square_known_answers():
    f = np.logspace(6, 10, 41)
    assert model.band_mean_square(f, np.full(41, 0.5), 1e7, 1e9) == pytest.approx(0.25)
    tau = 2e-9
    lp = 1 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
    assert model.band_mean_square(f, lp, 1e7, 1e9) == pytest.approx(model.lowpass_mean_square(tau, 1e7, 1e9), rel=0.01)
    with pytest.raises(ValueError):
        model.band_mean_square(f[f > 2e7], lp[f > 2e7], 1e7, 1e9)  # the points do not reach the band's bottom


def test_lowpass_and_correlation_known_answers():
    assert model.lowpass_mean_square(0.0, 1e7, 1e9) == 1.0
    fc = 1 / (2 * np.pi * 2e-9)
    f = np.linspace(1e7, 1e9, 200001)
    assert model.lowpass_mean_square(2e-9, 1e7, 1e9) == pytest.approx(np.mean(1 / (1 + (f / fc) ** 2)), rel=1e-3)
    assert model.band_correlation(0.0, 1e7, 1e9) == 1.0
    # 0 to 1 GHz over a quarter period: sin(pi/2) / (pi/2)
    assert model.band_correlation(0.25e-9, 1e-9, 1e9) == pytest.approx(2 / np.pi, rel=1e-6)


def test_relative_delay_rms_cancels_what_moves_alike():
    assert model.relative_delay_rms(10.0, 0.07, 0.07, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert model.relative_delay_rms(10.0, 0.07, 0.07, 0.0) == pytest.approx(0.7 * math.sqrt(2))
    assert model.relative_delay_rms(10.0, 0.07, -0.07, 1.0) == pytest.approx(1.4)  # opposite signs add
    assert model.relative_delay_rms(10.0, 0.08, 0.06, 1.0) == pytest.approx(0.2)


# --- missing or garbled inputs

def test_budget_without_sensitivities_or_clock_fails():
    p = model.Params.from_json(CASE)
    for call in (lambda q, ph: model.budget_terms(q, model.Budget(), ph, 1e7),
                 lambda q, ph: model.budget_terms_gauss(q, model.GaussBudget(), ph)):
        with pytest.raises(ValueError):
            call(p, PHASES)
        with pytest.raises(ValueError):
            call(params(), None)
        with pytest.raises(ValueError):  # an AC curve that does not cover the band
            call(params(rx_threshold_ac_hz=[1e8, 1e9, 1e10]), PHASES)
        with pytest.raises(ValueError):  # a clock edge of no slope
            call(params(), {"slope_up": 0.0, "slope_down": -2e-3})
    with pytest.raises(ValueError):
        model.budget_terms(params(), model.Budget(), PHASES, 2e10)  # beyond the AC curve
    with pytest.raises(ValueError):  # the sweep reaches the band's bottom, which the curve does not
        model.stat_eye_budget(params(rx_threshold_ac_hz=[1e8, 1e9, 1e10]), codes_at(), model.Budget(band_points=0))


@pytest.mark.parametrize("bad", [dict(supply_rx_mv_peak=-1.0), dict(supply_tx_mv_peak=math.nan),
                                 dict(band_lo_hz=2e9), dict(band_points=-1), dict(band_points=2.5),
                                 dict(source_jitter_ps_rms=True)])
def test_garbled_budget_fails(bad):
    with pytest.raises(ValueError):
        model.budget_terms(params(), model.Budget(**bad), PHASES, 1e8)
    with pytest.raises(ValueError):
        model.stat_eye_budget(params(), codes_at(), model.Budget(**bad))


@pytest.mark.parametrize("bad", [
    {"tx_level_mv_per_mv": math.nan}, {"rx_threshold_ac_mv_per_mv": [0.4]}, {"rx_threshold_ac_hz": [1e10, 1e6, 1e5]},
    {"rx_threshold_ac_mv_per_mv": [0.4, -0.1, 0.2]}, {"extra_key": 1.0}, {"ck_rise_ps_per_mv": True},
    {"ref_tau_ns": -1.0}, {"ref_tau_ns": "10"}, {"rx_ref_follow": math.inf}, {"rx_ref_follow": None}])
def test_garbled_sensitivities_fail(bad):
    with pytest.raises(ValueError):
        model.check_supply_sens(sens(**bad))
    with pytest.raises(ValueError):
        model.check_supply_sens(sens(**bad), complete=False)
    with pytest.raises(ValueError):
        model.Params.from_dict({**json.loads(model.Params.from_json(CASE).to_json()), "supply_sens": sens(**bad)})


@pytest.mark.parametrize("key", list(model.SUPPLY_SENS_KEYS))
def test_a_missing_sensitivity_fails_the_budget(key):
    missing = sens()
    del missing[key]
    with pytest.raises(ValueError, match=key):
        model.check_supply_sens(missing)
    p = dataclasses.replace(params(), supply_sens=missing)
    with pytest.raises(ValueError, match=key):
        model.budget_terms(p, model.Budget(), PHASES, 1e8)
    with pytest.raises(ValueError, match=key):
        model.budget_terms_gauss(p, model.GaussBudget(), PHASES)
    with pytest.raises(ValueError, match=key):
        model.stat_eye_budget(p, codes_at(), model.Budget(band_points=0))


def test_a_params_json_of_before_the_forwarded_reference_loads_but_gives_no_budget(tmp_path, capsys):
    assert set(model.SUPPLY_SENS_REF) == {"ref_tau_ns", "rx_ref_follow"}
    assert set(model.SUPPLY_SENS_REF) <= set(model.SUPPLY_SENS_SCALARS)
    old = {k: v for k, v in sens().items() if k not in model.SUPPLY_SENS_REF}
    model.check_supply_sens(old, complete=False)
    with pytest.raises(ValueError, match="ref_tau_ns"):
        model.check_supply_sens(old)
    p = dataclasses.replace(params(), supply_sens=old)
    p.to_json(tmp_path / "p.json")
    q = model.Params.from_json(tmp_path / "p.json")
    assert q.supply_sens == old
    for partial in ({**old, "ref_tau_ns": 10.0}, {**old, "rx_ref_follow": 1.0}):  # one of the pair alone
        model.check_supply_sens(partial, complete=False)
        with pytest.raises(ValueError):
            model.check_supply_sens(partial)
    link.budget_figures(q, codes_at(), budget=model.Budget(band_points=0))
    out = capsys.readouterr().out
    assert "not measured" in out and "ref_tau_ns" in out
    assert "stat_eye_budget_width_ui =" not in out and "stat_eye_budget_gauss_width_ui =" not in out


def test_params_keep_their_sensitivities_through_json(tmp_path):
    p = params()
    p.to_json(tmp_path / "p.json")
    assert model.Params.from_json(tmp_path / "p.json").supply_sens == p.supply_sens


# --- the eye under a bounded offset

def codes_at(tx=6, rx=6):
    return {line: {"tx": tx, "rx": rx} for line in range(18)}


def test_a_threshold_moved_is_the_line_moved_the_other_way():
    # Bus.stat_eye's theta_shift_v is the decision's own offset: the same eye as the line's level moved down by it
    p = params()
    bus = model.bus_at_codes(p, codes_at())
    for corner in ("tt", "ss"):
        q = params(corner)
        codes = codes_at() if corner == "tt" else {**codes_at(9, 8), 16: {"tx": 9, "rx": 6}, 17: {"tx": 9, "rx": 6}}
        bus = model.bus_at_codes(q, codes)
        low = model.bus_at_codes(dataclasses.replace(q, tx_level_v=[x - 0.004 for x in q.tx_level_v]), codes)
        a = bus.stat_eye(3, codes[3]["tx"], codes[3]["rx"], theta_shift_v=0.004)
        b = low.stat_eye(3, codes[3]["tx"], codes[3]["rx"])
        assert a["width_ui"] > 0 and a["width_ui"] == pytest.approx(b["width_ui"], abs=1e-9)
        assert np.allclose(a["ber"], b["ber"], rtol=1e-6, atol=1e-300)


def test_eye_under_offset_known_answers():
    p = params()
    bus = model.bus_at_codes(p, codes_at())
    for line in (0, 3, 7):
        plain = bus.stat_eye(line, 6, 6)["width_ui"] * p.ui_ps
        assert model.eye_under_offset(bus, line, 6, 6, 0.0) == pytest.approx(plain)
        up = bus.stat_eye(line, 6, 6, theta_shift_v=0.003)["width_ui"] * p.ui_ps
        down = bus.stat_eye(line, 6, 6, theta_shift_v=-0.003)["width_ui"] * p.ui_ps
        both = model.eye_under_offset(bus, line, 6, 6, 3.0)
        assert 0 < both <= min(up, down) + 1e-9 and both < plain  # kept only where both offsets keep it
        assert model.eye_under_offset(bus, line, 6, 6, 6.0) < both
    assert model.eye_under_offset(bus, 0, 6, 6, 200.0) == 0.0
    assert bus.stat_eye(12, 6, 6, theta_shift_v=0.003)["width_ui"] == 0.0  # closed one way: closed
    assert bus.stat_eye(12, 6, 6, theta_shift_v=-0.003)["width_ui"] > 0.3
    assert model.eye_under_offset(bus, 12, 6, 6, 3.0) == 0.0
    for bad in (-1.0, math.nan, True):
        with pytest.raises(ValueError):
            model.eye_under_offset(bus, 0, 6, 6, bad)


def test_budget_eye_with_no_ripple_and_no_source_is_the_plain_eye():
    p = params()
    quiet = model.stat_eye_budget(p, codes_at(), model.Budget(supply_tx_mv_peak=0.0, supply_rx_mv_peak=0.0,
                                                              source_jitter_ps_rms=0.0, band_points=0))
    own = min(model.bus_at_codes(p, codes_at()).stat_eye(k, 6, 6)["width_ui"] for k in range(16))
    assert quiet["width_ui"] == pytest.approx(own)
    assert quiet["margin_ui"] == pytest.approx(own - 0.3)
    g = model.stat_eye_budget_gauss(p, codes_at(), model.GaussBudget(supply_tx_mv_rms=0.0, supply_rx_mv_rms=0.0,
                                                                      source_jitter_ps_rms=0.0))
    assert g["width_ui"] == pytest.approx(own)
    # the source's jitter: sqrt(2) x 0.5 ps in quadrature with the clock path's own, in both forms alike
    src = model.stat_eye_budget(p, codes_at(), model.Budget(supply_tx_mv_peak=0.0, supply_rx_mv_peak=0.0,
                                                            band_points=0))
    gsrc = model.stat_eye_budget_gauss(p, codes_at(), model.GaussBudget(supply_tx_mv_rms=0.0, supply_rx_mv_rms=0.0))
    assert src["jitter_ps_rms"] == pytest.approx(math.sqrt(p.clock_jitter_ps_rms ** 2 + 0.5))
    assert src["width_ui"] == pytest.approx(gsrc["width_ui"]) and src["width_ui"] < own


# The paths' own delays alone (no threshold move: S_th = 0; the reference follows as the level: no transmitter
# term): V = 0 and T = A_rx |S_d - S_c exp(-j w dt)|, so that the eye is the quiet one less 2 T at the worst f.
PATHS_ONLY = {**NO_TX, "rx_threshold_ac_hz": [1e6, 1e10], "rx_threshold_ac_mv_per_mv": [0.0, 0.0]}


@pytest.mark.parametrize("s_d, s_c, worst_f", [(-0.07, -0.07, 1e9), (0.1, -0.1, 1e7)])
def test_budget_eye_is_the_quiet_eye_less_twice_the_timing_at_the_worst_frequency(s_d, s_c, worst_f):
    # alike moves cancel at low f (the worst the band's top), opposite ones add most there (the worst its bottom)
    p = dataclasses.replace(params(), level_tau_ns=10.0, supply_sens=sens(
        **PATHS_ONLY, data_rise_ps_per_mv=s_d, data_fall_ps_per_mv=s_d, ck_rise_ps_per_mv=s_c,
        ckb_rise_ps_per_mv=s_c))
    b = model.Budget(band_points=3)
    eye = model.stat_eye_budget(p, codes_at(), b)
    quiet = model.stat_eye_budget(p, codes_at(), dataclasses.replace(b, supply_tx_mv_peak=0.0, supply_rx_mv_peak=0.0))
    dt = eye["terms"][0]["delay_lag_ps"]
    t = 14.0 * abs(s_d - s_c * np.exp(-2j * np.pi * worst_f * dt * 1e-12))
    assert eye["worst_f_hz"] == pytest.approx(worst_f)
    assert eye["v_mv"] == pytest.approx(0.0, abs=1e-12) and eye["t_ps"] == pytest.approx(t)
    assert eye["width_ui"] == pytest.approx(quiet["width_ui"] - 2 * t / p.ui_ps, abs=1e-9)
    assert eye["widths"][eye["worst_line"]] == eye["width_ui"] == min(eye["widths"].values())
    assert eye["margin_ui"] == pytest.approx(eye["width_ui"] - 0.3)
    # twice the peak: twice the loss
    two = model.stat_eye_budget(p, codes_at(), dataclasses.replace(b, supply_rx_mv_peak=28.0))
    assert quiet["width_ui"] - two["width_ui"] == pytest.approx(2 * (quiet["width_ui"] - eye["width_ui"]), abs=1e-9)


def test_budget_eye_takes_each_line_at_its_offset_less_its_groups_timing():
    p = params()
    b = model.Budget(band_points=2)
    eye = model.stat_eye_budget(p, codes_at(), b)
    assert len(eye["f_hz"]) == 4 and len(eye["width_f_ui"]) == 4
    k = eye["f_hz"].index(eye["worst_f_hz"])
    assert eye["width_f_ui"][k] == eye["width_ui"] == min(eye["width_f_ui"])
    under = model.bus_at_codes(dataclasses.replace(p, clock_jitter_ps_rms=eye["jitter_ps_rms"]), codes_at())
    for line in (0, 5, 8, 15):
        t = eye["terms"][line // 8]["t_ps"]
        want = max(0.0, model.eye_under_offset(under, line, 6, 6, eye["v_mv"]) - 2 * t) / p.ui_ps
        assert eye["widths"][line] == pytest.approx(want)
    assert eye["terms"][0]["v_mv"] == pytest.approx(eye["terms"][1]["v_mv"])
    assert eye["t_ps"] == max(eye["terms"][g]["t_ps"] for g in (0, 1))
    # the ripple's worst frequency: no frequency of the sweep gives a narrower eye (known: the band's bottom here,
    # where the threshold's move and the level's are largest)
    assert eye["worst_f_hz"] == pytest.approx(1e7)


def test_budget_eye_narrows_with_the_ripple_and_vanishes():
    p = params()
    b = model.Budget(band_points=1)
    widths = [model.stat_eye_budget(p, codes_at(), dataclasses.replace(b, supply_tx_mv_peak=a,
                                                                       supply_rx_mv_peak=a))["width_ui"]
              for a in (0.0, 1.0, 3.0, 40.0)]
    assert widths[0] > widths[1] > widths[2] > 0 and widths[3] == 0.0


def test_budget_eye_of_a_stuck_slice_is_none(capsys):
    p = dataclasses.replace(params(), stuck_paths=["front_end"])
    assert model.stat_eye_budget(p, codes_at(), model.Budget())["width_ui"] == 0.0
    assert model.stat_eye_budget_gauss(p, codes_at(), model.GaussBudget())["width_ui"] == 0.0
    assert model.supply_tolerated(p, codes_at(), model.Budget(), 0.3) == 0.0
    link.budget_figures(p, codes_at())
    out = capsys.readouterr().out
    for form in ("", "_gauss"):
        assert f"stat_eye_budget{form}_width_ui = 0\n" in out and f"stat_eye_budget{form}_margin_ui = -0.3\n" in out


def test_supply_tolerated_brackets_the_width():
    p = params()
    b = model.Budget(source_jitter_ps_rms=0.0, band_points=2)
    at = lambda x: model.stat_eye_budget(p, codes_at(), dataclasses.replace(
        b, supply_tx_mv_peak=x, supply_rx_mv_peak=x))["width_ui"]
    target = 0.5 * at(0.0)
    mv = model.supply_tolerated(p, codes_at(), b, target, hi_mv=20.0, steps=6)
    assert 0 < mv < 20
    assert at(mv) >= target and at(mv + 20 / 2 ** 6) < target
    assert model.supply_tolerated(p, codes_at(), b, 2 * at(0.0), hi_mv=20.0, steps=6) == 0.0  # never that wide
    assert model.supply_tolerated(p, codes_at(), b, 0.0, hi_mv=20.0, steps=6) == 20.0  # always that wide
    # the peaks stated do not enter (both chiplets at the ripple tried)
    assert model.supply_tolerated(p, codes_at(), dataclasses.replace(b, supply_tx_mv_peak=3.0), target, hi_mv=20.0,
                                  steps=6) == mv


def test_supply_tolerated_gauss_brackets_the_width():
    p = params()
    b = model.GaussBudget(source_jitter_ps_rms=0.0)
    at = lambda x: model.stat_eye_budget_gauss(p, codes_at(), dataclasses.replace(
        b, supply_tx_mv_rms=x, supply_rx_mv_rms=x))["width_ui"]
    target = 0.5 * at(0.0)
    mv = model.supply_tolerated_gauss(p, codes_at(), b, target, hi_mv=20.0, steps=6)
    assert 0 < mv < 20
    assert at(mv) >= target and at(mv + 20 / 2 ** 6) < target


def test_supply_check_catches_a_swapped_sign():
    fig = {"paths": {f"edges_{e}": 5 for e in blocks.SUPPLY_PATH_EDGES},
           "level": {"settle_v": {"m": 0.001, "p": -0.001}}}
    name, _, bad = blocks.supply_check(sens(), fig)
    assert name == "fit_supply" and bad == []
    # with the forwarded reference the threshold's own-supply move is near 0 either way; a fall past -0.5 mV/mV is a
    # copy off its operating point, and a swapped or dead reference input shows in rx_ref_follow
    _, _, bad = blocks.supply_check(sens(rx_threshold_mv_per_mv=-0.6), fig)
    assert any("rx_threshold" in b for b in bad)
    _, _, bad = blocks.supply_check(sens(rx_ref_follow=-1.0), fig)
    assert any("rx_ref_follow" in b for b in bad)
    _, _, bad = blocks.supply_check(sens(tx_vmid_mv_per_mv=-0.5), fig)
    assert any("vmid" in b for b in bad)
    _, _, bad = blocks.supply_check(sens(ck_rise_ps_per_mv=math.nan), fig)
    assert any("ck_rise" in b for b in bad)
    few = {"paths": {**fig["paths"], "edges_data_fall": 0}, "level": fig["level"]}
    _, _, bad = blocks.supply_check(sens(), few)
    assert any("data_fall" in b for b in bad)


@pytest.mark.parametrize("clock", [False, True])
def test_paths_deck_puts_each_copy_on_its_own_supply(tmp_path, clock):
    from halswing.sim import ngspice
    setup = ngspice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.7)
    (tmp_path / "kit_cells.spice").write_text("* kit\n")  # deck.includes names it; the deck is not run here
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")  # deck.includes reads the line's scales from it
    thetas = {"m": 0.341, "z": 0.351, "p": 0.362}
    lines, probes, mids = blocks.supply_paths_deck(setup, thetas, clock)
    text = "\n".join(lines)
    assert "chi" not in text.split()
    cells = ("rx_clock", "rx_clkload7", "hs_clkpins1") if clock else ("rx_slice",)
    for k, sign in blocks.SUPPLY_SIDES:
        assert f"vs{k} vr{k} 0 {{vdd+({sign * STEP:.4g})}}" in lines
        inst = [ln for ln in text.splitlines() if ln.split() and ln.split()[-1] in cells and f"p{k}" in ln.split()[0]
                or (ln.startswith(f"xsl{k} "))]
        assert inst and all(ln.split()[-3] == f"vr{k}" for ln in inst)
        assert f"v(in{k})" in probes
        # the input swings SUPPLY_SWING about this copy's own threshold
        src = text.split(f"vin{k} s{k} 0 pwl(")[1].split(")")[0]
        fields = " ".join(ln[1:] for ln in src.splitlines() if ln.startswith("+ ")).split()
        values = [float(x) for x in fields[1::2]]
        assert min(values) == pytest.approx(thetas[k] - blocks.SUPPLY_SWING, abs=1e-4)
        assert max(values) == pytest.approx(thetas[k] + blocks.SUPPLY_SWING, abs=1e-4)
    assert len(mids) == 2 * (blocks.SUPPLY_EDGES + 2)
    gaps = np.diff(mids)
    assert np.allclose(gaps, blocks.UI if clock else blocks.SUPPLY_HALF * blocks.UI)


def test_budget_eye_without_sensitivities_is_not_printed_never_a_zero(capsys):
    p = dataclasses.replace(params(), supply_sens={})
    assert p.decides()
    link.budget_figures(p, codes_at())
    out = capsys.readouterr().out
    assert "stat_eye_budget_width_ui =" not in out and "stat_eye_budget_gauss_width_ui =" not in out
    assert "not measured" in out


def test_budget_figures_print_both_forms_with_their_terms(capsys):
    p = params()
    eye, g_eye = link.budget_figures(p, codes_at(), budget=model.Budget(band_points=1))
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert float(figures["stat_eye_budget_width_ui"]) == pytest.approx(eye["width_ui"], abs=1e-5)
    assert float(figures["stat_eye_budget_margin_ui"]) == pytest.approx(eye["width_ui"] - 0.3, abs=1e-5)
    assert float(figures["stat_eye_budget_gauss_width_ui"]) == pytest.approx(g_eye["width_ui"], abs=1e-5)
    assert float(figures["stat_eye_budget_gauss_margin_ui"]) == pytest.approx(g_eye["width_ui"] - 0.3, abs=1e-5)
    assert float(figures["budget_supply_rx_mv_peak"]) == 14 and float(figures["budget_gauss_supply_rx_mv_rms"]) == 10
    assert float(figures["budget_worst_f_hz"]) == pytest.approx(eye["worst_f_hz"], rel=1e-5)
    for name in ("v_rx_threshold_mv", "v_tx_level_mv", "t_clock_threshold_ps", "t_rx_path_ps", "t_tx_clock_level_ps"):
        for g in (0, 1):
            assert float(figures[f"budget_group{g}_{name}"]) == pytest.approx(eye["terms"][g][name], rel=1e-5)
    for name in ("budget_v_mv", "budget_t_ps", "budget_noise_mv_rms", "budget_jitter_ps_rms",
                 "budget_gauss_noise_mv_rms", "budget_gauss_jitter_ps_rms", "stat_eye_budget_nosupply_width_ui",
                 "budget_supply_tolerated_0p3ui_mv_peak", "budget_supply_tolerated_0p5ui_mv_peak",
                 "budget_gauss_supply_tolerated_0p3ui_mv_rms", "budget_gauss_group0_noise_tx_level_mv_rms",
                 "budget_sweep2_f_hz", "stat_eye_budget_sweep2_width_ui", "stat_eye_budget_width_bit15_ui"):
        assert math.isfinite(float(figures[name])), name


def test_a_failed_budget_fit_does_not_stop_the_rows_but_a_failed_row_fit_does(monkeypatch, tmp_path):
    # blocks.block_params' own filter (it has no function of its own: BUDGET_ONLY_FITS is read inside
    # block_params), run on a stand-in for the block simulations that adds the checks a run would
    from halswing.sim import ngspice
    setup = ngspice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.7)
    fails = []

    def fake(setup, runner, vdd, t_start, side, say, checks, supply=False):
        checks.add("fit_fe_rise", {}, [])
        for name in fails:
            checks.add(name, {}, [f"made up: {name} did not hold"])
        return "params", {}

    monkeypatch.setattr(blocks, "_block_params", fake)
    said = []
    fails[:] = ["fit_supply"]
    assert blocks.block_params(setup, say=said.append, supply=True) == ("params", {})
    assert any("budget between two chiplets is not measured" in s for s in said)
    fails[:] = ["fit_fe_fall"]
    with pytest.raises(blocks.FitFailed, match="fit_fe_fall"):
        blocks.block_params(setup, say=said.append, supply=True)
    fails[:] = ["fit_supply", "fit_fe_fall"]
    with pytest.raises(blocks.FitFailed, match="fit_fe_fall"):
        blocks.block_params(setup, say=said.append, supply=True)
    fails[:] = []
    assert blocks.block_params(setup, say=said.append, supply=True) == ("params", {})


def test_ripple_budget_gives_the_eye_or_why_not():
    p = params()
    eye, why = link.ripple_budget(p, codes_at())
    assert why == "" and eye["worst_f_hz"] > 0
    assert eye["width_ui"] == pytest.approx(model.stat_eye_budget(p, codes_at(), model.Budget())["width_ui"], abs=1e-9)
    eye, why = link.ripple_budget(dataclasses.replace(p, supply_sens={}), codes_at())
    assert eye is None and "supply sensitivities" in why


def test_budget_figures_take_the_ripple_lanes_eye(capsys):
    p = params()
    eye = dict(model.stat_eye_budget(p, codes_at(), model.Budget(band_points=1)), width_ui=0.123456)
    link.budget_figures(p, codes_at(), budget=model.Budget(band_points=1), eye=eye)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#"))
    assert float(figures["stat_eye_budget_width_ui"]) == pytest.approx(0.123456)
