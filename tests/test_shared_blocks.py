"""Tests of halswing.blocks.inputs_key and shared_block_params: the block simulations once for each set of inputs."""
import json
import threading
import time

import pytest

from halswing import blocks, lane, model


def a_setup(tmp_path, name, title="* The cells of bench lane", header_extra="", netlist_extra=""):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include /models/7nm_TT.pm\n.temp 25\n.param wire_scale=1.0\n{header_extra}")
    netlist = folder / "cells.spice"
    netlist.write_text(f"{title}\n.subckt inv a y vdd vss\nmn y a vss vss nmos_lvt nfin=2\n.ends\n{netlist_extra}")
    return lane.Setup(header, netlist, folder, 0.7, "tt")


def test_the_key_ignores_titles_and_folders_and_follows_every_input(tmp_path):
    a = a_setup(tmp_path, "lane")
    b = a_setup(tmp_path, "model", title="* The cells of bench model")
    assert blocks.inputs_key(a) == blocks.inputs_key(b)
    for other in (a_setup(tmp_path, "wire2", header_extra=".param wire_scale=2.0\n"),
                  a_setup(tmp_path, "fins", netlist_extra="mp y a vdd vdd pmos_lvt nfin=4\n")):
        assert blocks.inputs_key(other) != blocks.inputs_key(a)
    assert blocks.inputs_key(lane.Setup(a.header, a.netlist, a.folder, 0.63, "tt")) != blocks.inputs_key(a)
    assert blocks.inputs_key(lane.Setup(a.header, a.netlist, a.folder, 0.7, "ss")) != blocks.inputs_key(a)
    a.netlist.unlink()
    with pytest.raises(OSError):
        blocks.inputs_key(a)


def fake_simulation(calls, delay=0.0):
    def simulate(setup, say=print):
        calls.append(setup.folder.name)
        time.sleep(delay)
        say("vmid_mv = 350.000")
        say("cpu_flop_s = 24")
        params = model.Params.from_json("tests/cases/params_tt.json")
        return params, {"rx_gain_vv": 3.5, "flop_probe_cycles": 12, "flop_clock_stuck": False}
    return simulate


def test_the_second_run_takes_the_first_one_s_results(tmp_path):
    calls, lines_a, lines_b = [], [], []
    shared = tmp_path / "shared"
    pa, fa, ta = blocks.shared_block_params(a_setup(tmp_path, "lane"), lines_a.append, shared, fake_simulation(calls))
    pb, fb, tb = blocks.shared_block_params(a_setup(tmp_path, "model", "* The cells of bench model"), lines_b.append,
                                            shared, fake_simulation(calls))
    assert calls == ["lane"] and (ta, tb) == (False, True)
    assert lines_a == lines_b == ["vmid_mv = 350.000", "cpu_flop_s = 24"]
    assert fa == fb == {"rx_gain_vv": 3.5, "flop_probe_cycles": 12, "flop_clock_stuck": False}
    assert pa == pb == model.Params.from_json("tests/cases/params_tt.json")
    # other inputs: simulated again
    blocks.shared_block_params(a_setup(tmp_path, "wire2", header_extra=".param wire_scale=2.0\n"), print, shared,
                               fake_simulation(calls))
    assert calls == ["lane", "wire2"]


def test_runs_side_by_side_simulate_once(tmp_path):
    calls, taken = [], []
    shared = tmp_path / "shared"
    setups = [a_setup(tmp_path, f"run{k}") for k in range(3)]

    def one(setup):
        taken.append(blocks.shared_block_params(setup, lambda text: None, shared, fake_simulation(calls, 0.3))[2])

    threads = [threading.Thread(target=one, args=(s,)) for s in setups]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(calls) == 1 and sorted(taken) == [False, True, True]


def test_a_failed_simulation_stores_nothing_and_the_next_run_simulates(tmp_path):
    shared = tmp_path / "shared"

    def broken(setup, say=print):
        say("vmid_mv = 350.000")
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        blocks.shared_block_params(a_setup(tmp_path, "lane"), print, shared, broken)
    calls = []
    _, _, taken = blocks.shared_block_params(a_setup(tmp_path, "model"), print, shared, fake_simulation(calls))
    assert calls == ["model"] and taken is False


def test_a_garbled_store_fails(tmp_path):
    shared = tmp_path / "shared"
    setup = a_setup(tmp_path, "lane")
    blocks.shared_block_params(setup, print, shared, fake_simulation([]))
    folder = shared / blocks.inputs_key(setup)
    (folder / "params.json").write_text("{not json")
    with pytest.raises(ValueError):
        blocks.shared_block_params(a_setup(tmp_path, "model"), print, shared, fake_simulation([]))
    json.loads((folder / "figures.json").read_text())
