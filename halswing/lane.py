"""The transistor lane: stimulus, decks and runs.

One data bit and its forwarded clock (halswing_slice, every leaf as transistors) between two chiplets: the bench
drives txd0..3, the quarter-rate phases ph0..3 and the 4 GHz clock txclk through kit inverters fed by PWL sources
with real edges; the data line and the clock line each cross a bump, the 2 mm channel (between two neighbours that
are driven like real lanes, with their own PRBS7 phases) and a bump. Outputs rxd0..3 and rxck2 load kit inverters
(the deserialiser's inputs).

Before the lane, the trim codes come from block-level sweeps at the same corner (stand-ins for the training logic,
which is not built yet):
  receiver:    13 copies of rx_amp + rx_restore, one per code, swept in DC against the input; each code's threshold
               is where the amplifier's output equals its input; the code whose threshold lies nearest the
               resistor string's vmid is kept (the reference-mode sweep of "Ultra-Low Swing CMOS Transceiver for
               2.5-D Integrated Systems", Section 5, read on the analog threshold instead of one output bit).
  transmitter: 13 copies of the data transmitter, one per code, each on its own bump-channel-bump line loaded by
               an rx_amp at the receiver's code, sent PRBS7 at 8 Gb/s; the code whose mean far-end level lies
               nearest the receiver's threshold is kept (the centre of the error-free window, taken as the level
               that sits on the threshold). The clock line's code is found the same way with the clock pattern.
"""
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, waves

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12  # 8 Gb/s
EDGE = 15e-12  # PWL edge (10-90 % is about 0.8 of this) ahead of each kit inverter
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]
IREF = 10e-6  # the bench's reference current into iref (shared by the data and clock rx_amp diodes, about 5 uA each)
TMAX = 2e-12  # largest time step of the transient runs (ngspice's error control takes smaller ones at the edges)
NEIGHBOURS = (("na", 0x11), ("nb", 0x5A), ("nc", 0x2B), ("nd", 0x66))  # lines a, b of the data and of the clock channel, PRBS7 states
LEVELS = ["tx_driver", "tx_slice", "tx_clock", "rx_slice", "rx_clock", "halswing_slice"]


@dataclass
class Setup:
    """Where a run reads its corner and cells, and where it works."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str = "tt"
    extra: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set (run it from signoff, or set them by hand)")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "tt"))


def code_bits(code):
    """Thermometer code k (0..12) as c0..c11: c0..c(k-1) = 0, the rest 1 (the blocks page's convention)."""
    if not 0 <= code <= 12:
        raise ValueError(f"code {code} is outside 0..12")
    return [0 if i < code else 1 for i in range(12)]


def code_nets(code):
    """Instance port list for a code bus: each bit tied to the bench's code rail 'chi' (1) or to ground (0), as
    the register block's static outputs would hold them."""
    return " ".join("chi" if bit else "0" for bit in code_bits(code))


def pwl(times, values, name, node, ref="0"):
    """A PWL voltage source, continued over lines, from breakpoints."""
    pairs = [f"{t:.4e} {v:.4g}" for t, v in zip(times, values)]
    lines = [f"{name} {node} {ref} pwl("]
    for i in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def nrz_breakpoints(bits, t_first, period, vdd, edge=EDGE, invert=False):
    """Breakpoints of an NRZ waveform: bit k is held from t_first + k*period, with an edge of `edge` at each change."""
    level = lambda b: vdd * (1 - b if invert else b)
    times, values = [0.0], [level(bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t_first + k * period
            times += [t - edge / 2, t + edge / 2]
            values += [level(bits[k - 1]), level(bits[k])]
    return times, values


def driven(name, node, bits, t_first, period, vdd, cell="INVx2_ASAP7_75t_R", supply="vbench"):
    """A kit inverter driving `node` with `bits` (its PWL input carries the complement, so `node` carries the bits)."""
    times, values = nrz_breakpoints(bits, t_first, period, vdd, invert=True)
    return pwl(times, values, f"v{name}", f"{name}_in") + f"\nx{name} {name}_in {supply} 0 {node} {cell}"


def serial_stimulus(bits, t_start, t_end, vdd, which=("data", "clock")):
    """The transmitter's inputs as the lane sends them: txd0..3 (txd_i carries bits 4k + i and changes 1.5 UI before
    its window [t_start + n*UI, +UI) opens), the quarter-rate phases ph0..3 (ph_i high for 2 UI from t_start + i*UI,
    period 4 UI, running from t = 0, so that exactly one branch of the mux is open at every instant) and the 4 GHz
    forwarded clock txclk (edges in the middle of each window), each a PWL with real edges into a kit inverter."""
    nb = len(bits)
    forms = []
    if "data" in which:
        for i in range(4):
            forms.append((f"txd{i}", *nrz_breakpoints(bits[i::4], t_start + (i - 1.5) * UI, 4 * UI, vdd, invert=True),
                          "INVx2_ASAP7_75t_R"))
        slots = np.arange(int(round(t_end / UI)) + 1)
        k0 = int(round(t_start / UI))
        for i in range(4):
            phase_bits = (((slots - k0 - i) % 4) < 2).astype(np.uint8)
            forms.append((f"ph{i}", *nrz_breakpoints(phase_bits, 0.0, UI, vdd, invert=True), "INVx4_ASAP7_75t_R"))
    if "clock" in which:
        clock_bits = np.array([(k + 1) % 2 for k in range(nb + 16)], dtype=np.uint8)
        forms.append(("txclk", *nrz_breakpoints(clock_bits, t_start - 8 * UI + UI / 2, UI, vdd, invert=True),
                      "INVx4_ASAP7_75t_R"))
    lines = []
    for name, times, values, cell in forms:
        lines.append(pwl(times, values, f"v{name}", f"{name}_in"))
        lines.append(f"x{name} {name}_in vbench 0 {name} {cell}")
    return lines


def includes(setup, with_levels=True):
    """Model header, the leaves as signoff gives them, kit cells, bumps, the channel and the levels above."""
    lines = [f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{kit_cells(setup)}"',
             f'.include "{bump_netlist()}"', f'.include "{channel_netlist()}"']
    if with_levels:
        lines += [f'.include "{ROOT / "spice" / (name + ".sp")}"' for name in LEVELS]
    return "\n".join(lines + setup.extra)


def kit_cells(setup):
    path = setup.folder / "kit_cells.spice"
    if not path.exists():
        subprocess.run(["python3", str(ROOT / "scripts/kitcells.py"), str(path), *KIT_CELLS], check=True)
    return path


def bump_netlist():
    return ROOT / "benches/lib/bump.sp"


def channel_netlist():
    path = ROOT / "build/channel/channel.spice"
    if not path.exists():
        raise SystemExit(f"lane: {path} is missing: run `make channel` first")
    return path


def header_param(setup, name):
    """A .param of the corner's header (res_scale, cap_scale, wire_scale, vdd); raises ValueError when it is absent."""
    text = setup.header.read_text()
    m = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+0-9.eE]+)", text)
    if not m:
        raise ValueError(f"{setup.header}: no .param {name}")
    return float(m.group(1))


def line_capacitance(setup):
    """The data line's total capacitance at the corner (F): the trace's ground capacitance and its couplings to both
    neighbours, read from the generated channel netlist, and the two 150 fF bumps, all times cap_scale."""
    from . import channel
    caps = channel.netlist_caps(channel.read_netlist(channel_netlist().read_text()))
    bump = re.search(r"\{([-+0-9.eE]+)f\*cap_scale\}", bump_netlist().read_text())
    if not bump:
        raise ValueError(f"{bump_netlist()}: no bump capacitance of the form {{Nf*cap_scale}}")
    nominal = caps["d"] + caps[("a", "d")] + caps[("b", "d")] + 2 * float(bump.group(1)) * 1e-15
    return nominal * header_param(setup, "cap_scale")


def run_ngspice(deck_text, path, minutes=60):
    """Runs a deck in batch mode; any error line in its log fails the run (ASAP7 can abort with exit code 0)."""
    path.write_text(deck_text)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT, cwd=path.parent,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", line) or re.search(r"Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or bad or "analysis" not in text.lower():
        raise RuntimeError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def string_levels(setup):
    """The resistor string's taps (vhi, vmid, vlo) at the corner, from an operating point of one tx_rstring."""
    lines = ["* tx_rstring taps at the corner", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             "vvdd vdd 0 {vdd}", "xstr vhi vmid vlo vdd 0 tx_rstring", ".control", "op", "print v(vhi) v(vmid) v(vlo)",
             ".endc", ".end"]
    text = run_ngspice("\n".join(lines), setup.folder / "string.sp", minutes=2)
    taps = []
    for name in ("vhi", "vmid", "vlo"):
        m = re.search(rf"v\({name}\)\s*=\s*(\S+)", text)
        if not m:
            raise RuntimeError(f"string.sp printed no v({name})")
        taps.append(float(m.group(1)))
    return tuple(taps)


def channel_nodes():
    """The internal nodes of the generated channel, by line ('d', 'a', 'b'), ports left out."""
    from . import channel
    nodes = {"d": set(), "a": set(), "b": set()}
    for e in channel.read_netlist(channel_netlist().read_text()):
        for n in e.nodes:
            if n != "vss" and n not in channel.PORTS:
                nodes[channel._line_of(n)].add(n)
    return {k: sorted(v) for k, v in nodes.items()}


def line_initial_conditions(instance, ports, levels):
    """`.ic` lines that start one hs_channel instance's three lines, their bumps and pads, at their keepers' levels:
    `ports` maps 'd', 'a', 'b' to (near net, far net), `levels` maps them to volts."""
    out = []
    for line, nodes in channel_nodes().items():
        names = list(ports[line]) + [f"{instance}.{n}" for n in nodes]
        for k in range(0, len(names), 8):
            out.append(".ic " + " ".join(f"v({n})={levels[line]:.4f}" for n in names[k:k + 8]))
    return out


# ----------------------------------------------------------------------------------------------------------------
# Block-level code sweeps (stand-ins for the training logic).

def rx_code_sweep(setup):
    """Thresholds of rx_amp at codes 0..12 (DC), and the string's vmid; returns (code, thresholds, vmid)."""
    vdd = setup.vdd
    lines = ["* receiver threshold per code: 13 rx_amp + rx_restore copies, DC sweep of the input", includes(setup, False),
             "vvdd vdd 0 {vdd}", "vchi chi 0 {vdd}",
             "xstr vhi vmid vlo vdd 0 tx_rstring",
             # The input reaches every copy through a 1 kohm source resistance; no DC current flows into the gates.
             # A slow ramp (quasi-static: 0.1 vdd to 0.9 vdd in 40 ns) stands for a DC sweep of the input.
             f"vin vin_src 0 pwl(0 {0.1 * vdd:.4f} 1n {0.1 * vdd:.4f} 41n {0.9 * vdd:.4f})", "rin vin_src vin 1k"]
    for k in range(13):
        lines += [f"xamp{k} vin ao{k} {code_nets(k)} ib{k} vdd 0 rx_amp",
                  f"xres{k} ao{k} ro{k} vdd 0 rx_restore",
                  f"iref{k} vdd ib{k} {IREF / 2:.4g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "print v(vmid)",
              "tran 10p 41n",
              "wrdata rxsweep.dat v(vin) " + " ".join(f"v(ao{k})" for k in range(13)), ".endc", ".end"]
    text = run_ngspice("\n".join(lines), setup.folder / "rx_sweep.sp", minutes=10)
    vmid = float(re.search(r"v\(vmid\)\s*=\s*(\S+)", text).group(1))
    data = waves.read_wrdata(setup.folder / "rxsweep.dat", ["v(vin)"] + [f"v(ao{k})" for k in range(13)])
    vin = data["v(vin)"]
    thresholds = []
    vin, keep = vin, data["time"] > 1.2e-9
    vin = vin[keep]
    for k in range(13):
        diff = data[f"v(ao{k})"][keep] - vin  # falls through zero at the threshold (an inverting amplifier)
        idx = np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0]
        if len(idx) != 1:
            raise RuntimeError(f"rx_amp code {k}: {len(idx)} crossings of output = input in the DC sweep")
        i = idx[0]
        thresholds.append(vin[i] + (vin[i + 1] - vin[i]) * diff[i] / (diff[i] - diff[i + 1]))
    thresholds = np.array(thresholds)
    code = int(np.argmin(np.abs(thresholds - vmid)))
    return code, thresholds, vmid


def tx_code_sweep(setup, rx_code, threshold, pattern, name, nbits=64):
    """Mean far-end level of the transmitter at codes 0..12 under `pattern` ("prbs" or "clock"); returns (code, levels).
    13 tx_driver copies, driven together by one kit inverter, each on its own bump, channel (neighbours held at
    ground) and bump, into an rx_amp at the receiver's code and its rx_restore. (A sweep through tx_slice, with the
    mux and the phases as the lane sends them, read 11 mV higher at code 6 at ss, away from the lane's level, and
    was not kept.)"""
    vdd, t0 = setup.vdd, 4 * UI
    bits = measure.prbs7(nbits + 8) if pattern == "prbs" else np.array([(k + 1) % 2 for k in range(nbits + 8)], dtype=np.uint8)
    lines = [f"* transmitter level per code ({pattern}): 13 copies, each on its own line", includes(setup, True),
             "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vchi chi 0 {vdd}", driven("a", "a", bits, t0, UI, vdd, "INVx4_ASAP7_75t_R")]
    for k in range(13):
        lines += [f"xdrv{k} a txp{k} {code_nets(k)} 0 vhi{k} vmid{k} vlo{k} vdd 0 tx_driver",
                  f"xstr{k} vhi{k} vmid{k} vlo{k} vdd 0 tx_rstring",
                  f"xbn{k} txp{k} 0 hs_bump", f"xch{k} txp{k} rxp{k} 0 qa{k} 0 qb{k} 0 hs_channel", f"xbf{k} rxp{k} 0 hs_bump",
                  f"xamp{k} rxp{k} ao{k} {code_nets(rx_code)} ib{k} vdd 0 rx_amp", f"iref{k} vdd ib{k} {IREF / 2:.4g}",
                  f"xres{k} ao{k} ro{k} vdd 0 rx_restore"]
    t_end = t0 + (nbits + 8) * UI
    t_from = t0 + (8 + min(40, nbits // 2)) * UI  # past the start-up of the level
    lines += [f".tran 1p {t_end:.4e} 0 {TMAX:.3g}", ".control", "run"]
    lines += [f"meas tran lvl{k} avg v(rxp{k}) from={t_from:.4e} to={t_end:.4e}" for k in range(13)]
    lines += ["print " + " ".join(f"lvl{k}" for k in range(13)), ".endc", ".end"]
    text = run_ngspice("\n".join(lines), setup.folder / f"tx_sweep_{name}.sp", minutes=20)
    levels = []
    for k in range(13):
        m = re.search(rf"^lvl{k}\s*=\s*(\S+)", text, re.M)
        if not m:
            raise RuntimeError(f"tx_sweep_{name}.sp printed no lvl{k}")
        levels.append(float(m.group(1)))
    levels = np.array(levels)
    code = int(np.argmin(np.abs(levels - threshold)))
    return code, levels


# ----------------------------------------------------------------------------------------------------------------
# The lane.

@dataclass
class Pattern:
    """The lane's bits: a preamble (not counted), then the 383 checked bits, then a tail for the latency."""

    preamble: int = 32
    tail: int = 24

    def bits(self):
        checked = measure.lane_pattern()
        start = measure.prbs7(127)[-self.preamble:] if self.preamble <= 127 else measure.prbs7(self.preamble)
        tail = measure.prbs7(self.tail, state=0x35)
        return np.concatenate([start, checked, tail]).astype(np.uint8), len(start), len(checked)


def lane_deck(setup, codes, taps, pattern=Pattern(), t_start=8 * UI):
    """The whole lane's deck; bit n occupies the mux window [t_start + n*UI, t_start + (n+1)*UI).
    The run starts from initial conditions (uic), not from an operating point: ngspice finds no DC solution of the
    whole lane (its flops, latches and the line's high-impedance DC path), so every line, bump and pad starts at the
    level its keeper holds (taps = the string's vhi, vmid, vlo, by the first bit each driver sends) and every other
    node at 0 V; the circuits settle in the bits before the preamble. (The clock line reached its sweep's level
    within 4 ns at tt, ss and ff; the data line's level in the lane differs from its sweep's at ss and ff, a
    difference whose cause is still open.)"""
    vdd = setup.vdd
    bits, n_pre, n_checked = pattern.bits()
    n = len(bits)
    nb = -(-n // 4) * 4
    bits = np.concatenate([bits, np.zeros(nb - n, dtype=np.uint8)])
    t_end = t_start + nb * UI + 4 * UI
    lines = ["* halswing lane: one data bit and its forwarded clock at 8 Gb/s", includes(setup, True),
             "vvddd vddd 0 {vdd}", "vvddc vddc 0 {vdd}", "vbench vbench 0 {vdd}", "vnb vnb 0 {vdd}", "vchi chi 0 {vdd}",
             f"iiref vbench iref {IREF:.4g}"]
    lines += serial_stimulus(bits, t_start, t_end, vdd)
    dtc, ctc, drc, crc = (codes[key] for key in ("dtc", "ctc", "drc", "crc"))
    lines.append(f"xdut txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 txclk {code_nets(dtc)} {code_nets(ctc)} 0 txpad txcpad"
                 f"\n+ rxpad rxcpad {code_nets(drc)} {code_nets(crc)} rxd0 rxd1 rxd2 rxd3 rxck2 iref vddd vddc 0 halswing_slice")
    # The interposer: bump, channel, bump for the data line and for the clock line, each between two neighbours.
    lines += ["xbtd txpad 0 hs_bump", "xbrd rxpad 0 hs_bump", "xbtc txcpad 0 hs_bump", "xbrc rxcpad 0 hs_bump",
              "xchd txpad rxpad na_t na_r nb_t nb_r 0 hs_channel", "xchc txcpad rxcpad nc_t nc_r nd_t nd_r 0 hs_channel"]
    # Neighbours: tx_driver copies on their own supply, fed full-rate PRBS7 of their own phase through kit
    # inverters, with bumps at both ends and an rx_amp + rx_restore load at the far end.
    lines.append("xnstr nvhi nvmid nvlo vnb 0 tx_rstring")
    for name, state in NEIGHBOURS:
        nbits = measure.prbs7(nb + 8, state=state)
        lines += [driven(f"{name}a", f"{name}a", nbits, t_start - 8 * UI, UI, vdd, "INVx4_ASAP7_75t_R"),
                  f"x{name}drv {name}a {name}_t {code_nets(dtc)} 0 nvhi nvmid nvlo vnb 0 tx_driver",
                  f"x{name}bt {name}_t 0 hs_bump", f"x{name}br {name}_r 0 hs_bump",
                  f"x{name}amp {name}_r {name}_ao {code_nets(drc)} {name}_ib vnb 0 rx_amp",
                  f"i{name}ib vnb {name}_ib {IREF / 2:.4g}",
                  f"x{name}res {name}_ao {name}_ro vnb 0 rx_restore"]
    # The deserialiser's inputs.
    for out in ("rxd0", "rxd1", "rxd2", "rxd3", "rxck2"):
        lines.append(f"xl{out} {out} vbench 0 l{out} INVx1_ASAP7_75t_R")
    probes = ["v(rxd0)", "v(rxd1)", "v(rxd2)", "v(rxd3)", "v(rxck2)", "v(rxpad)", "v(txpad)", "v(rxcpad)",
              "v(xdut.xrx.d)", "v(xdut.ck)", "i(vvddd)", "i(vvddc)"]
    vhi, _, vlo = taps
    level = lambda bit: vhi if bit else vlo
    nbit0 = {name: measure.prbs7(1, state=state)[0] for name, state in NEIGHBOURS}
    lines += line_initial_conditions("xchd", {"d": ("txpad", "rxpad"), "a": ("na_t", "na_r"), "b": ("nb_t", "nb_r")},
                                     {"d": level(bits[0]), "a": level(nbit0["na"]), "b": level(nbit0["nb"])})
    lines += line_initial_conditions("xchc", {"d": ("txcpad", "rxcpad"), "a": ("nc_t", "nc_r"), "b": ("nd_t", "nd_r")},
                                     {"d": level(1), "a": level(nbit0["nc"]), "b": level(nbit0["nd"])})  # txclk starts high
    lines += [f".tran 1p {t_end:.4e} 0 {TMAX:.3g} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines), dict(bits=bits[:n], n_pre=n_pre, n_checked=n_checked, t_start=t_start, t_end=t_end,
                                  probes=probes)


# ----------------------------------------------------------------------------------------------------------------
# Measuring the lane's run.

def analog_delay(t, v, bits, t_bits, threshold, span=8 * UI, step=1e-12):
    """Delay from the mux windows to a node, and its polarity. Samples at t_bits + D + UI/2 are compared with
    `bits` (and with their complement) for every shift D in 0..span; D is the middle of the widest run of shifts
    that agree best, so t_bits + D + UI/2 is the middle of the node's eye. Returns (D, inverted, agreement)."""
    delays = np.arange(0.0, span, step)
    agree = np.array([np.mean(measure.sample(t, v, threshold, t_bits + d + UI / 2) == bits) for d in delays])
    inverted = (1 - agree).max() > agree.max()
    score = 1 - agree if inverted else agree
    best = score.max()
    if best < 0.9:
        raise ValueError(f"no delay makes the node follow the bits (best agreement {best:.2f})")
    good = np.concatenate([[False], score >= best - 1e-9, [False]]).astype(int)
    starts, ends = np.nonzero(np.diff(good) == 1)[0], np.nonzero(np.diff(good) == -1)[0]
    widest = int(np.argmax(ends - starts))
    return float(delays[(starts[widest] + ends[widest] - 1) // 2]), bool(inverted), float(best)


def measure_lane(data, info, vdd, c_line):
    """The lane's figures from its waveforms (see benches/lane.py for their meaning)."""
    t = data["time"]
    bits, n_pre, n_checked, t_start = info["bits"], info["n_pre"], info["n_checked"], info["t_start"]
    checked = slice(n_pre, n_pre + n_checked)
    t_bits = t_start + np.arange(len(bits)) * UI
    flop = data["v(xdut.xrx.d)"]
    d_flop, inverted, _ = analog_delay(t, flop, bits[checked], t_bits[checked], vdd / 2)
    pad = data["v(rxpad)"]
    t0, t1 = t_bits[n_pre], t_bits[n_pre] + n_checked * UI
    pad_mid = 0.5 * (pad[(t > t0) & (t < t1)].max() + pad[(t > t0) & (t < t1)].min())
    d_pad, _, _ = analog_delay(t, pad, bits[checked], t_bits[checked], pad_mid)
    out = {}
    out["rx_swing_mv"] = 1e3 * measure.swing_pp(t, pad, t0 + d_pad, t1 + d_pad)
    out["eye_width_ui"] = measure.eye_width_ui(t, flop, vdd / 2, UI, t0 + d_flop, t1 + d_flop)
    out["t_eye_from_ns"], out["t_eye_to_ns"] = (t0 + d_flop) * 1e9, (t1 + d_flop) * 1e9
    out["delay_pad_ps"], out["delay_flop_ps"] = d_pad * 1e12, d_flop * 1e12
    out["lane_inverted"] = int(inverted)
    # The four outputs, each sampled once per 4 UI in the middle of its own stable window; a stream whose
    # window falls late in the frame may start one frame later than the others (align's max_skew = 1).
    streams, sample_times = [], []
    t_from, t_to = t_bits[0] + d_flop + 4 * UI, t[-1] - 4 * UI
    for k in range(4):
        v = data[f"v(rxd{k})"]
        phase = measure.sample_phase(t, v, vdd / 2, 4 * UI, t_from, t_to)
        first = t_from + ((phase - t_from) % (4 * UI))
        times = np.arange(first, t_to, 4 * UI)
        streams.append(measure.sample(t, v, vdd / 2, times))
        sample_times.append(times)
    sent = 1 - bits if inverted else bits
    found = measure.align(sent, streams, max_latency=64, max_skew=1, checked=checked)
    out["bit_errors"], out["bits_checked"] = found.bit_errors, found.bits_checked
    # Latency: from the first checked bit's mux window to the instant its copy is read at rxd.
    slot = found.order[n_pre % 4]
    frame = (found.latency // 4) + found.skew[slot]
    out["latency_ps"] = (sample_times[slot][frame] - t_bits[n_pre]) * 1e12
    out["rxd_order"] = int("".join(str(1 + found.order[(n_pre + p) % 4]) for p in range(4)))  # digits: rxd index + 1
    # Energy over n_checked UI, centred on the checked bits' passage through the lane.
    e0 = t0 + d_flop / 2
    energy = measure.energy_pj_per_bit(t, -data["i(vvddd)"], -data["i(vvddc)"], vdd, e0, e0 + n_checked * UI, n_checked)
    out["energy_pj_per_bit"], out["energy_data_pj_per_bit"], out["energy_clock_pj_per_bit"] = energy
    rising = int(np.sum((bits[checked][1:] == 1) & (bits[checked][:-1] == 0)))
    out["full_swing_pj_per_bit"] = 1e12 * c_line * vdd ** 2 * rising / n_checked
    out["line_capacitance_pf"] = c_line * 1e12
    return out
