"""The trim benches' decks (benches/tx_trim.py) as they are written: no simulation."""
import sys
from pathlib import Path

from halswing.sim import ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tx_trim  # noqa: E402  (benches/tx_trim.py)


def test_tx_trim_deck_victim_receiver_neighbour_loads_and_step(tmp_path):
    (tmp_path / "kit_cells.spice").write_text("")
    (tmp_path / "h.spice").write_text(".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")  # deck.includes reads the line's scales from it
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
