"""The trim benches' decks (benches/tx_trim.py) as they are written: no simulation."""
import importlib.util
import sys
from pathlib import Path

from halswing.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def test_tx_trim_deck_victim_receiver_neighbour_loads_and_step(tmp_path):
    tx_trim = load("tx_trim")
    (tmp_path / "kit_cells.spice").write_text("")
    setup = ngspice.Setup(header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", folder=tmp_path, vdd=0.7)
    text, t_first = tx_trim.deck(setup, 12, 40, 0.40, 0.35)
    lines = text.splitlines()
    amps = [l.split()[1] for l in lines if l.split() and l.split()[-1] == "rx_amp"]
    assert amps == ["rxp"]  # the victim's receiver only
    loads = sorted(l.split()[1] for l in lines if l.startswith("c") and l.split()[0].endswith("rx"))
    assert loads == ["na_r", "nb_r"]
    assert not any(l.split()[-1] == "rx_restore" and "n" == l.split()[1][0] for l in lines if l.split())
    tran = [l for l in lines if l.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[4] == "3e-12" and "uic" not in tran[0]
