"""A supply deck that cannot run (halswing/blocks.py: supply_sensitivities, fit_supply, BUDGET_ONLY_FITS; the design
failures, "Faults", the CI-form run of 6734858): driven through blocks.block_params with a stand-in runner whose
supply decks fail as the real runner fails on a failed ngspice run (RuntimeError "ngspice failed on ...") or whose
log has no figures. fit_supply must be recorded as failed ("not measured"), every fit of the rows still made and
printed, no FitFailed raised, the Params left without supply sensitivities, and bench model's budget_figures must
leave the budget's eye unprinted (never a zero). With a row's fit failing as well, block_params must still stop.

The block simulations before the supply's (thresholds, levels, edge run, flop vernier, noise) are stand-ins here
that return the typed-in tt set of tests/cases/params_tt.json: what is under test is the supply path alone."""
import sys
from pathlib import Path

import numpy as np
import pytest

from halswing import blocks, model
from halswing.sim import ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import link  # noqa: E402  (benches/link.py)

CASE = Path(__file__).parent / "cases" / "params_tt.json"


class Figures(dict):
    """A block simulation's figures that the bench only prints (0.0 where the stand-in gives none)."""

    def __missing__(self, key):
        return 0.0


def stand_ins(monkeypatch, p, row_fit_fails=False):
    """Every block simulation but the supply's, from the Params p; one row fit fails if row_fit_fails."""
    thr, thc = np.array(p.rx_threshold_v), np.array(p.rx_clock_threshold_v)
    monkeypatch.setattr(blocks, "thresholds", lambda runner: (thr, thc, p.vmid_v))
    monkeypatch.setattr(blocks, "driver_states", lambda runner, codes, vdd, vmid: {"states": "unused"})
    tau = {"prbs": [p.level_tau_ns * 1e-9] * 13, "clock": [p.level_tau_ns * 1e-9] * 13}
    lv = {"prbs": np.array(p.tx_level_v), "clock": np.array(p.tx_clock_level_v), "tau_s": tau,
          "clock_waves": None, "clock_t0": 0.0}
    monkeypatch.setattr(blocks, "settled_levels", lambda *a, **k: lv)
    monkeypatch.setattr(blocks, "level_checks", lambda lv, vdd: [("fit_levels", {"codes": 13}, [])])
    clock_fe = {name: blocks.EdgeFit(charge=0.3e-12, fixed=20e-12, rms=1e-12, edges=42,
                                     per_threshold={0.33: 14, 0.34: 14, 0.35: 14}, top=2e-12)
                for name in blocks.CLOCK_FIELD_KEYS}
    monkeypatch.setattr(blocks, "clock_front_end", lambda *a, **k: (clock_fe, []))
    edges = Figures({
        "v_rise": np.array(p.edge_rise_v), "v_fall": np.array(p.edge_fall_v),
        "a_rise": np.array(p.xtalk_a_rise_v), "a_fall": np.array(p.xtalk_a_fall_v),
        "b_rise": np.array(p.xtalk_b_rise_v), "b_fall": np.array(p.xtalk_b_fall_v),
        "fe_delay_rise_s": p.fe_delay_rise_ps * 1e-12, "fe_delay_fall_s": p.fe_delay_fall_ps * 1e-12,
        "fe_edge_rise_s": 20e-12, "fe_edge_fall_s": 20e-12,
        "fe_shift_rise_s_per_v": 0.0, "fe_shift_fall_s_per_v": 0.0,
        "fe_charge_rise_v_s": 0.3e-12, "fe_charge_fall_v_s": 0.3e-12,
        "fe_fixed_rise_s": 20e-12, "fe_fixed_fall_s": 20e-12,
        "clk_delay_rise_s": p.clk_delay_rise_ps * 1e-12, "clk_delay_fall_s": p.clk_delay_fall_ps * 1e-12,
        "front_end_stuck_why": [], "clock_path_stuck_why": [],
        "tx_mux": {"rise_ps": p.tx_mux_rise_ps, "fall_ps": p.tx_mux_fall_ps, "rms_ps": 0.5, "edges": 8, "short": 5,
                   "reference_rise_ps": 70.0, "reference_fall_ps": 72.0, "reason": ""}})
    monkeypatch.setattr(blocks, "edges_and_paths", lambda *a, **k: edges)
    # the clock spine's run (spine_delays) stands in too: each data column 1 ps a column from the root, the root
    # 1 ps before the lumped copy
    cols = [k for k in range(9) if k != 4]
    spine = {"ck": {k: 1e-12 * abs(4 - k) for k in cols}, "ckb": {k: 1e-12 * abs(4 - k) for k in cols},
             "root_vs_lumped": {"ck": -1e-12, "ckb": -1e-12}, "edges": 8}
    spine["vs_lumped"] = {n: {k: -1e-12 + spine[n][k] for k in cols} for n in ("ck", "ckb")}
    monkeypatch.setattr(blocks, "spine_delays", lambda runner: spine)
    row_fit = ("fit_fe_rise", {"rms_ps": 9.0 if row_fit_fails else 1.0},
               ["residual 9 ps rms, over 6 ps"] if row_fit_fails else [])
    monkeypatch.setattr(blocks, "edge_checks", lambda edges: [row_fit, ("fit_fe_fall", {"rms_ps": 1.0}, [])])
    flop = Figures({"setup_s": p.flop_setup_ps * 1e-12, "hold_s": p.flop_hold_ps * 1e-12,
                    "flip_s": p.flop_flip_ps * 1e-12, "flip_rise_s": p.flop_flip_ps * 1e-12,
                    "flip_fall_s": p.flop_flip_ps * 1e-12, "setup_rise_s": p.flop_setup_ps * 1e-12,
                    "hold_rise_s": p.flop_hold_ps * 1e-12, "setup_fall_s": p.flop_setup_ps * 1e-12,
                    "hold_fall_s": p.flop_hold_ps * 1e-12, "clock_stuck": False, "clock_stuck_why": []})
    monkeypatch.setattr(blocks, "flop_aperture", lambda runner: flop)
    monkeypatch.setattr(blocks, "flop_check", lambda flop: ("fit_flop_aperture", {"aperture_ps": 13.1}, []))
    monkeypatch.setattr(blocks, "rx_noise", lambda runner, code, theta: (p.rx_noise_mv_rms * 1e-3, 30.0))
    monkeypatch.setattr(blocks, "noise_check", lambda noise, gain, slope, jitter: ("fit_noise", {"mv": 1.0}, []))
    monkeypatch.setattr(blocks, "rx_amp_fins", lambda text: (
        {"n": p.rx_fins_n_main, "p": p.rx_fins_p_main}, {"n": p.rx_fins_n_legs, "p": p.rx_fins_p_legs}))
    monkeypatch.setattr(blocks, "tx_drive_fins", lambda text: (p.tx_fins_n_pad, p.tx_fins_p_pad))
    monkeypatch.setattr(blocks.deck, "includes", lambda setup, with_levels=True, metered=False: '.include "x"')


def failed_run(name):
    # the real runner's message on a failed ngspice run (halswing/sim/ngspice.py, run_ngspice)
    return RuntimeError(f"ngspice failed on {name}.sp (exit 0): ['Error: Transient op failed, timestep too small']; "
                        f"see {name}.log")


def dc_log():
    """A supply_dc_ac log with its operating points: thresholds and vmid rising with their supply, and the copies
    whose forwarded reference moves with the transmit supply following it."""
    lines = ["Circuit: supply", "Doing analysis at TEMP = 27.000000"]
    for k, sign in blocks.SUPPLY_SIDES:
        lines += [f"v(d{k}) = {0.347 + sign * 0.0104:.6e}", f"v(c{k}) = {0.347 + sign * 0.0104:.6e}",
                  f"v(vm{k}) = {0.350 + sign * 0.0100:.6e}"]
        if sign:
            lines += [f"v(t{k}) = {0.347 + sign * 0.0098:.6e}", f"v(vref{k}) = {0.350 + sign * 0.0100:.6e}"]
    return "\n".join(lines) + "\n"


class StandInRunner:
    """A runner for the supply decks alone: `how` is 'dc fails' (supply_dc_ac's run raises as the real runner does
    on a failed ngspice run), 'dc no figures' (the run ends but prints no figure) or 'paths fail' (supply_dc_ac
    runs, writing its AC table, and the paths' decks fail, as the clock deck did in that CI run)."""

    def __init__(self, setup, say=print, how="dc fails"):
        self.setup, self.say, self.how, self.runs, self.decks = setup, say, how, [], []

    def run(self, name, lines, minutes=10):
        self.decks.append(name)
        assert name.startswith("supply"), f"only the supply decks reach the runner here, not {name}"
        if self.how == "dc fails":
            raise failed_run(name)
        if self.how == "dc no figures":
            return ngspice.Run(name, 0.0, "Circuit: supply\nDoing analysis at TEMP = 27.000000\n")
        if name == "supply_clock":  # 'paths fail': the clock deck's tries at the other shunts fail too
            raise failed_run(name)
        (self.setup.folder / "supply_ac.dat").write_text(
            "frequency s_sup s_in s_ref\n" + "".join(f"{f:.6e} {0.5 * 30 / (1 + f / 1e9):.6e} 30 "
                                                     f"{0.5 / (1 + f / 15e6):.6e}\n"
                                                     for f in np.logspace(6, 10, 41)))
        run = ngspice.Run(name, 0.0, dc_log())
        self.runs.append(run)
        return run

    def run_many(self, group, decks, minutes=10, workers=None):
        self.decks += [name for name, _, _ in decks]
        assert group.startswith("supply"), f"only the supply decks reach the runner here, not {group}"
        raise failed_run(decks[-1][0])


def setup_in(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("* the stand-ins read no netlist\n")
    return ngspice.Setup(header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path, vdd=0.7, corner="tt")


def runner_of(monkeypatch, how):
    made = []

    def make(setup, say=print):
        made.append(StandInRunner(setup, say, how))
        return made[-1]
    monkeypatch.setattr(blocks.ngspice, "Runner", make)
    return made


@pytest.mark.parametrize("how", ["dc fails", "dc no figures", "paths fail"])
def test_a_supply_deck_that_cannot_run_fails_fit_supply_and_the_rows_go_on(monkeypatch, tmp_path, capsys, how):
    p = model.Params.from_json(CASE)
    stand_ins(monkeypatch, p)
    made = runner_of(monkeypatch, how)
    said = []
    params, figures = blocks.block_params(setup_in(tmp_path), say=said.append, supply=True)  # no FitFailed
    assert made and made[0].decks, "the supply decks did not reach the runner"
    if how == "paths fail":
        assert made[0].decks[0] == "supply_dc_ac" and len(made[0].decks) > 1
    # fit_supply recorded as failed, with the runner's reason; every row fit made, printed and held
    assert "fit_supply_ok = 0" in said
    failed = [line for line in said if line.startswith("# fit fit_supply: FAILED: not measured: ")]
    assert len(failed) == 1, said
    assert ("ngspice failed on supply" in failed[0]) if how != "dc no figures" else ("printed no v(d" in failed[0])
    for name in ("fit_levels", "fit_clock_ck_rise", "fit_clock_ckb_rise", "fit_clock_ck_fall", "fit_fe_rise",
                 "fit_fe_fall", "fit_flop_aperture", "fit_noise"):
        assert f"# fit {name}: held" in said, name
    assert "fits_failed = 1" in said
    assert any(line.startswith("# fit_supply did not hold: the budget between two chiplets is not measured")
               for line in said)
    # the Params: no supply sensitivities, every other figure of the set; the model still decides
    assert params.supply_sens == {} and params.decides()
    assert params.rx_threshold_v == pytest.approx(p.rx_threshold_v) and params.clock_jitter_ps_rms > 0
    assert not any(line.startswith("supply_rx_threshold_mv_per_mv") for line in said)
    # bench model's budget: its eye not printed (never a zero), the rest of bench model goes on
    capsys.readouterr()
    assert link.budget_figures(params, {line: {"tx": 6, "rx": 6} for line in range(18)}) is None
    out = capsys.readouterr().out
    printed = [line for line in out.splitlines() if line.startswith("stat_eye_budget_")]
    assert printed == [], printed
    assert "not measured" in out and "stat_eye_budget_width_ui and stat_eye_budget_gauss_width_ui not printed" in out
    assert model.bus_at_codes(params, {line: {"tx": 6, "rx": 4} for line in range(18)}).stat_eye(0, 6, 4)[
        "width_ui"] > 0  # the rows' eye on the same Params


def test_a_failed_row_fit_still_stops_beside_a_failed_supply_deck(monkeypatch, tmp_path):
    p = model.Params.from_json(CASE)
    stand_ins(monkeypatch, p, row_fit_fails=True)
    runner_of(monkeypatch, "dc fails")
    said = []
    with pytest.raises(blocks.FitFailed) as stop:
        blocks.block_params(setup_in(tmp_path), say=said.append, supply=True)
    assert "fit fit_fe_rise: residual 9 ps rms" in str(stop.value) and "fit fit_supply: not measured" in str(stop.value)


def test_supply_sensitivities_raise_as_the_runner_does(monkeypatch, tmp_path):
    # the product's supply path on its own: the runner's RuntimeError comes through (what _block_params catches)
    monkeypatch.setattr(blocks.deck, "includes", lambda setup, with_levels=True, metered=False: '.include "x"')
    setup = setup_in(tmp_path)
    with pytest.raises(RuntimeError, match="ngspice failed on supply_dc_ac.sp"):
        blocks.supply_sensitivities(StandInRunner(setup, how="dc fails"), 0.347, 6, 0.344, 1e-8, 6, {})


def test_a_spine_clock_that_does_not_follow_is_a_stuck_path(monkeypatch, tmp_path):
    # the clock spine's run ends but its root's clock rises too few times (a clock buffer too weak to reach its
    # level): a circuit result, stuck_clock_spine = 1, the Params without spine delays, and the model decides nothing
    # (so that the model's rows fail on it), not a bench that stops
    p = model.Params.from_json(CASE)
    stand_ins(monkeypatch, p)

    def stuck(runner):
        raise blocks.SpineStuck("spine: ck at column 0: the reference rises 0 times in the window, under 5")
    monkeypatch.setattr(blocks, "spine_delays", stuck)
    runner_of(monkeypatch, "dc fails")
    said = []
    params, _ = blocks.block_params(setup_in(tmp_path), say=said.append, supply=True)
    assert "stuck_clock_spine = 1" in said and any("stuck clock_spine: spine: ck at column 0" in s for s in said)
    assert "clock_spine" in params.stuck_paths and not params.decides()
    assert params.spine_ck_ps == [] and params.spine_ckb_ps == []


def test_a_spine_run_that_fails_still_stops(monkeypatch, tmp_path):
    # the deck itself failing (ngspice's error, a RuntimeError that is not SpineStuck) is no circuit result
    p = model.Params.from_json(CASE)
    stand_ins(monkeypatch, p)

    def fails(runner):
        raise failed_run("spine")
    monkeypatch.setattr(blocks, "spine_delays", fails)
    runner_of(monkeypatch, "dc fails")
    with pytest.raises(RuntimeError, match="ngspice failed on spine"):
        blocks.block_params(setup_in(tmp_path), say=[].append, supply=True)
