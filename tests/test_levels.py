"""The levels above the leaves: rx_clkload7 (spice/halswing_slice.sp) must carry the same clocked fins as seven bits'
two rx_saff and two rx_demux2 each, as netlisted from xschem (build/netlist, made by `make netlists`), and
halswing_slice must hold exactly one of it."""
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subckt_body(text, name):
    m = re.search(rf"^\**\.subckt\s+{name}\s+(.*?)$(.*?)^\**\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name}")
    return m.group(1).split(), m.group(2)


def gate_fins(text, name, ports):
    """Fins by (gate port, model) of the devices of `name` whose gate is one of `ports`."""
    _, body = subckt_body(text, name)
    fins = Counter()
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Nn":
            continue
        m = re.search(r"\bnfin=(\d+)", line)
        if len(words) < 6 or not m:
            raise ValueError(f"{name}: device line not understood: {line!r}")
        gate, model = words[2], words[5]
        if gate in ports:
            fins[(gate, model)] += int(m.group(1))
    return fins


def netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make netlists` first")
    return path.read_text()


def test_clkload_matches_seven_bits():
    saff = gate_fins(netlist("rx_saff"), "rx_saff", {"ck"})
    demux = gate_fins(netlist("rx_demux2"), "rx_demux2", {"ck2", "ck2b"})
    want = Counter()
    for port in ("ck", "ckb"):
        for (_, model), n in saff.items():
            want[(port, model)] += n
    for pair in (("ck2", "ck2b"), ("ck2q", "ck2qb")):
        for (gate, model), n in demux.items():
            want[(pair[0] if gate == "ck2" else pair[1], model)] += n
    text = (ROOT / "spice" / "halswing_slice.sp").read_text()
    load = gate_fins(text, "rx_clkload7", {"ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb"})
    assert load == Counter({key: 7 * n for key, n in want.items()})
    _, body = subckt_body(text, "halswing_slice")
    assert len(re.findall(r"^x\S*\s.*\brx_clkload7\s*$", body, re.M)) == 1
    assert sum(want.values()) > 0


def test_gate_fins_known_answer():
    text = (".subckt t a b vdd vss\nN1 x a vss vss nmos_lvt l=20n nfin=3\nN2 x a vdd vdd pmos_lvt l=20n nfin=2\n"
            "N3 y b vss vss nmos_lvt l=20n nfin=5\n.ends\n")
    assert gate_fins(text, "t", {"a"}) == Counter({("a", "nmos_lvt"): 3, ("a", "pmos_lvt"): 2})
    assert gate_fins(text, "t", {"b"}) == Counter({("b", "nmos_lvt"): 5})


def test_gate_fins_refuses_garbled():
    with pytest.raises(ValueError):
        gate_fins(".subckt t a vdd vss\nN1 x a vss\n.ends\n", "t", {"a"})
    with pytest.raises(ValueError):
        gate_fins("no subcircuit here", "t", {"a"})
