"""The datasheet's plots (scripts/datasheet.py): eyes of several corners side by side, the model's bathtub, the
training's trace of codes and errors against time, and several PNGs set side by side in one.

Every function takes the data it draws (arrays, lists) and a path, so that the data's reading stays in the
datasheet's script; each writes one small PNG (Agg, 100 dpi) and returns its path. A caption (`note`) goes under
the axes: the datasheet names the run and the source (transistors, model, logic) in it.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import measure

DPI = 100


def _figure(width, height):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    return Figure(figsize=(width, height), dpi=DPI)


def _note(fig, note):
    if note:
        fig.text(0.01, 0.005, note, fontsize=7, ha="left", va="bottom", wrap=True)


def eye_lines(t, v, ui, t0, t1):
    """v over [t0, t1] folded into an eye two UI wide, as measure.plot_eye folds it: a trace from every multiple of
    ui from t = 0 (the phase that measure.sample_phase reports), each 2 UI long. Returns a list of (n, 2) arrays
    of (time in ps from the trace's start, volts). Raises ValueError on a window that holds no sample or none that
    is 2 samples long."""
    t, v = measure._trace(t, v)
    measure._window(t, t0, t1)
    tw, vw = measure._clip(t, v, t0, t1)
    lines = []
    for a in np.arange(np.floor(t0 / ui), np.ceil(t1 / ui)) * ui:
        seg = (tw >= a) & (tw <= a + 2 * ui)
        if seg.sum() >= 2:
            lines.append(np.column_stack([(tw[seg] - a) * 1e12, vw[seg]]))
    if not lines:
        raise ValueError(f"no trace of 2 samples in [{t0:.4g}, {t1:.4g}] s")
    return lines


def plot_eyes(panels, ui, path, title, note=""):
    """panels: [(label, lines (eye_lines), threshold in V or None)], one axes each, side by side, each with its own
    voltage range (the corners' levels differ). Writes path."""
    if not panels:
        raise ValueError("plot_eyes: no panel")
    from matplotlib.collections import LineCollection
    fig = _figure(max(6.0, 3.3 * len(panels)), 3.0)
    for k, (label, lines, threshold) in enumerate(panels):
        ax = fig.add_subplot(1, len(panels), k + 1)
        ax.add_collection(LineCollection([np.column_stack([ln[:, 0], ln[:, 1] * 1e3]) for ln in lines],
                                         linewidths=0.5, colors="tab:blue", alpha=0.25))
        lo = min(float(ln[:, 1].min()) for ln in lines) * 1e3
        hi = max(float(ln[:, 1].max()) for ln in lines) * 1e3
        if threshold is not None:
            ax.axhline(threshold * 1e3, color="tab:red", linewidth=0.8)
        pad = 0.05 * (hi - lo) + 1.0
        ax.set_xlim(0, 2 * ui * 1e12)
        ax.set_ylim(lo - pad, hi + pad)
        ax.set_xlabel("time - k UI (ps)", fontsize=8)
        if k == 0:
            ax.set_ylabel("mV", fontsize=8)
        ax.set_title(label, fontsize=8)
        ax.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=9)
    _note(fig, note)
    fig.tight_layout(rect=(0, 0.05, 1, 0.95))
    fig.savefig(path)
    return Path(path)


def plot_bathtub(curves, path, title, target=1e-12, floor=1e-30, note=""):
    """curves: [(label, t_ps, ber, marks)], marks a list of decision instants (ps) to draw. The BER on a log axis,
    clipped at `floor`, the target drawn across. Writes path."""
    if not curves:
        raise ValueError("plot_bathtub: no curve")
    fig = _figure(6.0, 3.6)
    ax = fig.add_subplot()
    for label, t_ps, ber, marks in curves:
        t_ps, ber = np.asarray(t_ps, float), np.asarray(ber, float)
        if t_ps.shape != ber.shape or len(t_ps) < 2:
            raise ValueError(f"bathtub {label}: {t_ps.shape} instants against {ber.shape} error rates")
        line, = ax.semilogy(t_ps, np.clip(ber, floor, 1.0), lw=1.2, label=label)
        for m in marks:
            ax.axvline(m, color=line.get_color(), ls=":", lw=0.8)
    ax.axhline(target, color="tab:red", ls="--", lw=0.8, label=f"{target:g}")
    ax.set_ylim(floor, 2.0)
    ax.set_xlabel("instant at the receiver bump (ps)", fontsize=8)
    ax.set_ylabel("bit error rate", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(title, fontsize=9)
    _note(fig, note)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path)
    return Path(path)


def trace_series(trace, line, which, t0_ns=0.0):
    """One line's transmitter (which = "tx") or receiver ("rx") codes against time from a training trace
    [(t_ns, line, step, code, errors)], whose step names end in "-tx" or "-rx": each entry is the code the line just
    left at t_ns, its errors those that code's check counted (None where none was counted). Returns (t_us, codes,
    errors), the codes a step function (code k held up to its own entry's instant). Raises ValueError on an entry
    that is not 5 long, on a time that runs backwards, or when the line has no such entry."""
    if which not in ("tx", "rx"):
        raise ValueError(f"which is {which!r}: tx or rx")
    rows = []
    for entry in trace:
        if len(entry) != 5:
            raise ValueError(f"trace entry {entry!r} is not (t_ns, line, step, code, errors)")
        if int(entry[1]) == line and str(entry[2]).endswith(f"-{which}"):
            rows.append(entry)
    if not rows:
        raise ValueError(f"the trace holds no {which} entry for line {line}")
    t = np.array([float(r[0]) for r in rows]) - t0_ns
    if np.any(np.diff(t) < 0):
        raise ValueError(f"the trace's time runs backwards for line {line}")
    codes = np.array([int(r[3]) for r in rows])
    if np.any((codes < 0) | (codes > 12)):
        raise ValueError(f"a code outside 0..12 in the trace of line {line}")
    errors = np.array([np.nan if r[4] is None else float(r[4]) for r in rows])
    return t * 1e-3, codes, errors


def plot_training(panels, path, title, note=""):
    """panels: [(label, {name: (t_us, codes, errors)})], one column each: codes on top (a step each, a code held
    up to the instant it is left), the errors its check counted below (log axis, errors + 1). Writes path."""
    if not panels:
        raise ValueError("plot_training: no panel")
    fig = _figure(max(6.0, 3.6 * len(panels)), 4.4)
    for k, (label, series) in enumerate(panels):
        ax_c = fig.add_subplot(2, len(panels), k + 1)
        ax_e = fig.add_subplot(2, len(panels), len(panels) + k + 1, sharex=ax_c)
        for name, (t_us, codes, errors) in series.items():
            line, = ax_c.step(t_us, codes, where="pre", lw=1.0, label=name)
            ok = np.isfinite(errors)
            ax_e.semilogy(t_us[ok], errors[ok] + 1, ".", ms=3, color=line.get_color(), label=name)
        ax_c.set_ylim(-0.5, 12.5)
        ax_c.set_title(label, fontsize=8)
        ax_c.tick_params(labelsize=7)
        ax_e.tick_params(labelsize=7)
        ax_e.set_xlabel("time (us)", fontsize=8)
        if k == 0:
            ax_c.set_ylabel("code left", fontsize=8)
            ax_e.set_ylabel("error words + 1", fontsize=8)
        ax_c.grid(alpha=0.3)
        ax_e.grid(alpha=0.3)
        ax_c.legend(fontsize=6, loc="upper left", framealpha=0.5)
    fig.suptitle(title, fontsize=9)
    _note(fig, note)
    fig.tight_layout(rect=(0, 0.05, 1, 0.95))
    fig.savefig(path)
    return Path(path)


def side_by_side(images, labels, path, title, note=""):
    """PNG files set side by side in one figure, each under its label. Raises on a missing or unreadable file."""
    import matplotlib.image as mpimg
    if not images:
        raise ValueError("side_by_side: no image")
    pics = []
    for image in images:
        if not Path(image).is_file():
            raise FileNotFoundError(f"{image} is missing")
        pics.append(mpimg.imread(str(image)))
    fig = _figure(max(6.0, 3.6 * len(pics)), 2.9)
    for k, (pic, label) in enumerate(zip(pics, labels)):
        ax = fig.add_subplot(1, len(pics), k + 1)
        ax.imshow(pic)
        ax.set_axis_off()
        ax.set_title(label, fontsize=8)
    fig.suptitle(title, fontsize=9)
    _note(fig, note)
    fig.tight_layout(rect=(0, 0.05, 1, 0.95))
    fig.savefig(path, dpi=DPI)
    return Path(path)
