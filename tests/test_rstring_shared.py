"""Bench block_tx_rstring_shared (blocks/tx_rstring/tx_rstring_tb_shared.sp): its stimulus (the nine lines' bits, read
back from benches/stim/tx_rstring_shared_lines.sp) and its measurement (the deck's own control section, run by ngspice
on a known-answer circuit: PWL taps on a string of the leaf's values, read from the leaf's netlist that the build
writes, build/netlist/tx_rstring.spice, whose bit means and currents are known; and on a circuit that lacks a node
the measurement reads, which must fail)."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from halswing import measure
from halswing.sim.ngspice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "blocks/tx_rstring/tx_rstring_tb_shared.sp"
STIM = ROOT / "benches/stim/tx_rstring_shared_lines.sp"
UI, T0, NBITS = 125e-12, 500e-12, 256
CASES = {"prbs": range(0, 127), "ones": range(127, 191), "zeros": range(191, 255)}


def pwl_bits(text, name):
    """The bits that PWL source `name` of the stimulus sends (its value is the complement: {alo} for a one), read in
    the middle of each bit n's window [T0 + n*UI, +UI). Raises ValueError when the source is absent or garbled."""
    m = re.search(rf"^{name}\s+\S+\s+0\s+pwl\((.*?)\)", text, re.M | re.S)
    if not m:
        raise ValueError(f"no PWL source {name}")
    body = " ".join(l.lstrip("+") for l in m.group(1).splitlines())
    pairs = re.findall(r"([-+0-9.eE]+)p\s+\{(ahi|alo)\}", body)
    if not pairs or len(pairs) * 2 != len(body.split()):
        raise ValueError(f"{name}: garbled PWL")
    times = np.array([float(t) * 1e-12 for t, _ in pairs])
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: times do not rise")
    levels = np.array([1 if v == "alo" else 0 for _, v in pairs])
    mids = T0 + (np.arange(NBITS) + 0.5) * UI
    return levels[np.searchsorted(times, mids, side="right") - 1]


def test_each_line_sends_its_own_prbs7_phase_then_the_common_runs():
    text = STIM.read_text()
    seqs = []
    for j in range(9):
        bits = pwl_bits(text, f"Vl{j}")
        want = np.concatenate([measure.prbs7(127 + 14 * j)[14 * j:], np.ones(64), np.zeros(64), [1]])
        assert np.array_equal(bits, want), f"line {j}"
        seqs.append(tuple(bits[:127]))
    assert len(set(seqs)) == 9  # nine different phases
    # every line toggles in the PRBS window and holds in the runs
    assert all(0 < sum(s) < 127 for s in seqs)


def test_pwl_reader_refuses_a_missing_or_garbled_source():
    with pytest.raises(ValueError):
        pwl_bits("Vl0 l0_in 0 pwl(\n+ 0.0p {alo} 10p\n+ )\n", "Vl0")
    with pytest.raises(ValueError):
        pwl_bits(STIM.read_text(), "Vl9")


# ------------------------------------------------------------------------------------------------------------------
# The measurement, on a known answer

LEAF = ROOT / "build/netlist/tx_rstring.spice"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (2.4k, 62.5, 1.5meg, 4p). Raises ValueError on anything else."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def leaf_resistors(text):
    """The resistors of the tx_rstring netlist `text`: {name: (net, net, ohm at res_scale = 1)}, every one scaled by
    res_scale. Raises ValueError when a resistor line is garbled, a value unreadable or not scaled by res_scale, or
    when the taps vhi, vmid, vlo are not each joined to vdd and vss through the resistors."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"R\w*\s", line):
            continue
        m = re.fullmatch(r"(R\w*)\s+(\S+)\s+(\S+)\s+\{([^*}]+)\*res_scale\}(?:\s+m=1)?\s*", line)
        if not m:
            raise ValueError(f"tx_rstring netlist: garbled resistor line {line!r}")
        found[m.group(1)] = (m.group(2), m.group(3), spice_number(m.group(4)))
    for tap in ("vhi", "vmid", "vlo"):
        for rail in ("vdd", "vss"):
            seen, todo = {tap}, [tap]
            while todo:
                n = todo.pop()
                for a, b, _ in found.values():
                    for x, y in ((a, b), (b, a)):
                        if x == n and y not in seen and (y not in ("vdd", "vss") or y == rail):
                            seen.add(y)
                            todo.append(y)
            if rail not in seen:
                raise ValueError(f"tx_rstring netlist: {tap} has no resistive path to {rail}")
    return found


def solve(res, fixed):
    """Node voltages of the resistor network `res` with the nets of `fixed` ({net: V}) held; the others solved."""
    free = sorted({n for a, b, _ in res.values() for n in (a, b)} - set(fixed))
    k = {n: i for i, n in enumerate(free)}
    g, rhs = np.zeros((len(free), len(free))), np.zeros(len(free))
    for a, b, r in res.values():
        for x, y in ((a, b), (b, a)):
            if x in k:
                g[k[x], k[x]] += 1 / r
                if y in k:
                    g[k[x], k[y]] -= 1 / r
                else:
                    rhs[k[x]] += fixed[y] / r
    v = dict(fixed)
    v.update(zip(free, np.linalg.solve(g, rhs)))
    return v


def gives(res, v, tap):
    """The current that `tap` gives its load: the sum of the currents its resistors bring it (node voltages v)."""
    return sum((v[b if a == tap else a] - v[tap]) / r for a, b, r in res.values() if tap in (a, b))


def test_leaf_resistor_reader():
    good = ("R1 vdd vhi {300*res_scale} m=1\nC1 vhi vss {2p*cap_scale} m=1\nR2 vhi vc {62.5*res_scale} m=1\n"
            "R3 vc vlo {62.5*res_scale} m=1\nR4 vlo vss {0.3k*res_scale} m=1\nR5 vdd vmid {1.5k*res_scale} m=1\n"
            "R6 vmid vss {1.5k*res_scale} m=1\n")
    res = leaf_resistors(good)
    assert {n: r for n, (_, _, r) in res.items()} == pytest.approx(
        {"R1": 300.0, "R2": 62.5, "R3": 62.5, "R4": 300.0, "R5": 1500.0, "R6": 1500.0})
    v = solve(res, {"vdd": 0.7, "vss": 0.0})
    assert v["vhi"] == pytest.approx(0.7 * 425 / 725) and v["vmid"] == pytest.approx(0.35)
    # vhi held 10 mV below its static level, vlo at its own: vhi gives 10 mV / 300 ohm more from R1 and sends
    # 10 mV / 125 ohm less down R2 and R3: 113.3 uA; vlo gives 80 uA less; vmid, on its own divider, nothing
    st = solve(res, {"vdd": 0.7, "vss": 0.0})
    v = solve(res, {"vdd": 0.7, "vss": 0.0, "vhi": st["vhi"] - 0.01, "vlo": st["vlo"], "vmid": st["vmid"]})
    assert gives(res, v, "vhi") == pytest.approx(113.33e-6, rel=1e-3)
    assert gives(res, v, "vlo") == pytest.approx(-80.0e-6, rel=1e-3)
    assert gives(res, v, "vmid") == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        leaf_resistors(good.replace("R6 vmid vss", "R6 vmid vdd"))
    with pytest.raises(ValueError):
        leaf_resistors(good.replace("R3 vc vlo {62.5*res_scale}", "R3 vc vlo {62.5x*res_scale}"))
    with pytest.raises(ValueError):
        leaf_resistors(good.replace("R3 vc vlo {62.5*res_scale}", "R3 vc vlo {62.5}"))


if not LEAF.exists():
    raise FileNotFoundError(f"{LEAF} is missing: run make all (scripts/netlist.sh writes it) before these tests")
VDD = 0.7
RES = leaf_resistors(LEAF.read_text())
_V0 = solve(RES, {"vdd": VDD, "vss": 0.0})
STATIC = {t: _V0[t] for t in ("vhi", "vmid", "vlo")}
STRING_A = gives(RES, _V0, "vdd") * -1  # what vdd gives the string: the sum of its resistors' currents from vdd
# (node, first bit, last bit, step in V): a tap's bit-level offsets from its static value; every other bit at rest
STEPS = {
    "vhi": [(20, 22, -0.003), (150, 160, 0.010), (200, 201, -0.004), (230, 230, 0.002)],
    "vmid": [(5, 5, 0.006), (170, 170, -0.002), (250, 250, 0.007)],
    "vlo": [(60, 61, 0.001), (128, 128, -0.005), (195, 196, 0.003)],
    # the far ends: each case's larger move is column 0's in one case and column 8's in another (both orders)
    "hi0": [(30, 30, 0.005), (140, 140, 0.009), (210, 210, -0.001)],
    "hi8": [(40, 40, -0.008), (141, 141, -0.004), (211, 211, 0.002)],
    "mid0": [(70, 70, 0.0015), (180, 180, -0.006)],
    "mid8": [(71, 71, -0.0025), (181, 181, 0.003), (240, 240, 0.004)],
    "lo0": [(10, 10, -0.007), (190, 190, 0.0035)],
    "lo8": [(11, 11, 0.002), (189, 189, -0.0045), (220, 220, -0.006)],
}
BASE = {"hi0": "vhi", "hi8": "vhi", "mid0": "vmid", "mid8": "vmid", "lo0": "vlo", "lo8": "vlo"}


# the currents' tolerance: the voltages' 0.05 mV across the string's smallest resistor, twice (each PWL step's 1 ps
# ramp sits inside its bit's mean: 0.4 % of the step); 0.02 uA on the first cut's string, 1.6 uA on 62.5 ohm
ITOL = 2 * 0.05e-3 / min(r for _, _, r in RES.values()) * 1e6


def levels(node):
    base = STATIC[BASE.get(node, node)]
    v = np.full(NBITS, base)
    for a, b, step in STEPS[node]:
        v[a:b + 1] += step
    return v


def pwl_of(node):
    """A PWL of the node's bit levels, each change a 1 ps ramp from its bit's start."""
    v = levels(node)
    pts = [(0.0, v[0])]
    for n in range(1, NBITS):
        if v[n] != v[n - 1]:
            t = T0 + n * UI
            pts += [(t, v[n - 1]), (t + 1e-12, v[n])]
    return f"V{node} {node} 0 pwl(" + " ".join(f"{t:.6e} {x:.6f}" for t, x in pts) + ")"


def control_section():
    text = DECK.read_text()
    m = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert m, "the deck has no control section"
    return m.group(0)


def known_deck(drop=None):
    nodes = [n for n in STEPS if n != drop]
    lines = ["* known answer for block_tx_rstring_shared's measurement", f".param vdd={VDD} dyn=1 abit=1 code=0",
             ".subckt fake_rstring vhi vmid vlo vdd vss"]
    lines += [f"{name.lower()} {a} {b} {r:g}" for name, (a, b, r) in RES.items()]
    lines += [".ends fake_rstring", "Vddd vddd 0 {vdd}",
             "Xstr vhi vmid vlo vddd 0 fake_rstring"]
    lines += [pwl_of(n) for n in nodes]
    return "\n".join(lines + [control_section(), ".end"]) + "\n"


def printed(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def worst(x):
    """The signed value of largest magnitude."""
    return x[np.argmax(np.abs(x))]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_measurement_known_answer(tmp_path):
    out = printed(run_ngspice(known_deck(), tmp_path / "known.sp", minutes=5))
    # each tap's current, bit by bit, from the leaf's own resistors with the taps held at their bit levels
    i = {"hi": np.zeros(NBITS), "mid": np.zeros(NBITS), "lo": np.zeros(NBITS)}
    for n in range(NBITS):
        v = solve(RES, {"vdd": VDD, "vss": 0.0, **{t: levels(t)[n] for t in ("vhi", "vmid", "vlo")}})
        for tap in i:
            i[tap][n] = gives(RES, v, "v" + tap)
    for k in (0, 12, 6):
        assert out[f"static_hi_mv_c{k}"] == pytest.approx(STATIC["vhi"] * 1e3, abs=1e-3)
        assert out[f"static_string_ua_c{k}"] == pytest.approx(STRING_A * 1e6, rel=1e-4)
        for case, bits in CASES.items():
            for tap, node in (("hi", "vhi"), ("mid", "vmid"), ("lo", "vlo")):
                want = worst(levels(node)[bits] - STATIC[node]) * 1e3
                assert out[f"dev_{tap}_{case}_mv_c{k}"] == pytest.approx(want, abs=0.05), (tap, case)
                far = np.concatenate([levels(f"{tap}0")[bits], levels(f"{tap}8")[bits]]) - STATIC[node]
                assert out[f"devfar_{tap}_{case}_mv_c{k}"] == pytest.approx(worst(far) * 1e3, abs=0.05), (tap, case)
                assert out[f"ik_{tap}_{case}_ua_c{k}"] == pytest.approx(worst(i[tap][bits]) * 1e6, abs=ITOL), (tap, case)
    # the figures that the table states, typed in from the known answer (not recomputed from the table)
    assert out["dev_hi_ones_mv_c0"] == pytest.approx(10.0, abs=0.05)
    assert out["dev_hi_prbs_mv_c0"] == pytest.approx(-3.0, abs=0.05)
    assert out["devfar_hi_prbs_mv_c0"] == pytest.approx(-8.0, abs=0.05)  # column 8's
    assert out["devfar_hi_ones_mv_c0"] == pytest.approx(9.0, abs=0.05)   # column 0's
    # vhi 10 mV up over bits 150..160 with vlo at rest: it gives 10 mV over R1 less and sends 10 mV over the
    # resistance down to vlo more (the leaf's own resistors)
    r1 = next(r for a, b, r in RES.values() if {a, b} == {"vdd", "vhi"})
    down = sum(r for a, b, r in RES.values() if {a, b} != {"vdd", "vhi"} and ("vhi" in (a, b) or "vlo" in (a, b))
               and "vss" not in (a, b) and "vmid" not in (a, b))
    assert down > 0, "the leaf has no resistor from vhi down to vlo"
    assert out["ik_hi_ones_ua_c0"] == pytest.approx(-(0.010 / r1 + 0.010 / down) * 1e6, abs=ITOL)
    # vmid's summary: its worst over the three cases (bit 250's +7 mV, zeros), the span of its bit means (+7 less
    # bit 170's -2), and the same at the far ends: the worst column 0's (-6 mV), the span column 8's +4 mV less
    # column 0's -6 mV (both columns, so both orders)
    for k in (0, 12, 6):
        assert out[f"vmid_worst_mv_c{k}"] == pytest.approx(7.0, abs=0.05)
        assert out[f"vmid_span_mv_c{k}"] == pytest.approx(9.0, abs=0.05)
        assert out[f"vmidfar_worst_mv_c{k}"] == pytest.approx(-6.0, abs=0.05)
        assert out[f"vmidfar_span_mv_c{k}"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_measurement_fails_without_a_node_it_reads(tmp_path):
    with pytest.raises(RuntimeError):
        run_ngspice(known_deck(drop="hi8"), tmp_path / "missing.sp", minutes=5)
