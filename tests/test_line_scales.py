"""The interposer's R and C apart from the die's (line_res_scale, line_cap_scale): how a deck reads them from the
corner's header (halswing/deck.py, line_scales), that every deck which uses the channel, the bumps or the reference's
trace defines them, and by ngspice's own element values that a deck at the default holds the numbers of the corner's
res_scale and cap_scale while a deck with the line's scales moves the line's R and C alone."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from halswing import deck
from halswing.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
SS = ".param vdd=0.665\n.param res_scale=1.15\n.param cap_scale=1.15\n.param wire_scale=1.0\n"


def test_the_line_takes_the_corners_scales_unless_the_run_gives_its_own():
    assert deck.line_scales(SS) == (1.15, 1.15)
    assert deck.line_scales(SS + ".param line_res_scale=0.85\n") == (0.85, 1.15)
    assert deck.line_scales(SS + ".param line_cap_scale=0.85\n.param line_res_scale=1.2\n") == (1.2, 0.85)
    assert deck.line_scales("* tt\n.param res_scale=1.0 cap_scale=0.9\n") == (1.0, 0.9)  # two on one line
    assert deck.line_scales(SS + ".param line_cap_scale=0.85  $ a comment\n") == (1.15, 0.85)


@pytest.mark.parametrize("text", [".param vdd=0.7\n", ".param res_scale=1.0\n", ".param cap_scale=1.0\n",
                                  SS + ".param line_res_scale=\n", SS + ".param line_res_scale=low\n",
                                  SS + ".param line_res_scale={res_scale}\n", SS + ".param line_cap_scale=0\n",
                                  SS + ".param line_cap_scale=-0.85\n", SS + ".param line_res_scale=0.85x\n",
                                  SS + ".param line_res_scale=0.85\n.param line_res_scale=0.9\n",
                                  SS + ".param res_scale=1.0\n"])
def test_a_missing_or_garbled_scale_fails(text):
    with pytest.raises(ValueError):
        deck.line_scales(text)


def test_the_decks_write_the_line_scales_after_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SS + ".param line_cap_scale=0.85\n")
    assert deck.line_scale_lines(header).split("$")[0].split() == [".param", "line_res_scale=1.15",
                                                                   "line_cap_scale=0.85"]
    (tmp_path / "kit_cells.spice").write_text("* kit\n")
    setup = ngspice.Setup(header, tmp_path / "cells.spice", tmp_path, 0.665)
    lines = deck.includes(setup, with_levels=False).splitlines()
    assert lines[0] == f'.include "{header}"' and lines[1] == deck.line_scale_lines(header)
    first_line_file = min(i for i, ln in enumerate(lines) if "bump.sp" in ln or "channel.spice" in ln
                          or "refline.sp" in ln)
    assert first_line_file > 1
    header.unlink()
    with pytest.raises(FileNotFoundError):
        deck.includes(setup, with_levels=False)


def test_every_plain_deck_that_uses_the_line_defines_its_scales_first():
    uses = re.compile(r"^\.include\s+\S*(benches/lib/(bump|refline)\.sp|build/channel/channel\.spice)\s*$", re.M)
    found = 0
    for path in sorted((ROOT / "blocks").glob("*/*.sp")) + sorted((ROOT / "benches").glob("*.sp")):
        text = path.read_text()
        m = uses.search(text)
        if not m:
            continue
        found += 1
        scales = re.search(r"^\.include\s+\S*benches/lib/line_scales\.sp\s*$", text, re.M)
        assert scales and scales.start() < m.start(), f"{path}: no line_scales.sp ahead of {m.group(1)}"
    assert found >= 10
    text = (ROOT / "benches/lib/line_scales.sp").read_text()
    assert re.search(r"^\.param line_res_scale=\{res_scale\} line_cap_scale=\{cap_scale\}$", text, re.M)


def test_the_line_files_scale_by_the_lines_parameters_and_the_die_by_its_own():
    bump = (ROOT / "benches/lib/bump.sp").read_text()
    assert re.search(r"^Cbump pad vss \{150f\*line_cap_scale\}$", bump, re.M)
    ref = (ROOT / "benches/lib/refline.sp").read_text()
    trace = re.search(r"^\.subckt hs_refline.*?^\.ends", ref, re.M | re.S).group(0)
    assert len(re.findall(r"\*line_res_scale\}", trace)) == 4 and len(re.findall(r"\*line_cap_scale\}", trace)) == 4
    assert not re.search(r"\*(res|cap)_scale\}", trace)
    assert re.search(r"^rtu vtx tm \{2\.9k\*res_scale\}$", ref, re.M)  # the string's divider is the die's
    assert re.search(r"^ctd tm vss \{1p\*cap_scale\}$", ref, re.M)
    assert re.search(r"^ctb tm vss \{150f\*line_cap_scale\}$", ref, re.M)  # the bumps are the line's
    assert re.search(r"^crb rm vss \{150f\*line_cap_scale\}$", ref, re.M)


# ngspice's own values of every R and C (and the data line's T line) of the channel, a bump and bench_vref

def _elements(text, subckt):
    body = re.search(rf"^\.subckt {subckt}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    return [ln.split()[0].lower() for ln in body.splitlines() if ln[:1] and ln[0] in "RCrc"]


def _values(tmp_path, name, header_text, files):  # ngspice prints 7 digits: hence rel=2e-6 below
    """{element: value} as ngspice gives them, in a deck of the header, its line scales and `files`."""
    header = tmp_path / f"{name}_header.spice"
    header.write_text(header_text)
    lib = {}
    for key, text in files.items():
        path = tmp_path / f"{name}_{key}"
        path.write_text(text)
        lib[key] = path
    probes = [f"@{e[0]}.xch.{e}[{'resistance' if e[0] == 'r' else 'capacitance'}]"
              for e in _elements(files["channel"], "hs_channel")]
    probes += ["@c.xb.cbump[capacitance]"]
    probes += [f"@{e[0]}.xv.{e}[{'resistance' if e[0] == 'r' else 'capacitance'}]"
               for e in _elements(files["refline"], "bench_vref")]
    probes += [f"@{e[0]}.xv.xl.{e}[{'resistance' if e[0] == 'r' else 'capacitance'}]"
               for e in _elements(files["refline"], "hs_refline")]
    probes += ["@t.xch.t_d[z0]", "@t.xch.t_d[td]"]
    lines = [f"* {name}", f'.include "{header}"', deck.line_scale_lines(header),
             *[f'.include "{lib[k]}"' for k in ("bump", "channel", "refline")],
             f'.include "{ROOT / "spice" / "rx_vref.sp"}"',
             "xb p 0 hs_bump", "xch dn df an af bn bf 0 hs_channel", "xv vref vtx 0 bench_vref", "vtx vtx 0 0.7",
             ".control", "op"]
    lines += [f"print {p}" for p in probes] + [".endc", ".end"]
    deck_path = tmp_path / f"{name}.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, timeout=120).stdout
    values = dict(re.findall(r"^(@\S+) = (\S+)$", out, re.M))
    assert len(values) == len(probes), f"ngspice printed {len(values)} of {len(probes)} values"
    return {k: float(v) for k, v in values.items()}


def _line_files(old_form=False):
    files = {"bump": (ROOT / "benches/lib/bump.sp").read_text(),
             "channel": (ROOT / "build/channel/channel.spice").read_text(),
             "refline": (ROOT / "benches/lib/refline.sp").read_text()}
    if old_form:  # the files as they were before the line had scales of its own: every R and C on the corner's
        files = {k: v.replace("line_res_scale", "res_scale").replace("line_cap_scale", "cap_scale")
                 for k, v in files.items()}
    return files


def test_by_ngspice_the_default_keeps_every_value_and_the_line_scales_move_the_line_alone(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed: the check cannot run"
    assert (ROOT / "build/channel/channel.spice").is_file(), "run `make channel` first: the check cannot run"
    before = _values(tmp_path, "before", SS, _line_files(old_form=True))
    default = _values(tmp_path, "default", SS, _line_files())
    assert default == before  # the same numbers, element by element, at the corner's own scales
    moved = _values(tmp_path, "moved", SS + ".param line_res_scale=0.85\n.param line_cap_scale=0.85\n", _line_files())
    die = {"@r.xv.rtu[resistance]", "@r.xv.rtd[resistance]", "@c.xv.ctd[capacitance]"}
    assert set(moved) == set(before) and len(before) > 120  # 115 R and C of the channel, and more
    for key, old in before.items():
        if key in die:  # the transmit string's divider and its decoupling stay the die's
            assert moved[key] == old, key
        elif key == "@t.xch.t_d[z0]":  # z0 / sqrt(line_cap_scale): sqrt(1.15 / 0.85) higher
            assert moved[key] == pytest.approx(old * (1.15 / 0.85) ** 0.5, rel=2e-6)
        elif key == "@t.xch.t_d[td]":
            assert moved[key] == pytest.approx(old * (0.85 / 1.15) ** 0.5, rel=2e-6)
        else:  # every R and C of the line: 0.85 / 1.15 of the corner's
            assert moved[key] == pytest.approx(old * 0.85 / 1.15, rel=2e-6), key
    only_r = _values(tmp_path, "only_r", SS + ".param line_res_scale=0.85\n", _line_files())
    for key, old in before.items():
        want = old * 0.85 / 1.15 if key.startswith("@r.") and key not in die else old
        assert only_r[key] == pytest.approx(want, rel=2e-6), key
