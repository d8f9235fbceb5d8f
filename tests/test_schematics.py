"""The leaves' circuits stay the same when a schematic is redrawn or moved: each leaf as netlisted from
blocks/<cell>/<cell>.sch now (by scripts/netlist.sh, into a temporary folder) against its case in
tests/cases/netlists/ (the same script's netlist of the leaf at a past commit: for nine leaves the first cut before
it was redrawn, for rx_amp its redrawn self as of its second cut with the forwarded reference vref, for tx_rstring its own as the group's string;
tests/cases/netlists/README.md says which). Equal means: the same ports in the same order, and a one-to-one map of
the devices and of the inner nets under which every device keeps its kind, model and sizes and every terminal its
net. Device names and inner net names do not count; a transistor's drain and source may swap (the kit's finFETs are
symmetric), as may a resistor's or capacitor's two ends."""
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["tx_mux4", "tx_pulse", "tx_drive", "tx_keeper", "tx_rstring",
         "rx_amp", "rx_restore", "rx_saff", "rx_div2", "rx_demux2", "rx_clkbuf", "rx_databuf"]


# ------------------------------------------------------------------------------------------------------------------
# Reading a netlist


def read_leaf(text, cell):
    """(ports, devices) of the leaf `cell` in xschem's netlist text; a device is (kind, terminals, params) with
    terminals a tuple of nets in the netlist's order and params a sorted tuple of key=value. Raises ValueError on a
    missing subcircuit or a line it does not understand."""
    m = re.search(rf"^\**\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\**\.ends\b", text, re.M | re.S)
    if not m:
        raise ValueError(f"no subcircuit {cell}")
    ports = tuple(m.group(1).split())
    devices = []
    for line in m.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        f = line.split()
        head = f[0][0].upper()
        if head == "N" and len(f) >= 6 and all("=" in w for w in f[6:]):
            devices.append(("fet:" + f[5].lower(), tuple(f[1:5]), tuple(sorted(f[6:]))))
        elif head in "CR" and len(f) >= 4 and all("=" in w for w in f[4:]):
            devices.append((head + ":" + f[3], tuple(f[1:3]), tuple(sorted(f[4:]))))
        else:
            raise ValueError(f"{cell}: line not understood: {line!r}")
    if not devices:
        raise ValueError(f"{cell}: no devices")
    return ports, devices


# ------------------------------------------------------------------------------------------------------------------
# Comparing two circuits


def _terminal_roles(kind):
    """Role of each terminal: a fet's drain and source share one role, as do both ends of a two-terminal device."""
    return ("ds", "g", "ds", "b") if kind.startswith("fet:") else ("end", "end")


def _refine(ports, devices, rounds):
    """Colour refinement: a colour for every net and every device, from the ports' names and the devices' kinds and
    sizes, refined `rounds` times through the connections. Colours are canonical strings, so two circuits' colours
    can be compared."""
    nets = {n for _, terms, _ in devices for n in terms} | set(ports)
    net_col = {n: (f"port:{n}" if n in ports else "inner") for n in nets}
    dev_col = [f"{kind}|{params}" for kind, _, params in devices]
    for _ in range(rounds):
        dev_col = [f"{kind}|{params}|" + ",".join(sorted(f"{role}={net_col[n]}"
                                                          for role, n in zip(_terminal_roles(kind), terms)))
                   for kind, terms, params in devices]
        dev_col = [str(hash(c)) for c in dev_col]
        incident = {n: [] for n in nets}
        for (kind, terms, _), col in zip(devices, dev_col):
            for role, n in zip(_terminal_roles(kind), terms):
                incident[n].append(f"{role}@{col}")
        net_col = {n: str(hash((net_col[n], tuple(sorted(incident[n]))))) for n in nets}
    return net_col, dev_col


def _connects(devices_a, devices_b, net_map):
    """Whether every device of a maps, under net_map, onto a distinct device of b of the same kind and sizes."""
    def key(kind, terms, params):
        roles = _terminal_roles(kind)
        by_role = {}
        for role, n in zip(roles, terms):
            by_role.setdefault(role, []).append(n)
        return (kind, params, tuple(sorted((r, tuple(sorted(ns))) for r, ns in by_role.items())))
    want = Counter(key(k, tuple(net_map.get(n, "?") for n in t), p) for k, t, p in devices_a)
    have = Counter(key(k, t, p) for k, t, p in devices_b)
    return want == have


def same_circuit(a, b):
    """(equal, why): whether leaf a = (ports, devices) is leaf b with device and inner-net names aside."""
    ports_a, devs_a = a
    ports_b, devs_b = b
    if ports_a != ports_b:
        return False, f"ports differ: {' '.join(ports_a)} against {' '.join(ports_b)}"
    if len(devs_a) != len(devs_b):
        return False, f"{len(devs_a)} devices against {len(devs_b)}"
    rounds = len(devs_a) + 2
    net_a, dev_a = _refine(ports_a, devs_a, rounds)
    net_b, dev_b = _refine(ports_b, devs_b, rounds)
    if Counter(dev_a) != Counter(dev_b) or Counter(net_a.values()) != Counter(net_b.values()):
        kinds_a = Counter((k, p) for k, _, p in devs_a)
        kinds_b = Counter((k, p) for k, _, p in devs_b)
        if kinds_a != kinds_b:
            return False, f"devices or sizes differ: {dict(kinds_a - kinds_b)} against {dict(kinds_b - kinds_a)}"
        return False, "the connections differ"
    # An exact map of the inner nets: nets of one colour are tried against each other, backtracking on a mismatch.
    classes_b = {}
    for n, c in net_b.items():
        classes_b.setdefault(c, []).append(n)
    order = sorted(net_a, key=lambda n: (len(classes_b[net_a[n]]), n))

    def search(i, net_map, used):
        if i == len(order):
            return _connects(devs_a, devs_b, net_map)
        n = order[i]
        for m in classes_b[net_a[n]]:
            if m in used:
                continue
            net_map[n] = m
            used.add(m)
            if search(i + 1, net_map, used):
                return True
            used.discard(m)
            del net_map[n]
        return False

    if search(0, {}, set()):
        return True, "equal"
    return False, "no map of the inner nets joins the same terminals"


# ------------------------------------------------------------------------------------------------------------------
# The leaves against their references


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    subprocess.run([str(ROOT / "scripts" / "netlist.sh"), str(out)]
                   + [str(ROOT / "blocks" / c / f"{c}.sch") for c in CELLS], check=True, cwd=ROOT)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_is_its_reference(cell, netlisted):
    now = read_leaf((netlisted / f"{cell}.spice").read_text(), cell)
    ref = read_leaf((ROOT / "tests" / "cases" / "netlists" / f"{cell}.spice").read_text(), cell)
    equal, why = same_circuit(now, ref)
    assert equal, f"{cell}: {why}"


# ------------------------------------------------------------------------------------------------------------------
# The comparison on small circuits with known answers

INV = """**.subckt inv in out vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=2
N2 out in vss vss nmos_lvt l=20n nfin=1
**.ends
"""
# Two inverters in a chain (a buffer), in two namings and orders.
BUF_A = """**.subckt buf in out vdd vss
N1 mid in vdd vdd pmos_lvt l=20n nfin=2
N2 mid in vss vss nmos_lvt l=20n nfin=1
N3 out mid vdd vdd pmos_lvt l=20n nfin=4
N4 out mid vss vss nmos_lvt l=20n nfin=2
C1 mid vss {0.15f} m=1
**.ends
"""
BUF_B = """**.subckt buf in out vdd vss
Nb vss net7 out vss nmos_lvt l=20n nfin=2
C9 vss net7 {0.15f} m=1
Na vdd in net7 vdd pmos_lvt l=20n nfin=2
Nd net7 in vss vss nmos_lvt l=20n nfin=1
Nc out net7 vdd vdd pmos_lvt l=20n nfin=4
**.ends
"""


def test_same_circuit_renamed_and_reordered():
    assert same_circuit(read_leaf(BUF_A, "buf"), read_leaf(BUF_B, "buf")) == (True, "equal")
    assert same_circuit(read_leaf(BUF_B, "buf"), read_leaf(BUF_A, "buf")) == (True, "equal")


def test_a_changed_size_is_caught_both_ways():
    wider = BUF_A.replace("out mid vdd vdd pmos_lvt l=20n nfin=4", "out mid vdd vdd pmos_lvt l=20n nfin=8")
    for x, y in ((BUF_A, wider), (wider, BUF_A)):
        equal, why = same_circuit(read_leaf(x, "buf"), read_leaf(y, "buf"))
        assert not equal and "sizes" in why


def test_a_moved_connection_is_caught_both_ways():
    # The second stage's nmos gate on the input instead of mid: same devices, same sizes, other wiring.
    moved = BUF_A.replace("N4 out mid vss vss", "N4 out in vss vss")
    for x, y in ((BUF_A, moved), (moved, BUF_A)):
        equal, why = same_circuit(read_leaf(x, "buf"), read_leaf(y, "buf"))
        assert not equal and "connections" in why


def test_swapped_inner_nets_between_symmetric_stages_are_caught():
    # Two inverters off one input, outputs o1 (2 fins) and o2 (1 fin) as ports: the drive of o1 and o2 swapped.
    a = """**.subckt two in o1 o2 vdd vss
N1 o1 in vdd vdd pmos_lvt l=20n nfin=2
N2 o1 in vss vss nmos_lvt l=20n nfin=2
N3 o2 in vdd vdd pmos_lvt l=20n nfin=1
N4 o2 in vss vss nmos_lvt l=20n nfin=1
**.ends
"""
    b = a.replace("N1 o1", "N1 o2").replace("N3 o2", "N3 o1")
    assert not same_circuit(read_leaf(a, "two"), read_leaf(b, "two"))[0]
    assert not same_circuit(read_leaf(b, "two"), read_leaf(a, "two"))[0]


def test_port_order_counts():
    other = INV.replace("inv in out vdd vss", "inv out in vdd vss")
    assert not same_circuit(read_leaf(INV, "inv"), read_leaf(other, "inv"))[0]


def test_garbled_or_missing_netlist_fails():
    with pytest.raises(ValueError):
        read_leaf(INV, "buf")
    with pytest.raises(ValueError):
        read_leaf(INV.replace("N2 out in vss vss nmos_lvt l=20n nfin=1", "N2 out in vss"), "inv")
    with pytest.raises(ValueError):
        read_leaf("**.subckt inv in out vdd vss\n**.ends\n", "inv")
