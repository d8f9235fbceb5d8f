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
    """R1..R4 of the tx_rstring netlist `text` (ohm, at res_scale = 1), each checked to sit between its two nets
    (vdd-vhi, vhi-vmid, vmid-vlo, vlo-vss) and to scale with res_scale. Raises ValueError when one is missing, sits
    elsewhere, or its value is garbled."""
    nets = {"R1": ("vdd", "vhi"), "R2": ("vhi", "vmid"), "R3": ("vmid", "vlo"), "R4": ("vlo", "vss")}
    found = {}
    for name, (a, b) in nets.items():
        m = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+\{{([^*}}]+)\*res_scale\}}", text, re.M)
        if not m:
            raise ValueError(f"tx_rstring netlist: no {name} scaled by res_scale")
        if {m.group(1), m.group(2)} != {a, b}:
            raise ValueError(f"tx_rstring netlist: {name} between {m.group(1)} and {m.group(2)}, not {a} and {b}")
        found[name] = spice_number(m.group(3))
    return tuple(found[n] for n in ("R1", "R2", "R3", "R4"))


def test_leaf_resistor_reader():
    good = ("R1 vdd vhi {300*res_scale} m=1\nC1 vhi vss {2p*cap_scale} m=1\nR2 vhi vmid {62.5*res_scale} m=1\n"
            "R3 vmid vlo {62.5*res_scale} m=1\nR4 vlo vss {0.3k*res_scale} m=1\n")
    assert leaf_resistors(good) == pytest.approx((300.0, 62.5, 62.5, 300.0))
    with pytest.raises(ValueError):
        leaf_resistors(good.replace("R4 vlo vss", "R4 vlo vdd"))
    with pytest.raises(ValueError):
        leaf_resistors(good.replace("R3 vmid vlo {62.5*res_scale}", "R3 vmid vlo {62.5x*res_scale}"))
    with pytest.raises(ValueError):
        leaf_resistors(good.replace("R2 vhi vmid {62.5*res_scale} m=1\n", ""))


if not LEAF.exists():
    raise FileNotFoundError(f"{LEAF} is missing: run make all (scripts/netlist.sh writes it) before these tests")
VDD = 0.7
R = leaf_resistors(LEAF.read_text())
STATIC = {"vhi": VDD * sum(R[1:]) / sum(R), "vmid": VDD * sum(R[2:]) / sum(R), "vlo": VDD * R[3] / sum(R)}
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
ITOL = 2 * 0.05e-3 / min(R) * 1e6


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
             ".subckt fake_rstring vhi vmid vlo vdd vss", f"r1 vdd vhi {R[0]:g}", f"r2 vhi vmid {R[1]:g}",
             f"r3 vmid vlo {R[2]:g}", f"r4 vlo vss {R[3]:g}", ".ends fake_rstring", "Vddd vddd 0 {vdd}",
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
    i = {"hi": (VDD - levels("vhi")) / R[0] - (levels("vhi") - levels("vmid")) / R[1],
         "mid": (levels("vhi") - levels("vmid")) / R[1] - (levels("vmid") - levels("vlo")) / R[2],
         "lo": (levels("vmid") - levels("vlo")) / R[2] - levels("vlo") / R[3]}
    for k in (0, 12, 6):
        assert out[f"static_hi_mv_c{k}"] == pytest.approx(STATIC["vhi"] * 1e3, abs=1e-3)
        assert out[f"static_string_ua_c{k}"] == pytest.approx(VDD / sum(R) * 1e6, rel=1e-4)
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
    assert out["ik_hi_ones_ua_c0"] == pytest.approx(-(0.010 / R[0] + 0.010 / R[1]) * 1e6, abs=ITOL)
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
