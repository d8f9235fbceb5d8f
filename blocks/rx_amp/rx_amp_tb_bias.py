#!/usr/bin/env python3
"""Bench block_rx_bias: how well rx_amp's bias generator makes the amplifier's current follow iref.

    python3 blocks/rx_amp/rx_amp_tb_bias.py     run by signoff (bench block_rx_bias): reads $SIGNOFF_HEADER (models,
                                                the corner's .params and temperature), $SIGNOFF_NETLIST (the leaves
                                                rx_amp and rx_restore as netlisted from xschem: transistors), works
                                                in $SIGNOFF_DIR, at SIGNOFF_VDD. The temperature ends are the same
                                                bench with `--at temp=0` (ss) and `--at temp=100` (ff).

The cells as block_rx_amp (blocks/rx_amp/rx_amp_tb_dc.sp) connects them, the slice's receive half: two rx_amp on one
ib net fed by the bench's iref (benches/lib/iref.sp, through the two cells' diodes, about half each): the data
amplifier (input from a source at vdd/2, own supply) and the clock replica, input tied to output, each into 0.554 fF,
rx_restore and 0.924 fF. The current is the replica's own supply current at its threshold (the whole cell:
inverter, legs and bias generator; iref comes from the bench's vdd), the threshold its operating point.

Three decks, one ngspice run each, one thread, no .measure:
  dc        one .op a point: codes 0..12 with iref at x1; codes 0, 6, 12 with iref at x0.5 and x2.
  seeds     mismatch: a copy of the netlist with delvtrand = agauss(0, 15 mV / sqrt(nfin), 1) on every transistor
            (halswing.trim.add_mismatch, as bench rx_trim draws it), seeds 1..30 (one deck each, its
            `.option seed=N` ahead of the header's), code 6 at iref x1: the current's spread.
  startup   the supply ramped from 0 to vdd in RAMP_S through RSUP (the source's impedance), iref ramped with it; the
            replica's supply current against time, from uic at 0; settle_ns is the time from the start of the ramp
            after which the current stays within 1 % of its value at the end (the last tenth's mean), which must
            itself agree within 1 % with the dc deck's operating point at code 6 with the supply behind RSUP at the
            cells' whole current (startup_op_ua), and the last tenth must not drift by more
            than 0.2 %; else the bench fails.
Printed ("name = number"):
  idd_cC_xF_ua, ratio_cC_xF     the current at code C (0, 6, 12) with iref at F (0.5, 1, 2) times the bench's
                                value, and its ratio to K_RATIO x F x iref_bench
  ratio_min, ratio_max          over those nine points; ratio_span_pct = 100 x (max / min - 1)
  prop_half_pct, prop_double_pct  code 6: 100 x (idd(xF) / (F x idd(x1)) - 1), proportionality to iref
  code_spread_pct               100 x (max / min - 1) of the currents at codes 0, 6, 12 (iref x1)
  vmid_mv, vth_code0_mv .. vth_code12_mv (minus vdd/2), lsb_min_mv, lsb_max_mv, lsb_mid_mv, range_lo_mv, range_hi_mv,
  vth6_x0p5_mv, vth6_x2_mv     the threshold trim's figures (iref x1) and code 6's threshold at x0.5 and x2
  seed_idd_mean_ua, seed_idd_sigma_ua, seed_idd_min_ua, seed_idd_max_ua, seed_3sigma_pct (100 x 3 sigma / mean),
  seed_span_pct (100 x (max - min) / mean / 2, the half-span), mismatch_samples
  settle_ns, startup_final_ua, startup_op_ua, startup_drift_pct
Exits non-zero when a run fails, a value is missing or not finite, or a check above fails.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from halswing import trim  # noqa: E402
from halswing.deck import IREF, code_bits, line_scale_lines  # noqa: E402
from halswing.sim.ngspice import Setup, run_ngspice  # noqa: E402
from halswing.sim.waves import read_wrdata  # noqa: E402

# The present bias generator's intended ratio of the amplifier's current to the bench's iref: each cell's diode
# takes half of iref, its cascoded mirror pulls 3/4 of that out of the copy, and the header lets the p half carry
# 17 times the copy's current: 17 x 3/4 / 2 = 6.375 (63.75 uA for iref_bench = 10 uA).
K_RATIO = 17 * 0.75 / 2
CODES = range(13)
ENDS = (0, 6, 12)
FACTORS = (0.5, 1.0, 2.0)
SEEDS = range(1, 31)
RSUP = 10.0  # ohm, the supply's source impedance in the start-up deck
RAMP_S = 20e-9  # the supply's ramp from 0 to vdd
TSTOP_S = 400e-9
TSTEP_S = 0.1e-9
SETTLE_TOL = 0.01


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def tag(factor):
    return f"x{factor:g}".replace(".", "p")


# ------------------------------------------------------------------------------------------------- measurements

def settle_time(t, x, final, tol=SETTLE_TOL):
    """The first time after which x stays within tol x |final| of final: the sample after the last one outside.
    Raises ValueError on arrays of unequal length, fewer than 3 samples, a time that does not increase, a value
    that is not finite, a final value of 0 or not finite, or an x whose last sample is outside the band."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 3:
        raise ValueError(f"settle_time: need two equal 1-d arrays of 3 or more samples, got {t.shape}, {x.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("settle_time: a sample is not finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError("settle_time: time does not increase")
    if not math.isfinite(final) or final == 0:
        raise ValueError(f"settle_time: final value {final!r}")
    outside = np.abs(x - final) > tol * abs(final)
    if outside[-1]:
        raise ValueError("settle_time: the last sample is outside the band: not settled")
    where = np.nonzero(outside)[0]
    return float(t[0] if len(where) == 0 else t[where[-1] + 1])


def spread(values):
    """mean, sample sigma, min, max, 100 x 3 sigma / mean and 100 x (max - min) / 2 / mean of the values.
    Raises ValueError on fewer than 2 values, a value that is not finite or a mean that is not positive."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)):
        raise ValueError(f"spread: need 2 or more finite values, got {values!r}")
    mean = float(v.mean())
    if mean <= 0:
        raise ValueError(f"spread: mean {mean} is not positive")
    sigma = float(v.std(ddof=1))
    return dict(mean=mean, sigma=sigma, min=float(v.min()), max=float(v.max()), three_sigma_pct=300 * sigma / mean,
                half_span_pct=50 * (float(v.max()) - float(v.min())) / mean)


def steps(vth):
    """Steps between neighbouring codes' thresholds (codes 0..12): (list, smallest, largest, mean of 5-6 and 6-7).
    Raises ValueError unless there are 13 finite thresholds."""
    v = np.asarray(vth, dtype=float)
    if v.shape != (13,) or not np.all(np.isfinite(v)):
        raise ValueError(f"steps: need 13 finite thresholds, got {vth!r}")
    d = np.diff(v)
    return d, float(d.min()), float(d.max()), float((d[5] + d[6]) / 2)


# ------------------------------------------------------------------------------------------------- decks

ROOT = Path(__file__).resolve().parent.parent.parent


def cells(netlist, header):
    return [f'.include "{header}"', line_scale_lines(header), f'.include "{netlist}"',
            f'.include "{ROOT / "benches" / "lib" / "iref.sp"}"',
            f'.include "{ROOT / "benches" / "lib" / "refline.sp"}"', f'.include "{ROOT / "spice" / "rx_vref.sp"}"',
            ".param irefd={iref_bench}"]


def circuit(supply, code_src):
    """The slice's receive half as block_rx_amp has it: the data amplifier (own supply vdda) and the clock replica
    (input tied to output, supply rs) on one ib net fed from `supply`; code bits from `code_src(i)` (their sources)."""
    return ["vss vss 0 0", f"vddd vdd {supply} 0", f"vdda vdda {supply} 0", f"vrep rs {supply} 0",
            f"xvref vref {supply} vss bench_vref",
            *[code_src(i) for i in range(12)],
            "xamp vin ao " + " ".join(f"c{i}" for i in range(12)) + " ib vref vdda vss rx_amp",
            "cwao ao vss {0.554f*cap_scale*wire_scale}", "xres ao dr vdd vss rx_restore",
            "cwdr dr vss {0.924f*cap_scale*wire_scale}",
            "xrep fb fb " + " ".join(f"c{i}" for i in range(12)) + " ib vref rs vss rx_amp",
            "cwfb fb vss {0.554f*cap_scale*wire_scale}", "xrepr fb fbr vdd vss rx_restore",
            "cwfbr fbr vss {0.924f*cap_scale*wire_scale}"]


def set_code(code):
    """Control lines that set the code bits' sources to thermometer code `code` (vddv holds v(vdd))."""
    return [f"alter vc{i} dc = {'$&vddv' if bit else '0'}" for i, bit in enumerate(code_bits(code))]


def static_circuit():
    return ["vsup vsup 0 {vdd}", "iref vsup ib {irefd}", "vin vin vss {vdd/2}",
            *circuit("vsup", lambda i: f"vc{i} c{i} vss {{vdd}}")]


def dc_deck(netlist, header):
    lines = ["* block_rx_bias: dc", *cells(netlist, header), *static_circuit(),
             ".control", "set num_threads=1", "op", "let vddv = v(vdd)", "let vmid = v(vref)",
             "echo \"vmid_v = $&vmid\""]
    points = [(c, 1.0) for c in CODES] + [(c, f) for f in (0.5, 2.0) for c in ENDS]
    for code, factor in points:
        lines += [f"alterparam irefd = {factor:g}*iref_bench", "reset", "let vddv = v(vdd)", *set_code(code), "op",
                  "let ii = -i(vrep)", "let vv = v(fb)",
                  f"echo \"idd_c{code}_{tag(factor)} = $&ii\"", f"echo \"vth_c{code}_{tag(factor)} = $&vv\""]
    # The start-up's end point (startup_deck): code 6, iref x1, the cells' supply behind RSUP at their whole current
    # (the code bits stay at vdd, as the start-up's sources do); one step: the current's change between the two points
    # changes the drop in the same proportion (1.4 % of it on the fifth cut of rx_amp's loop on vref), which a second
    # step would take in.
    lines += ["alterparam irefd = 1*iref_bench", "reset", "let vddv = v(vdd)", *set_code(6), "op",
              f"let vsend = v(vsup) + {RSUP:g} * i(vsup)", "alter vsup dc = $&vsend", "op", "let ii = -i(vrep)",
              "echo \"idd_c6_rsup = $&ii\""]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def seed_deck(netlist, header, seed):
    lines = [f"* block_rx_bias: mismatch seed {seed}", f".option seed={seed}", *cells(netlist, header),
             *static_circuit(), ".control", "set num_threads=1", "op", "let vddv = v(vdd)", *set_code(6), "op",
             "let ii = -i(vrep)", "let vv = v(fb)", "echo \"idd_seed = $&ii\"", "echo \"vth_seed = $&vv\"",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(netlist, header):
    """The supply a ramp 0 -> vdd in RAMP_S behind RSUP into node vs; iref, the code bits at 1 (c6..c11, code 6) and
    the data input's vdd/2 ramped with it (a reference and a register that come up with the supply)."""
    ramp = lambda level: f"PWL(0 0 {RAMP_S:g} {{{level}}})"  # noqa: E731
    lines = ["* block_rx_bias: start-up", *cells(netlist, header),
             f"vramp vramp 0 {ramp('vdd')}", f"rsup vramp vs {RSUP:g}", f"iref vs ib {ramp('irefd')}",
             f"vin vin vss {ramp('vdd/2')}",
             *circuit("vs", lambda i: f"vc{i} c{i} vss {'0' if i < 6 else ramp('vdd')}"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {TSTEP_S:g} {TSTOP_S:g} 0 {TSTEP_S:g} uic", "let irep = -i(vrep)", "let vrf = v(vref)",
             "wrdata startup.dat irep vrf", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------- main

def main():
    setup = Setup.from_environment()
    folder = setup.folder
    text = setup.netlist.read_text()
    log = run_ngspice(dc_deck(setup.netlist, setup.header), folder / "bias_dc.sp", minutes=10)
    names = [f"idd_c{c}_x1" for c in CODES] + [f"vth_c{c}_x1" for c in CODES] + ["vmid_v"]
    names += [f"{q}_c{c}_{tag(f)}" for q in ("idd", "vth") for f in (0.5, 2.0) for c in ENDS]
    names.append("idd_c6_rsup")
    v = trim.read_values(log, names)
    iref = IREF
    ratios = []
    for f in FACTORS:
        for c in ENDS:
            idd = v[f"idd_c{c}_{tag(f)}"]
            if not idd > 0:
                raise RuntimeError(f"current at code {c}, iref x{f:g} is {idd}: not positive")
            say(f"idd_c{c}_{tag(f)}_ua", idd * 1e6)
            ratios.append(idd / (K_RATIO * f * iref))
            say(f"ratio_c{c}_{tag(f)}", ratios[-1])
    say("k_ratio", K_RATIO)
    say("ratio_min", min(ratios))
    say("ratio_max", max(ratios))
    say("ratio_span_pct", 100 * (max(ratios) / min(ratios) - 1))
    say("prop_half_pct", 100 * (v["idd_c6_x0p5"] / (0.5 * v["idd_c6_x1"]) - 1))
    say("prop_double_pct", 100 * (v["idd_c6_x2"] / (2 * v["idd_c6_x1"]) - 1))
    ends = [v[f"idd_c{c}_x1"] for c in ENDS]
    say("code_spread_pct", 100 * (max(ends) / min(ends) - 1))
    vmid = v["vmid_v"]
    say("vmid_mv", vmid * 1e3)
    vth = [v[f"vth_c{c}_x1"] for c in CODES]
    for c in CODES:
        say(f"vth_code{c}_mv", (vth[c] - vmid) * 1e3)
    d, lo, hi, mid = steps(vth)
    say("lsb_min_mv", lo * 1e3)
    say("lsb_max_mv", hi * 1e3)
    say("lsb_mid_mv", mid * 1e3)
    say("range_lo_mv", (vth[0] - vmid) * 1e3)
    say("range_hi_mv", (vth[12] - vmid) * 1e3)
    say("vth6_x0p5_mv", (v["vth_c6_x0p5"] - vmid) * 1e3)
    say("vth6_x2_mv", (v["vth_c6_x2"] - vmid) * 1e3)

    mis, devices = trim.add_mismatch(text)
    used = [x for x in devices if x[0] in ("rx_amp", "rx_restore")]
    if len([x for x in used if x[0] == "rx_amp"]) < 27:
        raise RuntimeError(f"the netlist's rx_amp holds fewer transistors than drawn: {used}")
    mnet = folder / "cells_mismatch.spice"
    mnet.write_text(mis)
    seed_idd, seed_vth = [], []
    for seed in SEEDS:
        log = run_ngspice(seed_deck(mnet, setup.header, seed), folder / f"bias_seed_{seed}.sp", minutes=10)
        s = trim.read_values(log, ["idd_seed", "vth_seed"])
        seed_idd.append(s["idd_seed"] * 1e6)
        seed_vth.append((s["vth_seed"] - vmid) * 1e3)
        print(f"seed {seed}: idd {seed_idd[-1]:.3f} uA, vth - vmid {(s['vth_seed'] - vmid) * 1e3:.2f} mV", flush=True)
    if len(set(round(x, 6) for x in seed_idd)) < len(seed_idd) // 2:
        raise RuntimeError("the seeds' currents repeat: the decks' seeds are not in force")
    sp = spread(seed_idd)
    say("mismatch_samples", len(seed_idd))
    say("seed_idd_mean_ua", sp["mean"])
    say("seed_idd_sigma_ua", sp["sigma"])
    say("seed_idd_min_ua", sp["min"])
    say("seed_idd_max_ua", sp["max"])
    say("seed_3sigma_pct", sp["three_sigma_pct"])
    say("seed_span_pct", sp["half_span_pct"])
    vt = np.asarray(seed_vth)
    say("seed_vth_mean_mv", float(vt.mean()))
    say("seed_vth_sigma_mv", float(vt.std(ddof=1)))
    say("seed_vth_min_mv", float(vt.min()))
    say("seed_vth_max_mv", float(vt.max()))

    run_ngspice(startup_deck(setup.netlist, setup.header), folder / "bias_startup.sp", minutes=20)
    table = read_wrdata(folder / "startup.dat", ["irep", "vrf"])
    t, i, vr = np.asarray(table["time"]), np.asarray(table["irep"]), np.asarray(table["vrf"])
    tail = t >= 0.9 * t[-1]
    final = float(i[tail].mean())
    drift = 100 * (float(i[tail][-1]) - float(i[tail][0])) / final
    say("startup_final_ua", final * 1e6)
    say("startup_drift_pct", drift)
    if abs(drift) > 0.2:
        raise RuntimeError(f"start-up: the current still drifts {drift:.3f} % over the last tenth")
    say("startup_op_ua", v["idd_c6_rsup"] * 1e6)
    if abs(final / v["idd_c6_rsup"] - 1) > 0.01:
        raise RuntimeError(f"start-up: the end current {final * 1e6:.3f} uA is not the operating point's "
                           f"{v['idd_c6_rsup'] * 1e6:.3f} uA (code 6, the supply behind {RSUP:g} ohm) within 1 %")
    say("settle_ns", settle_time(t, i, final) * 1e9)
    vr_final = float(vr[tail].mean())
    say("vref_final_mv", vr_final * 1e3)
    say("vref_settle_ns", settle_time(t, vr, vr_final) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"block_rx_bias failed: {error}", file=sys.stderr)
        sys.exit(1)
