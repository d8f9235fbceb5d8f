#!/usr/bin/env python3
"""The kit's decoupling cell as the lane's supply networks take it (halswing/floorplan.py, DECAP_*): its size from
the kit's LEF and its capacitance and series resistance from an ngspice AC run of its netlist at tt.

    python3 scripts/decap.py [FOLDER]      prints decap_CELL_area_um2, _ff, _esr_ohm, _ff_per_um2, _leak_pa

The cell (the kit's CDL, an nmos_rvt and a pmos_rvt whose gates the other's drain holds on) between a 0.7 V source
with 1 V of AC and ground, at 7nm_TT.pm and 25 C; its impedance Z = -1/i at 1 GHz: C = -1/(2 pi f Im Z), ESR = Re Z.
Needs $PDK_ROOT (the CDL, the models and the OSDI file) and $FLOW_HOME (the LEF); writes its deck into FOLDER (a
temporary folder by default).
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from halswing.sim import kit  # noqa: E402

LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"  # under $FLOW_HOME
MODELS = "asap7/models/ngspice/7nm_TT.pm"  # under $PDK_ROOT
OSDI = "asap7/models/osdi/bsimcmg.osdi"
F_HZ = 1e9


def lef_size(text, cell):
    """(width, height) in um of MACRO `cell` in a LEF text; ValueError when it has none or no SIZE."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise ValueError(f"the LEF has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not size:
        raise ValueError(f"MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def cell_ac(cell, folder):
    """(C in fF, ESR in ohm, leakage in pA) of the kit cell `cell` (ports VDD VSS) from an AC run at F_HZ, tt."""
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    if not (pdk / MODELS).is_file() or not (pdk / OSDI).is_file():
        raise RuntimeError(f"the kit's models or OSDI file are missing under $PDK_ROOT ({pdk})")
    folder = Path(folder)
    (folder / "init").mkdir(parents=True, exist_ok=True)
    (folder / "init" / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk / OSDI}\n")
    (folder / "cell.sp").write_text(kit.kit_cells(kit.cdl_path().read_text(), [cell]))
    lines = [f"* {cell}: AC impedance at tt", f'.include "{pdk / MODELS}"', '.include "cell.sp"', ".temp 25",
             "vdd vdd 0 dc 0.7 ac 1", f"x1 vdd 0 {cell}", ".control", "op", "print i(vdd)",
             f"ac lin 1 {F_HZ:g} {F_HZ:g}", "let z = -1/i(vdd)",
             "print real(z) imag(z)", ".endc", ".end"]
    (folder / "decap.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "decap.sp"], capture_output=True, text=True, cwd=folder, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "init")})
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR|Fatal)", log, re.M):
        raise RuntimeError(f"ngspice failed on {cell}'s AC run: {log[-600:]}")
    leak = re.search(r"^i\(vdd\)\s*=\s*(\S+)", log, re.M)
    re_z = re.search(r"^real\(z\)\s*=\s*(\S+)", log, re.M)
    im_z = re.search(r"^imag\(z\)\s*=\s*(\S+)", log, re.M)
    if not leak or not re_z or not im_z:
        raise RuntimeError(f"the AC run of {cell} printed no impedance")
    re_z, im_z = float(re_z.group(1)), float(im_z.group(1))
    if not im_z < 0:
        raise RuntimeError(f"{cell}: its impedance's imaginary part {im_z:g} is not capacitive")
    import math
    return -1e15 / (2 * math.pi * F_HZ * im_z), re_z, -1e12 * float(leak.group(1))


def main():
    from halswing import floorplan as fp
    flow = Path(os.environ.get("FLOW_HOME", ""))
    w, h = lef_size((flow / LEF).read_text(), fp.DECAP_CELL)
    with tempfile.TemporaryDirectory() as tmp:
        c, esr, leak = cell_ac(fp.DECAP_CELL, sys.argv[1] if len(sys.argv) > 1 else tmp)
    name = fp.DECAP_CELL.split("_")[0].lower()
    for key, value in (("area_um2", w * h), ("ff", c), ("esr_ohm", esr), ("ff_per_um2", c / (w * h)), ("leak_pa", leak)):
        print(f"{name}_{key} = {value:.6g}")


if __name__ == "__main__":
    main()
