"""The noise and jitter budget between two chiplets: the supply sensitivities' measurements (halswing/blocks.py) and
the budget's terms and eye (halswing/model.py, benches/link.py). Known answers on made-up signals, a swapped sign or
edge caught, unequal values in both orders where a worst is picked, and missing or garbled inputs that fail."""
import dataclasses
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


# --- the budget's arithmetic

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


def sens(**over):
    out = {"rx_threshold_mv_per_mv": 0.5, "rx_clock_threshold_mv_per_mv": 0.5, "tx_vmid_mv_per_mv": 0.5,
           "tx_level_mv_per_mv": 0.6, "data_rise_ps_per_mv": -0.07, "data_fall_ps_per_mv": -0.07,
           "ck_rise_ps_per_mv": -0.07, "ckb_rise_ps_per_mv": -0.07, "data_rise_delay_ps": 50.0,
           "data_fall_delay_ps": 50.0, "ck_rise_delay_ps": 50.0, "ckb_rise_delay_ps": 50.0,
           "rx_threshold_ac_hz": [1e6, 1e10], "rx_threshold_ac_mv_per_mv": [0.4, 0.4]}
    out.update(over)
    return out


PHASES = {"slope_up": 2e-3, "slope_down": -2e-3}  # V/ps


def params(**over):
    p = model.Params.from_json(CASE)
    return dataclasses.replace(p, supply_sens=sens(**over))


def test_budget_terms_known_answers():
    p = params()
    b = model.Budget(supply_tx_mv_rms=10.0, supply_rx_mv_rms=10.0, source_jitter_ps_rms=0.5)
    t = model.budget_terms(p, b, PHASES)
    lp = math.sqrt(model.lowpass_mean_square(p.level_tau_ns * 1e-9, 1e7, 1e9))
    assert t["noise_rx_threshold_mv_rms"] == pytest.approx(4.0)
    assert t["noise_tx_level_mv_rms"] == pytest.approx(6.0 * lp)
    assert t["noise_mv_rms"] == pytest.approx(math.sqrt(16 + 36 * lp ** 2 + p.rx_noise_mv_rms ** 2))
    assert t["jitter_source_ps_rms"] == pytest.approx(0.5 * math.sqrt(2))
    # the clock's threshold moves ck by 0.4 / 2 = 0.2 ps a mV (later), ckb by -0.2 (earlier), its own delay -0.07
    assert t["clock_ck_ps_per_mv"] == pytest.approx(0.2 - 0.07)
    assert t["clock_ckb_ps_per_mv"] == pytest.approx(-0.2 - 0.07)
    assert t["jitter_tx_clock_level_ck_ps_rms"] == pytest.approx(6.0 * lp / 2.0)
    rho = model.band_correlation(62.5e-12, 1e7, 1e9)
    assert t["delay_lag_ps"] == pytest.approx(62.5) and t["delay_correlation"] == pytest.approx(rho)
    worst_rx = model.relative_delay_rms(10.0, -0.07, -0.27, rho)
    assert t["jitter_rx_supply_ps_rms"] == pytest.approx(worst_rx)
    assert t["jitter_ps_rms"] == pytest.approx(math.sqrt(p.clock_jitter_ps_rms ** 2 + 0.5 + worst_rx ** 2
                                                         + (3.0 * lp) ** 2))
    # no supply noise: the receiver's own noise, and the jitter its own and the source's
    q = model.budget_terms(p, model.Budget(supply_tx_mv_rms=0.0, supply_rx_mv_rms=0.0), PHASES)
    assert q["noise_mv_rms"] == pytest.approx(p.rx_noise_mv_rms)
    assert q["jitter_ps_rms"] == pytest.approx(math.sqrt(p.clock_jitter_ps_rms ** 2 + 0.5))


@pytest.mark.parametrize("rise, fall, want", [(-0.2, -0.07, "rise"), (-0.07, -0.2, "fall")])
def test_budget_picks_the_worst_edge_in_both_orders(rise, fall, want):
    # Against ck (which moves +0.13 ps/mV: its threshold's 0.2 less its own 0.07) the data edge that moves most the
    # other way is the worst.
    t = model.budget_terms(params(data_rise_ps_per_mv=rise, data_fall_ps_per_mv=fall), model.Budget(), PHASES)
    other = "fall" if want == "rise" else "rise"
    assert t["jitter_worst"] == want + "_ck"
    assert t[f"jitter_rx_{want}_ck_ps_rms"] > t[f"jitter_rx_{other}_ck_ps_rms"]


@pytest.mark.parametrize("up, down, want", [(1e-3, -4e-3, "ck"), (4e-3, -1e-3, "ckb")])
def test_budget_picks_the_worst_phase_in_both_orders(up, down, want):
    t = model.budget_terms(params(ck_rise_ps_per_mv=0.0, ckb_rise_ps_per_mv=0.0, data_rise_ps_per_mv=0.0,
                                  data_fall_ps_per_mv=0.0), model.Budget(), {"slope_up": up, "slope_down": down})
    assert t["jitter_worst"].endswith("_" + want)


def test_budget_without_sensitivities_or_clock_fails():
    p = model.Params.from_json(CASE)
    with pytest.raises(ValueError):
        model.budget_terms(p, model.Budget(), PHASES)
    with pytest.raises(ValueError):
        model.budget_terms(params(), model.Budget(), None)
    with pytest.raises(ValueError):
        model.budget_terms(params(), model.Budget(supply_rx_mv_rms=-1.0), PHASES)
    with pytest.raises(ValueError):
        model.budget_terms(params(), model.Budget(band_lo_hz=2e9), PHASES)
    with pytest.raises(ValueError):  # an AC curve that does not cover the band
        model.budget_terms(params(rx_threshold_ac_hz=[1e8, 1e10]), model.Budget(), PHASES)


@pytest.mark.parametrize("bad", [
    {"tx_level_mv_per_mv": math.nan}, {"rx_threshold_ac_mv_per_mv": [0.4]}, {"rx_threshold_ac_hz": [1e10, 1e6]},
    {"rx_threshold_ac_mv_per_mv": [0.4, -0.1]}, {"extra_key": 1.0}, {"ck_rise_ps_per_mv": True}])
def test_garbled_sensitivities_fail(bad):
    with pytest.raises(ValueError):
        model.check_supply_sens(sens(**bad))
    missing = sens()
    del missing["tx_level_mv_per_mv"]
    with pytest.raises(ValueError):
        model.check_supply_sens(missing)


def test_params_keep_their_sensitivities_through_json(tmp_path):
    p = params()
    p.to_json(tmp_path / "p.json")
    assert model.Params.from_json(tmp_path / "p.json").supply_sens == p.supply_sens


def codes_at(tx=6, rx=6):
    return {line: {"tx": tx, "rx": rx} for line in range(18)}


def test_budget_eye_narrows_with_the_supply_and_vanishes():
    p = params()
    quiet = model.stat_eye_budget(p, codes_at(), model.Budget(supply_tx_mv_rms=0.0, supply_rx_mv_rms=0.0,
                                                              source_jitter_ps_rms=0.0))
    own = min(model.bus_at_codes(p, codes_at()).stat_eye(k, 6, 6)["width_ui"] for k in range(16))
    assert quiet["width_ui"] == pytest.approx(own)  # no budget beyond the receiver's own: the plain eye
    some = model.stat_eye_budget(p, codes_at(), model.Budget(supply_tx_mv_rms=1.0, supply_rx_mv_rms=1.0))
    assert 0 < some["width_ui"] < quiet["width_ui"]
    assert some["widths"][some["worst_line"]] == some["width_ui"] == min(some["widths"].values())
    lots = model.stat_eye_budget(p, codes_at(), model.Budget(supply_tx_mv_rms=40.0, supply_rx_mv_rms=40.0))
    assert lots["width_ui"] == 0.0


def test_budget_eye_of_a_stuck_slice_is_none(capsys):
    p = dataclasses.replace(params(), stuck_paths=["front_end"])
    assert model.stat_eye_budget(p, codes_at(), model.Budget())["width_ui"] == 0.0
    link.budget_figures(p, codes_at())
    out = capsys.readouterr().out
    assert "stat_eye_budget_width_ui = 0" in out and "stat_eye_budget_margin_ui = -0.3" in out


def test_supply_tolerated_brackets_the_width():
    p = params()
    b = model.Budget(source_jitter_ps_rms=0.0)
    at = lambda x: model.stat_eye_budget(p, codes_at(), dataclasses.replace(
        b, supply_tx_mv_rms=x, supply_rx_mv_rms=x))["width_ui"]
    target = 0.5 * at(0.0)
    mv = model.supply_tolerated(p, codes_at(), b, target, hi_mv=20.0, steps=6)
    assert 0 < mv < 20
    assert at(mv) >= target and at(mv + 20 / 2 ** 6) < target
    assert model.supply_tolerated(p, codes_at(), b, 2 * at(0.0), hi_mv=20.0, steps=6) == 0.0  # never that wide


def test_supply_check_catches_a_swapped_sign():
    fig = {"paths": {f"edges_{e}": 5 for e in blocks.SUPPLY_PATH_EDGES},
           "level": {"settle_v": {"m": 0.001, "p": -0.001}}}
    name, _, bad = blocks.supply_check(sens(), fig)
    assert name == "fit_supply" and bad == []
    _, _, bad = blocks.supply_check(sens(rx_threshold_mv_per_mv=-0.5), fig)
    assert any("rx_threshold" in b for b in bad)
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
    assert "stat_eye_budget_width_ui" not in out.replace("stat_eye_budget_width_ui not printed", "")
    assert "not measured" in out


def test_a_failed_budget_fit_does_not_stop_the_rows_but_a_failed_row_fit_does():
    assert blocks.BUDGET_ONLY_FITS == ("fit_supply",)
    checks = blocks.FitChecks(say=lambda text: None)
    checks.add("fit_supply", {}, ["not measured: ngspice failed on supply_clock.sp"])
    fatal = [c for c in checks.failed() if c.name not in blocks.BUDGET_ONLY_FITS]
    assert [c.name for c in checks.failed()] == ["fit_supply"] and fatal == []
    checks.add("fit_fe_rise", {}, ["a made-up failure"])
    assert [c.name for c in checks.failed() if c.name not in blocks.BUDGET_ONLY_FITS] == ["fit_fe_rise"]
