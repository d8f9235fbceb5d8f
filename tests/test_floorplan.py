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
LEVELS = ["tx_driver", "tx_slice", "tx_clock", "tx_taps", "rx_slice", "rx_clock", "rx_vref", "halswing_slice"]
RAILS = {"vdd", "vss", "vddd", "vddc", "0", "vddd_t", "vddc_t", "vss_t", "vddd_r", "vddc_r", "vss_r"}
WIRE = re.compile(r"^c\S*\s+(\S+)\s+vss(?:_[tr])?\s+\{([0-9.]+)f\*cap_scale\*wire_scale\}\s*$", re.I)


def level_body(level):
    """(ports, lines) of .subckt LEVEL in spice/LEVEL.sp, continuation lines joined."""
    text = (ROOT / "spice" / f"{level}.sp").read_text()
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


def setrc_figures(text):
    """{layer: fF/um} from the flow's setRC.tcl text (set_layer_rc -layer Mx ... -capacitance C)."""
    out = {}
    for m in re.finditer(r"set_layer_rc\s+-layer\s+(M\d+)\s+-resistance\s+\S+\s+-capacitance\s+(\S+)", text):
        out[m.group(1)] = float(m.group(2))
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
