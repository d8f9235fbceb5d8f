"""The forwarded reference's measurements (halswing/blocks.py: first_order_tau, ref_follow) and its deck lines
(halswing/deck.py: vref_source, vref_lines), on signals with known answers, and the levels' reference wiring."""
import math
from pathlib import Path

import numpy as np
import pytest

from halswing import blocks, deck

ROOT = Path(__file__).resolve().parent.parent


def _lowpass(tau, f, gain=0.5):
    return gain / np.sqrt(1 + (2 * math.pi * f * tau) ** 2)


def test_first_order_tau_reads_a_known_low_pass():
    f = np.logspace(6, 10, 41)  # 10 points a decade, as the supply deck's AC sweep
    for tau in (10e-9, 3e-9):   # two, so that a factor of 2 or more shows
        assert blocks.first_order_tau(f, _lowpass(tau, f)) == pytest.approx(tau, rel=0.03)
    # the gain at DC does not matter, only the corner
    assert blocks.first_order_tau(f, _lowpass(10e-9, f, gain=3.0)) == pytest.approx(10e-9, rel=0.03)


def test_first_order_tau_refuses_a_curve_that_never_falls_or_does_not_start_flat_or_is_garbled():
    f = np.logspace(6, 10, 41)
    with pytest.raises(ValueError):
        blocks.first_order_tau(f, np.full_like(f, 0.5))                 # never falls to 1/sqrt(2)
    with pytest.raises(ValueError):
        blocks.first_order_tau(f, _lowpass(1e-6, f))                    # already falling at the first points
    bad = _lowpass(10e-9, f)
    bad[5] = math.nan
    with pytest.raises(ValueError):
        blocks.first_order_tau(f, bad)
    with pytest.raises(ValueError):
        blocks.first_order_tau(f[:2], _lowpass(10e-9, f[:2]))           # too few points
    with pytest.raises(ValueError):
        blocks.first_order_tau(f, -_lowpass(10e-9, f))                  # not a magnitude


def test_ref_follow_is_the_threshold_over_the_reference_with_its_sign():
    assert blocks.ref_follow({"m": 0.340, "p": 0.360}, {"m": 0.340, "p": 0.360}) == pytest.approx(1.0)
    assert blocks.ref_follow({"m": 0.345, "p": 0.355}, {"m": 0.340, "p": 0.360}) == pytest.approx(0.5)
    # swapped copies read a falling threshold: the sign shows
    assert blocks.ref_follow({"m": 0.360, "p": 0.340}, {"m": 0.340, "p": 0.360}) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        blocks.ref_follow({"m": 0.34}, {"m": 0.34, "p": 0.36})          # a missing figure
    with pytest.raises(ValueError):
        blocks.ref_follow({"m": 0.34, "p": math.nan}, {"m": 0.34, "p": 0.36})
    with pytest.raises(ValueError):
        blocks.ref_follow({"m": 0.34, "p": 0.36}, {"m": 0.35, "p": 0.35})  # references not apart


def test_supply_check_holds_the_reference_figures():
    sens = {k: 0.0 for k in ("rx_threshold_mv_per_mv", "rx_clock_threshold_mv_per_mv")}
    sens.update(tx_vmid_mv_per_mv=0.5, tx_level_mv_per_mv=0.64, rx_ref_follow=1.0, ref_tau_ns=11.0,
                rx_threshold_ac_mv_per_mv=[0.01, 0.02])
    for edge in blocks.SUPPLY_PATH_EDGES:
        sens[f"{edge}_ps_per_mv"] = 0.1
    figures = {"paths": {f"edges_{e}": 5 for e in blocks.SUPPLY_PATH_EDGES},
               "level": {"settle_v": {"m": 0.0, "p": 0.0}}}
    name, fig, bad = blocks.supply_check(sens, figures)
    assert name == "fit_supply" and not bad and fig["rx_ref_follow"] == 1.0
    assert not blocks.supply_check(dict(sens, rx_ref_follow=0.0), figures)[2]   # the leaf as it is: no part of vref
    for key, value in (("rx_ref_follow", -1.0), ("rx_ref_follow", 2.0), ("rx_ref_follow", math.nan),
                       ("ref_tau_ns", 0.1), ("ref_tau_ns", math.nan)):
        _, _, bad = blocks.supply_check(dict(sens, **{key: value}), figures)
        assert any(key in b for b in bad), (key, value)


def test_vref_lines_start_every_reference_node_and_keep_the_transmit_supply():
    lines = deck.vref_lines("vrefx", "vtx", "xv", ic=0.35)
    assert lines[0] == "xv vrefx vtx 0 bench_vref"
    ic = lines[1].split()
    assert ic[0] == ".ic"
    nodes = {w.split("=")[0] for w in ic[1:]}
    assert nodes == {"v(vrefx)", "v(xv.tm)", "v(xv.rm)", "v(xv.xl.n1)", "v(xv.xl.n2)", "v(xv.xl.n3)"}
    assert all(w.endswith("=0.35000") for w in ic[1:])
    assert deck.vref_lines() == ["xvref vref vtx 0 bench_vref"]          # no .ic unless asked


def test_bench_vref_and_refline_nodes_exist_as_the_ic_lines_name_them():
    text = (ROOT / "benches" / "lib" / "refline.sp").read_text()
    assert ".subckt hs_refline a b vss" in text and ".subckt bench_vref vref vtx vss" in text
    for node in ("n1", "n2", "n3"):
        assert f" {node} " in text or f" {node}\n" in text
    assert "xl tm rm vss hs_refline" in text and "xrv rm vref vss rx_vref" in text


def test_every_receiver_of_the_slice_decides_against_the_one_reference():
    slice_ = (ROOT / "spice" / "halswing_slice.sp").read_text()
    assert "xrv rxrpad vref vss_r rx_vref" in slice_
    rx = [l for l in slice_.splitlines() if l.startswith(("xrx ", "xrxc "))]
    assert len(rx) == 2 and all(" iref vref " in l for l in rx)
    for level, inst in (("rx_slice", "xamp"), ("rx_clock", "xamp")):
        text = (ROOT / "spice" / f"{level}.sp").read_text()
        amp = [l for l in text.splitlines() if l.startswith(inst + " ")][0].split()
        assert amp[-1] == "rx_amp" and amp[-5:-1] == ["ib", "vref", "vdd", "vss"]


# ------------------------------------------------------------------------------------------------------------------
# benches/link.py's reference_figures on typed-in sensitivities (not a simulation: round figures chosen for their
# known answers) over the typed-in params of tests/cases/params_tt.json

import dataclasses  # noqa: E402
import sys  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import link  # noqa: E402  (benches/link.py)
from halswing import model  # noqa: E402

SENS = {"rx_threshold_mv_per_mv": 0.02, "rx_clock_threshold_mv_per_mv": 0.04, "tx_vmid_mv_per_mv": 0.5,
        "tx_level_mv_per_mv": 0.64, "data_rise_ps_per_mv": 0.1, "data_fall_ps_per_mv": 0.1, "ck_rise_ps_per_mv": 0.2,
        "ckb_rise_ps_per_mv": -0.3, "data_rise_delay_ps": 60.0, "data_fall_delay_ps": 60.0, "ck_rise_delay_ps": 60.0,
        "ckb_rise_delay_ps": 60.0, "rx_ref_follow": 1.0, "ref_tau_ns": 11.0,
        "rx_threshold_ac_hz": [1e6, 1e10], "rx_threshold_ac_mv_per_mv": [0.05, 0.05]}


def _printed(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


def _params(sens):
    p = model.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    return dataclasses.replace(p, supply_sens=dict(sens))


def _codes():
    return {line: {"tx": 6, "rx": 6} for line in range(18)}


def test_reference_figures_known_answers(capsys):
    p = _params(SENS)
    link.reference_figures(p, _codes())
    got = _printed(capsys)
    assert got["ref_rx_threshold_dc_mv_per_mv"] == pytest.approx(0.02)
    assert got["ref_rx_threshold_band_rms_mv_per_mv"] == pytest.approx(0.05)   # a flat curve is its own rms
    assert got["ref_tx_line_less_threshold_mv_per_mv"] == pytest.approx(0.64 - 0.5)
    bus = model.bus_at_codes(p, _codes())
    rx, tx = [], []
    for group, line in ((0, 16), (1, 17)):
        ph = bus.clock_phases(group, bus.state[line].t_last_ns)
        up, down = ph["slope_up"] * 1e3, ph["slope_down"] * 1e3
        rx += [0.2 + 0.04 / up, -0.3 + 0.04 / down]
        tx += [0.14 / up, 0.14 / down]
    assert got["ref_clock_crossing_rx_ps_per_mv"] == pytest.approx(max(rx, key=abs), rel=1e-4)
    assert got["ref_clock_crossing_tx_ps_per_mv"] == pytest.approx(max(tx, key=abs), rel=1e-4)


def test_reference_figures_pick_the_worse_edge_in_both_orders(capsys):
    for ck, ckb in ((0.2, -0.9), (-0.9, 0.2)):
        link.reference_figures(_params(dict(SENS, ck_rise_ps_per_mv=ck, ckb_rise_ps_per_mv=ckb)), _codes())
        got = _printed(capsys)
        assert abs(got["ref_clock_crossing_rx_ps_per_mv"]) > 0.8   # the -0.9 ps/mV edge, whichever phase carries it


def test_reference_figures_without_sensitivities_print_no_figure(capsys):
    link.reference_figures(_params({}), _codes())
    assert not _printed(capsys)
    with pytest.raises(KeyError):   # a garbled set (a key missing) fails, never prints a zero
        link.reference_figures(_params({k: v for k, v in SENS.items() if k != "rx_ref_follow"}), _codes())


def test_the_reference_pad_wire_is_one_figure_in_the_slice_and_the_block_simulations():
    import re
    slice_ = (ROOT / "spice" / "halswing_slice.sp").read_text()
    r_slice = re.search(r"^rwref sm4 txrpad \{([0-9.]+)\*wire_scale\}$", slice_, re.M)
    r_sims = [l for l in blocks.ref_path_lines() if l.startswith("rrpw ")]
    assert r_slice and len(r_sims) == 1
    assert r_sims[0] == f"rrpw rpm4 rptx {{{r_slice.group(1)}*wire_scale}}"
    from halswing import floorplan
    # 48 um of M5 at setRC.tcl's 0.0193005 kohm/um (the figure typed in above)
    assert float(r_slice.group(1)) == pytest.approx(floorplan.PAD_REF_UM * 19.3005, abs=0.1)


def test_bench_vref_takes_the_leafs_vmid_divider_and_decoupling():
    import re
    leaf = (ROOT / "build" / "netlist" / "tx_rstring.spice").read_text()
    bench = (ROOT / "benches" / "lib" / "refline.sp").read_text()
    body = bench[bench.index(".subckt bench_vref"):]

    def value(text, pattern):
        m = re.search(pattern, text, re.M)
        assert m, pattern
        return m.group(1)
    assert value(leaf, r"^R5 vdd vmid \{(\S+)\*res_scale\}") == value(body, r"^rtu vtx tm \{(\S+)\*res_scale\}")
    assert value(leaf, r"^R6 vmid vss \{(\S+)\*res_scale\}") == value(body, r"^rtd tm vss \{(\S+)\*res_scale\}")
    assert value(leaf, r"^CD2 vmid vss \{(\S+)\*cap_scale\}") == value(body, r"^ctd tm vss \{(\S+)\*cap_scale\}")


def test_the_clock_paths_deck_takes_its_shunt_and_its_retry_the_next(tmp_path):
    from halswing.sim import ngspice
    setup = ngspice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.7)
    (tmp_path / "kit_cells.spice").write_text("* kit\n")
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")
    thetas = {"m": 0.341, "z": 0.351, "p": 0.362}
    first = blocks.supply_paths_deck(setup, thetas, True)[0]
    second = blocks.supply_paths_deck(setup, thetas, True, 1e8)[0]
    data = blocks.supply_paths_deck(setup, thetas, False)[0]
    assert [l for l in first if l.startswith(".option rshunt")] == [".option rshunt=1e+09"]
    assert [l for l in second if l.startswith(".option rshunt")] == [".option rshunt=1e+08"]
    assert not [l for l in data if l.startswith(".option rshunt")]
    # every copy decides against the one reference, which the transmit supply vtx holds (not a moved copy's supply)
    assert "xvref vref vtx 0 bench_vref" in first and "vvtx vtx 0 {vdd}" in first


def test_the_clock_paths_deck_tries_each_shunt_in_turn_and_fails_when_none_runs(tmp_path):
    from halswing.sim import ngspice
    setup = ngspice.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.7)
    (tmp_path / "kit_cells.spice").write_text("* kit\n")
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")
    thetas = {"m": 0.341, "z": 0.351, "p": 0.362}

    class Runner:
        def __init__(self, good):
            self.setup, self.good, self.tried = setup, good, []

        def run(self, name, lines, minutes=10):
            shunt = [l for l in lines if l.startswith(".option rshunt")][0].split("=")[1]
            self.tried.append(float(shunt))
            if float(shunt) != self.good:
                raise RuntimeError(f"ngspice failed on {name}.sp: timestep too small")
            return "ran"
    r = Runner(good=1e10)
    assert blocks.run_clock_shunts(r, thetas, RuntimeError("first")) == "ran"
    assert r.tried == [1e12, 1e10]                      # in SUPPLY_CLOCK_SHUNTS' order, from the second
    r = Runner(good=-1.0)
    with pytest.raises(RuntimeError, match="no operating point at any shunt"):
        blocks.run_clock_shunts(r, thetas, RuntimeError("first"))
    assert r.tried == list(blocks.SUPPLY_CLOCK_SHUNTS[1:])
