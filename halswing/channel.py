"""The 2 mm interposer trace: its scikit-rf model and the ladder fitted to it for ngspice.

The model (the specification's channel) is a uniform three-conductor RLGC line: the data (or clock) line d between
two neighbours a and b, 2 mm long. Its per-unit-length parameters, and the reason for each, are in `TraceParams`.
`model_network` gives it as a six-port scikit-rf Network (50 ohm at every port) from the line's chain matrix,
computed with numpy.

The ladder is what ngspice simulates. Each of the three lines gets the same ladder of `n_sections` pi sections:
series R0 (the DC resistance), an inductor L0 and parallel R-L skin branches whose sum rises like sqrt(f); shunt C0
to vss and a series R-C dielectric branch; at every node a coupling capacitor from d to a and from d to b. Behind
each ladder a lossless T line (z0 = sqrt(L0 / C0)) holds a share of the line's L0 and C0 and so gives back that
share of the delay; the ladder keeps the rest, and all the loss and coupling. The trace's totals of L, C, R, G and
coupling are the fit's, however the share is set.

The fit has fixed settings and no random start: non-negative least squares of the model's series impedance and
shunt admittance per length on fixed branch corner frequencies (`fit_series`, `fit_shunt`), then the T line's
share by a grid search and a bounded one-parameter refinement on the 125 ps pulse response (`fit_share`).
The ladder's L0 and C0 must not all be lumped: four lumped LC sections ring at the pulse's edges (8 to 9 % of its peak
against the model, with no T line), while the lossless line has no such dispersion.

Everything is in SI units (ohm, henry, farad, second, hertz, metre). Every function raises ValueError on input it
cannot use (non-positive values, an empty band, a netlist it cannot read), so a garbled input never yields a figure.
"""
from dataclasses import dataclass, field, replace
import math
import os
import re

# The batched small solves below run far slower with a threaded BLAS on a shared machine: one thread, unless the
# caller set otherwise before numpy was imported.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
from scipy.optimize import brentq, minimize_scalar, nnls  # noqa: E402
import skrf  # noqa: E402
from skrf.network import y2s  # noqa: E402

MU0 = 4e-7 * math.pi
Z_PORT = 50.0
# Port order of the six-port model and of the ladder, as in `.subckt hs_channel`.
PORTS = ("d_near", "d_far", "a_near", "a_far", "b_near", "b_far")
LINES = ("d", "a", "b")


# ------------------------------------------------------------------------------------------------------- model

@dataclass(frozen=True)
class TraceParams:
    """Per-unit-length parameters of the trace, and why each has its value.

    length       2 mm: the specification's trace between the two chiplets' bumps (bumps excluded here).
    c_ground     0.2 pF/mm from each line to ground: the specification's figure (a fine-pitch line on a thin
                 interposer oxide over the grounded silicon and the ground metal, where the capacitance per
                 length is large).
    c_neighbour  0.03 pF/mm from d to each of a and b: the specification's figure. a and b do not couple to each
                 other (d lies between them).
    c_outer      0.03 pF/mm from each neighbour to the next line of the bus on its far side. That line is not
                 modelled; it is held at AC ground, so this capacitance is added to a's and b's capacitance to
                 ground and all three lines carry 0.26 pF/mm when their neighbours are quiet, as in a real bus.
    inductance   0.45 nH/mm loop inductance of each line: a copper bar `width` x `thickness` whose current returns
                 in a ground plane at a height h, L = (mu0 / 2 pi) ln(2 h / g) with g = 0.2235 (w + t) the bar's
                 geometric mean distance from itself; h = 3.2 um gives 0.45 nH/mm, in the 0.4-0.5 nH/mm of such
                 lines. The wave is slow (L C gives about 0.31 c): the electric field stays in the thin oxide
                 while the current returns further away, as on a silicon interposer. Mutual inductance between
                 the lines is left out; the model couples them only by capacitance.
    resistivity  1.8e-8 ohm m: copper of a 2 um wide line, a little above bulk copper (1.7e-8).
    width, thickness   2 um x 1 um: Rdc = rho / (w t) = 9.0 ohm/mm.
    crowding     factor on the skin resistance of the bar's whole perimeter, Rs sqrt(f) with
                 Rs = sqrt(pi mu0 rho) / (2 (w + t)): the current crowds on the face towards its return, so the
                 factor is above 1. It is the one free parameter: `solve_crowding` sets it so that the insertion
                 loss at 4 GHz is the specification's 2.0 dB (50 ohm ports, neighbours in 50 ohm).
    tan_delta    0.005: loss tangent of the interposer's deposited silicon oxide. G = w C tan_delta on every
                 capacitance (ground and coupling).
    The series impedance per length is Rdc + Rs sqrt(f) (1 + j) + j w L: the skin term carries as much internal
    reactance as resistance, which keeps the model causal (its impulse response starts after the delay).
    """
    length: float = 2e-3
    c_ground: float = 0.2e-9
    c_neighbour: float = 0.03e-9
    c_outer: float = 0.03e-9
    inductance: float = 0.45e-6
    resistivity: float = 1.8e-8
    width: float = 2e-6
    thickness: float = 1e-6
    crowding: float = 1.0
    tan_delta: float = 0.005

    def __post_init__(self):
        for name in ("length", "c_ground", "inductance", "resistivity", "width", "thickness", "crowding"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"TraceParams.{name} must be a positive number, not {v!r}")
        for name in ("c_neighbour", "c_outer", "tan_delta"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise ValueError(f"TraceParams.{name} must be a non-negative number, not {v!r}")

    @property
    def rdc(self):
        """DC resistance per length, ohm/m."""
        return self.resistivity / (self.width * self.thickness)

    @property
    def rs(self):
        """Skin coefficient, ohm/m/sqrt(Hz): R_skin(f) = rs sqrt(f)."""
        return self.crowding * math.sqrt(math.pi * MU0 * self.resistivity) / (2 * (self.width + self.thickness))

    def scaled(self, res_scale=1.0, cap_scale=1.0):
        """The trace with every resistance times res_scale and every capacitance times cap_scale (a corner)."""
        for v in (res_scale, cap_scale):
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"scale factors must be positive numbers, not {v!r}")
        return replace(self, resistivity=self.resistivity * res_scale, crowding=self.crowding * math.sqrt(res_scale),
                       c_ground=self.c_ground * cap_scale, c_neighbour=self.c_neighbour * cap_scale,
                       c_outer=self.c_outer * cap_scale)

    def series_z(self, f):
        """Series impedance per length of one line, ohm/m, at frequencies f (Hz)."""
        f = _freqs(f)
        return self.rdc + self.rs * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * self.inductance

    def cap_matrix(self):
        """Maxwell capacitance matrix per length (F/m), lines in the order d, a, b."""
        cg, cc, co = self.c_ground, self.c_neighbour, self.c_outer
        return np.array([[cg + 2 * cc, -cc, -cc],
                         [-cc, cg + co + cc, 0.0],
                         [-cc, 0.0, cg + co + cc]])


def _freqs(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be a non-empty set of positive numbers")
    return f


def _frequency(f):
    return skrf.Frequency.from_f(_freqs(f), unit="Hz")


def abcd_to_y(a, b, c, d):
    """Admittance matrix (n_f, 2n, 2n) of a 2n-port from its chain blocks (n_f, n, n): V1 = A V2 + B I2',
    I1 = C V2 + D I2' with I2' leaving port 2. Ports: the n near ends, then the n far ends."""
    binv = np.linalg.inv(b)
    y11 = d @ binv
    y12 = c - d @ binv @ a
    y21 = -binv
    y22 = binv @ a
    return np.block([[y11, y12], [y21, y22]])


def model_network(params, f):
    """The three-line trace as a six-port skrf Network, ports as in PORTS, 50 ohm at each.

    Chain matrix of the uniform line from its modes: the series impedance is the same scalar z for every line
    (no mutual inductance), so the modes are the eigenvectors of the capacitance matrix C, each with
    y_m = (j w + w tan_delta) c_m, gamma_m = sqrt(z y_m), Zc_m = sqrt(z / y_m)."""
    f = _freqs(f)
    w = 2 * np.pi * f
    z = params.series_z(f)
    cvals, vecs = np.linalg.eigh(params.cap_matrix())
    ell = params.length
    ym = (1j * w + w * params.tan_delta)[:, None] * cvals[None, :]
    gam = np.sqrt(z[:, None] * ym)
    zc = np.sqrt(z[:, None] / ym)
    ch, sh = np.cosh(gam * ell), np.sinh(gam * ell)

    def modal(diag):
        return np.einsum("ij,fj,kj->fik", vecs, diag, vecs)

    a = modal(ch)
    b = modal(zc * sh)
    c = modal(sh / zc)
    y = abcd_to_y(a, b, c, a)
    # reorder (d_n, a_n, b_n, d_f, a_f, b_f) -> PORTS
    order = [0, 3, 1, 4, 2, 5]
    y = y[:, order][:, :, order]
    return skrf.Network(frequency=_frequency(f), s=y2s(y, Z_PORT), z0=Z_PORT, name="trace model")


def single_line_network(params, f):
    """One line alone (neighbours at AC ground), as skrf's DefinedGammaZ0 medium: a two-port cross-check."""
    f = _freqs(f)
    w = 2 * np.pi * f
    z = params.series_z(f)
    y = (1j * w + w * params.tan_delta) * params.cap_matrix()[0, 0]
    med = skrf.media.DefinedGammaZ0(frequency=_frequency(f), z0_port=Z_PORT, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return med.line(params.length, unit="m")


def s21(net):
    """Transmission from d_near to d_far (ports 0 -> 1) of a network whose first two ports are those."""
    return net.s[:, 1, 0]


def loss_db(net):
    return -20 * np.log10(np.abs(s21(net)))


def solve_crowding(params, target_db=2.0, f_loss=4e9):
    """`params` with the crowding factor set so that the model's insertion loss at f_loss is target_db."""
    if not (0 < target_db < 40):
        raise ValueError(f"target loss must be 0..40 dB, not {target_db!r}")

    def err(k):
        return loss_db(model_network(replace(params, crowding=k), [f_loss]))[0] - target_db

    lo, hi = 1e-3, 20.0
    if err(lo) > 0 or err(hi) < 0:
        raise ValueError(f"no crowding factor in [{lo}, {hi}] gives {target_db} dB at {f_loss} Hz")
    return replace(params, crowding=brentq(err, lo, hi, xtol=1e-9))


# --------------------------------------------------------------------------------------------------- the fits

@dataclass(frozen=True)
class SeriesFit:
    """Per-unit-length series branch of the ladder: r0 + j w l0 + sum_k (r_k || l_k); ohm/m and H/m."""
    r0: float
    l0: float
    branches: tuple  # ((r_k, l_k), ...)

    def z(self, f):
        f = _freqs(f)
        s = 2j * np.pi * f
        out = self.r0 + s * self.l0
        for r, l in self.branches:
            out = out + r * s * l / (r + s * l)
        return out


@dataclass(frozen=True)
class ShuntFit:
    """Per-unit-length shunt branch to ground: j w c0 + sum_k 1 / (r_k + 1 / (j w c_k)); F/m and ohm m."""
    c0: float
    branches: tuple  # ((r_k, c_k), ...)

    def y(self, f):
        f = _freqs(f)
        s = 2j * np.pi * f
        out = s * self.c0
        for r, c in self.branches:
            out = out + s * c / (1 + s * r * c)
        return out

    @property
    def c_dc(self):
        return self.c0 + sum(c for _, c in self.branches)


# Fixed settings of the fit (no random start): the band it weighs, the skin branches' corner frequencies and the
# dielectric branch's corner. The band reaches above 16 GHz because the 125 ps pulse with 10 ps edges still has
# content there.
FIT_BAND = (1e7, 50e9)
SKIN_CORNERS = (0.15e9, 1e9, 6e9, 40e9)
DIEL_CORNERS = (8e9,)


def fit_series(params, corners=SKIN_CORNERS, band=FIT_BAND, n=400):
    """Fit the model's series impedance per length with R0 = Rdc, an inductance L0 and parallel R-L branches
    whose corner frequencies r_k / (2 pi l_k) are `corners`: non-negative least squares on the relative error."""
    corners = tuple(float(c) for c in corners)
    if not corners or any(c <= 0 for c in corners):
        raise ValueError("skin branch corners must be positive")
    f = np.geomspace(*band, n)
    s = 2j * np.pi * f
    target = params.series_z(f) - params.rdc
    wgt = 1 / np.abs(params.series_z(f))
    cols = [s / (2 * np.pi)]  # L0 column, scaled: unknown is 2 pi L0
    for fc in corners:
        x = 1j * f / fc
        cols.append(x / (1 + x))  # r_k * x / (1 + x), x = j f / f_k, l_k = r_k / (2 pi f_k)
    m = np.array(cols).T * wgt[:, None]
    rhs = target * wgt
    sol, _ = nnls(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]))
    l0 = sol[0] / (2 * np.pi)
    branches = tuple((r, r / (2 * np.pi * fc)) for r, fc in zip(sol[1:], corners) if r > 0)
    return SeriesFit(params.rdc, l0, branches)


def fit_shunt(params, corners=DIEL_CORNERS, band=FIT_BAND, n=400):
    """Fit one line's own shunt admittance to ground per length, (j w + w tan_delta) c_ground, with C0 and series
    R-C branches of corner frequencies 1 / (2 pi r_k c_k) = `corners`: non-negative least squares, relative error.
    The coupling capacitances go into the ladder as plain capacitors (their dielectric loss is left out)."""
    corners = tuple(float(c) for c in corners)
    if any(c <= 0 for c in corners):
        raise ValueError("dielectric branch corners must be positive")
    f = np.geomspace(*band, n)
    w = 2 * np.pi * f
    target = (1j * w + w * params.tan_delta) * params.c_ground
    wgt = 1 / np.abs(target)
    cols = [1j * w]
    for fc in corners:
        cols.append(1j * w / (1 + 1j * f / fc))
    m = np.array(cols).T * wgt[:, None]
    rhs = target * wgt
    sol, _ = nnls(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]))
    branches = tuple((1 / (2 * np.pi * fc * c), c) for c, fc in zip(sol[1:], corners) if c > 0)
    return ShuntFit(sol[0], branches)


# ------------------------------------------------------------------------------------------- ladder as elements

@dataclass(frozen=True)
class Element:
    """One netlist element. kind R, C, L (nodes n1 n2; value in ohm, F, H) or T (nodes p1 n1 p2 n2;
    value = (z0, td))."""
    kind: str
    name: str
    nodes: tuple
    value: object


@dataclass
class Ladder:
    """The fitted ladder: the model it was fitted to, the branch fits, the section count, the share `frac` of the
    trace's L0 and C0 held by the T lines, and the elements of `.subckt hs_channel`."""
    params: TraceParams
    series: SeriesFit
    shunt: ShuntFit
    n_sections: int
    frac: float
    elements: list = field(default_factory=list)

    def t_line(self, line):
        """(z0, td) of a line's T line."""
        for e in self.elements:
            if e.kind == "T" and e.name == f"T_{line}":
                return e.value
        raise ValueError(f"no T line for line {line!r}")


def _node(line, i):
    """Node i of a line's ladder; node 0 is the near port."""
    return f"{line}_near" if i == 0 else f"{line}{i}"


def line_cap_ratio(params, line):
    """A line's capacitance to ground over the data line's: a and b also carry c_outer."""
    return 1.0 if line == "d" else (params.c_ground + params.c_outer) / params.c_ground


def ladder_elements(params, series, shunt, n_sections, frac):
    """Elements of the three ladders and their T lines.

    Each line: n pi sections (half shunts at the two ends) of series R0, L0 (1 - frac), the skin branches, and
    shunt C0 (1 - frac) plus the dielectric R-C branch, with a coupling capacitor d-a and d-b at every node;
    then a lossless T line to the far port holding the rest of the line's L0 and C0:
    z0 = sqrt(L0 / C0), td = frac * length * sqrt(L0 C0). The line's total L0, C0, R, G and coupling are thus
    the fit's, wherever the T line's share is put; a and b have C0 and the dielectric branch scaled by
    `line_cap_ratio`."""
    if not (isinstance(n_sections, int) and 1 <= n_sections <= 50):
        raise ValueError(f"n_sections must be an integer 1..50, not {n_sections!r}")
    if not (0 < frac < 1):
        raise ValueError(f"the T line's share must lie in (0, 1), not {frac!r}")
    ell, n = params.length, n_sections
    el = []
    for line in LINES:
        k_c = line_cap_ratio(params, line)
        for i in range(n + 1):
            wgt = ell / n * (0.5 if i in (0, n) else 1.0)
            nd = _node(line, i)
            el.append(Element("C", f"Cg_{line}{i}", (nd, "vss"), shunt.c0 * k_c * (1 - frac) * wgt))
            for k, (r, c) in enumerate(shunt.branches):
                mid = f"{line}{i}_g{k}"
                el.append(Element("C", f"Cd_{line}{i}_{k}", (nd, mid), c * k_c * wgt))
                el.append(Element("R", f"Rd_{line}{i}_{k}", (mid, "vss"), r / (k_c * wgt)))
            if line != "d" and params.c_neighbour > 0:
                el.append(Element("C", f"Cc_{line}{i}", (_node("d", i), nd), params.c_neighbour * wgt))
        seg = ell / n
        for i in range(n):
            a, b = _node(line, i), _node(line, i + 1)
            chain = [f"{line}{i}_s{j}" for j in range(len(series.branches) + 1)] + [b]
            el.append(Element("R", f"R0_{line}{i}", (a, chain[0]), series.r0 * seg))
            el.append(Element("L", f"L0_{line}{i}", (chain[0], chain[1]), series.l0 * (1 - frac) * seg))
            for k, (r, l) in enumerate(series.branches):
                el.append(Element("R", f"Rs_{line}{i}_{k}", (chain[k + 1], chain[k + 2]), r * seg))
                el.append(Element("L", f"Ls_{line}{i}_{k}", (chain[k + 1], chain[k + 2]), l * seg))
        c_line = shunt.c0 * k_c
        z0 = math.sqrt(series.l0 / c_line)
        td = frac * ell * math.sqrt(series.l0 * c_line)
        el.append(Element("T", f"T_{line}", (_node(line, n), "vss", f"{line}_far", "vss"), (z0, td)))
    return el


def nodal_network(elements, ports, f, z_port=Z_PORT):
    """Admittance-matrix analysis of an element list at frequencies f > 0: the skrf Network seen at `ports`
    (nodes named there, each referred to vss, z_port ohm each). Node 'vss' is ground."""
    f = _freqs(f)
    s = 2j * np.pi * f
    nodes = sorted({nd for e in elements for nd in e.nodes if nd != "vss"})
    for p in ports:
        if p not in nodes:
            raise ValueError(f"port {p!r} is not a node of the network")
    idx = {nd: k for k, nd in enumerate(nodes)}
    y = np.zeros((f.size, len(nodes), len(nodes)), dtype=complex)

    def stamp(n1, n2, adm):
        i, j = idx.get(n1), idx.get(n2)
        if i is not None:
            y[:, i, i] += adm
        if j is not None:
            y[:, j, j] += adm
        if i is not None and j is not None:
            y[:, i, j] -= adm
            y[:, j, i] -= adm

    for e in elements:
        if e.kind in "RCL" and len(e.nodes) != 2:
            raise ValueError(f"{e.name}: an {e.kind} has two nodes")
        if e.kind == "R":
            if not e.value > 0:
                raise ValueError(f"{e.name}: resistance must be positive")
            stamp(*e.nodes, np.full(f.size, 1 / e.value, dtype=complex))
        elif e.kind == "C":
            if not e.value >= 0:
                raise ValueError(f"{e.name}: capacitance must not be negative")
            stamp(*e.nodes, s * e.value)
        elif e.kind == "L":
            if not e.value > 0:
                raise ValueError(f"{e.name}: inductance must be positive")
            stamp(*e.nodes, 1 / (s * e.value))
        elif e.kind == "T":
            z0, td = e.value
            if not (z0 > 0 and td > 0):
                raise ValueError(f"{e.name}: z0 and td must be positive")
            p1, n1, p2, n2 = e.nodes
            if n1 != "vss" or n2 != "vss":
                raise ValueError(f"{e.name}: T lines must be referred to vss")
            th = 2 * np.pi * f * td
            k = np.round(th / np.pi)
            if np.any((k >= 1) & (np.abs(th - k * np.pi) < 1e-6)):
                raise ValueError(f"{e.name}: a frequency sits on a resonance of the line")
            yself = 1 / (1j * z0 * np.tan(th))
            ymut = -1 / (1j * z0 * np.sin(th))
            i, j = idx[p1], idx[p2]
            y[:, i, i] += yself
            y[:, j, j] += yself
            y[:, i, j] += ymut
            y[:, j, i] += ymut
        else:
            raise ValueError(f"unknown element kind {e.kind!r}")
    pidx = [idx[p] for p in ports]
    for k in pidx:
        y[:, k, k] += 1 / z_port
    rhs = np.zeros((f.size, len(nodes), len(ports)), dtype=complex)
    for m, k in enumerate(pidx):
        rhs[:, k, m] = 1.0
    # Port impedance matrix with every port terminated in z_port. A wave a into port m is a Norton current
    # 2 a / sqrt(z) there; b = (2 V - E) / (2 sqrt z), so S = 2 Zt / z - 1.
    zt = np.linalg.solve(y, rhs)[:, pidx, :]
    sm = 2 * zt / z_port - np.eye(len(ports))[None]
    return skrf.Network(frequency=_frequency(f), s=sm, z0=z_port)


def ladder_network(elements, f):
    """The ladder as a six-port skrf Network (ports as in PORTS, 50 ohm)."""
    return nodal_network(elements, list(PORTS), f)


# ------------------------------------------------------------------------------------------ the pulse response

@dataclass(frozen=True)
class Pulse:
    """The test pulse: 0 to `amplitude` (the source's EMF, behind 50 ohm), `width` at half height with linear
    edges of `edge` (0-100 %), starting at t0; sampled every dt over a window of `window` for the FFT."""
    width: float = 125e-12
    edge: float = 10e-12
    t0: float = 20e-12
    amplitude: float = 1.0
    dt: float = 0.25e-12
    window: float = 4e-9

    def pwl(self):
        """Corner points (t, v) of the source."""
        t1 = self.t0 + self.edge
        t2 = self.t0 + self.width
        return [(0.0, 0.0), (self.t0, 0.0), (t1, self.amplitude), (t2, self.amplitude), (t2 + self.edge, 0.0)]

    def times(self):
        return np.arange(int(round(self.window / self.dt))) * self.dt

    def source(self, t):
        pts = self.pwl()
        return np.interp(t, [p[0] for p in pts], [p[1] for p in pts], right=0.0)


F_DC = 1e3  # the frequency that stands in for DC where a formula needs f > 0


def pulse_response(s21_of_f, pulse=Pulse()):
    """(t, v_far): the far-end voltage across 50 ohm when the pulse's source drives the near end through 50 ohm,
    from S21 (a function of f, Hz): V_far(f) = S21(f) V_source(f) / 2, by inverse FFT over the pulse's window."""
    t = pulse.times()
    if t.size < 16:
        raise ValueError("the pulse's window holds too few samples")
    v = pulse.source(t)
    f = np.fft.rfftfreq(t.size, pulse.dt)
    f[0] = F_DC
    sf = np.asarray(s21_of_f(f))
    if sf.shape != f.shape or not np.all(np.isfinite(sf)):
        raise ValueError("S21 must be finite at every frequency of the FFT")
    return t, np.fft.irfft(sf * np.fft.rfft(v) / 2, t.size)


def pulse_error_pct(t_ref, v_ref, t, v, t_span=None):
    """Largest |v - v_ref| in % of the peak of v_ref, comparing on t_ref's grid over t_span (default: the part of
    t_ref that t covers). v is interpolated; both records must overlap."""
    t_ref, v_ref, t, v = (np.asarray(x, dtype=float) for x in (t_ref, v_ref, t, v))
    if t_ref.size < 2 or t.size < 2 or t_ref.shape != v_ref.shape or t.shape != v.shape:
        raise ValueError("pulse records must be non-empty and of matching lengths")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(v_ref))) or np.any(np.diff(t) <= 0):
        raise ValueError("pulse records must be finite with increasing time")
    lo, hi = (t[0], t[-1]) if t_span is None else t_span
    sel = (t_ref >= max(lo, t[0])) & (t_ref <= min(hi, t[-1]))
    if sel.sum() < 2:
        raise ValueError("the pulse records do not overlap")
    peak = np.max(np.abs(v_ref[sel]))
    if not peak > 0:
        raise ValueError("the reference pulse response is zero")
    return float(np.max(np.abs(np.interp(t_ref[sel], t, v) - v_ref[sel])) / peak * 100)


# ------------------------------------------------------------------------------------------------------ the fit

# Fixed settings of the build: sections; the grid that starts the one-parameter search for the T line's share and
# the highest frequency at which the ladder is evaluated for it (above, the pulse has almost no content and the
# model stands in for the ladder).
N_SECTIONS = 4
SHARE_GRID = np.arange(0.05, 0.951, 0.05)
SHARE_FMAX = 200e9


def share_error(params, series, shunt, n_sections, frac, model_pulse, pulse=Pulse()):
    """Largest pulse-response error (% of peak) of the ladder with T-line share frac against the model's."""
    el = ladder_elements(params, series, shunt, n_sections, frac)
    _, v_model = model_pulse

    def s_lad(f):
        out = s21(model_network(params, f))
        sel = f <= SHARE_FMAX
        out[sel] = s21(ladder_network(el, f[sel]))
        return out

    t, v = pulse_response(s_lad, pulse)
    return pulse_error_pct(t, v_model, t, v)


def fit_share(params, series, shunt, n_sections, pulse=Pulse()):
    """The T line's share of L0 and C0: least largest error of the 125 ps pulse response against the model's
    (both from S21 by inverse FFT here), a grid search then a bounded refinement (no random start)."""
    model_pulse = pulse_response(lambda f: s21(model_network(params, f)), pulse)

    def err(x):
        return share_error(params, series, shunt, n_sections, x, model_pulse, pulse)

    errs = [err(x) for x in SHARE_GRID]
    k = int(np.argmin(errs))
    lo, hi = SHARE_GRID[max(k - 1, 0)], SHARE_GRID[min(k + 1, len(SHARE_GRID) - 1)]
    r = minimize_scalar(err, bounds=(lo, hi), method="bounded", options={"xatol": 1e-3})
    return float(r.x) if r.fun <= errs[k] else float(SHARE_GRID[k])


def build_ladder(params=None, n_sections=N_SECTIONS):
    """The whole fit: solve the crowding factor for 2.0 dB, fit the series and shunt branches, fit the T line's
    share, and lay out the elements."""
    params = solve_crowding(params or TraceParams())
    series, shunt = fit_series(params), fit_shunt(params)
    frac = fit_share(params, series, shunt, n_sections)
    return Ladder(params, series, shunt, n_sections, frac, ladder_elements(params, series, shunt, n_sections, frac))


# ------------------------------------------------------------------------------------------- netlist in and out

SUBCKT = "hs_channel"
RES, CAP = "line_res_scale", "line_cap_scale"  # the parameters that scale the trace's R and C in the netlist
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _fmt(x):
    return f"{x:.6e}"


def spice_text(ladder, generator="scripts/make_channel.py"):
    """`.subckt hs_channel d_near d_far a_near a_far b_near b_far vss` with a header saying how it was made."""
    p, sr, sh = ladder.params, ladder.series, ladder.shunt
    zt, tt = ladder.t_line("d")
    za, ta = ladder.t_line("a")
    corners = ", ".join("%.3g" % (r / (2 * math.pi * l) / 1e9) for r, l in sr.branches)
    lines = [
        f"* {SUBCKT}: the 2 mm interposer trace d between its neighbours a and b, a ladder fitted to the model.",
        f"* Generated at build by {generator} from halswing/channel.py; do not edit, never committed.",
        "* Model (per mm, each line): Rdc %.4g ohm, skin %.4g ohm at 4 GHz (Rs sqrt(f) (1 + j), crowding %.4f),"
        % (p.rdc * 1e-3, p.rs * math.sqrt(4e9) * 1e-3, p.crowding),
        "*   L %.4g nH, C to ground %.4g pF (a, b: %.4g pF with their outer neighbour), to each neighbour %.4g pF,"
        % (p.inductance * 1e6, p.c_ground * 1e9, (p.c_ground + p.c_outer) * 1e9, p.c_neighbour * 1e9),
        "*   tan_delta %.4g; length %.4g mm." % (p.tan_delta, p.length * 1e3),
        "* Ladder: %d pi sections a line; series R0, L0 and %d parallel R-L skin branches (corners %s GHz);"
        % (ladder.n_sections, len(sr.branches), corners),
        "*   shunt C0 and %d series R-C dielectric branch(es); d-a and d-b coupling capacitors at every node."
        % len(sh.branches),
        "* T lines behind the ladders hold %.4f of L0 and C0: d z0 %.4g ohm td %.4g ps; a, b z0 %.4g ohm td %.4g ps."
        % (ladder.frac, zt, tt * 1e12, za, ta * 1e12),
        "* Every R is {value*line_res_scale}, every C {value*line_cap_scale}: the interposer's own scales, which a",
        "* deck sets after the corner's header (halswing/deck.py, line_scale_lines: the corner's res_scale and",
        "* cap_scale unless the run gives line_res_scale, line_cap_scale). Inductors are not scaled. A T line keeps",
        "* its inductance z0 td and scales its capacitance td / z0 by line_cap_scale: z0 / sqrt(line_cap_scale),",
        "* td * sqrt(line_cap_scale) (its delay scales as sqrt(line_cap_scale)).",
        f".subckt {SUBCKT} {' '.join(PORTS)} vss",
    ]
    for e in ladder.elements:
        nodes = " ".join(e.nodes)
        if e.kind == "R":
            lines.append(f"{e.name} {nodes} {{{_fmt(e.value)}*{RES}}}")
        elif e.kind == "C":
            lines.append(f"{e.name} {nodes} {{{_fmt(e.value)}*{CAP}}}")
        elif e.kind == "L":
            lines.append(f"{e.name} {nodes} {_fmt(e.value)}")
        elif e.kind == "T":
            z0, td = e.value
            lines.append(f"{e.name} {nodes} z0={{{_fmt(z0)}/sqrt({CAP})}} td={{{_fmt(td)}*sqrt({CAP})}} rel=10")
        else:
            raise ValueError(f"unknown element kind {e.kind!r}")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


def read_netlist(text):
    """The elements of `.subckt hs_channel` in a netlist text written by `spice_text`, at nominal values.
    Raises ValueError when the subcircuit is missing, its ports differ, or a line is not of the written forms."""
    if not isinstance(text, str):
        raise ValueError("netlist text must be a string")
    m = re.search(rf"^\.subckt\s+{SUBCKT}\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {SUBCKT} ... .ends in the netlist")
    if m.group(1).split() != list(PORTS) + ["vss"]:
        raise ValueError(f".subckt {SUBCKT} ports are {m.group(1).split()}, not {list(PORTS) + ['vss']}")
    rcl = re.compile(rf"^([RCLrcl]\S*)\s+(\S+)\s+(\S+)\s+(?:\{{({_NUM})\*({RES}|{CAP})\}}|({_NUM}))\s*$")
    tln = re.compile(rf"^([Tt]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+z0=\{{({_NUM})/sqrt\({CAP}\)\}}\s+"
                     rf"td=\{{({_NUM})\*sqrt\({CAP}\)\}}\s+rel=10\s*$")
    want = {"R": RES, "C": CAP, "L": None}
    out = []
    for raw in m.group(2).splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        r = rcl.match(line)
        if r:
            kind = r.group(1)[0].upper()
            scale = r.group(5)
            if scale != want[kind]:
                raise ValueError(f"netlist line {line!r}: an {kind} must be scaled by {want[kind] or 'nothing'}")
            value = float(r.group(4) if scale else r.group(6))
            out.append(Element(kind, r.group(1), (r.group(2), r.group(3)), value))
            continue
        r = tln.match(line)
        if r:
            out.append(Element("T", r.group(1), tuple(r.group(k) for k in range(2, 6)),
                               (float(r.group(6)), float(r.group(7)))))
            continue
        raise ValueError(f"netlist line not understood: {line!r}")
    if not out:
        raise ValueError(f".subckt {SUBCKT} is empty")
    return out


def _line_of(node):
    if node == "vss":
        return "vss"
    m = re.match(r"^([dab])(?:_near|_far|\d+(?:_[sg]\d+)?)$", node)
    if not m:
        raise ValueError(f"node {node!r} belongs to no line")
    return m.group(1)


def netlist_caps(elements):
    """Capacitances (F) from the elements: {'d': to ground of d, ..., ('a', 'd'): between a and d, ...}.
    A capacitor from a line's node to vss or to its own dielectric-branch node counts to ground; one between two
    lines counts as their coupling; a T line adds its td / z0 to its line's ground capacitance."""
    caps = {"d": 0.0, "a": 0.0, "b": 0.0}
    for e in elements:
        if e.kind == "C":
            x, y = sorted(_line_of(n) for n in e.nodes)
            if y == "vss" or x == y:
                caps[x] += e.value
            else:
                caps[(x, y)] = caps.get((x, y), 0.0) + e.value
        elif e.kind == "T":
            z0, td = e.value
            caps[_line_of(e.nodes[0])] += td / z0
    return caps


def netlist_dc_resistance(elements, line="d"):
    """The series DC resistance of a line: the sum of its R0 elements (the skin branches are shorted by their
    inductors at DC, and the T line is lossless)."""
    r = [e.value for e in elements if e.kind == "R" and e.name.startswith(f"R0_{line}")]
    if not r:
        raise ValueError(f"no R0 elements for line {line!r}")
    return float(sum(r))


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` table written with wr_singlescale and wr_vecnames: a header line of names,
    then rows of numbers. Returns {name: array} for the scale and `names`; raises ValueError on a missing or
    garbled table."""
    try:
        with open(path) as fh:
            rows = [ln.split() for ln in fh if ln.strip()]
    except OSError as err:
        raise ValueError(f"cannot read {path}: {err}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: no data")
    head = [h.lower() for h in rows[0]]
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows do not match the header {head}")
    out = {head[0]: data[:, 0]}
    for n in names:
        if n.lower() not in head:
            raise ValueError(f"{path}: no column {n!r} (columns: {head})")
        out[n] = data[:, head.index(n.lower())]
    return out
