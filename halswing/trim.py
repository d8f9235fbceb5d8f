"""Measurements shared by the trim benches (benches/rx_trim.py, benches/tx_trim.py).

Receiver (rx_trim): the leaves' netlist rewritten with a threshold offset on every transistor (delvtrand, drawn
by ngspice's agauss at the deck's own seed), the sequencer's thermometer search from code 12 downwards on the
restore's output bits, the amplifier's threshold (the input at which its output equals its input) from a DC sweep,
and the worst value of a set of offsets.
Transmitter (tx_trim): the line's mean level over whole PRBS7 periods and its drift from one period to the next.

Every function raises ValueError on input it cannot measure (an empty, missing or garbled table, no crossing, a
device without a fin count), so that a failed simulation never yields a figure.
"""
import math
import re
from pathlib import Path

import numpy as np

from .sim import waves

SIGMA_1FIN = 0.015  # threshold sigma of a one-fin device (V); the specification: falling with sqrt(fins)
DEVICE_MODELS = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.I)


# ------------------------------------------------------------------------------------------------- mismatch

def add_mismatch(text, sigma_1fin=SIGMA_1FIN):
    """The netlist `text` with `delvtrand={agauss(0, s, 1)}` on every transistor, s = sigma_1fin / sqrt(nfin).

    A transistor is an instance line whose model (the word after its four nodes) is an ASAP7 device
    (nmos_lvt, pmos_rvt, ...). Returns (new text, [(subckt, device, nfin, s), ...]). Raises ValueError when
    the text has no transistor, when one has no nfin or already carries delvtrand, or on continuation lines
    (the leaves' netlists from xschem write one line a device).
    With agauss(0, s, 1) ngspice draws a fresh value for every device of every subcircuit instance, from the
    deck's seed (the first `.option seed` of the deck). gauss(0, rvar, sigma) would draw nothing: its spread
    is relative to the nominal 0.
    """
    out, devices, subckt = [], [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0].startswith("+"):
            raise ValueError(f"continuation line in the netlist: {line!r}")
        if len(words) >= 6 and words[0][0] in "Nn" and DEVICE_MODELS.match(words[5]):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            keys = {k.lower(): v for k, v in params.items()}
            if "delvtrand" in keys:
                raise ValueError(f"{words[0]} already carries delvtrand: {line!r}")
            if "nfin" not in keys:
                raise ValueError(f"{words[0]} has no nfin: {line!r}")
            try:
                nfin = int(keys["nfin"])
            except ValueError:
                raise ValueError(f"{words[0]}: nfin={keys['nfin']} is not a whole number") from None
            if nfin < 1:
                raise ValueError(f"{words[0]}: nfin={nfin}")
            sigma = sigma_1fin / math.sqrt(nfin)
            line = f"{line} delvtrand={{agauss(0, {sigma:.6g}, 1)}}"
            devices.append((subckt, words[0], nfin, sigma))
        out.append(line)
    if not devices:
        raise ValueError("no transistor (nmos_*/pmos_* with nfin) in the netlist")
    return "\n".join(out) + "\n", devices


def normalised_draws(draws, devices):
    """Each device's drawn offset over its own sigma: `draws` maps (subckt, device name in lower case) to the
    delvtrand in volts that ngspice reports for it, `devices` is add_mismatch's list. Raises ValueError on a
    device without a draw, or on an empty list."""
    if not devices:
        raise ValueError("no devices")
    z = []
    for subckt, name, nfin, sigma in devices:
        key = (subckt, name.lower())
        if key not in draws:
            raise ValueError(f"no drawn delvtrand for {subckt} {name}")
        z.append(draws[key] / sigma)
    return np.array(z)


# ------------------------------------------------------------------------------------------------- tables

def read_table(path, names):
    """The columns `names` of an ngspice `wrdata` table (wr_singlescale, wr_vecnames) as float arrays, keyed by
    the names given; the first column (the scale: time, v-sweep, ...) under 'scale'. Raises ValueError on a
    missing or empty file, a missing column, a short row, a non-numeric or non-finite field."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table: {path}")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    header = [h.lower() for h in lines[0].split()]
    rows = [ln.split() for ln in lines[1:]]
    if any(len(r) != len(header) for r in rows):
        raise ValueError(f"{path}: a row's length differs from the header's ({len(header)} names)")
    table = waves.numeric_table(path, rows)
    out = {"scale": table[:, 0]}
    for name in names:
        if header.count(name.lower()) != 1:
            raise ValueError(f"{path}: column {name!r} missing or repeated (columns: {' '.join(header)})")
        out[name] = table[:, header.index(name.lower())]
    return out


def read_values(text, names):
    """Values printed as 'name = number' in an ngspice log, by name (the last one printed under each name).
    Raises ValueError when a name is missing or its value is not a finite number."""
    out = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not found:
            raise ValueError(f"the log has no value of {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ValueError(f"{name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[-1]} is not finite")
        out[name] = value
    return out


# ------------------------------------------------------------------------------------------------- receiver

def threshold(vin, vout):
    """The input at which an inverting amplifier's output equals its input, from a DC sweep (vin increasing):
    the single place where vout - vin falls through zero, linearly interpolated. Raises ValueError when the sweep
    does not increase, when vout - vin never falls through zero, or when it does so more than once."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 2:
        raise ValueError("vin and vout must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("non-finite value in the sweep")
    if not np.all(np.diff(vin) > 0):
        raise ValueError("the input of the sweep does not increase")
    diff = vout - vin
    idx = np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0]
    if len(idx) != 1:
        raise ValueError(f"{len(idx)} places where the output falls through the input (need exactly 1)")
    i = idx[0]
    return float(vin[i] + (vin[i + 1] - vin[i]) * diff[i] / (diff[i] - diff[i + 1]))


def point_at(scale, x, tol):
    """The index of the single point of a sweep's scale within tol of x. Raises ValueError when there is none or
    more than one."""
    at = np.nonzero(np.abs(np.asarray(scale, dtype=float) - x) <= tol)[0]
    if len(at) != 1:
        raise ValueError(f"{len(at)} points of the sweep lie within {tol:g} of {x:g} (need exactly 1)")
    return int(at[0])


def trim_search(bits, start=12):
    """The sequencer's reference-mode sweep: from code `start` downwards, stop at the first code whose output bit
    (the restore's output with the input held at the reference level) is 1. `bits` maps code -> 0/1 for every
    code 0..start. Returns (code, found): found is False when no code reads 1 (the sweep ends at code 0, where the
    sequencer raises its failure flag). Raises ValueError on a missing code or a value that is not 0 or 1."""
    for code in range(start, -1, -1):
        if code not in bits:
            raise ValueError(f"no output bit for code {code}")
        if bits[code] not in (0, 1):
            raise ValueError(f"code {code}: output bit {bits[code]!r} is not 0 or 1")
        if bits[code] == 1:
            return code, True
    return 0, False


def worst(values):
    """The value of largest magnitude, sign kept (the first of equals). Raises ValueError on an empty or
    non-finite set."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(values[int(np.argmax(np.abs(values)))])


# ------------------------------------------------------------------------------------------------- transmitter

def window_means(t, v, t_from, window, count):
    """Mean of v over `count` consecutive windows of length `window` from t_from (trapezoidal, v linearly
    interpolated at the window edges). Raises ValueError when a window leaves the record or the trace is bad."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("t and v must be 1-D, of one length, with t strictly increasing")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite value in the trace")
    if window <= 0 or count < 1:
        raise ValueError("need a positive window and at least one of them")
    t_to = t_from + count * window
    tol = 1e-9 * (t[-1] - t[0])
    if t_from < t[0] - tol or t_to > t[-1] + tol:
        raise ValueError(f"windows [{t_from:g}, {t_to:g}] leave the record [{t[0]:g}, {t[-1]:g}]")
    means = []
    for k in range(count):
        a, b = t_from + k * window, t_from + (k + 1) * window
        inside = (t > a) & (t < b)
        tw = np.concatenate([[a], t[inside], [b]])
        vw = np.interp(tw, t, v)
        means.append(float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / window))
    return np.array(means)


def settled_level(t, v, t_from, ui, period_bits, drift_bits, max_drift_per_100):
    """The line's settled DC level under a periodic pattern: the mean of v over one whole period (period_bits UI)
    from t_from. Its drift: the mean over the first drift_bits of the next period minus the mean over the first
    drift_bits of this one (the same bits, after the same bits: equal once settled), per 100 bits. Returns
    (level, drift per 100 bits); the record must reach t_from + (period_bits + drift_bits) UI. Raises ValueError
    when the drift exceeds max_drift_per_100 (the level still moves) or on a window the record does not hold."""
    if not 0 < drift_bits <= period_bits:
        raise ValueError(f"drift window of {drift_bits} bits: need 1 to {period_bits}")
    level = window_means(t, v, t_from, period_bits * ui, 1)[0]
    early, late = window_means(t, v, t_from, drift_bits * ui, 1)[0], \
        window_means(t, v, t_from + period_bits * ui, drift_bits * ui, 1)[0]
    drift = (late - early) / period_bits * 100
    if abs(drift) > max_drift_per_100:
        raise ValueError(f"the level still moves by {drift * 1e3:.2f} mV per 100 bits (limit "
                         f"{max_drift_per_100 * 1e3:.2f}): {early * 1e3:.2f} then {late * 1e3:.2f} mV over "
                         f"{drift_bits} bits, {period_bits} bits apart")
    return float(level), float(drift)
