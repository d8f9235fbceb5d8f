"""The wire loads of spice/*.sp against the floorplan (halswing/floorplan.py): each level's wire capacitors are the
floorplan's wires of that level, length times the kit's figure for the layer, and every net that joins two or more
blocks inside a level carries one. The kit's figures typed into the floorplan are read back from the flow's
asap7 platform (setRC.tcl under $FLOW_HOME), which must be there."""
import os
import re
from collections import defaultdict
from pathlib import Path

import pytest

from halswing import floorplan as fp

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["tx_driver", "tx_slice", "tx_clock", "tx_taps", "rx_slice", "rx_clock", "rx_vref", "halswing_slice", "rx_spine"]
LEVEL_FILES = {"rx_spine": "halswing_slice"}  # a level written inside another level's file
RAILS = {"vdd", "vss", "vddd", "vddc", "0", "vddd_t", "vddc_t", "vss_t", "vddd_r", "vddc_r", "vss_r"}
WIRE = re.compile(r"^c\S*\s+(\S+)\s+vss(?:_[tr])?\s+\{([0-9.]+)f\*cap_scale\*wire_scale\}\s*$", re.I)


def level_body(level):
    """(ports, lines) of .subckt LEVEL in spice/LEVEL.sp (or the file LEVEL_FILES names), continuation lines joined."""
    text = (ROOT / "spice" / f"{LEVEL_FILES.get(level, level)}.sp").read_text()
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", level]:
            inside, ports = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            return ports, body
        elif inside and words and not line.startswith("*"):
            body.append(line)
    raise ValueError(f"spice/{level}.sp has no .subckt {level}")


def wire_loads(body):
    """{net: total fF} of the wire capacitors (those scaled by wire_scale) in a level's body."""
    loads = defaultdict(float)
    for line in body:
        if line.split()[0][0] in "cC" and "wire_scale" in line:
            m = WIRE.match(line)
            if not m:
                raise ValueError(f"wire load not understood: {line!r}")
            loads[m.group(1)] += float(m.group(2))
    return loads


def setrc_figures(text, which="capacitance"):
    """{layer: fF/um} (or with which="resistance", kohm/um) from the flow's setRC.tcl text (set_layer_rc -layer Mx
    -resistance R -capacitance C)."""
    out = {}
    for m in re.finditer(r"set_layer_rc\s+-layer\s+(M\d+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)", text):
        out[m.group(1)] = float(m.group(3 if which == "capacitance" else 2))
    if not out:
        raise ValueError("no set_layer_rc -layer ... -capacitance line")
    return out


def test_kit_figures_are_the_flows():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set: the kit's figures can't be read"
    path = Path(home) / fp.SETRC
    assert path.exists(), f"{path} is missing"
    kit = setrc_figures(path.read_text())
    for layer, c in fp.LAYER_C_FF_PER_UM.items():
        assert kit[layer] == pytest.approx(c, rel=1e-5), layer
    kit_r = setrc_figures(path.read_text(), "resistance")
    assert set(fp.LAYER_R_KOHM_PER_UM) == set(fp.LAYER_C_FF_PER_UM)
    for layer, r in fp.LAYER_R_KOHM_PER_UM.items():
        assert kit_r[layer] == pytest.approx(r, rel=1e-5), layer


@pytest.mark.parametrize("level", LEVELS)
def test_wire_loads_are_the_floorplans(level):
    _, body = level_body(level)
    have = wire_loads(body)
    want = {net: sum(w.c_ff for w in ws) for net, ws in fp.wires_of(level).items()}
    assert set(have) == set(want), f"{level}: nets {sorted(set(have) ^ set(want))} differ"
    for net in want:
        assert have[net] == pytest.approx(want[net], abs=0.0015), f"{level}.{net}"


@pytest.mark.parametrize("level", LEVELS)
def test_every_net_between_blocks_carries_a_wire(level):
    ports, body = level_body(level)
    joins = defaultdict(int)
    for line in body:
        words = line.split()
        if words[0][0] in "xX":
            for net in set(words[1:-1]):
                joins[net] += 1
    loads = wire_loads(body)
    between = {n for n, k in joins.items() if k >= 2 and n not in RAILS}
    elsewhere = {net for (lv, net), (lv2, net2) in fp.WRITTEN_ELSEWHERE.items() if lv == level
                 and net2 in fp.wires_of(lv2)}
    missing = sorted(between - set(loads) - elsewhere)
    assert not missing, f"{level}: nets between blocks with no wire load: {missing}"


def test_wire_capacitance_known_answer():
    w = fp.Wire("x", "n", 100, "M6", "")
    assert w.c_ff == pytest.approx(17.615, abs=1e-3)
    with pytest.raises(KeyError):
        fp.Wire("x", "n", 10, "M1", "").c_ff


def test_readers_refuse_garbled_input():
    with pytest.raises(ValueError):
        wire_loads(["cw1 d vss {2*cap_scale*wire_scale}"])
    with pytest.raises(ValueError):
        setrc_figures("set_wire_rc -signal -resistance 1 -capacitance 2")
    assert setrc_figures("set_layer_rc -layer M3 -resistance 3.6E-02 -capacitance 1.5E-01") == {"M3": 0.15}


def test_load_sums_a_nets_wires(monkeypatch):
    # rx_slice's d: its 10 um of M2 alone (rx_databuf carries its load replica; no replica wire on d)
    one = round(10 * fp.LAYER_C_FF_PER_UM["M2"], 3)
    assert fp.load("rx_slice", "d") == f"{{{one:g}f*cap_scale*wire_scale}}"
    # a second wire on the same net is added to it
    monkeypatch.setattr(fp, "WIRES", fp.WIRES + [fp.Wire("rx_slice", "d", 160, "M6", "a second wire (test)")])
    want = one + round(160 * fp.LAYER_C_FF_PER_UM["M6"], 3)
    assert fp.load("rx_slice", "d") == f"{{{round(want, 3):g}f*cap_scale*wire_scale}}"
    assert fp.load("rx_slice", "ao") == "{0.554f*cap_scale*wire_scale}"
    with pytest.raises(KeyError):
        fp.load("rx_slice", "db")


RES = re.compile(r"^r\S*\s+(\S+)\s+(\S+)\s+\{([0-9.]+)\*wire_scale\}\s*$", re.I)


def test_spine_is_a_ladder_of_m6_segments():
    """rx_spine: each net a chain of eight 20 um M6 segments from column 0 to column 8 through the root (column 4,
    the net's own name), each segment's resistance the kit's M6 figure times its length, scaled as the taps'
    spine's (wire_scale)."""
    _, body = level_body("rx_spine")
    ohm = fp.spine_segment_ohm()
    assert ohm == pytest.approx(fp.SPINE_SEGMENT_UM * fp.LAYER_R_KOHM_PER_UM["M6"] * 1e3, abs=0.05)
    assert ohm == pytest.approx(237.2, abs=0.05)  # the taps' spine's segment (spice/tx_taps.sp), the same 20 um of M6
    segs = set()
    for line in body:
        if line.split()[0][0] in "rR":
            m = RES.match(line)
            assert m, f"resistor not understood: {line!r}"
            assert float(m.group(3)) == pytest.approx(ohm, abs=0.05), line
            segs.add(frozenset(m.group(1, 2)))
    want = {frozenset((fp.spine_node(n, k), fp.spine_node(n, k + 1))) for n in fp.SPINE_NETS for k in range(8)}
    assert segs == want
    assert sum(fp.spine_node_um(k) for k in range(9)) == fp.SPINE_UM  # each net's nodes hold its whole length


def test_spine_lumped_for_the_block_copies():
    # the block simulations lump each spine net at the root: load() of halswing_slice's net gives the whole ladder's
    whole = round(sum(fp.spine_node_um(k) * fp.LAYER_C_FF_PER_UM["M6"] for k in range(9)), 3)
    assert whole == pytest.approx(28.183, abs=0.002)
    for net in ("ck", "ckb", "rxck2", "ck2b", "ck2q", "ck2qb"):
        assert fp.load("halswing_slice", net) == f"{{{whole:g}f*cap_scale*wire_scale}}"
    assert fp.load("rx_spine", "ck_0") == "{1.761f*cap_scale*wire_scale}"
    assert fp.load("rx_spine", "ck") == "{3.523f*cap_scale*wire_scale}"
    with pytest.raises(KeyError):
        fp.load("rx_spine", "ck_9")


def test_spine_elmore_known_answers():
    r, c, half = 237.2, 20 * 0.176146, 10 * 0.176146
    far = r * (4 * half + (1 + 2 + 3) * c) * 1e-3  # ps: four segments, each times the capacitance beyond it
    near = r * (half + 3 * c) * 1e-3
    assert fp.spine_elmore_ps(0) == pytest.approx(far, rel=1e-4) and fp.spine_elmore_ps(8) == pytest.approx(far, rel=1e-4)
    assert fp.spine_elmore_ps(3) == pytest.approx(near, rel=1e-4) and fp.spine_elmore_ps(5) == pytest.approx(near, rel=1e-4)
    assert fp.spine_elmore_ps(0, wire_scale=2) == pytest.approx(4 * far, rel=1e-4)  # R and C doubled
    assert fp.spine_elmore_ps(0, pin_ff=1.0) == pytest.approx(far + r * (1 + 2 + 3 + 4) * 1e-3, rel=1e-4)
    assert fp.spine_elmore_ps(4) == 0.0
    assert 6.0 < far < 7.0
