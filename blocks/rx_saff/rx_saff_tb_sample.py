#!/usr/bin/env python3
"""rx_sample: block bench of rx_saff, the receiver's flop, fed and loaded as in the slice; and the measurements of
the clock buffer's bench (blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp, bench block_rx_clkbuf).

    python3 blocks/rx_saff/rx_saff_tb_sample.py      signoff's bench block_rx_saff: reads $SIGNOFF_HEADER (models,
                                                     corner .params), $SIGNOFF_NETLIST (the leaves), works in
                                                     $SIGNOFF_DIR, at SIGNOFF_CORNER / SIGNOFF_VDD
    python3 blocks/rx_saff/rx_saff_tb_sample.py clock-post bench block_rx_clkbuf's post: the figures of rx_clock.sp's
                                                     waveforms (rx_clock.dat in $SIGNOFF_DIR)

The flop bench, as transistors (the leaves' schematic netlists, with the levels' wire loads):
  clock  a 4 GHz clock: PWL (15 ps edges) -> kit INVx1 (in the clock rx_amp's place) -> wire -> rx_restore ->
         wire -> rx_clkbuf -> ck, ckb; rx_div2 on ck, ckb -> ck2, ck2b, ck2q, ck2qb; the clock spine's wire on each
         of the six (every wire load as the levels write it: WIRES below). The divider's outputs also carry the seven
         other bits' demux clock pins (rx_clkload7 of spice/halswing_slice.sp, its flop pins on vss: here the
         seven bits' flops are real).
  bits   eight bits as in spice/rx_slice.sp after the amplifier: PWL (15 ps edges) -> kit INVx1 -> wire ->
         rx_restore -> wire -> rx_databuf (the data's matched buffer, its load replica inside the leaf) -> d (its
         wire, as in rx_slice); d into two rx_saff, one on ck and one on ckb (q with its wire). So ck and
         ckb each carry eight real flops, rx_div2 and the spine, as in the slice.
           the real bit: PRBS7 at 8 Gb/s, d's crossings placed midway between consecutive sampling edges (ck
             rising, ckb rising); qa, qb into two rx_demux2 (rxd0, rxd2 on ck2, ck2b; rxd1, rxd3 on ck2q, ck2qb),
             each rxd with its wire and a kit INVx1 (the deserialiser's input).
           seven probe bits (p0..p6): a vernier. Probe p's d changes once every ck period, its edge at ck's rising
             edge (at the flop's pins) plus an offset that walks VERNIER_STEP a cycle from VERNIER_LO + p x
             VERNIER_CYCLES x VERNIER_STEP, rising and falling edges in turn, so that the seven together cover
             VERNIER_LO .. VERNIER_HI. Both flops' q carry a demux's d input (its 1/1 inverter's gates, source
             and drain on their rails, and its 0.15 fF) and their wire.
Supplies, all at {vdd}: vddc the clock path (restore, buffer, divider), vddd the real bit, vddl the probe bits,
vbench the kit inverters of the sources.

One run, one thread, 1 ps maximum step, from zero (uic), 12.2 ns: 16 preamble bits, 64 checked bits of PRBS7 and
8 tail bits on the real bit, the vernier on the probes. The data's matched buffer gives d the clock's delay to ck
(the same kit inverter, rx_restore and rx_clkbuf from the PWL edges), so the data's PWL edges are placed against
the clock's: the real bit's half a UI after them (midway between ck and ckb rising), the probes' at their offsets.
Every offset is then measured at the flops' pins (offset_lo_ps, offset_hi_ps: the chains' difference only moves
the sweep's range), and ck_delay_ps, ckb_delay_ps, d_delay_rise_ps, d_delay_fall_ps give the chains' delays from
their PWL edges.

Printed ("name = number"):
  chains    ck_delay_ps (the clock's PWL rising edge to ck rising), ckb_delay_ps (its falling edge to ckb rising),
            d_delay_rise_ps, d_delay_fall_ps (the real bit's PWL edges to d), all at vdd/2.
  real bit  bit_errors, bits_checked (rxd0..3 by halswing.measure.align against the checked bits), latency_ui;
            mid_setup_ps, mid_hold_ps (the smallest time from a d crossing to the next sampling edge
            and from a sampling edge to the next d crossing: the centring); clk_to_q_ps (mean), clk_to_q_min_ps,
            clk_to_q_max_ps (ck rising to qa, ckb rising to qb, at vdd/2, every q edge of the checked bits),
            clk_to_q_rise_ps, clk_to_q_fall_ps (means over q's rising and its falling edges), clk_to_q_ck_ps and
            clk_to_q_ckb_ps (each flop's mean); d_rise_ps, d_fall_ps (10-90 %, worst) at the flops' d;
            demux_clk_to_q_ps (capturing ck2-family edge to rxd, worst), ck/ckb edges at the flops (10-90 %,
            worst), skew_ps, ckb_after_ck_ps.
  aperture  from the probes (ck flops): for rising d (the new bit a 1) and for falling d: setup_*_ps = -(the
            latest data-minus-ck offset at which the flop still took the new bit with its clock-to-q within 10 %
            of tcq_ref_*_ps, its clock-to-q with the data edge 20 ps or more ahead), hold_*_ps = the earliest
            offset at which it took the old bit within the same 10 %, flip_*_ps = the offset midway between the
            latest new capture and the earliest old one (the flop's sampling instant after ck's edge);
            inversions_* (captures on the wrong side of the other kind's extreme: a non-monotonic flip).
            setup_ps, hold_ps = the worse of the two directions, window_ps = setup_ps + hold_ps, flip_ps = the
            mean of the two flips (the sampling offset), probe_tcq_max_ps (the slowest capture of the sweep),
            probe_cycles, offset_lo_ps, offset_hi_ps, probe_d_rise_ps, probe_d_fall_ps.
Exits non-zero when a simulation fails, the real bit is not carried at mid-eye, or the sweep misses a flip.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from halswing import measure  # noqa: E402
from halswing.deck import nrz_breakpoints  # noqa: E402
from halswing.sim import kit, waves  # noqa: E402

UI = 125e-12
CK = 2 * UI  # the 4 GHz clock's period
EDGE = 15e-12
T_CLK0 = 400e-12  # first rising edge of the clock at its PWL source
N_PROBE = 7  # probe bits beside the real one: eight bits on ck and ckb
VERNIER_LO, VERNIER_HI = -32e-12, 32e-12  # data-minus-ck offsets the probes cover
VERNIER_CYCLES = 40  # ck periods of the sweep, each probe
VERNIER_STEP = (VERNIER_HI - VERNIER_LO) / (N_PROBE * VERNIER_CYCLES)
VERNIER_K0 = 6  # the clock edge (from T_CLK0) of the sweep's first cycle
REF_AHEAD = -20e-12  # a data edge this far ahead of ck or more sets the clean clock-to-q
TCQ_TOL = 0.10  # a clean capture's clock-to-q is within 10 % of the clean one
NEAR = 60e-12  # a probe cycle's data edge lies within this of its ck edge
OUTS = [("rxd0", "ck2"), ("rxd1", "ck2q"), ("rxd2", "ck2b"), ("rxd3", "ck2qb")]  # output and its capturing clock
PROBES = (["v(ck)", "v(ckb)", "v(ck2)", "v(ck2b)", "v(ck2q)", "v(ck2qb)", "v(d)", "v(qa)", "v(qb)",
           "v(rxd0)", "v(rxd1)", "v(rxd2)", "v(rxd3)"]
          + [f"v(p{p}d)" for p in range(N_PROBE)] + [f"v(p{p}qa)" for p in range(N_PROBE)])
# Wire loads (fF, each {C*cap_scale*wire_scale}) as the levels write them; tests/test_rx_sample.py holds them, and
# blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp's, to spice/rx_clock.sp, spice/rx_slice.sp and spice/halswing_slice.sp.
WIRES = {
    "cao": 0.554,     # rx_clock cwao: the clock's amplifier to its restore
    "cin": 0.924,     # rx_clock cwci: restore to the clock buffer
    "spine": 28.183,  # halswing_slice cwck ...: the group's clock spine, each of the six clocks
    "ao": 0.554,      # rx_slice cwao: amplifier to restore
    "dr": 0.924,      # rx_slice cwdr: restore to the matched buffer
    "d": 1.845,       # rx_slice cwd: matched buffer to both flops
    "q": 1.107,       # rx_slice cwqa, cwqb: flop to its demux
    "rxd": 2.309,     # rx_slice cwr0..3: demux to the deserialiser
}
CLOCK_DAT = "rx_clock.dat"  # what blocks/rx_clkbuf/rx_clkbuf_tb_clock.sp writes
CLOCK_PROBES = ["v(cin)", "v(ck)", "v(ckb)", "v(dr)", "v(d)", "i(vbuf)"]
CLOCK_WINDOW = (1.4e-9, 4.4e-9)  # rx_clkbuf_tb_clock.sp's measured window (12 clock periods after 1.4 ns of start)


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
    if len(fb) == 1:
        return float(np.mean(fb[0] - np.asarray(rise_a, float)))
    k = np.clip(np.searchsorted(fb, rise_a), 1, len(fb) - 1)
    near = np.where(np.abs(fb[k] - rise_a) < np.abs(fb[k - 1] - rise_a), fb[k], fb[k - 1])
    return float(np.mean(near - np.asarray(rise_a, float)))


def edge_delays(t_from, t_to, period):
    """Each edge of t_from to the first edge of t_to after it, both within a period (s); raises ValueError when
    an edge of t_from has none (a missing edge), or when t_from has none at all."""
    t_from, t_to = np.asarray(t_from, float), np.sort(np.asarray(t_to, float))
    if len(t_from) == 0:
        raise ValueError("no edge to measure from")
    k = np.searchsorted(t_to, t_from, side="right")
    if np.any(k >= len(t_to)):
        raise ValueError("an edge has no following edge")
    d = t_to[k] - t_from
    if np.any(d >= period):
        raise ValueError("an edge is not followed within a period (a missing edge)")
    return d


def vernier_rows(t, ck, d, q, vdd, t0, t1, near=NEAR, period=CK):
    """One probe's cycles: for each rising ck crossing (vdd/2) in [t0, t1] with exactly one d crossing within
    `near` of it, a row (offset = d crossing - ck crossing (s), direction (+1 d rising, -1 falling), captured
    new (1: q settled 0.8 period later at the bit d changed to), clock-to-q (s: q's first vdd/2 crossing within
    0.8 period of the ck edge, nan if q kept its value)). Returns an array of shape (n, 4)."""
    cks, _ = directed(t, ck, vdd / 2, t0, t1)
    d_up, d_dn = directed(t, d, vdd / 2, t[0], t[-1])
    rows = []
    for tc in cks:
        cand = [(e, 1) for e in d_up if abs(e - tc) < near] + [(e, -1) for e in d_dn if abs(e - tc) < near]
        if len(cand) != 1 or tc + 0.8 * period > t[-1]:
            continue
        te, direction = cand[0]
        new = 1 if direction > 0 else 0
        took = int(float(np.interp(tc + 0.8 * period, t, q)) > vdd / 2)
        moved = measure.crossings(t, q, vdd / 2, tc, tc + 0.8 * period)
        tcq = float(moved[0] - tc) if len(moved) else math.nan
        rows.append((te - tc, direction, int(took == new), tcq))
    return np.array(rows, float).reshape(-1, 4)


def aperture(rows, ref_ahead=REF_AHEAD, tol=TCQ_TOL):
    """Setup, hold and flip of a flop from vernier rows (vernier_rows, any number of probes stacked, any order).

    For each data direction (rise: d rising, the new bit a 1; fall): tcq_ref = median clock-to-q of the new
    captures with offset <= ref_ahead; a capture is clean when its clock-to-q is within tol of tcq_ref; setup =
    -(latest offset of a clean new capture), hold = earliest offset of a clean old capture, flip = midway between
    the latest new capture and the earliest old one, inversions = new captures after that earliest old one plus
    old captures before that latest new one. setup, hold = the larger of the two directions', window = setup +
    hold, flip = the mean of the two flips. All in seconds. Raises ValueError when a direction has no clean
    reference, never takes the new bit or never the old one, or has no clean capture of a kind."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) == 0:
        raise ValueError("no vernier rows")
    out = {}
    for direction, key in ((1, "rise"), (-1, "fall")):
        r = rows[rows[:, 1] == direction]
        off, new, tcq = r[:, 0], r[:, 2] > 0.5, r[:, 3]
        if not np.any(new) or not np.any(~new):
            raise ValueError(f"the {key} probes never flipped from the new bit to the old one")
        ref = tcq[new & (off <= ref_ahead) & np.isfinite(tcq)]
        if len(ref) == 0:
            raise ValueError(f"no clean {key} capture {-ref_ahead * 1e12:.0f} ps or more ahead of the clock")
        tcq_ref = float(np.median(ref))
        clean = np.isfinite(tcq) & (tcq <= (1 + tol) * tcq_ref)
        if not np.any(new & clean) or not np.any(~new & clean):
            raise ValueError(f"no clean {key} capture of the new bit or of the old one")
        last_new, first_old = off[new].max(), off[~new].min()
        out[f"tcq_ref_{key}"] = tcq_ref
        out[f"setup_{key}"] = -float(off[new & clean].max())
        out[f"hold_{key}"] = float(off[~new & clean].min())
        out[f"flip_{key}"] = 0.5 * float(last_new + first_old)
        out[f"inversions_{key}"] = int(np.sum(new & (off > first_old)) + np.sum(~new & (off < last_new)))
    out["setup"] = max(out["setup_rise"], out["setup_fall"])
    out["hold"] = max(out["hold_rise"], out["hold_fall"])
    out["window"] = out["setup"] + out["hold"]
    out["flip"] = 0.5 * (out["flip_rise"] + out["flip_fall"])
    return out


def vernier_offsets(p):
    """The data-minus-ck offsets (s) of probe p's VERNIER_CYCLES cycles."""
    return VERNIER_LO + (p * VERNIER_CYCLES + np.arange(VERNIER_CYCLES)) * VERNIER_STEP


def clock_figures(w, vdd, t0, t1):
    """The clock buffer's figures (dict, ps and uA) from rx_clkbuf_tb_clock.sp's waveforms over [t0, t1]: delays from its
    input cin (vdd/2) to ck and ckb, for each edge of cin; ck/ckb skew; 10-90 % edges (worst); duty of cin and ck;
    ckb's rising edge after ck's; the data's matched buffer's delay from dr to d and its edges; the clock buffer's
    mean supply current over whole periods.
    Raises ValueError on a missing edge."""
    t = w["time"]
    out = {}
    cr, cf = directed(t, w["v(cin)"], vdd / 2, t0, t1 - CK)
    kr, kf = directed(t, w["v(ck)"], vdd / 2, t0, t1)
    br, bf = directed(t, w["v(ckb)"], vdd / 2, t0, t1)
    for name, a, b in (("ck_delay_rise", cr, kr), ("ck_delay_fall", cf, kf), ("ckb_delay_fall", cr, bf),
                       ("ckb_delay_rise", cf, br)):
        d = edge_delays(a, b, CK)
        out[name + "_ps"], out[name + "_max_ps"] = 1e12 * float(np.mean(d)), 1e12 * float(np.max(d))
    s1, s2 = skew_pair(kr, bf), skew_pair(kf, br)
    out["skew_rise_ps"], out["skew_fall_ps"] = 1e12 * s1, 1e12 * s2
    out["skew_ps"] = 1e12 * max(abs(s1), abs(s2))
    for n in ("cin", "ck", "ckb", "d"):
        r, f = transition_times(t, w[f"v({n})"], 0.1 * vdd, 0.9 * vdd, t0, t1)
        if len(r) == 0 or len(f) == 0:
            raise ValueError(f"{n} lacks a rising or a falling edge in the window")
        out[f"{n}_rise_ps"], out[f"{n}_fall_ps"] = 1e12 * float(r.max()), 1e12 * float(f.max())
    kr_in = kr[kr < t1 - CK]
    _, cf_all = directed(t, w["v(cin)"], vdd / 2, t0, t1)
    out["cin_duty_pct"] = 100 * float(np.mean(edge_delays(cr, cf_all, CK))) / CK
    out["ck_duty_pct"] = 100 * float(np.mean(edge_delays(kr_in, kf, CK))) / CK
    out["ckb_after_ck_ps"] = 1e12 * float(np.mean(edge_delays(kr_in, br, CK)))
    dr_r, dr_f = directed(t, w["v(dr)"], vdd / 2, t0, t1 - CK)
    dk_r, dk_f = directed(t, w["v(d)"], vdd / 2, t0, t1)
    d_rise, d_fall = edge_delays(dr_r, dk_r, CK), edge_delays(dr_f, dk_f, CK)
    out["d_delay_rise_ps"], out["d_delay_fall_ps"] = 1e12 * float(np.mean(d_rise)), 1e12 * float(np.mean(d_fall))
    ck_mean = np.mean(np.concatenate([edge_delays(cr, kr, CK), edge_delays(cf, kf, CK)]))
    out["track_ps"] = 1e12 * float(ck_mean - np.mean(np.concatenate([d_rise, d_fall])))
    # the buffer's current over whole periods from the first ck rising edge of the window
    a = kr[0]
    b = a + CK * math.floor((t1 - a) / CK)
    if b <= a:
        raise ValueError("the window holds no whole clock period")
    sel = (t >= a) & (t <= b)
    i = -w["i(vbuf)"]
    out["i_clkbuf_ua"] = 1e6 * float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    out["periods"] = len(kr_in)
    return out


# ---------------------------------------------------------------------------------------------- decks

def pwl(times, values, name, node):
    """A PWL voltage source over continued lines, its times to 1e-17 s (the vernier's steps are 0.23 ps)."""
    pairs = [f"{t:.8e} {v:.5g}" for t, v in zip(times, values)]
    return "\n".join([f"{name} {node} 0 pwl("] + ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)] + ["+ )"])


class Env:
    """signoff's setting of the bench: the corner's header, the leaves' netlist, the run folder, vdd."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise SystemExit(f"rx_sample: run through signoff sim (missing {', '.join(missing)})")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.work = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise SystemExit(f"rx_sample: {p} is missing")
        self.netlist.read_text()  # the leaves this run simulates (signoff watches this read)
        self.kit = self.work / "kit_cells.spice"
        kit.write(self.kit, kit.KIT_CELLS)


def wire(name, node, key):
    return f"{name} {node} 0 {{{WIRES[key]}f*cap_scale*wire_scale}}"


def bit_lines(n, pwl_text, supply, real):
    """One bit of the slice after its amplifier (spice/rx_slice.sp): kit INVx1 -> rx_restore -> its matched
    rx_databuf -> d, two rx_saff (ck, ckb); `n` prefixes its nets (the real bit: none, with its two demuxes)."""
    d, qa, qb = f"{n}d", f"{n}qa", f"{n}qb"
    i = n or "r"  # the instances' and capacitors' tag
    lines = [pwl_text, f"x{i}ka {n}ds vbench 0 {n}ao INVx1_ASAP7_75t_R", wire(f"c{i}ao", f"{n}ao", "ao"),
             f"x{i}res {n}ao {n}dr {supply} 0 rx_restore", wire(f"c{i}dr", f"{n}dr", "dr"),
             f"x{i}buf {n}dr {d} {supply} 0 rx_databuf", wire(f"c{i}wd", d, "d"),
             f"x{i}sa {d} ck {qa} {n}qab {supply} 0 rx_saff", f"x{i}sb {d} ckb {qb} {n}qbb {supply} 0 rx_saff",
             wire(f"c{i}wqa", qa, "q"), wire(f"c{i}wqb", qb, "q")]
    if real:
        lines += [f"xdma {qa} ck2 ck2b rxd0 rxd2 {supply} 0 rx_demux2",
                  f"xdmb {qb} ck2q ck2qb rxd1 rxd3 {supply} 0 rx_demux2"]
        for k in range(4):
            lines += [wire(f"cwr{k}", f"rxd{k}", "rxd"), f"xlr{k} rxd{k} vbench 0 lr{k} INVx1_ASAP7_75t_R"]
    else:
        # each q drives a demux's d input: its 1/1 inverter's gates (source and drain on their rails) and 0.15 fF
        for q in (qa, qb):
            lines += [f"N{q}n 0 {q} 0 0 nmos_lvt l=20n nfin=1", f"N{q}p {supply} {q} {supply} {supply} pmos_lvt l=20n nfin=1",
                      f"c{q}dm {q} 0 {{0.15f*cap_scale*wire_scale}}"]
    return lines


def deck(env, bits, t_d_first, probe_edges, t_end, wrfile):
    """The bench's deck: clock path, the real bit with `bits` from t_d_first, the probe bits' d edges
    (probe_edges[p] = list of (PWL time, level after)), a transient to t_end writing PROBES to wrfile."""
    vdd = env.vdd
    n_clk = int(np.ceil((t_end - T_CLK0) / CK)) + 4
    clk_bits = np.array([0] + [1, 0] * n_clk, np.uint8)
    lines = [f"* rx_sample ({env.corner}): rx_saff in eight bits of the slice, clocked by rx_clkbuf",
             f'.include "{env.header}"', f'.include "{env.netlist}"', f'.include "{env.kit}"',
             f'.include "{ROOT / "spice/halswing_slice.sp"}"', ".option klu",
             "vvddc vddc 0 {vdd}", "vvddd vddd 0 {vdd}", "vvddl vddl 0 {vdd}", "vbench vbench 0 {vdd}"]
    # the clock: the PWL carries it; kit INVx1 and rx_restore, two inversions
    tt, vv = nrz_breakpoints(clk_bits, T_CLK0 - UI, UI, vdd, edge=EDGE)
    lines += [pwl(tt, vv, "vcks", "cks"), "xcks cks vbench 0 cao INVx1_ASAP7_75t_R",
              wire("cwcao", "cao", "cao"), "xcres cao cin vddc 0 rx_restore",
              wire("cwcin", "cin", "cin"), "xbuf cin ck ckb vddc 0 rx_clkbuf",
              "xdiv ck ck2 ck2b ckb ck2q ck2qb vddc 0 rx_div2", "xload 0 0 ck2 ck2b ck2q ck2qb vddc 0 rx_clkload7"]
    for n in ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb"):
        lines.append(wire(f"cw{n}", n, "spine"))
    # the real bit: its PWL carries d (kit INVx1 and rx_restore invert, the buffer's ck output does not)
    tt, vv = nrz_breakpoints(bits, t_d_first, UI, vdd, edge=EDGE)
    lines += bit_lines("", pwl(tt, vv, "vds", "ds"), "vddd", True)
    for p in range(N_PROBE):
        times, values = [0.0], [0.0]  # d starts low
        for te, level in probe_edges[p]:
            times += [te - EDGE / 2, te + EDGE / 2]
            values += [vdd * (1 - level), vdd * level]
        lines += bit_lines(f"p{p}", pwl(times, values, f"vp{p}ds", f"p{p}ds"), "vddl", False)
    lines += [f".tran 0.5p {t_end:.5e} 0 1p uic", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {wrfile} " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(env, name, text):
    """Runs a deck in env.work (ngspice batch, one thread); any error line in its log fails the bench."""
    path = env.work / f"{name}.sp"
    path.write_text(text)
    log = env.work / f"{name}.log"
    cmd = ["ngspice", "-b", str(path)]
    extra = {}
    if not os.environ.get("SPICE_USERINIT_DIR"):  # outside signoff: the kit's OSDI model, one thread
        init = Path(tempfile.mkdtemp(dir=env.work))
        (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {os.environ['PDK_ROOT']}"
                                         "/asap7/models/osdi/bsimcmg.osdi\n")
        extra["SPICE_USERINIT_DIR"] = str(init)
    with open(log, "w") as out:
        done = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=env.work, env={**os.environ, **extra})
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", ln)
           or re.search(r"Timestep too small|simulation\(s\) aborted|no such vector", ln)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"rx_sample: ngspice failed on {path} (exit {done.returncode}): {bad[:2]}; see {log}")
    return waves.read_wrdata(env.work / f"{name}.dat", PROBES)


# ---------------------------------------------------------------------------------------------- the flop bench

def pattern(n_checked):
    pre = measure.prbs7(16, state=0x35)
    chk = measure.prbs7(n_checked)
    tail = measure.prbs7(8, state=0x1B)
    return np.concatenate([pre, chk, tail]).astype(np.uint8), len(pre), len(chk)


def clock_pwl_rises(k):
    """The clock's PWL rising edges (s), k = 0, 1, ..."""
    return T_CLK0 + np.asarray(k) * CK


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


def chain_figures(w, vdd, f0, f1):
    """The real bit's figures over the checked bits' passage through the flops [f0, f1] (s -> ps)."""
    t = w["time"]
    out = {}
    ck_r, ck_f = directed(t, w["v(ck)"], vdd / 2, f0, f1)
    ckb_r, ckb_f = directed(t, w["v(ckb)"], vdd / 2, f0, f1)
    s1, s2 = skew_pair(ck_r, ckb_f), skew_pair(ck_f, ckb_r)
    out["skew_ps"] = 1e12 * max(abs(s1), abs(s2))
    out["ckb_after_ck_ps"] = 1e12 * float(np.mean(delay_to(ck_r, ckb_r)))
    for n in ("ck", "ckb", "d"):
        r, f = transition_times(t, w[f"v({n})"], 0.1 * vdd, 0.9 * vdd, f0, f1)
        out[f"{n}_rise_ps"], out[f"{n}_fall_ps"] = 1e12 * r.max(), 1e12 * f.max()
    got = {}
    for q, clk in (("qa", ck_r), ("qb", ckb_r)):
        up, dn = directed(t, w[f"v({q})"], vdd / 2, f0, f1)
        got[q] = (delay_to(clk, up), delay_to(clk, dn))
    allq = np.concatenate([x for pair in got.values() for x in pair])
    if np.any(allq > CK):
        raise ValueError("a q edge came more than a clock period after its clock edge")
    out["clk_to_q_ps"], out["clk_to_q_min_ps"] = 1e12 * float(allq.mean()), 1e12 * float(allq.min())
    out["clk_to_q_max_ps"] = 1e12 * float(allq.max())
    out["clk_to_q_rise_ps"] = 1e12 * float(np.concatenate([got["qa"][0], got["qb"][0]]).mean())
    out["clk_to_q_fall_ps"] = 1e12 * float(np.concatenate([got["qa"][1], got["qb"][1]]).mean())
    out["clk_to_q_ck_ps"] = 1e12 * float(np.concatenate(got["qa"]).mean())
    out["clk_to_q_ckb_ps"] = 1e12 * float(np.concatenate(got["qb"]).mean())
    dq = []
    for rxd, clk in OUTS:
        rise, _ = directed(t, w[f"v({clk})"], vdd / 2, f0, f1 + 4 * UI)
        dq.append(delay_to(rise, measure.crossings(t, w[f"v({rxd})"], vdd / 2, f0 + 2 * UI, f1 + 4 * UI)))
    out["demux_clk_to_q_ps"] = 1e12 * float(np.concatenate(dq).max())
    return out


def flop_bench():
    env = Env()
    vdd = env.vdd
    # The data's matched buffer gives d the clock's delay to ck (the same kit inverter, rx_restore and rx_clkbuf
    # from their PWL edges), so the PWL edges are placed against the clock's PWL edges: the real bit's crossings
    # half a UI after them (midway between ck and ckb rising), the probes' at their offsets. The offsets are
    # then measured at the pins; the chains' difference only moves the sweep's range (printed).
    t_first = T_CLK0 + 1.5 * UI
    probe_edges = [[(float(clock_pwl_rises(VERNIER_K0 + j)) + off, 1 - j % 2) for j, off in enumerate(vernier_offsets(p))]
                   for p in range(N_PROBE)]
    t_end = float(clock_pwl_rises(VERNIER_K0 + VERNIER_CYCLES + 1))
    bits, n_pre, n_chk = pattern(64)
    if t_first + (len(bits) + 4) * UI > t_end:
        raise SystemExit("rx_sample: the real bit's pattern does not fit the sweep's run")
    w = run(env, "main", deck(env, bits, t_first, probe_edges, t_end, "main.dat"))
    t = w["time"]
    t_chk = t_first + n_pre * UI
    # the clock's delay from its PWL to ck and ckb rising at the flops, the data chain's from its PWL to d
    ck_r, _ = directed(t, w["v(ck)"], vdd / 2, T_CLK0 + 4 * CK, t[-1])
    ckb_r, _ = directed(t, w["v(ckb)"], vdd / 2, T_CLK0 + 4 * CK, t[-1])
    pw = clock_pwl_rises(np.arange(int((t[-1] - T_CLK0) / CK) + 1))
    print(f"ck_delay_ps = {np.median(delay_to(pw, ck_r)) * 1e12:.2f}")
    print(f"ckb_delay_ps = {np.median(delay_to(pw + UI, ckb_r)) * 1e12:.2f}")  # from the PWL's falling edge
    up, dn = directed(t, w["v(d)"], vdd / 2, t_chk, t[-1])
    ed = [(t_first + k * UI, int(bits[k])) for k in range(n_pre, len(bits)) if bits[k] != bits[k - 1]]
    print(f"d_delay_rise_ps = {np.median(edge_delays([e for e, b in ed if b], up, CK)) * 1e12:.2f}")
    print(f"d_delay_fall_ps = {np.median(edge_delays([e for e, b in ed if not b], dn, CK)) * 1e12:.2f}")
    streams = streams_of(w, vdd, t_chk - 8 * UI, t[-1] - 3 * UI)
    sent = bits[n_pre:n_pre + n_chk]
    found = measure.align(sent, streams, max_latency=40, max_skew=1)
    print(f"bit_errors = {found.bit_errors}")
    print(f"bits_checked = {found.bits_checked}")
    print(f"latency_ui = {found.latency}")
    f0, f1 = t_chk + UI, t_chk + (n_chk + 1) * UI
    s, h = margins(sampling_edges(w, vdd, f0, f1), measure.crossings(t, w["v(d)"], vdd / 2, f0 - UI, f1 + UI))
    print(f"mid_setup_ps = {s * 1e12:.2f}")
    print(f"mid_hold_ps = {h * 1e12:.2f}")
    for k, v in chain_figures(w, vdd, f0, f1).items():
        print(f"{k} = {v:.4g}")
    # the aperture, from the seven probes' ck flops
    v0 = float(clock_pwl_rises(VERNIER_K0)) - CK / 4
    rows = np.concatenate([vernier_rows(t, w["v(ck)"], w[f"v(p{p}d)"], w[f"v(p{p}qa)"], vdd, v0, t[-1])
                           for p in range(N_PROBE)])
    ap = aperture(rows)
    for k in ("setup", "hold", "window", "flip", "setup_rise", "hold_rise", "flip_rise", "tcq_ref_rise",
              "setup_fall", "hold_fall", "flip_fall", "tcq_ref_fall"):
        print(f"{k}_ps = {ap[k] * 1e12:.3f}")
    print(f"inversions_rise = {ap['inversions_rise']}")
    print(f"inversions_fall = {ap['inversions_fall']}")
    print(f"probe_tcq_max_ps = {np.nanmax(rows[:, 3]) * 1e12:.2f}")
    print(f"probe_cycles = {len(rows)}")
    print(f"offset_lo_ps = {rows[:, 0].min() * 1e12:.2f}")
    print(f"offset_hi_ps = {rows[:, 0].max() * 1e12:.2f}")
    r, f = transition_times(t, w["v(p0d)"], 0.1 * vdd, 0.9 * vdd, v0, t[-1])
    print(f"probe_d_rise_ps = {r.max() * 1e12:.2f}")
    print(f"probe_d_fall_ps = {f.max() * 1e12:.2f}")
    if found.bit_errors or found.bits_checked != len(sent):
        raise SystemExit("rx_sample: the real bit is not carried at mid-eye")


def clock_post():
    work = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not work or not vdd:
        raise SystemExit("rx_sample clock-post: run as block_rx_clkbuf's post (SIGNOFF_DIR, SIGNOFF_VDD)")
    w = waves.read_wrdata(Path(work) / CLOCK_DAT, CLOCK_PROBES)
    for k, v in clock_figures(w, float(vdd), *CLOCK_WINDOW).items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", nargs="?", default="flop", choices=["flop", "clock-post"])
    args = ap.parse_args(argv)
    try:
        flop_bench() if args.mode == "flop" else clock_post()
    except ValueError as error:
        raise SystemExit(f"rx_sample: {error}")


if __name__ == "__main__":
    main()
