"""The two chiplets' DC supply set points in the model (model.at_chiplet_supplies) and how bench model and lane read
them from the corner's header (halswing/lane.py, chiplet_offsets_mv): known answers, both signs, garbled inputs."""
import dataclasses
import math
from pathlib import Path

import pytest

from halswing import lane, model

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "params_tt.json"

# Typed in, not a simulation: round unequal figures, so that a swapped key, sign or factor shows.
SENS = {"rx_threshold_mv_per_mv": 0.4, "rx_clock_threshold_mv_per_mv": 0.3, "tx_vmid_mv_per_mv": 0.5,
        "tx_level_mv_per_mv": 0.6, "data_rise_ps_per_mv": -0.1, "data_fall_ps_per_mv": -0.2,
        "ck_rise_ps_per_mv": -0.05, "ckb_rise_ps_per_mv": -0.15, "data_rise_delay_ps": 50.0,
        "data_fall_delay_ps": 52.0, "ck_rise_delay_ps": 49.0, "ckb_rise_delay_ps": 53.0,
        "ref_tau_ns": 4.0, "rx_ref_follow": 0.2,
        "rx_threshold_ac_hz": [1e6, 1e9], "rx_threshold_ac_mv_per_mv": [0.4, 0.2]}


def params(**over):
    p = model.Params.from_json(CASE)
    return dataclasses.replace(p, supply_sens=dict(SENS), **over).check()


def moves(p, q):
    """(mV of level, clock level, vmid, data threshold, clock threshold; ps of the six delays) from p to q, each
    checked to be one shift over all 13 codes."""
    out = {}
    for name in ("tx_level_v", "tx_clock_level_v", "rx_threshold_v", "rx_clock_threshold_v"):
        d = [1e3 * (b - a) for a, b in zip(getattr(p, name), getattr(q, name))]
        assert max(d) - min(d) < 1e-9, name
        out[name] = d[0]
    out["vmid_v"] = 1e3 * (q.vmid_v - p.vmid_v)
    for name in ("fe_delay_rise_ps", "fe_delay_fall_ps", "fe_fixed_rise_ps", "fe_fixed_fall_ps", "clk_delay_rise_ps",
                 "clk_delay_fall_ps", "clk_fixed_rise_ps", "clk_fixed_fall_ps", "clk_fixed_ckfall_ps"):
        out[name] = getattr(q, name) - getattr(p, name)
    return out


def test_known_shifts_with_the_transmitter_high_and_the_receiver_low():
    p = params()
    m = moves(p, model.at_chiplet_supplies(p, 35.0, -35.0))
    want = {"tx_level_v": 0.6 * 35, "tx_clock_level_v": 0.6 * 35, "vmid_v": 0.5 * 35,
            "rx_threshold_v": 0.4 * -35 + 0.2 * 0.5 * 35,         # -14 + 3.5: own supply, then the reference
            "rx_clock_threshold_v": 0.3 * -35 + 0.2 * 0.5 * 35,   # -10.5 + 3.5
            "fe_delay_rise_ps": 3.5, "fe_delay_fall_ps": 7.0, "clk_delay_rise_ps": 1.75, "clk_delay_fall_ps": 5.25}
    for name, value in want.items():
        assert m[name] == pytest.approx(value, abs=1e-9), name
    # the case's front ends take constant delays (no charges): their fixed parts stay 0 and unused
    assert p.fe_charge_rise_v_ps == 0 and not p.clock_front_end()
    assert m["fe_fixed_rise_ps"] == m["clk_fixed_rise_ps"] == m["clk_fixed_ckfall_ps"] == 0


def test_the_reverse_ends_reverse_every_shift_and_each_chiplet_moves_its_own():
    p = params()
    hi_lo, lo_hi = (moves(p, model.at_chiplet_supplies(p, a, b)) for a, b in ((35.0, -35.0), (-35.0, 35.0)))
    for name in hi_lo:
        assert lo_hi[name] == pytest.approx(-hi_lo[name], abs=1e-9), name
    tx_only = moves(p, model.at_chiplet_supplies(p, 20.0, 0.0))
    assert tx_only["tx_level_v"] == pytest.approx(12.0) and tx_only["vmid_v"] == pytest.approx(10.0)
    assert tx_only["rx_threshold_v"] == pytest.approx(2.0) == tx_only["rx_clock_threshold_v"]  # the reference alone
    assert tx_only["fe_delay_rise_ps"] == tx_only["clk_delay_fall_ps"] == 0  # the receiver's paths stay
    rx_only = moves(p, model.at_chiplet_supplies(p, 0.0, 20.0))
    assert rx_only["tx_level_v"] == rx_only["vmid_v"] == 0
    assert rx_only["rx_threshold_v"] == pytest.approx(8.0) and rx_only["rx_clock_threshold_v"] == pytest.approx(6.0)
    assert rx_only["fe_delay_rise_ps"] == pytest.approx(-2.0) and rx_only["clk_delay_rise_ps"] == pytest.approx(-1.0)


def test_the_fixed_parts_move_where_the_front_ends_take_them():
    p = params(fe_charge_rise_v_ps=0.4, fe_charge_fall_v_ps=0.4, fe_fixed_rise_ps=30.0, fe_fixed_fall_ps=31.0,
               clk_charge_rise_v_ps=0.4, clk_charge_fall_v_ps=0.4, clk_charge_ckfall_v_ps=0.4, clk_fixed_rise_ps=32.0,
               clk_fixed_fall_ps=33.0, clk_fixed_ckfall_ps=34.0)
    m = moves(p, model.at_chiplet_supplies(p, 0.0, -35.0))
    assert m["fe_fixed_rise_ps"] == pytest.approx(3.5) and m["fe_fixed_fall_ps"] == pytest.approx(7.0)
    assert m["clk_fixed_rise_ps"] == pytest.approx(1.75) and m["clk_fixed_fall_ps"] == pytest.approx(5.25)
    assert m["clk_fixed_ckfall_ps"] == pytest.approx(5.25)  # ck falling with ckb rising


def test_the_training_sees_the_offset_the_model_now_carries():
    # The receiver's code in reference mode is where its threshold passes vmid (the case's thresholds run 318 to
    # 377 mV over the codes, vmid 350 mV): with the transmitter high (vmid up) and the receiver low (its threshold
    # down) the first code that reads 0 is higher, and the reverse lower. At +-35 mV (vmid and threshold 31 mV apart
    # with these figures) the high end leaves no code reading 0: the code range does not reach that offset.
    p = params()
    codes = {d: model.Bus(model.at_chiplet_supplies(p, *d)).expected(0)["rx_code"]
             for d in ((0.0, 0.0), (10.0, -10.0), (-10.0, 10.0), (35.0, -35.0), (-35.0, 35.0))}
    assert codes == {(0.0, 0.0): 6, (10.0, -10.0): 9, (-10.0, 10.0): 5, (35.0, -35.0): None, (-35.0, 35.0): 1}


def test_no_offset_keeps_the_params_and_bad_inputs_fail():
    p = model.Params.from_json(CASE)  # typed in, no supply sensitivities
    assert model.at_chiplet_supplies(p, 0.0, 0.0) is p and model.at_chiplet_supplies(p, 0, 0) is p
    with pytest.raises(ValueError):
        model.at_chiplet_supplies(p, 35.0, 0.0)  # no sensitivities: a shift can't be made
    q = params()
    for bad in ((math.nan, 0.0), (0.0, math.inf), ("35", 0.0), (True, 0.0), (None, 0.0)):
        with pytest.raises(ValueError):
            model.at_chiplet_supplies(q, *bad)
    partial = dataclasses.replace(q, supply_sens={k: v for k, v in SENS.items() if k != "rx_ref_follow"})
    with pytest.raises(ValueError):
        model.at_chiplet_supplies(partial, 35.0, -35.0)
    r = model.at_chiplet_supplies(q, 35.0, -35.0)
    assert "+35 mV (transmitter), -35 mV (receiver)" in r.note and r.supply_sens == q.supply_sens


HEADER = "* tt\n.param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n"


def test_the_bench_reads_each_chiplets_supply_from_the_header():
    assert lane.chiplet_offsets_mv(HEADER, 0.7) == (0.0, 0.0)
    assert lane.chiplet_offsets_mv(HEADER + ".param vdd_rx=0.665\n.param vdd_tx=0.735\n", 0.7) == (35.0, -35.0)
    assert lane.chiplet_offsets_mv(HEADER + ".param vdd_tx=0.665 vdd_rx=0.735\n", 0.7) == (-35.0, 35.0)
    assert lane.chiplet_offsets_mv(HEADER + ".param vdd_tx=0.735\n", 0.7) == (35.0, 0.0)
    for bad in (".param vdd_tx=\n", ".param vdd_tx=high\n", ".param vdd_tx=-0.7\n", ".param vdd_rx={vdd}\n",
                ".param vdd_tx=0.735\n.param vdd_tx=0.7\n"):
        with pytest.raises(ValueError):
            lane.chiplet_offsets_mv(HEADER + bad, 0.7)
