#!/usr/bin/env python3
"""Bench `channel`: the fitted ladder of the 2 mm trace in ngspice against its scikit-rf model.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, .param vdd, res_scale, cap_scale, wire_scale),
works in $SIGNOFF_DIR, and prints its figures as "name = number" on stdout (notes go to stderr):

  loss_4ghz_db      insertion loss of the ladder at 4 GHz, 50 ohm ports, neighbours in 50 ohm (ngspice .ac)
  fit_error_db      largest | |S21| ngspice ladder - |S21| scikit-rf model | in dB, 10 MHz to 16 GHz (1600 points)
  pulse_error_pct   the ladder's ngspice transient response to a 125 ps pulse (10 ps edges, 50 ohm source and load)
                    against the inverse FFT of the model's S21 (delay included) applied to the same pulse; the
                    largest difference over 0 to 1.5 ns, in % of the model's pulse peak
  cap_ground_pf     the data trace's capacitance to ground, 2 mm, bumps excluded, measured by ngspice .ac at 10 MHz
                    (d driven at both ends, a and b held at 0 V); the sum of the netlist's capacitors (T lines'
                    td / z0 included) must agree within 1 %, or the bench fails
  cap_neighbour_pf  the data trace's capacitance to each neighbour, the smaller of the two, measured and checked
                    the same way

The channel netlist is build/channel/channel.spice, written at build by
`python3 scripts/make_channel.py build/channel/channel.spice`; the bench does not write it and fails when it is
missing. The model is compared at the line's scales (its R and C scaled as the ladder's are): the header's
line_res_scale and line_cap_scale when the run gives them, else its res_scale and cap_scale (line_scales).
ngspice: plain `ngspice -b` when SPICE_USERINIT_DIR is set (signoff's environment), else scripts/ngspice.sh; the log
is read for errors either way. Exit status 1 on any failure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from halswing import channel  # noqa: E402

NETLIST = ROOT / "build" / "channel" / "channel.spice"
F_LO, F_HI, N_AC = 10e6, 16e9, 1600
F_LOSS = 4e9
F_CAP = 10e6
T_STOP = 1.5e-9
CAP_AGREE = 0.01
LOG_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


class BenchError(Exception):
    pass


def note(msg):
    print(f"channel: {msg}", file=sys.stderr)


def header_scale(text, name):
    """The value of .param `name` in the header (the last one wins, as in ngspice); 1 when absent."""
    val = None
    for line in text.splitlines():
        if re.match(r"^\s*\.param\b", line, re.I):
            for m in re.finditer(rf"\b{name}\s*=\s*(\S+)", line, re.I):
                try:
                    val = float(m.group(1))
                except ValueError:
                    raise BenchError(f"header sets {name} to {m.group(1)!r}, not a number") from None
    if val is not None and not val > 0:
        raise BenchError(f"header sets {name} to {val}")
    return 1.0 if val is None else val


def line_scales(text):
    """(line_res_scale, line_cap_scale) of the header text: each its own .param when present, else res_scale or
    cap_scale (header_scale: 1 when that is absent too), as halswing/deck.py's line_scales reads a corner's header."""
    def one(name, default):
        given = any(re.match(r"^\s*\.param\b", line, re.I) and re.search(rf"\b{name}\s*=", line, re.I)
                    for line in text.splitlines())
        return header_scale(text, name if given else default)
    return one("line_res_scale", "res_scale"), one("line_cap_scale", "cap_scale")


def deck_text(header, netlist, pulse, line_res=1.0, line_cap=1.0):
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in pulse.pwl())
    step = pulse.dt
    return f"""* bench channel: the fitted ladder in 50 ohm ports (S21, loss, pulse), and its capacitances by .ac
.param cap_scale=1 res_scale=1 wire_scale=1 vdd=0.7
.include {header}
.param line_res_scale={line_res:.6g} line_cap_scale={line_cap:.6g}
.include {netlist}
* S21 and the pulse: a 50 ohm source at d_near, 50 ohm at d_far, both neighbours in 50 ohm at both ends.
* The 50 ohm port resistors define S21 and are not scaled.
Vs src 0 dc 0 ac 1 pwl({pwl})
Rsrc src dn 50
X1 dn df an af bn bf 0 hs_channel
Rload df 0 50
Ran an 0 50
Raf af 0 50
Rbn bn 0 50
Rbf bf 0 50
* Capacitances: d driven at both ends by 1 V ac, a and b held at 0 V at both ends through their own sources.
Vcd cd 0 dc 0 ac 1
Vca ca 0 dc 0
Vcb cb 0 dc 0
X2 cd cd ca ca cb cb 0 hs_channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {N_AC} {F_LO:.6e} {F_HI:.6e}
let s21re = real(2*v(df))
let s21im = imag(2*v(df))
wrdata ch_ac.txt s21re s21im
ac lin 1 {F_LOSS:.6e} {F_LOSS:.6e}
let l4re = real(2*v(df))
let l4im = imag(2*v(df))
wrdata ch_ac4.txt l4re l4im
ac lin 1 {F_CAP:.6e} {F_CAP:.6e}
let icd = imag(i(vcd))
let ica = imag(i(vca))
let icb = imag(i(vcb))
wrdata ch_cap.txt icd ica icb
tran {step:.6e} {T_STOP:.6e} 0 {step:.6e}
linearize v(df)
let vfar = v(df)
wrdata ch_tran.txt vfar
.endc
.end
"""


def run_ngspice(deck, log):
    if os.environ.get("SPICE_USERINIT_DIR"):
        cmd = ["ngspice", "-b", str(deck)]
        with open(log, "w") as fh:
            rc = subprocess.run(cmd, cwd=deck.parent, stdout=fh, stderr=subprocess.STDOUT).returncode
    else:
        cmd = [str(ROOT / "scripts" / "ngspice.sh"), str(deck), str(log)]
        rc = subprocess.run(cmd, cwd=deck.parent, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL).returncode
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    if rc != 0:
        raise BenchError(f"ngspice exited with {rc}; log {log}")
    m = LOG_ERRORS.search(text)
    if m:
        raise BenchError(f"ngspice reported {m.group(0).strip()!r}; log {log}")


def measure(work, header, netlist):
    text = Path(header).read_text()
    res_scale, cap_scale = line_scales(text)  # the line's: the ladder's R and C are scaled by these
    elements = channel.read_netlist(Path(netlist).read_text())
    caps_nl = {k: v * cap_scale for k, v in channel.netlist_caps(elements).items()}

    pulse = channel.Pulse()
    deck = work / "channel.cir"
    deck.write_text(deck_text(header, netlist, pulse, res_scale, cap_scale))
    for name in ("ch_ac.txt", "ch_ac4.txt", "ch_cap.txt", "ch_tran.txt"):
        (work / name).unlink(missing_ok=True)
    run_ngspice(deck, work / "channel.log")

    params = channel.solve_crowding(channel.TraceParams()).scaled(res_scale, cap_scale)
    ac = channel.read_wrdata(work / "ch_ac.txt", ["s21re", "s21im"])
    f = ac["frequency"]
    if f.size != N_AC or abs(f[0] - F_LO) > 1 or abs(f[-1] - F_HI) > 1e3:
        raise BenchError(f"ac sweep has {f.size} points from {f[0]} to {f[-1]} Hz")
    s_ng = ac["s21re"] + 1j * ac["s21im"]
    s_model = channel.s21(channel.model_network(params, f))
    fit_error = worst_db_error(s_ng, s_model)

    a4 = channel.read_wrdata(work / "ch_ac4.txt", ["l4re", "l4im"])
    if a4["frequency"].size != 1 or abs(a4["frequency"][0] - F_LOSS) > 1:
        raise BenchError("the 4 GHz point is missing")
    loss4 = -20 * np.log10(abs(a4["l4re"][0] + 1j * a4["l4im"][0]))

    cap = channel.read_wrdata(work / "ch_cap.txt", ["icd", "ica", "icb"])
    if cap["frequency"].size != 1 or abs(cap["frequency"][0] - F_CAP) > 1e-3:
        raise BenchError("the capacitance point is missing")
    w = 2 * np.pi * F_CAP
    # ngspice's i(V) is the current from the + node through the source: the driving source's is negative,
    # each holding source's carries the coupling current into ground, positive.
    c_total = -cap["icd"][0] / w
    c_a, c_b = cap["ica"][0] / w, cap["icb"][0] / w
    c_ground = c_total - c_a - c_b
    for name, meas, nl in (("ground", c_ground, caps_nl["d"]), ("neighbour a", c_a, caps_nl[("a", "d")]),
                           ("neighbour b", c_b, caps_nl[("b", "d")])):
        if not (meas > 0 and nl > 0) or abs(meas / nl - 1) > CAP_AGREE:
            raise BenchError(f"capacitance to {name}: {meas * 1e12:.5f} pF by ac, {nl * 1e12:.5f} pF in the netlist")
    note(f"capacitances by ac at 10 MHz: ground {c_ground * 1e12:.5f} pF, a {c_a * 1e12:.5f} pF, "
         f"b {c_b * 1e12:.5f} pF; netlist sums {caps_nl['d'] * 1e12:.5f}, {caps_nl[('a', 'd')] * 1e12:.5f}, "
         f"{caps_nl[('b', 'd')] * 1e12:.5f} pF (line_res_scale {res_scale:g}, line_cap_scale {cap_scale:g})")

    tr = channel.read_wrdata(work / "ch_tran.txt", ["vfar"])
    t_ng, v_ng = tr["time"], tr["vfar"]
    if t_ng[-1] < 0.99 * T_STOP:
        raise BenchError(f"transient stopped at {t_ng[-1]} s")
    t_m, v_m = channel.pulse_response(lambda x: channel.s21(channel.model_network(params, x)), pulse)
    pulse_err = channel.pulse_error_pct(t_m, v_m, t_ng, v_ng, (0.0, T_STOP))
    note(f"pulse peaks: model {v_m.max():.5f} V, ladder {v_ng.max():.5f} V (1 V source EMF)")
    return {
        "loss_4ghz_db": loss4,
        "fit_error_db": fit_error,
        "pulse_error_pct": pulse_err,
        "cap_ground_pf": c_ground * 1e12,
        "cap_neighbour_pf": smaller(c_a, c_b) * 1e12,
    }


def worst_db_error(s_a, s_b):
    """Largest | |a| - |b| | in dB."""
    s_a, s_b = np.asarray(s_a), np.asarray(s_b)
    if s_a.shape != s_b.shape or s_a.size == 0 or np.any(np.abs(s_a) == 0) or np.any(np.abs(s_b) == 0):
        raise BenchError("S21 records are empty, differ in length or hold zeros")
    return float(np.max(np.abs(20 * np.log10(np.abs(s_a)) - 20 * np.log10(np.abs(s_b)))))


def smaller(x, y):
    return x if x <= y else y


def main():
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        work = os.environ.get("SIGNOFF_DIR")
        if not header or not Path(header).is_file():
            raise BenchError(f"SIGNOFF_HEADER must name the corner's header file (got {header!r})")
        if not work:
            raise BenchError("SIGNOFF_DIR must name the bench's work folder")
        work = Path(work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        if not NETLIST.is_file():
            raise BenchError(f"{NETLIST} is missing: build it with python3 scripts/make_channel.py "
                             "build/channel/channel.spice")
        figures = measure(work, Path(header).resolve(), NETLIST)
    except (BenchError, ValueError, OSError) as err:
        print(f"error: channel bench failed: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
