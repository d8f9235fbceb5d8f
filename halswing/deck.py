"""The lane's deck toolkit: what the decks of the lane, the block simulations and the benches are written with.

  codes       code_bits, code_nets: a thermometer code and the instance port list that ties its bits to the code rail
  PWL         pwl, nrz_breakpoints, driven: PWL sources with real edges (EDGE) into kit inverters
  includes    includes: the corner's header, the leaves, the kit cells (sim.kit), the bumps, the channel (and its
              hs_channel_ic form, channel_with_ic) and the levels of spice/ (LEVELS)
  meters      meter_level_text, metered_levels, meter_paths, meter_name: a 0 V source in each block's supply
  initial states   line_initial_conditions (the lines, bumps and pads of a channel), receive_states and receive_ic
              (rx_amp's bias and local rails at its codes), for the decks that run from initial conditions (uic)
  IREF        the bench's reference current into the slice's iref pin, read from benches/lib/iref.sp, the one
              place that holds it (the block decks include that file), times $SIGNOFF_IREF_SCALE when a run sets
              it (`signoff sim ... --at iref_scale=S`: iref_scale); every user of IREF in the run takes the product.
              The block decks that read {iref_bench} themselves do not take the scale.
  TMAX, KLU   the transient runs' largest step and their linear solver
"""
import os
import re
from pathlib import Path

from .sim import kit
from .sim.ngspice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
IREF_FILE = ROOT / "benches" / "lib" / "iref.sp"
SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3"}  # SPICE's suffixes (iref_value)


def iref_value(text, where="iref.sp"):
    """The value of `.param iref_bench=VALUE` in a SPICE text, in amperes: VALUE a plain number (digits, a point,
    an exponent) or one with one of SCALE's suffixes (10u). Raises ValueError unless the text holds that line
    exactly once and its value is such a positive number."""
    found = re.findall(r"^\.param\s+iref_bench\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{where}: expected one line '.param iref_bench=VALUE', found {len(found)}")
    plain = re.fullmatch(r"[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?", found[0])
    scaled = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?)([fpnumk])", found[0], re.I)
    if plain:
        value = float(found[0])
    elif scaled:
        value = float(scaled.group(1) + SCALE[scaled.group(2).lower()])
    else:
        raise ValueError(f"{where}: iref_bench = {found[0]!r} is not a number with or without a SPICE suffix")
    if not value > 0:
        raise ValueError(f"{where}: iref_bench = {found[0]!r} is not positive")
    return value


def read_iref(path=IREF_FILE):
    """IREF from benches/lib/iref.sp (iref_value); raises ValueError on a missing file or a missing or garbled line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: no value of iref")
    return iref_value(path.read_text(), str(path))


IREF_SCALE_VAR = "SIGNOFF_IREF_SCALE"  # set by `signoff sim ... --at iref_scale=S` (the margin scan, make scan-iref)


def iref_scale(environ=None):
    """The scale on iref_bench that a run asks for in $SIGNOFF_IREF_SCALE (of `environ`, default os.environ): 1 when
    the variable is absent, else its value, a whole positive number or decimal (2, 0.5, .35, 1.); surrounding blanks
    are dropped. Raises ValueError on anything else (empty, a sign, an exponent, a suffix, a word, zero)."""
    environ = os.environ if environ is None else environ
    if IREF_SCALE_VAR not in environ:
        return 1.0
    text = environ[IREF_SCALE_VAR].strip()
    if not re.fullmatch(r"[0-9]+(\.[0-9]*)?|\.[0-9]+", text):
        raise ValueError(f"${IREF_SCALE_VAR} = {environ[IREF_SCALE_VAR]!r} is not a whole positive number or decimal")
    value = float(text)
    if not value > 0:
        raise ValueError(f"${IREF_SCALE_VAR} = {environ[IREF_SCALE_VAR]!r} is not positive")
    return value


IREF_BENCH = read_iref()  # iref_bench as benches/lib/iref.sp holds it
IREF = IREF_BENCH * iref_scale()  # the bench's reference current into iref (shared by the data and clock rx_amp
# diodes, half each): iref_bench times the run's $SIGNOFF_IREF_SCALE (1 when it is not set)

EDGE = 15e-12  # PWL edge (10-90 % is about 0.8 of this) ahead of each kit inverter

TMAX = 2e-12  # largest time step of the transient runs (ngspice's error control takes smaller ones at the edges)

KLU = ".option klu"  # KLU as the linear solver: only in transient runs from initial conditions (uic), since an
# operating point can fail under it, and never with .noise

LEVELS = ["tx_driver", "tx_slice", "tx_clock", "tx_taps", "rx_slice", "rx_clock", "rx_vref", "halswing_slice"]

NEIGHBOUR_RX_C = 8e-15  # F (times cap_scale): what a neighbour line's receiver puts on its far bump. The bench's
# neighbours are driven like real lanes (their own tx_driver and string, bumps at both ends) and loaded at the far end
# by this capacitor in place of an rx_amp with its rx_restore: that pair's input takes 2.9 fF at 4 GHz 100 mV below
# its threshold and 12.7 fF at it (tt, code 7; scratch AC runs of rx_amp + rx_restore), beside the bump's 150 fF and
# the pad's 5 fF. The victim lines keep their real receivers. Against the real pairs on the same decks (scratch reruns
# of bench lane's decks at tt, before the change): the lane's flop input, ck and rxd crossings within 0.05 ps, the
# bumps' bit means within 0.07 mV, the supplies' charge within 0.001 % (the first 10 ns of a segment; 8 % less CPU);
# a level copy's fitted level within 0.01 mV and its drift within 0.03 mV/ns (seven copies at tt; 25 % less CPU).


def neighbour_rx_load(name, node):
    """The deck line of a neighbour line's receiver load (NEIGHBOUR_RX_C) on its far bump `node`."""
    return f"{name} {node} 0 {{{NEIGHBOUR_RX_C * 1e15:g}f*cap_scale}}"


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


def includes(setup, with_levels=True, metered=False):
    """Model header (and the line's scales after it, line_scale_lines), the leaves as signoff gives them, kit cells,
    bumps, the channel and the levels above; with metered (True: every metered cell, or a set of cells), the levels
    as metered_levels writes them (a 0 V source in each such block's supply)."""
    lines = [f'.include "{setup.header}"', line_scale_lines(setup.header), f'.include "{setup.netlist}"',
             f'.include "{kit_cells(setup)}"',
             f'.include "{bump_netlist()}"', f'.include "{channel_netlist()}"', f'.include "{refline_netlist()}"']
    if not with_levels:  # the reference's receive-side low pass, which bench_vref places (the levels hold it too)
        lines.append(f'.include "{ROOT / "spice" / "rx_vref.sp"}"')
    if with_levels and metered:
        cells = METERED_CELLS if metered is True else set(metered)
        lines.append(f'.include "{metered_levels(setup.folder, cells)}"')
    elif with_levels:
        lines += [f'.include "{ROOT / "spice" / (name + ".sp")}"' for name in LEVELS]
    return "\n".join(lines + setup.extra)


# ----------------------------------------------------------------------------------------------------------------
# Meters: a 0 V source in each block's supply

LEAVES = ["tx_mux4", "tx_pulse", "tx_drive", "tx_keeper", "tx_rstring",
          "rx_amp", "rx_restore", "rx_saff", "rx_div2", "rx_demux2", "rx_clkbuf", "rx_databuf"]
METERED_CELLS = set(LEAVES) | {"rx_clkload7"}  # rx_clkload7: the seven other bits' clock pins (halswing_slice)


def joined_lines(text):
    """SPICE text's lines with each continuation line (+ ...) joined to the line it continues."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def meter_level_text(text, cells=METERED_CELLS):
    """The levels' SPICE text with each instance of a metered cell fed through its own 0 V source: in
    `xNAME ... vdd vss CELL` the supply node (the one before vss, as every block ends with vdd vss) becomes
    vdd_xNAME, and `vpxNAME vdd vdd_xNAME 0` joins it to the level's own supply. The source's current is the block's
    supply current, so that ngspice reports it as i(v.PATH.vpxNAME). Continuation lines are joined first. Raises
    ValueError when a metered instance has fewer than two nodes."""
    out = []
    for line in joined_lines(text):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cells:
            nodes = words[1:-1]
            if len(nodes) < 2:
                raise ValueError(f"metered instance with no supply: {line!r}")
            name, supply = words[0], nodes[-2]
            nodes[-2] = f"vdd_{name}"
            out.append(f"vp{name} {supply} vdd_{name} 0")
            out.append(" ".join([name] + nodes + [words[-1]]))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def metered_levels(folder, cells=METERED_CELLS):
    """Writes the levels (spice/*.sp, LEVELS) as meter_level_text gives them (a meter in each of `cells`) into
    folder/levels_metered.sp."""
    path = Path(folder) / "levels_metered.sp"
    text = "".join(meter_level_text((ROOT / "spice" / f"{name}.sp").read_text(), cells) for name in LEVELS)
    path.write_text("* The levels of spice/ with a 0 V meter in each block's supply (halswing/deck.py, meter_level_text)\n"
                    + text)
    return path


# halswing_slice's supply ports, each chiplet's own, by the side of the energy split that each feeds
SLICE_SUPPLIES = {"vddd_t": "data", "vddd_r": "data", "vddc_t": "clock", "vddc_r": "clock"}


def meter_paths(text=None, top="xdut"):
    """The metered blocks of halswing_slice under the instance `top`: {path: (cell, side)} with path the meter's
    place (e.g. xdut.xtx.xdrv.vpxpulse) and side 'data' or 'clock' by the supply (SLICE_SUPPLIES) that feeds it,
    found by walking the levels' text (all of LEVELS by default) from halswing_slice down."""
    if text is None:
        text = "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in LEVELS)
    subckts = {}
    body = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            body = subckts.setdefault(words[1], (words[2:], []))[1]
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0][0] in "xX":
            body.append(words)
    if "halswing_slice" not in subckts:
        raise ValueError("the levels hold no halswing_slice")
    found = {}

    def walk(cell, path, supply_of):
        ports, body = subckts[cell]
        for words in body:
            name, nodes, sub = words[0], words[1:-1], words[-1]
            side = supply_of(nodes[-2]) if len(nodes) >= 2 else None
            if sub in METERED_CELLS:
                if side is None:
                    raise ValueError(f"{path}.{name}: its supply is not one of the slice's")
                found[f"{path}.vp{name}"] = (sub, side)
            elif sub in subckts:
                inner = dict(zip(subckts[sub][0], nodes))
                walk(sub, f"{path}.{name}", lambda n, inner=inner, outer=supply_of: outer(inner.get(n, "")) if n in inner else None)

    top_ports = subckts["halswing_slice"][0]
    walk("halswing_slice", top, lambda n: SLICE_SUPPLIES.get(n) if n in top_ports else None)
    return found


def meter_name(path, top="xdut"):
    """The figure name of a meter: xdut.xtx.xdrv.vpxpulse -> tx_drv_pulse (the instance path without its x's)."""
    parts = path.split(".")
    if parts[0] != top or not parts[-1].startswith("vpx"):
        raise ValueError(f"not a meter path: {path!r}")
    return "_".join([p[1:] for p in parts[1:-1]] + [parts[-1][3:]])


# ----------------------------------------------------------------------------------------------------------------
# The kit cells, the bumps and the channel

def kit_cells(setup):
    """The kit cells (sim.kit) in the run's folder, written there when it has none yet; returns the path."""
    path = setup.folder / "kit_cells.spice"
    if not path.exists():
        kit.write(path, kit.KIT_CELLS)
    return path


# The interposer's R and C apart from the die's: the channel (build/channel/channel.spice), the bumps (hs_bump) and the
# forwarded reference's trace and bumps (benches/lib/refline.sp) scale their resistors by line_res_scale and their
# capacitors by line_cap_scale; the die's wire loads, its leaves and the benches' own sources keep res_scale and
# cap_scale. A run sets them with `signoff sim ... --at line_res_scale=0.85 --at line_cap_scale=0.85` (signoff writes
# `.param line_res_scale=0.85` into the corner's header); unset, each is the corner's own scale, so that such a run
# is the corner as it was. Every deck that includes those files takes line_scale_lines after the header.
LINE_SCALES = {"line_res_scale": "res_scale", "line_cap_scale": "cap_scale"}  # each one's default: the corner's


def header_params(text):
    """The `.param NAME=VALUE` pairs of a SPICE header text as {name (lower case): [VALUE text, ...]}, in order."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*\.param\s+(.*)$", line, re.I)
        if m:
            for p in re.finditer(r"(\w+)\s*=\s*([^\s$;]*)", m.group(1).split("$")[0]):
                out.setdefault(p.group(1).lower(), []).append(p.group(2))
    return out


def line_scales(text, where="header"):
    """(line_res_scale, line_cap_scale) of a corner's header text: each the header's own .param when the run gave it,
    else the header's res_scale or cap_scale. Raises ValueError when a scale it reads is absent, given twice, not a
    plain number or not positive."""
    params = header_params(text)
    out = []
    for name, default in LINE_SCALES.items():
        source = name if name in params else default
        if source not in params:
            raise ValueError(f"{where}: no .param {default}, so no {name}")
        if len(params[source]) != 1:
            raise ValueError(f"{where}: .param {source} is given {len(params[source])} times")
        raw = params[source][0]
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", raw):
            raise ValueError(f"{where}: .param {source} = {raw!r} is not a number")
        if not float(raw) > 0:
            raise ValueError(f"{where}: .param {source} = {raw} is not positive")
        out.append(float(raw))
    return tuple(out)


def line_scale_lines(header):
    """The `.param` line of line_res_scale and line_cap_scale (line_scales of the header file `header`), for a deck to
    write after its `.include` of the header and before the channel, bump and reference trace are used."""
    res, cap = line_scales(Path(header).read_text(), str(header))
    return (f".param line_res_scale={res:.6g} line_cap_scale={cap:.6g}"
            "  $ the interposer's R and C scales (halswing/deck.py, line_scales)")


def bump_netlist():
    return ROOT / "benches/lib/bump.sp"


def refline_netlist():
    """The forwarded reference's trace (hs_refline) and the block decks' reference source (bench_vref)."""
    return ROOT / "benches/lib/refline.sp"


def vref_source(node="vref", tx_supply="vtx", name="xvref"):
    """The receivers' forwarded reference for a deck with no transmitter: bench_vref (benches/lib/refline.sp) from the
    transmit supply `tx_supply` into `node`. A deck that moves a receiver's supply keeps tx_supply on a source of its
    own (the default vtx, which the deck defines), so that the reference stays where the transmitter holds it."""
    return f"{name} {node} {tx_supply} 0 bench_vref"


def vref_lines(node="vref", tx_supply="vtx", name="xvref", ic=None):
    """vref_source's line and, for a deck run under uic, `.ic` lines that start the reference's nodes (its bumps, its
    trace's inner nodes and `node`) at `ic` volts, the level its source holds at DC: from 0 V the low pass and the
    trace take some 20 ns to charge."""
    out = [vref_source(node, tx_supply, name)]
    if ic is not None:
        nets = [node, f"{name}.tm", f"{name}.rm"] + [f"{name}.xl.n{k}" for k in (1, 2, 3)]
        out.append(".ic " + " ".join(f"v({n})={ic:.5f}" for n in nets))
    return out


def channel_netlist():
    path = ROOT / "build/channel/channel.spice"
    if not path.exists():
        raise SystemExit(f"lane: {path} is missing: run `make channel` first")
    return path


def channel_with_ic(text):
    """The channel netlist's hs_channel as hs_channel_ic, with parameters vd, va, vb (volts, default 0) that start
    its T lines charged at those levels under uic (IC = v1, 0, v2, 0 on each T line: its two ports at the level,
    no current). ngspice's T line does not take its charge from `.ic` on its nodes: started without IC it is
    discharged, and a scratch run of the lane (tt) read the receiver pad falling from 361 to 96 mV in the first
    10 ps, the data line's level 35 mV low over the first 32 bits and settling again over some 100 bits. Raises
    ValueError unless the text holds one hs_channel with one T line for each of d, a and b."""
    head = re.compile(r"^\.subckt\s+hs_channel\s+(d_near d_far a_near a_far b_near b_far vss)\s*$", re.M | re.I)
    if len(head.findall(text)) != 1 or len(re.findall(r"^\.ends\s+hs_channel\s*$", text, re.M | re.I)) != 1:
        raise ValueError("channel netlist: expected one .subckt hs_channel d_near d_far a_near a_far b_near b_far vss")
    text = head.sub(r".subckt hs_channel_ic \1 vd=0 va=0 vb=0", text)
    text = re.sub(r"^\.ends\s+hs_channel\s*$", ".ends hs_channel_ic", text, flags=re.M | re.I)
    for line in "dab":
        t_line = re.compile(rf"^(T_{line}\s+.*?)\s*$", re.M)
        if len(t_line.findall(text)) != 1:
            raise ValueError(f"channel netlist: expected one T line T_{line}")
        if re.search(rf"^T_{line}\s.*\bic\s*=", text, re.M | re.I):
            raise ValueError(f"channel netlist: T_{line} already has an ic")
        text = t_line.sub(lambda m: m.group(1) + f" ic={{v{line}}}, 0, {{v{line}}}, 0", text)
    return text


# ----------------------------------------------------------------------------------------------------------------
# Initial states: the lines and the receivers' bias, for the decks that run under uic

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
    """`.ic` lines that start one hs_channel instance's three lines, their bumps and pads: `ports` maps 'd', 'a', 'b'
    to (near net, far net), `levels` maps them to volts. Every node on a line's path (ports, ladder nodes, skin
    branches) starts at its line's level; the dielectric branches' inner nodes (name ending _g<k>, behind their
    series capacitor, tied to ground through their resistor) start at 0 V, where they sit at DC."""
    out = []
    for line, nodes in channel_nodes().items():
        names = [(n, levels[line]) for n in ports[line]]
        names += [(f"{instance}.{n}", 0.0 if re.search(r"_g\d+$", n) else levels[line]) for n in nodes]
        for k in range(0, len(names), 8):
            out.append(".ic " + " ".join(f"v({n})={v:.4f}" for n, v in names[k:k + 8]))
    return out


def receive_states(setup, codes, name="rx_start"):
    """The operating state of rx_amp at each code of `codes`, for the `.ic` lines of the decks that run under uic
    (receive_ic): one operating point of an rx_amp per code, each with its input tied to its output (its
    threshold, where the line's level sits after the trim) and IREF / 2 into its ib (the slice's share of the
    bench's reference). Returns {code: {node inside the cell: V}} with the ib diode's voltage under "ib" (a port,
    which the decks name each their own way). rx_amp's bias generator (the header's and footer's gates, its
    replica, copy and mirror) and its local rails hold charge on their capacitors: started at 0 V under uic they
    take nanoseconds to settle. Raises RuntimeError when the operating point prints no node inside a copy."""
    codes = sorted(set(int(c) for c in codes))
    lines = [f"* {name}: rx_amp at codes {' '.join(map(str, codes))}, input tied to output (operating point)",
             includes(setup, False), "vvdd vdd 0 {vdd}", "vchi chi 0 {vdd}",  # chi: the code bits' high level
             vref_source(tx_supply="vdd")]
    for code in codes:
        lines += [f"xs{code} f{code} f{code} {code_nets(code)} ib{code} vref vdd 0 rx_amp", f"is{code} vdd ib{code} {IREF / 2:.4g}"]
    lines += [".control", "op", "print all", ".endc", ".end"]
    text = run_ngspice("\n".join(lines) + "\n", Path(setup.folder) / f"{name}.sp", minutes=5)
    return receive_states_from(text, codes)


def receive_states_from(text, codes):
    """receive_states' result from the `print all` of its operating point (see there): nodes of copy xs<code> (device
    internal nodes, with '#', left out) and that copy's ib<code>. Raises RuntimeError on a code with no node."""
    values = {}
    for m in re.finditer(r"^\s*([A-Za-z][^\s=#()]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[m.group(1).lower()] = float(m.group(2))
    out = {}
    for code in codes:
        head = f"xs{code}."
        inner = {n[len(head):]: v for n, v in values.items() if n.startswith(head)}
        if not inner or f"ib{code}" not in values:
            raise RuntimeError(f"rx_start: the operating point printed no node of rx_amp at code {code}")
        inner["ib"] = values[f"ib{code}"]
        out[code] = inner
    return out


def receive_ic(states, amps):
    """`.ic` lines for the rx_amp instances of a deck from receive_states: amps = {instance path: (code, ib net)};
    each instance's inner nodes take its code's values under its path, its ib net the ib diode's voltage (a net
    shared by two instances, as the slice's iref, is written once). Raises RuntimeError on a code that states
    lacks."""
    items = {}
    for path, (code, ib_net) in amps.items():
        if code not in states:
            raise RuntimeError(f"rx_start: no operating state of rx_amp at code {code} for {path}")
        for node, value in sorted(states[code].items()):
            if node == "ib":
                if ib_net:
                    items[ib_net.lower()] = value
            else:
                items[f"{path}.{node}".lower()] = value
    names = sorted(items.items())
    return [".ic " + " ".join(f"v({n})={v:.5g}" for n, v in names[k:k + 8]) for k in range(0, len(names), 8)]
