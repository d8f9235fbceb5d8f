"""Each chiplet's supply network in the lane (benches/lib/supply.sp, halswing/lane.py): the decoupling's figures
against the kit (its LEF's cell size, an ngspice AC run of its cell) and the floorplan, the network's text against
the floorplan's numbers, each chiplet's level from the run's parameters, the chiplet of each metered block, the
slice's energy at its four port meters, the ripple's sine and the bench edges' jitter, the on-die supplies'
figures and the least sampling margin."""
import importlib.util
import os
import re
from pathlib import Path

import numpy as np
import pytest

from halswing import deck, floorplan as fp, lane, measure
from halswing.measure import UI
from halswing.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("decap", ROOT / "scripts" / "decap.py")
decap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decap)


# ---------------------------------------------------------------------------------------------------- decoupling

def test_decap_cell_size_is_the_lefs():
    flow = Path(os.environ.get("FLOW_HOME", ""))
    lef = flow / decap.LEF
    if not lef.is_file():
        pytest.fail(f"the kit's LEF is missing: {lef}")
    assert decap.lef_size(lef.read_text(), fp.DECAP_CELL) == fp.DECAP_CELL_UM
    assert decap.lef_size(lef.read_text(), "DECAPx1_ASAP7_75t_R") == (0.216, 0.27)


def test_lef_size_missing_or_garbled():
    text = "MACRO A_ASAP7\n  CLASS CORE ;\n  SIZE 1.0 BY 0.27 ;\nEND A_ASAP7\nMACRO B\n  CLASS CORE ;\nEND B\n"
    assert decap.lef_size(text, "A_ASAP7") == (1.0, 0.27)
    with pytest.raises(ValueError):
        decap.lef_size(text, "B")
    with pytest.raises(ValueError):
        decap.lef_size(text, "C")


def test_decap_density_is_the_cells_capacitance_over_its_area():
    w, h = fp.DECAP_CELL_UM
    assert fp.DECAP_FF_PER_UM2 == pytest.approx(fp.DECAP_CELL_FF / (w * h), rel=1e-4)
    assert fp.DECAP_FF_PER_UM2 == pytest.approx(12.333, abs=1e-3)


def test_decap_area_arithmetic():
    # the bump field: 72 x 180 um less 18 keep-outs of 15 x 15 um; the strip: 9 x 180 um
    assert fp.DECAP_AREA_UM2["bump field"] == 72 * 180 - 18 * 15 * 15
    assert fp.DECAP_AREA_UM2["strip"] == 9 * 180
    assert sum(fp.DECAP_SPLIT.values()) == pytest.approx(1.0)
    cells = lane.decap_cells("vddd")
    assert cells == int(10530 * 0.9 * 0.5 // 0.32076) == 14772
    assert lane.decap_pf("vddd") == pytest.approx(14772 * 3.956e-3, abs=1e-3)
    assert lane.decap_esr_ohm("vddc") == pytest.approx(258.6 / 14772, rel=1e-3)


def test_decap_cell_figures_are_the_kits(tmp_path):
    c_ff, esr, leak = decap.cell_ac(fp.DECAP_CELL, tmp_path)
    assert c_ff == pytest.approx(fp.DECAP_CELL_FF, rel=0.005)
    assert esr == pytest.approx(fp.DECAP_CELL_ESR_OHM, rel=0.01)
    assert 0 < leak < 1000


def supply_text():
    return lane.SUPPLY_FILE.read_text()


def element(text, name):
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)
    if not m:
        raise AssertionError(f"supply.sp has no element {name}")
    return m.group(1)


def test_supply_network_holds_the_floorplans_figures():
    text = supply_text()
    n = fp.SUPPLY_BUMPS
    assert element(text, "rpd") == f"{{{fp.PACKAGE_OHM:g}*share_d}}" and element(text, "rpc") == f"{fp.PACKAGE_OHM:g}"
    assert element(text, "lpd") == f"{{{fp.PACKAGE_PH:g}p*share_d}}" and element(text, "lps") == f"{fp.PACKAGE_PH:g}p"
    assert float(element(text, "rbd").strip("{}").split("*")[0]) == pytest.approx(fp.BUMP_OHM / n["vddd"])
    assert float(element(text, "rbc")) == pytest.approx(fp.BUMP_OHM / n["vddc"])
    assert float(element(text, "rbs")) == pytest.approx(fp.BUMP_OHM / n["vss"])
    assert float(element(text, "lbd").strip("{}").split("p")[0]) == pytest.approx(fp.BUMP_PH / n["vddd"])
    assert float(element(text, "lbc").rstrip("p")) == pytest.approx(fp.BUMP_PH / n["vddc"])
    assert float(element(text, "lbs").rstrip("p")) == pytest.approx(fp.BUMP_PH / n["vss"])
    assert element(text, "cdd") == f"{{{lane.decap_pf('vddd'):g}p*cap_scale/share_d}}"
    assert element(text, "cdc") == f"{{{lane.decap_pf('vddc'):g}p*cap_scale}}"
    assert element(text, "resd") == f"{{{lane.decap_esr_ohm('vddd'):g}*share_d}}"
    assert element(text, "resc") == f"{lane.decap_esr_ohm('vddc'):g}"


# ---------------------------------------------------------------------------------------------------- levels

def setup_at(tmp_path, vdd=0.7, header=".param vdd=0.7\n.param cap_scale=1.0\n"):
    (tmp_path / "header.spice").write_text(header)
    return ngspice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, vdd, "tt")


def test_chiplet_levels_default_and_set(tmp_path):
    head = ".param vdd=0.665\n.param cap_scale=1.0\n"
    assert lane.chiplet_levels(setup_at(tmp_path, 0.665, head)) == (0.665, 0.665)
    assert lane.chiplet_levels(setup_at(tmp_path, 0.665, head + ".param vdd_tx=0.735\n.param vdd_rx=0.665\n")) == (0.735, 0.665)
    assert lane.chiplet_levels(setup_at(tmp_path, 0.665, head + ".param vdd_rx=0.735\n")) == (0.665, 0.735)


@pytest.mark.parametrize("value", ["", "0.7V", "-0.7", "seven", "7", "0.1"])
def test_chiplet_levels_garbled_fail(tmp_path, value):
    with pytest.raises(ValueError):
        lane.chiplet_levels(setup_at(tmp_path, header=f".param vdd=0.7\n.param vdd_tx={value}\n"))


def test_rx_setup_rewrites_vdd_alone(tmp_path):
    s = setup_at(tmp_path, 0.7, "* tt\n.param vdd=0.7\n.param res_scale=1.0\n")
    assert lane.rx_setup(s, 0.7) is s
    r = lane.rx_setup(s, 0.665)
    assert r.vdd == 0.665 and r.header.read_text() == "* tt\n.param vdd=0.665\n.param res_scale=1.0\n"
    with pytest.raises(ValueError):
        lane.rx_setup(setup_at(tmp_path, 0.7, ".param res_scale=1.0\n"), 0.665)


# ---------------------------------------------------------------------------------------------------- chiplets

def test_slice_chiplets_known_answer():
    c = lane.slice_chiplets()
    assert {k: c[k] for k in ("xtx", "xtxc", "xtaps", "xrx", "xrxc", "xrv", "xspine")} == \
        {"xtx": "t", "xtxc": "t", "xtaps": "t", "xrx": "r", "xrxc": "r", "xrv": "r", "xspine": "r"}
    assert lane.meter_chiplet("xdut.xtx.xdrv.vpxpulse", c) == "t"
    assert lane.meter_chiplet("xdut.xrxc.vpxamp", c) == "r"
    assert lane.meter_chiplet("xdut.vpxspine", c) == "r"  # a block of the slice itself
    with pytest.raises(ValueError):
        lane.meter_chiplet("xtx.xdrv.vpxpulse", c)
    with pytest.raises(KeyError):
        lane.meter_chiplet("xdut.xnone.vpxa", c)


def test_slice_chiplets_garbled_fails():
    text = ".subckt halswing_slice a vddd_t vss_t\nxa a n1 n2 cell\n.ends\n"
    with pytest.raises(ValueError):
        lane.slice_chiplets(text)
    with pytest.raises(ValueError):
        lane.slice_chiplets("* nothing\n")


# ---------------------------------------------------------------------------------------------------- energy

def port_record(t, currents):
    data = {"time": t}
    for port, (meter, _, _) in lane.PORT_METERS.items():
        data[f"i({meter})"] = np.full_like(t, currents[port])
    return data


def test_slice_supply_energy_known_answer():
    t = np.linspace(0, 10e-9, 101)
    data = port_record(t, {"vddd_t": 1e-3, "vddd_r": 2e-3, "vddc_t": 3e-3, "vddc_r": 4e-3})
    d, c = lane.slice_supply_energy(t, data, {"t": 0.7, "r": 0.6}, 2e-9, 7e-9)
    # 5 ns: data 1 mA x 0.7 V + 2 mA x 0.6 V = 1.9 mW -> 9.5 pJ; clock 3 x 0.7 + 4 x 0.6 = 4.5 mW -> 22.5 pJ
    assert d == pytest.approx(9.5, rel=1e-9) and c == pytest.approx(22.5, rel=1e-9)
    # swapping the levels moves each side's energy the other way (the chiplets are not mixed up)
    d2, c2 = lane.slice_supply_energy(t, data, {"t": 0.6, "r": 0.7}, 2e-9, 7e-9)
    assert d2 == pytest.approx(5 * (0.6 + 1.4), rel=1e-9) and c2 == pytest.approx(5 * (1.8 + 2.8), rel=1e-9)
    # the ideal-source form: -i of vvddd, vvddc at the transmit level
    ideal = {"time": t, "i(vvddd)": -np.full_like(t, 1e-3), "i(vvddc)": -np.full_like(t, 2e-3)}
    assert lane.slice_supply_energy(t, ideal, {"t": 0.7, "r": 0.6}, 0, 10e-9) == pytest.approx((7.0, 14.0))


def test_slice_supply_energy_missing_or_wrong_sign_fails():
    t = np.linspace(0, 10e-9, 101)
    data = port_record(t, {"vddd_t": 1e-3, "vddd_r": 2e-3, "vddc_t": 3e-3, "vddc_r": 4e-3})
    part = dict(data)
    del part["i(vmdc_r)"]
    with pytest.raises(ValueError):
        lane.slice_supply_energy(t, part, {"t": 0.7, "r": 0.7}, 0, 5e-9)
    with pytest.raises(ValueError):
        lane.slice_supply_energy(t, {"time": t}, {"t": 0.7, "r": 0.7}, 0, 5e-9)
    neg = port_record(t, {"vddd_t": -1e-3, "vddd_r": -2e-3, "vddc_t": 3e-3, "vddc_r": 4e-3})
    with pytest.raises(ValueError):
        lane.slice_supply_energy(t, neg, {"t": 0.7, "r": 0.7}, 0, 5e-9)


# ---------------------------------------------------------------------------------------------------- ripple, jitter

def test_ripple_source_is_the_wave_and_the_chiplets_opposite():
    f, peak, t_low = 1e7, 0.014, 5.125e-9
    t = np.linspace(0, 60e-9, 601)
    for sign in (+1, -1):
        line = lane.ripple_source("vr", "a", "b", f, peak, t_low, sign)
        m = re.fullmatch(r"vr a b sin\(0 (\S+) (\S+) 0 0 (\S+)\)", line)
        assert m, line
        va, fr, ph = (float(x) for x in m.groups())
        ngspice_sin = va * np.sin(2 * np.pi * fr * t + np.radians(ph))
        assert np.allclose(ngspice_sin, sign * lane.ripple_wave(t, f, peak, t_low), atol=1e-9)
    assert lane.ripple_wave(t_low, f, peak, t_low) == pytest.approx(-peak)
    assert lane.ripple_wave(t_low + 50e-9, f, peak, t_low) == pytest.approx(+peak)


def test_ripple_refuses_bad_values():
    for kw in (dict(f_hz=0.0), dict(f_hz=float("nan")), dict(f_hz=1e7, peak_v=-0.01), dict(f_hz=1e7, jitter_s=True)):
        with pytest.raises(ValueError):
            lane.Ripple(**kw)


def test_edges_move_each_edge_as_a_whole_from_a_fixed_seed():
    times, values = deck.nrz_breakpoints(np.array([0, 1, 1, 0, 1, 0]), 1e-9, UI, 0.7)
    a = lane.Edges(0.5e-12, 7).move(times)
    b = lane.Edges(0.5e-12, 7).move(times)
    assert a == b  # the same seed, the same draws
    d = np.array(a) - np.array(times)
    assert d[0] == 0 and np.allclose(d[1::2], d[2::2])  # both ends of an edge move together
    assert 0 < np.abs(d[1::2]).max() < 5 * 0.5e-12
    assert lane.Edges(0.0, 7).move(times) == list(times)
    draws = lane.Edges(0.5e-12, 3)
    draws.move(np.concatenate([[0.0], np.repeat(np.arange(1, 4001) * 1e-10, 2) + np.tile([-1e-12, 1e-12], 4000)]))
    assert np.std(draws.draws) == pytest.approx(0.5e-12, rel=0.05)


def test_edges_refuse_garbled_breakpoints():
    with pytest.raises(ValueError):
        lane.Edges(0.5e-12, 1).move([0.0, 1e-9])  # not pairs
    with pytest.raises(ValueError):
        lane.Edges(0.5e-12, 1).move([1e-12, 1e-9, 1.01e-9])  # not from 0
    raised = 0
    for seed in range(20):  # two edges 1 fs apart under 1 ps rms: about half the draws put them out of order
        try:
            out = lane.Edges(1e-12, seed).move([0.0, 1e-9, 1.000001e-9, 1.000002e-9, 1.000003e-9])
        except ValueError:
            raised += 1
        else:
            assert np.all(np.diff(out) > 0)
    assert 3 <= raised <= 17
    with pytest.raises(ValueError):
        lane.Edges(float("nan"), 1)


# ---------------------------------------------------------------------------------------------------- on-die figures

def test_sine_amplitude_known_answer():
    t = np.linspace(0, 50e-9, 5001)
    v = 0.7 + 0.012 * np.sin(2 * np.pi * 1e7 * t + 0.3) + 0.002 * np.sin(2 * np.pi * 4e9 * t)
    assert sine_amp(t, v) == pytest.approx(0.012, rel=0.02)
    assert sine_amp(t, 0.7 + 0.024 * np.cos(2 * np.pi * 1e7 * t)) == pytest.approx(0.024, rel=0.01)
    with pytest.raises(ValueError):
        lane.sine_amplitude(t, v, 1e7, 0, 5e-9)  # a twentieth of a period
    with pytest.raises(ValueError):
        lane.sine_amplitude(t, v, 1e7, 0, 60e-9)  # beyond the record
    with pytest.raises(ValueError):
        lane.sine_amplitude(t, v[:-5], 1e7, 0, 40e-9)


def sine_amp(t, v):
    return lane.sine_amplitude(t, v, 1e7, 2e-9, 48e-9)


def rail_record(t, levels):
    data = {"time": t}
    for rail, (node, ground, _) in lane.SUPPLY_RAILS.items():
        data[f"v({node})"] = levels[rail](t)
        data[f"v({ground})"] = np.zeros_like(t)
    return data


def test_supply_figures_known_answer():
    t = np.linspace(0, 60e-9, 6001)
    t0, t1 = 5e-9, 5e-9 + 383 * UI
    ramp = lambda t: 0.69 + 0.01 * (t - t0) / (t1 - t0)  # 690 mV at the first bit to 700 at the last
    levels = {"tx_data": lambda t: np.full_like(t, 0.6995), "tx_clock": ramp,
              "rx_data": lambda t: np.full_like(t, 0.699), "rx_clock": lambda t: 0.7 + 0.002 * np.cos(2 * np.pi * 1e7 * (t - t0))}
    data = rail_record(t, levels)
    out = lane.supply_figures([(t, data, t0, t1)], {"t": 0.7, "r": 0.7}, 1e7)
    assert out["lane_supply_tx_data_drop_mv"] == pytest.approx(0.5, abs=1e-6)
    assert out["lane_supply_rx_data_drop_mv"] == pytest.approx(1.0, abs=1e-6)
    w = 64 * UI / (t1 - t0) * 10  # the ramp over 64 of 383 bits, mV
    assert out["lane_supply_tx_clock_first_mv"] == pytest.approx(690 + w / 2, abs=1e-3)
    assert out["lane_supply_tx_clock_last_mv"] == pytest.approx(700 - w / 2, abs=1e-3)
    assert out["lane_supply_settle_mv"] == pytest.approx(10 - w, abs=1e-3)
    assert out["lane_supply_rx_clock_sine_mv"] == pytest.approx(2.0, rel=0.01)
    assert out["lane_supply_tx_data_sine_mv"] == pytest.approx(0.0, abs=1e-6)
    assert out["lane_supply_rx_clock_max_mv"] == pytest.approx(702, abs=0.01)
    assert out["lane_supply_rx_clock_min_mv"] == pytest.approx(700 + 2 * np.cos(2 * np.pi * 1e7 * (t1 - t0)), abs=0.01)
    # in the other order (the settle is the largest of the rails' moves, whichever rail and sign)
    levels["tx_clock"], levels["rx_data"] = (lambda t: np.full_like(t, 0.7)), (lambda t: 1.39 - ramp(t))
    out = lane.supply_figures([(t, rail_record(t, levels), t0, t1)], {"t": 0.7, "r": 0.7})
    assert out["lane_supply_settle_mv"] == pytest.approx(10 - w, abs=1e-3)
    assert "lane_supply_rx_clock_sine_mv" not in out


def test_supply_figures_missing_node_fails():
    t = np.linspace(0, 60e-9, 601)
    data = rail_record(t, {r: (lambda t: np.full_like(t, 0.7)) for r in lane.SUPPLY_RAILS})
    del data["v(rss)"]
    with pytest.raises(ValueError):
        lane.supply_figures([(t, data, 5e-9, 40e-9)], {"t": 0.7, "r": 0.7})


# ---------------------------------------------------------------------------------------------------- least margin

def margins(a, b, c, d):
    return {"ck_flop_after_ps": a, "ck_flop_before_ps": b, "ckb_flop_after_ps": c, "ckb_flop_before_ps": d}


def test_least_margin_picks_the_least_in_both_orders():
    assert lane.least_margin(margins(48.9, 58.7, 55.3, 52.9)) == (48.9, 1)
    assert lane.least_margin(margins(58.7, 48.9, 55.3, 52.9)) == (48.9, 2)
    assert lane.least_margin(margins(58.7, 55.3, 48.9, 52.9)) == (48.9, 3)
    assert lane.least_margin(margins(58.7, 55.3, 52.9, 48.9)) == (48.9, 4)
    assert lane.least_margin(margins(-3.0, 10.0, 10.0, 10.0)) == (-3.0, 1)
    assert lane.least_margin(margins(10.0, 10.0, 10.0, 10.0)) == (10.0, 1)  # of equals, the first


def test_least_margin_missing_or_garbled_fails():
    m = margins(48.9, 58.7, 55.3, 52.9)
    del m["ckb_flop_before_ps"]
    with pytest.raises(ValueError):
        lane.least_margin(m)
    for bad in (float("nan"), None, "48.9", True):
        with pytest.raises(ValueError):
            lane.least_margin(margins(48.9, bad, 55.3, 52.9))
