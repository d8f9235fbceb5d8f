"""The lane's measurements on ngspice waveforms: pattern, sampling, bit alignment, swing, eye, energy.

Times are in seconds, voltages in volts, currents in amperes. A window [t0, t1] must lie inside the record and
t0 < t1; every function raises ValueError on an empty or misplaced window and on input it cannot measure, so a
failed simulation never yields a figure.
"""
from dataclasses import dataclass
from itertools import permutations, product
from typing import NamedTuple

import numpy as np

UI = 125e-12  # 8 Gb/s


# ---------------------------------------------------------------------------------------------------- patterns

def prbs7(n, state=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1, period 127, as np.uint8.

    Bit order: a seven-stage shift register holds the last seven bits with the oldest in the MSB of `state`.
    Each UI it sends its MSB and shifts left, taking in stage 6 XOR stage 7 (bit 5 XOR bit 6) as the new LSB.
    So the sequence is the seed's bits MSB first, then a[k] = a[k-6] XOR a[k-7]. From 0x7F it starts
    1111111 0000001 0000011 0000101 0001111 ...
    """
    if not 1 <= int(state) <= 0x7F:
        raise ValueError(f"PRBS7 state must be 1..127, not {state}")
    a = np.zeros(n, dtype=np.uint8)
    for k in range(n):
        a[k] = (int(state) >> (6 - k)) & 1 if k < 7 else a[k - 6] ^ a[k - 7]
    return a


def lane_pattern(prbs_bits=255, ones=64, zeros=64, state=0x7F):
    """The lane's checked pattern: `prbs_bits` of PRBS7 from `state`, then a run of ones, then a run of zeros."""
    return np.concatenate([prbs7(prbs_bits, state), np.ones(ones, np.uint8), np.zeros(zeros, np.uint8)])


# ---------------------------------------------------------------------------------------------------- helpers

def _trace(t, v):
    """t and v as float arrays of one length (at least 2), finite, t strictly increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite value in t or v")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must strictly increase")
    return t, v


def _window(t, t0, t1):
    """Check that t[0] <= t0 < t1 <= t[-1] (to 1 ppm of the record)."""
    tol = 1e-6 * (t[-1] - t[0])
    if not t0 < t1:
        raise ValueError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise ValueError(f"window [{t0:g}, {t1:g}] is outside the record [{t[0]:g}, {t[-1]:g}]")


def _clip(t, v, t0, t1):
    """The trace on [t0, t1], with the end points interpolated."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    return tw, np.interp(tw, t, v)


def crossings(t, v, threshold, t0, t1):
    """Times in [t0, t1] where v crosses `threshold` (either way), linearly interpolated between samples."""
    t, v = _trace(t, v)
    _window(t, t0, t1)
    high = v > threshold
    k = np.nonzero(high[1:] != high[:-1])[0]
    tc = t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc[(tc >= t0) & (tc <= t1)]


def widest_gap(times, period):
    """The widest crossing-free gap of `times` folded modulo `period`, on the circle: (start phase, width).

    One time gives the whole period. Ties go to the gap that starts at the smallest phase.
    """
    if len(times) == 0:
        raise ValueError("no crossing to fold")
    phase = np.sort(np.mod(times, period))
    gaps = np.diff(np.append(phase, phase[0] + period))
    k = int(np.argmax(gaps))
    return phase[k], gaps[k]


# ---------------------------------------------------------------------------------------------------- sampling

def sample_phase(t, v, threshold, period, t0, t1):
    """The sampling offset in [0, period) farthest from v's threshold crossings in [t0, t1].

    It is the middle of the widest crossing-free gap of the crossings folded modulo `period`, measured from
    t = 0: sample at phase + k * period. Raises ValueError when v does not cross the threshold in the window.
    """
    tc = crossings(t, v, threshold, t0, t1)
    if len(tc) == 0:
        raise ValueError("the signal does not cross the threshold in the window: no phase to find")
    start, width = widest_gap(tc, period)
    phase = float(np.mod(start + width / 2, period))
    return phase - period if phase >= period else phase


def sample(t, v, threshold, times):
    """Bits (v > threshold) as np.uint8 at `times`, v linearly interpolated; every time must lie in the record."""
    t, v = _trace(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("a sampling time lies outside the record")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


@dataclass
class Alignment:
    """Where the sent pattern lies in the received streams.

    latency: UI from the first received bit (sample 0 of the stream in slot 0) to the received copy of the
        first checked bit (sent[0] unless align is given `checked`).
    order: order[p] is the stream (0..3, the index into `streams`) that carries the sent bits n with n % 4 == p
        (n counts from the start of `sent`).
    skew: frames (samples) dropped from the start of each stream (0 unless align's max_skew allows it).
    bit_errors, bits_checked: errors among the sent bits that were compared, and how many were compared.
    """
    latency: int
    order: tuple
    skew: tuple
    bit_errors: int
    bits_checked: int


def _bits(x, what):
    x = np.asarray(x)
    if x.ndim != 1 or not np.all((x == 0) | (x == 1)):
        raise ValueError(f"{what} must be a 1-D sequence of 0 and 1")
    return x.astype(np.uint8)


def align(sent, streams, max_latency, max_skew=0, checked=None):
    """Find the one interleave of four 2 GHz streams that carries `sent`, and count its bit errors.

    The received serial sequence is r[4k + j] = streams[slot[j]][k + skew[slot[j]]] for a permutation `slot`.
    `checked` (a slice, boolean mask or index array into `sent`; default all of it) picks the sent bits that
    are compared and counted; with i0 the first of them, sent[n] is compared with r[n - i0 + latency] wherever
    that bit was received. All 24 permutations and every latency 0..max_latency are tried (and, with
    max_skew > 0, dropping up to max_skew leading samples of each stream, for streams sampled at different
    instants); one latency holds for all four streams. The best alignment has the fewest errors plus unreceived
    bits; ties go to less skew, then less latency. bits_checked below the number of checked bits says the
    streams did not cover them all. Raises ValueError when the best alignment compares fewer than half of them
    or has an error rate of 10% or more (no latency found).
    """
    sent = _bits(sent, "sent")
    if len(streams) != 4:
        raise ValueError(f"align needs four streams, got {len(streams)}")
    streams = [_bits(s, f"stream {i}") for i, s in enumerate(streams)]
    idx = np.unique(np.arange(len(sent))[slice(None) if checked is None else checked])
    lmax = int(max_latency)
    if len(idx) == 0 or lmax < 0 or max_skew < 0:
        raise ValueError("need a non-empty checked pattern, max_latency >= 0 and max_skew >= 0")
    i0 = int(idx[0])
    want = sent[i0:idx[-1] + 1]                 # the sent bits from the first checked one to the last
    count = np.zeros(len(want), bool)
    count[idx - i0] = True                      # which of them are compared
    n, need = len(want), len(idx)
    length = max(4 * max(len(s) for s in streams), lmax + n) + 4
    best = None
    for slot in permutations(range(4)):
        for skew in product(range(max_skew + 1), repeat=4):
            r = np.zeros(length, np.uint8)
            got = np.zeros(length, bool)
            for j, s in enumerate(slot):
                x = streams[s][skew[s]:]
                r[j:j + 4 * len(x):4] = x
                got[j:j + 4 * len(x):4] = True
            rw = np.lib.stride_tricks.sliding_window_view(r, n)[:lmax + 1]
            gw = np.lib.stride_tricks.sliding_window_view(got, n)[:lmax + 1] & count
            errors = ((rw != want) & gw).sum(axis=1)
            compared = gw.sum(axis=1)
            score = errors + (need - compared)
            lat = int(np.argmin(score))  # first minimum: least latency for this slot and skew
            key = (int(score[lat]), sum(skew), lat)
            if best is None or key < best[0]:
                best = (key, slot, skew, lat, int(errors[lat]), int(compared[lat]))
    _, slot, skew, lat, errors, compared = best
    if 2 * compared < need:
        raise ValueError(f"no alignment compares half the checked bits (best: {compared} of {need})")
    if errors >= 0.1 * compared:
        raise ValueError(f"no latency found: best alignment has {errors} errors in {compared} bits")
    order = tuple(slot[(p - i0 + lat) % 4] for p in range(4))
    return Alignment(latency=lat, order=order, skew=tuple(skew), bit_errors=errors, bits_checked=compared)


# ------------------------------------------------------------------------------------ delays and levels

def analog_delay(t, v, bits, t_bits, threshold, span=8 * UI, step=1e-12):
    """Delay from the mux windows to a node, and its polarity. Samples at t_bits + D + UI/2 are compared with
    `bits` (and with their complement) for every shift D in 0..span; D is the middle of the widest run of shifts
    that agree best, so t_bits + D + UI/2 is the middle of the node's eye. Returns (D, inverted, agreement)."""
    delays = np.arange(0.0, span, step)
    agree = np.array([np.mean(sample(t, v, threshold, t_bits + d + UI / 2) == bits) for d in delays])
    inverted = (1 - agree).max() > agree.max()
    score = 1 - agree if inverted else agree
    best = score.max()
    if best < 0.9:
        raise ValueError(f"no delay makes the node follow the bits (best agreement {best:.2f})")
    good = np.concatenate([[False], score >= best - 1e-9, [False]]).astype(int)
    starts, ends = np.nonzero(np.diff(good) == 1)[0], np.nonzero(np.diff(good) == -1)[0]
    widest = int(np.argmax(ends - starts))
    return float(delays[(starts[widest] + ends[widest] - 1) // 2]), bool(inverted), float(best)


def eye_centre(t, v, bits, t_bits, delay, inverted):
    """The eye's centre level (V) of a node: halfway between the mean of its 1 samples and the mean of its 0
    samples, sampled at t_bits + delay + UI/2 (`inverted`: the node carries the complement). Raises ValueError when
    the bits hold no 1 or no 0."""
    vs = np.interp(np.asarray(t_bits) + delay + UI / 2, t, v)
    ones = np.asarray(bits) == (0 if inverted else 1)
    if ones.all() or not ones.any():
        raise ValueError("the bits hold no 1 or no 0: no eye centre")
    return float(0.5 * (vs[ones].mean() + vs[~ones].mean()))


# ---------------------------------------------------------------------------------------------------- analog

def swing_pp(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1] (volts): max(v) - min(v), the window's ends interpolated."""
    t, v = _trace(t, v)
    _window(t, t0, t1)
    _, vw = _clip(t, v, t0, t1)
    return float(vw.max() - vw.min())


def eye_width_ui(t, v, threshold, ui, t0, t1):
    """Eye width at `threshold` in UI: the widest crossing-free gap of the crossings folded modulo ui, over ui.

    A signal with no crossing in the window raises ValueError (that is not an open eye). One crossing gives 1.
    """
    tc = crossings(t, v, threshold, t0, t1)
    if len(tc) == 0:
        raise ValueError("the signal does not cross the threshold in the window: no eye")
    return float(widest_gap(tc, ui)[1] / ui)


def eye_samples(t, v, ui, phase, t0, t1):
    """v (linearly interpolated) at phase + k * ui, every such instant inside [t0, t1]."""
    t, v = _trace(t, v)
    _window(t, t0, t1)
    k = np.arange(np.ceil((t0 - phase) / ui), np.floor((t1 - phase) / ui) + 1)
    times = phase + k * ui
    return np.interp(times[(times >= t0) & (times <= t1)], t, v)


def eye_height(t, v, ui, phase, t0, t1, threshold):
    """Vertical opening at the sampling phase (volts): min of v above threshold minus max of v below.

    v is sampled (linearly interpolated) at phase + k * ui inside [t0, t1]. The split at the threshold makes
    the figure positive by construction: a closed eye shows as bit errors, not as a negative height. Raises
    ValueError when no bit lies on one side of the threshold.
    """
    vs = eye_samples(t, v, ui, phase, t0, t1)
    high, low = vs[vs > threshold], vs[vs <= threshold]
    if len(high) == 0 or len(low) == 0:
        raise ValueError("no sample on one side of the threshold: no eye height")
    return float(high.min() - low.max())


class Energy(NamedTuple):
    """pJ a bit: per_bit = data + clock, with data = E_data / nbits and clock = E_clock / 8 / nbits."""
    per_bit: float
    data: float
    clock: float


def energy_pj_per_bit(t, i_data, i_clock, vdd, t0, t1, nbits):
    """Energy a bit in pJ, counting the data supply and an eighth of the clock supply (eight bits a clock).

    E = vdd * integral of i over [t0, t1], trapezoidal; returns Energy(per_bit, data, clock), all in pJ a bit
    (per_bit = (E_data + E_clock / 8) / nbits, the sum of the two parts). Each current must be the one the
    supply delivers, positive when it delivers power: pass -i(vsource) from ngspice (whose i(v) flows into the
    source's + terminal).
    Raises ValueError when either energy is not positive, which is what a current of the wrong sign gives.
    """
    t, i_data = _trace(t, i_data)
    _, i_clock = _trace(t, i_clock)
    _window(t, t0, t1)
    if not (vdd > 0 and nbits > 0):
        raise ValueError("vdd and nbits must be positive")

    def energy_pj(i):
        tw, iw = _clip(t, i, t0, t1)
        return 1e12 * vdd * float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))

    e_data, e_clock = energy_pj(i_data), energy_pj(i_clock)
    if e_data <= 0 or e_clock <= 0:
        raise ValueError(f"supply energy not positive (data {e_data:g} pJ, clock {e_clock:g} pJ): pass -i(v)")
    data, clock = e_data / nbits, e_clock / 8 / nbits
    return Energy(per_bit=data + clock, data=data, clock=clock)


def _charge(t, i, t0, t1):
    """Integral of the current i over [t0, t1] (trapezoidal, C) after the trace and window checks."""
    t, i = _trace(t, i)
    _window(t, t0, t1)
    tw, iw = _clip(t, i, t0, t1)
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))


def mean_current(t, i, t0, t1):
    """Mean of the current i over [t0, t1] (trapezoidal, A), either sign as it is; raises ValueError when the window
    lies outside the trace or is empty."""
    return _charge(t, i, t0, t1) / (t1 - t0)


def supply_energy_pj(t, i, vdd, t0, t1):
    """Energy in pJ that a supply at vdd delivers over [t0, t1] with current i (positive when it delivers power),
    E = vdd * integral of i dt, trapezoidal. Either sign is returned as it is (a block can give back charge)."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    return 1e12 * vdd * _charge(t, i, t0, t1)


# ---------------------------------------------------------------------------------------------------- plot

def plot_eye(t, v, ui, t0, t1, threshold, path, title):
    """Write a small PNG of v over [t0, t1] folded into an eye two UI wide, the threshold drawn across.

    Traces start at every multiple of ui from t = 0 (the phase that sample_phase reports), each 2 UI long.
    """
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    t, v = _trace(t, v)
    _window(t, t0, t1)
    tw, vw = _clip(t, v, t0, t1)
    lines = []
    for a in np.arange(np.floor(t0 / ui), np.ceil(t1 / ui)) * ui:
        seg = (tw >= a) & (tw <= a + 2 * ui)
        if seg.sum() >= 2:
            lines.append(np.column_stack([(tw[seg] - a) * 1e12, vw[seg] * 1e3]))
    fig = Figure(figsize=(5, 3.2), dpi=100)
    ax = fig.add_subplot()
    ax.add_collection(LineCollection(lines, linewidths=0.6, colors="tab:blue", alpha=0.3))
    ax.axhline(threshold * 1e3, color="tab:red", linewidth=0.8)
    ax.set_xlim(0, 2 * ui * 1e12)
    ax.set_ylim(vw.min() * 1e3 - 5, vw.max() * 1e3 + 5)
    ax.set_xlabel("time - k UI (ps)")
    ax.set_ylabel("mV")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
