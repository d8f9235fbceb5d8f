"""The kit's BSIM-CMG (OSDI) as the rx_trim bench uses it, in ngspice: the instance parameter delvtrand shifts a
device exactly as the same shift of its gate does, and agauss draws per device from the deck's first seed option.
Each test runs ngspice on a small deck (about a second)."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from halswing import trim

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK / "asap7/models/ngspice/7nm_TT.pm"
OSDI = PDK / "asap7/models/osdi/bsimcmg.osdi"


def run(tmp_path, name, lines):
    if not (MODELS.exists() and OSDI.exists()):
        pytest.fail(f"the kit's models or OSDI file are missing under {PDK}")
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = done.stdout + done.stderr
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", ln)]
    if done.returncode != 0 or bad:
        pytest.fail(f"ngspice failed on {name}: {log[-800:]}")
    return log


def test_delvtrand_is_a_gate_shift(tmp_path):
    lines = ["* delvtrand against a gate shift", f'.include "{MODELS}"', ".temp 25",
             # n devices, drain at 0.7 V: +30 mV of delvtrand at a 0.35 V gate, the gate at 0.38 V, the gate at 0.35 V
             "vd1 d1 0 0.7", "vd2 d2 0 0.7", "vd3 d3 0 0.7",
             "vg1 g1 0 0.35", "vg2 g2 0 0.38",
             "N1 d1 g1 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.03", "N2 d2 g2 0 0 nmos_lvt l=20n nfin=1",
             "N3 d3 g1 0 0 nmos_lvt l=20n nfin=1",
             # p devices, source at 0.7 V, drain at 0: +30 mV at a gate 0.35 V below the source, the gate 0.38 V below
             "vsp s 0 0.7", "vp1 p1 0 0", "vp2 p2 0 0", "vp3 p3 0 0", "vpg1 pg1 0 0.35", "vpg2 pg2 0 0.32",
             "N4 p1 pg1 s s pmos_lvt l=20n nfin=1 delvtrand=0.03", "N5 p2 pg2 s s pmos_lvt l=20n nfin=1",
             "N6 p3 pg1 s s pmos_lvt l=20n nfin=1",
             ".control", "op", "print i(vd1) i(vd2) i(vd3) i(vp1) i(vp2) i(vp3)", ".endc", ".end"]
    got = trim.read_values(run(tmp_path, "dvt", lines), [f"i({s})" for s in ("vd1", "vd2", "vd3", "vp1", "vp2", "vp3")])
    # +delvtrand is a stronger device: the same current as the gate driven 30 mV harder, to 1e-4
    assert got["i(vd1)"] == pytest.approx(got["i(vd2)"], rel=1e-4)
    assert got["i(vp1)"] == pytest.approx(got["i(vp2)"], rel=1e-4)
    # and far from the unshifted device's (30 mV near threshold is more than 30 % in current)
    assert abs(got["i(vd1)"]) > 1.3 * abs(got["i(vd3)"])
    assert abs(got["i(vp1)"]) > 1.3 * abs(got["i(vp3)"])


def draws(tmp_path, name, seed, count=60):
    netlist = "\n".join([".subckt many d g vss"] +
                        [f"N{k} d g vss vss nmos_lvt l=20n nfin={1 + k % 4}" for k in range(count)] + [".ends many"])
    text, devices = trim.add_mismatch(netlist)
    lines = [f"* agauss draws, seed {seed}", f".option seed={seed}", f'.include "{MODELS}"',
             ".option seed=1 reltol=1e-3",  # a later seed option (as the corner's header carries) is not the one used
             ".temp 25", text, "vd d 0 0.7", "vg g 0 0.3", "x1 d g 0 many", "x2 d g 0 many",
             ".control", "op", "print " + " ".join(f"@n.x{i}.n{k}[delvtrand]" for i in (1, 2) for k in range(count)),
             ".endc", ".end"]
    log = run(tmp_path, name, lines)
    values = trim.read_values(log, [f"@n.x{i}.n{k}[delvtrand]" for i in (1, 2) for k in range(count)])
    sigma = np.array([s for *_, s in devices] * 2)
    return np.array(list(values.values())), sigma


def test_agauss_draws_per_device_and_seed(tmp_path):
    a, sigma = draws(tmp_path, "seed3", 3)
    b, _ = draws(tmp_path, "seed3again", 3)
    c, _ = draws(tmp_path, "seed4", 4)
    assert np.array_equal(a, b)  # a fixed seed draws the same
    assert not np.allclose(a, c)  # another seed draws others: the deck's first seed option is in force
    count = len(a) // 2
    assert not np.allclose(a[:count], a[count:])  # each instance of a subcircuit draws its own
    z = np.concatenate([a / sigma, c / sigma])
    # 240 draws over their sigmas (15 mV / sqrt(nfin)): spread 1 within sampling error; a factor 2 or a lost
    # sqrt(nfin) would land far outside
    assert 0.8 < np.std(z) < 1.2
    assert abs(np.mean(z)) < 0.25
