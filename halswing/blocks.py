"""Block simulations at one corner: the model's parameters, each figure from an ngspice run of the leaves (transistors,
schematic netlists as $SIGNOFF_NETLIST gives them, the corner's $SIGNOFF_HEADER), the levels in spice/*.sp, the
bumps (benches/lib/bump.sp), the channel (build/channel/channel.spice, with its T lines given initial voltages) and
kit inverters for drive.

Each block writes its own decks in the run folder, runs them with one thread (ngspice.run_ngspice: any error line in the
log fails it; side by side as the machine's pool of slots allows, halswing.slots), and returns its figures;
block_params() runs them all and fills a model.Params (the flop's vernier and the noise beside the level copies).

  thresholds    op: 13 data rx_amp copies (codes 0..12) and 13 clock replicas, each with its rx_restore load and
                its input tied to its output (the threshold is that operating point); the resistor string's vmid.
  driver states op: one tx_driver per code and input bit, its pad held at vmid: the start state of every node inside
                the drivers of the level and edge runs (which start from initial conditions, uic).
  levels        transient: copies of a line (tx_driver, bump, channel, bump, rx_amp + rx_restore) between two driven
                neighbours (tx_driver, bumps, rx_amp + rx_restore loads, their own PRBS7), one deck a copy, started
                at a level (every node of the three lines and the T lines at it, plus or minus half a swing by the
                first bit); each copy's level and drift are fitted over 20 bits after 8. A bracketing pair (two
                starts) gives a code's settled level as the zero of the drift and the time constant as the drift's
                slope against the level: data codes 4, 7, 10 and code 6 of the clock line (clock pattern). Then one
                start each at data codes 5, 6, 8, 9, at the pairs' interpolated level (level + tau x drift, tau
                interpolated), and at the end codes 0, 2, 12 (extrapolated starts, the nearest pair's tau); codes 1, 3
                and 11 interpolated between the codes either side (far from any threshold; not simulated).
                The clock line (clock pattern): its pair at code 6, and two copies (clock_copy_codes: the
                highest code whose first estimate lies below the clock threshold at c, and the code above) whose
                far bumps each carry three rx_clock at the clock receiver's codes c, c -+ 2 (clock_rx_codes),
                each with the group's clock load: their ck and ckb edges give the clock's front end
                (clock_front_end); its other codes follow the data line's levels (settled_levels).
                A 320-bit run of one copy at tt (scratch, 2 ps steps, an earlier transmitter) settled at 344.7 mV
                at code 6 and 487.0 mV at code 10; pairs read 344.3 and 488.3 mV.
  edges         transient: one line between its neighbours, started at its settled level, with the slice's receive
                half at its far end (rx_slice, clocked by rx_clock on neighbour b's far end with the group's clock
                load) and two more front ends at codes -+2: isolated rising and falling edges of the victim and of
                each neighbour (the edge and crosstalk responses at the victim's bump, 1 ns each), then PRBS7 on the
                victim and the clock pattern on neighbour b (the front end's and the clock path's delays, the flop
                input's edge time, the edges' move with the threshold). The victim is tx_slice on the lane's serial
                stimulus (its serialiser's output probed: the ramps of fit_tx_mux), the neighbours tx_driver copies.
  flop          transient: rx_saff probes clocked by an rx_clkbuf, a vernier of data edges against the clock:
                setup, hold and the flip offset, for both data edge directions; a short run with the data held
                first reads the clock's delay to ck, and the vernier follows it.
  spine         transient (spine_deck, bench block_rx_spine's deck): rx_clock's buffers after its amplifier driving
                the group's clock spine (rx_spine: RC ladders of M6 to the eight data columns, each column's clock
                pins on its tap): each column's ck and ckb rising-edge delay from the root (Params.spine_ck_ps,
                spine_ckb_ps), which the model adds to each data line's decision instants (its column's).
  noise         .noise of rx_amp (rx_restore load) at its threshold, sparse solver (KLU breaks .noise): the
                input-referred noise; the clock path's jitter is that noise over the clock line's slope.
  supply        (benches model and fits: block_params' supply=True; beside the edge run) the sensitivities that the
                model's budget between two chiplets takes (model.Budget), each a central difference over the supply
                at vdd -+ SUPPLY_STEP on a supply of the copy's own: op of rx_amp at code 6 (data copy and clock
                replica, each with its load and bias) and of tx_rstring (vmid); AC of rx_amp with its input held at
                its threshold, 1 V on its supply against 1 V on its input (the threshold's move against frequency);
                transient of rx_slice (the data to d) and of rx_clock with the group's clock load (to ck and ckb),
                each input a PWL through 50 ohm into the bump's 150 fF about its copy's own threshold (the delay
                counted from that threshold's crossing); two level copies with the transmitter chiplet's supply
                (every line's tx_driver, string, code rail and feeding inverter) at vdd -+ SUPPLY_STEP.

The fits that the model takes from these runs, each checked as it is made (FitChecks; the bounds below,
LEVEL_FIT_RMS_MAX and on, each argued from today's figures), printed as '<check>_<figure> = value', '<check>_ok = 1 or
0' and a line '# fit <check>: held' or '# fit <check>: FAILED: why':
  fit_levels_copies     each level copy's fit (level, drift, four bits' terms): its residual, its level in range
  fit_levels_pairs      each bracketing pair's zero of the drift and time constant: the constant in range, the zero
                        no further outside its two starts' levels than their span
  fit_levels_settle     each single copy's settling correction (time constant x drift): within its bound (near codes,
                        end codes)
  fit_levels_long_bias  the short fits' bias that the long copy reads
  fit_levels_table      the levels per code (simulated and interpolated): finite, monotonic, in range; the clock
                        line's simulated levels against the data line's (the clock's other codes follow the data's)
  fit_edge_responses    the victim's edge responses settled in their window, rising against falling, the crosstalk
  fit_fe_rise, _fall    the data front end's charge and fixed delay (fit_edges on clean_pairs of three receivers)
  fit_fe_slew           the flop input's 10-90 % edges (the model's flop-input waveform)
  fit_tx_mux            the serialiser's output ramps (model.mux_shifts) from the victim's tx_mux4 output in the edge
                        run: each edge's departure against an isolated one's, within MUX_FIT_RMS_MAX
  fit_clock_ck_rise, fit_clock_ckb_rise, fit_clock_ck_fall   the clock front end's charges and fixed delays
  fit_flop_aperture     the vernier's flips, setup and hold: clean captures on both sides, few inversions
  fit_noise_jitter      the input-referred noise and the clock line's slope that the jitter divides it by
  fit_supply            the supply sensitivities (supply=True): threshold, vmid and level rising with their supply
                        within their bounds, the paths' delay moves finite and bounded with enough edges, the
                        level copies' settling within SETTLE_NEAR_MAX
An edge fit holds with enough edges at two thresholds or more, a positive charge below the top of its grid, a fixed
delay from 0 to PATH_SPAN and a residual within EDGE_FIT_RMS_MAX (and the clock's, its answers like the circuit's).
block_params stops (FitFailed, every failed fit's reason) once every run is done and every check printed; benches
model and lane print it as '# ERROR' lines and exit 1. No fit falls back on another form: the constant delays
(fe_delay_*, clk_delay_*) are printed, not taken for a fit that failed. A path of the slice that does not follow its
input is not a fit that failed but a circuit result (stuck_<path> = 1 and why: the flop input answers fewer than half
of the bump's crossings, or fewer than half of its edges swing from 10 to 90 % within a UI; ck or ckb in the clock's
copies or the edge run answers fewer than half of the clock bump's crossings with an edge from a held level, not
after an output runt; ck never rises in the vernier's pre-run): the Params then carry stuck_paths, the model decides
nothing (no eye, no bits), and every row of the model fails on it, not the bench (the circuit fault that CI plants,
tests/faults/model_clkbuf_fins.patch, must move a row, and signoff counts a bench that stops as no catch: with it
the clock's front end is such a path at tt, its ck falling after a runt at every crossing, and the vernier's ck at
ss; at ff every fit holds and the eye narrows). Bench fits (benches/link.py fits, `make fits`) runs the block simulations alone and fails on
either.
"""
import dataclasses
import math
import re
import time
from dataclasses import dataclass, field

import numpy as np

from . import deck, floorplan, lane, measure, model
from .sim import ngspice, waves

UI = measure.UI
IREF_HALF = deck.IREF / 2


def printed(text, name):
    """A value that ngspice printed as 'name = value' (the last one); raises RuntimeError when there is none."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise RuntimeError(f"the run printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value


# ------------------------------------------------------------------------------------------------------------------
# Receiver thresholds


def bias_fed(lines, current):
    """Checks a deck's rx_amp instances (lines "x... rx_amp", ib the fifth node from the end, before vref, vdd, vss):
    each one's ib net must
    be fed from vdd by exactly one current source (an element whose name starts with i) of `current` amperes, and
    by no other element. An element's kind is its name's first letter, so a source named c... is a capacitor: at DC
    its ib is left open, the bias generator has no current and the copy settles on its resistors alone, with a node
    that only gmin holds. Raises RuntimeError naming the instance; returns the number of instances checked."""
    elements = [line.split() for line in lines if line.strip() and line.strip()[0] not in "*.+"]
    amps = [tokens for tokens in elements if tokens[0][0].lower() == "x" and tokens[-1] == "rx_amp"]
    if not amps:
        raise RuntimeError("bias_fed: the deck has no rx_amp instance")
    for tokens in amps:
        ib = tokens[-5]
        on_ib = [t for t in elements if t is not tokens and ib in t[1:3 if t[0][0].lower() in "ircvl" else -1]]
        sources = [t for t in on_ib if t[0][0].lower() == "i" and t[1:3] == ["vdd", ib]]
        if len(sources) != 1 or len(on_ib) != 1:
            raise RuntimeError(f"bias_fed: {tokens[0]}'s ib net {ib} is fed by {[t[0] for t in on_ib]}, "
                               f"not by one current source from vdd")
        try:
            value = float(sources[0][3])
        except (IndexError, ValueError):
            raise RuntimeError(f"bias_fed: {sources[0][0]} has no value") from None
        if not math.isclose(value, current, rel_tol=1e-3):
            raise RuntimeError(f"bias_fed: {sources[0][0]} gives {value:g} A, not {current:g}")
    return len(amps)


def thresholds(runner):
    """Thresholds of the data rx_amp and of the clock replica, each with its rx_restore load, at codes
    0..12, each the operating point of a copy with its input tied to its output; the string's vmid.
    Returns (data thresholds (13,), clock thresholds (13,), vmid)."""
    setup = runner.setup
    lines = ["* receiver thresholds: input tied to output, one copy per code", deck.includes(setup, False),
             "vvdd vdd 0 {vdd}", "vchi chi 0 {vdd}", "xstr vhi vmid vlo vdd 0 tx_rstring", deck.vref_source(tx_supply="vdd")]
    for k in range(13):
        lines += [f"xamp{k} d{k} d{k} {deck.code_nets(k)} ib{k} vref vdd 0 rx_amp", f"iref{k} vdd ib{k} {IREF_HALF:.4g}",
                  f"xres{k} d{k} dr{k} vdd 0 rx_restore", f"cwd{k} d{k} 0 {floorplan.load('rx_slice', 'ao')}",
                  f"xcamp{k} c{k} c{k} {deck.code_nets(k)} cib{k} vref vdd 0 rx_amp", f"icref{k} vdd cib{k} {IREF_HALF:.4g}",
                  f"xcres{k} c{k} cr{k} vdd 0 rx_restore", f"cwc{k} c{k} 0 {floorplan.load('rx_clock', 'cao')}"]
    bias_fed(lines, IREF_HALF)
    names = ["v(vmid)"] + [f"v(d{k})" for k in range(13)] + [f"v(c{k})" for k in range(13)]
    lines += [".control", "op"] + [f"print {n}" for n in names] + [".endc", ".end"]
    text = runner.run("thresholds", lines, minutes=5).log
    vmid = printed(text, "v(vmid)")
    data = np.array([printed(text, f"v(d{k})") for k in range(13)])
    clock = np.array([printed(text, f"v(c{k})") for k in range(13)])
    for name, th in (("data", data), ("clock", clock)):
        if not np.all(np.diff(th) > 0):
            raise RuntimeError(f"{name} receiver thresholds are not monotonic in the code: {np.round(th * 1e3, 1)}")
    return data, clock, vmid


def nearest_code(table, value):
    return int(np.argmin(np.abs(np.asarray(table) - value)))


# ------------------------------------------------------------------------------------------------------------------
# Lines: a victim and its two neighbours, each a real transmitter and receiver load


CH_PORTS = ("d", "a", "b")


def channel_ic_netlist(setup):
    """Writes the generated channel as hs_channel_ic (deck.channel_with_ic: its T lines charged at the parameters vd,
    va, vb; under uic a T line without IC starts discharged, and a line started at its level by `.ic` on its nodes
    then shares its charge with the T line, which holds about 0.6 of the trace's capacitance) into the run folder;
    returns its path."""
    path = setup.folder / "channel_ic.spice"
    path.write_text(deck.channel_with_ic(deck.channel_netlist().read_text()))
    return path


@dataclass
class LineCopy:
    """One victim line between two driven neighbours: its tag, codes, bits and start levels."""
    tag: str
    tx_code: int
    bits: np.ndarray
    start: float                      # the victim's level at t = 0 (its nodes start at start +- swing/2)
    nbr_bits: dict = field(default_factory=dict)   # 'a', 'b' -> bits
    nbr_code: int = 6
    nbr_start: float = 0.35
    rx_code: int = 6
    nbr_codes: dict = None            # 'a', 'b' -> code, where a neighbour's code is not nbr_code
    nbr_starts: dict = None           # 'a', 'b' -> start level, where it is not nbr_start
    fit_nbrs: tuple = ()              # neighbours whose own level is fitted too ('a', 'b')
    n_bits: int = 0                   # bits run and fitted, where not run_copies' n_bits and skip
    skip: int = 0
    short_tag: str = ""               # a long copy's first bits fitted as run_copies' short form, under this tag
    clock_fronts: tuple = ()          # a clock line's copy: its receivers, rx_clock at each of these codes with the
                                      # group's clock load (clock_front_lines), in place of the data receiver
    tx_supply_dv: float = None        # the transmitter chiplet's supply less vdd (V): every line's tx_driver, string,
                                      # code rail and the kit inverter that feeds it on a supply vt<tag> of its own
                                      # (supply_level_copies); None: everything on vdd

    def code_of(self, line):
        if line == "d":
            return self.tx_code
        return (self.nbr_codes or {}).get(line, self.nbr_code)

    def start_of(self, line):
        if line == "d":
            return self.start
        return (self.nbr_starts or {}).get(line, self.nbr_start)


def line_copy(c: LineCopy, t0, vdd, swing, op=False):
    """Deck lines of one copy: victim on nodes tp<tag> (transmitter bump) and rp<tag> (receiver bump), neighbours
    ta/ra and tb/rb; each line its own tx_rstring (the leaf at the group's value, standing for the group's one
    string: the taps' move under its nine keepers is bench block_tx_rstring_shared's, and the lane carries the
    string itself), tx_driver fed by a kit inverter, bumps, channel and at the far end
    the victim's rx_amp and rx_restore, each neighbour's receiver load (deck.NEIGHBOUR_RX_C); `.ic` on every node of the three lines (and the channel's T lines) at its level plus
    or minus swing/2 by its first bit. Bit k of each line is sent in [t0 + k UI, t0 + (k+1) UI).
    With op=True the same circuits for an operating point of the start: each line's pads held at its start level by
    a source, each driver's input at its first bit (start_state() reads every other node from it)."""
    t = c.tag
    out = []
    lines = {"d": (c.bits, c.tx_code, c.start), "a": (c.nbr_bits["a"], c.code_of("a"), c.start_of("a")),
             "b": (c.nbr_bits["b"], c.code_of("b"), c.start_of("b"))}
    ports = {"d": (f"tp{t}", f"rp{t}"), "a": (f"ta{t}", f"ra{t}"), "b": (f"tb{t}", f"rb{t}")}
    levels = {}
    own_tx = c.tx_supply_dv is not None and not op
    txs = f"vt{t}" if own_tx else "vdd"  # the transmitters' supply
    if own_tx:
        out.append(f"vvt{t} vt{t} 0 {{vdd+({c.tx_supply_dv:.6g})}}")
    # The receivers' forwarded reference, from the transmitters' supply (a copy on a supply of its own moves it).
    out += deck.vref_lines(f"vref{t}", txs, f"xvr{t}", ic=None if op else 0.5 * (vdd + (c.tx_supply_dv if own_tx else 0.0)))
    for line, (bits, code, start) in lines.items():
        near, far = ports[line]
        name = f"{line}{t}"
        levels[line] = start + (swing / 2 if bits[0] else -swing / 2)
        if op:
            out += [f"vk{name} a{name} 0 {vdd * int(bits[0]):.4g}", f"vn{name} {near} 0 {levels[line]:.5f}",
                    f"vf{name} {far} 0 {levels[line]:.5f}"]
        else:
            out += [deck.driven(f"k{name}", f"a{name}", bits, t0, UI, vdd, "INVx2_ASAP7_75t_R",
                                supply=txs if own_tx else "vbench"),
                    f".ic v(a{name})={vdd * int(bits[0]):.4g}",
                    f"xbn{name} {near} 0 hs_bump", f"xbf{name} {far} 0 hs_bump"]
            if not (line == "d" and c.clock_fronts):  # (rx_clock carries its own bump wire, rxcpad)
                out.append(f"cwr{name} {far} 0 {floorplan.load('rx_slice', 'rxpad')}")
        tx_codes = " ".join(txs if n == "chi" else n for n in deck.code_nets(code).split())
        out += [f"xs{name} vh{name} vm{name} vl{name} {txs} 0 tx_rstring",
                f"xt{name} a{name} {near} {tx_codes} 0 vh{name} vm{name} vl{name} {txs} 0 tx_driver"]
        if line == "d" and c.clock_fronts:
            out += clock_front_lines(name, far, c.clock_fronts, vref=f"vref{t}")
        elif line == "d":
            out += [f"xa{name} {far} o{name} {deck.code_nets(c.rx_code)} ib{name} vref{t} vdd 0 rx_amp",
                    f"ii{name} vdd ib{name} {IREF_HALF:.4g}", f"xr{name} o{name} q{name} vdd 0 rx_restore"]
        else:  # a neighbour: its receiver's load on its far bump, as in the lane (deck.NEIGHBOUR_RX_C)
            out.append(deck.neighbour_rx_load(f"cn{name}", far))
        # (Its output was once named r{name}: for the neighbours that is their far bump's node, ra<tag> / rb<tag>, so
        # each neighbour's restoring inverter drove its own line, which ran off towards a rail.)
    if not op:
        out.append(f"xch{t} {ports['d'][0]} {ports['d'][1]} {ports['a'][0]} {ports['a'][1]} {ports['b'][0]} {ports['b'][1]} 0 "
                   f"hs_channel_ic vd={levels['d']:.4f} va={levels['a']:.4f} vb={levels['b']:.4f}")
        out += deck.line_initial_conditions(f"xch{t}", ports, levels)
    return out


CLOCK_NETS = ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb")


def clock_front_lines(name, far, codes, vref="vref"):
    """Deck lines of a clock line's receivers on its far bump `far`: at each code an rx_clock (replica rx_amp,
    rx_restore, rx_clkbuf, rx_div2) with its own half of the bias current, its outputs ck_<j><name>, ckb_<j><name>, ...
    loaded as in the group (halswing_slice): the spine's wires, rx_clkload7 (seven bits' clock pins) and the eighth
    bit's clock pins (hs_clkpins1, clock_pins_subckt); each decides against the deck's reference net `vref`."""
    out = []
    for j, code in enumerate(codes):
        f = f"_{j}{name}"
        nets = " ".join(f"{net}{f}" for net in CLOCK_NETS)
        out += [f"xc{f} {far} {deck.code_nets(code)} cib{f} {vref} {nets} vdd 0 rx_clock", f"ic{f} vdd cib{f} {IREF_HALF:.4g}",
                f"xcl{f} {nets} vdd 0 rx_clkload7", f"xcp{f} {nets} vdd 0 hs_clkpins1"]
        out += [f"cw{net}{f} {net}{f} 0 {floorplan.load('halswing_slice', 'rxck2' if net == 'ck2' else net)}"
                for net in CLOCK_NETS]
    return out


def clock_pins_subckt():
    """Deck lines of hs_clkpins1, one bit's clock pins: rx_clkload7 (spice/halswing_slice.sp) at a seventh of its
    fins and capacitance, so that with rx_clkload7 each clock net carries the eight bits' pins of the group (the
    lane's eighth bit is its real rx_slice). Raises RuntimeError when rx_clkload7 is missing or a fin count is not a
    multiple of seven."""
    text = (deck.ROOT / "spice" / "halswing_slice.sp").read_text()
    m = re.search(r"^\.subckt rx_clkload7 (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise RuntimeError("spice/halswing_slice.sp has no .subckt rx_clkload7")
    out = [f".subckt hs_clkpins1 {m.group(1).strip()}"]
    for line in m.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fin = re.search(r"nfin=(\d+)", line)
        cap = re.search(r"\{([0-9.]+)f\*", line)
        if fin:
            n = int(fin.group(1))
            if n % 7:
                raise RuntimeError(f"rx_clkload7: {line.split()[0]} has {n} fins, not seven bits' worth")
            line = line.replace(fin.group(0), f"nfin={n // 7}")
        elif cap:
            line = line.replace(cap.group(0), f"{{{float(cap.group(1)) / 7:.4g}f*")
        else:
            raise RuntimeError(f"rx_clkload7: a line neither a device nor a capacitor: {line}")
        out.append(line)
    return out + [".ends hs_clkpins1"]


# ------------------------------------------------------------------------------------------------------------------
# The group's clock spine: each column's clock delay from the root (rx_spine in spice/halswing_slice.sp)

SPINE_T_END = 2.9e-9     # the run: from zero (uic), the divider started by 0.6 ns; edges read from SPINE_T0 on
SPINE_T0 = 1.2e-9        # (six or seven ck and ckb rising edges at the root, 4 GHz)
SPINE_TMAX = 0.5e-12     # largest time step (as block_rx_clkbuf's deck): a 3 ps step quantises a 0.1 ps tap delay
SPINE_EDGES_MIN = 5      # rising edges at the root that each tap must follow, within SPINE_SPAN each
SPINE_SPAN = 60e-12      # a tap's edge is paired with the root's edge before it when it comes within this
SPINE_SPREAD_MAX = 0.5e-12  # the periodic deck's tap delays repeat edge to edge; more spread is a garbled run
SPINE_PROBES = tuple(f"{net}_{k}" for net in ("ck", "ckb") for k in floorplan.DATA_COLUMNS)


def _clock_chain(tag, vsupply):
    """The clock path of spice/rx_clock.sp after its amplifier, copy `tag`: the 4 GHz source's kit INVx1 (the clock
    rx_amp's place: the real source impedance) -> cao -> rx_restore -> cin -> rx_clkbuf -> ck, ckb -> rx_div2, and
    the deserialiser's INVx1 on ck2 (rxck2); its nets NET<tag>."""
    load = floorplan.load
    n = lambda net: f"{net}{tag}"
    return [f"xcks{tag} cks vbench 0 {n('cao')} INVx1_ASAP7_75t_R",
            f"cwcao{tag} {n('cao')} 0 {load('rx_clock', 'cao')}",
            f"xcres{tag} {n('cao')} {n('cin')} {vsupply} 0 rx_restore",
            f"cwcin{tag} {n('cin')} 0 {load('rx_clock', 'cin')}",
            f"xbuf{tag} {n('cin')} {n('ck')} {n('ckb')} {vsupply} 0 rx_clkbuf",
            f"xdiv{tag} {n('ck')} {n('ck2')} {n('ck2b')} {n('ckb')} {n('ck2q')} {n('ck2qb')} {vsupply} 0 rx_div2",
            f"xlck2{tag} {n('ck2')} vbench 0 {n('lck2')} INVx1_ASAP7_75t_R"]


def spine_deck(setup):
    """The spine's deck (bench block_rx_spine and block_params' spine run). Two copies of the clock path of
    spice/rx_clock.sp after its amplifier (_clock_chain), side by side on one 4 GHz PULSE 0 / vdd with 15 ps edges,
    as block_rx_clkbuf feeds it:
      the spine    its ck ... ck2qb at the root (column 4) of rx_spine, the group's clock spine as halswing_slice
                   draws it (RC ladders of M6, rx_clkload1 on each tap) and, at column 0, the real bit after its
                   amplifier (rx_restore, the matched buffer rx_databuf, two rx_saff, two rx_demux2 and their loads,
                   data two bits high and two low at 8 Gb/s, as block_rx_clkbuf draws it);
      the lumped   (nets NET_l) the group's clock load lumped at the root as the block simulations' clock copies
                   take it (clock_front_lines: the whole spine's wire on each net, rx_clkload7 and hs_clkpins1),
                   whose ck and ckb edges the model's clock front end is fitted to.
    Every wire load is the levels' (the floorplan's). Supplies: vddc the spine copy's clock path and pins, vddl the
    lumped copy's, vddd the real bit, vbench the kit inverters. Returns (lines, probes)."""
    load = floorplan.load
    lines = ["* the group's clock spine: rx_clock's buffers into rx_spine with every column's clock pins, beside the "
             "same buffers into the load lumped at the root", deck.includes(setup, True), *clock_pins_subckt(),
             "vvddc vddc 0 {vdd}", "vvddl vddl 0 {vdd}", "vvddd vddd 0 {vdd}", "vbench vbench 0 {vdd}",
             "vcks cks 0 pulse(0 {vdd} 392.5p 15p 15p 110p 250p)"]
    lines += _clock_chain("", "vddc")
    lines += ["xsp ck ckb ck2 ck2b ck2q ck2qb ck_0 ckb_0 ck2_0 ck2b_0 ck2q_0 ck2qb_0 vddc 0 rx_spine"]
    lumped = " ".join(f"{net}_l" for net in CLOCK_NETS)
    lines += _clock_chain("_l", "vddl")
    lines += [f"xcl_l {lumped} vddl 0 rx_clkload7", f"xcp_l {lumped} vddl 0 hs_clkpins1"]
    lines += [f"cw{net}_l {net}_l 0 {load('halswing_slice', floorplan.SLICE_SPINE_NET[net])}" for net in CLOCK_NETS]
    # the real bit at column 0, after its amplifier (the PULSE carries d: kit INVx1 and rx_restore invert)
    lines += ["vds ds 0 pulse(0 {vdd} 455p 15p 15p 235p 500p)",
              "xdk ds vbench 0 dao INVx1_ASAP7_75t_R",
              f"cwdao dao 0 {load('rx_slice', 'ao')}",
              "xdres dao dr vddd 0 rx_restore",
              f"cwdr dr 0 {load('rx_slice', 'dr')}",
              "xdbuf dr d vddd 0 rx_databuf",
              f"cwd d 0 {load('rx_slice', 'd')}",
              "xsa d ck_0 qa qab vddd 0 rx_saff",
              "xsb d ckb_0 qb qbb vddd 0 rx_saff",
              f"cwqa qa 0 {load('rx_slice', 'qa')}",
              f"cwqb qb 0 {load('rx_slice', 'qb')}",
              "xdma qa ck2_0 ck2b_0 rxd0 rxd2 vddd 0 rx_demux2",
              "xdmb qb ck2q_0 ck2qb_0 rxd1 rxd3 vddd 0 rx_demux2"]
    for k in range(4):
        lines += [f"cwr{k} rxd{k} 0 {load('rx_slice', f'rxd{k}')}", f"xlr{k} rxd{k} vbench 0 lr{k} INVx1_ASAP7_75t_R"]
    probes = ["v(ck)", "v(ckb)", "v(ck_l)", "v(ckb_l)"]
    probes += [f"v({n})" if n.endswith("_0") else f"v(xsp.{n})" for n in SPINE_PROBES]
    lines += [f".tran 0.5p {SPINE_T_END:.4e} 0 {SPINE_TMAX:.3g} uic", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata spine.dat " + " ".join(probes), ".endc", ".end"]
    return lines, probes


class SpineStuck(RuntimeError):
    """The spine's clock does not follow its input (too few edges at the root or the lumped copy, a tap that misses
    an edge, delays that spread): a circuit result, as a stuck path is (block_params: stuck_clock_spine), not a
    deck that failed."""


def _paired(t, ref, trace, vdd, t0, t1, what):
    """The delays (s) of trace's rising vdd/2 crossings after ref's, edge by edge over ref's in [t0, t1 - SPAN]."""
    at_ref = crossing_times(t, np.asarray(ref, dtype=float), vdd / 2, 1, t0, t1 - SPINE_SPAN)
    if len(at_ref) < SPINE_EDGES_MIN:
        raise SpineStuck(f"spine: {what}: the reference rises {len(at_ref)} times in the window, under {SPINE_EDGES_MIN}")
    at = crossing_times(t, np.asarray(trace, dtype=float), vdd / 2, 1, t0, t1)
    d = paired_delays(at_ref, at, SPINE_SPAN)
    if len(d) != len(at_ref):
        raise SpineStuck(f"spine: {what} follows {len(d)} of the reference's {len(at_ref)} edges")
    if np.ptp(d) > SPINE_SPREAD_MAX:
        raise SpineStuck(f"spine: {what}: its delays spread {np.ptp(d) * 1e12:.2f} ps")
    return d


def spine_figures(t, root, taps, vdd, lumped=None, t0=SPINE_T0, t1=None):
    """Each tap's rising-edge delay (s): root = {'ck': v, 'ckb': v} at the spine's root (column 4), taps = {('ck', k):
    v, ...} for the data columns k, lumped = {'ck': v, 'ckb': v} of the copy with the load lumped at the root (or
    None). Each delay the mean over the root's rising edges at vdd/2 in [t0, t1] of the first rising vdd/2 crossing
    of the tap after it (within SPINE_SPAN); with `lumped`, the root's own delay from the lumped copy's edges (a
    negative one: the ladder's resistance shields the far columns' load from the buffer), and so each tap's from the
    lumped copy (the root's plus the tap's). Returns {'ck': {k: s}, 'ckb': {k: s}, 'root_vs_lumped': {'ck': s, 'ckb':
    s} or None, 'vs_lumped': {'ck': {k: s}, 'ckb': ...} or None, 'edges': n}. Raises RuntimeError when a tap misses an
    edge, its delays spread by more than SPINE_SPREAD_MAX or too few edges lie in the window (SpineStuck, a
    RuntimeError), or a tap is missing."""
    t = np.asarray(t, dtype=float)
    t1 = t[-1] if t1 is None else t1
    out = {"ck": {}, "ckb": {}, "root_vs_lumped": None, "vs_lumped": None, "edges": None}
    for net in ("ck", "ckb"):
        for k in floorplan.DATA_COLUMNS:
            if (net, k) not in taps:
                raise RuntimeError(f"spine: no trace of {net} at column {k}")
            d = _paired(t, root[net], taps[(net, k)], vdd, t0, t1, f"{net} at column {k}")
            out[net][k] = float(np.mean(d))
            out["edges"] = len(d) if out["edges"] is None else min(out["edges"], len(d))
    if lumped is not None:
        # the root's edge against the lumped copy's: either may lead, so the pairing takes the earlier one as ref
        out["root_vs_lumped"], out["vs_lumped"] = {}, {}
        for net in ("ck", "ckb"):
            a = crossing_times(t, np.asarray(lumped[net], dtype=float), vdd / 2, 1, t0, t1 - SPINE_SPAN)
            b = crossing_times(t, np.asarray(root[net], dtype=float), vdd / 2, 1, t0 - SPINE_SPAN, t1)
            if len(a) < SPINE_EDGES_MIN:
                raise SpineStuck(f"spine: the lumped copy's {net} rises {len(a)} times in the window")
            d = np.array([b[np.argmin(np.abs(b - x))] - x if len(b) else np.nan for x in a])
            if not np.all(np.isfinite(d)) or np.max(np.abs(d)) > SPINE_SPAN or np.ptp(d) > SPINE_SPREAD_MAX:
                raise SpineStuck(f"spine: the root's {net} does not follow the lumped copy's edge by edge")
            out["root_vs_lumped"][net] = float(np.mean(d))
            out["vs_lumped"][net] = {k: out["root_vs_lumped"][net] + out[net][k] for k in floorplan.DATA_COLUMNS}
    return out


def spine_delays(runner):
    """Runs spine_deck at the setup's corner: spine_figures of its taps (each data column's ck and ckb delay from the
    root, and from the lumped copy)."""
    setup = runner.setup
    lines, probes = spine_deck(setup)
    runner.run("spine", lines, minutes=15)
    data = waves.read_wrdata(setup.folder / "spine.dat", probes)
    taps = {}
    for name, probe in zip(SPINE_PROBES, probes[4:]):
        net, k = name.rsplit("_", 1)
        taps[(net, int(k))] = data[probe]
    return spine_figures(data["time"], {"ck": data["v(ck)"], "ckb": data["v(ckb)"]}, taps, setup.vdd,
                         lumped={"ck": data["v(ck_l)"], "ckb": data["v(ckb_l)"]})


def spine_params(fig):
    """Params' spine_ck_ps and spine_ckb_ps (model.Params: one value a column 0..8) from spine_figures with its
    lumped copy: each column's clock edge at its tap after the edge that the model's clock front end gives (the
    block simulations' copies, the group's load lumped at the root); the clock's column 4 holds the spine's root's
    (the ladder's own node there). Raises RuntimeError without the lumped copy's figures."""
    if not fig.get("vs_lumped"):
        raise RuntimeError("spine: no lumped copy's figures: the model's instants need the taps against it")
    return {f"spine_{net}_ps": [round((fig["root_vs_lumped"][net] if k == floorplan.CLOCK_COLUMN
                                       else fig["vs_lumped"][net][k]) * 1e12, 4)
                                for k in range(floorplan.BITS_PER_GROUP + 1)] for net in ("ck", "ckb")}

def driver_states(runner, codes, vdd, pad):
    """Every node of a tx_driver (and its string) at each code and input bit, from an operating point with its pad
    held at `pad`: {(code, bit): {node inside the driver: V}} (the static state a copy's driver starts from)."""
    codes = sorted(set(codes))
    lines = ["* tx_driver start states: operating point per code and input bit", deck.includes(runner.setup, True),
             "vvdd vdd 0 {vdd}", "vchi chi 0 {vdd}", f"vpad pad 0 {pad:.4f}"]
    for code in codes:
        for bit in (0, 1):
            n = f"{code}_{bit}"
            lines += [f"va{n} a{n} 0 {vdd * bit:.4g}", f"xs{n} vh{n} vm{n} vl{n} vdd 0 tx_rstring",
                      f"xt{n} a{n} pad {deck.code_nets(code)} 0 vh{n} vm{n} vl{n} vdd 0 tx_driver"]
    lines += [".control", "op", "print all", ".endc", ".end"]
    text = runner.run("driver_states", lines, minutes=5).log
    states = {}
    for node, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", text, re.M):
        m = re.match(r"^(xt|vh|vm|vl)(\d+)_(\d)(\..*)?$", node)
        if m and "#" not in node:
            key = (int(m.group(2)), int(m.group(3)))
            states.setdefault(key, {})[(m.group(1), m.group(4) or "")] = float(value)
    for code in codes:
        for bit in (0, 1):
            if len(states.get((code, bit), {})) < 10:
                raise RuntimeError(f"driver_states: the operating point printed too few nodes for code {code}, bit {bit}")
    return states


def copy_amps(c: LineCopy):
    """The rx_amp instances of a copy's deck (line_copy): {instance path: (code, ib net)}, for deck.receive_ic: the
    victim's receiver, or a clock copy's rx_clock receivers at clock_fronts (their rx_amp is xamp inside each)."""
    name = f"d{c.tag}"
    if c.clock_fronts:
        return {f"xc_{j}{name}.xamp": (code, f"cib_{j}{name}") for j, code in enumerate(c.clock_fronts)}
    return {f"xa{name}": (c.rx_code, f"ib{name}")}


def copy_ic(c: LineCopy, states, codes=None):
    """`.ic` lines for a copy's drivers and strings from driver_states (its line nodes are set by line_copy);
    codes: {'d', 'a', 'b'} the lines' codes when they differ from the copy's."""
    out = []
    codes = codes or {line: c.code_of(line) for line in "dab"}
    for line, bits in (("d", c.bits), ("a", c.nbr_bits["a"]), ("b", c.nbr_bits["b"])):
        code = codes[line]
        name = f"{line}{c.tag}"
        items = []
        for (inst, path), value in states[(code, int(bits[0]))].items():
            items.append(f"v({inst}{name}{path})={value:.5f}")
        out += [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return out


def bit_levels(t, v, t_first, n_bits, delay=60e-12):
    """Mean of v over each bit's window at the bump, [t_first + k UI + delay, + UI), k = 0 .. n_bits-1."""
    grid_t = t_first + delay + np.arange(n_bits * 125 + 1) * (UI / 125)
    if grid_t[-1] > t[-1]:
        raise RuntimeError("the run ended before its last bit")
    g = np.interp(grid_t, t, v)
    return np.array([np.mean(g[k * 125:(k + 1) * 125]) for k in range(n_bits)])


def fit_level(means, bits, t_bits, skip):
    """Level and drift of a line from its bit means: means_k = L0 + s (t_k - t_mid) + sum_j a_j (b_(k-j) - 1/2),
    j = -1..2, least squares over bits skip.. . Returns (L0 at t_mid (V), s (V/s), t_mid (s), residual rms (V))."""
    bits = np.asarray(bits, float) - 0.5
    ks = np.arange(max(skip, 2), len(means) - 1)
    t_mid = float(np.mean(t_bits[ks]))
    cols = [np.ones(len(ks)), t_bits[ks] - t_mid] + [bits[ks - j] for j in (-1, 0, 1, 2)]
    a = np.stack(cols, axis=1)
    coef, *_ = np.linalg.lstsq(a, means[ks], rcond=None)
    resid = means[ks] - a @ coef
    return float(coef[0]), float(coef[1]), t_mid, float(np.sqrt(np.mean(resid ** 2)))


def zero_of_drift(l_a, s_a, l_b, s_b):
    """The level where the drift vanishes, by the straight line through (l_a, s_a) and (l_b, s_b), and the
    settling time constant -dl/ds. Raises RuntimeError if the drift does not fall with the level."""
    if l_b < l_a:
        (l_a, s_a), (l_b, s_b) = (l_b, s_b), (l_a, s_a)
    if not s_b < s_a or not l_b > l_a:
        raise RuntimeError(f"drift does not fall with the level: ({l_a:.4f} V, {s_a:.3g} V/s), ({l_b:.4f} V, {s_b:.3g} V/s)")
    tau = (l_b - l_a) / (s_a - s_b)
    return l_a + s_a * tau, tau


def clock_bits(n):
    return np.array([(k + 1) % 2 for k in range(n)], dtype=np.uint8)


def run_copies(runner, name, copies, n_bits, skip, states, tmax=deck.TMAX, half_swing=None, workers=None):
    """Runs line copies, one deck each (side by side, as the machine's pool allows), from their start states for n_bits, and fits each victim's
    level and drift, and those of the neighbours a copy lists in fit_nbrs (under the tag f"{tag}_{a or b}"):
    {tag: (level at t_mid (V), drift (V/s), t_mid (s), residual rms (V), start (V))}."""
    setup = runner.setup
    vdd, t0 = setup.vdd, 2 * UI
    swing = 2 * (half_swing if half_swing is not None else START_HALF_SWING * vdd)
    bits_of = lambda c: c.n_bits or n_bits
    decks = []
    ic_path = channel_ic_netlist(setup)
    # rx_amp's bias and local rails start in their operating state at each copy's codes (deck.receive_states)
    rx_states = deck.receive_states(setup, sorted({code for c in copies for code, _ in copy_amps(c).values()}),
                                    name=f"{name}_rx_start")
    probes_of = lambda c: ([f"v(rp{c.tag})"] + [f"v(r{n}{c.tag})" for n in c.fit_nbrs]
                           + [f"v({net}_{j}d{c.tag})" for j in range(len(c.clock_fronts)) for net in ("ck", "ckb")])
    for c in copies:
        lines = [f"* line level: a line between two driven neighbours, code {c.tx_code}, start {c.start:.4f} V",
                 deck.includes(setup, True), f'.include "{ic_path}"',
                 "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vchi chi 0 {vdd}"]
        if c.clock_fronts:
            lines += clock_pins_subckt()
        lines += line_copy(c, t0, vdd, swing) + copy_ic(c, states) + deck.receive_ic(rx_states, copy_amps(c))
        probes = " ".join(probes_of(c))
        t_end = t0 + (bits_of(c) + 1) * UI
        tran = lambda step: [deck.KLU, f".tran 1p {t_end:.4e} 0 {step:.3g} uic", ".control", "set wr_singlescale",
                             "set wr_vecnames", "run", f"wrdata {name}_{c.tag}.dat {probes}", ".endc", ".end"]
        # A second try at the lane's largest step (2 ps) if ngspice stops on "Timestep too small" (at ff every copy
        # did at 5 ps in a run here).
        decks.append((f"{name}_{c.tag}", lines + tran(tmax), lines + tran(deck.TMAX)))
    runner.run_many(name, decks, minutes=20, workers=workers)
    fits, waves_out = {}, {}
    for c in copies:
        nb, sk = bits_of(c), c.skip or skip
        t_bits = t0 + np.arange(nb) * UI
        data = waves.read_wrdata(setup.folder / f"{name}_{c.tag}.dat", probes_of(c))
        means = bit_levels(data["time"], data[f"v(rp{c.tag})"], t0, nb)
        fits[c.tag] = fit_level(means, c.bits[:nb], t_bits, sk) + (c.start,)
        if c.short_tag:
            # The same fit as a short copy with this copy's bits, start, codes and neighbours (its first n_bits
            # are that copy's run: in bench lane at tt the two decks' bit means agreed to the last digit).
            if nb < n_bits:
                raise ValueError(f"copy {c.tag}: {nb} bits, fewer than the short form's {n_bits}")
            short = means[:n_bits]
            fits[c.short_tag] = fit_level(short, c.bits[:n_bits], t_bits[:n_bits], skip) + (c.start,)
        for n in c.fit_nbrs:
            means = bit_levels(data["time"], data[f"v(r{n}{c.tag})"], t0, nb)
            fits[f"{c.tag}_{n}"] = fit_level(means, c.nbr_bits[n][:nb], t_bits, sk) + (c.start_of(n),)
        waves_out[c.tag] = data
    return fits, waves_out


START_HALF_SWING = 0.035  # of vdd: the bit-mean swing at the bump is about 50 mV (a scratch run at tt)
SPREAD = 0.02             # V: the two starts of a bracketing pair lie this far either side of the first estimate
STEP_GUESS = 0.017        # V per code: first estimate of the level's step near code 6 (10 to 19 mV in the runs
                          # at tt and ss with this transmitter; a pair finds its level from starts further off too)
LEVEL_TMAX = 3e-12        # largest time step of the level runs, a retry at 2 ps if one stops. At 5 ps (a scratch
# check at tt: ~1 mV off 2 ps) copies at tt and ff stopped on "Timestep too small" (two and four of the eight pairs
# in CI's run of ad21a51), and after two every later copy took the 2 ps form; reruns of four of them at ff
# stopped at 4 ps and 5 ps and ran at 3 ps (11 CPU-s against 15 at 2 ps, bit means within 0.3 mV of the 2 ps run's;
# the gear method ran at 5 ps at tt but moved the bit means by 0.6 to 1.6 mV). At 4 ps nine copies of bench lane at
# tt (scratch reruns of its decks) read their fitted levels 0.9 to 2.4 mV above the 3 ps runs (the 3 ps ones 0.3 to
# 0.8 mV below 2 ps), with 15 % fewer iterations: not kept. At ff the clock line's pair still stops at 3 ps (and at 3
# ps with vntol = 1e-5 one of the two; with the channel's T lines as eight LC sections neither did, but the lane's
# deck at ff then stopped at a transmitter node instead): each takes its own 2 ps retry (Runner.run_many).


PAIR_CODES = (4, 7, 10)   # codes of the data line's bracketing pairs (the clock line's: code 6)
SINGLE_CODES = (5, 6, 8, 9)  # the data line's codes between them: one start each, at the pairs' interpolated level
CENTRE_CODES = (7,)       # the pair codes that take a single copy too (the trained codes lie at 6 to 8); at the
# outer pair codes 4 and 10 the pair's level stands, with the long copy's bias: in bench lane's runs at tt and ff
# (`signoff sim`, wire scale 1) the pairs' levels there came within 0.75 and 0.52 mV of the singles' (tt: 288.99
# against 289.74 and 408.88 against 409.51 mV), 35 to 45 mV from the nearest receiver threshold
END_CODES = (0, 2, 12)    # the ends of the range (away from any trained code): one start each
END_BETWEEN = (1, 3, 11)  # not simulated: on the straight line between the codes either side (codes 0 to 3 and 11
# sit 60 to 200 mV from the receiver's thresholds at tt, far outside any tx window). In a run at tt that simulated
# them (bench model, transistors) codes 1, 3, 11 read 197.0, 266.4, 467.0 mV; the straight lines give 193.3, 260.2,
# 474.0 mV.
CLOCK_CODES = range(4, 11)  # the codes a clock line's copies may take (clock_copy_codes): two copies in the second
# group (clock pattern, both neighbours driven at the clock's code, its receivers rx_clock at the clock receiver's
# codes about the trained one, whose ck and ckb give the clock's front end), at the highest code whose level (first
# estimate) lies below the clock receiver's threshold at its middle code, and the code above it (their estimates
# either side of that threshold); the first is where the logic trained the clock's
# transmitter at five of the six places of the CI-form run of b3858ca (bench lane, training.json; at ff one code
# lower). With the clock pair's code 6 these are the clock's simulated levels; at the other codes the clock's level is
# the data line's moved by the two lines' difference at the nearest simulated code: the clock pattern's level follows
# the data's curve (in runs of bench model at tt, ss and ss with doubled wire loads with copies at 6, 7 and 8, scratch,
# the rule from code 7 alone put codes 6 and 8 within 0.25 mV of their copies)
END_GROWTH = 1.5          # the first estimate of the end codes' steps grows this much a code outward
# A neighbour that drifts couples into the victim through the channel's coupling (its level is held only by its
# driver's pulses and keeper), so its start moves the victim's fitted level: a scratch run at tt with neighbours at
# end codes, started far from their levels and drifting by 100 to 160 mV, read the victims 1.3 to 6 mV lower than
# the pairs. So the pairs' neighbours start at the code-6 estimate at code 6, and the second group's start where the
# pairs put their own code's level (settled_levels).
LEVEL_SKIP, LEVEL_FIT = 8, 20  # data level runs: bits 0..7 left out, the level and drift fitted over the next 20
LEVEL_SKIP_LONG, LEVEL_FIT_LONG = 16, 127  # the long copy: a whole PRBS7 period after 16 bits
# Why a whole period: the line's level follows the pattern's local density of ones with the keeper's time constant
# (about 2.5 ns, 20 bits): a copy at code 9 at ss run for 200 bits (scratch, bench lane's block runs' cells and
# starts) read 32-bit means of 346.1, 349.7, 354.6, 343.3 and 348.6 mV from bit 40 on, 348.4 mV in all, and the
# transistor lane at those codes 348.3 mV over its checked PRBS bits, where the 20-bit fit had read 342.8 mV. The
# 20-bit fits (all on the same bits of PRBS7) are off by nearly the same amount at neighbouring codes: long copies at
# codes 7, 8, 9 at ss (bench lane, `signoff sim`) read 4.4, 5.0 and 5.4 mV above the 20-bit fits. So one long copy,
# at the code nearest vmid, gives the 20-bit fits' bias, and every code from 4 to 10 takes it (at ss 45 CPU-s for
# the long copy against 8 for a short one).
# The data line's PRBS7 starts 106 bits into its sequence (from 0x7F), so that the fitted bits are bits 114..133 of
# it: a level fit over 20 bits of PRBS7 picks up a drift from the pattern's own run lengths that depends on where
# the window falls (1.1 mV/ns rms over the 127 phases, nearly the same at codes 6 and 10 in two settled 320-bit
# scratch runs at tt); over these bits it read 0.01 and -0.01 mV/ns there. (A 16-bit fit after 6 bits, on a window
# chosen the same way, read the code 6 level 7.5 mV high in a scratch run at tt; this one 0.4 mV low.)
PRBS_OFFSET = 106


def level_prbs(n):
    return np.resize(np.roll(measure.prbs7(127), -PRBS_OFFSET), n).astype(np.uint8)


def interpolate_codes(known, codes):
    """Values at `codes` by straight lines between the nearest known codes on either side ({code: value})."""
    ks = sorted(known)
    return {c: float(np.interp(c, ks, [known[k] for k in ks])) for c in codes}


def end_guesses(levels, codes):
    """First estimates of the end codes' levels from the pairs' levels ({code: V}, three or more codes): from the
    lowest pair code down and the highest up, each step END_GROWTH times the one before, the first the step between
    the two lowest (highest) pairs ({code: V})."""
    ks = sorted(levels)
    lo, hi = ks[0], ks[-1]
    step_lo = (levels[ks[1]] - levels[lo]) / (ks[1] - lo)
    step_hi = (levels[hi] - levels[ks[-2]]) / (hi - ks[-2])
    out = {}
    for c in codes:
        if lo <= c <= hi:
            raise ValueError(f"code {c} is not outside {lo}..{hi}")
        ref, sign, step = (lo, -1, step_lo) if c < lo else (hi, 1, step_hi)
        out[c] = levels[ref] + sign * step * sum(END_GROWTH ** j for j in range(1, abs(c - ref) + 1))
    return out


def clock_copy_code(estimates, theta):
    """The clock copy's code: the highest of CLOCK_CODES whose estimated clock level ({code: V}) lies below theta
    (the clock receiver's threshold at its middle code), or the lowest of them when none does."""
    below = [c for c in CLOCK_CODES if estimates[c] < theta]
    return max(below) if below else min(CLOCK_CODES)


def clock_copy_codes(estimates, theta):
    """The clock copies' two codes: clock_copy_code and the code above it (the one below it at the top of
    CLOCK_CODES), so that the two copies' levels lie either side of theta by their first estimates. Why two: the
    estimates are the data pairs' straight lines, and at ss, 0 C, 0.665 V with doubled wire loads (bench fits,
    `signoff sim`, transistors) code 8's estimate lay above the threshold at code 5 (331.7 mV) and its level 4 mV
    below it, so the one copy went to code 7, 23 mV below: of its three receivers (thresholds 325.4, 331.7, 335.4 mV
    under bump peaks of 349.4 mV) only the lowest switched, and the fit had one threshold (10 edges)."""
    k = clock_copy_code(estimates, theta)
    return (k, k + 1) if k + 1 in CLOCK_CODES else (k - 1, k)


def settled_levels(runner, rx_code, vmid, states, say=print, clock_fronts=(6,), clock_theta=None):
    """Settled levels of the data line (PRBS7) at codes 0..12 and of the clock line (clock pattern), and the
    level's time constant.

    First group: a bracketing pair (two copies, started SPREAD below and above a first estimate) at each of the
    data line's PAIR_CODES and at the clock line's code 6, both neighbours at code 6 from the code-6 estimate, gives
    each of those codes' first level (the zero of the drift) and time constant (the drift's slope against the
    level). Second group: one copy at each near code (CENTRE_CODES and SINGLE_CODES, where trained codes lie;
    the outer pair codes keep their pairs' levels) with both neighbours at the victim's own code, all three lines started at the level the
    pairs give or interpolate, its settled level its fitted level plus the interpolated time constant times its
    drift (the line settles exponentially, so the error is the time constant's error times the small distance left
    to settle), over LEVEL_FIT bits, and every one of them moved by the bias of those fits that one more copy, at
    the near code nearest vmid over a whole PRBS7 period, finds against its own short fit (see LEVEL_SKIP_LONG); and one copy at each of END_CODES, neighbours at code 6, started at end_guesses, with the nearest
    pair's time constant: less accurate, away from any trained code; END_BETWEEN (codes 1, 3, 11) are interpolated
    between their neighbours' codes, not simulated. The clock line: the pair's level at code 6 and two copies in
    the second group at clock_copy_codes (clock_theta: the clock receiver's threshold at the first of clock_fronts;
    None: codes 7 and 8) (the clock pattern, both neighbours at the clock's code sending PRBS7, each started at the
    data line's level there plus the clock pair's difference at code 6), each with its receivers rx_clock at
    each of clock_fronts with the group's clock load (their ck and ckb for clock_front_end), its settled level as a
    single's (no pattern bias: the clock pattern has no local density of ones to follow); at the other codes the
    data line's level plus the two lines' difference at the nearest of those codes (lower one on a tie).
    Why the neighbours at the victim's code: so they sit as in a trained bus (every line trained to a level near
    the same thresholds), in the transmitter sweeps (every data line on one code) and in the lane (its neighbours
    run the data code). It moved the level at code 9 at ss by 0.2 mV only (bench lane at ss, `signoff sim`): the
    5.6 mV between the 20-bit fit (342.7 mV) and the transistor lane (348.3 mV) was the fit's, which the long copy
    now measures (LEVEL_SKIP_LONG).
    Returns {'prbs': (13,), 'clock': (13,), 'tau_s': {'prbs': (13,), 'clock': (13,)}, 'fits': {tag: fit_level's
    figures + (start,)}, 'pairs': {'p4', ..., 'c6': {'lo', 'hi': the two starts' fitted levels, 'zero', 'tau'}},
    'settle': {tag: the time constant times the drift that a single copy's level took (V)}, 'clock_own': {code: the
    clock line's simulated levels}, 'long_code', 'bias_v', 'clock_waves': {code: the clock copy's waveforms},
    'clock_t0': its first bit's start (s)}; level_checks holds them to their bounds."""
    n_data = LEVEL_SKIP + LEVEL_FIT + 1
    nb = n_data + 4
    prbs = level_prbs(nb)
    clk = clock_bits(nb)
    nbr = {"a": measure.prbs7(nb, state=0x11), "b": measure.prbs7(nb, state=0x5A)}
    guess6 = vmid - 0.015
    guess = lambda code: guess6 + (code - 6) * STEP_GUESS
    pair = []
    for pattern, bits, codes in (("prbs", prbs, PAIR_CODES), ("clock", clk, (6,))):
        for code in codes:
            for side, sign in (("lo", -1), ("hi", 1)):
                pair.append(LineCopy(f"{pattern[0]}{code}{side}", code, bits, guess(code) + sign * SPREAD, nbr, 6,
                                     guess6, rx_code))
    fits1, _ = run_copies(runner, "levels_pairs", pair, n_data, skip=LEVEL_SKIP, states=states, tmax=LEVEL_TMAX)
    near = sorted(set(PAIR_CODES) | set(SINGLE_CODES))    # the codes that take the long copy's bias
    singled = sorted(set(CENTRE_CODES) | set(SINGLE_CODES))  # the near codes with a single copy of their own
    out = {"prbs": np.full(13, np.nan), "clock": np.full(13, np.nan), "fits": dict(fits1), "pairs": {}, "settle": {}}
    taus = {"prbs": {}, "clock": {}}
    for pattern, codes in (("prbs", PAIR_CODES), ("clock", (6,))):
        for code in codes:
            la, sa, *_ = fits1[f"{pattern[0]}{code}lo"]
            lb, sb, *_ = fits1[f"{pattern[0]}{code}hi"]
            out[pattern][code], taus[pattern][code] = zero_of_drift(la, sa, lb, sb)
            out["pairs"][f"{pattern[0]}{code}"] = {"lo": la, "hi": lb, "zero": out[pattern][code],
                                                  "tau": taus[pattern][code]}
            say(f"level_pair_{pattern}_code{code}_mv = {out[pattern][code] * 1e3:.2f}")
            say(f"level_tau_{pattern}_code{code}_ns = {taus[pattern][code] * 1e9:.3f}")
    pc = list(PAIR_CODES)
    pair_levels = {c: out["prbs"][c] for c in pc}
    start = interpolate_codes(pair_levels, SINGLE_CODES)
    start.update(pair_levels)
    start.update(end_guesses(pair_levels, END_CODES))
    tau_data = np.array([interpolate_codes(taus["prbs"], [c])[c] for c in range(13)])  # ends: the nearest pair's
    # The long copy: at the near code whose level lies nearest vmid (where the receivers' thresholds sit after
    # their sweep, so where training ends), over a whole PRBS7 period. Its first n_data bits are the short copy of
    # its code (the same bits, start, codes and neighbours' sequences from their start), so that code's short fit
    # is read from them (short_tag) and has no deck of its own.
    long_code = min(singled, key=lambda c: abs(start[c] - vmid))
    singles = [LineCopy(f"p{code}", code, prbs, start[code], nbr, code, start[code], rx_code) for code in singled
               if code != long_code]
    singles += [LineCopy(f"p{code}", code, prbs, start[code], nbr, 6, guess6, rx_code) for code in END_CODES]
    n_long = LEVEL_SKIP_LONG + LEVEL_FIT_LONG + 1
    prbs_long = level_prbs(n_long + 4)
    nbr_long = {"a": measure.prbs7(n_long + 4, state=0x11), "b": measure.prbs7(n_long + 4, state=0x5A)}
    longs = [LineCopy(f"l{long_code}", long_code, prbs_long, start[long_code], nbr_long, long_code, start[long_code],
                      rx_code, n_bits=n_long, skip=LEVEL_SKIP_LONG, short_tag=f"p{long_code}")]
    # The clock line's copies, started at the data line's level plus the clock pair's difference at code 6.
    clock_off = out["clock"][6] - interpolate_codes(pair_levels, [6])[6]
    copy_codes = (7, 8) if clock_theta is None else clock_copy_codes({c: start[c] + clock_off for c in CLOCK_CODES},
                                                                     clock_theta)
    say(f"level_clock_copy_code = {copy_codes[0]}")
    say(f"level_clock_copy_code_above = {copy_codes[1]}")
    clocks = [LineCopy(f"c{code}", code, clk, start[code] + clock_off, nbr, code, start[code], rx_code,
                       clock_fronts=tuple(clock_fronts)) for code in copy_codes]
    # One group, the long copy first so that it runs beside the short ones.
    fits2, waves2 = run_copies(runner, "levels_data", longs + singles + clocks, n_data, skip=LEVEL_SKIP,
                               states=states, tmax=LEVEL_TMAX)
    out["fits"].update(fits2)
    if runner is not None:  # the clock's copies' own CPU (they run in this group)
        cpu = sum(ngspice.CPU_S.get(str(runner.setup.folder / f"levels_data_{c.tag}.sp"), 0.0) for c in clocks)
        say(f"cpu_levels_clock_copies_s = {cpu:.4g}")
    for code in singled + list(END_CODES):
        level, drift, *_rest = fits2[f"p{code}"]
        out["prbs"][code] = level + tau_data[code] * drift
        out["settle"][f"p{code}"] = tau_data[code] * drift
    level, drift, *_rest = fits2[f"l{long_code}"]
    out["settle"][f"l{long_code}"] = tau_data[long_code] * drift
    bias = level + tau_data[long_code] * drift - out["prbs"][long_code]
    for code in near:
        out["prbs"][code] += bias
    out["long_code"], out["bias_v"] = long_code, bias
    say(f"level_long_code = {long_code}")
    say(f"level_short_fit_bias_mv = {bias * 1e3:.3f}")
    known = {c: out["prbs"][c] for c in range(13) if c not in END_BETWEEN}
    for code, value in interpolate_codes(known, END_BETWEEN).items():
        out["prbs"][code] = value
    tau_clock = tau_data * taus["clock"][6] / tau_data[6]
    own = {6: out["clock"][6]}  # the pair's, unless a copy at code 6 reads it
    for code in (c.tx_code for c in clocks):
        level, drift, *_rest = fits2[f"c{code}"]
        own[code] = level + tau_clock[code] * drift
        out["settle"][f"c{code}"] = tau_clock[code] * drift
        say(f"level_clock_code{code}_mv = {own[code] * 1e3:.2f}")
    nearest = lambda k: min(own, key=lambda c: (abs(c - k), c))
    out["clock_own"] = dict(own)
    out["clock"] = np.array([own[k] if k in own else out["prbs"][k] + own[nearest(k)] - out["prbs"][nearest(k)]
                             for k in range(13)])
    out["tau_s"] = {"prbs": tau_data, "clock": tau_clock}
    out["clock_waves"] = {c.tx_code: waves2[c.tag] for c in clocks}
    out["clock_t0"] = 2 * UI
    if not np.all(np.isfinite(out["prbs"])):
        raise RuntimeError(f"data levels missing at codes {np.nonzero(~np.isfinite(out['prbs']))[0].tolist()}")
    if not np.all(np.diff(out["prbs"]) > 0):
        raise RuntimeError(f"data levels are not monotonic in the code: {np.round(out['prbs'] * 1e3, 1)}")
    return out


# ------------------------------------------------------------------------------------------------------------------
# Edges, crosstalk, the front end and the clock path: one run of a line between its neighbours with the receive
# half of the slice at the far ends

RESP_UI = 8  # edge and crosstalk responses are recorded over 8 UI (1 ns) after the transmitter's edge
# VICTIM_SERIALISED: the victim of the edge run is tx_slice (tx_mux4, then tx_driver), driven as the lane drives it,
# and its responses start where bit k's mux window opens (t0 + k UI); the neighbours are tx_driver copies behind
# kit inverters that switch there, as in the lane. Before, the victim was a tx_driver behind a kit inverter too:
# at ss with doubled wire loads the lane's mux output takes some 75 ps from its window to its mid-swing against
# the inverter's few, and its edges are slow, so the lane's bump crossed the trained threshold (code 1, 321.5 mV)
# over 37 ps of phase against the model's 18, and its bump eye peaked 4 mV higher (328 against 324 mV). With the
# victim serialised the model's bump eye at that threshold went from 0.901 to 0.854 UI (the lane's 0.705) and
# peaked at 326-328 mV (the lane's 328): the model's notes, section "The model at ss with doubled wires".
EVENTS = {"v_rise": ("d", 4), "v_fall": ("d", 12), "a_rise": ("a", 20), "a_fall": ("a", 28), "b_rise": ("b", 36),
          "b_fall": ("b", 44)}
N_QUIET = 52     # bits of isolated edges; then the victim sends PRBS7 and neighbour b the clock pattern
STUCK_DELAY = 2 * UI  # the delay the model takes for a path whose output does not follow its input within PATH_SPAN
PATH_SPAN = 2 * UI    # a front end's or clock path's output edge is paired with the input crossing before it when it
# comes within this span: same-direction crossings of a line are at least 2 UI apart, and at ss with doubled wire
# loads the falling delays reach about 140 ps (bench model, ss wire_scale 2: bump falls to flop-input falls 136 to
# 144 ps), more than a UI
OUT_HELD_MIN = UI / 2  # an output edge is paired only when the output held its level this long before it (clean_pairs):
# a bit's output holds a UI less its jitter (at most 49 ps p-p at ss at the restore output, block_rx_frontend)
N_BUSY = 20
EDGE_TMAX = 3e-12  # largest time step of the edge run (a retry at the lane's 2 ps if it stops). At 4 ps the edge run
# stopped on "Timestep too small" at the victim's receiver bump (rpe) at tt and at ff (bench lane at tt and ff, wire
# scale 1, `signoff sim` of this tree before the change: 7.5 ns into its 9.4 ns at tt) and went on to its 2 ps form:
# 130 and 70 CPU-s for the group. The same two decks at 3 ps ran through (scratch reruns, 58 and 62 CPU-s); against
# the 2 ps runs of the same decks: the victim's edge responses within 1.0 / 2.1 mV of their 83 / 114 mV peaks (tt /
# ff), the crosstalk responses within 0.3 / 0.6 mV, the front end's and the clock path's delays within 0.27 / 0.36 ps,
# the flop input's 10-90 % edges within 0.27 / 0.54 ps, the front end's fixed delays within 0.4 / 0.7 ps. (Earlier, at
# 4 ps against 2 ps at tt: settled values within 0.2 %, peaks within 1.3 %, delays within 0.5 ps; 46 against 75 CPU-s.)


def edge_patterns():
    """Bits of the edge run: each line rises and falls once at the bits of EVENTS (otherwise still); from bit
    N_QUIET the victim sends PRBS7 and neighbour b the clock pattern."""
    n = N_QUIET + N_BUSY + 2
    bits = {k: np.zeros(n, dtype=np.uint8) for k in "dab"}
    for line in "dab":
        rise, fall = (bit for name, (ln, bit) in EVENTS.items() if ln == line)
        bits[line][rise:fall] = 1
    bits["d"][N_QUIET:] = measure.prbs7(n - N_QUIET, state=0x2B)
    bits["b"][N_QUIET:] = clock_bits(n - N_QUIET)
    return bits


def crossing_times(t, v, level, direction, t0, t1):
    """Times in [t0, t1] where v crosses `level` upward (direction > 0) or downward, interpolated."""
    keep = (t >= t0) & (t <= t1)
    tt, vv = t[keep], v[keep] - level
    if direction > 0:
        k = np.nonzero((vv[:-1] <= 0) & (vv[1:] > 0))[0]
    else:
        k = np.nonzero((vv[:-1] >= 0) & (vv[1:] < 0))[0]
    return tt[k] - vv[k] * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k])


def paired_delays(t_from, t_to, max_delay):
    """For each time in t_from, the first time in t_to after it within max_delay: the delays (s)."""
    out = []
    for a in t_from:
        later = t_to[(t_to > a) & (t_to < a + max_delay)]
        if len(later):
            out.append(later[0] - a)
    return np.array(out)


def edges_and_paths(runner, rx_code, tx_code, level, thr_data, thr_clock, states, say=print, clock_code=None,
                    b_code=6, b_level=None):
    """One run: the victim (tx_code, started at its settled level `level`; neighbour a at code 6, neighbour b at
    b_code, started at b_level) with the receive half of the slice at its
    far end (rx_slice at rx_code, clocked by rx_clock on neighbour b's far end with the group's clock load), and two
    more front ends (rx_amp, rx_restore, rx_databuf with rx_slice's wire loads) at rx_code -+ 2 on the victim's bump;
    neighbour a loaded by rx_amp + rx_restore. Returns the responses and delays (see block_params)."""
    setup = runner.setup
    vdd, t0 = setup.vdd, 2 * UI
    clock_code = rx_code if clock_code is None else clock_code
    bits = edge_patterns()
    n = len(bits["d"])
    half = START_HALF_SWING * vdd
    tag = "e"
    ports = {"d": ("tpe", "rpe"), "a": ("tae", "rae"), "b": ("tbe", "rbe")}
    lines = ["* edges, crosstalk, front end and clock path: a line between two neighbours, the slice's receive half",
             deck.includes(setup, True), f'.include "{channel_ic_netlist(setup)}"',
             "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vchi chi 0 {vdd}", f"iiref vdd iref {deck.IREF:.4g}"]
    lines += deck.vref_lines(tx_supply="vdd", ic=vdd / 2)
    starts = {}
    for line in "dab":
        near, far = ports[line]
        name = f"{line}{tag}"
        lv_line = b_level if (line == "b" and b_level is not None) else level
        starts[line] = lv_line + (half if bits[line][0] else -half)
        code_nets = deck.code_nets({'d': tx_code, 'a': 6, 'b': b_code}[line])
        if line == "d":
            # The victim as the lane sends it: tx_slice, its serialiser tx_mux4 on the lane's txd0..3 and quarter-rate
            # phases (lane.serial_stimulus, bit k's window opening at t0 + k UI), then its tx_driver: the mux
            # output's edges, slow at ss with doubled wires, set when the driver fires (VICTIM_SERIALISED).
            lines += lane.serial_stimulus(bits[line], t0, t0 + (n + 2) * UI, vdd, which=("data",))
            lines += [f".ic v(xt{name}.y)={vdd * int(bits[line][0]):.4g}",
                      f"xbn{name} {near} 0 hs_bump", f"xbf{name} {far} 0 hs_bump",
                      f"xs{name} vh{name} vm{name} vl{name} vdd 0 tx_rstring",
                      f"xt{name} txd0 txd1 txd2 txd3 ph0 ph1 ph2 ph3 {code_nets} 0 {near} vh{name} vm{name} vl{name} vdd 0"
                      " tx_slice"]
            continue
        lines += [deck.driven(f"k{name}", f"a{name}", bits[line], t0, UI, vdd, "INVx2_ASAP7_75t_R"),
                  f".ic v(a{name})={vdd * int(bits[line][0]):.4g}",
                  f"xbn{name} {near} 0 hs_bump", f"xbf{name} {far} 0 hs_bump",
                  f"xs{name} vh{name} vm{name} vl{name} vdd 0 tx_rstring",
                  f"xt{name} a{name} {near} {code_nets} 0 vh{name} vm{name} vl{name} vdd 0 tx_driver"]
    # Victim's receiver: the slice's receive half as rx_slice draws it, its clocks from the clock path on line b.
    lines += [f"xrx rpe {deck.code_nets(rx_code)} iref vref ck ckb ck2 ck2b ck2q ck2qb rxd0 rxd1 rxd2 rxd3 vdd 0 rx_slice",
              f"xrxc rbe {deck.code_nets(clock_code)} iref vref ck ckb ck2 ck2b ck2q ck2qb vdd 0 rx_clock"]
    lines += ["xload ck ckb ck2 ck2b ck2q ck2qb vdd 0 rx_clkload7"]  # the other seven bits' clock pins (halswing_slice.sp)
    lines += [f"cw{net} {net} 0 {floorplan.load('halswing_slice', 'rxck2' if net == 'ck2' else net)}"
              for net in ("ck", "ckb", "ck2", "ck2b", "ck2q", "ck2qb")]
    lines += [f"xlr{k} rxd{k} vbench 0 lrxd{k} INVx1_ASAP7_75t_R" for k in range(4)]
    # Front ends at rx_code -+ 2 on the victim's bump (for the edges' move with the threshold).
    for name, code in (("m", rx_code - 2), ("p", rx_code + 2)):
        lines += [f"xo{name} rpe oa{name} {deck.code_nets(code)} oib{name} vref vdd 0 rx_amp", f"io{name} vdd oib{name} {IREF_HALF:.4g}",
                  f"xor{name} oa{name} or{name} vdd 0 rx_restore", f"xob{name} or{name} od{name} vdd 0 rx_databuf",
                  f"cwoa{name} oa{name} 0 {floorplan.load('rx_slice', 'ao')}",
                  f"cwor{name} or{name} 0 {floorplan.load('rx_slice', 'dr')}",
                  f"cwod{name} od{name} 0 {floorplan.load('rx_slice', 'd')}"]
    # Neighbour a's load.
    lines += [f"xaa rae oae {deck.code_nets(rx_code)} iba vref vdd 0 rx_amp", f"iia vdd iba {IREF_HALF:.4g}",
              "xra oae rra vdd 0 rx_restore", f"cwra rae 0 {floorplan.load('rx_slice', 'rxpad')}"]
    lines.append("xche tpe rpe tae rae tbe rbe 0 hs_channel_ic "
                 f"vd={starts['d']:.4f} va={starts['a']:.4f} vb={starts['b']:.4f}")
    lines += deck.line_initial_conditions("xche", ports, starts)
    # the drivers' start states (driver_states); the victim's tx_driver sits inside its tx_slice as xdrv
    lines += [x.replace(f"v(xtd{tag}.", f"v(xtd{tag}.xdrv.") for x in
              copy_ic(LineCopy(tag, tx_code, bits["d"], level, {"a": bits["a"], "b": bits["b"]}, 6, level, rx_code), states,
                      codes={"d": tx_code, "a": 6, "b": b_code})]
    # the receivers' bias and local rails in their operating state at their codes (deck.receive_states)
    amps = {"xrx.xamp": (rx_code, "iref"), "xrxc.xamp": (clock_code, "iref"), "xom": (rx_code - 2, "oibm"),
            "xop": (rx_code + 2, "oibp"), "xaa": (rx_code, "iba")}
    lines += deck.receive_ic(deck.receive_states(setup, [code for code, _ in amps.values()], name="edges_rx_start"), amps)
    t_end = t0 + (n - 1) * UI
    probes = ["v(rpe)", "v(rbe)", "v(xrx.d)", "v(odm)", "v(odp)", "v(ck)", "v(ckb)", f"v(xtd{tag}.y)"]
    lines += [deck.KLU, f".tran 1p {t_end:.4e} 0 {EDGE_TMAX:.3g} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata edges.dat " + " ".join(probes), ".endc", ".end"]
    tran = f".tran 1p {t_end:.4e} 0 {EDGE_TMAX:.3g} uic"
    retry = [x if x != tran else f".tran 1p {t_end:.4e} 0 {deck.TMAX:.3g} uic" for x in lines]
    if tran not in lines:
        raise RuntimeError("edges: the deck has no .tran line to retry")
    # A retry at the lane's step if a larger EDGE_TMAX stops on "Timestep too small"; none when they are the same.
    runner.run_many("edges", [("edges", lines, retry if EDGE_TMAX > deck.TMAX else None)], minutes=20)
    data = waves.read_wrdata(setup.folder / "edges.dat", probes)
    out = measure_edges(data, bits, t0, vdd, thr_data, thr_clock, rx_code, clock_code)
    out["tx_mux"] = fit_tx_mux(mux_departures(t=data["time"], y=data[f"v(xtd{tag}.y)"], bits=bits["d"], t0=t0, vdd=vdd),
                               bits["d"])
    return out


# The serialiser's memory (model.mux_shifts): at ss with doubled wire loads tx_mux4's output y swings rail to rail
# in more than a UI, so after a one-bit run it starts part-way and fires tx_driver early (edge run with the victim
# serialised, ss wire_scale 2: y at mid-swing 75-77 ps after its window opens after a run of 4 or more bits, 58.5
# and 60.8 ps falling after a lone 1, 67.5 / 67.9 ps in 1010.., 73.5 ps rising after 000101). The bump's crossing
# moves with it; the lane's bump eye at the trained threshold was 0.705 UI against the model's 0.854 without it.
MUX_FIRST_BIT = 4          # the edge run's first victim edge (EVENTS v_rise); y's start-up before it is left out
MUX_GRID_PS = np.arange(0.0, 3 * UI * 1e12 + 0.5, 1.0)  # the ramps' rail-to-rail times tried (0: none)
MUX_FIT_RMS_MAX = 3e-12    # s: the fit's residual over the edge run's victim edges; today (scratch edge runs with the
# victim serialised on the edge decks of the CI-form run of 1b1115f; transistors) 1.6 ps at ss with doubled wires (141
# and 145 ps), 0.9 at ss (134, 136), 0.7 at tt (131, 132), 0.4 at ff (129, 130), 1.0 at tt with doubled wires (134,
# 136), 0.7 at ff with doubled wires (131, 133)
MUX_FIT_MIN_SHORT = 4      # edges after a one-bit run (where the ramp shows: 5 in the edge run's PRBS7 bits)


def mux_departures(t, y, bits, t0, vdd):
    """The serialiser output's mid-swing crossings for each victim transition of the edge run from bit MUX_FIRST_BIT
    on: [(bit k, rising, y's crossing of vdd/2 after bit k's window opens at t0 + k UI (s))], the first crossing
    the transition's way within 1.5 UI. Raises RuntimeError when a transition has none (y does not follow)."""
    out = []
    for k in range(max(MUX_FIRST_BIT, 1), len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        rising = bool(bits[k] > bits[k - 1])
        w0 = t0 + k * UI
        c = crossing_times(t, y, vdd / 2, 1 if rising else -1, w0, min(w0 + 1.5 * UI, t[-1]))
        if not len(c):
            raise RuntimeError(f"edge run: the serialiser's output does not cross mid-swing after bit {k}'s window")
        out.append((k, rising, float(c[0] - w0)))
    return out


def mux_shift_grid(bits, rise_ps, fall_ps, ui_ps):
    """model.mux_shifts along one bit sequence for arrays of ramp times (broadcast): (len(bits), *shape), the
    shift (ps) at each bit where it changes; the first bit settled."""
    rise_ps, fall_ps = np.broadcast_arrays(np.asarray(rise_ps, float), np.asarray(fall_ps, float))
    with np.errstate(divide="ignore"):
        up = np.where(rise_ps > 0, ui_ps / np.where(rise_ps > 0, rise_ps, 1.0), np.inf)
        down = np.where(fall_ps > 0, ui_ps / np.where(fall_ps > 0, fall_ps, 1.0), np.inf)
    y = np.full(rise_ps.shape, float(bits[0]))
    out = np.zeros((len(bits),) + rise_ps.shape)
    for j in range(1, len(bits)):
        if bits[j] > bits[j - 1]:
            out[j] = -y * rise_ps
        elif bits[j] < bits[j - 1]:
            out[j] = -(1.0 - y) * fall_ps
        y = np.minimum(1.0, y + up) if bits[j] else np.maximum(0.0, y - down)
    return out


def fit_tx_mux(departures, bits, grid_ps=MUX_GRID_PS):
    """The serialiser's ramps (model.mux_shifts) from its departures (mux_departures): each edge's departure less
    that of the first edge of its direction after a run of four bits or more (the isolated edge: no shift), fitted
    by the ramps' rise and fall times on grid_ps (least squares; of equal residuals the pair nearest equal, then the
    shorter). Returns
    {'rise_ps', 'fall_ps', 'rms_ps', 'edges' (fitted, the two reference edges left out), 'short' (edges after a
    one-bit run), 'reference_rise_ps', 'reference_fall_ps', 'reason' ('' or why no fit)}."""
    bits = np.asarray(bits)
    out = {"rise_ps": math.nan, "fall_ps": math.nan, "rms_ps": math.nan, "edges": 0, "short": 0,
           "reference_rise_ps": math.nan, "reference_fall_ps": math.nan, "reason": ""}
    ref = {}
    for k, rising, dep in departures:
        if rising not in ref and k >= 4 and np.all(bits[k - 4:k] == bits[k - 1]):
            ref[rising] = (k, dep * 1e12)
    if len(ref) < 2:
        out["reason"] = "no isolated edge of each direction (a run of four bits or more before it)"
        return out
    out["reference_rise_ps"], out["reference_fall_ps"] = ref[True][1], ref[False][1]
    used = [(k, r, dep * 1e12 - ref[r][1]) for k, r, dep in departures if k != ref[r][0]]
    out["edges"] = len(used)
    out["short"] = sum(1 for k, _, _ in used if k >= 2 and bits[k - 1] != bits[k - 2])
    if out["short"] < MUX_FIT_MIN_SHORT:
        out["reason"] = f"{out['short']} edges after a one-bit run, fewer than {MUX_FIT_MIN_SHORT}"
        return out
    g = np.asarray(grid_ps, float)
    tr, tf = np.meshgrid(g, g, indexing="ij")
    shifts = mux_shift_grid(bits, tr, tf, UI * 1e12)
    resid = np.stack([shifts[k] - d for k, _, d in used])
    rms = np.sqrt(np.mean(resid ** 2, axis=0))
    # Of equal residuals (the edge run's bits do not tell every pair apart: where the fall reaches its rail after a
    # lone 1, only (1 - UI / rise) * fall shows), the pair nearest equal, then the shorter: one node's two ramps.
    best = np.unravel_index(np.argmin(np.round(rms, 6) + 1e-7 * np.abs(tr - tf) + 1e-10 * (tr + tf)), rms.shape)
    out.update(rise_ps=float(tr[best]), fall_ps=float(tf[best]), rms_ps=float(rms[best]))
    return out


def follows(n_in, n_out):
    """Whether an output follows its input: it answers at least half of the input's crossings (n_out of n_in)."""
    return n_in > 0 and 2 * n_out >= n_in


def measure_edges(data, bits, t0, vdd, thr_data, thr_clock, rx_code, clock_code):
    """The figures of the edge run from its waveforms (thr_data, thr_clock: thresholds per code, V), with the front
    end's fits (fe_fit_rise, fe_fit_fall: EdgeFit) and, for the front end and the clock path, why it does not follow
    its input (front_end_stuck_why, clock_path_stuck_why: [] when it does). A path that does not follow is a
    circuit result (printed, and the model then decides nothing: Params.stuck_paths), not a failed fit: the flop
    input answers fewer than half of the bump's crossings of its threshold within PATH_SPAN, or fewer than half of
    its edges go from 10 % to 90 % of the supply within a UI (a flop input that does not swing in a bit: the circuit
    fault that CI plants, at tt, took 177 ps; today's edges take 9 to 39 ps)."""
    t = data["time"]
    grid = np.arange(RESP_UI * 125) * 1e-12
    out = {}
    for name, (line, bit) in EVENTS.items():
        te = t0 + bit * UI
        if te + grid[-1] > t[-1]:
            raise RuntimeError("the edge run ended inside a response window")
        v = np.interp(te + grid, t, data["v(rpe)"])
        out[name] = v - v[0]
    out["level_before_v"] = float(np.interp(t0 + 4 * UI, t, data["v(rpe)"]))
    if not out["v_rise"][-1] > 0 > out["v_fall"][-1]:
        raise RuntimeError(f"the victim's edges did not move its bump: rise {out['v_rise'][-1]:.4f} V, fall {out['v_fall'][-1]:.4f} V")
    # Front end: the victim's bump crossings of the threshold at rx_code to the flop input's vdd/2 crossings, over
    # the crossings whose output edge the run still records (PATH_SPAN before its end).
    theta = thr_data[rx_code]
    t_all0, t_all1 = t0 + 3 * UI, t[-1] - UI
    why = []
    for direction, key in ((1, "rise"), (-1, "fall")):
        at_bump = crossing_times(t, data["v(rpe)"], theta, direction, t_all0, t_all1)
        at_d = crossing_times(t, data["v(xrx.d)"], vdd / 2, direction, t_all0, t[-1])
        d = paired_delays(at_bump, at_d, PATH_SPAN)
        n_in = int(np.sum(at_bump < t[-1] - PATH_SPAN))
        n_out = len(paired_delays(at_bump[at_bump < t[-1] - PATH_SPAN], at_d, PATH_SPAN))
        out[f"fe_crossings_{key}"], out[f"fe_edges_{key}"] = n_in, len(d)
        if n_in < 3:
            raise RuntimeError(f"edge run: the victim's bump crossed the front end's threshold ({theta * 1e3:.1f} mV, "
                               f"code {rx_code}) {'up' if direction > 0 else 'down'} {n_in} times in its PRBS7 bits, "
                               "fewer than 3: the run's codes do not put its level at the threshold")
        if not follows(n_in, n_out):
            why.append(f"the flop input answers {n_out} of the bump's {n_in} {'upward' if direction > 0 else 'downward'} "
                       f"crossings within {PATH_SPAN * 1e12:.0f} ps")
        out[f"fe_delay_{key}_s"] = float(np.median(d)) if len(d) else STUCK_DELAY
        out[f"fe_delay_{key}_spread_s"] = float(np.ptp(d)) if len(d) else math.nan
        lo = crossing_times(t, data["v(xrx.d)"], 0.1 * vdd if direction > 0 else 0.9 * vdd, direction, t_all0, t[-1] - UI)
        hi = crossing_times(t, data["v(xrx.d)"], 0.9 * vdd if direction > 0 else 0.1 * vdd, direction, t_all0, t[-1])
        slews = paired_delays(lo, hi, UI)
        out[f"fe_slews_{key}"], out[f"fe_slew_starts_{key}"] = len(slews), len(lo)
        if not follows(len(lo), len(slews)):
            why.append(f"{len(slews)} of the flop input's {len(lo)} {'rising' if direction > 0 else 'falling'} edges go "
                       f"from 10 % to 90 % within a UI")
        out[f"fe_edge_{key}_s"] = float(np.median(slews)) if len(slews) else math.nan
        # Offset: the flop input's edges of the front ends at rx_code -+ 2, each against the main one's nearest edge.
        tm = crossing_times(t, data["v(odm)"], vdd / 2, direction, t_all0, t[-1])
        tp = crossing_times(t, data["v(odp)"], vdd / 2, direction, t_all0, t[-1])
        shift = []
        for te in at_d[at_d > t_all0 + UI]:
            nm, np_ = tm[np.abs(tm - te) < 40e-12], tp[np.abs(tp - te) < 40e-12]
            if len(nm) == 1 and len(np_) == 1:
                shift.append(np_[0] - nm[0])
        dv = thr_data[rx_code + 2] - thr_data[rx_code - 2]
        out[f"fe_shift_{key}_pairs"] = len(shift)
        out[f"fe_shift_{key}_s_per_v"] = float(np.median(shift) / dv) if len(shift) >= 3 else math.nan
    out["front_end_stuck_why"] = why
    out["front_end_stuck"] = int(bool(why))
    # The front end's speed: its charge and fixed delay per direction, from the three front ends' edges (clean_pairs).
    fronts = (("v(xrx.d)", rx_code), ("v(odm)", rx_code - 2), ("v(odp)", rx_code + 2))
    for direction, key in ((1, "rise"), (-1, "fall")):
        pairs, runts = [], []
        for node, code in fronts:
            at_d = crossing_times(t, data[node], vdd / 2, direction, t_all0, t[-1])
            back = crossing_times(t, data[node], vdd / 2, -direction, t[0], t[-1])
            pairs += clean_pairs(t, data["v(rpe)"], thr_data[code], direction, at_d, t_all0, t_all1, out_back=back,
                                 runts=runts)
        fit = dataclasses.replace(fit_edges([(t, data["v(rpe)"], pairs)], direction), runts=len(runts))
        out[f"fe_fit_{key}"] = fit
        out[f"fe_charge_{key}_v_s"], out[f"fe_fixed_{key}_s"], out[f"fe_fit_{key}_rms_s"] = fit.charge, fit.fixed, fit.rms
    # Clock path: neighbour b's bump crossings of the clock threshold to ck rising (upward) and ckb rising (downward):
    # the constant delays, printed (the model's clock is the clock front end, clock_front_end).
    theta_c = thr_clock[clock_code]
    tb0 = t0 + (N_QUIET + 2) * UI
    why = []
    for direction, key, node in ((1, "rise", "v(ck)"), (-1, "fall", "v(ckb)")):
        at_bump = crossing_times(t, data["v(rbe)"], theta_c, direction, tb0, t[-1] - UI)
        at_ck = crossing_times(t, data[node], vdd / 2, 1, tb0, t[-1])
        d = paired_delays(at_bump, at_ck, PATH_SPAN)
        n_in = int(np.sum(at_bump < t[-1] - PATH_SPAN))
        n_out = len(paired_delays(at_bump[at_bump < t[-1] - PATH_SPAN], at_ck, PATH_SPAN))
        out[f"clk_crossings_{key}"], out[f"clk_edges_{key}"] = n_in, len(d)
        if n_in < 3:
            raise RuntimeError(f"edge run: neighbour b's clock bump crossed the clock threshold ({theta_c * 1e3:.1f} mV, "
                               f"code {clock_code}) {'up' if direction > 0 else 'down'} {n_in} times, fewer than 3: the "
                               "run's clock codes do not put its level at the threshold")
        if not follows(n_in, n_out):
            why.append(f"{node[2:-1]} answers {n_out} of the clock bump's {n_in} "
                       f"{'upward' if direction > 0 else 'downward'} crossings within {PATH_SPAN * 1e12:.0f} ps")
        out[f"clk_delay_{key}_s"] = float(np.median(d)) if len(d) else STUCK_DELAY
    out["clock_path_stuck_why"] = why
    out["clock_path_stuck"] = int(bool(why))
    return out


# ------------------------------------------------------------------------------------------------------------------
# The flop's aperture: a vernier of data edges against the clock

FLOP_PROBES = 8
FLOP_CYCLES = 14
FLOP_STEP = 0.75e-12   # the data edge walks this far a cycle against ck
FLOP_FIRST = -35e-12   # probe p starts at FLOP_FIRST + p * FLOP_CYCLES * FLOP_STEP
CK_PERIOD = 2 * UI
FLOP_TMAX = 3e-12      # largest time step (2 ps if it stops): the same deck at tt (scratch) at 1 ps and at 2 ps read
# the window 16.517 and 16.521 ps, its middle 7.655 and 7.611 ps, clock-to-q 39.12 and 39.16 ps; bench lane's
# vernier at tt (wire scale 1) rerun at 3 ps against its 2 ps run: clock-to-q 35.15 against 35.06 ps, both flips
# within 0.03 ps, each setup and hold within 0.1 ps, the aperture 5.88 against 5.97 ps, 20 against 30 CPU-s


FLOP_CK_REF = 32.2e-12  # the clock's delay from its PWL edge to ck rising at vdd/2 in a run at tt (bench model,
# transistors): the vernier is placed as it was there, moved by the measured delay's difference from it


FLOP_D_REF = 34.0e-12  # the data chain's delay from its PWL edge to d at vdd/2 at tt (the vernier deck of bench
# model at tt, transistors: median 34.0 ps over its probes' edges)


def vernier_shift(ck_delay, d_delay):
    """How far the vernier's PWL data edges move (s, 0.1 ps grid) so that d's edges sit against ck's as they did at
    tt: ck's delay beyond FLOP_CK_REF, less the data chain's delay beyond FLOP_D_REF (a slower chain at a slow corner
    or with heavier wires moves d later by itself)."""
    return round(((ck_delay - FLOP_CK_REF) - (d_delay - FLOP_D_REF)) / 1e-13) * 1e-13


FIT_STEP = 0.25e-12  # s: the grid of the front end's overdrive integral


def overdrive_integral(t, v, t_cross, theta, direction, span=UI):
    """(times after t_cross (s), the integral of direction*(v - theta) from t_cross (V*s), clipped at 0 from below
    for the integrand) on a FIT_STEP grid over span."""
    tg = np.arange(0.0, span, FIT_STEP)
    s = np.maximum(direction * (np.interp(t_cross + tg, t, v) - theta), 0.0)
    return tg, np.concatenate([[0.0], np.cumsum(0.5 * (s[1:] + s[:-1]) * FIT_STEP)])


@dataclass
class EdgeFit:
    """A front end's fit (fit_edges): the charge Q (V*s) and fixed delay D (s), the residual's rms (s), the edges
    fitted, the edges at each threshold ({V: count}), the grid's top (V*s: the least overdrive integral any edge
    reaches within a UI), where on the grid the best Q lay ('inside', 'bottom' or 'top') and, when no fit could be
    made, why (reason; charge 0, fixed and rms nan)."""
    charge: float
    fixed: float
    rms: float
    edges: int
    per_threshold: dict
    top: float
    grid: str = "inside"
    reason: str = ""
    crossings: int = 0   # the clock's: bump crossings of every receiver's threshold in its copies' windows, and
    unlike: int = 0      # those where the fitted front end answers (or not) unlike the circuit (clock_front_end)
    runts: int = 0       # output edges left out because the output had not held its level (clean_pairs' out_back)


def fit_edges(records, direction, charges=None, n_grid=400):
    """The front end as in halswing.model.front_end_edges: each output edge at the bump crossing plus the time the
    overdrive's integral takes to reach a charge Q, plus a fixed delay D. records = [(t, v, pairs)], each a bump
    waveform and its pairs [(bump crossing (s), threshold (V), output edge (s)), ...] (front ends at several
    thresholds). Q on a grid of n_grid steps up to the grid's top, refined on a grid ten times finer about the best
    (or on `charges` as given, not refined); D the mean residual. Returns an EdgeFit; one with a reason (no fit) for
    fewer than 4 edges, fewer than two thresholds, no overdrive, or a best D below zero (not this shape)."""
    curves, delays, per = [], [], {}
    for t, v, pairs in records:
        for a, th, b in pairs:
            curves.append(overdrive_integral(t, v, a, th, direction))
            delays.append(b - a)
            per[round(th, 6)] = per.get(round(th, 6), 0) + 1
    n = len(curves)
    none = lambda reason, top=math.nan: EdgeFit(0.0, math.nan, math.nan, n, per, top, "", reason)
    if n < 4:
        return none(f"{n} edges, fewer than 4")
    if len(per) < 2:
        return none("one threshold only")
    delays = np.array(delays)
    top = min(c[1][-1] for c in curves)
    if not top > 0:
        return none("an edge with no overdrive within a UI", top)

    def score(q):
        r = delays - np.array([np.interp(q, c[1], c[0]) for c in curves])  # each integral rises monotonically
        d = float(np.mean(r))
        return float(np.sqrt(np.mean((r - d) ** 2))), d

    if charges is not None:
        grid = np.asarray(charges, dtype=float)
        k = int(np.argmin([score(q)[0] for q in grid]))
        q = float(grid[k])
    else:
        step = top / n_grid
        grid = np.linspace(step, top, n_grid)
        k = int(np.argmin([score(q)[0] for q in grid]))
        fine = np.clip(np.linspace(grid[k] - step, grid[k] + step, 21), step / 10, top)
        q = float(min(fine, key=lambda x: score(x)[0]))
    rms, d = score(q)
    where = "bottom" if k == 0 else "top" if k == len(grid) - 1 else "inside"
    if d < 0:
        return EdgeFit(0.0, math.nan, math.nan, n, per, top, where, f"best fixed delay {d * 1e12:.1f} ps, below 0")
    return EdgeFit(q, d, rms, n, per, top, where)


def fit_front_end(t, v, pairs, direction, charges=None):
    """fit_edges on one bump waveform and its pairs: (Q (V*s), D (s), rms residual (s)); (0, nan, nan) when no fit
    could be made (its reason in fit_edges' EdgeFit)."""
    f = fit_edges([(t, v, pairs)], direction, charges=charges)
    return f.charge, f.fixed, f.rms


# The clock's front end: the bump's crossings of each receiver's threshold to its outputs at the flops, each edge
# as the data's front end (overdrive integral Q and a fixed delay), from the clock line's own copies (settled_levels)
CLOCK_EDGES = (("ck_rise", 1, "ck", 1),     # (name, bump crossing direction, output, output direction)
               ("ckb_rise", -1, "ckb", 1),  # ckb's rising edge: the odd bits' flops decide on it
               ("ck_fall", -1, "ck", -1))   # ck's falling edge: with ck_rise, ck's high time


def clean_pairs(t, v, theta, direction, at_out, t0, t1, out_back=None, runts=None):
    """[(bump crossing (s), theta, output edge (s)), ...]: each crossing of theta the `direction` way of the bump
    v(t) in [t0, t1] with the first output edge `at_out` (times) after it within PATH_SPAN, and only when the bump's
    crossings the same way before and after it lie a UI or more from it and the next one comes after that edge: the
    clock pattern's crossings of one direction lie two UI apart and the data's at least two, and an edge that follows
    a crossing which turned back and crossed again belongs to neither crossing alone (at tt a clock line 28 mV below
    a receiver's threshold crossed up, dipped back and crossed again, and its ck edge, set off by the first
    crossing, came 2.9 ps after the second; in the edge run at ff the victim's bump dipped below the threshold of the
    front end at rx-2 for 6 ps, and its crossing, paired with the next real edge 230 ps on, made the falling fit's
    residual 22.8 ps rms: bench model at ff, CI-form run of 72895b0). The bump may cross back before the output
    edge: the fixed delay comes after the overdrive's integral.
    out_back (the output's crossings the other way, times) drops an output edge that comes less than OUT_HELD_MIN
    after the output's last crossing the other way: that output had not held its level (a runt that turned back),
    so its edge starts part-way and comes early by an amount that no charge and fixed delay give (at ss with
    doubled wires the front end at rx-2 fell to 240 mV and rose again 25 ps after its falling crossing, its edge
    23 ps early against the fit; the clock's receiver at code 0 on the copy at tx 8, 24 and 26 ps: scratch run of
    bench lane at ss, wire_scale 2, of the tree whose rx_amp is biased from iref); each such pair goes to the list
    runts when one is given. The model's front end has no such state, so these edges are where it and the circuit
    differ (printed as the fit's runt_edges)."""
    same = crossing_times(t, v, theta, direction, t[0], t[-1])
    at_out = np.asarray(at_out)
    back = np.asarray(out_back) if out_back is not None else None
    got = []
    for a in same[(same >= t0) & (same <= t1)]:
        later = at_out[(at_out > a) & (at_out < a + PATH_SPAN)]
        others = same[same != a]
        if len(later) and not np.any(np.abs(others - a) < UI) and not np.any((others > a) & (others < later[0])):
            if back is not None and np.any((back < later[0]) & (back > later[0] - OUT_HELD_MIN)):
                if runts is not None:
                    runts.append((float(a), float(theta), float(later[0])))
                continue
            got.append((float(a), float(theta), float(later[0])))
    return got


def clock_edge_pairs(t, v, outputs, theta, vdd, t0, t1, runts=None):
    """For one clock receiver on the bump v(t) (threshold theta, its outputs {'ck': V, 'ckb': V}): {edge name:
    [(bump crossing (s), theta, output edge at vdd/2 (s)), ...]} over bump crossings in [t0, t1], paired by
    clean_pairs (each edge left out after an output runt goes to runts[edge name] when runts is given)."""
    out = {}
    for name, direction, node, out_dir in CLOCK_EDGES:
        at_out = crossing_times(t, outputs[node], vdd / 2, out_dir, t0, t[-1])
        back = crossing_times(t, outputs[node], vdd / 2, -out_dir, t[0], t[-1])
        out[name] = clean_pairs(t, v, theta, direction, at_out, t0, t1, out_back=back,
                                runts=None if runts is None else runts.setdefault(name, []))
    return out


def fit_clock_front_end(records, direction, n_grid=400):
    """fit_edges over several runs: (Q (V*s), D (s), rms residual (s), edges); (0, nan, nan, edges) when no fit
    could be made."""
    f = fit_edges(records, direction, n_grid=n_grid)
    return f.charge, f.fixed, f.rms, f.edges


def clock_front_end(waves_by_code, fronts, thr_clock, vdd, t0, skip_bits=LEVEL_SKIP):
    """The clock's front end from the clock line's copies (settled_levels' 'clock_waves': {tx code: waveforms with
    v(rpc<code>) and each receiver j's v(ck_<j>dc<code>), v(ckb_<j>dc<code>)}) with receivers at the codes `fronts`,
    from the copies' bit skip_bits on: ({edge name: EdgeFit by fit_edges over every copy and receiver}, why the
    clock's outputs do not follow the bump: [] when they do). An edge kind does not follow when no receiver whose
    threshold the bump crosses (3 times or more the edge's way) answers half of those crossings with an output edge
    of that kind within PATH_SPAN that starts from a held level (not after an output runt: clean_pairs), an rx_clock
    whose ck or ckb does not switch, or does not swing in half a UI: a circuit result, not a failed fit.
    Raises RuntimeError when a copy lacks a waveform, or when the bump crosses no receiver's threshold."""
    records = {name: [] for name, *_ in CLOCK_EDGES}
    runts = {name: [] for name, *_ in CLOCK_EDGES}
    answers = {name: [] for name, *_ in CLOCK_EDGES}  # (crossings, answered, runts) per receiver
    for code, data in waves_by_code.items():
        bump = f"v(rpc{code})"
        if bump not in data:
            raise RuntimeError(f"clock copy at code {code}: no {bump}")
        t, v = data["time"], data[bump]
        t_from, t_to = t0 + skip_bits * UI, t[-1] - UI
        for j, rx in enumerate(fronts):
            outputs = {}
            for net in ("ck", "ckb"):
                key = f"v({net}_{j}dc{code})"
                if key not in data:
                    raise RuntimeError(f"clock copy at code {code}: no {key}")
                outputs[net] = data[key]
            before = {name: len(runts[name]) for name in runts}
            pairs = clock_edge_pairs(t, v, outputs, thr_clock[rx], vdd, t_from, t_to, runts=runts)
            for name, direction, node, out_dir in CLOCK_EDGES:
                records[name].append((t, v, pairs[name]))
                cross = crossing_times(t, v, thr_clock[rx], direction, t_from, t[-1] - PATH_SPAN)
                at_out = crossing_times(t, outputs[node], vdd / 2, out_dir, t_from, t[-1])
                answers[name].append((len(cross), len(paired_delays(cross, at_out, PATH_SPAN)),
                                      len(runts[name]) - before[name]))
    why = []
    for name, got in answers.items():
        crossed = [(n, k, r) for n, k, r in got if n >= 3]
        if not crossed:
            raise RuntimeError(f"clock copy: the clock bump crosses no receiver's threshold 3 times the {name} way "
                               f"(receivers at codes {', '.join(map(str, fronts))}): the copy's codes miss the thresholds")
        # An answer counts when its output edge starts from a held level: an edge after an output runt (the output
        # turned back before it reached its level: a clock stage that can't swing in a half UI) is no answer.
        if not any(follows(n, max(0, k - r)) for n, k, r in crossed):
            why.append(f"{name}: no receiver answers half of the clock bump's crossings from a held level ("
                       + ", ".join(f"{k} of {n}, {r} after a runt" for n, k, r in crossed) + ")")
    fits = {name: dataclasses.replace(fit_edges(records[name], direction), runts=len(runts[name]))
            for name, direction, *_ in CLOCK_EDGES}
    # The fitted front end on every receiver's bump: does it answer the crossings that the circuit answers, and
    # only those (a receiver whose threshold the bump crosses by too little gives no edge: at ss the one at code 5,
    # 10.4 mV under the bump's peaks, made none)? Over the crossings with no other the same way within a UI.
    agree = {name: [0, 0] for name in fits}
    if all(f.charge > 0 and np.isfinite(f.fixed) for f in fits.values()):
        for code, data in waves_by_code.items():
            t, v = data["time"], data[f"v(rpc{code})"]
            t_from, t_to = t0 + skip_bits * UI, t[-1] - PATH_SPAN
            for j, rx in enumerate(fronts):
                by_model = clock_answers_by_model(fits, t, v, thr_clock[rx])
                for name, direction, node, out_dir in CLOCK_EDGES:
                    same = crossing_times(t, v, thr_clock[rx], direction, t[0], t[-1])
                    cross = [a for a in same[(same >= t_from) & (same <= t_to)]  # no other crossing within a UI
                             if not np.any((np.abs(same - a) < UI) & (same != a))]
                    at_out = crossing_times(t, data[f"v({node}_{j}dc{code})"], vdd / 2, out_dir, t_from, t[-1])
                    for a in cross:
                        circuit = bool(np.any((at_out > a) & (at_out < a + PATH_SPAN)))
                        fitted = bool(np.any(np.abs(by_model[name] - a) < 1e-12))
                        agree[name][0] += 1
                        agree[name][1] += circuit != fitted
    for name, fit in fits.items():
        fit.crossings, fit.unlike = agree[name]
    return fits, why


def clock_answers_by_model(fits, t, v, theta):
    """The bump crossings (s) of theta that the fitted clock front end (model.clock_front_end_edges' form, the
    charges and fixed delays of fits) answers with an edge of each kind: {edge name: array of crossing times}."""
    step = model.CLOCK_STEP_PS
    t_ps = np.arange(t[0] * 1e12, t[-1] * 1e12, step)
    s = np.interp(t_ps * 1e-12, t, v) - theta
    q = {name: (f.charge * 1e12, f.fixed * 1e12, 0.0) for name, f in fits.items()}
    ck = model.front_end_edges(model._Delays(q["ck_rise"], q["ck_fall"]), t_ps, s, step)
    ckb = model.front_end_edges(model._Delays(q["ck_rise"], q["ckb_rise"]), t_ps, s, step)
    return {"ck_rise": np.array([tc for tc, _, r in ck if r]) * 1e-12,
            "ck_fall": np.array([tc for tc, _, r in ck if not r]) * 1e-12,
            "ckb_rise": np.array([tc for tc, _, r in ckb if not r]) * 1e-12}


def clock_rx_codes(thr_clock, vmid):
    """The clock receivers' codes of the clock's copies: the highest code whose threshold lies below vmid (where
    the clock receiver's reference sweep turns, so where the logic's training leaves it: the CI-form run of b3858ca
    trained it there at all six places) and that code -+ 2, within 0..12."""
    below = np.nonzero(np.asarray(thr_clock) < vmid)[0]
    c = int(np.clip(below[-1] if len(below) else 0, 2, 10))
    return (c, c - 2, c + 2)


# The vernier's probes' d as rx_slice drives it: a kit INVx2 (the PWL's edge through a real source) into the dr
# wire and rx_databuf, whose last stage drives d's own wire, the probe's flop on ck and a second rx_saff on ckb
# (rx_slice's xsb, so that d carries both flops' inputs as in the slice). Before, d was a kit INVx1 -> INVx2 ->
# INVx8 chain into 30.028 fF (d's wire and the 28.183 fF spine replica of the rx_clkbuf that was the matched buffer);
# with that chain and the wire alone the INVx8's edges were so much sharper than the slice's that the aperture fit
# failed ("2 clean fall captures of the new bit, fewer than 3", bench lane at tt on 83c2dff).
FLOP_D_CELL = "rx_databuf"


def flop_deck(setup, n_cyc, shift=0.0, still=False):
    """The vernier deck's lines and probes: rx_saff probes clocked by an rx_clkbuf's ck (fed by a kit inverter, 32 fF
    of spine on ck and ckb), each probe's d driven as rx_slice drives it (FLOP_D_CELL: a kit INVx2 into the dr wire
    and rx_databuf, d's wire, a second rx_saff on ckb as the slice's ckb flop), its edges walking FLOP_STEP a cycle against ck and moved by `shift` (s); q loaded by a kit
    INVx1 and 1.2 fF. still=True gives every d one rising and one falling edge between ck's edges (still_edges:
    the clock's own delay with its load, and the data chain's)."""
    vdd = setup.vdd
    t_first = 4 * UI  # the first ck rising edge (nominal, at the PWL)
    lines = ["* rx_saff aperture: vernier of data edges against the clock", deck.includes(setup, False),
             "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}"]
    cbits = np.array([1 - (k % 2) for k in range(2 * n_cyc + 2)], dtype=np.uint8)  # 1 0 1 0 ...: rises at even k
    lines += [deck.driven("kck", "ckin", cbits, t_first, UI, vdd, "INVx2_ASAP7_75t_R"),
              "xcbuf ckin ck ckb vdd 0 rx_clkbuf", f"cwck ck 0 {floorplan.load('halswing_slice', 'ck')}",
              f"cwckb ckb 0 {floorplan.load('halswing_slice', 'ckb')}"]
    for p in range(FLOP_PROBES):
        times, values = [0.0], [vdd]  # the PWL carries the complement: d starts low
        level = 0
        for j in range(0 if still else n_cyc):
            te = t_first + j * CK_PERIOD + FLOP_FIRST + (p * FLOP_CYCLES + j) * FLOP_STEP + shift
            times += [te - deck.EDGE / 2, te + deck.EDGE / 2]
            values += [vdd * (1 - level), vdd * level]
            level = 1 - level
        if still:
            # One rising and one falling d edge a quarter period off ck's edges, for the data chain's own delay.
            times, values = [0.0], [vdd]
            for k, te in enumerate(still_edges(t_first)):
                times += [te - deck.EDGE / 2, te + deck.EDGE / 2]
                values += [vdd * (1 - k), vdd * k]  # the PWL carries the complement of d
        lines += [deck.pwl(times, values, f"vd{p}", f"din{p}"), f"xkd{p} din{p} vbench 0 dr{p} INVx2_ASAP7_75t_R",
                  f"cwdr{p} dr{p} 0 {floorplan.load('rx_slice', 'dr')}", f"xbuf{p} dr{p} d{p} vdd 0 {FLOP_D_CELL}",
                  f"cwd{p} d{p} 0 {floorplan.load('rx_slice', 'd')}",
                  f"xsb{p} d{p} ckb qs{p} qsb{p} vdd 0 rx_saff", f"cwqs{p} qs{p} 0 {floorplan.load('rx_slice', 'qb')}",
                  f"xsa{p} d{p} ck q{p} qb{p} vdd 0 rx_saff", f"cwq{p} q{p} 0 {floorplan.load('rx_slice', 'qa')}",
                  f"xlq{p} q{p} vbench 0 lq{p} INVx1_ASAP7_75t_R", f"xlqb{p} qb{p} vbench 0 lqb{p} INVx1_ASAP7_75t_R"]
    t_end = t_first + n_cyc * CK_PERIOD
    probes = ["v(ck)"] + [f"v(d{p})" for p in range(FLOP_PROBES)] + [f"v(q{p})" for p in range(FLOP_PROBES)]
    return lines, probes, t_first, t_end


def still_edges(t_first):
    """The PWL edge instants of the pre-run's d (rising, then falling), a quarter period after ck's nominal edges."""
    return t_first + 0.25 * CK_PERIOD, t_first + 1.25 * CK_PERIOD


def data_delay(t, d, vdd, t_first):
    """The data chain's delay (s): the mean of d's rising and falling vdd/2 crossings after their PWL edges
    (still_edges). Raises RuntimeError when d does not follow an edge within half a period."""
    got = []
    for direction, te in zip((1, -1), still_edges(t_first)):
        c = crossing_times(t, d, vdd / 2, direction, te, te + CK_PERIOD / 2)
        if not len(c):
            raise RuntimeError(f"flop: d does not {'rise' if direction > 0 else 'fall'} within half a period of its edge")
        got.append(c[0] - te)
    return float(np.mean(got))


def clock_delay(t, ck, vdd, t_first, n_cyc):
    """ck's rising crossings of vdd/2 against the nominal edges t_first + j CK_PERIOD (j >= 1): their median delay
    (s). Raises RuntimeError when ck does not rise in a cycle."""
    got = []
    for j in range(1, n_cyc):
        nominal = t_first + j * CK_PERIOD
        c = crossing_times(t, ck, vdd / 2, 1, nominal, nominal + CK_PERIOD)
        if not len(c):
            raise RuntimeError(f"flop: ck does not rise within a period after its edge {j}")
        got.append(c[0] - nominal)
    return float(np.median(got))


def flop_aperture(runner):
    """The vernier (flop_deck): first a short run with every d held, for the clock's delay to ck with its load; the
    vernier's data edges then move by that delay's difference from FLOP_CK_REF, so that they walk across ck's real
    edge when the clock buffer is slower or faster. Returns setup, hold, flip (s), counts and the clock's delay."""
    setup = runner.setup
    vdd = setup.vdd
    lines, probes, t_first, t_end = flop_deck(setup, 3, still=True)
    lines += [deck.KLU, f".tran 1p {t_end:.4e} 0 {FLOP_TMAX:.3g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata flop_clock.dat v(ck) v(d0)", ".endc", ".end"]
    # 2 ps if 3 ps stops, as the vernier below: at ff with doubled wire loads the pre-run at 3 ps stopped on
    # "Timestep too small" at 1.05 ns (node ckin) in a CI run of commit cf02738
    tran = f".tran 1p {t_end:.4e} 0 {FLOP_TMAX:.3g} uic"
    retry = [x if x != tran else f".tran 1p {t_end:.4e} 0 {deck.TMAX:.3g} uic" for x in lines]
    runner.run_many("flop_clock", [("flop_clock", lines, retry)], minutes=5)
    ckd = waves.read_wrdata(setup.folder / "flop_clock.dat", ["v(ck)", "v(d0)"])
    d_delay = data_delay(ckd["time"], ckd["v(d0)"], vdd, t_first)
    try:
        delay = clock_delay(ckd["time"], ckd["v(ck)"], vdd, t_first, 3)
    except RuntimeError as error:
        runner.say(f"# flop: {error}: the flops get no clock, so no window to capture in (flop_clock_stuck)")
        out = stuck_flop(d_delay)
        out["clock_stuck_why"] = [f"the vernier's pre-run: {error}"]
        return out
    shift = vernier_shift(delay, d_delay)
    n_cyc = FLOP_CYCLES + 2
    lines, probes, t_first, t_end = flop_deck(setup, n_cyc, shift=shift)
    lines += [deck.KLU, f".tran 1p {t_end:.4e} 0 {FLOP_TMAX:.3g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata flop.dat " + " ".join(probes), ".endc", ".end"]
    tran = f".tran 1p {t_end:.4e} 0 {FLOP_TMAX:.3g} uic"
    retry = [x if x != tran else f".tran 1p {t_end:.4e} 0 {deck.TMAX:.3g} uic" for x in lines]
    if tran not in lines:
        raise RuntimeError("flop: the deck has no .tran line to retry")
    runner.run_many("flop", [("flop", lines, retry)], minutes=10)  # 2 ps if 3 ps stops
    data = waves.read_wrdata(setup.folder / "flop.dat", probes)
    out = measure_aperture(data, vdd, t_first + 1.5 * CK_PERIOD + shift)
    out["ck_delay_s"], out["vernier_shift_s"], out["d_delay_s"] = delay, shift, d_delay
    out["clock_stuck"], out["clock_stuck_why"] = 0, []
    return out


def stuck_flop(d_delay):
    """The flop's figures when its clock never rises in the pre-run (an rx_clkbuf that can't pull ck up): no instant
    captures cleanly, so the aperture is the whole UI (setup and hold half a UI each way, in both directions) and
    the statistical eye loses all of it; the delays are STUCK_DELAY, as for a stuck path (edges_and_paths)."""
    half = UI / 2
    out = {"tcq_s": STUCK_DELAY, "tcq_rise_s": STUCK_DELAY, "tcq_fall_s": STUCK_DELAY, "probe_cycles": 0, "flip_s": 0.0, "window_s": UI, "setup_s": half, "hold_s": half,
           "ck_delay_s": STUCK_DELAY, "vernier_shift_s": 0.0, "d_delay_s": d_delay, "clock_stuck": 1}
    for key in ("rise", "fall"):
        out[f"flip_{key}_s"], out[f"setup_{key}_s"], out[f"hold_{key}_s"], out[f"inversions_{key}"] = 0.0, half, half, 0
    return out


def measure_aperture(data, vdd, t_from):
    """Setup, hold and flip from the vernier's waveforms: for each ck rise after t_from and each probe, the data
    edge nearest it (offset = data crossing - ck crossing, at vdd/2), whether q took the new bit, and q's delay.
    Per data edge direction: the flip halfway between the latest offset that took the new bit and the earliest that
    took the old one, setup and hold from the latest clean new capture to the flip and from the flip to the earliest
    clean old capture (clean: clock-to-q within 10 % of its value far ahead of the clock for the way q moved, rising
    or falling: tcq_rise_s, tcq_fall_s; tcq_s is their pooled median). The flop's window spans
    both directions' (rising and falling data flip at different offsets), flip_s is its middle, and setup_s and
    hold_s reach from its ends to that middle."""
    t = data["time"]
    cks = crossing_times(t, data["v(ck)"], vdd / 2, 1, t_from, t[-1] - CK_PERIOD / 2)
    rows = []  # (offset, new?, clean?, tcq, direction)
    for p in range(FLOP_PROBES):
        d, q = data[f"v(d{p})"], data[f"v(q{p})"]
        edges_up = crossing_times(t, d, vdd / 2, 1, t[0], t[-1])
        edges_dn = crossing_times(t, d, vdd / 2, -1, t[0], t[-1])
        for tc in cks:
            cand = [(e, 1) for e in edges_up if abs(e - tc) < 60e-12] + [(e, -1) for e in edges_dn if abs(e - tc) < 60e-12]
            if len(cand) != 1:
                continue
            te, direction = cand[0]
            new = 1 if direction > 0 else 0
            q_after = float(np.interp(tc + 0.8 * CK_PERIOD, t, q)) > vdd / 2
            window = (t > tc) & (t < tc + 0.8 * CK_PERIOD)
            q_before = float(np.interp(tc, t, q)) > vdd / 2
            moved = crossing_times(t, q, vdd / 2, 1 if not q_before else -1, tc, tc + 0.8 * CK_PERIOD)
            tcq = float(moved[0] - tc) if len(moved) else math.nan
            excursion = np.max(np.abs(q[window] - (vdd if q_before else 0.0))) if np.any(window) else 0.0
            rows.append((te - tc, int(q_after) == new, excursion, tcq, direction, -1 if q_before else 1))
    if len(rows) < FLOP_PROBES * (FLOP_CYCLES - 4):
        raise RuntimeError(f"flop: only {len(rows)} probe cycles found a data edge near the clock")
    rows = np.array(rows, dtype=float)
    captured_new = rows[:, 1] > 0.5
    far = captured_new & (rows[:, 0] < -20e-12)
    clean_tcq = np.nanmedian(rows[far, 3]) if np.any(far) else math.nan
    if not np.isfinite(clean_tcq):
        raise RuntimeError("flop: no clean capture far ahead of the clock")
    # The clean clock-to-q of each way q moves (rx_saff's q falls about 23 % slower than it rises: 38.5 against
    # 31.4 ps at tt), from the captures far ahead of the clock in which q moved that way; a capture is clean against
    # its own way's. (One median over both ways judged every capture in which q fell against q's rise, or the
    # reverse, as whichever way had more captures ahead of -20 ps happened to give.)
    clean_by_move = {}
    for move in (1, -1):
        sel = far & (rows[:, 5] == move) & np.isfinite(rows[:, 3])
        if not np.any(sel):
            raise RuntimeError(f"flop: no capture far ahead of the clock in which q {'rose' if move > 0 else 'fell'}")
        clean_by_move[move] = float(np.median(rows[sel, 3]))
    out = {"tcq_s": float(clean_tcq), "probe_cycles": len(rows), "tcq_rise_s": clean_by_move[1],
           "tcq_fall_s": clean_by_move[-1]}
    spans = []
    for direction, key in ((1, "rise"), (-1, "fall")):
        sel = rows[:, 4] == direction
        off, new, exc, tcq, move = rows[sel, 0], captured_new[sel], rows[sel, 2], rows[sel, 3], rows[sel, 5]
        if not np.any(new) or not np.any(~new):
            raise RuntimeError(f"flop: the {key} probes never flipped from the new bit to the old one")
        last_new, first_old = off[new].max(), off[~new].min()
        flip = 0.5 * (last_new + first_old)
        # Clean: q moved within 10 % of the clean clock-to-q of the way it moved, or (it kept its value) never left
        # its rail by 10 %.
        ref = np.where(move > 0, clean_by_move[1], clean_by_move[-1])
        clean = np.where(np.isfinite(tcq), tcq <= 1.1 * ref, exc < 0.1 * vdd)
        clean_new = off[new & clean]
        clean_old = off[~new & clean]
        # (With no clean capture on a side, that side's edge of the window is the last capture of its kind: the
        # flop_aperture check refuses it, clean_new_* and clean_old_* count them.)
        a = clean_new.max() if len(clean_new) else last_new
        b = clean_old.min() if len(clean_old) else first_old
        out[f"flip_{key}_s"], out[f"setup_{key}_s"], out[f"hold_{key}_s"] = flip, flip - a, b - flip
        out[f"inversions_{key}"] = int(np.sum(new & (off > first_old)) + np.sum(~new & (off < last_new)))
        out[f"clean_new_{key}"], out[f"clean_old_{key}"] = len(clean_new), len(clean_old)
        out[f"offsets_{key}_s"] = (float(off.min()), float(off.max()))
        spans.append((min(a, flip), max(b, flip)))
    # The aperture of the flop for either data edge: from the earlier direction's last clean new capture to the
    # later one's first clean old capture; the flop decides at its middle.
    lo, hi = min(s[0] for s in spans), max(s[1] for s in spans)
    out["flip_s"] = 0.5 * (lo + hi)
    out["window_s"], out["setup_s"], out["hold_s"] = hi - lo, out["flip_s"] - lo, hi - out["flip_s"]
    return out


# ------------------------------------------------------------------------------------------------------------------
# Noise


def rx_noise(runner, rx_code, theta, f_lo=1e6, f_hi=100e9):
    """.noise of rx_amp at rx_code (rx_restore load, 0.6 fF of wire) with its input held at its threshold theta
    through 50 ohm and the bump's 150 fF plus 2 fF of wire, under the sparse solver (KLU breaks .noise). The
    input-referred noise is the output noise integrated over f_lo..f_hi (flicker included from 1 MHz: slower wander
    is left to the trim) over the low-frequency gain: (V rms, gain)."""
    setup = runner.setup
    lines = ["* rx_amp noise at its threshold", ".option sparse", deck.includes(setup, False),
             "vvdd vdd 0 {vdd}", "vchi chi 0 {vdd}", deck.vref_source(tx_supply="vdd"),
             f"vin vs 0 dc {theta:.6f} ac 1", "rin vs in {50*res_scale}",
             "cbump in 0 {150f*line_cap_scale}", f"cwin in 0 {floorplan.load('rx_slice', 'rxpad')}",
             f"xamp in ao {deck.code_nets(rx_code)} ib vref vdd 0 rx_amp", f"iib vdd ib {IREF_HALF:.4g}",
             "xres ao ro vdd 0 rx_restore", f"cwao ao 0 {floorplan.load('rx_slice', 'ao')}",
             f"cwro ro 0 {floorplan.load('rx_slice', 'dr')}",
             ".control", "op", "print v(in) v(ao)", "ac lin 1 1e6 1e6", "let gain_lf = mag(v(ao))", "print gain_lf",
             f"noise v(ao) vin dec 20 {f_lo:.3g} {f_hi:.3g}", "setplot noise2", "print onoise_total",
             ".endc", ".end"]
    text = runner.run("noise", lines, minutes=5).log
    gain = printed(text, "gain_lf")
    onoise = printed(text, "onoise_total")
    v_out = printed(text, "v(ao)")
    if gain < 2:
        raise RuntimeError(f"noise: rx_amp's gain at its threshold is {gain:.3g} (output at {v_out:.3f} V): not biased")
    # ngspice's onoise_total is the output noise integrated over the sweep, in V rms (its parts add in quadrature:
    # a scratch run at tt read 2.61 mV over 1 MHz..1 GHz, 4.33 mV over 1..100 GHz and 5.05 mV over both).
    return onoise / gain, gain


# ------------------------------------------------------------------------------------------------------------------
# Supply sensitivities: how a supply's move reaches the decision (the model's budget, model.Budget)

SUPPLY_STEP = 0.02   # V: every sensitivity is a central difference over the supply at vdd - and + this (about 3 % of
                     # vdd, inside the specification's +-5 %; a scratch op at tt read rx_amp's threshold at code 6
                     # 341.3, 351.6 and 362.2 mV at 0.68, 0.70 and 0.72 V: a straight line to 0.3 mV)
SUPPLY_CODE = 6      # rx_amp's trim code for the threshold's sensitivity (the middle of the range; trained codes 5-7)
SUPPLY_SIDES = (("m", -1), ("z", 0), ("p", 1))  # the copies' tags and their supplies, vdd + sign x SUPPLY_STEP
SUPPLY_AC = (1e6, 1e10, 10)  # the AC sweep of the threshold's move: from, to (Hz), points a decade
SUPPLY_SWING = 0.06  # V: the paths' input swings this far either side of each copy's own threshold (the data
                     # line's eye at the bump is about +-60 mV about its threshold after training)
SUPPLY_EDGE = 40e-12  # s: the input's PWL ramp, before 50 ohm into the bump's 150 fF (the bump's 10-90 % edge under
                      # PRBS7 is 40 to 60 ps in the edge run)
SUPPLY_HALF = 4      # UI: the data path's input holds each level this long (isolated edges); the clock's toggles
                     # every UI (the clock pattern)
SUPPLY_EDGES = 4     # input edges of each kind after the first (left out: the start); 5 measured a kind
SUPPLY_TMAX = 2e-12  # largest time step of the paths' transient


def on_supply(lines, node):
    """Deck lines with every node token `vdd` and `chi` (the code rail) moved to `node`: a copy on a supply of its
    own. Only whole tokens move ({vdd} in a parameter expression stays)."""
    out = []
    for line in lines:
        out.append("\n".join(" ".join(node if tok in ("vdd", "chi") else tok for tok in ln.split(" "))
                             for ln in line.split("\n")))
    return out


def supply_slope(values, step=SUPPLY_STEP):
    """The central difference of a figure taken at vdd - step, vdd, vdd + step ({'m', 'z', 'p'} or a sequence of
    three): d figure / d vdd. Raises ValueError when one is missing or not finite, or step is not positive."""
    if isinstance(values, dict):
        missing = [k for k, _ in SUPPLY_SIDES if k not in values]
        if missing:
            raise ValueError(f"supply_slope: no figure at the supply {missing}")
        values = [values[k] for k, _ in SUPPLY_SIDES]
    values = [float(v) for v in values]
    if len(values) != 3 or not all(math.isfinite(v) for v in values):
        raise ValueError(f"supply_slope: need three finite figures, got {values}")
    if not step > 0:
        raise ValueError(f"supply_slope: step {step} is not positive")
    return (values[2] - values[0]) / (2 * step)


def supply_dc_ac(runner, theta):
    """One deck: the operating points of rx_amp at SUPPLY_CODE (data copy with its rx_restore load, and the clock
    replica with its own) and of tx_rstring, each at vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP on its own supply
    (the code rail and the bias current on it too), every copy deciding against one forwarded reference (bench_vref)
    that the transmit supply vtx holds at {vdd}; two more data copies on {vdd} with the reference's transmit supply at
    vdd -+ SUPPLY_STEP (the threshold's move through the reference); then an AC sweep of two more data copies with
    their input held at the threshold `theta` (the thresholds run's at SUPPLY_CODE) through 50 ohm and the bump's
    150 fF, as the noise run holds it: one with 1 V of AC on its supply, one with 1 V of AC on its input. The
    threshold's move a volt of supply at f is the first output over the second (the output's move from the supply,
    referred to the input through the amplifier's own gain at f). In the same sweep, the reference's own path as the
    lane has it (ref_path_lines: the group's string and its taps' spine on a transmit supply with 1 V of AC, the
    string's vmid to the reference's bump, trace, bump and rx_vref): its low pass's time constant.
    Returns {'theta_data', 'theta_clock', 'vmid': {'m', 'z', 'p': V}, 'theta_ref', 'vref': {'m', 'p': V}, 'f_hz',
    'ac_v_per_v': arrays, 'gain_lf', 'ref_ac': the reference's |v(vref)| a volt of transmit supply, 'ref_tau_s'}."""
    setup = runner.setup
    lines = ["* supply: rx_amp's threshold and tx_rstring's vmid against their supply (op), and the threshold's move "
             "against the supply's frequency (ac)", deck.includes(setup, False), "vvtx vtx 0 {vdd}",
             deck.vref_source("vref", "vtx")]
    for k, sign in SUPPLY_SIDES:
        lines.append(f"vs{k} vr{k} 0 {{vdd+({sign * SUPPLY_STEP:.4g})}}")
        lines += on_supply([
            f"xamp{k} d{k} d{k} {deck.code_nets(SUPPLY_CODE)} ib{k} vref vdd 0 rx_amp", f"iref{k} vdd ib{k} {IREF_HALF:.4g}",
            f"xres{k} d{k} dr{k} vdd 0 rx_restore", f"cwd{k} d{k} 0 {floorplan.load('rx_slice', 'ao')}",
            f"xcamp{k} c{k} c{k} {deck.code_nets(SUPPLY_CODE)} cib{k} vref vdd 0 rx_amp",
            f"icref{k} vdd cib{k} {IREF_HALF:.4g}", f"xcres{k} c{k} cr{k} vdd 0 rx_restore",
            f"cwc{k} c{k} 0 {floorplan.load('rx_clock', 'cao')}", f"xstr{k} vh{k} vm{k} vl{k} vdd 0 tx_rstring"], f"vr{k}")
    # The threshold's move through the reference: the receiver on {vdd}, the reference's transmit supply moved.
    lines.append("vrx vrx 0 {vdd}")
    for k, sign in SUPPLY_SIDES:
        if sign == 0:
            continue
        lines += [f"vt{k} vt{k} 0 {{vdd+({sign * SUPPLY_STEP:.4g})}}", deck.vref_source(f"vref{k}", f"vt{k}", f"xvref{k}")]
        lines += on_supply([
            f"xtamp{k} t{k} t{k} {deck.code_nets(SUPPLY_CODE)} tib{k} vref{k} vdd 0 rx_amp",
            f"itref{k} vdd tib{k} {IREF_HALF:.4g}", f"xtres{k} t{k} tr{k} vdd 0 rx_restore",
            f"cwt{k} t{k} 0 {floorplan.load('rx_slice', 'ao')}"], "vrx")
    for k, sup_ac, in_ac in (("a", 1, 0), ("b", 0, 1)):
        lines.append(f"vs{k} vr{k} 0 dc {{vdd}} ac {sup_ac}")
        lines += on_supply([
            f"vin{k} vs_{k} 0 dc {theta:.6f} ac {in_ac}", f"rin{k} vs_{k} in{k} {{50*res_scale}}",
            f"cb{k} in{k} 0 {{150f*line_cap_scale}}", f"cwi{k} in{k} 0 {floorplan.load('rx_slice', 'rxpad')}",
            f"xamp{k} in{k} ao{k} {deck.code_nets(SUPPLY_CODE)} ib{k} vref vdd 0 rx_amp", f"iref{k} vdd ib{k} {IREF_HALF:.4g}",
            f"xres{k} ao{k} ro{k} vdd 0 rx_restore", f"cwao{k} ao{k} 0 {floorplan.load('rx_slice', 'ao')}",
            f"cwro{k} ro{k} 0 {floorplan.load('rx_slice', 'dr')}"], f"vr{k}")
    lines += ref_path_lines()
    names = ([f"v({n}{k})" for k, _ in SUPPLY_SIDES for n in ("d", "c", "vm")] + ["v(tm)", "v(tp)", "v(vrefm)", "v(vrefp)"]
             + ["v(aoa)", "v(aob)", "v(rpvref)"])
    f_lo, f_hi, per_dec = SUPPLY_AC
    lines += [".control", "op"] + [f"print {n}" for n in names]
    lines += [f"ac dec {per_dec} {f_lo:.3g} {f_hi:.3g}", "let s_sup = mag(v(aoa))", "let s_in = mag(v(aob))",
              "let s_ref = mag(v(rpvref))", "set wr_singlescale", "set wr_vecnames",
              "wrdata supply_ac.dat s_sup s_in s_ref", ".endc", ".end"]
    text = runner.run("supply_dc_ac", lines, minutes=5).log
    out = {"theta_data": {}, "theta_clock": {}, "vmid": {}, "theta_ref": {}, "vref": {}}
    for k, sign in SUPPLY_SIDES:
        out["theta_data"][k] = printed(text, f"v(d{k})")
        out["theta_clock"][k] = printed(text, f"v(c{k})")
        out["vmid"][k] = printed(text, f"v(vm{k})")
        if sign:
            out["theta_ref"][k] = printed(text, f"v(t{k})")
            out["vref"][k] = printed(text, f"v(vref{k})")
    f, s_sup, s_in, s_ref = read_ac_table(setup.folder / "supply_ac.dat", ("s_sup", "s_in", "s_ref"))
    out.update(supply_ac_ratio(f, s_sup, s_in))
    out["ref_ac"] = s_ref
    out["ref_tau_s"] = first_order_tau(f, s_ref)
    return out


REF_PATH_SUPPLY_AC = "vtxa"  # the reference path's own transmit supply in supply_dc_ac's deck (1 V of AC on it)


def ref_path_lines():
    """The forwarded reference's path as halswing_slice and the lane draw it, for supply_dc_ac's AC sweep: the group's
    string and its taps' spine (tx_taps, every column's taps on the spine with its wires) on a transmit supply of its
    own carrying 1 V of AC, the string's vmid at its column (m4) through its 48 um M5 pad wire to the reference's bump,
    hs_refline, the far bump and rx_vref; its output rpvref loaded by the gates of nine receivers' bias copies, which
    draw no current (left out: gates only, the node's wire is in rx_vref)."""
    taps = " ".join(f"rp{t}{k}" for k in range(9) for t in "hml")
    return [f'.include "{deck.ROOT / "spice" / "tx_taps.sp"}"', f"v{REF_PATH_SUPPLY_AC} {REF_PATH_SUPPLY_AC} 0 dc {{vdd}} ac 1",
            f"xrptaps {taps} {REF_PATH_SUPPLY_AC} 0 tx_taps", "rrpw rpm4 rptx {926.4*wire_scale}",
            f"crpw rptx 0 {floorplan.load('halswing_slice', 'txrpad')}", "xrpbt rptx 0 hs_bump",
            "xrpl rptx rprx 0 hs_refline", "xrpbr rprx 0 hs_bump", "xrpv rprx rpvref 0 rx_vref"]


def first_order_tau(f, mag):
    """The time constant (s) of a low pass from its magnitude against frequency: 1 / (2 pi f3), f3 where the magnitude
    first falls to 1/sqrt(2) of its value at the lowest frequency (interpolated in log f). Raises ValueError when the
    curve does not start flat enough (its second point more than 5 % off its first), never falls that far, or is not
    finite and positive."""
    f, mag = np.asarray(f, float), np.asarray(mag, float)
    if len(f) < 3 or f.shape != mag.shape or not (np.all(np.isfinite(mag)) and np.all(mag > 0) and np.all(f > 0)):
        raise ValueError("first_order_tau: need three or more finite, positive points")
    if abs(mag[1] / mag[0] - 1) > 0.05:
        raise ValueError(f"first_order_tau: the curve is not flat at {f[0]:.3g} Hz")
    target = mag[0] / math.sqrt(2)
    below = np.nonzero(mag <= target)[0]
    if len(below) == 0:
        raise ValueError(f"first_order_tau: the magnitude never falls to 1/sqrt(2) by {f[-1]:.3g} Hz")
    j = below[0]
    x0, x1 = math.log(f[j - 1]), math.log(f[j])
    f3 = math.exp(x0 + (x1 - x0) * (mag[j - 1] - target) / (mag[j - 1] - mag[j]))
    return 1.0 / (2 * math.pi * f3)


def read_ac_table(path, names):
    """The frequency column and the columns `names` of an AC wrdata table (real vectors: one column each, after
    the frequency). Raises ValueError on a missing file or column, or fields that are not finite numbers."""
    from pathlib import Path
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no AC table {path}")
    rows = [ln.split() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two rows")
    header = [h.lower() for h in rows[0]]
    if header[0] != "frequency":
        raise ValueError(f"{path}: the header does not start with 'frequency'")
    try:
        table = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a field is not a number") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: rows do not match the header, or a field is not finite")
    cols = []
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        cols.append(table[:, header.index(name.lower())])
    return (table[:, 0],) + tuple(cols)


def supply_ac_ratio(f, s_sup, s_in):
    """The threshold's move a volt of supply against frequency: the output's response to the supply over its
    response to the input (both magnitudes, V/V): {'f_hz', 'ac_v_per_v', 'gain_lf' (the input's at the lowest
    frequency)}. Raises ValueError when the amplifier has no gain (under 2 at the lowest frequency: not biased), the
    arrays differ in length or a figure is not finite."""
    f, s_sup, s_in = (np.asarray(x, dtype=float) for x in (f, s_sup, s_in))
    if not (f.shape == s_sup.shape == s_in.shape) or len(f) < 2:
        raise ValueError("supply_ac_ratio: the columns differ in length or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_sup)) and np.all(np.isfinite(s_in))):
        raise ValueError("supply_ac_ratio: a figure is not finite")
    if not np.all(np.diff(f) > 0):
        raise ValueError("supply_ac_ratio: the frequencies do not rise")
    if not s_in[0] >= 2:
        raise ValueError(f"supply_ac_ratio: the amplifier's gain is {s_in[0]:.3g} at {f[0]:.3g} Hz: not biased")
    return {"f_hz": f, "ac_v_per_v": s_sup / s_in, "gain_lf": float(s_in[0])}


def supply_input_pwl(name, node, theta, clock):
    """The paths' input: a PWL source about `theta` (+- SUPPLY_SWING) with SUPPLY_EDGE ramps, the clock pattern
    (a change every UI) or isolated edges (every SUPPLY_HALF UI), low first; its breakpoints as deck lines and the
    ramps' middles (s)."""
    half = UI if clock else SUPPLY_HALF * UI
    n_changes = 2 * (SUPPLY_EDGES + 2)
    lo, hi = theta - SUPPLY_SWING, theta + SUPPLY_SWING
    times, values, mids = [0.0], [lo], []
    level = lo
    for j in range(n_changes):
        t = 2 * UI + j * half
        nxt = hi if level == lo else lo
        times += [t - SUPPLY_EDGE / 2, t + SUPPLY_EDGE / 2]
        values += [level, nxt]
        mids.append(t)
        level = nxt
    return deck.pwl(times, values, name, node), mids


# The clock copies' shunt from every node to ground (known traps, ngspice), each of these in turn while the deck's
# operating point fails: the copies' operating point (rx_div2's latches) failed in gmin and source stepping at tt
# without one. 1 Tohm served until the reference's nodes were in the deck; since then one shunt that converges at
# one corner fails at another (scratch reruns of bench model's deck: at tt with a cut of rx_amp that took vref,
# 1 Tohm and 10 Gohm failed and 1 Gohm and 100 Mohm ran, /work/runs/main/model_tt2; at ff with the leaf as it is,
# 1 Gohm and 100 Mohm failed and 10 Gohm to 1 Tohm ran, /work/runs/main/fb/model). The least of them, 100 Mohm, is
# 1e3 times any node's own resistance in these paths, so the delays do not move.
SUPPLY_CLOCK_SHUNTS = (1e9, 1e12, 1e10, 1e8)


def supply_paths_deck(setup, thetas, clock, rshunt=SUPPLY_CLOCK_SHUNTS[0]):
    """The deck of the data path (clock=False: rx_slice, its flops' clocks held low, d as in the slice) or of the
    clock path (rx_clock with the group's clock load, clock_front_lines) at vdd - SUPPLY_STEP, vdd, vdd +
    SUPPLY_STEP, each copy on its own supply with its code rail and bias on it, its input a PWL about its own
    threshold (thetas {'m', 'z', 'p'}: the operating points' at that supply) through 50 ohm into the bump's
    150 fF. Returns (lines, probes, input ramps' middles)."""
    name = "supply_clock" if clock else "supply_data"
    lines = [f"* {name}: the {'clock' if clock else 'data'} path's delays against its supply", deck.includes(setup, True),
             "vvtx vtx 0 {vdd}", deck.vref_source("vref", "vtx")]  # the reference stays with the transmitter
    if clock:
        lines += clock_pins_subckt()
    probes, mids = [], None
    for k, sign in SUPPLY_SIDES:
        lines.append(f"vs{k} vr{k} 0 {{vdd+({sign * SUPPLY_STEP:.4g})}}")
        src, mids = supply_input_pwl(f"vin{k}", f"s{k}", thetas[k], clock)
        lines += [src, f"rin{k} s{k} in{k} {{50*res_scale}}", f"cb{k} in{k} 0 {{150f*line_cap_scale}}"]
        if clock:
            lines += on_supply(clock_front_lines(f"p{k}", f"in{k}", (SUPPLY_CODE,)), f"vr{k}")
            probes += [f"v(in{k})", f"v(ck_0p{k})", f"v(ckb_0p{k})"]
        else:
            lines += on_supply([f"xsl{k} in{k} {deck.code_nets(SUPPLY_CODE)} ib{k} vref 0 0 0 0 0 0 q0{k} q1{k} q2{k} q3{k} "
                                f"vdd 0 rx_slice", f"iref{k} vdd ib{k} {IREF_HALF:.4g}"], f"vr{k}")
            probes += [f"v(in{k})", f"v(xsl{k}.d)"]
    t_end = mids[-1] + 2 * UI
    if clock:  # SUPPLY_CLOCK_SHUNTS
        lines.append(f".option rshunt={rshunt:g}")
    lines += [f".tran 1p {t_end:.4e} 0 {SUPPLY_TMAX:.3g}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.dat {' '.join(probes)}", ".endc", ".end"]
    return lines, probes, mids


def run_clock_shunts(runner, thetas, first_error):
    """The clock path's supply deck again at each shunt of SUPPLY_CLOCK_SHUNTS after the first, in turn, until one
    runs; raises RuntimeError with every try's reason when none does."""
    reasons = [f"rshunt {SUPPLY_CLOCK_SHUNTS[0]:g}: {first_error}"]
    for rshunt in SUPPLY_CLOCK_SHUNTS[1:]:
        try:
            return runner.run("supply_clock", supply_paths_deck(runner.setup, thetas, True, rshunt)[0], minutes=20)
        except RuntimeError as error:
            reasons.append(f"rshunt {rshunt:g}: {error}")
    raise RuntimeError("the clock path's supply deck found no operating point at any shunt: " + "; ".join(reasons))


def path_delay(t, v_in, v_out, theta, out_mid, direction, out_direction, t_first):
    """The mean delay (s) from the input's crossings of theta in `direction` after t_first to the output's first
    crossing of out_mid in `out_direction` within PATH_SPAN after each, and how many were paired. Raises
    ValueError when fewer than half of the input's crossings find an output edge (the path does not follow)."""
    t_in = crossing_times(t, v_in, theta, direction, t_first, t[-1])
    t_out = crossing_times(t, v_out, out_mid, out_direction, t_first, t[-1])
    if len(t_in) == 0:
        raise ValueError("path_delay: the input never crosses its threshold")
    d = paired_delays(t_in, t_out, PATH_SPAN)
    if len(d) < max(1, len(t_in) / 2):
        raise ValueError(f"path_delay: {len(d)} output edges for {len(t_in)} input crossings")
    return float(np.mean(d)), len(d)


SUPPLY_PATH_EDGES = {  # name: (deck, output probe, input crossing direction, output direction)
    "data_rise": ("data", "d", 1, 1), "data_fall": ("data", "d", -1, -1),
    "ck_rise": ("clock", "ck", 1, 1), "ckb_rise": ("clock", "ckb", -1, 1)}


def supply_paths(runner, dc):
    """The data and clock paths' delays at the three supplies (two decks side by side) and their sensitivities:
    {'delay_<edge>_s': {'m', 'z', 'p'}, 'edges_<edge>': count, '<edge>_s_per_v': d delay / d vdd} for the edges of
    SUPPLY_PATH_EDGES; each delay from the input's crossing of its copy's own threshold, so that the threshold's
    own move (a voltage, dc's) is not counted again here."""
    setup = runner.setup
    decks, built = [], {}
    for kind, thetas in (("data", dc["theta_data"]), ("clock", dc["theta_clock"])):
        lines, probes, mids = supply_paths_deck(setup, thetas, kind == "clock")
        built[kind] = (probes, mids, thetas)
        decks.append((f"supply_{kind}", lines, None))
    try:
        runner.run_many("supply_paths", decks, minutes=20)
    except RuntimeError as error:
        if "supply_clock" not in str(error):
            raise
        run_clock_shunts(runner, dc["theta_clock"], error)
    out = {}
    for kind, (probes, mids, thetas) in built.items():
        data = waves.read_wrdata(setup.folder / f"supply_{kind}.dat", probes)
        t_first = mids[2] - UI / 2  # the first two edges (one of each kind) left out
        for edge, (deck_kind, probe, direction, out_dir) in SUPPLY_PATH_EDGES.items():
            if deck_kind != kind:
                continue
            delays, counts = {}, []
            for k, sign in SUPPLY_SIDES:
                node = f"v(xsl{k}.d)" if probe == "d" else f"v({probe}_0p{k})"
                vdd_k = setup.vdd + sign * SUPPLY_STEP
                try:
                    delays[k], n = path_delay(data["time"], data[f"v(in{k})"], data[node], thetas[k], vdd_k / 2,
                                              direction, out_dir, t_first)
                except ValueError:  # the path does not follow its input (a circuit result: supply_check fails it)
                    delays[k], n = math.nan, 0
                counts.append(n)
            out[f"delay_{edge}_s"] = delays
            out[f"edges_{edge}"] = min(counts)
            out[f"{edge}_s_per_v"] = supply_slope(delays) if min(counts) else math.nan
    return out


def supply_level_copies(runner, code, start, tau, rx_code, states):
    """The data line's settled level at `code` with the transmitter chiplet's supply (every line's tx_driver, its
    string, its code rail and the kit inverter that feeds it) at vdd -+ SUPPLY_STEP, the receivers at vdd: two
    single copies (neighbours at the same code, PRBS7) started at the level `start` moved by half the step, each
    settled as a single copy is (its fit plus the time constant tau times its drift). Returns {'level_v': {'m',
    'p'}, 'settle_v': {'m', 'p'}, 'rms_v': {'m', 'p'}, 's_v_per_v': d level / d vdd}."""
    n_data = LEVEL_SKIP + LEVEL_FIT + 1
    nb = n_data + 4
    prbs = level_prbs(nb)
    nbr = {"a": measure.prbs7(nb, state=0x11), "b": measure.prbs7(nb, state=0x5A)}
    copies = []
    for k, sign in SUPPLY_SIDES:
        if sign == 0:
            continue
        s = start + 0.5 * sign * SUPPLY_STEP
        copies.append(LineCopy(f"v{k}", code, prbs, s, nbr, code, s, rx_code, tx_supply_dv=sign * SUPPLY_STEP))
    fits, _ = run_copies(runner, "supply_levels", copies, n_data, skip=LEVEL_SKIP, states=states, tmax=LEVEL_TMAX)
    out = {"level_v": {}, "settle_v": {}, "rms_v": {}}
    for k in ("m", "p"):
        level, drift, _t, rms, _s = fits[f"v{k}"]
        out["level_v"][k], out["settle_v"][k], out["rms_v"][k] = level + tau * drift, tau * drift, rms
    out["s_v_per_v"] = (out["level_v"]["p"] - out["level_v"]["m"]) / (2 * SUPPLY_STEP)
    return out


def ref_follow(theta, vref):
    """The threshold's move a volt of its forwarded reference, from two copies whose reference sits at vref {'m', 'p'}
    with thresholds theta {'m', 'p'}: (theta_p - theta_m) / (vref_p - vref_m). Raises ValueError when a figure is
    missing or not finite, or the two references are not apart."""
    try:
        t_m, t_p, v_m, v_p = (float(d[k]) for d, k in ((theta, "m"), (theta, "p"), (vref, "m"), (vref, "p")))
    except KeyError as e:
        raise ValueError(f"ref_follow: no figure at {e}") from None
    if not all(math.isfinite(v) for v in (t_m, t_p, v_m, v_p)):
        raise ValueError("ref_follow: a figure is not finite")
    if not abs(v_p - v_m) > 1e-4:
        raise ValueError(f"ref_follow: the references {v_m:.5f} and {v_p:.5f} V are not apart")
    return (t_p - t_m) / (v_p - v_m)


def supply_sensitivities(runner, theta, code, start, tau, rx_code, states):
    """Every supply sensitivity the model's budget takes (model.Budget): supply_dc_ac, supply_paths and
    supply_level_copies, one after the other (each group's decks side by side). Returns the Params' supply_sens
    dict (model.SUPPLY_SENS_KEYS; mV/mV, ps/mV, Hz) and the figures behind it."""
    dc = supply_dc_ac(runner, theta)
    paths = supply_paths(runner, dc)
    level = supply_level_copies(runner, code, start, tau, rx_code, states)
    sens = {"rx_threshold_mv_per_mv": supply_slope(dc["theta_data"]),
            "rx_clock_threshold_mv_per_mv": supply_slope(dc["theta_clock"]),
            "tx_vmid_mv_per_mv": supply_slope(dc["vmid"]),
            "tx_level_mv_per_mv": level["s_v_per_v"],
            "rx_threshold_ac_hz": [float(x) for x in dc["f_hz"]],
            "rx_threshold_ac_mv_per_mv": [float(x) for x in dc["ac_v_per_v"]],
            "rx_ref_follow": ref_follow(dc["theta_ref"], dc["vref"]),
            "ref_tau_ns": dc["ref_tau_s"] * 1e9}
    for edge in SUPPLY_PATH_EDGES:
        sens[f"{edge}_ps_per_mv"] = paths[f"{edge}_s_per_v"] * 1e12 * 1e-3
        sens[f"{edge}_delay_ps"] = paths[f"delay_{edge}_s"]["z"] * 1e12
    return sens, {"dc": dc, "paths": paths, "level": level}


SUPPLY_THRESHOLD_RANGE = (-0.5, 1.0)  # mV/mV: rx_amp's threshold against its own supply, the reference held: near
                                      # 0 with the bias loops that set its rails from vref (0.5 to 0.52, an
                                      # inverter's trip point, before them); beyond these, a copy off its operating
                                      # point (a rail at the supply, a loop out of range)
SUPPLY_REF_FOLLOW_RANGE = (-0.1, 1.5)  # threshold / reference: 0 while rx_amp's bias takes no part of vref (the
                                       # leaf as it is: its port carries 0.15 fF and no device), about 1 for a bias
                                       # that sets the threshold from it (the cuts tried, 0.92 to 0.96); a fall past
                                       # -0.1 or a rise past 1.5 is a swapped or broken copy of the deck
SUPPLY_REF_TAU_RANGE = (1e-9, 100e-9)  # s: the reference's low pass (rx_vref's 10 ns and the string's tap and trace);
                                       # outside, a path cut or shorted
SUPPLY_VMID_RANGE = (0.45, 0.55)      # mV/mV: the string's vmid is vdd/2 by its equal resistors (0.5 exactly)
SUPPLY_LEVEL_RANGE = (0.05, 1.0)      # mV/mV: the line's level rises with the transmitter's supply
SUPPLY_DELAY_MAX = 2.0                # ps/mV: a path's delay move (about 0.05 to 0.5 expected at 50 ps of delay)
SUPPLY_PATH_MIN_EDGES = 4             # input edges each copy's output follows, per edge kind


def supply_check(sens, figures):
    """The supply sensitivities that the model's budget takes: (name, figures, problems)."""
    bad, fig = [], {}
    for key, (lo, hi) in (("rx_threshold_mv_per_mv", SUPPLY_THRESHOLD_RANGE),
                          ("rx_clock_threshold_mv_per_mv", SUPPLY_THRESHOLD_RANGE),
                          ("tx_vmid_mv_per_mv", SUPPLY_VMID_RANGE), ("tx_level_mv_per_mv", SUPPLY_LEVEL_RANGE)):
        value = sens[key]
        fig[key] = value
        if not (np.isfinite(value) and lo <= value <= hi):
            bad.append(f"{key} {value:.4g} outside {lo:g} to {hi:g}")
    for edge in SUPPLY_PATH_EDGES:
        value = sens[f"{edge}_ps_per_mv"]
        fig[f"{edge}_ps_per_mv"] = value
        fig[f"{edge}_edges"] = figures["paths"][f"edges_{edge}"]
        if not (np.isfinite(value) and abs(value) <= SUPPLY_DELAY_MAX):
            bad.append(f"{edge} moves {value:.4g} ps/mV, beyond {SUPPLY_DELAY_MAX:g}")
        if figures["paths"][f"edges_{edge}"] < SUPPLY_PATH_MIN_EDGES:
            bad.append(f"{edge}: {figures['paths'][f'edges_{edge}']} edges, under {SUPPLY_PATH_MIN_EDGES}")
    for key, (lo, hi), scale in (("rx_ref_follow", SUPPLY_REF_FOLLOW_RANGE, 1.0),
                                 ("ref_tau_ns", SUPPLY_REF_TAU_RANGE, 1e-9)):
        value = sens[key]
        fig[key] = value
        if not (np.isfinite(value) and lo <= value * scale <= hi):
            bad.append(f"{key} {value:.4g} outside {lo / scale:g} to {hi / scale:g}")
    ac = np.asarray(sens["rx_threshold_ac_mv_per_mv"], float)
    fig["ac_points"] = len(ac)
    if not (len(ac) >= 2 and np.all(np.isfinite(ac)) and np.all(ac >= 0)):
        bad.append("the threshold's AC move is not a finite curve")
    for k in ("m", "p"):
        settle = figures["level"]["settle_v"][k]
        fig[f"level_settle_{k}_mv"] = settle * 1e3
        if not abs(settle) <= SETTLE_NEAR_MAX:
            bad.append(f"the level copy at {k} took {settle * 1e3:.3g} mV of settling, over {SETTLE_NEAR_MAX * 1e3:g}")
    return "fit_supply", fig, bad


# ------------------------------------------------------------------------------------------------------------------
# Fin counts from the netlist (for the model's mismatch)


def subckt_devices(netlist_text, cell):
    """Devices of one .subckt in a netlist: [(name, d, g, s, b, model, nfin)]; raises ValueError if absent."""
    m = re.search(rf"^\.subckt {re.escape(cell)}\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"the netlist has no .subckt {cell}")
    out = []
    for line in m.group(1).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "Nn":
            fin = re.search(r"nfin=(\d+)", line)
            if not fin:
                raise ValueError(f"{cell}: device {f[0]} has no nfin")
            out.append((f[0], f[1], f[2], f[3], f[4], f[5].lower(), int(fin.group(1))))
    if not out:
        raise ValueError(f"{cell}: no devices")
    return out


def rx_amp_fins(netlist_text):
    """rx_amp's input devices (gate `in`): fins of the n and p devices always on, and of each n leg c0..c5 and p
    leg c6..c11 (the input device in series with the switch that the leg's code bit gates). An input device from
    out to a node that no code switch touches is a main device: that node is a rail, or a local rail that the
    header or footer feeds (the bias generator's devices have no gate on `in`)."""
    devs = subckt_devices(netlist_text, "rx_amp")
    main = {"n": 0, "p": 0}
    legs = {"n": [0] * 6, "p": [0] * 6}
    is_code = lambda net: re.fullmatch(r"c\d+", net) is not None
    # a rail: vdd, vss, or a node that a device gated by neither `in` nor a code bit drives (a header or footer)
    rails = {"vdd", "vss"} | {x for dv in devs if dv[2] != "in" and not is_code(dv[2]) for x in (dv[1], dv[3])}
    for name, d, g, s, b, model, nfin in devs:
        if g != "in":
            continue
        kind = "n" if model.startswith("n") else "p"
        if "out" not in (d, s):
            raise ValueError(f"rx_amp: input device {name} does not reach out")
        inner = [x for x in (d, s) if x != "out"] or ["out"]
        if inner[0] in rails:
            main[kind] += nfin
            continue
        switch = [dv for dv in devs if is_code(dv[2]) and inner[0] in (dv[1], dv[3])]
        if len(switch) != 1:
            raise ValueError(f"rx_amp: {name} reaches {inner[0]}, not one code switch")
        bit = int(switch[0][2][1:])
        legs[kind][bit if kind == "n" else bit - 6] += nfin
    if not main["n"] or not main["p"]:
        raise ValueError("rx_amp: no input device from out to a rail or a local rail")
    return main, legs


def tx_drive_fins(netlist_text):
    """tx_drive's pulse-driven devices (gate ng: n, gate pg: p), fins each."""
    devs = subckt_devices(netlist_text, "tx_drive")
    n = [d[6] for d in devs if d[2] == "ng"]
    p = [d[6] for d in devs if d[2] == "pg"]
    if not n or not p:
        raise ValueError("tx_drive: no device gated by ng or pg")
    return n, p


# ------------------------------------------------------------------------------------------------------------------
# The fits' checks: every fit the model takes from the block simulations, held to a bound (today's figures: the
# block runs of the CI-form run of 72895b0 at its nine places, bench model at tt, ss, ff and bench lane at the six
# places, transistors, their stored waveforms fitted again by this code; docs/notes-model.md, "The fits over the
# range")

LEVEL_FIT_RMS_MAX = 8e-3     # V: a level copy's residual about its fit (level, drift, four bits' terms) over its bits;
# today 1.7 to 4.0 mV rms (the long copies, over a whole PRBS7 period, the largest): twice the largest
LEVEL_RANGE = (0.05, 0.95)   # of vdd: a settled level outside this is no line's level (today 126 to 569 mV)
TAU_RANGE = (0.5e-9, 10e-9)  # s: a pair's time constant, the keeper's settling; today 1.29 to 2.76 ns
PAIR_OUTSIDE_MAX = 1.0       # of a pair's bracket: how far the drift's zero may lie outside its two starts' levels
# (the straight line extrapolated by more than its own span); today up to 0.40 of it (code 10 at ff with doubled
# wires: 5.0 mV outside a 12.4 mV bracket), 0 to 0.13 elsewhere
SETTLE_NEAR_MAX = 15e-3      # V: the time constant times the drift that a single copy at codes 4..10 (and the long
# and the clock's copies) adds (a copy started far from its level); today -3.6 to 6.3 mV: about twice the largest
SETTLE_END_MAX = 50e-3       # V: the same at the end codes 0, 2, 12 (started from extrapolated guesses, away from any
# trained code); today 3.3 to 23.0 mV (code 12 at ss): about twice the largest
LONG_BIAS_MAX = 10e-3        # V: the short fits' bias that the long copy reads; today 3.9 to 5.3 mV: about twice
CLOCK_OFFSET_MAX = 20e-3     # V: the clock line's simulated level against the data line's at the same code; today
# -4.8 to -0.1 mV: four times the largest, and larger than two of the data line's steps near the trained codes
EDGE_FIT_RMS_MAX = 6e-12     # s: a front end's fit residual (data and clock); today 0.19 to 3.54 ps rms (0.32 to 3.54
# for the data's, 0.19 to 2.88 for the clock's), and 22.8 ps in the data's falling fit at ff before its crossings were
# paired by clean_pairs: 6 ps is 1.7 times today's largest, a quarter of that mispaired fit, 5 % of a UI
FE_FIT_MIN_EDGES = 8         # the data front end's fit: edges paired over its three receivers (at most 5 a receiver
# and direction in the edge run's PRBS7 bits: today 12 to 16)
FE_FIT_MIN_PER_THRESHOLD = 3  # ... and at least two thresholds with this many edges each
CLOCK_FIT_MIN_EDGES = 16     # the clock front end's fit: edges paired over its three receivers (10 or 11 a receiver and
# direction over the copy's bits: today 20 to 33): half of what three receivers give
CLOCK_FIT_MIN_PER_THRESHOLD = 5
UNLIKE_MAX = 0.1             # of the clock copies' crossings (every receiver's, none within a UI of another the same
# way): those that the fitted clock front end answers unlike the circuit; today none of 26 to 30 at each place (at ss
# the receiver at code 5, 10.4 mV under the bump's peaks, made no edge, nor did the fit)
RESP_SETTLED = 0.02          # of its end value: how much a victim's edge response may still move over its last UI
# (the model holds each response at its last value beyond the window); today at most 0.03 mV of 61 to 90 mV (0.05 %)
RESP_ASYMMETRY = 2.0         # rising against falling end value, either way; today 0.96 to 0.99
XTALK_MAX = 0.25             # a neighbour's crosstalk peak against the victim's own peak; today 4.5 to 8.6 mV
# against 66 to 117 mV (6.6 to 7.5 %)
FE_SLEW_MIN_EDGES = 3        # flop-input 10-90 % edges measured per direction (5 in today's runs)
FLOP_INVERSIONS_MAX = 2      # captures on the wrong side of a direction's flip (today 0 at every place): one or two
# at the flip itself may be metastable
FLOP_CLEAN_MIN = 3           # clean captures on each side of each direction's flip (so that setup and hold are read
# from clean captures, not from the last capture of a kind)
NOISE_RANGE = (1e-6, 5e-3)   # V rms: the receiver's input-referred noise; today 0.17 to 0.25 mV (a zero is a
# .noise that measured nothing; 5 mV, twenty times today's, no amplifier of this slice's bias)
CLOCK_SLOPE_MIN = 0.05e-3 / 1e-12  # V/s: the clock line's slope at its crossing (the jitter's divisor); today 0.88
# to 4.83 mV/ps; 0.05 mV/ps would put 0.25 mV of noise at 5 ps of jitter


class FitFailed(RuntimeError):
    """A fit that the model takes from the block simulations did not hold (the reasons of every one that did not)."""


@dataclass
class Check:
    """One fit's check: its figures ({name: number}) and what did not hold ([] when it held)."""
    name: str
    figures: dict
    problems: list

    @property
    def held(self):
        return not self.problems


def _number(value):
    return f"{value:.6g}" if isinstance(value, (float, np.floating)) else str(value)


class FitChecks:
    """The checks of one block_params run, each printed as it is made: '<name>_<figure> = value' for its figures,
    '<name>_ok = 1 or 0', and a line '# fit <name>: held' or '# fit <name>: FAILED: why'; and the paths that do not
    follow their inputs (stuck: a circuit result, printed as stuck_<path> = 0 or 1 and why)."""

    def __init__(self, say=print):
        self.say, self.checks, self.stuck = say, [], {}

    def add(self, name, figures, problems):
        c = Check(name, dict(figures), [str(x) for x in problems])
        for key, value in c.figures.items():
            self.say(f"{name}_{key} = {_number(value)}")
        self.say(f"{name}_ok = {int(c.held)}")
        self.say(f"# fit {name}: " + ("held" if c.held else "FAILED: " + "; ".join(c.problems)))
        self.checks.append(c)
        return c

    def add_stuck(self, path, why):
        self.stuck[path] = list(why)
        self.say(f"stuck_{path} = {int(bool(why))}")
        if why:
            self.say(f"# stuck {path}: " + "; ".join(why))

    def failed(self):
        return [c for c in self.checks if not c.held]

    def stuck_paths(self):
        return [path for path, why in self.stuck.items() if why]

    def reasons(self):
        """Lines, one a failed fit or a path that does not follow its input, each with why."""
        return ([f"fit {c.name}: " + "; ".join(c.problems) for c in self.failed()]
                + [f"path {path} does not follow its input: " + "; ".join(self.stuck[path]) for path in self.stuck_paths()])

    def summary(self):
        """Prints the names of the fits that failed and of the paths that are stuck; returns reasons()."""
        failed = self.failed()
        if failed or self.stuck_paths():
            self.say("# failed: " + " ".join([c.name for c in failed] + [f"stuck_{p}" for p in self.stuck_paths()]))
        return self.reasons()


def _outside(value, lo, hi):
    """How far value lies outside [lo, hi] (0 inside)."""
    lo, hi = min(lo, hi), max(lo, hi)
    return max(lo - value, value - hi, 0.0)


def level_checks(lv, vdd):
    """The level copies' checks from settled_levels' output: [(name, figures, problems)]: each copy's fit residual
    and level (levels_copies), each pair's time constant and the zero's place against its bracket (levels_pairs),
    each single's settling correction (levels_settle), the long copy's bias (levels_long_bias), the table of levels
    with its interpolated codes and the clock line's simulated levels against the data's (levels_table)."""
    out = []
    lo_v, hi_v = LEVEL_RANGE[0] * vdd, LEVEL_RANGE[1] * vdd
    fig, bad = {}, []
    for tag, f in sorted(lv["fits"].items()):
        level, rms = f[0], f[3]
        fig[f"rms_{tag}_mv"] = rms * 1e3
        if not (np.isfinite(rms) and rms <= LEVEL_FIT_RMS_MAX):
            bad.append(f"copy {tag}: residual {rms * 1e3:.2f} mV rms, over {LEVEL_FIT_RMS_MAX * 1e3:g} mV")
        if not (np.isfinite(level) and lo_v < level < hi_v):
            bad.append(f"copy {tag}: level {level * 1e3:.1f} mV outside {lo_v * 1e3:.0f} to {hi_v * 1e3:.0f} mV")
    if not lv["fits"]:
        bad.append("no level copy was fitted")
    fig["rms_max_mv"] = max((f[3] for f in lv["fits"].values()), default=math.nan) * 1e3
    out.append(("fit_levels_copies", fig, bad))
    fig, bad = {}, []
    for tag, pr in sorted(lv["pairs"].items()):
        span = abs(pr["hi"] - pr["lo"])
        outside = _outside(pr["zero"], pr["lo"], pr["hi"])
        fig.update({f"{tag}_zero_mv": pr["zero"] * 1e3, f"{tag}_tau_ns": pr["tau"] * 1e9,
                    f"{tag}_bracket_mv": span * 1e3, f"{tag}_outside_mv": outside * 1e3})
        if not (np.isfinite(pr["tau"]) and TAU_RANGE[0] <= pr["tau"] <= TAU_RANGE[1]):
            bad.append(f"pair {tag}: time constant {pr['tau'] * 1e9:.3g} ns outside {TAU_RANGE[0] * 1e9:g} to "
                       f"{TAU_RANGE[1] * 1e9:g} ns")
        if not (span > 0 and outside <= PAIR_OUTSIDE_MAX * span):
            bad.append(f"pair {tag}: the drift's zero {pr['zero'] * 1e3:.1f} mV lies {outside * 1e3:.1f} mV outside its "
                       f"starts' levels {pr['lo'] * 1e3:.1f} and {pr['hi'] * 1e3:.1f} mV (more than their span)")
    if not lv["pairs"]:
        bad.append("no bracketing pair")
    out.append(("fit_levels_pairs", fig, bad))
    fig, bad = {}, []
    for tag, corr in sorted(lv["settle"].items()):
        code = int(tag[1:])
        bound = SETTLE_END_MAX if (tag[0] == "p" and code in END_CODES) else SETTLE_NEAR_MAX
        fig[f"{tag}_mv"] = corr * 1e3
        if not (np.isfinite(corr) and abs(corr) <= bound):
            bad.append(f"copy {tag}: its settling correction (time constant x drift) {corr * 1e3:.2f} mV, over "
                       f"{bound * 1e3:g} mV: the copy started too far from its level for the fit to carry it")
    out.append(("fit_levels_settle", fig, bad))
    bias = lv["bias_v"]
    out.append(("fit_levels_long_bias", {"mv": bias * 1e3, "code": lv["long_code"]},
                [] if np.isfinite(bias) and abs(bias) <= LONG_BIAS_MAX else
                [f"the long copy reads the short fits {bias * 1e3:.2f} mV off, over {LONG_BIAS_MAX * 1e3:g} mV"]))
    fig, bad = {}, []
    prbs, clock = np.asarray(lv["prbs"], float), np.asarray(lv["clock"], float)
    for name, table in (("data", prbs), ("clock", clock)):
        if table.shape != (13,) or not np.all(np.isfinite(table)):
            bad.append(f"{name} levels: not 13 finite values")
            continue
        if not np.all(np.diff(table) > 0):
            bad.append(f"{name} levels not monotonic in the code: {np.round(table * 1e3, 1).tolist()}")
        if not (lo_v < table.min() and table.max() < hi_v):
            bad.append(f"{name} levels {table.min() * 1e3:.1f} to {table.max() * 1e3:.1f} mV, outside "
                       f"{lo_v * 1e3:.0f} to {hi_v * 1e3:.0f} mV")
    for code in END_BETWEEN:  # interpolated: within its neighbours' levels by construction; printed
        fig[f"data_code{code}_mv"] = prbs[code] * 1e3
    for code, level in sorted(lv.get("clock_own", {}).items()):
        off = level - prbs[code]
        fig[f"clock_code{code}_offset_mv"] = off * 1e3
        if not (np.isfinite(off) and abs(off) <= CLOCK_OFFSET_MAX):
            bad.append(f"clock line at code {code}: {off * 1e3:.1f} mV from the data line's level, over "
                       f"{CLOCK_OFFSET_MAX * 1e3:g} mV (the clock's other codes are the data's moved by it)")
    out.append(("fit_levels_table", fig, bad))
    return out


def edge_fit_check(name, fit, min_edges, min_per_threshold):
    """(name, figures, problems) of a front end's fit (EdgeFit): enough edges, at two thresholds or more with
    min_per_threshold each, a positive charge below the top of its grid (there the data want more charge than the
    least integral reaches, so that the model would give such an edge none), a fixed delay from 0 to PATH_SPAN, and
    a residual within EDGE_FIT_RMS_MAX. A charge at the grid's bottom (grid_end = -1) is printed and holds when the
    residual does: the delays do not depend on the overdrive over the edges fitted (at ff, 0 C, 0.665 V the data's
    rising edges took 40.0 to 41.1 ps at every threshold, 0.27 ps rms about the fit: bench fits, transistors), and
    the fit is then a constant delay."""
    full = sum(1 for n in fit.per_threshold.values() if n >= min_per_threshold)
    fig = {"charge_v_ps": fit.charge * 1e12, "fixed_ps": fit.fixed * 1e12, "rms_ps": fit.rms * 1e12,
           "edges": fit.edges, "thresholds": len(fit.per_threshold), "grid_top_v_ps": fit.top * 1e12,
           "grid_end": {"bottom": -1, "top": 1}.get(fit.grid, 0), "runt_edges": fit.runts}
    if fit.crossings:
        fig["crossings"], fig["unlike"] = fit.crossings, fit.unlike
    bad = []
    if fit.crossings and fit.unlike > UNLIKE_MAX * fit.crossings:
        bad.append(f"the fitted front end answers {fit.unlike} of the bump's {fit.crossings} crossings unlike the "
                   f"circuit (an edge where the receiver made none, or none where it made one), over "
                   f"{UNLIKE_MAX:.0%}")
    if fit.reason:
        bad.append(f"no fit: {fit.reason}")
    if fit.edges < min_edges:
        bad.append(f"{fit.edges} edges paired, fewer than {min_edges}")
    if full < 2:
        bad.append(f"{full} thresholds with {min_per_threshold} edges or more, fewer than 2 "
                   f"({', '.join(f'{n} at {th * 1e3:.1f} mV' for th, n in sorted(fit.per_threshold.items())) or 'none'})")
    if not fit.reason:
        if not fit.charge > 0:
            bad.append(f"charge {fit.charge * 1e12:.4g} V*ps, not positive")
        if fit.grid == "top":
            bad.append(f"charge at the top of its grid ({fit.top * 1e12:.3g} V*ps): the edges want more charge than "
                       "the least overdrive integral within a UI reaches")
        if not (np.isfinite(fit.fixed) and 0 <= fit.fixed <= PATH_SPAN):
            bad.append(f"fixed delay {fit.fixed * 1e12:.1f} ps outside 0 to {PATH_SPAN * 1e12:.0f} ps")
        if not (np.isfinite(fit.rms) and fit.rms <= EDGE_FIT_RMS_MAX):
            bad.append(f"residual {fit.rms * 1e12:.2f} ps rms, over {EDGE_FIT_RMS_MAX * 1e12:g} ps")
    return name, fig, bad


def edge_checks(edges):
    """The edge run's checks: its responses (fit_edge_responses), the front end's fit per direction (fit_fe_rise,
    fit_fe_fall) and its flop-input edges (fit_fe_slew): [(name, figures, problems)]."""
    out = []
    rise, fall = np.asarray(edges["v_rise"], float), np.asarray(edges["v_fall"], float)
    n_ui = int(round(UI / 1e-12))
    fig, bad = {"rise_end_mv": rise[-1] * 1e3, "fall_end_mv": fall[-1] * 1e3}, []
    for key, w in (("rise", rise), ("fall", fall)):
        moved = float(w[-1] - w[-1 - n_ui]) if len(w) > n_ui else math.nan
        fig[f"{key}_last_ui_mv"] = moved * 1e3
        if not (np.isfinite(moved) and abs(moved) <= RESP_SETTLED * abs(w[-1])):
            bad.append(f"the victim's {key} response moves {moved * 1e3:.2f} mV over its last UI, over "
                       f"{RESP_SETTLED:.0%} of its end value {w[-1] * 1e3:.1f} mV: not settled in its window")
    ratio = abs(rise[-1] / fall[-1]) if fall[-1] else math.inf
    fig["rise_over_fall"] = ratio
    if not (1 / RESP_ASYMMETRY <= ratio <= RESP_ASYMMETRY):
        bad.append(f"rising and falling responses end at {rise[-1] * 1e3:.1f} and {fall[-1] * 1e3:.1f} mV: more than "
                   f"{RESP_ASYMMETRY:g} times apart")
    peak = max(float(np.max(np.abs(rise))), float(np.max(np.abs(fall))))
    for name in ("a_rise", "a_fall", "b_rise", "b_fall"):
        x = float(np.max(np.abs(edges[name])))
        fig[f"xtalk_{name}_peak_mv"] = x * 1e3
        if not (np.isfinite(x) and x <= XTALK_MAX * peak):
            bad.append(f"crosstalk {name} peaks at {x * 1e3:.1f} mV, over {XTALK_MAX:.0%} of the victim's "
                       f"{peak * 1e3:.1f} mV")
    out.append(("fit_edge_responses", fig, bad))
    for key in ("rise", "fall"):
        out.append(edge_fit_check(f"fit_fe_{key}", edges[f"fe_fit_{key}"], FE_FIT_MIN_EDGES, FE_FIT_MIN_PER_THRESHOLD))
    fig, bad = {}, []
    for key in ("rise", "fall"):
        slew, n = edges[f"fe_edge_{key}_s"], edges[f"fe_slews_{key}"]
        fig[f"{key}_ps"], fig[f"{key}_edges"] = slew * 1e12, n
        if n < FE_SLEW_MIN_EDGES or not np.isfinite(slew):
            bad.append(f"{n} {key} 10-90 % edges of the flop input measured, fewer than {FE_SLEW_MIN_EDGES}")
    out.append(("fit_fe_slew", fig, bad))
    out.append(mux_check(edges["tx_mux"]))
    return out


def mux_check(fit):
    """The serialiser's ramps (fit_tx_mux): a fit made, on enough edges after a one-bit run, the times inside their
    grid, the residual within MUX_FIT_RMS_MAX: (name, figures, problems)."""
    fig = {k: fit[k] for k in ("rise_ps", "fall_ps", "rms_ps", "edges", "short", "reference_rise_ps",
                               "reference_fall_ps")}
    bad = []
    if fit["reason"]:
        bad.append(f"no fit: {fit['reason']}")
    else:
        top = float(MUX_GRID_PS[-1])
        for key in ("rise_ps", "fall_ps"):
            if not 0 <= fit[key] < top:
                bad.append(f"the {key[:-3]} ramp at {fit[key]:.0f} ps, at the top of its grid ({top:.0f} ps)")
        if not (np.isfinite(fit["rms_ps"]) and fit["rms_ps"] <= MUX_FIT_RMS_MAX * 1e12):
            bad.append(f"residual {fit['rms_ps']:.2f} ps rms, over {MUX_FIT_RMS_MAX * 1e12:g} ps")
    return "fit_tx_mux", fig, bad


def flop_check(flop):
    """The flop's vernier (measure_aperture's figures): each direction's flip with clean captures on both sides
    and few inversions, setup and hold zero or more: (name, figures, problems)."""
    fig, bad = {}, []
    for key in ("rise", "fall"):
        for item in ("flip", "setup", "hold"):
            fig[f"{item}_{key}_ps"] = flop[f"{item}_{key}_s"] * 1e12
        fig[f"inversions_{key}"] = flop[f"inversions_{key}"]
        fig[f"clean_new_{key}"], fig[f"clean_old_{key}"] = flop[f"clean_new_{key}"], flop[f"clean_old_{key}"]
        if flop[f"inversions_{key}"] > FLOP_INVERSIONS_MAX:
            bad.append(f"{flop[f'inversions_{key}']} {key} captures on the wrong side of the flip, over "
                       f"{FLOP_INVERSIONS_MAX}")
        for side in ("new", "old"):
            if flop[f"clean_{side}_{key}"] < FLOP_CLEAN_MIN:
                bad.append(f"{flop[f'clean_{side}_{key}']} clean {key} captures of the {side} bit, fewer than "
                           f"{FLOP_CLEAN_MIN}: the vernier does not reach past the window on that side")
        for item in ("setup", "hold"):
            value = flop[f"{item}_{key}_s"]
            if not (np.isfinite(value) and value >= 0):
                bad.append(f"{item} ({key}) {value * 1e12:.2f} ps, not zero or more")
    fig["window_ps"], fig["probe_cycles"] = flop["window_s"] * 1e12, flop["probe_cycles"]
    return "fit_flop_aperture", fig, bad


def noise_check(noise_v, gain, slope, jitter_s):
    """The receiver's noise and the clock path's jitter that the model takes: (name, figures, problems)."""
    bad = []
    if not (np.isfinite(noise_v) and NOISE_RANGE[0] <= noise_v <= NOISE_RANGE[1]):
        bad.append(f"input-referred noise {noise_v * 1e3:.4g} mV rms outside {NOISE_RANGE[0] * 1e3:g} to "
                   f"{NOISE_RANGE[1] * 1e3:g} mV")
    if not (np.isfinite(slope) and slope >= CLOCK_SLOPE_MIN):
        bad.append(f"the clock line's slope at its crossing {slope * 1e-9:.3g} mV/ps, under "
                   f"{CLOCK_SLOPE_MIN * 1e-9:g} mV/ps")
    return "fit_noise_jitter", {"noise_mv": noise_v * 1e3, "gain_vv": gain, "clock_slope_mv_per_ps": slope * 1e-9,
                                "jitter_ps": jitter_s * 1e12}, bad


# ------------------------------------------------------------------------------------------------------------------
# All of it


CLOCK_FIELD_KEYS = {"ck_rise": "rise", "ckb_rise": "fall", "ck_fall": "ckfall"}


def clock_front_end_fields(fit, stuck=False):
    """model.Params' clock front-end fields from clock_front_end's fits ({edge name: EdgeFit or (Q, D, ...)}). With
    stuck=True (a path of the slice does not follow its input: Params.stuck_paths, and the model decides nothing)
    every field is 0. Otherwise raises FitFailed when an edge's charge is not positive or its fixed delay not finite:
    the model takes no constant delays in their place."""
    out = {}
    for name, key in CLOCK_FIELD_KEYS.items():
        q, d = (fit[name].charge, fit[name].fixed) if isinstance(fit[name], EdgeFit) else fit[name][:2]
        if stuck:
            q, d = 0.0, 0.0
        elif not (q > 0 and np.isfinite(d)):
            raise FitFailed(f"the clock front end's {name} fit gave charge {q * 1e12:.4g} V*ps and fixed delay "
                            f"{d * 1e12:.4g} ps: no front end for the model")
        out[f"clk_charge_{key}_v_ps"] = float(q * 1e12)
        out[f"clk_fixed_{key}_ps"] = float(d * 1e12)
    return out


def block_params(setup, say=print, checks=None, supply=False):
    """Runs every block simulation at the setup's corner and returns (model.Params, figures dict). Every fit that
    the model takes is checked (FitChecks, printed as it is made). With checks=None a fit that did not hold stops
    it after every simulation has run and every check is printed: FitFailed, with each failed fit's reason, unless
    a path of the slice does not follow its input (stuck: a circuit result, printed; the Params then carry
    stuck_paths and the model decides nothing, so that every row of the model fails on it, not the bench). With a
    FitChecks given (bench fits) nothing is raised on a check: the caller judges them. With supply=True (benches
    model, lane and fits) the supply sensitivities run too (supply_sensitivities, beside the edge run; checked as
    fit_supply) and fill Params.supply_sens, which the budget between two chiplets takes (no row reads it)."""
    from concurrent.futures import ThreadPoolExecutor
    runner = ngspice.Runner(setup, say)
    vdd = setup.vdd
    t_start = time.time()
    own = checks is None
    checks = FitChecks(say) if own else checks
    # The flop's vernier needs nothing from the other groups and the noise only the thresholds: both run beside the
    # level copies and the edge run (one after the other, in the pool's slots), off the chain that the edge run ends.
    side = ThreadPoolExecutor(max_workers=1)
    try:
        params, figures = _block_params(setup, runner, vdd, t_start, side, say, checks, supply)
    finally:
        side.shutdown(wait=True, cancel_futures=True)
    if own and checks.stuck_paths():
        say("# the slice's paths " + ", ".join(checks.stuck_paths()) + " do not follow their inputs (a circuit "
            "result): the model decides nothing (no eye, no bits), and no fit is used"
            + (f"; {len(checks.failed())} fits did not hold" if checks.failed() else ""))
    elif own and [c for c in checks.failed() if c.name not in BUDGET_ONLY_FITS]:
        raise FitFailed(" | ".join(checks.reasons()))
    elif own and checks.failed():
        say("# " + ", ".join(c.name for c in checks.failed()) + " did not hold: the budget between two chiplets is "
            "not measured (no supply sensitivities), and no row takes it; every fit of the rows held")
    return params, figures


# Fits that only the budget between two chiplets takes (its printed figure, no row): one that fails leaves the
# Params without supply sensitivities (the budget's eye not printed), and does not stop the rows' model.
BUDGET_ONLY_FITS = ("fit_supply",)


def _block_params(setup, runner, vdd, t_start, side, say, checks, supply=False):
    from . import model
    flop_run = side.submit(flop_aperture, runner)
    spine_run = side.submit(spine_delays, runner)  # the clock spine's delay to each column (no input from the rest)
    thr_data, thr_clock, vmid = thresholds(runner)
    rx_code = nearest_code(thr_data, vmid)
    noise_run = side.submit(rx_noise, runner, rx_code, thr_data[rx_code])
    say(f"vmid_mv = {vmid * 1e3:.3f}")
    for k in range(13):
        say(f"rx_threshold_code{k}_mv = {thr_data[k] * 1e3:.3f}")
    for k in range(13):
        say(f"rx_clock_threshold_code{k}_mv = {thr_clock[k] * 1e3:.3f}")
    say(f"block_rx_code = {rx_code}")
    states = driver_states(runner, range(13), vdd, vmid)
    fronts = clock_rx_codes(thr_clock, vmid)
    say(f"block_clock_front_codes = {' '.join(str(c) for c in fronts)}")
    lv = settled_levels(runner, rx_code, vmid, states, say=say, clock_fronts=fronts, clock_theta=thr_clock[fronts[0]])
    for k in range(13):
        say(f"tx_level_code{k}_mv = {lv['prbs'][k] * 1e3:.3f}")
    for k in range(13):
        say(f"tx_clock_level_code{k}_mv = {lv['clock'][k] * 1e3:.3f}")
    for check in level_checks(lv, vdd):
        checks.add(*check)
    clock_fe, clock_why = clock_front_end(lv["clock_waves"], fronts, thr_clock, vdd, lv["clock_t0"])
    for name, fit in clock_fe.items():
        say(f"clk_fit_{name}_charge_v_ps = {fit.charge * 1e12:.5g}")
        say(f"clk_fit_{name}_fixed_ps = {fit.fixed * 1e12:.5g}")
        say(f"clk_fit_{name}_rms_ps = {fit.rms * 1e12:.4g}")
        say(f"clk_fit_{name}_edges = {fit.edges}")
        checks.add(*edge_fit_check(f"fit_clock_{name}", fit, CLOCK_FIT_MIN_EDGES, CLOCK_FIT_MIN_PER_THRESHOLD))
    checks.add_stuck("clock_front_end", clock_why)
    tx_code = nearest_code(lv["prbs"], thr_data[rx_code])
    # The edge run's receivers sit at the codes whose thresholds lie nearest their lines' levels (the victim at
    # tx_code, neighbour b at code 6), so that both edges of each cross them as after training.
    fe_code = int(np.clip(nearest_code(thr_data, lv["prbs"][tx_code]), 2, 10))
    say(f"block_tx_code = {tx_code}")
    say(f"block_fe_code = {fe_code}")
    # The supply sensitivities need the level at the block's transmitter code (its two level copies start there):
    # beside the edge run, after the vernier and the noise.
    supply_run = side.submit(supply_sensitivities, runner, thr_data[SUPPLY_CODE], tx_code, lv["prbs"][tx_code],
                             lv["tau_s"]["prbs"][tx_code], rx_code, states) if supply else None
    # Neighbour b carries the clock pattern for the clock path's delays: at the code whose clock level lies nearest
    # the clock receiver's threshold at rx_code, its receiver at the code nearest that level.
    b_code = nearest_code(lv["clock"], thr_clock[rx_code])
    clock_code = nearest_code(thr_clock, lv["clock"][b_code])
    say(f"block_clock_tx_code = {b_code}")
    say(f"block_clock_rx_code = {clock_code}")
    edges = edges_and_paths(runner, fe_code, tx_code, lv["prbs"][tx_code], thr_data, thr_clock, states, say=say,
                            clock_code=clock_code, b_code=b_code, b_level=lv["prbs"][b_code])
    for check in edge_checks(edges):
        checks.add(*check)
    checks.add_stuck("front_end", edges["front_end_stuck_why"])
    checks.add_stuck("clock_path", edges["clock_path_stuck_why"])
    flop = flop_run.result()
    if flop["clock_stuck"]:
        checks.add("fit_flop_aperture", {}, ["not measured: " + "; ".join(flop["clock_stuck_why"])])
    else:
        checks.add(*flop_check(flop))
    checks.add_stuck("flop_clock", flop["clock_stuck_why"])
    noise_v, gain = noise_run.result()
    # The clock spine: a run that fails stops the bench; a clock that does not follow its input through the spine
    # (SpineStuck) is a circuit result, a stuck path, and the model then decides nothing (no spine delays).
    try:
        spine, spine_why = spine_params(spine_run.result()), []
    except SpineStuck as error:
        spine, spine_why = {"spine_ck_ps": [], "spine_ckb_ps": []}, [str(error)]
    checks.add_stuck("clock_spine", spine_why)
    for net in ("ck", "ckb"):
        for k, d in enumerate(spine[f"spine_{net}_ps"]):
            say(f"spine_{net}_col{k}_ps = {d:.4g}")
    supply_sens = {}
    if supply_run is not None:
        try:
            supply_sens, supply_figures = supply_run.result()
        except RuntimeError as error:  # a supply deck ngspice could not run: the budget is not measured
            checks.add("fit_supply", {}, ["not measured: " + str(error).splitlines()[0][:300]])
            supply_run, supply_sens = None, {}
    if supply_run is not None:
        for key in model.SUPPLY_SENS_SCALARS:
            say(f"supply_{key} = {supply_sens[key]:.6g}")
        for k, _ in SUPPLY_SIDES:
            say(f"supply_rx_threshold_{k}_mv = {supply_figures['dc']['theta_data'][k] * 1e3:.4f}")
            say(f"supply_tx_vmid_{k}_mv = {supply_figures['dc']['vmid'][k] * 1e3:.4f}")
        for k in ("m", "p"):
            say(f"supply_tx_level_{k}_mv = {supply_figures['level']['level_v'][k] * 1e3:.4f}")
        for f_hz, a in zip(supply_sens["rx_threshold_ac_hz"], supply_sens["rx_threshold_ac_mv_per_mv"]):
            if abs(math.log10(f_hz) - round(math.log10(f_hz))) < 1e-6:  # one a decade
                say(f"supply_rx_threshold_ac_{f_hz:.0e}hz_mv_per_mv = {a:.5g}".replace("+", ""))
        if not checks.add(*supply_check(supply_sens, supply_figures)).held:
            supply_sens = {}  # no budget on sensitivities that did not hold (the bench stops on the check, unless
            # a path is stuck: then the model decides nothing, and the budget's eye is none)
    text = setup.netlist.read_text()
    rx_main, rx_legs = rx_amp_fins(text)
    tx_n, tx_p = tx_drive_fins(text)
    stuck = checks.stuck_paths()
    # The model's front ends: the fitted charges, or (a path stuck, or a fit that did not hold, which block_params
    # then raises on) none: the Params then carry no charges, and stuck_paths where a path is stuck.
    fits_ok = all(c.held for c in checks.checks if c.name.startswith(("fit_fe_", "fit_clock_")))
    usable = not stuck and fits_ok
    slews = [edges[f"fe_edge_{k}_s"] for k in ("rise", "fall")]
    fe_edge_ps = float(np.mean(slews)) * 1e12 if all(np.isfinite(slews)) else STUCK_DELAY * 1e12
    fe = {k: (edges[f"fe_charge_{k}_v_s"] * 1e12, edges[f"fe_fixed_{k}_s"] * 1e12) if usable else (0.0, 0.0)
          for k in ("rise", "fall")}
    mux = edges["tx_mux"]  # a fit that did not hold stops the bench (fit_tx_mux); its figures are then not taken
    mux_ok = not mux["reason"] and mux_check(mux)[2] == []
    params = model.Params(
        note=(f"Block simulations at corner {setup.corner} (transistors, schematic netlists, ngspice; "
              f"halswing/blocks.py), {time.strftime('%Y-%m-%d')}"),
        corner=setup.corner, vdd_v=vdd, ui_ps=round(UI * 1e12, 6), vmid_v=vmid,
        rx_threshold_v=[float(x) for x in thr_data], rx_clock_threshold_v=[float(x) for x in thr_clock],
        tx_level_v=[float(x) for x in lv["prbs"]], tx_clock_level_v=[float(x) for x in lv["clock"]],
        level_tau_ns=float(lv["tau_s"]["prbs"][tx_code] * 1e9), edge_dt_ps=1.0,
        edge_rise_v=[round(float(x), 7) for x in edges["v_rise"]], edge_fall_v=[round(float(x), 7) for x in edges["v_fall"]],
        xtalk_a_rise_v=[round(float(x), 7) for x in edges["a_rise"]], xtalk_a_fall_v=[round(float(x), 7) for x in edges["a_fall"]],
        xtalk_b_rise_v=[round(float(x), 7) for x in edges["b_rise"]], xtalk_b_fall_v=[round(float(x), 7) for x in edges["b_fall"]],
        fe_delay_rise_ps=edges["fe_delay_rise_s"] * 1e12, fe_delay_fall_ps=edges["fe_delay_fall_s"] * 1e12,
        fe_edge_ps=fe_edge_ps,
        fe_shift_rise_ps_per_mv=float(np.nan_to_num(edges["fe_shift_rise_s_per_v"] * 1e9)),  # printed, not used
        fe_shift_fall_ps_per_mv=float(np.nan_to_num(edges["fe_shift_fall_s_per_v"] * 1e9)),
        fe_charge_rise_v_ps=float(fe["rise"][0]), fe_charge_fall_v_ps=float(fe["fall"][0]),
        fe_fixed_rise_ps=float(fe["rise"][1]), fe_fixed_fall_ps=float(fe["fall"][1]),
        tx_mux_rise_ps=float(mux["rise_ps"]) if mux_ok else 0.0, tx_mux_fall_ps=float(mux["fall_ps"]) if mux_ok else 0.0,
        clk_delay_rise_ps=edges["clk_delay_rise_s"] * 1e12, clk_delay_fall_ps=edges["clk_delay_fall_s"] * 1e12,
        **clock_front_end_fields(clock_fe, stuck=not usable),
        flop_setup_ps=flop["setup_s"] * 1e12, flop_hold_ps=flop["hold_s"] * 1e12, flop_flip_ps=flop["flip_s"] * 1e12,
        flop_flip_rise_ps=flop["flip_rise_s"] * 1e12, flop_flip_fall_ps=flop["flip_fall_s"] * 1e12,
        flop_aperture_ps=max(flop["setup_rise_s"] + flop["hold_rise_s"], flop["setup_fall_s"] + flop["hold_fall_s"]) * 1e12,
        rx_noise_mv_rms=noise_v * 1e3, clock_jitter_ps_rms=0.0,
        rx_fins_n_main=rx_main["n"], rx_fins_p_main=rx_main["p"], rx_fins_n_legs=rx_legs["n"], rx_fins_p_legs=rx_legs["p"],
        tx_fins_n_pad=tx_n, tx_fins_p_pad=tx_p, stuck_paths=list(stuck), supply_sens=supply_sens, **spine)
    # The clock path's jitter: the replica receiver's input-referred noise (the same rx_amp and load) over the
    # clock line's slope where it crosses its threshold (the model's clock waveform at the block codes).
    resp = model.Responses(params.check())
    cross = model.clock_crossings(resp, lv["clock"][tx_code], thr_clock[nearest_code(thr_clock, lv["clock"][tx_code])])
    if cross is None:
        raise RuntimeError("the clock line at the block codes does not cross its threshold")
    slope = min(abs(cross["up"][1]), abs(cross["down"][1]))  # V/ps
    params.clock_jitter_ps_rms = noise_v / slope
    checks.add(*noise_check(noise_v, gain, slope * 1e12, params.clock_jitter_ps_rms * 1e-12))
    say(f"fits = {len(checks.checks)}")
    say(f"fits_failed = {len(checks.failed())}")
    say(f"stuck_paths = {len(stuck)}")
    figures = {"rx_gain_vv": gain, "clock_slope_mv_per_ps": slope * 1e3, "tcq_ps": flop["tcq_s"] * 1e12,
               "flop_window_ps": flop["window_s"] * 1e12, "flop_flip_rise_ps": flop["flip_rise_s"] * 1e12,
               "flop_ck_delay_ps": flop["ck_delay_s"] * 1e12, "flop_vernier_shift_ps": flop["vernier_shift_s"] * 1e12,
               "flop_d_delay_ps": flop["d_delay_s"] * 1e12,
               "flop_clock_stuck": flop["clock_stuck"], "clock_front_end_stuck": int(bool(clock_why)),
               "flop_flip_fall_ps": flop["flip_fall_s"] * 1e12, "flop_probe_cycles": flop["probe_cycles"],
               "front_end_stuck": edges["front_end_stuck"], "clock_path_stuck": edges["clock_path_stuck"],
               "fe_delay_rise_spread_ps": edges["fe_delay_rise_spread_s"] * 1e12,
               "fe_delay_fall_spread_ps": edges["fe_delay_fall_spread_s"] * 1e12,
               "fe_edges_rise": edges["fe_edges_rise"], "fe_edges_fall": edges["fe_edges_fall"],
               "fe_crossings_rise": edges["fe_crossings_rise"], "fe_crossings_fall": edges["fe_crossings_fall"],
               "fe_fit_rise_rms_ps": edges["fe_fit_rise_rms_s"] * 1e12, "fe_fit_fall_rms_ps": edges["fe_fit_fall_rms_s"] * 1e12,
               "fe_shift_rise_pairs": edges["fe_shift_rise_pairs"], "fe_shift_fall_pairs": edges["fe_shift_fall_pairs"],
               "clk_edges_rise": edges["clk_edges_rise"], "clk_edges_fall": edges["clk_edges_fall"],
               "edge_rise_final_mv": edges["v_rise"][-1] * 1e3, "edge_fall_final_mv": edges["v_fall"][-1] * 1e3,
               "xtalk_a_rise_final_mv": edges["a_rise"][-1] * 1e3, "xtalk_b_rise_final_mv": edges["b_rise"][-1] * 1e3,
               "xtalk_a_rise_peak_mv": float(np.max(np.abs(edges["a_rise"]))) * 1e3,
               "xtalk_b_rise_peak_mv": float(np.max(np.abs(edges["b_rise"]))) * 1e3,
               "level_tau_clock_ns": float(lv["tau_s"]["clock"][tx_code] * 1e9),
               "block_cpu_s": sum(r.cpu_s for r in runner.runs), "block_wall_s": time.time() - t_start}
    params.extra = {k: float(v) for k, v in figures.items()}
    params.extra.update({f"cpu_{r.name}_s": r.cpu_s for r in runner.runs})
    params.check()
    return params, figures
