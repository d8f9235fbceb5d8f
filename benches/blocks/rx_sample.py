#!/usr/bin/env python3
"""rx_sample: block bench of the receiver's sampling chain and clock leaves (rx_clkbuf, rx_div2, rx_saff, rx_demux2).

    python3 benches/blocks/rx_sample.py [--corner tt|ss|ff] [--cells DIR] [--work DIR] [--no-sweep]

The chain, as transistors (schematic netlists from xschem, with the levels' estimated wire loads):
  in   a 4 GHz full-swing clock: PWL (15 ps edges) -> kit INVx1 -> kit INVx2 (a stand-in for rx_restore) -> in,
       1.2 fF of wire (6 um, as in rx_clock) -> rx_clkbuf -> ck, ckb.
  ck, ckb  each loaded by eight rx_saff clock inputs (the real bit's flop and seven load bits' flops whose d is tied
       to vss), rx_div2's clock inputs and 32 fF of wire (160 um of clock spine, as in halswing_slice).
  rx_div2 -> ck2, ck2b, ck2q, ck2qb, each loaded by eight rx_demux2 clock inputs (the real bit's and seven load
       bits' demuxes, d tied to vss) and 32 fF of wire.
  d    rail-to-rail PRBS7 at 8 Gb/s: PWL (15 ps edges) -> kit INVx1 -> kit INVx2 -> d, 2 fF of wire (10 um, as in
       rx_slice), into two rx_saff (one on ck, one on ckb); their q (1.2 fF each) into two rx_demux2:
       rxd0, rxd2 = the ck flop's demux (ck2, ck2b); rxd1, rxd3 = the ckb flop's demux (ck2q, ck2qb).
       Each rxd carries 3 fF of wire and a kit INVx1 (the deserialiser's input).
Supplies, all at {vdd}: vddc feeds rx_clkbuf and rx_div2 (the clock path), vddd the real bit's two flops and two
demuxes, vddl the seven load bits' flops and demuxes, vbench the kit inverters of the sources (not counted).

Runs, one ngspice process at a time, one thread each:
  cal    24 bits: finds the delay from the data source to d against the flops' clock edges at their ck pins, so
         that d's crossings can be placed midway between consecutive sampling edges (ck rising, ckb rising).
  main   16 preamble bits, 127 checked bits of PRBS7 (from 0x7F), 8 tail bits, d placed mid-eye. Each rxd is
         sampled once per 2 GHz period, 250 ps after its own capturing clock edge (the middle of its stable
         window); halswing.measure.align finds the bit order, the divider's start phase included, and counts
         the errors. Figures below are taken over the checked bits.
  sweep  48 checked bits, d shifted later (setup side) or earlier (hold side) by a bisection to 1 ps, 7 runs a
         side; a run passes when align finds no error at the main run's latency and order (a shift of a whole
         bit, which align would also accept, fails). setup_ps is the smallest time from d's last crossing to a
         sampling edge in the last passing run on the late side; hold_ps the smallest time from a sampling edge
         to d's next crossing in the last passing run on the early side (50 % crossings at the pins).

Printed ("name = number"): bit_errors, bits_checked, latency_ui, rx_order (the rxd index carrying bits 4k, 4k+1,
4k+2, 4k+3, as four digits), clk_to_q_ps and clk_to_q_min_ps (ck or ckb rising to q, both flops), demux_clk_to_q_ps
(capturing edge to rxd), q_stable_ps (500 ps less the spread of the rxd crossings about their capturing edges, less
their 10-90 % time), skew_ps (the larger |mean| of ck rising against ckb falling and ck falling against ckb rising),
ck_duty_pct, ckb_after_ck_ps (ckb rising after ck rising, ideally 125), ck/ckb rise and fall (10-90 %, worst edge),
ck2_rise_ps and ck2_fall_ps (worst of the four divider outputs), setup_ps, hold_ps, window_ps, and energies in fJ a
bit over the checked window: e_clk_fj_per_bit = E(vddc) / 8 / bits (the slice's eighth of the clock path),
e_rx_fj_per_bit = E(vddd) / bits (the real bit's flops and demuxes), e_load_fj_per_bit = E(vddl) / 8 / bits (the load
bits' flops at an eighth, which the lane counts with vddc).
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from halswing import measure, waves  # noqa: E402
from halswing.lane import nrz_breakpoints, pwl  # noqa: E402

UI = 125e-12
EDGE = 15e-12
CELLS = ["rx_clkbuf", "rx_div2", "rx_saff", "rx_demux2"]
KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]
CORNERS = {  # the specification's corners: models, vdd, temperature, res/cap scale
    "tt": ("7nm_TT.pm", 0.700, 25, 1.00),
    "ss": ("7nm_SS.pm", 0.665, 100, 1.15),
    "ff": ("7nm_FF.pm", 0.735, 0, 0.85),
}
T_CLK0 = 400e-12  # first rising edge of the clock at its PWL source
N_LOAD = 7  # load bits on the clock spine besides the real bit
OUTS = [("rxd0", "ck2"), ("rxd1", "ck2q"), ("rxd2", "ck2b"), ("rxd3", "ck2qb")]  # output and its capturing clock
PROBES = ["v(in)", "v(ck)", "v(ckb)", "v(ck2)", "v(ck2b)", "v(ck2q)", "v(ck2qb)", "v(d)", "v(qa)", "v(qb)",
          "v(rxd0)", "v(rxd1)", "v(rxd2)", "v(rxd3)", "i(vvddc)", "i(vvddd)", "i(vvddl)"]


# ---------------------------------------------------------------------------------------------- measurements

def directed(t, v, level, t0, t1):
    """Crossings of `level` in [t0, t1] split into (rising, falling), by the sign of v just after each crossing."""
    tc = measure.crossings(t, v, level, t0, t1)
    after = np.interp(np.minimum(tc + 0.2e-12, t[-1]), t, v)
    before = np.interp(np.maximum(tc - 0.2e-12, t[0]), t, v)
    up = after > before
    return tc[up], tc[~up]


def transition_times(t, v, lo, hi, t0, t1):
    """10-90 style transition times between levels lo < hi in [t0, t1]: (rise times, fall times).

    A rise is a crossing of lo followed by a crossing of hi with no other crossing between; a fall the reverse.
    Raises ValueError when the window holds neither.
    """
    if not lo < hi:
        raise ValueError("need lo < hi")
    ev = sorted([(x, 0) for x in measure.crossings(t, v, lo, t0, t1)] +
                [(x, 1) for x in measure.crossings(t, v, hi, t0, t1)])
    rise, fall = [], []
    for (ta, la), (tb, lb) in zip(ev[:-1], ev[1:]):
        if la == 0 and lb == 1 and np.interp(tb, t, v) >= np.interp(ta, t, v):
            rise.append(tb - ta)
        elif la == 1 and lb == 0:
            fall.append(tb - ta)
    if not rise and not fall:
        raise ValueError("no transition between the two levels in the window")
    return np.array(rise), np.array(fall)


def margins(edges, data_crossings):
    """For each sampling edge with a data crossing on each side: (edge - last crossing before, next after - edge).

    Returns the smallest setup-side and the smallest hold-side margin over the edges. Raises ValueError when no
    edge has a crossing before it or none has one after it.
    """
    dc = np.sort(np.asarray(data_crossings, float))
    before, after = [], []
    for s in np.asarray(edges, float):
        k = np.searchsorted(dc, s)
        if k > 0:
            before.append(s - dc[k - 1])
        if k < len(dc):
            after.append(dc[k] - s)
    if not before or not after:
        raise ValueError("no data crossing on one side of the sampling edges")
    return float(min(before)), float(min(after))


def delay_to(edges, later):
    """For each time in `later`, its delay from the last of `edges` at or before it; times before every edge are dropped."""
    e = np.sort(np.asarray(edges, float))
    later = np.asarray(later, float)
    k = np.searchsorted(e, later, side="right") - 1
    keep = k >= 0
    if not np.any(keep):
        raise ValueError("no time follows an edge")
    return later[keep] - e[k[keep]]


def skew_pair(rise_a, fall_b):
    """Mean of (nearest crossing in fall_b) - (each crossing in rise_a): the crossing skew of complementary clocks."""
    fb = np.sort(np.asarray(fall_b, float))
    if len(fb) == 0 or len(rise_a) == 0:
        raise ValueError("no edge to pair")
    k = np.clip(np.searchsorted(fb, rise_a), 1, len(fb) - 1)
    near = np.where(np.abs(fb[k] - rise_a) < np.abs(fb[k - 1] - rise_a), fb[k], fb[k - 1])
    return float(np.mean(near - np.asarray(rise_a, float)))


# ---------------------------------------------------------------------------------------------- decks

def netlist_text(cells_dir, work):
    """The four leaves netlisted by xschem (scripts/netlist.sh), their top .subckt uncommented for ngspice."""
    net = work / "netlist"
    out = []
    for cell in CELLS:
        sch = Path(cells_dir) / f"{cell}.sch"
        subprocess.run([str(ROOT / "scripts/netlist.sh"), str(net), str(sch)], check=True)
        for line in (net / f"{cell}.spice").read_text().splitlines():
            if line.startswith("**.subckt") or line.startswith("**.ends"):
                line = line[2:]
            elif line.strip().lower() == ".end":
                continue
            out.append(line)
    return "\n".join(out)


def deck(corner, leaves, kit, bits, t_d_first, t_end, wrfile):
    model, vdd, temp, scale = CORNERS[corner]
    n_clk = int(np.ceil((t_end - T_CLK0) / (2 * UI))) + 4
    clk_bits = np.array([0] + [1, 0] * n_clk, np.uint8)
    lines = [f"* rx_sample at {corner}: {model}, vdd {vdd} V, {temp} C, res_scale = cap_scale = {scale}",
             f".param vdd={vdd} cap_scale={scale} res_scale={scale} wire_scale=1",
             f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/{model}",
             f".temp {temp}", ".option klu", f'.include "{kit}"', leaves,
             "vvddc vddc 0 {vdd}", "vvddd vddd 0 {vdd}", "vvddl vddl 0 {vdd}", "vbench vbench 0 {vdd}"]
    # clock source: PWL -> INVx1 -> INVx2 -> in (PWL carries the clock, two inversions)
    tt, vv = nrz_breakpoints(clk_bits, T_CLK0 - UI, UI, vdd, edge=EDGE)
    lines += [pwl(tt, vv, "vcks", "cks"), "xcks1 cks vbench 0 cks1 INVx1_ASAP7_75t_R",
              "xcks2 cks1 vbench 0 in INVx2_ASAP7_75t_R", "cwin in 0 {1.2f*cap_scale*wire_scale}"]
    # data source: PWL -> INVx1 -> INVx2 -> d
    tt, vv = nrz_breakpoints(bits, t_d_first, UI, vdd, edge=EDGE)
    lines += [pwl(tt, vv, "vds", "ds"), "xds1 ds vbench 0 ds1 INVx1_ASAP7_75t_R",
              "xds2 ds1 vbench 0 d INVx2_ASAP7_75t_R", "cwd d 0 {2f*cap_scale*wire_scale}"]
    # the clock path
    lines += ["xbuf in ck ckb vddc 0 rx_clkbuf", "xdiv ck ck2 ck2b ckb ck2q ck2qb vddc 0 rx_div2"]
    for n in ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb"):
        lines.append(f"cw{n} {n} 0 {{32f*cap_scale*wire_scale}}")
    # the real bit
    lines += ["xsa d ck qa qab vddd 0 rx_saff", "xsb d ckb qb qbb vddd 0 rx_saff",
              "xdma qa ck2 ck2b rxd0 rxd2 vddd 0 rx_demux2", "xdmb qb ck2q ck2qb rxd1 rxd3 vddd 0 rx_demux2",
              "cwqa qa 0 {1.2f*cap_scale*wire_scale}", "cwqb qb 0 {1.2f*cap_scale*wire_scale}"]
    for k in range(4):
        lines += [f"cwr{k} rxd{k} 0 {{3f*cap_scale*wire_scale}}", f"xlr{k} rxd{k} vbench 0 lr{k} INVx1_ASAP7_75t_R"]
    # the seven load bits
    for k in range(1, N_LOAD + 1):
        lines += [f"xlsa{k} 0 ck ls{k}a lsb{k}a vddl 0 rx_saff", f"xlsb{k} 0 ckb ls{k}b lsb{k}b vddl 0 rx_saff",
                  f"xlda{k} 0 ck2 ck2b ld{k}a0 ld{k}a1 vddl 0 rx_demux2",
                  f"xldb{k} 0 ck2q ck2qb ld{k}b0 ld{k}b1 vddl 0 rx_demux2"]
    lines += [f".tran 0.5p {t_end:.5e} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wrfile} " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text, work):
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"
    done = subprocess.run([str(ROOT / "scripts/ngspice.sh"), str(path), str(log)], cwd=work)
    if done.returncode != 0:
        raise SystemExit(f"rx_sample: ngspice failed on {path} (see {log})")
    return waves.read_wrdata(work / f"{name}.dat", PROBES)


# ---------------------------------------------------------------------------------------------- figures

def sampling_edges(w, vdd, t0, t1):
    ck_r, _ = directed(w["time"], w["v(ck)"], vdd / 2, t0, t1)
    ckb_r, _ = directed(w["time"], w["v(ckb)"], vdd / 2, t0, t1)
    return np.sort(np.concatenate([ck_r, ckb_r]))


def streams_of(w, vdd, t0, t1):
    t = w["time"]
    out = []
    for rxd, clk in OUTS:
        rise, _ = directed(t, w[f"v({clk})"], vdd / 2, t0, t1)
        times = rise + 2 * UI
        times = times[times < t[-1]]
        out.append(measure.sample(t, w[f"v({rxd})"], vdd / 2, times))
    return out


class Chain:
    def __init__(self, corner, leaves, kit, work):
        self.corner, self.leaves, self.kit, self.work = corner, leaves, kit, work
        self.vdd = CORNERS[corner][1]
        self.t_d_first = None

    def pattern(self, n_checked):
        pre = measure.prbs7(16, state=0x35)
        chk = measure.prbs7(n_checked)
        tail = measure.prbs7(8, state=0x1B)
        return np.concatenate([pre, chk, tail]).astype(np.uint8), len(pre), len(chk)

    def t_bits(self, n_pre, shift):
        """First bit's start at the source, and the start of the checked bits at the source."""
        t0 = self.t_d_first + shift
        return t0, t0 + n_pre * UI

    def calibrate(self):
        bits, n_pre, _ = self.pattern(8)
        guess = T_CLK0 + 10 * UI - UI / 2  # data's first bit starts half a UI before a clock edge, plus 10 UI
        t_end = guess + (len(bits) + 2) * UI
        w = run("cal", deck(self.corner, self.leaves, self.kit, bits, guess, t_end, "cal.dat"), self.work)
        t = w["time"]
        t0, t1 = guess + 6 * UI, t_end - UI
        edges = sampling_edges(w, self.vdd, t0 - UI, t1)
        dc = measure.crossings(t, w["v(d)"], self.vdd / 2, t0, t1)
        mids = 0.5 * (edges[1:] + edges[:-1])
        k = np.clip(np.searchsorted(mids, dc), 1, len(mids) - 1)
        near = np.where(np.abs(mids[k] - dc) < np.abs(mids[k - 1] - dc), mids[k], mids[k - 1])
        err = float(np.median(dc - near))
        self.t_d_first = guess - err
        return err

    def simulate(self, name, n_checked, shift):
        bits, n_pre, n_chk = self.pattern(n_checked)
        t_first, t_chk = self.t_bits(n_pre, shift)
        t_end = t_first + (len(bits) + 6) * UI
        w = run(name, deck(self.corner, self.leaves, self.kit, bits, t_first, t_end, f"{name}.dat"), self.work)
        # streams start 8 UI before the unshifted checked bits reach the flops, whatever the shift, so that a
        # shift moves no sample in or out at the start and the latency keeps its meaning across the sweep
        t_from = self.t_bits(n_pre, 0.0)[1] - 8 * UI
        streams = streams_of(w, self.vdd, t_from, w["time"][-1] - 3 * UI)
        return w, bits[n_pre:n_pre + n_chk], streams, (t_chk, t_chk + n_chk * UI)


def figures(ch, w, win):
    t, vdd = w["time"], ch.vdd
    t0, t1 = win
    # the checked bits' passage through the flops (the source-to-flop delay is under 2 UI)
    f0, f1 = t0 + UI, t1 + UI
    out = {}
    ck_r, ck_f = directed(t, w["v(ck)"], vdd / 2, f0, f1)
    ckb_r, ckb_f = directed(t, w["v(ckb)"], vdd / 2, f0, f1)
    s1, s2 = skew_pair(ck_r, ckb_f), skew_pair(ck_f, ckb_r)
    out["skew_ps"] = 1e12 * max(abs(s1), abs(s2))
    out["skew_rise_ps"], out["skew_fall_ps"] = 1e12 * s1, 1e12 * s2
    high = delay_to(ck_r, ck_f)
    period = np.diff(ck_r)
    out["ck_duty_pct"] = 100 * float(np.mean(high)) / float(np.mean(period))
    out["ckb_after_ck_ps"] = 1e12 * float(np.mean(delay_to(ck_r, ckb_r)))
    for n in ("ck", "ckb"):
        r, f = transition_times(t, w[f"v({n})"], 0.1 * vdd, 0.9 * vdd, f0, f1)
        out[f"{n}_rise_ps"], out[f"{n}_fall_ps"] = 1e12 * r.max(), 1e12 * f.max()
    r2, f2 = [], []
    for n in ("ck2", "ck2b", "ck2q", "ck2qb"):
        r, f = transition_times(t, w[f"v({n})"], 0.1 * vdd, 0.9 * vdd, f0, f1)
        r2.append(r.max()), f2.append(f.max())
    out["ck2_rise_ps"], out["ck2_fall_ps"] = 1e12 * max(r2), 1e12 * max(f2)
    tcq = np.concatenate([delay_to(ck_r, measure.crossings(t, w["v(qa)"], vdd / 2, f0, f1)),
                          delay_to(ckb_r, measure.crossings(t, w["v(qb)"], vdd / 2, f0, f1))])
    out["clk_to_q_ps"], out["clk_to_q_min_ps"] = 1e12 * tcq.max(), 1e12 * tcq.min()
    dq, qt = [], []
    for rxd, clk in OUTS:
        rise, _ = directed(t, w[f"v({clk})"], vdd / 2, f0, f1 + 4 * UI)
        dq.append(delay_to(rise, measure.crossings(t, w[f"v({rxd})"], vdd / 2, f0 + 2 * UI, f1 + 4 * UI)))
        r, f = transition_times(t, w[f"v({rxd})"], 0.1 * vdd, 0.9 * vdd, f0 + 2 * UI, f1 + 4 * UI)
        qt.append(max(r.max() if len(r) else 0, f.max() if len(f) else 0))
    dq = np.concatenate(dq)
    out["demux_clk_to_q_ps"] = 1e12 * dq.max()
    out["q_stable_ps"] = 1e12 * (4 * UI - (dq.max() - dq.min()) - max(qt))
    # energy over a whole number of 2 GHz periods of the checked bits' passage
    nb = int((f1 - f0) / (4 * UI)) * 4
    e_rx = measure.energy_pj_per_bit(t, -w["i(vvddd)"], -w["i(vvddc)"], vdd, f0, f0 + nb * UI, nb)
    e_ld = measure.energy_pj_per_bit(t, -w["i(vvddl)"], -w["i(vvddc)"], vdd, f0, f0 + nb * UI, nb)
    # halswing.measure gives pJ a bit: data = E_data / nb, clock = E_clock / 8 / nb
    out["e_clk_fj_per_bit"] = 1e3 * e_rx.clock
    out["e_rx_fj_per_bit"] = 1e3 * e_rx.data
    out["e_load_fj_per_bit"] = 1e3 * e_ld.data / 8
    out["energy_bits"] = nb
    return out


def passes(ch, name, shift, ref=None):
    """Run the sweep pattern with d shifted by `shift`; it passes when align finds every bit right at the
    reference alignment's latency and order (a slip of whole bits gives another latency and fails)."""
    w, sent, streams, win = ch.simulate(name, 48, shift)
    try:
        found = measure.align(sent, streams, max_latency=40, max_skew=1)
    except ValueError:
        return False, w, win, None
    same = ref is None or (found.latency, found.order) == (ref.latency, ref.order)
    return same and found.bit_errors == 0 and found.bits_checked == len(sent), w, win, found


def bisect(ch, side, span=80e-12, steps=7):
    """Largest |shift| (s) on `side` (+1 later, -1 earlier) at which the chain still passes; its waveforms."""
    ok, w, win, ref = passes(ch, f"sw{'p' if side > 0 else 'm'}0", 0.0)
    if not ok:
        raise SystemExit("rx_sample: the sweep pattern fails at mid-eye")
    lo, hi, best = 0.0, span, (w, win)
    for k in range(steps):
        mid = 0.5 * (lo + hi)
        ok, w, win, _ = passes(ch, f"sw{'p' if side > 0 else 'm'}{k + 1}", side * mid, ref)
        if ok:
            lo, best = mid, (w, win)
        else:
            hi = mid
    return lo, best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--work", default=None)
    ap.add_argument("--no-sweep", action="store_true")
    args = ap.parse_args(argv)
    work = Path(args.work or ROOT / "build/work/rx_sample" / args.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    kit = work / "kit_cells.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/kitcells.py"), str(kit), *KIT], check=True)
    ch = Chain(args.corner, netlist_text(args.cells, work), kit, work)
    err = ch.calibrate()
    print(f"cal_offset_ps = {err * 1e12:.2f}")
    w, sent, streams, win = ch.simulate("main", 127, 0.0)
    found = measure.align(sent, streams, max_latency=40, max_skew=1)
    print(f"bit_errors = {found.bit_errors}")
    print(f"bits_checked = {found.bits_checked}")
    print(f"latency_ui = {found.latency}")
    print(f"rx_order = {''.join(str(k) for k in found.order)}")
    edges = sampling_edges(w, ch.vdd, win[0] + UI, win[1] + UI)
    dcr = measure.crossings(w["time"], w["v(d)"], ch.vdd / 2, win[0], win[1] + 2 * UI)
    s, h = margins(edges, dcr)
    print(f"mid_setup_ps = {s * 1e12:.2f}")
    print(f"mid_hold_ps = {h * 1e12:.2f}")
    for k, v in figures(ch, w, win).items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if found.bit_errors or found.bits_checked != len(sent):
        raise SystemExit("rx_sample: the chain does not carry the bits at mid-eye")
    if args.no_sweep:
        return
    late, (wl, winl) = bisect(ch, +1)
    early, (we, wine) = bisect(ch, -1)
    sl, _ = margins(sampling_edges(wl, ch.vdd, winl[0] + UI, winl[1] + UI),
                    measure.crossings(wl["time"], wl["v(d)"], ch.vdd / 2, winl[0], winl[1] + 2 * UI))
    _, he = margins(sampling_edges(we, ch.vdd, wine[0] + UI, wine[1] + UI),
                    measure.crossings(we["time"], we["v(d)"], ch.vdd / 2, wine[0], wine[1] + 2 * UI))
    print(f"shift_late_ps = {late * 1e12:.2f}")
    print(f"shift_early_ps = {early * 1e12:.2f}")
    print(f"setup_ps = {sl * 1e12:.2f}")
    print(f"hold_ps = {he * 1e12:.2f}")
    print(f"window_ps = {(sl + he) * 1e12:.2f}")


if __name__ == "__main__":
    main()
