"""The levels above the leaves: rx_clkload1 (spice/halswing_slice.sp, one bit's clock pins on a tap of the group's
clock spine) must carry the same clocked fins as one bit's two rx_saff and two rx_demux2, and rx_clkload7 (the block
simulations' lumped load of seven bits) seven times that, as netlisted from xschem (build/netlist, made by `make
netlists`); the spine (rx_spine) holds one rx_clkload1 at each of the seven data columns but the slice's own (column
0, where rx_slice takes its clocks), and halswing_slice holds the spine once and rx_clkload7 nowhere."""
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


def one_bit_fins():
    """{(clock port, model): fins} of one bit's clocked devices (two rx_saff, two rx_demux2) from the netlists."""
    saff = gate_fins(netlist("rx_saff"), "rx_saff", {"ck"})
    demux = gate_fins(netlist("rx_demux2"), "rx_demux2", {"ck2", "ck2b"})
    want = Counter()
    for port in ("ck", "ckb"):
        for (_, model), n in saff.items():
            want[(port, model)] += n
    for pair in (("ck2", "ck2b"), ("ck2q", "ck2qb")):
        for (gate, model), n in demux.items():
            want[(pair[0] if gate == "ck2" else pair[1], model)] += n
    assert sum(want.values()) > 0
    return want


PORTS = {"ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb"}


def test_clkload_matches_one_and_seven_bits():
    want = one_bit_fins()
    text = (ROOT / "spice" / "halswing_slice.sp").read_text()
    assert gate_fins(text, "rx_clkload1", PORTS) == want
    assert gate_fins(text, "rx_clkload7", PORTS) == Counter({key: 7 * n for key, n in want.items()})
    _, body = subckt_body(text, "halswing_slice")
    assert not re.findall(r"^x\S*\s.*\brx_clkload7\s*$", body, re.M)
    assert len(re.findall(r"^x\S*\s.*\brx_spine\s*$", body, re.M)) == 1


def test_spine_holds_a_bit_at_each_other_column():
    text = (ROOT / "spice" / "halswing_slice.sp").read_text()
    _, body = subckt_body(text, "rx_spine")
    taps = [line.split() for line in body.splitlines() if line.split() and line.split()[-1] == "rx_clkload1"]
    cols = sorted({int(w.rsplit("_", 1)[1]) for words in taps for w in words[1:7]})
    assert cols == [1, 2, 3, 5, 6, 7, 8] and len(taps) == 7
    for words in taps:  # each tap's six pins on one column's six nets, in the cell's port order
        k = words[1].rsplit("_", 1)[1]
        assert words[1:9] == [f"{n}_{k}" for n in ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb")] + ["vdd", "vss"]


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
